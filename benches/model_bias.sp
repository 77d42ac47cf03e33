* SULMA model parameters: bias and v2i replica settling from the supply ramp and from power-down, at both
* ends of the tuning range
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/delay_line.sp
.include @ROOT@/benches/tap_load.sp

Vvcc vcc 0 PWL(0 0 5n @VCC@)
Vvdd vdd 0 PWL(0 0 5n @VDD@)

* one copy of the bias, v2i and static line for each case, band 0 at 0.3 V and band 7 at 0.9 V, each
* once powered up with pd low and once in power-down until pd falls
.subckt settle_case vctrl b0 b1 b2 pd vcc vdd vss
Xbias vbn vlow ipump iv2i pd vcc vdd vss bias
XMpump ipump ipump vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xv2i vctrl b0 b1 b2 vtn vld iv2i pd vcc vdd vss v2i
Ccontrol vctrl vss 2p
Rref_p vcc_low ref_p 100
Rref_n vcc ref_n 100
Rsel_p vcc sel_p 100
Rsel_n vcc_low sel_n 100
Rlow vcc vcc_low 300
Ilow vcc_low vss 1m
Xline ref_p ref_n sel_p sel_n t0_p t0_n t1_p t1_n t2_p t2_n t3_p t3_n vtn vld vbn vcc vss delay_line
Xload0 t0_p t0_n vbn vcc vss tap_load
Xload1 t1_p t1_n vbn vcc vss tap_load
Xload2 t2_p t2_n vbn vcc vss tap_load
Xload3 t3_p t3_n vbn vcc vss tap_load
.ends

Vlow_control low_control 0 PWL(0 0 5n 0.3)
Vhigh_control high_control 0 PWL(0 0 5n 0.9)
Rlow_control low_control control_low 100
Rhigh_control high_control control_high 100
Rhigh_bit high_bit vdd 1k
Vpd pd_source 0 PWL(0 0 5n @VDD@ @PD_FALL@ @VDD@ @PD_FALL_END@ 0)
Rpd pd_source pd 1k
Xlow control_low 0 0 0 0 vcc vdd 0 settle_case
Xhigh control_high high_bit high_bit high_bit 0 vcc vdd 0 settle_case
Xlow_pd control_low 0 0 0 pd vcc vdd 0 settle_case
Xhigh_pd control_high high_bit high_bit high_bit pd vcc vdd 0 settle_case

.options method=trap
.control
set num_threads=1
set wr_singlescale
option reltol=1e-5
save v(xlow.xv2i.vrep) v(xlow.xv2i.vref) v(xhigh.xv2i.vrep) v(xhigh.xv2i.vref) v(xlow_pd.xv2i.vrep) v(xlow_pd.xv2i.vref) v(xhigh_pd.xv2i.vrep) v(xhigh_pd.xv2i.vref)
tran 50p @STOP@ 0 50p
wrdata @TABLE@ v(xlow.xv2i.vrep) v(xlow.xv2i.vref) v(xhigh.xv2i.vrep) v(xhigh.xv2i.vref) v(xlow_pd.xv2i.vrep) v(xlow_pd.xv2i.vref) v(xhigh_pd.xv2i.vrep) v(xhigh_pd.xv2i.vref)
.endc
.end
