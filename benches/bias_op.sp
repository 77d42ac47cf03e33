bias_op: operating point of the bias cell with 40 units on vbn

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlists/bias.spice


* supplies, cell and loads kept apart
Vcc vcc 0 dc {vcc} pwl(0 0 1u {vcc})
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vccl vccl 0 {vcc}
Vddl vddl 0 {vdd}

Xbias vbn vlow ipump iv2i 0 vcc vdd 0 bias

* 40 units on vbn
Vunits vccl units 0
XQ1 units vbn e1 0 npn13G2 Nx=10
XQ2 units vbn e2 0 npn13G2 Nx=10
XQ3 units vbn e3 0 npn13G2 Nx=10
XQ4 units vbn e4 0 npn13G2 Nx=10
XR1 e1 0 0 rppd w=1e-6 l=9.3e-6 m=10 b=0
XR2 e2 0 0 rppd w=1e-6 l=9.3e-6 m=10 b=0
XR3 e3 0 0 rppd w=1e-6 l=9.3e-6 m=10 b=0
XR4 e4 0 0 rppd w=1e-6 l=9.3e-6 m=10 b=0

* two CML inputs tied to vlow, each carrying its whole 3-unit tail
XQ5 vccl vlow tie1 0 npn13G2 Nx=1
XQ6 vccl vlow tie2 0 npn13G2 Nx=1
XQ7 tie1 vbn te1 0 npn13G2 Nx=3
XQ8 tie2 vbn te2 0 npn13G2 Nx=3
XR5 te1 0 0 rppd w=1e-6 l=9.3e-6 m=3 b=0
XR6 te2 0 0 rppd w=1e-6 l=9.3e-6 m=3 b=0

* extra load step on vbn for its output resistance
Istep vbn 0 dc 0

* receiving diodes on ipump and iv2i
Vpump vddl dpump 0
Vv2i vddl dv2i 0
XM1 ipump ipump dpump vddl sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XM2 iv2i iv2i dv2i vddl sg13_lv_pmos w=2u l=0.5u ng=1 m=1

.control
set num_threads=1
option method=trap
op
let unit_ua = i(vunits) / 40 * 1e6
let vbn_v = v(vbn)
let vlow_drop_mv = (v(vcc) - v(vlow)) * 1e3
let ipump_ua = i(vpump) * 1e6
let iv2i_ua = i(vv2i) * 1e6
let icc_ma = -i(vcc) * 1e3
let idd_ua = -i(vdd) * 1e6
let power_mw = (v(vcc) * icc_ma * 1e-3 + v(vdd) * idd_ua * 1e-6) * 1e3
let ipump_node_v = v(ipump)
echo "unit_ua = $&unit_ua"
echo "vbn_v = $&vbn_v"
echo "vlow_drop_mv = $&vlow_drop_mv"
echo "ipump_ua = $&ipump_ua"
echo "iv2i_ua = $&iv2i_ua"
echo "icc_ma = $&icc_ma"
echo "idd_ua = $&idd_ua"
echo "power_mw = $&power_mw"
echo "ipump_node_v = $&ipump_node_v"

* collector to emitter of every HBT in the cell, against the npn13G2's 1.6 V
let vce = vector(5)
let vce[0] = v(xbias.q1_collector)
let vce[1] = v(xbias.np) - v(xbias.nx)
let vce[2] = v(xbias.q3_collector) - v(xbias.ne)
let vce[3] = v(vcc) - v(vbn)
let vce[4] = v(xbias.q5_collector) - v(xbias.ne2)
let vce_max_v = vecmax(vce)
echo "vce_max_v = $&vce_max_v"

set vbn_first = $&vbn_v
alter istep dc=20u
op
let vbn_rout_ohm = ($vbn_first - v(vbn)) / 20e-6
echo "vbn_rout_ohm = $&vbn_rout_ohm"
alter istep dc=0

* start-up from a supply ramp
tran 5n 6u
let startup_unit_ua = i(vunits)[length(i(vunits)) - 1] / 40 * 1e6
let settled = i(vunits)[length(i(vunits)) - 1] * 0.9
meas tran t_settled when i(vunits)=$&settled rise=1
let startup_us = t_settled * 1e6
echo "startup_unit_ua = $&startup_unit_ua"
echo "startup_us = $&startup_us"
.endc

.end
