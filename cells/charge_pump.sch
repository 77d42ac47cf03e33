v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=hold}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=pre_en}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=preset}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=c0}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=c1}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=c2}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=c3}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=ipump}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=vctrl}
C {iopin.sym} -400 -140 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=1u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ipump}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ipump}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {ipump diode, 8 units of 2.5 uA} 50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP1 l=1u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=nref}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ipump}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {20 uA for the NMOS reference} 450 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN0 l=1u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=nref}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=nref}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {NMOS reference, 2.5 uA a unit} 850 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=cascode_bias}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=nref}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {one unit for the cascode bias} 1250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=cascode_bias}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=cascode_bias}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {narrow long diode sets the fold node 0.25 V under vdd} 1650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPU l=1u w=4u ng=1 m=50 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=source_up}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=ipump}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {125 uA base current, long L for output resistance} 2050 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPU0 l=1u w=4u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l25 lab=source_up}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=source_gate0}
C {lab_pin.sym} 2420 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vdd}
T {code bit 0, 12.5 uA} 2450 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPU1 l=1u w=4u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l29 lab=source_up}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=source_gate1}
C {lab_pin.sym} 2820 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=vdd}
T {code bit 1, 25 uA} 2850 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPU2 l=1u w=4u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=source_up}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=source_gate2}
C {lab_pin.sym} 20 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
T {code bit 2, 50 uA} 50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPU3 l=1u w=4u ng=1 m=40 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l37 lab=source_up}
C {lab_pin.sym} 380 200 0 0 {name=l38 lab=source_gate3}
C {lab_pin.sym} 420 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l40 lab=vdd}
T {code bit 3, 100 uA} 450 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPR l=1u w=4u ng=1 m=50 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l41 lab=replica_up}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=ipump}
C {lab_pin.sym} 820 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=vdd}
T {125 uA base current, long L for output resistance} 850 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPR0 l=1u w=4u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l45 lab=replica_up}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=source_gate0}
C {lab_pin.sym} 1220 170 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l48 lab=vdd}
T {code bit 0, 12.5 uA} 1250 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPR1 l=1u w=4u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l49 lab=replica_up}
C {lab_pin.sym} 1580 200 0 0 {name=l50 lab=source_gate1}
C {lab_pin.sym} 1620 170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1620 200 0 0 {name=l52 lab=vdd}
T {code bit 1, 25 uA} 1650 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MPR2 l=1u w=4u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l53 lab=replica_up}
C {lab_pin.sym} 1980 200 0 0 {name=l54 lab=source_gate2}
C {lab_pin.sym} 2020 170 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2020 200 0 0 {name=l56 lab=vdd}
T {code bit 2, 50 uA} 2050 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MPR3 l=1u w=4u ng=1 m=40 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 0 {name=l57 lab=replica_up}
C {lab_pin.sym} 2380 200 0 0 {name=l58 lab=source_gate3}
C {lab_pin.sym} 2420 170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2420 200 0 0 {name=l60 lab=vdd}
T {code bit 3, 100 uA} 2450 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MNU l=1u w=2u ng=1 m=50 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l61 lab=source_down}
C {lab_pin.sym} 2780 200 0 0 {name=l62 lab=sink_bias}
C {lab_pin.sym} 2820 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2820 200 0 0 {name=l64 lab=vss}
T {125 uA base current, same units as the source} 2850 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNU0 l=1u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=source_down}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=sink_gate0}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
T {code bit 0, 12.5 uA} 50 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNU1 l=1u w=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l69 lab=source_down}
C {lab_pin.sym} 380 400 0 0 {name=l70 lab=sink_gate1}
C {lab_pin.sym} 420 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l72 lab=vss}
T {code bit 1, 25 uA} 450 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MNU2 l=1u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l73 lab=source_down}
C {lab_pin.sym} 780 400 0 0 {name=l74 lab=sink_gate2}
C {lab_pin.sym} 820 430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l76 lab=vss}
T {code bit 2, 50 uA} 850 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNU3 l=1u w=2u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l77 lab=source_down}
C {lab_pin.sym} 1180 400 0 0 {name=l78 lab=sink_gate3}
C {lab_pin.sym} 1220 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l80 lab=vss}
T {code bit 3, 100 uA} 1250 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNR l=1u w=2u ng=1 m=50 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l81 lab=replica_down}
C {lab_pin.sym} 1580 400 0 0 {name=l82 lab=sink_bias}
C {lab_pin.sym} 1620 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l84 lab=vss}
T {125 uA base current, same units as the source} 1650 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MNR0 l=1u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l85 lab=replica_down}
C {lab_pin.sym} 1980 400 0 0 {name=l86 lab=sink_gate0}
C {lab_pin.sym} 2020 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l88 lab=vss}
T {code bit 0, 12.5 uA} 2050 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MNR1 l=1u w=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l89 lab=replica_down}
C {lab_pin.sym} 2380 400 0 0 {name=l90 lab=sink_gate1}
C {lab_pin.sym} 2420 430 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2420 400 0 0 {name=l92 lab=vss}
T {code bit 1, 25 uA} 2450 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MNR2 l=1u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l93 lab=replica_down}
C {lab_pin.sym} 2780 400 0 0 {name=l94 lab=sink_gate2}
C {lab_pin.sym} 2820 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2820 400 0 0 {name=l96 lab=vss}
T {code bit 2, 50 uA} 2850 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNR3 l=1u w=2u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=replica_down}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=sink_gate3}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vss}
T {code bit 3, 100 uA} 50 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MSU l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l101 lab=vctrl}
C {lab_pin.sym} 380 600 0 0 {name=l102 lab=up_gate_b}
C {lab_pin.sym} 420 570 0 0 {name=l103 lab=source_up}
C {lab_pin.sym} 420 600 0 0 {name=l104 lab=vdd}
T {16 um for 0.15 V drop at 312 uA, two fingers share the vctrl drain to cut its leakage} 450 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MSUD l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l105 lab=dummy}
C {lab_pin.sym} 780 600 0 0 {name=l106 lab=up_gate}
C {lab_pin.sym} 820 570 0 0 {name=l107 lab=source_up}
C {lab_pin.sym} 820 600 0 0 {name=l108 lab=vdd}
T {matches MSU} 850 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MSD l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l109 lab=vctrl}
C {lab_pin.sym} 1180 600 0 0 {name=l110 lab=down_gate}
C {lab_pin.sym} 1220 630 0 0 {name=l111 lab=source_down}
C {lab_pin.sym} 1220 600 0 0 {name=l112 lab=vss}
T {8 um for 0.15 V drop at 312 uA, two fingers as MSU} 1250 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MSDD l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l113 lab=dummy}
C {lab_pin.sym} 1580 600 0 0 {name=l114 lab=down_gate_b}
C {lab_pin.sym} 1620 630 0 0 {name=l115 lab=source_down}
C {lab_pin.sym} 1620 600 0 0 {name=l116 lab=vss}
T {matches MSD} 1650 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MRSU l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l117 lab=replica}
C {lab_pin.sym} 1980 600 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 2020 570 0 0 {name=l119 lab=replica_up}
C {lab_pin.sym} 2020 600 0 0 {name=l120 lab=vdd}
T {copy of MSU, always on} 2050 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MRSD l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l121 lab=replica}
C {lab_pin.sym} 2380 600 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 2420 630 0 0 {name=l123 lab=replica_down}
C {lab_pin.sym} 2420 600 0 0 {name=l124 lab=vss}
T {copy of MSD, always on} 2450 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MB0 l=1u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l125 lab=buffer_ntail}
C {lab_pin.sym} 2780 600 0 0 {name=l126 lab=nref}
C {lab_pin.sym} 2820 630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2820 600 0 0 {name=l128 lab=vss}
T {20 uA tail} 2850 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MB1 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=buffer_nleft}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=vctrl}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=buffer_ntail}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=vss}
T {wide pair, covers vctrl above 0.45 V} 50 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MB2 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l133 lab=dummy}
C {lab_pin.sym} 380 800 0 0 {name=l134 lab=dummy}
C {lab_pin.sym} 420 830 0 0 {name=l135 lab=buffer_ntail}
C {lab_pin.sym} 420 800 0 0 {name=l136 lab=vss}
T {matches MB1} 450 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MB3 l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l137 lab=buffer_nleft}
C {lab_pin.sym} 780 800 0 0 {name=l138 lab=buffer_nleft}
C {lab_pin.sym} 820 770 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l140 lab=vdd}
T {mirror at the unit density} 850 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MB4 l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l141 lab=dummy}
C {lab_pin.sym} 1180 800 0 0 {name=l142 lab=buffer_nleft}
C {lab_pin.sym} 1220 770 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l144 lab=vdd}
T {matches MB3} 1250 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MB5 l=1u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 830 0 0 {name=l145 lab=buffer_ptail}
C {lab_pin.sym} 1580 800 0 0 {name=l146 lab=ipump}
C {lab_pin.sym} 1620 770 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1620 800 0 0 {name=l148 lab=vdd}
T {20 uA tail} 1650 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MB6 l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 830 0 0 {name=l149 lab=buffer_pleft}
C {lab_pin.sym} 1980 800 0 0 {name=l150 lab=vctrl}
C {lab_pin.sym} 2020 770 0 0 {name=l151 lab=buffer_ptail}
C {lab_pin.sym} 2020 800 0 0 {name=l152 lab=buffer_ptail}
T {covers vctrl below 0.6 V} 2050 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MB7 l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 830 0 0 {name=l153 lab=dummy}
C {lab_pin.sym} 2380 800 0 0 {name=l154 lab=dummy}
C {lab_pin.sym} 2420 770 0 0 {name=l155 lab=buffer_ptail}
C {lab_pin.sym} 2420 800 0 0 {name=l156 lab=buffer_ptail}
T {matches MB6} 2450 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=MB8 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 0 {name=l157 lab=buffer_pleft}
C {lab_pin.sym} 2780 800 0 0 {name=l158 lab=buffer_pleft}
C {lab_pin.sym} 2820 830 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2820 800 0 0 {name=l160 lab=vss}
T {mirror at the unit density} 2850 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MB9 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=dummy}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=buffer_pleft}
C {lab_pin.sym} 20 1030 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=vss}
T {matches MB8} 50 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=CD model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l165 lab=dummy}
C {lab_pin.sym} 400 1030 0 0 {name=l166 lab=vss}
T {0.6 pF holds the dummy node through a pump pulse} 450 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MA0 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l167 lab=amp_tail}
C {lab_pin.sym} 780 1000 0 0 {name=l168 lab=nref}
C {lab_pin.sym} 820 1030 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l170 lab=vss}
T {5 uA tail keeps the loop slow} 850 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MA1 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l171 lab=fold_left}
C {lab_pin.sym} 1180 1000 0 0 {name=l172 lab=replica}
C {lab_pin.sym} 1220 1030 0 0 {name=l173 lab=amp_tail}
C {lab_pin.sym} 1220 1000 0 0 {name=l174 lab=vss}
T {weak inversion, works down to vctrl 0.3 V} 1250 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MA2 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l175 lab=fold_right}
C {lab_pin.sym} 1580 1000 0 0 {name=l176 lab=vctrl}
C {lab_pin.sym} 1620 1030 0 0 {name=l177 lab=amp_tail}
C {lab_pin.sym} 1620 1000 0 0 {name=l178 lab=vss}
T {matches MA1} 1650 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MA3 l=1u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 0 {name=l179 lab=fold_left}
C {lab_pin.sym} 1980 1000 0 0 {name=l180 lab=ipump}
C {lab_pin.sym} 2020 970 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 2020 1000 0 0 {name=l182 lab=vdd}
T {7.5 uA, 5 uA left for the cascode} 2050 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1000 0 0 {name=MA4 l=1u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1030 0 0 {name=l183 lab=fold_right}
C {lab_pin.sym} 2380 1000 0 0 {name=l184 lab=ipump}
C {lab_pin.sym} 2420 970 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 2420 1000 0 0 {name=l186 lab=vdd}
T {matches MA3} 2450 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1000 0 0 {name=MA5 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1030 0 0 {name=l187 lab=mirror_left}
C {lab_pin.sym} 2780 1000 0 0 {name=l188 lab=cascode_bias}
C {lab_pin.sym} 2820 970 0 0 {name=l189 lab=fold_left}
C {lab_pin.sym} 2820 1000 0 0 {name=l190 lab=vdd}
T {unit density} 2850 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MA6 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l191 lab=sink_bias}
C {lab_pin.sym} -20 1200 0 0 {name=l192 lab=cascode_bias}
C {lab_pin.sym} 20 1170 0 0 {name=l193 lab=fold_right}
C {lab_pin.sym} 20 1200 0 0 {name=l194 lab=vdd}
T {matches MA5} 50 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MA7 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l195 lab=mirror_left}
C {lab_pin.sym} 380 1200 0 0 {name=l196 lab=mirror_left}
C {lab_pin.sym} 420 1230 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l198 lab=vss}
T {same density as the sinks, so the output rests near sink_bias} 450 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MA8 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l199 lab=sink_bias}
C {lab_pin.sym} 780 1200 0 0 {name=l200 lab=mirror_left}
C {lab_pin.sym} 820 1230 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l202 lab=vss}
T {matches MA7} 850 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CA model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l203 lab=replica}
C {lab_pin.sym} 1200 1230 0 0 {name=l204 lab=sink_bias}
T {0.5 pF Miller capacitor across the replica sinks, splits the loop poles} 1250 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MCI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l205 lab=cb0}
C {lab_pin.sym} 1580 1200 0 0 {name=l206 lab=c0}
C {lab_pin.sym} 1620 1170 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1620 1200 0 0 {name=l208 lab=vdd}
T {small inverter} 1650 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MCJ0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l209 lab=cb0}
C {lab_pin.sym} 1980 1200 0 0 {name=l210 lab=c0}
C {lab_pin.sym} 2020 1230 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l212 lab=vss}
T {small inverter} 2050 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MCP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l213 lab=source_gate0}
C {lab_pin.sym} 2380 1200 0 0 {name=l214 lab=c0}
C {lab_pin.sym} 2420 1230 0 0 {name=l215 lab=ipump}
C {lab_pin.sym} 2420 1200 0 0 {name=l216 lab=vss}
T {pass gate, carries no DC} 2450 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=MCQ0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1230 0 0 {name=l217 lab=source_gate0}
C {lab_pin.sym} 2780 1200 0 0 {name=l218 lab=cb0}
C {lab_pin.sym} 2820 1170 0 0 {name=l219 lab=ipump}
C {lab_pin.sym} 2820 1200 0 0 {name=l220 lab=vdd}
T {pass gate, carries no DC} 2850 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MCR0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l221 lab=source_gate0}
C {lab_pin.sym} -20 1400 0 0 {name=l222 lab=c0}
C {lab_pin.sym} 20 1370 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l224 lab=vdd}
T {turns the branch off} 50 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MCN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l225 lab=sink_gate0}
C {lab_pin.sym} 380 1400 0 0 {name=l226 lab=c0}
C {lab_pin.sym} 420 1430 0 0 {name=l227 lab=sink_bias}
C {lab_pin.sym} 420 1400 0 0 {name=l228 lab=vss}
T {pass gate, carries no DC} 450 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=MCO0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1430 0 0 {name=l229 lab=sink_gate0}
C {lab_pin.sym} 780 1400 0 0 {name=l230 lab=cb0}
C {lab_pin.sym} 820 1370 0 0 {name=l231 lab=sink_bias}
C {lab_pin.sym} 820 1400 0 0 {name=l232 lab=vdd}
T {pass gate, carries no DC} 850 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MCM0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l233 lab=sink_gate0}
C {lab_pin.sym} 1180 1400 0 0 {name=l234 lab=cb0}
C {lab_pin.sym} 1220 1430 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 1220 1400 0 0 {name=l236 lab=vss}
T {turns the branch off} 1250 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=MCI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 0 {name=l237 lab=cb1}
C {lab_pin.sym} 1580 1400 0 0 {name=l238 lab=c1}
C {lab_pin.sym} 1620 1370 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 1620 1400 0 0 {name=l240 lab=vdd}
T {small inverter} 1650 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=MCJ1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=l241 lab=cb1}
C {lab_pin.sym} 1980 1400 0 0 {name=l242 lab=c1}
C {lab_pin.sym} 2020 1430 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 2020 1400 0 0 {name=l244 lab=vss}
T {small inverter} 2050 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1400 0 0 {name=MCP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 0 {name=l245 lab=source_gate1}
C {lab_pin.sym} 2380 1400 0 0 {name=l246 lab=c1}
C {lab_pin.sym} 2420 1430 0 0 {name=l247 lab=ipump}
C {lab_pin.sym} 2420 1400 0 0 {name=l248 lab=vss}
T {pass gate, carries no DC} 2450 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1400 0 0 {name=MCQ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1430 0 0 {name=l249 lab=source_gate1}
C {lab_pin.sym} 2780 1400 0 0 {name=l250 lab=cb1}
C {lab_pin.sym} 2820 1370 0 0 {name=l251 lab=ipump}
C {lab_pin.sym} 2820 1400 0 0 {name=l252 lab=vdd}
T {pass gate, carries no DC} 2850 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MCR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l253 lab=source_gate1}
C {lab_pin.sym} -20 1600 0 0 {name=l254 lab=c1}
C {lab_pin.sym} 20 1570 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l256 lab=vdd}
T {turns the branch off} 50 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MCN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l257 lab=sink_gate1}
C {lab_pin.sym} 380 1600 0 0 {name=l258 lab=c1}
C {lab_pin.sym} 420 1630 0 0 {name=l259 lab=sink_bias}
C {lab_pin.sym} 420 1600 0 0 {name=l260 lab=vss}
T {pass gate, carries no DC} 450 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MCO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1630 0 0 {name=l261 lab=sink_gate1}
C {lab_pin.sym} 780 1600 0 0 {name=l262 lab=cb1}
C {lab_pin.sym} 820 1570 0 0 {name=l263 lab=sink_bias}
C {lab_pin.sym} 820 1600 0 0 {name=l264 lab=vdd}
T {pass gate, carries no DC} 850 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MCM1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l265 lab=sink_gate1}
C {lab_pin.sym} 1180 1600 0 0 {name=l266 lab=cb1}
C {lab_pin.sym} 1220 1630 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l268 lab=vss}
T {turns the branch off} 1250 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MCI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1630 0 0 {name=l269 lab=cb2}
C {lab_pin.sym} 1580 1600 0 0 {name=l270 lab=c2}
C {lab_pin.sym} 1620 1570 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 1620 1600 0 0 {name=l272 lab=vdd}
T {small inverter} 1650 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=MCJ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l273 lab=cb2}
C {lab_pin.sym} 1980 1600 0 0 {name=l274 lab=c2}
C {lab_pin.sym} 2020 1630 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 2020 1600 0 0 {name=l276 lab=vss}
T {small inverter} 2050 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=MCP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 0 {name=l277 lab=source_gate2}
C {lab_pin.sym} 2380 1600 0 0 {name=l278 lab=c2}
C {lab_pin.sym} 2420 1630 0 0 {name=l279 lab=ipump}
C {lab_pin.sym} 2420 1600 0 0 {name=l280 lab=vss}
T {pass gate, carries no DC} 2450 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1600 0 0 {name=MCQ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1630 0 0 {name=l281 lab=source_gate2}
C {lab_pin.sym} 2780 1600 0 0 {name=l282 lab=cb2}
C {lab_pin.sym} 2820 1570 0 0 {name=l283 lab=ipump}
C {lab_pin.sym} 2820 1600 0 0 {name=l284 lab=vdd}
T {pass gate, carries no DC} 2850 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MCR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l285 lab=source_gate2}
C {lab_pin.sym} -20 1800 0 0 {name=l286 lab=c2}
C {lab_pin.sym} 20 1770 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l288 lab=vdd}
T {turns the branch off} 50 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MCN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l289 lab=sink_gate2}
C {lab_pin.sym} 380 1800 0 0 {name=l290 lab=c2}
C {lab_pin.sym} 420 1830 0 0 {name=l291 lab=sink_bias}
C {lab_pin.sym} 420 1800 0 0 {name=l292 lab=vss}
T {pass gate, carries no DC} 450 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=MCO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1830 0 0 {name=l293 lab=sink_gate2}
C {lab_pin.sym} 780 1800 0 0 {name=l294 lab=cb2}
C {lab_pin.sym} 820 1770 0 0 {name=l295 lab=sink_bias}
C {lab_pin.sym} 820 1800 0 0 {name=l296 lab=vdd}
T {pass gate, carries no DC} 850 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MCM2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l297 lab=sink_gate2}
C {lab_pin.sym} 1180 1800 0 0 {name=l298 lab=cb2}
C {lab_pin.sym} 1220 1830 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 1220 1800 0 0 {name=l300 lab=vss}
T {turns the branch off} 1250 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MCI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1830 0 0 {name=l301 lab=cb3}
C {lab_pin.sym} 1580 1800 0 0 {name=l302 lab=c3}
C {lab_pin.sym} 1620 1770 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 1620 1800 0 0 {name=l304 lab=vdd}
T {small inverter} 1650 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MCJ3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l305 lab=cb3}
C {lab_pin.sym} 1980 1800 0 0 {name=l306 lab=c3}
C {lab_pin.sym} 2020 1830 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 2020 1800 0 0 {name=l308 lab=vss}
T {small inverter} 2050 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=MCP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 0 {name=l309 lab=source_gate3}
C {lab_pin.sym} 2380 1800 0 0 {name=l310 lab=c3}
C {lab_pin.sym} 2420 1830 0 0 {name=l311 lab=ipump}
C {lab_pin.sym} 2420 1800 0 0 {name=l312 lab=vss}
T {pass gate, carries no DC} 2450 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1800 0 0 {name=MCQ3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1830 0 0 {name=l313 lab=source_gate3}
C {lab_pin.sym} 2780 1800 0 0 {name=l314 lab=cb3}
C {lab_pin.sym} 2820 1770 0 0 {name=l315 lab=ipump}
C {lab_pin.sym} 2820 1800 0 0 {name=l316 lab=vdd}
T {pass gate, carries no DC} 2850 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MCR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l317 lab=source_gate3}
C {lab_pin.sym} -20 2000 0 0 {name=l318 lab=c3}
C {lab_pin.sym} 20 1970 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 20 2000 0 0 {name=l320 lab=vdd}
T {turns the branch off} 50 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=MCN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l321 lab=sink_gate3}
C {lab_pin.sym} 380 2000 0 0 {name=l322 lab=c3}
C {lab_pin.sym} 420 2030 0 0 {name=l323 lab=sink_bias}
C {lab_pin.sym} 420 2000 0 0 {name=l324 lab=vss}
T {pass gate, carries no DC} 450 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=MCO3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2030 0 0 {name=l325 lab=sink_gate3}
C {lab_pin.sym} 780 2000 0 0 {name=l326 lab=cb3}
C {lab_pin.sym} 820 1970 0 0 {name=l327 lab=sink_bias}
C {lab_pin.sym} 820 2000 0 0 {name=l328 lab=vdd}
T {pass gate, carries no DC} 850 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MCM3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l329 lab=sink_gate3}
C {lab_pin.sym} 1180 2000 0 0 {name=l330 lab=cb3}
C {lab_pin.sym} 1220 2030 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 1220 2000 0 0 {name=l332 lab=vss}
T {turns the branch off} 1250 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2000 0 0 {name=MLP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2030 0 0 {name=l333 lab=pre_en_b}
C {lab_pin.sym} 1580 2000 0 0 {name=l334 lab=pre_en}
C {lab_pin.sym} 1620 1970 0 0 {name=l335 lab=vdd}
C {lab_pin.sym} 1620 2000 0 0 {name=l336 lab=vdd}
T {drives the preset gate} 1650 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2000 0 0 {name=MLN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 0 {name=l337 lab=pre_en_b}
C {lab_pin.sym} 1980 2000 0 0 {name=l338 lab=pre_en}
C {lab_pin.sym} 2020 2030 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 2020 2000 0 0 {name=l340 lab=vss}
T {drives the preset gate} 2050 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2000 0 0 {name=MLP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2030 0 0 {name=l341 lab=hold_x}
C {lab_pin.sym} 2380 2000 0 0 {name=l342 lab=hold}
C {lab_pin.sym} 2420 1970 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 2420 2000 0 0 {name=l344 lab=vdd}
T {static NOR, not timing critical} 2450 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2000 0 0 {name=MLP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2030 0 0 {name=l345 lab=hold_in_b}
C {lab_pin.sym} 2780 2000 0 0 {name=l346 lab=pre_en}
C {lab_pin.sym} 2820 1970 0 0 {name=l347 lab=hold_x}
C {lab_pin.sym} 2820 2000 0 0 {name=l348 lab=vdd}
T {static NOR, not timing critical} 2850 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MLN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l349 lab=hold_in_b}
C {lab_pin.sym} -20 2200 0 0 {name=l350 lab=hold}
C {lab_pin.sym} 20 2230 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 20 2200 0 0 {name=l352 lab=vss}
T {static NOR} 50 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=MLN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2170 0 0 {name=l353 lab=hold_in_b}
C {lab_pin.sym} 380 2200 0 0 {name=l354 lab=pre_en}
C {lab_pin.sym} 420 2230 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 420 2200 0 0 {name=l356 lab=vss}
T {static NOR} 450 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2200 0 0 {name=MLP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2230 0 0 {name=l357 lab=hold_in}
C {lab_pin.sym} 780 2200 0 0 {name=l358 lab=hold_in_b}
C {lab_pin.sym} 820 2170 0 0 {name=l359 lab=vdd}
C {lab_pin.sym} 820 2200 0 0 {name=l360 lab=vdd}
T {inverter} 850 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2200 0 0 {name=MLN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 0 {name=l361 lab=hold_in}
C {lab_pin.sym} 1180 2200 0 0 {name=l362 lab=hold_in_b}
C {lab_pin.sym} 1220 2230 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 1220 2200 0 0 {name=l364 lab=vss}
T {inverter} 1250 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2200 0 0 {name=MGaP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2230 0 0 {name=l365 lab=up_gate_b}
C {lab_pin.sym} 1580 2200 0 0 {name=l366 lab=up}
C {lab_pin.sym} 1620 2170 0 0 {name=l367 lab=vdd}
C {lab_pin.sym} 1620 2200 0 0 {name=l368 lab=vdd}
T {fast fall, slow rise, make before break} 1650 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2200 0 0 {name=MGaP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2230 0 0 {name=l369 lab=up_gate_b}
C {lab_pin.sym} 1980 2200 0 0 {name=l370 lab=hold_in_b}
C {lab_pin.sym} 2020 2170 0 0 {name=l371 lab=vdd}
C {lab_pin.sym} 2020 2200 0 0 {name=l372 lab=vdd}
T {fast fall, slow rise, make before break} 2050 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2200 0 0 {name=MGaN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2170 0 0 {name=l373 lab=up_gate_b}
C {lab_pin.sym} 2380 2200 0 0 {name=l374 lab=up}
C {lab_pin.sym} 2420 2230 0 0 {name=l375 lab=stack_a}
C {lab_pin.sym} 2420 2200 0 0 {name=l376 lab=vss}
T {fast fall, slow rise, make before break} 2450 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2200 0 0 {name=MGaN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2170 0 0 {name=l377 lab=stack_a}
C {lab_pin.sym} 2780 2200 0 0 {name=l378 lab=hold_in_b}
C {lab_pin.sym} 2820 2230 0 0 {name=l379 lab=vss}
C {lab_pin.sym} 2820 2200 0 0 {name=l380 lab=vss}
T {fast fall, slow rise, make before break} 2850 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MGbP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l381 lab=up_gate}
C {lab_pin.sym} -20 2400 0 0 {name=l382 lab=upb}
C {lab_pin.sym} 20 2370 0 0 {name=l383 lab=stack_b}
C {lab_pin.sym} 20 2400 0 0 {name=l384 lab=vdd}
T {fast fall, slow rise, make before break} 50 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=MGbP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2430 0 0 {name=l385 lab=stack_b}
C {lab_pin.sym} 380 2400 0 0 {name=l386 lab=hold_in}
C {lab_pin.sym} 420 2370 0 0 {name=l387 lab=vdd}
C {lab_pin.sym} 420 2400 0 0 {name=l388 lab=vdd}
T {fast fall, slow rise, make before break} 450 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=MGbN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l389 lab=up_gate}
C {lab_pin.sym} 780 2400 0 0 {name=l390 lab=upb}
C {lab_pin.sym} 820 2430 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 820 2400 0 0 {name=l392 lab=vss}
T {fast fall, slow rise, make before break} 850 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MGbN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l393 lab=up_gate}
C {lab_pin.sym} 1180 2400 0 0 {name=l394 lab=hold_in}
C {lab_pin.sym} 1220 2430 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 1220 2400 0 0 {name=l396 lab=vss}
T {fast fall, slow rise, make before break} 1250 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=MGcP1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2430 0 0 {name=l397 lab=down_gate}
C {lab_pin.sym} 1580 2400 0 0 {name=l398 lab=dnb}
C {lab_pin.sym} 1620 2370 0 0 {name=l399 lab=stack_c}
C {lab_pin.sym} 1620 2400 0 0 {name=l400 lab=vdd}
T {fast rise, slow fall, make before break} 1650 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=MGcP2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2430 0 0 {name=l401 lab=stack_c}
C {lab_pin.sym} 1980 2400 0 0 {name=l402 lab=hold_in}
C {lab_pin.sym} 2020 2370 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 2020 2400 0 0 {name=l404 lab=vdd}
T {fast rise, slow fall, make before break} 2050 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2400 0 0 {name=MGcN1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 0 {name=l405 lab=down_gate}
C {lab_pin.sym} 2380 2400 0 0 {name=l406 lab=dnb}
C {lab_pin.sym} 2420 2430 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 2420 2400 0 0 {name=l408 lab=vss}
T {pull-down trims the dn width to the up width} 2450 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2400 0 0 {name=MGcN2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2370 0 0 {name=l409 lab=down_gate}
C {lab_pin.sym} 2780 2400 0 0 {name=l410 lab=hold_in}
C {lab_pin.sym} 2820 2430 0 0 {name=l411 lab=vss}
C {lab_pin.sym} 2820 2400 0 0 {name=l412 lab=vss}
T {pull-down trims the dn width to the up width} 2850 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MGdP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l413 lab=down_gate_b}
C {lab_pin.sym} -20 2600 0 0 {name=l414 lab=dn}
C {lab_pin.sym} 20 2570 0 0 {name=l415 lab=vdd}
C {lab_pin.sym} 20 2600 0 0 {name=l416 lab=vdd}
T {fast rise, slow fall, make before break} 50 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2600 0 0 {name=MGdP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2630 0 0 {name=l417 lab=down_gate_b}
C {lab_pin.sym} 380 2600 0 0 {name=l418 lab=hold_in_b}
C {lab_pin.sym} 420 2570 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} 420 2600 0 0 {name=l420 lab=vdd}
T {fast rise, slow fall, make before break} 450 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2600 0 0 {name=MGdN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 0 {name=l421 lab=down_gate_b}
C {lab_pin.sym} 780 2600 0 0 {name=l422 lab=dn}
C {lab_pin.sym} 820 2630 0 0 {name=l423 lab=stack_d}
C {lab_pin.sym} 820 2600 0 0 {name=l424 lab=vss}
T {fast rise, slow fall, make before break} 850 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=MGdN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=l425 lab=stack_d}
C {lab_pin.sym} 1180 2600 0 0 {name=l426 lab=hold_in_b}
C {lab_pin.sym} 1220 2630 0 0 {name=l427 lab=vss}
C {lab_pin.sym} 1220 2600 0 0 {name=l428 lab=vss}
T {fast rise, slow fall, make before break} 1250 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2600 0 0 {name=MTN l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 0 {name=l429 lab=vctrl}
C {lab_pin.sym} 1580 2600 0 0 {name=l430 lab=pre_en}
C {lab_pin.sym} 1620 2630 0 0 {name=l431 lab=preset}
C {lab_pin.sym} 1620 2600 0 0 {name=l432 lab=vss}
T {preset gate, well under the 10 kOhm source up to 0.6 V} 1650 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2600 0 0 {name=MTP l=0.3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2630 0 0 {name=l433 lab=vctrl}
C {lab_pin.sym} 1980 2600 0 0 {name=l434 lab=pre_en_b}
C {lab_pin.sym} 2020 2570 0 0 {name=l435 lab=preset}
C {lab_pin.sym} 2020 2600 0 0 {name=l436 lab=vdd}
T {covers preset near the top, kept small because its drain junction leaks onto vctrl at 125 C} 2050 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 2600 0 0 {name=CB model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2570 0 0 {name=l437 lab=sink_bias}
C {lab_pin.sym} 2400 2630 0 0 {name=l438 lab=vss}
T {2 pF filters sink_bias} 2450 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 2600 0 0 {name=CP model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 2570 0 0 {name=l439 lab=ipump}
C {lab_pin.sym} 2800 2630 0 0 {name=l440 lab=vdd}
T {2 pF filters the source gates} 2850 2640 0 0 0.2 0.2 {}
