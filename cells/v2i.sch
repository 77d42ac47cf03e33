v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=b0}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=b1}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=b2}
C {opin.sym} -400 -320 0 0 {name=p5 lab=vtn}
C {opin.sym} -400 -300 0 0 {name=p6 lab=vld}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=iv2i}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=pd}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=vcc}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 lab=iv2i}
C {lab_pin.sym} 180 0 0 1 {name=l2 lab=iv2i}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {receives the 20 uA reference} 260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l5 lab=nbias}
C {lab_pin.sym} 600 0 0 1 {name=l6 lab=iv2i}
C {lab_pin.sym} 640 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=vdd}
T {copies 20 uA into the vcc side} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} 1020 0 0 1 {name=l10 lab=nbias}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {hv: mirror bank gate} 1100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 0 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l13 lab=vref}
C {lab_pin.sym} 1440 0 0 1 {name=l14 lab=nbias}
C {lab_pin.sym} 1480 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l16 lab=vss}
T {hv: drain near vcc - 0.3 V} 1520 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 0 0 0 {name=R1 w=1e-6 l=55.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 -30 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 1880 30 0 0 {name=l18 lab=vref}
T {20 uA through 15 kOhm sets the 0.29 V swing} 1940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 0 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l19 lab=shift_rep}
C {lab_pin.sym} 2280 0 0 1 {name=l20 lab=nbias}
C {lab_pin.sym} 2320 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 2320 0 0 0 {name=l22 lab=vss}
T {follower bias} 2360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 0 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 -30 0 0 {name=l23 lab=shift_ref}
C {lab_pin.sym} 2700 0 0 1 {name=l24 lab=nbias}
C {lab_pin.sym} 2740 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 2740 0 0 0 {name=l26 lab=vss}
T {follower bias} 2780 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 0 0 0 {name=M7 l=1u w=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 -30 0 0 {name=l27 lab=ota_tail}
C {lab_pin.sym} 3120 0 0 1 {name=l28 lab=nbias}
C {lab_pin.sym} 3160 30 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 3160 0 0 0 {name=l30 lab=vss}
T {80 uA: slews vld at 0.2 V/ns} 3200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l31 lab=pbias}
C {lab_pin.sym} 180 200 0 1 {name=l32 lab=nbias}
C {lab_pin.sym} 220 230 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l34 lab=vss}
T {feeds the pmos source bank} 260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 620 200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 170 0 0 {name=l35 lab=vcc}
C {lab_pin.sym} 600 200 0 1 {name=l36 lab=vrep}
C {lab_pin.sym} 640 230 0 0 {name=l37 lab=rep_follower}
C {lab_pin.sym} 640 200 0 0 {name=l38 lab=vss}
T {drops the inputs one Vbe to keep Q3, Q4 out of saturation} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 170 0 0 {name=l39 lab=vcc}
C {lab_pin.sym} 1020 200 0 1 {name=l40 lab=vref}
C {lab_pin.sym} 1060 230 0 0 {name=l41 lab=ref_follower}
C {lab_pin.sym} 1060 200 0 0 {name=l42 lab=vss}
T {drops the inputs one Vbe to keep Q3, Q4 out of saturation} 1100 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1460 200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1480 170 0 0 {name=l43 lab=ota_a}
C {lab_pin.sym} 1440 200 0 1 {name=l44 lab=shift_rep}
C {lab_pin.sym} 1480 230 0 0 {name=l45 lab=ota_emitter_a}
C {lab_pin.sym} 1480 200 0 0 {name=l46 lab=vss}
T {amplifier pair, 40 uA each} 1520 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1880 200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1900 170 0 0 {name=l47 lab=vld}
C {lab_pin.sym} 1860 200 0 1 {name=l48 lab=shift_ref}
C {lab_pin.sym} 1900 230 0 0 {name=l49 lab=ota_emitter_b}
C {lab_pin.sym} 1900 200 0 0 {name=l50 lab=vss}
T {amplifier pair, 40 uA each} 1940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 200 0 0 {name=M9 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 230 0 0 {name=l51 lab=ota_a}
C {lab_pin.sym} 2280 200 0 1 {name=l52 lab=ota_a}
C {lab_pin.sym} 2320 170 0 0 {name=l53 lab=vcc}
C {lab_pin.sym} 2320 200 0 0 {name=l54 lab=vcc}
T {hv, wide: keeps ota_a above the pair's bases} 2360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 200 0 0 {name=M10 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 230 0 0 {name=l55 lab=vld}
C {lab_pin.sym} 2700 200 0 1 {name=l56 lab=ota_a}
C {lab_pin.sym} 2740 170 0 0 {name=l57 lab=vcc}
C {lab_pin.sym} 2740 200 0 0 {name=l58 lab=vcc}
T {hv: vld sits 1 V below vcc} 2780 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3140 200 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 3140 170 0 0 {name=l59 lab=vld}
C {lab_pin.sym} 3140 230 0 0 {name=l60 lab=vcc}
T {0.15 pF, the load gates set the dominant pole} 3200 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 370 0 0 {name=l61 lab=vrep}
C {lab_pin.sym} 180 400 0 1 {name=l62 lab=vtn}
C {lab_pin.sym} 220 430 0 0 {name=l63 lab=rep_emitter}
C {lab_pin.sym} 220 400 0 0 {name=l64 lab=vss}
T {quarter of a stage tail} 260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 400 0 0 {name=R2 w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 620 370 0 0 {name=l65 lab=rep_emitter}
C {lab_pin.sym} 620 430 0 0 {name=l66 lab=vss}
T {quarter of a stage's 12 units} 680 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=M11 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l67 lab=vrep}
C {lab_pin.sym} 1020 400 0 1 {name=l68 lab=vld}
C {lab_pin.sym} 1060 370 0 0 {name=l69 lab=vcc}
C {lab_pin.sym} 1060 400 0 0 {name=l70 lab=vcc}
T {one finger of a stage load} 1100 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1460 400 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1480 370 0 0 {name=l71 lab=vtn}
C {lab_pin.sym} 1440 400 0 1 {name=l72 lab=vtn}
C {lab_pin.sym} 1480 430 0 0 {name=l73 lab=vtn_emitter}
C {lab_pin.sym} 1480 400 0 0 {name=l74 lab=vss}
T {reference for the stage tails, ratio 1:4} 1520 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 400 0 0 {name=R3 w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 1880 370 0 0 {name=l75 lab=vtn_emitter}
C {lab_pin.sym} 1880 430 0 0 {name=l76 lab=vss}
T {same degeneration as the tails} 1940 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 400 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 370 0 0 {name=l77 lab=vtn}
C {lab_pin.sym} 2300 430 0 0 {name=l78 lab=vss}
T {0.15 pF: ring kickback off vtn, fast enough for a step} 2360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2720 400 0 0 {name=R4 w=1e-6 l=37.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2720 370 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 2720 430 0 0 {name=l80 lab=vmid}
T {divider for the 0.6 V centre} 2780 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3140 400 0 0 {name=R5 w=1e-6 l=37.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3140 370 0 0 {name=l81 lab=vmid}
C {lab_pin.sym} 3140 430 0 0 {name=l82 lab=vss}
T {divider for the 0.6 V centre} 3200 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l83 lab=vmid}
C {lab_pin.sym} 200 630 0 0 {name=l84 lab=vss}
T {filters the centre tap} 260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 600 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 630 0 0 {name=l85 lab=pbias}
C {lab_pin.sym} 600 600 0 1 {name=l86 lab=pbias}
C {lab_pin.sym} 640 570 0 0 {name=l87 lab=vcc}
C {lab_pin.sym} 640 600 0 0 {name=l88 lab=vcc}
T {source bank diode, short: pbias settles with 20 uA} 680 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 600 0 0 {name=M13 l=1u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l89 lab=source_a}
C {lab_pin.sym} 1020 600 0 1 {name=l90 lab=pbias}
C {lab_pin.sym} 1060 570 0 0 {name=l91 lab=vcc}
C {lab_pin.sym} 1060 600 0 0 {name=l92 lab=vcc}
T {m=2: 40 uA a side keeps the pair linear over 0.6 V} 1100 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 600 0 0 {name=M14 l=1u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 630 0 0 {name=l93 lab=source_b}
C {lab_pin.sym} 1440 600 0 1 {name=l94 lab=pbias}
C {lab_pin.sym} 1480 570 0 0 {name=l95 lab=vcc}
C {lab_pin.sym} 1480 600 0 0 {name=l96 lab=vcc}
T {m=2: 40 uA a side keeps the pair linear over 0.6 V} 1520 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 600 0 0 {name=M15 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 630 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1860 600 0 1 {name=l98 lab=vctrl}
C {lab_pin.sym} 1900 570 0 0 {name=l99 lab=source_a}
C {lab_pin.sym} 1900 600 0 0 {name=l100 lab=source_a}
T {hv follower, short: small drain load on control_current} 1940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 600 0 0 {name=M16 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 630 0 0 {name=l101 lab=control_current}
C {lab_pin.sym} 2280 600 0 1 {name=l102 lab=vmid}
C {lab_pin.sym} 2320 570 0 0 {name=l103 lab=source_b}
C {lab_pin.sym} 2320 600 0 0 {name=l104 lab=source_b}
T {hv follower, short: small drain load on control_current} 2360 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2720 600 0 0 {name=R6 w=0.5e-6 l=64u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2720 570 0 0 {name=l105 lab=source_a}
C {lab_pin.sym} 2720 630 0 0 {name=l106 lab=source_b}
T {about 60 kOhm: fractional gain near 0.5 per volt} 2780 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 600 0 0 {name=M17 l=0.5u w=0.3u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 570 0 0 {name=l107 lab=control_current}
C {lab_pin.sym} 3120 600 0 1 {name=l108 lab=control_current}
C {lab_pin.sym} 3160 630 0 0 {name=l109 lab=stack_2}
C {lab_pin.sym} 3160 600 0 0 {name=l110 lab=vss}
T {band mirror input, same unit as the bands so their ratios are counts} 3200 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l111 lab=stack_2}
C {lab_pin.sym} 180 800 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 220 830 0 0 {name=l113 lab=stack_1}
C {lab_pin.sym} 220 800 0 0 {name=l114 lab=vss}
T {matches the band switch drop} 260 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 800 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 770 0 0 {name=l115 lab=stack_1}
C {lab_pin.sym} 600 800 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 640 830 0 0 {name=l117 lab=stack_0}
C {lab_pin.sym} 640 800 0 0 {name=l118 lab=vss}
T {matches the band switch drop} 680 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l119 lab=stack_0}
C {lab_pin.sym} 1020 800 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 1060 830 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l122 lab=vss}
T {matches the band switch drop} 1100 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 800 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 830 0 0 {name=l123 lab=b0_b}
C {lab_pin.sym} 1440 800 0 1 {name=l124 lab=b0}
C {lab_pin.sym} 1480 770 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1480 800 0 0 {name=l126 lab=vdd}
T {static inverter} 1520 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 800 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 770 0 0 {name=l127 lab=b0_b}
C {lab_pin.sym} 1860 800 0 1 {name=l128 lab=b0}
C {lab_pin.sym} 1900 830 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1900 800 0 0 {name=l130 lab=vss}
T {static inverter} 1940 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 800 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 830 0 0 {name=l131 lab=b1_b}
C {lab_pin.sym} 2280 800 0 1 {name=l132 lab=b1}
C {lab_pin.sym} 2320 770 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 2320 800 0 0 {name=l134 lab=vdd}
T {static inverter} 2360 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 800 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 770 0 0 {name=l135 lab=b1_b}
C {lab_pin.sym} 2700 800 0 1 {name=l136 lab=b1}
C {lab_pin.sym} 2740 830 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 2740 800 0 0 {name=l138 lab=vss}
T {static inverter} 2780 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 800 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 830 0 0 {name=l139 lab=b2_b}
C {lab_pin.sym} 3120 800 0 1 {name=l140 lab=b2}
C {lab_pin.sym} 3160 770 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 3160 800 0 0 {name=l142 lab=vdd}
T {static inverter} 3200 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l143 lab=b2_b}
C {lab_pin.sym} 180 1000 0 1 {name=l144 lab=b2}
C {lab_pin.sym} 220 1030 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l146 lab=vss}
T {static inverter} 260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1000 0 0 {name=M27 l=0.5u w=0.3u ng=1 m=11 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 970 0 0 {name=l147 lab=band_sum}
C {lab_pin.sym} 600 1000 0 1 {name=l148 lab=control_current}
C {lab_pin.sym} 640 1030 0 0 {name=l149 lab=band0_2}
C {lab_pin.sym} 640 1000 0 0 {name=l150 lab=vss}
T {band 0: 11 units} 680 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l151 lab=band0_2}
C {lab_pin.sym} 1020 1000 0 1 {name=l152 lab=b2_b}
C {lab_pin.sym} 1060 1030 0 0 {name=l153 lab=band0_1}
C {lab_pin.sym} 1060 1000 0 0 {name=l154 lab=vss}
T {one-hot decode in series} 1100 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1000 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 970 0 0 {name=l155 lab=band0_1}
C {lab_pin.sym} 1440 1000 0 1 {name=l156 lab=b1_b}
C {lab_pin.sym} 1480 1030 0 0 {name=l157 lab=band0_0}
C {lab_pin.sym} 1480 1000 0 0 {name=l158 lab=vss}
T {one-hot decode in series} 1520 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1000 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 970 0 0 {name=l159 lab=band0_0}
C {lab_pin.sym} 1860 1000 0 1 {name=l160 lab=b0_b}
C {lab_pin.sym} 1900 1030 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1900 1000 0 0 {name=l162 lab=vss}
T {one-hot decode in series} 1940 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1000 0 0 {name=M31 l=0.5u w=0.3u ng=1 m=13 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 970 0 0 {name=l163 lab=band_sum}
C {lab_pin.sym} 2280 1000 0 1 {name=l164 lab=control_current}
C {lab_pin.sym} 2320 1030 0 0 {name=l165 lab=band1_2}
C {lab_pin.sym} 2320 1000 0 0 {name=l166 lab=vss}
T {band 1: 13 units} 2360 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1000 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=13 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 970 0 0 {name=l167 lab=band1_2}
C {lab_pin.sym} 2700 1000 0 1 {name=l168 lab=b2_b}
C {lab_pin.sym} 2740 1030 0 0 {name=l169 lab=band1_1}
C {lab_pin.sym} 2740 1000 0 0 {name=l170 lab=vss}
T {one-hot decode in series} 2780 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 1000 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=13 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 970 0 0 {name=l171 lab=band1_1}
C {lab_pin.sym} 3120 1000 0 1 {name=l172 lab=b1_b}
C {lab_pin.sym} 3160 1030 0 0 {name=l173 lab=band1_0}
C {lab_pin.sym} 3160 1000 0 0 {name=l174 lab=vss}
T {one-hot decode in series} 3200 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=13 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l175 lab=band1_0}
C {lab_pin.sym} 180 1200 0 1 {name=l176 lab=b0}
C {lab_pin.sym} 220 1230 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l178 lab=vss}
T {one-hot decode in series} 260 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1200 0 0 {name=M35 l=0.5u w=0.3u ng=1 m=15 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1170 0 0 {name=l179 lab=band_sum}
C {lab_pin.sym} 600 1200 0 1 {name=l180 lab=control_current}
C {lab_pin.sym} 640 1230 0 0 {name=l181 lab=band2_2}
C {lab_pin.sym} 640 1200 0 0 {name=l182 lab=vss}
T {band 2: 15 units} 680 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=M36 l=0.13u w=0.6u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l183 lab=band2_2}
C {lab_pin.sym} 1020 1200 0 1 {name=l184 lab=b2_b}
C {lab_pin.sym} 1060 1230 0 0 {name=l185 lab=band2_1}
C {lab_pin.sym} 1060 1200 0 0 {name=l186 lab=vss}
T {one-hot decode in series} 1100 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1200 0 0 {name=M37 l=0.13u w=0.6u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 0 {name=l187 lab=band2_1}
C {lab_pin.sym} 1440 1200 0 1 {name=l188 lab=b1}
C {lab_pin.sym} 1480 1230 0 0 {name=l189 lab=band2_0}
C {lab_pin.sym} 1480 1200 0 0 {name=l190 lab=vss}
T {one-hot decode in series} 1520 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1200 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1170 0 0 {name=l191 lab=band2_0}
C {lab_pin.sym} 1860 1200 0 1 {name=l192 lab=b0_b}
C {lab_pin.sym} 1900 1230 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 1900 1200 0 0 {name=l194 lab=vss}
T {one-hot decode in series} 1940 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1200 0 0 {name=M39 l=0.5u w=0.3u ng=1 m=18 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 0 {name=l195 lab=band_sum}
C {lab_pin.sym} 2280 1200 0 1 {name=l196 lab=control_current}
C {lab_pin.sym} 2320 1230 0 0 {name=l197 lab=band3_2}
C {lab_pin.sym} 2320 1200 0 0 {name=l198 lab=vss}
T {band 3: 18 units} 2360 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1200 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=18 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 1170 0 0 {name=l199 lab=band3_2}
C {lab_pin.sym} 2700 1200 0 1 {name=l200 lab=b2_b}
C {lab_pin.sym} 2740 1230 0 0 {name=l201 lab=band3_1}
C {lab_pin.sym} 2740 1200 0 0 {name=l202 lab=vss}
T {one-hot decode in series} 2780 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 1200 0 0 {name=M41 l=0.13u w=0.6u ng=1 m=18 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 1170 0 0 {name=l203 lab=band3_1}
C {lab_pin.sym} 3120 1200 0 1 {name=l204 lab=b1}
C {lab_pin.sym} 3160 1230 0 0 {name=l205 lab=band3_0}
C {lab_pin.sym} 3160 1200 0 0 {name=l206 lab=vss}
T {one-hot decode in series} 3200 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=M42 l=0.13u w=0.6u ng=1 m=18 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l207 lab=band3_0}
C {lab_pin.sym} 180 1400 0 1 {name=l208 lab=b0}
C {lab_pin.sym} 220 1430 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 220 1400 0 0 {name=l210 lab=vss}
T {one-hot decode in series} 260 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1400 0 0 {name=M43 l=0.5u w=0.3u ng=1 m=21 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1370 0 0 {name=l211 lab=band_sum}
C {lab_pin.sym} 600 1400 0 1 {name=l212 lab=control_current}
C {lab_pin.sym} 640 1430 0 0 {name=l213 lab=band4_2}
C {lab_pin.sym} 640 1400 0 0 {name=l214 lab=vss}
T {band 4: 21 units} 680 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=21 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 0 {name=l215 lab=band4_2}
C {lab_pin.sym} 1020 1400 0 1 {name=l216 lab=b2}
C {lab_pin.sym} 1060 1430 0 0 {name=l217 lab=band4_1}
C {lab_pin.sym} 1060 1400 0 0 {name=l218 lab=vss}
T {one-hot decode in series} 1100 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1400 0 0 {name=M45 l=0.13u w=0.6u ng=1 m=21 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1370 0 0 {name=l219 lab=band4_1}
C {lab_pin.sym} 1440 1400 0 1 {name=l220 lab=b1_b}
C {lab_pin.sym} 1480 1430 0 0 {name=l221 lab=band4_0}
C {lab_pin.sym} 1480 1400 0 0 {name=l222 lab=vss}
T {one-hot decode in series} 1520 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1400 0 0 {name=M46 l=0.13u w=0.6u ng=1 m=21 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1370 0 0 {name=l223 lab=band4_0}
C {lab_pin.sym} 1860 1400 0 1 {name=l224 lab=b0_b}
C {lab_pin.sym} 1900 1430 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 1900 1400 0 0 {name=l226 lab=vss}
T {one-hot decode in series} 1940 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1400 0 0 {name=M47 l=0.5u w=0.3u ng=1 m=25 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1370 0 0 {name=l227 lab=band_sum}
C {lab_pin.sym} 2280 1400 0 1 {name=l228 lab=control_current}
C {lab_pin.sym} 2320 1430 0 0 {name=l229 lab=band5_2}
C {lab_pin.sym} 2320 1400 0 0 {name=l230 lab=vss}
T {band 5: 25 units} 2360 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1400 0 0 {name=M48 l=0.13u w=0.6u ng=1 m=25 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 1370 0 0 {name=l231 lab=band5_2}
C {lab_pin.sym} 2700 1400 0 1 {name=l232 lab=b2}
C {lab_pin.sym} 2740 1430 0 0 {name=l233 lab=band5_1}
C {lab_pin.sym} 2740 1400 0 0 {name=l234 lab=vss}
T {one-hot decode in series} 2780 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 1400 0 0 {name=M49 l=0.13u w=0.6u ng=1 m=25 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 1370 0 0 {name=l235 lab=band5_1}
C {lab_pin.sym} 3120 1400 0 1 {name=l236 lab=b1_b}
C {lab_pin.sym} 3160 1430 0 0 {name=l237 lab=band5_0}
C {lab_pin.sym} 3160 1400 0 0 {name=l238 lab=vss}
T {one-hot decode in series} 3200 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=M50 l=0.13u w=0.6u ng=1 m=25 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l239 lab=band5_0}
C {lab_pin.sym} 180 1600 0 1 {name=l240 lab=b0}
C {lab_pin.sym} 220 1630 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 220 1600 0 0 {name=l242 lab=vss}
T {one-hot decode in series} 260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1600 0 0 {name=M51 l=0.5u w=0.3u ng=1 m=30 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1570 0 0 {name=l243 lab=band_sum}
C {lab_pin.sym} 600 1600 0 1 {name=l244 lab=control_current}
C {lab_pin.sym} 640 1630 0 0 {name=l245 lab=band6_2}
C {lab_pin.sym} 640 1600 0 0 {name=l246 lab=vss}
T {band 6: 30 units} 680 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=M52 l=0.13u w=0.6u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 0 {name=l247 lab=band6_2}
C {lab_pin.sym} 1020 1600 0 1 {name=l248 lab=b2}
C {lab_pin.sym} 1060 1630 0 0 {name=l249 lab=band6_1}
C {lab_pin.sym} 1060 1600 0 0 {name=l250 lab=vss}
T {one-hot decode in series} 1100 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1600 0 0 {name=M53 l=0.13u w=0.6u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1570 0 0 {name=l251 lab=band6_1}
C {lab_pin.sym} 1440 1600 0 1 {name=l252 lab=b1}
C {lab_pin.sym} 1480 1630 0 0 {name=l253 lab=band6_0}
C {lab_pin.sym} 1480 1600 0 0 {name=l254 lab=vss}
T {one-hot decode in series} 1520 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1600 0 0 {name=M54 l=0.13u w=0.6u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1570 0 0 {name=l255 lab=band6_0}
C {lab_pin.sym} 1860 1600 0 1 {name=l256 lab=b0_b}
C {lab_pin.sym} 1900 1630 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 1900 1600 0 0 {name=l258 lab=vss}
T {one-hot decode in series} 1940 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1600 0 0 {name=M55 l=0.5u w=0.3u ng=1 m=36 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1570 0 0 {name=l259 lab=band_sum}
C {lab_pin.sym} 2280 1600 0 1 {name=l260 lab=control_current}
C {lab_pin.sym} 2320 1630 0 0 {name=l261 lab=band7_2}
C {lab_pin.sym} 2320 1600 0 0 {name=l262 lab=vss}
T {band 7: 36 units} 2360 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1600 0 0 {name=M56 l=0.13u w=0.6u ng=1 m=36 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 1570 0 0 {name=l263 lab=band7_2}
C {lab_pin.sym} 2700 1600 0 1 {name=l264 lab=b2}
C {lab_pin.sym} 2740 1630 0 0 {name=l265 lab=band7_1}
C {lab_pin.sym} 2740 1600 0 0 {name=l266 lab=vss}
T {one-hot decode in series} 2780 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 1600 0 0 {name=M57 l=0.13u w=0.6u ng=1 m=36 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 1570 0 0 {name=l267 lab=band7_1}
C {lab_pin.sym} 3120 1600 0 1 {name=l268 lab=b1}
C {lab_pin.sym} 3160 1630 0 0 {name=l269 lab=band7_0}
C {lab_pin.sym} 3160 1600 0 0 {name=l270 lab=vss}
T {one-hot decode in series} 3200 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=M58 l=0.13u w=0.6u ng=1 m=36 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l271 lab=band7_0}
C {lab_pin.sym} 180 1800 0 1 {name=l272 lab=b0}
C {lab_pin.sym} 220 1830 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 220 1800 0 0 {name=l274 lab=vss}
T {one-hot decode in series} 260 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1800 0 0 {name=M59 l=0.5u w=4.85u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1830 0 0 {name=l275 lab=band_sum}
C {lab_pin.sym} 600 1800 0 1 {name=l276 lab=band_sum}
C {lab_pin.sym} 640 1770 0 0 {name=l277 lab=vcc}
C {lab_pin.sym} 640 1800 0 0 {name=l278 lab=vcc}
T {wide and short: band devices saturated, fast node; 4.85 um for the ratio below} 680 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1800 0 0 {name=M60 l=0.5u w=5u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1830 0 0 {name=l279 lab=vtn}
C {lab_pin.sym} 1020 1800 0 1 {name=l280 lab=band_sum}
C {lab_pin.sym} 1060 1770 0 0 {name=l281 lab=vcc}
C {lab_pin.sym} 1060 1800 0 0 {name=l282 lab=vcc}
T {ratio 3.09 into the vtn reference: band 7 at preset 31 above 4.03 GHz at ss} 1100 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 2000 0 0 {name=R7 w=1e-6 l=3.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1970 0 0 {name=l283 lab=ota_emitter_a}
C {lab_pin.sym} 1040 2030 0 0 {name=l284 lab=ota_tail}
T {1k: sets the loop's gm with 80 uA of slew} 1100 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 2000 0 0 {name=R8 w=1e-6 l=3.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 1970 0 0 {name=l285 lab=ota_emitter_b}
C {lab_pin.sym} 1460 2030 0 0 {name=l286 lab=ota_tail}
T {1k: sets the loop's gm with 80 uA of slew} 1520 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 2000 0 0 {name=R9 w=1e-6 l=27.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 1970 0 0 {name=l287 lab=rep_follower}
C {lab_pin.sym} 1880 2030 0 0 {name=l288 lab=shift_rep}
T {7.5k: 0.15 V more shift, keeps Q3 out of saturation at ss} 1940 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 2000 0 0 {name=R10 w=1e-6 l=27.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 1970 0 0 {name=l289 lab=ref_follower}
C {lab_pin.sym} 2300 2030 0 0 {name=l290 lab=shift_ref}
T {7.5k: 0.15 V more shift, keeps Q4 out of saturation at ss} 2360 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2720 2000 0 0 {name=C4 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2720 1970 0 0 {name=l291 lab=rep_follower}
C {lab_pin.sym} 2720 2030 0 0 {name=l292 lab=shift_rep}
T {bypasses R9 so the shift adds no pole} 2780 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3140 2000 0 0 {name=C5 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 3140 1970 0 0 {name=l293 lab=ref_follower}
C {lab_pin.sym} 3140 2030 0 0 {name=l294 lab=shift_ref}
T {bypasses R10 to match} 3200 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3420 0 0 {name=M61 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3390 0 0 {name=l295 lab=vtn}
C {lab_pin.sym} -20 3420 0 1 {name=l296 lab=pd}
C {lab_pin.sym} 20 3450 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 20 3420 0 0 {name=l298 lab=vss}
T {power-down: holds the line's tail bases at vss while iv2i is off; 4/1, as M13 in the bias cell} -60 3470 0 0 0.2 0.2 {}
