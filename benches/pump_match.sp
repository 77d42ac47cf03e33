* charge_pump up/down match at every code, code steps, settling, net charge and held leakage
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../build/netlists/charge_pump.spice
.include ../build/netlists/bias.spice

* supplies ramp from zero at the start of the transient, the pump on its own vdd source
vsupply vdd 0 dc {vdd} pwl(0 0 5n {vdd})
vbias_vdd vdd_bias 0 dc {vdd} pwl(0 0 5n {vdd})
vbias_vcc vcc 0 dc {vcc} pwl(0 0 5n {vcc})

* bias cell sinks the 20 uA reference from ipump
xbias vbn vlow ipump iv2i 0 vcc vdd_bias 0 bias

* bias loads: the v2i reference diode on iv2i, ten units on vbn, one tie on vlow
xiv2i iv2i iv2i vdd_bias vdd_bias sg13_lv_pmos w=4u l=1u ng=1 m=8
xunits vcc vbn units_e 0 npn13G2 Nx=10
xunits_r units_e 0 0 rppd w=1e-6 l=9.3e-6 m=10 b=0
xtie vcc vlow tie 0 npn13G2 Nx=1
xtie_tail tie vbn tie_e 0 npn13G2 Nx=3
xtie_r tie_e 0 0 rppd w=1e-6 l=9.3e-6 m=3 b=0

* device under test; the integrating capacitor's current is sensed for the net charge
xdut up upb dn dnb hold pre_en preset c0 c1 c2 c3 c4 c5 c6 ipump vctrl vdd 0 charge_pump
vcap vctrl cint 0
xcint cint 0 cap_cmim w=36.5u l=36.5u m=1

* vctrl is forced through a switch until 250 ns, then left on the capacitor
vforce force 0 0.6
sforce force vctrl fctl 0 force_switch
.model force_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* inputs through 200 Ohm (the preset through 1 kOhm); the DC values serve the static part
rup upp up 200
rupb upbp upb 200
rdn dnp dn 200
rdnb dnbp dnb 200
rhold holdp hold 200
rpre_en pre_enp pre_en 200
rpreset presetd preset 1k
rc0 c0s c0 200
rc1 c1s c1 200
rc2 c2s c2 200
rc3 c3s c3 200
rc4 c4s c4 200
rc5 c5s c5 200
rc6 c6s c6 200

* timeline of the transient
* 0 to 250 ns, forced at 0.6 V with up and dn both on: supply ramp, then the code steps
* 64 to 127 at 100 ns, to 0 at 150 ns and back to 64 at 200 ns
* from 260 ns, six cases of 50 ns at code 64: held and preset for 30 ns, then released, and three
* cycles 4 ns apart of up 50 ps with dn 100, 200 and 300 ps wider, at 0.6 V and then 0.5 V
* 560 and 610 ns: 2 ns of up alone, then of dn alone, 5 ns after the release, then both on for 2 ns
* 660, 740 and 820 ns: preset at 0.3, 0.6 and 0.9 V, then four equal pulses each of 70, 100 and
* 500 ps from 2, 18 and 34 ns after the release
* upb and dnb follow up and dn by 35 ps in every pulse, as the PFD makes them with one inverter

vup upp 0 dc 0 pwl(
+ 0.000n {vdd} 250.000n {vdd} 250.025n 0 292.000n 0 292.025n {vdd} 292.050n {vdd} 292.075n 0 296.000n 0
+ 296.025n {vdd} 296.050n {vdd} 296.075n 0 300.000n 0 300.025n {vdd} 300.050n {vdd} 300.075n 0 342.000n 0
+ 342.025n {vdd} 342.050n {vdd} 342.075n 0 346.000n 0 346.025n {vdd} 346.050n {vdd} 346.075n 0 350.000n 0
+ 350.025n {vdd} 350.050n {vdd} 350.075n 0 392.000n 0 392.025n {vdd} 392.050n {vdd} 392.075n 0 396.000n 0
+ 396.025n {vdd} 396.050n {vdd} 396.075n 0 400.000n 0 400.025n {vdd} 400.050n {vdd} 400.075n 0 442.000n 0
+ 442.025n {vdd} 442.050n {vdd} 442.075n 0 446.000n 0 446.025n {vdd} 446.050n {vdd} 446.075n 0 450.000n 0
+ 450.025n {vdd} 450.050n {vdd} 450.075n 0 492.000n 0 492.025n {vdd} 492.050n {vdd} 492.075n 0 496.000n 0
+ 496.025n {vdd} 496.050n {vdd} 496.075n 0 500.000n 0 500.025n {vdd} 500.050n {vdd} 500.075n 0 542.000n 0
+ 542.025n {vdd} 542.050n {vdd} 542.075n 0 546.000n 0 546.025n {vdd} 546.050n {vdd} 546.075n 0 550.000n 0
+ 550.025n {vdd} 550.050n {vdd} 550.075n 0 595.000n 0 595.025n {vdd} 597.000n {vdd} 597.025n 0 599.000n 0
+ 599.025n {vdd} 601.000n {vdd} 601.025n 0 649.000n 0 649.025n {vdd} 651.000n {vdd} 651.025n 0 692.000n 0
+ 692.025n {vdd} 692.070n {vdd} 692.095n 0 696.000n 0 696.025n {vdd} 696.070n {vdd} 696.095n 0 700.000n 0
+ 700.025n {vdd} 700.070n {vdd} 700.095n 0 704.000n 0 704.025n {vdd} 704.070n {vdd} 704.095n 0 708.000n 0
+ 708.025n {vdd} 708.100n {vdd} 708.125n 0 712.000n 0 712.025n {vdd} 712.100n {vdd} 712.125n 0 716.000n 0
+ 716.025n {vdd} 716.100n {vdd} 716.125n 0 720.000n 0 720.025n {vdd} 720.100n {vdd} 720.125n 0 724.000n 0
+ 724.025n {vdd} 724.500n {vdd} 724.525n 0 728.000n 0 728.025n {vdd} 728.500n {vdd} 728.525n 0 732.000n 0
+ 732.025n {vdd} 732.500n {vdd} 732.525n 0 736.000n 0 736.025n {vdd} 736.500n {vdd} 736.525n 0 772.000n 0
+ 772.025n {vdd} 772.070n {vdd} 772.095n 0 776.000n 0 776.025n {vdd} 776.070n {vdd} 776.095n 0 780.000n 0
+ 780.025n {vdd} 780.070n {vdd} 780.095n 0 784.000n 0 784.025n {vdd} 784.070n {vdd} 784.095n 0 788.000n 0
+ 788.025n {vdd} 788.100n {vdd} 788.125n 0 792.000n 0 792.025n {vdd} 792.100n {vdd} 792.125n 0 796.000n 0
+ 796.025n {vdd} 796.100n {vdd} 796.125n 0 800.000n 0 800.025n {vdd} 800.100n {vdd} 800.125n 0 804.000n 0
+ 804.025n {vdd} 804.500n {vdd} 804.525n 0 808.000n 0 808.025n {vdd} 808.500n {vdd} 808.525n 0 812.000n 0
+ 812.025n {vdd} 812.500n {vdd} 812.525n 0 816.000n 0 816.025n {vdd} 816.500n {vdd} 816.525n 0 852.000n 0
+ 852.025n {vdd} 852.070n {vdd} 852.095n 0 856.000n 0 856.025n {vdd} 856.070n {vdd} 856.095n 0 860.000n 0
+ 860.025n {vdd} 860.070n {vdd} 860.095n 0 864.000n 0 864.025n {vdd} 864.070n {vdd} 864.095n 0 868.000n 0
+ 868.025n {vdd} 868.100n {vdd} 868.125n 0 872.000n 0 872.025n {vdd} 872.100n {vdd} 872.125n 0 876.000n 0
+ 876.025n {vdd} 876.100n {vdd} 876.125n 0 880.000n 0 880.025n {vdd} 880.100n {vdd} 880.125n 0 884.000n 0
+ 884.025n {vdd} 884.500n {vdd} 884.525n 0 888.000n 0 888.025n {vdd} 888.500n {vdd} 888.525n 0 892.000n 0
+ 892.025n {vdd} 892.500n {vdd} 892.525n 0 896.000n 0 896.025n {vdd} 896.500n {vdd} 896.525n 0)
vupb upbp 0 dc {vdd} pwl(
+ 0.000n 0 250.000n 0 250.025n {vdd} 292.035n {vdd} 292.060n 0 292.085n 0 292.110n {vdd} 296.035n {vdd}
+ 296.060n 0 296.085n 0 296.110n {vdd} 300.035n {vdd} 300.060n 0 300.085n 0 300.110n {vdd} 342.035n {vdd}
+ 342.060n 0 342.085n 0 342.110n {vdd} 346.035n {vdd} 346.060n 0 346.085n 0 346.110n {vdd} 350.035n {vdd}
+ 350.060n 0 350.085n 0 350.110n {vdd} 392.035n {vdd} 392.060n 0 392.085n 0 392.110n {vdd} 396.035n {vdd}
+ 396.060n 0 396.085n 0 396.110n {vdd} 400.035n {vdd} 400.060n 0 400.085n 0 400.110n {vdd} 442.035n {vdd}
+ 442.060n 0 442.085n 0 442.110n {vdd} 446.035n {vdd} 446.060n 0 446.085n 0 446.110n {vdd} 450.035n {vdd}
+ 450.060n 0 450.085n 0 450.110n {vdd} 492.035n {vdd} 492.060n 0 492.085n 0 492.110n {vdd} 496.035n {vdd}
+ 496.060n 0 496.085n 0 496.110n {vdd} 500.035n {vdd} 500.060n 0 500.085n 0 500.110n {vdd} 542.035n {vdd}
+ 542.060n 0 542.085n 0 542.110n {vdd} 546.035n {vdd} 546.060n 0 546.085n 0 546.110n {vdd} 550.035n {vdd}
+ 550.060n 0 550.085n 0 550.110n {vdd} 595.035n {vdd} 595.060n 0 597.035n 0 597.060n {vdd} 599.035n {vdd}
+ 599.060n 0 601.035n 0 601.060n {vdd} 649.035n {vdd} 649.060n 0 651.035n 0 651.060n {vdd} 692.035n {vdd}
+ 692.060n 0 692.105n 0 692.130n {vdd} 696.035n {vdd} 696.060n 0 696.105n 0 696.130n {vdd} 700.035n {vdd}
+ 700.060n 0 700.105n 0 700.130n {vdd} 704.035n {vdd} 704.060n 0 704.105n 0 704.130n {vdd} 708.035n {vdd}
+ 708.060n 0 708.135n 0 708.160n {vdd} 712.035n {vdd} 712.060n 0 712.135n 0 712.160n {vdd} 716.035n {vdd}
+ 716.060n 0 716.135n 0 716.160n {vdd} 720.035n {vdd} 720.060n 0 720.135n 0 720.160n {vdd} 724.035n {vdd}
+ 724.060n 0 724.535n 0 724.560n {vdd} 728.035n {vdd} 728.060n 0 728.535n 0 728.560n {vdd} 732.035n {vdd}
+ 732.060n 0 732.535n 0 732.560n {vdd} 736.035n {vdd} 736.060n 0 736.535n 0 736.560n {vdd} 772.035n {vdd}
+ 772.060n 0 772.105n 0 772.130n {vdd} 776.035n {vdd} 776.060n 0 776.105n 0 776.130n {vdd} 780.035n {vdd}
+ 780.060n 0 780.105n 0 780.130n {vdd} 784.035n {vdd} 784.060n 0 784.105n 0 784.130n {vdd} 788.035n {vdd}
+ 788.060n 0 788.135n 0 788.160n {vdd} 792.035n {vdd} 792.060n 0 792.135n 0 792.160n {vdd} 796.035n {vdd}
+ 796.060n 0 796.135n 0 796.160n {vdd} 800.035n {vdd} 800.060n 0 800.135n 0 800.160n {vdd} 804.035n {vdd}
+ 804.060n 0 804.535n 0 804.560n {vdd} 808.035n {vdd} 808.060n 0 808.535n 0 808.560n {vdd} 812.035n {vdd}
+ 812.060n 0 812.535n 0 812.560n {vdd} 816.035n {vdd} 816.060n 0 816.535n 0 816.560n {vdd} 852.035n {vdd}
+ 852.060n 0 852.105n 0 852.130n {vdd} 856.035n {vdd} 856.060n 0 856.105n 0 856.130n {vdd} 860.035n {vdd}
+ 860.060n 0 860.105n 0 860.130n {vdd} 864.035n {vdd} 864.060n 0 864.105n 0 864.130n {vdd} 868.035n {vdd}
+ 868.060n 0 868.135n 0 868.160n {vdd} 872.035n {vdd} 872.060n 0 872.135n 0 872.160n {vdd} 876.035n {vdd}
+ 876.060n 0 876.135n 0 876.160n {vdd} 880.035n {vdd} 880.060n 0 880.135n 0 880.160n {vdd} 884.035n {vdd}
+ 884.060n 0 884.535n 0 884.560n {vdd} 888.035n {vdd} 888.060n 0 888.535n 0 888.560n {vdd} 892.035n {vdd}
+ 892.060n 0 892.535n 0 892.560n {vdd} 896.035n {vdd} 896.060n 0 896.535n 0 896.560n {vdd})
vdn dnp 0 dc 0 pwl(
+ 0.000n {vdd} 250.000n {vdd} 250.025n 0 292.000n 0 292.025n {vdd} 292.150n {vdd} 292.175n 0 296.000n 0
+ 296.025n {vdd} 296.150n {vdd} 296.175n 0 300.000n 0 300.025n {vdd} 300.150n {vdd} 300.175n 0 342.000n 0
+ 342.025n {vdd} 342.250n {vdd} 342.275n 0 346.000n 0 346.025n {vdd} 346.250n {vdd} 346.275n 0 350.000n 0
+ 350.025n {vdd} 350.250n {vdd} 350.275n 0 392.000n 0 392.025n {vdd} 392.350n {vdd} 392.375n 0 396.000n 0
+ 396.025n {vdd} 396.350n {vdd} 396.375n 0 400.000n 0 400.025n {vdd} 400.350n {vdd} 400.375n 0 442.000n 0
+ 442.025n {vdd} 442.150n {vdd} 442.175n 0 446.000n 0 446.025n {vdd} 446.150n {vdd} 446.175n 0 450.000n 0
+ 450.025n {vdd} 450.150n {vdd} 450.175n 0 492.000n 0 492.025n {vdd} 492.250n {vdd} 492.275n 0 496.000n 0
+ 496.025n {vdd} 496.250n {vdd} 496.275n 0 500.000n 0 500.025n {vdd} 500.250n {vdd} 500.275n 0 542.000n 0
+ 542.025n {vdd} 542.350n {vdd} 542.375n 0 546.000n 0 546.025n {vdd} 546.350n {vdd} 546.375n 0 550.000n 0
+ 550.025n {vdd} 550.350n {vdd} 550.375n 0 599.000n 0 599.025n {vdd} 601.000n {vdd} 601.025n 0 645.000n 0
+ 645.025n {vdd} 647.000n {vdd} 647.025n 0 649.000n 0 649.025n {vdd} 651.000n {vdd} 651.025n 0 692.000n 0
+ 692.025n {vdd} 692.070n {vdd} 692.095n 0 696.000n 0 696.025n {vdd} 696.070n {vdd} 696.095n 0 700.000n 0
+ 700.025n {vdd} 700.070n {vdd} 700.095n 0 704.000n 0 704.025n {vdd} 704.070n {vdd} 704.095n 0 708.000n 0
+ 708.025n {vdd} 708.100n {vdd} 708.125n 0 712.000n 0 712.025n {vdd} 712.100n {vdd} 712.125n 0 716.000n 0
+ 716.025n {vdd} 716.100n {vdd} 716.125n 0 720.000n 0 720.025n {vdd} 720.100n {vdd} 720.125n 0 724.000n 0
+ 724.025n {vdd} 724.500n {vdd} 724.525n 0 728.000n 0 728.025n {vdd} 728.500n {vdd} 728.525n 0 732.000n 0
+ 732.025n {vdd} 732.500n {vdd} 732.525n 0 736.000n 0 736.025n {vdd} 736.500n {vdd} 736.525n 0 772.000n 0
+ 772.025n {vdd} 772.070n {vdd} 772.095n 0 776.000n 0 776.025n {vdd} 776.070n {vdd} 776.095n 0 780.000n 0
+ 780.025n {vdd} 780.070n {vdd} 780.095n 0 784.000n 0 784.025n {vdd} 784.070n {vdd} 784.095n 0 788.000n 0
+ 788.025n {vdd} 788.100n {vdd} 788.125n 0 792.000n 0 792.025n {vdd} 792.100n {vdd} 792.125n 0 796.000n 0
+ 796.025n {vdd} 796.100n {vdd} 796.125n 0 800.000n 0 800.025n {vdd} 800.100n {vdd} 800.125n 0 804.000n 0
+ 804.025n {vdd} 804.500n {vdd} 804.525n 0 808.000n 0 808.025n {vdd} 808.500n {vdd} 808.525n 0 812.000n 0
+ 812.025n {vdd} 812.500n {vdd} 812.525n 0 816.000n 0 816.025n {vdd} 816.500n {vdd} 816.525n 0 852.000n 0
+ 852.025n {vdd} 852.070n {vdd} 852.095n 0 856.000n 0 856.025n {vdd} 856.070n {vdd} 856.095n 0 860.000n 0
+ 860.025n {vdd} 860.070n {vdd} 860.095n 0 864.000n 0 864.025n {vdd} 864.070n {vdd} 864.095n 0 868.000n 0
+ 868.025n {vdd} 868.100n {vdd} 868.125n 0 872.000n 0 872.025n {vdd} 872.100n {vdd} 872.125n 0 876.000n 0
+ 876.025n {vdd} 876.100n {vdd} 876.125n 0 880.000n 0 880.025n {vdd} 880.100n {vdd} 880.125n 0 884.000n 0
+ 884.025n {vdd} 884.500n {vdd} 884.525n 0 888.000n 0 888.025n {vdd} 888.500n {vdd} 888.525n 0 892.000n 0
+ 892.025n {vdd} 892.500n {vdd} 892.525n 0 896.000n 0 896.025n {vdd} 896.500n {vdd} 896.525n 0)
vdnb dnbp 0 dc {vdd} pwl(
+ 0.000n 0 250.000n 0 250.025n {vdd} 292.035n {vdd} 292.060n 0 292.185n 0 292.210n {vdd} 296.035n {vdd}
+ 296.060n 0 296.185n 0 296.210n {vdd} 300.035n {vdd} 300.060n 0 300.185n 0 300.210n {vdd} 342.035n {vdd}
+ 342.060n 0 342.285n 0 342.310n {vdd} 346.035n {vdd} 346.060n 0 346.285n 0 346.310n {vdd} 350.035n {vdd}
+ 350.060n 0 350.285n 0 350.310n {vdd} 392.035n {vdd} 392.060n 0 392.385n 0 392.410n {vdd} 396.035n {vdd}
+ 396.060n 0 396.385n 0 396.410n {vdd} 400.035n {vdd} 400.060n 0 400.385n 0 400.410n {vdd} 442.035n {vdd}
+ 442.060n 0 442.185n 0 442.210n {vdd} 446.035n {vdd} 446.060n 0 446.185n 0 446.210n {vdd} 450.035n {vdd}
+ 450.060n 0 450.185n 0 450.210n {vdd} 492.035n {vdd} 492.060n 0 492.285n 0 492.310n {vdd} 496.035n {vdd}
+ 496.060n 0 496.285n 0 496.310n {vdd} 500.035n {vdd} 500.060n 0 500.285n 0 500.310n {vdd} 542.035n {vdd}
+ 542.060n 0 542.385n 0 542.410n {vdd} 546.035n {vdd} 546.060n 0 546.385n 0 546.410n {vdd} 550.035n {vdd}
+ 550.060n 0 550.385n 0 550.410n {vdd} 599.035n {vdd} 599.060n 0 601.035n 0 601.060n {vdd} 645.035n {vdd}
+ 645.060n 0 647.035n 0 647.060n {vdd} 649.035n {vdd} 649.060n 0 651.035n 0 651.060n {vdd} 692.035n {vdd}
+ 692.060n 0 692.105n 0 692.130n {vdd} 696.035n {vdd} 696.060n 0 696.105n 0 696.130n {vdd} 700.035n {vdd}
+ 700.060n 0 700.105n 0 700.130n {vdd} 704.035n {vdd} 704.060n 0 704.105n 0 704.130n {vdd} 708.035n {vdd}
+ 708.060n 0 708.135n 0 708.160n {vdd} 712.035n {vdd} 712.060n 0 712.135n 0 712.160n {vdd} 716.035n {vdd}
+ 716.060n 0 716.135n 0 716.160n {vdd} 720.035n {vdd} 720.060n 0 720.135n 0 720.160n {vdd} 724.035n {vdd}
+ 724.060n 0 724.535n 0 724.560n {vdd} 728.035n {vdd} 728.060n 0 728.535n 0 728.560n {vdd} 732.035n {vdd}
+ 732.060n 0 732.535n 0 732.560n {vdd} 736.035n {vdd} 736.060n 0 736.535n 0 736.560n {vdd} 772.035n {vdd}
+ 772.060n 0 772.105n 0 772.130n {vdd} 776.035n {vdd} 776.060n 0 776.105n 0 776.130n {vdd} 780.035n {vdd}
+ 780.060n 0 780.105n 0 780.130n {vdd} 784.035n {vdd} 784.060n 0 784.105n 0 784.130n {vdd} 788.035n {vdd}
+ 788.060n 0 788.135n 0 788.160n {vdd} 792.035n {vdd} 792.060n 0 792.135n 0 792.160n {vdd} 796.035n {vdd}
+ 796.060n 0 796.135n 0 796.160n {vdd} 800.035n {vdd} 800.060n 0 800.135n 0 800.160n {vdd} 804.035n {vdd}
+ 804.060n 0 804.535n 0 804.560n {vdd} 808.035n {vdd} 808.060n 0 808.535n 0 808.560n {vdd} 812.035n {vdd}
+ 812.060n 0 812.535n 0 812.560n {vdd} 816.035n {vdd} 816.060n 0 816.535n 0 816.560n {vdd} 852.035n {vdd}
+ 852.060n 0 852.105n 0 852.130n {vdd} 856.035n {vdd} 856.060n 0 856.105n 0 856.130n {vdd} 860.035n {vdd}
+ 860.060n 0 860.105n 0 860.130n {vdd} 864.035n {vdd} 864.060n 0 864.105n 0 864.130n {vdd} 868.035n {vdd}
+ 868.060n 0 868.135n 0 868.160n {vdd} 872.035n {vdd} 872.060n 0 872.135n 0 872.160n {vdd} 876.035n {vdd}
+ 876.060n 0 876.135n 0 876.160n {vdd} 880.035n {vdd} 880.060n 0 880.135n 0 880.160n {vdd} 884.035n {vdd}
+ 884.060n 0 884.535n 0 884.560n {vdd} 888.035n {vdd} 888.060n 0 888.535n 0 888.560n {vdd} 892.035n {vdd}
+ 892.060n 0 892.535n 0 892.560n {vdd} 896.035n {vdd} 896.060n 0 896.535n 0 896.560n {vdd})
vhold holdp 0 dc 0 pwl(
+ 0.000n 0 250.000n 0 250.025n {vdd} 290.000n {vdd} 290.025n 0 310.000n 0 310.025n {vdd} 340.000n {vdd}
+ 340.025n 0 360.000n 0 360.025n {vdd} 390.000n {vdd} 390.025n 0 410.000n 0 410.025n {vdd} 440.000n {vdd}
+ 440.025n 0 460.000n 0 460.025n {vdd} 490.000n {vdd} 490.025n 0 510.000n 0 510.025n {vdd} 540.000n {vdd}
+ 540.025n 0 560.000n 0 560.025n {vdd} 590.000n {vdd} 590.025n 0 610.000n 0 610.025n {vdd} 640.000n {vdd}
+ 640.025n 0 660.000n 0 660.025n {vdd} 690.000n {vdd} 690.025n 0 740.000n 0 740.025n {vdd} 770.000n {vdd}
+ 770.025n 0 820.000n 0 820.025n {vdd} 850.000n {vdd} 850.025n 0)
vpre_en pre_enp 0 dc 0 pwl(
+ 0.000n 0 250.000n 0 250.025n {vdd} 290.000n {vdd} 290.025n 0 310.000n 0 310.025n {vdd} 340.000n {vdd}
+ 340.025n 0 360.000n 0 360.025n {vdd} 390.000n {vdd} 390.025n 0 410.000n 0 410.025n {vdd} 440.000n {vdd}
+ 440.025n 0 460.000n 0 460.025n {vdd} 490.000n {vdd} 490.025n 0 510.000n 0 510.025n {vdd} 540.000n {vdd}
+ 540.025n 0 560.000n 0 560.025n {vdd} 590.000n {vdd} 590.025n 0 610.000n 0 610.025n {vdd} 640.000n {vdd}
+ 640.025n 0 660.000n 0 660.025n {vdd} 690.000n {vdd} 690.025n 0 740.000n 0 740.025n {vdd} 770.000n {vdd}
+ 770.025n 0 820.000n 0 820.025n {vdd} 850.000n {vdd} 850.025n 0)
vpreset presetd 0 dc 0.6 pwl(
+ 0.000n 0.6 401.000n 0.6 401.025n 0.5 651.000n 0.5 651.025n 0.3 731.000n 0.3 731.025n 0.6 811.000n 0.6
+ 811.025n 0.9)
vfctl fctl 0 dc 1 pwl(
+ 0.000n {vdd} 250.000n {vdd} 250.025n 0)
vc0 c0p 0 dc 0 pwl(
+ 0.000n 0 100.000n 0 100.025n {vdd} 150.000n {vdd} 150.025n 0)
vc1 c1p 0 dc 0 pwl(
+ 0.000n 0 100.000n 0 100.025n {vdd} 150.000n {vdd} 150.025n 0)
vc2 c2p 0 dc 0 pwl(
+ 0.000n 0 100.000n 0 100.025n {vdd} 150.000n {vdd} 150.025n 0)
vc3 c3p 0 dc 0 pwl(
+ 0.000n 0 100.000n 0 100.025n {vdd} 150.000n {vdd} 150.025n 0)
vc4 c4p 0 dc 0 pwl(
+ 0.000n 0 100.000n 0 100.025n {vdd} 150.000n {vdd} 150.025n 0)
vc5 c5p 0 dc 0 pwl(
+ 0.000n 0 100.000n 0 100.025n {vdd} 150.000n {vdd} 150.025n 0)
vc6 c6p 0 dc 0 pwl(
+ 0.000n {vdd} 150.000n {vdd} 150.025n 0 200.000n 0 200.025n {vdd})
* code bits for the static sweeps, from the code voltage (zero in the transient)
vcode code 0 0
bc0 c0s c0p v = {vdd} * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))
bc1 c1s c1p v = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bc2 c2s c2p v = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bc3 c3s c3p v = {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bc4 c4s c4p v = {vdd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
bc5 c5s c5p v = {vdd} * (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64))
bc6 c6s c6p v = {vdd} * (floor((v(code) + 0.25) / 64) - 2 * floor((v(code) + 0.25) / 128))

.control
set num_threads=1
option method=trap

* static part: vctrl forced, pump idle
op
let vd = v(vdd)
set vdv = "$&vd"
let power = -i(vsupply) * vd * 1e3
echo "power_code0_mw = $&power"

* up alone and down alone at 0.3, 0.6 and 0.9 V, at the base code of each octave, the base plus each
* single mantissa bit, and the top code; the pump idles between the two, so the dummy path carries Icp
option reltol=1e-5
setplot const
let iup = vector(75)
let idn = vector(75)
let index = 0
foreach vf 0.3 0.6 0.9
  alter vforce dc = $vf
  foreach code 0 1 2 4 8 16 32 33 34 36 40 48 64 65 66 68 72 80 96 97 98 100 104 112 127
    alter vcode dc = $code
    alter vup dc = $vdv
    alter vupb dc = 0
    op
    let current = i(vforce)
    set measured_up = "$&current"
    alter vup dc = 0
    alter vupb dc = $vdv
    alter vdn dc = $vdv
    alter vdnb dc = 0
    op
    let current = -i(vforce)
    set measured_dn = "$&current"
    alter vdn dc = 0
    alter vdnb dc = $vdv
    setplot const
    let iup[index] = $measured_up
    let idn[index] = $measured_dn
    let index = index + 1
    destroy all
  end
end
let mismatch = abs(iup - idn) / (iup + idn) * 200
let mismatch_max = vecmax(mismatch)
echo "mismatch_pct_max = $&mismatch_max"

* Icp at 0.6 V for every code: the octave base plus the measured increment of each set bit. The
* mantissa arrays are plain parallel units on one node, so this sum is exact to the small change
* of the switch drop with current; the octave boundaries and the top code are measured directly.
let measured = (iup[25,49] + idn[25,49]) / 2
let icp = vector(128)
let mantissa = icp - 32 * floor(icp / 32)
let octave = floor(icp / 32)
let icp = 0 * icp
let icp = icp + (octave eq 0) * (measured[0] + (floor(mantissa / 1) - 2 * floor(mantissa / 2)) * (measured[1] - measured[0]) + (floor(mantissa / 2) - 2 * floor(mantissa / 4)) * (measured[2] - measured[0]) + (floor(mantissa / 4) - 2 * floor(mantissa / 8)) * (measured[3] - measured[0]) + (floor(mantissa / 8) - 2 * floor(mantissa / 16)) * (measured[4] - measured[0]) + (floor(mantissa / 16) - 2 * floor(mantissa / 32)) * (measured[5] - measured[0]))
let icp = icp + (octave eq 1) * (measured[6] + (floor(mantissa / 1) - 2 * floor(mantissa / 2)) * (measured[7] - measured[6]) + (floor(mantissa / 2) - 2 * floor(mantissa / 4)) * (measured[8] - measured[6]) + (floor(mantissa / 4) - 2 * floor(mantissa / 8)) * (measured[9] - measured[6]) + (floor(mantissa / 8) - 2 * floor(mantissa / 16)) * (measured[10] - measured[6]) + (floor(mantissa / 16) - 2 * floor(mantissa / 32)) * (measured[11] - measured[6]))
let icp = icp + (octave eq 2) * (measured[12] + (floor(mantissa / 1) - 2 * floor(mantissa / 2)) * (measured[13] - measured[12]) + (floor(mantissa / 2) - 2 * floor(mantissa / 4)) * (measured[14] - measured[12]) + (floor(mantissa / 4) - 2 * floor(mantissa / 8)) * (measured[15] - measured[12]) + (floor(mantissa / 8) - 2 * floor(mantissa / 16)) * (measured[16] - measured[12]) + (floor(mantissa / 16) - 2 * floor(mantissa / 32)) * (measured[17] - measured[12]))
let icp = icp + (octave eq 3) * (measured[18] + (floor(mantissa / 1) - 2 * floor(mantissa / 2)) * (measured[19] - measured[18]) + (floor(mantissa / 2) - 2 * floor(mantissa / 4)) * (measured[20] - measured[18]) + (floor(mantissa / 4) - 2 * floor(mantissa / 8)) * (measured[21] - measured[18]) + (floor(mantissa / 8) - 2 * floor(mantissa / 16)) * (measured[22] - measured[18]) + (floor(mantissa / 16) - 2 * floor(mantissa / 32)) * (measured[23] - measured[18]))
let top_error = abs(icp[127] / measured[24] - 1) * 100
echo "icp_sum_error_code127_pct = $&top_error"
let step = (icp[1,127] / icp[0,126] - 1) * 100
let step_max = vecmax(step)
let step_min = vecmin(step)
let icp_low = icp[0] * 1e6
let icp_mid = icp[64] * 1e6
let icp_high = icp[127] * 1e6
echo "icp_code0_ua = $&icp_low"
echo "icp_code64_ua = $&icp_mid"
echo "icp_code127_ua = $&icp_high"
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
let value = icp[0]
set icp_0 = "$&value"
let value = icp[64]
set icp_64 = "$&value"
let value = icp[127]
set icp_127 = "$&value"
let value = (iup[12] + idn[12]) / 2
set icp_64_0p3 = "$&value"
let value = (iup[37] + idn[37]) / 2
set icp_64_0p6 = "$&value"
let value = (iup[62] + idn[62]) / 2
set icp_64_0p9 = "$&value"
option reltol=1e-3

* mid code: Icp at 0.5 V, held leakage, power idle and at the top code
alter vcode dc = 64
alter vforce dc = 0.5
alter vup dc = $vdv
alter vupb dc = 0
op
let current = i(vforce)
set iup = "$&current"
alter vup dc = 0
alter vupb dc = $vdv
alter vdn dc = $vdv
alter vdnb dc = 0
op
alter vdn dc = 0
alter vdnb dc = $vdv
let icp = ($iup - i(vforce)) / 2
set icp_64_0p5 = "$&icp"
alter vforce dc = 0.6
op
let power = -i(vsupply) * v(vdd) * 1e3
echo "power_mw = $&power"
alter vhold dc = $vdv
set leak_max = 0
foreach vf 0.3 0.6 0.9
  alter vforce dc = $vf
  op
  let leak = abs(i(vforce)) * 1e9
  if leak > $leak_max
    set leak_max = "$&leak"
  end
end
echo "leak_na = $leak_max"
alter vhold dc = 0
alter vforce dc = 0.6
alter vcode dc = 127
op
let power = -i(vsupply) * v(vdd) * 1e3
echo "power_code127_mw = $&power"
alter vcode dc = 0

* transient; every measure below starts from a value that fails its row, so a failed measure shows
tran 5p 900.000n 0 10p
let dummy_error = abs(v(xdut.dummy) - v(vctrl))
let replica_error = abs(v(xdut.replica) - v(vctrl))
let mismatch = abs(i(vforce)) * 100

* settling with vctrl forced: mismatch under 1% and the dummy node within 20 mV
let window = (time ge 5n) * (time lt 100n)
let unsettled = window * (((mismatch / $icp_64 ge 1) + (dummy_error ge 0.02)) gt 0)
let settle_supply = vecmax(time * unsettled) - 5n
if settle_supply < 0
  let settle_supply = 0
end
let settle_supply_ns = settle_supply * 1e9
echo "settle_supply_ns = $&settle_supply_ns"
let window = (time ge 100n) * (time lt 150n)
let unsettled = window * (((mismatch / $icp_127 ge 1) + (dummy_error ge 0.02)) gt 0)
let settle_code127 = vecmax(time * unsettled) - 100n
if settle_code127 < 0
  let settle_code127 = 0
end
let settle_code127_ns = settle_code127 * 1e9
echo "settle_code127_ns = $&settle_code127_ns"
let window = (time ge 150n) * (time lt 200n)
let unsettled = window * (((mismatch / $icp_0 ge 1) + (dummy_error ge 0.02)) gt 0)
let settle_code0 = vecmax(time * unsettled) - 150n
if settle_code0 < 0
  let settle_code0 = 0
end
let settle_code0_ns = settle_code0 * 1e9
echo "settle_code0_ns = $&settle_code0_ns"
let window = (time ge 200n) * (time lt 250n)
let unsettled = window * (((mismatch / $icp_64 ge 1) + (dummy_error ge 0.02)) gt 0)
let settle_code64 = vecmax(time * unsettled) - 200n
if settle_code64 < 0
  let settle_code64 = 0
end
let settle_code64_ns = settle_code64 * 1e9
echo "settle_code64_ns = $&settle_code64_ns"
let settle_code_ns = settle_code127_ns
if settle_code0_ns > settle_code_ns
  let settle_code_ns = settle_code0_ns
end
if settle_code64_ns > settle_code_ns
  let settle_code_ns = settle_code64_ns
end
echo "settle_code_ns = $&settle_code_ns"

* dummy and replica nodes through hold and preset, and from each release to the first pulse
let held = 0 * time
let released = 0 * time
let held = held + (time ge 280.000n) * (time lt 290.000n)
let released = released + (time ge 290.000n) * (time lt 292.000n)
let held = held + (time ge 330.000n) * (time lt 340.000n)
let released = released + (time ge 340.000n) * (time lt 342.000n)
let held = held + (time ge 380.000n) * (time lt 390.000n)
let released = released + (time ge 390.000n) * (time lt 392.000n)
let held = held + (time ge 430.000n) * (time lt 440.000n)
let released = released + (time ge 440.000n) * (time lt 442.000n)
let held = held + (time ge 480.000n) * (time lt 490.000n)
let released = released + (time ge 490.000n) * (time lt 492.000n)
let held = held + (time ge 530.000n) * (time lt 540.000n)
let released = released + (time ge 540.000n) * (time lt 542.000n)
let held = held + (time ge 580.000n) * (time lt 590.000n)
let released = released + (time ge 590.000n) * (time lt 595.000n)
let held = held + (time ge 630.000n) * (time lt 640.000n)
let released = released + (time ge 640.000n) * (time lt 645.000n)
let dummy_hold_mv = vecmax(held * dummy_error) * 1e3
let replica_hold_mv = vecmax(held * replica_error) * 1e3
let dummy_release_mv = vecmax(released * dummy_error) * 1e3
let replica_release_mv = vecmax(released * replica_error) * 1e3
echo "dummy_hold_mv = $&dummy_hold_mv"
echo "replica_hold_mv = $&replica_hold_mv"
echo "dummy_release_mv = $&dummy_release_mv"
echo "replica_release_mv = $&replica_release_mv"

* net charge per cycle for dn wider than up, against -Icp times the extra width
let wide_error = 0
let charge_0 = 1
meas tran charge_0 integ i(vcap) from=291.000n to=304.000n
let net_0 = charge_0 / 3
let expected_0 = -$icp_64 * 100p
let error_0 = abs(net_0 / expected_0 - 1) * 100
if error_0 > wide_error
  let wide_error = error_0
end
let net_fc = net_0 * 1e15
let expected_fc = expected_0 * 1e15
echo "net_fc_dn100_at_0p6 = $&net_fc"
echo "expected_fc_dn100_at_0p6 = $&expected_fc"
let charge_1 = 1
meas tran charge_1 integ i(vcap) from=341.000n to=354.000n
let net_1 = charge_1 / 3
let expected_1 = -$icp_64 * 200p
let error_1 = abs(net_1 / expected_1 - 1) * 100
if error_1 > wide_error
  let wide_error = error_1
end
let net_fc = net_1 * 1e15
let expected_fc = expected_1 * 1e15
echo "net_fc_dn200_at_0p6 = $&net_fc"
echo "expected_fc_dn200_at_0p6 = $&expected_fc"
let charge_2 = 1
meas tran charge_2 integ i(vcap) from=391.000n to=404.000n
let net_2 = charge_2 / 3
let expected_2 = -$icp_64 * 300p
let error_2 = abs(net_2 / expected_2 - 1) * 100
if error_2 > wide_error
  let wide_error = error_2
end
let net_fc = net_2 * 1e15
let expected_fc = expected_2 * 1e15
echo "net_fc_dn300_at_0p6 = $&net_fc"
echo "expected_fc_dn300_at_0p6 = $&expected_fc"
let charge_3 = 1
meas tran charge_3 integ i(vcap) from=441.000n to=454.000n
let net_3 = charge_3 / 3
let expected_3 = -$icp_64_0p5 * 100p
let error_3 = abs(net_3 / expected_3 - 1) * 100
if error_3 > wide_error
  let wide_error = error_3
end
let net_fc = net_3 * 1e15
let expected_fc = expected_3 * 1e15
echo "net_fc_dn100_at_0p5 = $&net_fc"
echo "expected_fc_dn100_at_0p5 = $&expected_fc"
let charge_4 = 1
meas tran charge_4 integ i(vcap) from=491.000n to=504.000n
let net_4 = charge_4 / 3
let expected_4 = -$icp_64_0p5 * 200p
let error_4 = abs(net_4 / expected_4 - 1) * 100
if error_4 > wide_error
  let wide_error = error_4
end
let net_fc = net_4 * 1e15
let expected_fc = expected_4 * 1e15
echo "net_fc_dn200_at_0p5 = $&net_fc"
echo "expected_fc_dn200_at_0p5 = $&expected_fc"
let charge_5 = 1
meas tran charge_5 integ i(vcap) from=541.000n to=554.000n
let net_5 = charge_5 / 3
let expected_5 = -$icp_64_0p5 * 300p
let error_5 = abs(net_5 / expected_5 - 1) * 100
if error_5 > wide_error
  let wide_error = error_5
end
let net_fc = net_5 * 1e15
let expected_fc = expected_5 * 1e15
echo "net_fc_dn300_at_0p5 = $&net_fc"
echo "expected_fc_dn300_at_0p5 = $&expected_fc"
echo "wide_dn_error_pct = $&wide_error"

* 2 ns of one side alone: dummy node 1 ns after, then mismatch with both on
let dummy_up = 1e3
let vctrl_up = 0
let both_up = 1
meas tran dummy_up find v(xdut.dummy) at=598.000n
meas tran vctrl_up find v(vctrl) at=598.000n
let dummy_after_up_mv = abs(dummy_up - vctrl_up) * 1e3
let window = (time ge 595.000n) * (time lt 598.000n)
let dummy_during_up_mv = vecmax(window * dummy_error) * 1e3
meas tran both_up integ i(vcap) from=599.300n to=600.700n
let mismatch_after_up_pct = abs(both_up) / ($icp_64 * 1.4n) * 100
echo "dummy_after_up_mv = $&dummy_after_up_mv"
echo "dummy_during_up_mv = $&dummy_during_up_mv"
echo "mismatch_after_up_pct = $&mismatch_after_up_pct"
let dummy_dn = 1e3
let vctrl_dn = 0
let both_dn = 1
meas tran dummy_dn find v(xdut.dummy) at=648.000n
meas tran vctrl_dn find v(vctrl) at=648.000n
let dummy_after_dn_mv = abs(dummy_dn - vctrl_dn) * 1e3
let window = (time ge 645.000n) * (time lt 648.000n)
let dummy_during_dn_mv = vecmax(window * dummy_error) * 1e3
meas tran both_dn integ i(vcap) from=649.300n to=650.700n
let mismatch_after_dn_pct = abs(both_dn) / ($icp_64 * 1.4n) * 100
echo "dummy_after_dn_mv = $&dummy_after_dn_mv"
echo "dummy_during_dn_mv = $&dummy_during_dn_mv"
echo "mismatch_after_dn_pct = $&mismatch_after_dn_pct"

* four equal pulses of 70, 100 and 500 ps at each voltage: net charge as a share of one pulse
let pulse_error = 0
let equal_70ps_at_0p3 = 1
meas tran equal_70ps_at_0p3 integ i(vcap) from=691.000n to=707.000n
let pulse_mismatch_70ps_at_0p3_pct = equal_70ps_at_0p3 / (4 * $icp_64_0p3 * 70p) * 100
if abs(pulse_mismatch_70ps_at_0p3_pct) > pulse_error
  let pulse_error = abs(pulse_mismatch_70ps_at_0p3_pct)
end
echo "pulse_mismatch_70ps_at_0p3_pct = $&pulse_mismatch_70ps_at_0p3_pct"
let equal_100ps_at_0p3 = 1
meas tran equal_100ps_at_0p3 integ i(vcap) from=707.000n to=723.000n
let pulse_mismatch_100ps_at_0p3_pct = equal_100ps_at_0p3 / (4 * $icp_64_0p3 * 100p) * 100
if abs(pulse_mismatch_100ps_at_0p3_pct) > pulse_error
  let pulse_error = abs(pulse_mismatch_100ps_at_0p3_pct)
end
echo "pulse_mismatch_100ps_at_0p3_pct = $&pulse_mismatch_100ps_at_0p3_pct"
let equal_500ps_at_0p3 = 1
meas tran equal_500ps_at_0p3 integ i(vcap) from=723.000n to=739.000n
let pulse_mismatch_500ps_at_0p3_pct = equal_500ps_at_0p3 / (4 * $icp_64_0p3 * 500p) * 100
if abs(pulse_mismatch_500ps_at_0p3_pct) > pulse_error
  let pulse_error = abs(pulse_mismatch_500ps_at_0p3_pct)
end
echo "pulse_mismatch_500ps_at_0p3_pct = $&pulse_mismatch_500ps_at_0p3_pct"
let equal_70ps_at_0p6 = 1
meas tran equal_70ps_at_0p6 integ i(vcap) from=771.000n to=787.000n
let pulse_mismatch_70ps_at_0p6_pct = equal_70ps_at_0p6 / (4 * $icp_64_0p6 * 70p) * 100
if abs(pulse_mismatch_70ps_at_0p6_pct) > pulse_error
  let pulse_error = abs(pulse_mismatch_70ps_at_0p6_pct)
end
echo "pulse_mismatch_70ps_at_0p6_pct = $&pulse_mismatch_70ps_at_0p6_pct"
let equal_100ps_at_0p6 = 1
meas tran equal_100ps_at_0p6 integ i(vcap) from=787.000n to=803.000n
let pulse_mismatch_100ps_at_0p6_pct = equal_100ps_at_0p6 / (4 * $icp_64_0p6 * 100p) * 100
if abs(pulse_mismatch_100ps_at_0p6_pct) > pulse_error
  let pulse_error = abs(pulse_mismatch_100ps_at_0p6_pct)
end
echo "pulse_mismatch_100ps_at_0p6_pct = $&pulse_mismatch_100ps_at_0p6_pct"
let equal_500ps_at_0p6 = 1
meas tran equal_500ps_at_0p6 integ i(vcap) from=803.000n to=819.000n
let pulse_mismatch_500ps_at_0p6_pct = equal_500ps_at_0p6 / (4 * $icp_64_0p6 * 500p) * 100
if abs(pulse_mismatch_500ps_at_0p6_pct) > pulse_error
  let pulse_error = abs(pulse_mismatch_500ps_at_0p6_pct)
end
echo "pulse_mismatch_500ps_at_0p6_pct = $&pulse_mismatch_500ps_at_0p6_pct"
let equal_70ps_at_0p9 = 1
meas tran equal_70ps_at_0p9 integ i(vcap) from=851.000n to=867.000n
let pulse_mismatch_70ps_at_0p9_pct = equal_70ps_at_0p9 / (4 * $icp_64_0p9 * 70p) * 100
if abs(pulse_mismatch_70ps_at_0p9_pct) > pulse_error
  let pulse_error = abs(pulse_mismatch_70ps_at_0p9_pct)
end
echo "pulse_mismatch_70ps_at_0p9_pct = $&pulse_mismatch_70ps_at_0p9_pct"
let equal_100ps_at_0p9 = 1
meas tran equal_100ps_at_0p9 integ i(vcap) from=867.000n to=883.000n
let pulse_mismatch_100ps_at_0p9_pct = equal_100ps_at_0p9 / (4 * $icp_64_0p9 * 100p) * 100
if abs(pulse_mismatch_100ps_at_0p9_pct) > pulse_error
  let pulse_error = abs(pulse_mismatch_100ps_at_0p9_pct)
end
echo "pulse_mismatch_100ps_at_0p9_pct = $&pulse_mismatch_100ps_at_0p9_pct"
let equal_500ps_at_0p9 = 1
meas tran equal_500ps_at_0p9 integ i(vcap) from=883.000n to=899.000n
let pulse_mismatch_500ps_at_0p9_pct = equal_500ps_at_0p9 / (4 * $icp_64_0p9 * 500p) * 100
if abs(pulse_mismatch_500ps_at_0p9_pct) > pulse_error
  let pulse_error = abs(pulse_mismatch_500ps_at_0p9_pct)
end
echo "pulse_mismatch_500ps_at_0p9_pct = $&pulse_mismatch_500ps_at_0p9_pct"
echo "pulse_mismatch_pct_max = $&pulse_error"
.endc
.end
