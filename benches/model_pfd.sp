* SULMA model parameters: net charge of the PFD and pump for small offsets, and the reset pulse
.include @HEADER@
.include @NETLIST@

* supplies; the input drivers, the pump and the bias have their own
Vvdd vdd 0 @VDD@
Vdrive vdd_drive 0 @VDD@
Vpump vdd_pump 0 @VDD@
Vvcc vcc 0 @VCC@

* edge-gate outputs as the cml2cmos output stage drives them; the ring edge of each cycle carries its offset
Vref ref_source 0 PWL(@REF@)
Rref ref_source ref_drive 200
XMrefp ref ref_drive vdd_drive vdd_drive sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMrefn ref ref_drive 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Vring ring_source 0 PWL(@RING@)
Rring ring_source ring_drive 200
XMringp ring ring_drive vdd_drive vdd_drive sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMringn ring ring_drive 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* clear released before the first edge, as the logic drives it
Vclear clear_source 0 PWL(0 @VDD@ @CLEAR_END@ @VDD@ {@CLEAR_END@ + 50e-12} 0)
Rclear clear_source clear 1k

Xpfd ref ring clear up upb dn dnb early late vdd 0 pfd
XCearly early 0 cap_cmim w=2u l=2u
XCclate late 0 cap_cmim w=2u l=2u

* pump at the code of the static measurement into the loop capacitor, held by a source through 1 Ohm; the
* source's charge over a cycle is the net charge
Xbias vbn vlow ipump iv2i 0 vcc vdd_pump 0 bias
XMv2i iv2i iv2i vdd_pump vdd_pump sg13_lv_pmos w=4u l=1u ng=1 m=8
Xpump up upb dn dnb hold pre_en preset c0 c1 c2 c3 c4 c5 c6 ipump vctrl vdd_pump 0 charge_pump
XCloop vctrl 0 cap_cmim w=36.5u l=36.5u m=1
Rforce force vctrl 1
Vforce force 0 @VCTRL@
Rhold hold 0 1k
Rpre_en pre_en 0 1k
Rpreset preset force 10k
Rc0 c0 @C0@ 1k
Rc1 c1 @C1@ 1k
Rc2 c2 @C2@ 1k
Rc3 c3 @C3@ 1k
Rc4 c4 @C4@ 1k
Rc5 c5 @C5@ 1k
Rc6 c6 @C6@ 1k

.options method=trap
.control
set num_threads=1
set wr_singlescale
option reltol=1e-4
save v(up) v(dn) i(vforce)
tran 1p @STOP@ 0 3p
wrdata @TABLE@ v(up) v(dn) i(vforce)
.endc
.end
