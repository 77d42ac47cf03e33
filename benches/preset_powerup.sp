* SULMA preset DAC: power-up from discharged nodes onto the pump's preset input
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlists/preset_dac.spice
.include ../build/netlists/charge_pump.spice
.include ../build/netlists/bias.spice

* supplies ramped over 5 ns from zero, as in the closed-loop benches' operating point
vvcc vcc 0 pwl(0 0 5n {vcc})
vvdd vdd 0 pwl(0 0 5n {vdd})

* code 17 (about 0.63 V) through 500 Ohm
vp0 p0_source 0 pwl(0 0 5n {vdd})
vp1 p1_source 0 0
vp2 p2_source 0 0
vp3 p3_source 0 0
vp4 p4_source 0 pwl(0 0 5n {vdd})
rp0 p0_source p0 500
rp1 p1_source p1 500
rp2 p2_source p2 500
rp3 p3_source p3 500
rp4 p4_source p4 500
xdac p0 p1 p2 p3 p4 preset vcc vdd 0 preset_dac

* bias and its loads, as the pump sees them in the core
xbias vbn vlow ipump iv2i 0 vcc vdd 0 bias
xiv2i iv2i iv2i vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
xunits vcc vbn units_e 0 npn13G2 Nx=10
xunits_r units_e 0 0 rppd w=1e-6 l=9.3e-6 m=10 b=0

* pump held with its preset gate on, into the 2 pF integrating capacitor
vup up 0 0
vupb upb 0 pwl(0 0 5n {vdd})
vdn dn 0 0
vdnb dnb 0 pwl(0 0 5n {vdd})
vhold hold 0 pwl(0 0 5n {vdd})
vpre_en pre_en 0 pwl(0 0 5n {vdd})
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
xpump up upb dn dnb hold pre_en preset c0 c1 c2 c3 c4 c5 c6 ipump vctrl vdd 0 charge_pump
xcap vctrl 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

.control
set num_threads=1
option method=trap
save v(vctrl)
tran 200p 3u uic

* last time vctrl is more than half a step (about 9.5 mV) from its level at the end
meas tran final avg v(vctrl) from=2.9u to=3u
let tolerance = 0.6 / 31 / 2
let outside = (abs(v(vctrl) - final) gt tolerance)
let powerup = vecmax(outside * time) * 1e9
echo "final_v = $&final"
echo "powerup_ns = $&powerup"
.endc
.end
