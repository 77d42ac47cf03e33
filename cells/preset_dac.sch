v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=p0}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=p1}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=p2}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=p3}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=p4}
C {opin.sym} -400 -300 0 0 {name=p6 lab=out}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vcc}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=1u ng=1 m=20 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=rp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=rp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vcc}
T {core diode, 20 units} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=2u w=1u ng=1 m=20 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=rp}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=ra}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vcc}
T {equal current into Q1} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=ra}
C {lab_pin.sym} 580 0 0 1 {name=l10 lab=rx}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {Vbe sense} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=rp}
C {lab_pin.sym} 880 0 0 1 {name=l14 lab=ra}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=rx}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {drives rx, CTAT current} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=rp}
C {lab_pin.sym} 1180 0 0 1 {name=l18 lab=rx}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=re}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {eight times Q1, PTAT current} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 260 0 0 {name=R1 w=0.5e-6 l=265e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l21 lab=rx}
C {lab_pin.sym} 0 290 0 0 {name=l22 lab=vss}
T {Vbe over R1, about 0.9 uA} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 260 0 0 {name=R2 w=1e-6 l=90e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 230 0 0 {name=l23 lab=re}
C {lab_pin.sym} 300 290 0 0 {name=l24 lab=vss}
T {sets the PTAT share, trimmed for a flat output} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 260 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 230 0 0 {name=l25 lab=ra}
C {lab_pin.sym} 600 290 0 0 {name=l26 lab=vss}
T {0.15 pF, dominant pole of the core loop} 540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 260 0 0 {name=R3 w=0.5e-6 l=400e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 900 290 0 0 {name=l28 lab=start}
T {start-up pull-up, about 1 uA} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=M3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l29 lab=start}
C {lab_pin.sym} 1180 260 0 1 {name=l30 lab=rx}
C {lab_pin.sym} 1220 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 260 0 0 {name=l32 lab=vss}
T {releases the kick once rx has a Vbe} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l33 lab=rp}
C {lab_pin.sym} -20 520 0 1 {name=l34 lab=start}
C {lab_pin.sym} 20 550 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l36 lab=vss}
T {kick into the core diode} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 520 0 0 {name=M5 l=2u w=1u ng=1 m=31 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l37 lab=vcc}
C {lab_pin.sym} 280 520 0 1 {name=l38 lab=rp}
C {lab_pin.sym} 320 550 0 0 {name=l39 lab=top}
C {lab_pin.sym} 320 520 0 0 {name=l40 lab=vcc}
T {31 units, the code 0 current through the replica} 240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 520 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l41 lab=top}
C {lab_pin.sym} 580 520 0 1 {name=l42 lab=cascode}
C {lab_pin.sym} 620 550 0 0 {name=l43 lab=vg}
C {lab_pin.sym} 620 520 0 0 {name=l44 lab=vcc}
T {cascode, keeps vg off the gate line} 540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=M7 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l45 lab=vg}
C {lab_pin.sym} 880 520 0 1 {name=l46 lab=vg}
C {lab_pin.sym} 920 550 0 0 {name=l47 lab=vin}
C {lab_pin.sym} 920 520 0 0 {name=l48 lab=vss}
T {replica of the follower, small so that vg slews fast} 840 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 520 0 0 {name=R4 w=1e-6 l=97.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 490 0 0 {name=l49 lab=vin}
C {lab_pin.sym} 1200 550 0 0 {name=l50 lab=vss}
T {vin = units times R4, 0.9 V at 93 units} 1140 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M8 l=1u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} -20 780 0 1 {name=l52 lab=vg}
C {lab_pin.sym} 20 810 0 0 {name=l53 lab=out}
C {lab_pin.sym} 20 780 0 0 {name=l54 lab=vss}
T {follower, sixteen times the replica} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 780 0 0 {name=M9 l=2u w=1u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l55 lab=vcc}
C {lab_pin.sym} 280 780 0 1 {name=l56 lab=rp}
C {lab_pin.sym} 320 810 0 0 {name=l57 lab=nref}
C {lab_pin.sym} 320 780 0 0 {name=l58 lab=vcc}
T {ten units for the sink reference} 240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=M10 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 0 {name=l59 lab=nref}
C {lab_pin.sym} 580 780 0 1 {name=l60 lab=nref}
C {lab_pin.sym} 620 810 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 620 780 0 0 {name=l62 lab=vss}
T {sink reference diode, short: the sinks' gates load nref, which charges from ten units at power-up} 540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=M11 l=2u w=0.5u ng=1 m=53 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 0 {name=l63 lab=out}
C {lab_pin.sym} 880 780 0 1 {name=l64 lab=nref}
C {lab_pin.sym} 920 810 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 920 780 0 0 {name=l66 lab=vss}
T {about sixteen times the replica current, centres both end points} 840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=M12 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l67 lab=cascode}
C {lab_pin.sym} 1180 780 0 1 {name=l68 lab=nref}
C {lab_pin.sym} 1220 810 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1220 780 0 0 {name=l70 lab=vss}
T {ten units for the cascode bias} 1140 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=M13 l=2u w=1u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l71 lab=vcc}
C {lab_pin.sym} -20 1040 0 1 {name=l72 lab=upper}
C {lab_pin.sym} 20 1070 0 0 {name=l73 lab=upper}
C {lab_pin.sym} 20 1040 0 0 {name=l74 lab=vcc}
T {two diodes put the cascode gates two Vsg under vcc} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1040 0 0 {name=M14 l=2u w=1u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l75 lab=upper}
C {lab_pin.sym} 280 1040 0 1 {name=l76 lab=cascode}
C {lab_pin.sym} 320 1070 0 0 {name=l77 lab=cascode}
C {lab_pin.sym} 320 1040 0 0 {name=l78 lab=vcc}
T {so every unit drain sits near rp} 240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1040 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1010 0 0 {name=l79 lab=cascode}
C {lab_pin.sym} 600 1070 0 0 {name=l80 lab=vcc}
T {holds the cascode gates through code changes} 540 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1040 0 0 {name=M15 l=2u w=1u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 0 {name=l81 lab=vcc}
C {lab_pin.sym} 880 1040 0 1 {name=l82 lab=rp}
C {lab_pin.sym} 920 1070 0 0 {name=l83 lab=d0}
C {lab_pin.sym} 920 1040 0 0 {name=l84 lab=vcc}
T {bit 0, 2 units} 840 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1040 0 0 {name=M16 l=0.5u w=1u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 0 {name=l85 lab=d0}
C {lab_pin.sym} 1180 1040 0 1 {name=l86 lab=cascode}
C {lab_pin.sym} 1220 1070 0 0 {name=l87 lab=s0}
C {lab_pin.sym} 1220 1040 0 0 {name=l88 lab=vcc}
T {cascode, keeps the switch node off the gate line} 1140 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=M17 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l89 lab=s0}
C {lab_pin.sym} -20 1300 0 1 {name=l90 lab=pb0}
C {lab_pin.sym} 20 1330 0 0 {name=l91 lab=vin}
C {lab_pin.sym} 20 1300 0 0 {name=l92 lab=vcc}
T {steers onto vin when the bit is high} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1300 0 0 {name=M18 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l93 lab=s0}
C {lab_pin.sym} 280 1300 0 1 {name=l94 lab=p0}
C {lab_pin.sym} 320 1330 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 320 1300 0 0 {name=l96 lab=vcc}
T {dumps when the bit is low} 240 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 580 1300 0 1 {name=l98 lab=p0}
C {lab_pin.sym} 620 1330 0 0 {name=l99 lab=pb0}
C {lab_pin.sym} 620 1300 0 0 {name=l100 lab=vdd}
T {bit inverter} 540 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=l101 lab=pb0}
C {lab_pin.sym} 880 1300 0 1 {name=l102 lab=p0}
C {lab_pin.sym} 920 1330 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 920 1300 0 0 {name=l104 lab=vss}
T {bit inverter} 840 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1300 0 0 {name=M21 l=2u w=1u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l105 lab=vcc}
C {lab_pin.sym} 1180 1300 0 1 {name=l106 lab=rp}
C {lab_pin.sym} 1220 1330 0 0 {name=l107 lab=d1}
C {lab_pin.sym} 1220 1300 0 0 {name=l108 lab=vcc}
T {bit 1, 4 units} 1140 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=M22 l=0.5u w=1u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l109 lab=d1}
C {lab_pin.sym} -20 1560 0 1 {name=l110 lab=cascode}
C {lab_pin.sym} 20 1590 0 0 {name=l111 lab=s1}
C {lab_pin.sym} 20 1560 0 0 {name=l112 lab=vcc}
T {cascode, keeps the switch node off the gate line} -60 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1560 0 0 {name=M23 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 0 {name=l113 lab=s1}
C {lab_pin.sym} 280 1560 0 1 {name=l114 lab=pb1}
C {lab_pin.sym} 320 1590 0 0 {name=l115 lab=vin}
C {lab_pin.sym} 320 1560 0 0 {name=l116 lab=vcc}
T {steers onto vin when the bit is high} 240 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1560 0 0 {name=M24 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 0 {name=l117 lab=s1}
C {lab_pin.sym} 580 1560 0 1 {name=l118 lab=p1}
C {lab_pin.sym} 620 1590 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 620 1560 0 0 {name=l120 lab=vcc}
T {dumps when the bit is low} 540 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1560 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 880 1560 0 1 {name=l122 lab=p1}
C {lab_pin.sym} 920 1590 0 0 {name=l123 lab=pb1}
C {lab_pin.sym} 920 1560 0 0 {name=l124 lab=vdd}
T {bit inverter} 840 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l125 lab=pb1}
C {lab_pin.sym} 1180 1560 0 1 {name=l126 lab=p1}
C {lab_pin.sym} 1220 1590 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1220 1560 0 0 {name=l128 lab=vss}
T {bit inverter} 1140 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=M27 l=2u w=1u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l129 lab=vcc}
C {lab_pin.sym} -20 1820 0 1 {name=l130 lab=rp}
C {lab_pin.sym} 20 1850 0 0 {name=l131 lab=d2}
C {lab_pin.sym} 20 1820 0 0 {name=l132 lab=vcc}
T {bit 2, 8 units} -60 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1820 0 0 {name=M28 l=0.5u w=1u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1790 0 0 {name=l133 lab=d2}
C {lab_pin.sym} 280 1820 0 1 {name=l134 lab=cascode}
C {lab_pin.sym} 320 1850 0 0 {name=l135 lab=s2}
C {lab_pin.sym} 320 1820 0 0 {name=l136 lab=vcc}
T {cascode, keeps the switch node off the gate line} 240 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1820 0 0 {name=M29 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1790 0 0 {name=l137 lab=s2}
C {lab_pin.sym} 580 1820 0 1 {name=l138 lab=pb2}
C {lab_pin.sym} 620 1850 0 0 {name=l139 lab=vin}
C {lab_pin.sym} 620 1820 0 0 {name=l140 lab=vcc}
T {steers onto vin when the bit is high} 540 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1820 0 0 {name=M30 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1790 0 0 {name=l141 lab=s2}
C {lab_pin.sym} 880 1820 0 1 {name=l142 lab=p2}
C {lab_pin.sym} 920 1850 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 920 1820 0 0 {name=l144 lab=vcc}
T {dumps when the bit is low} 840 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1820 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1180 1820 0 1 {name=l146 lab=p2}
C {lab_pin.sym} 1220 1850 0 0 {name=l147 lab=pb2}
C {lab_pin.sym} 1220 1820 0 0 {name=l148 lab=vdd}
T {bit inverter} 1140 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l149 lab=pb2}
C {lab_pin.sym} -20 2080 0 1 {name=l150 lab=p2}
C {lab_pin.sym} 20 2110 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 20 2080 0 0 {name=l152 lab=vss}
T {bit inverter} -60 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2080 0 0 {name=M33 l=2u w=1u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2050 0 0 {name=l153 lab=vcc}
C {lab_pin.sym} 280 2080 0 1 {name=l154 lab=rp}
C {lab_pin.sym} 320 2110 0 0 {name=l155 lab=d3}
C {lab_pin.sym} 320 2080 0 0 {name=l156 lab=vcc}
T {bit 3, 16 units} 240 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2080 0 0 {name=M34 l=0.5u w=1u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2050 0 0 {name=l157 lab=d3}
C {lab_pin.sym} 580 2080 0 1 {name=l158 lab=cascode}
C {lab_pin.sym} 620 2110 0 0 {name=l159 lab=s3}
C {lab_pin.sym} 620 2080 0 0 {name=l160 lab=vcc}
T {cascode, keeps the switch node off the gate line} 540 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2080 0 0 {name=M35 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2050 0 0 {name=l161 lab=s3}
C {lab_pin.sym} 880 2080 0 1 {name=l162 lab=pb3}
C {lab_pin.sym} 920 2110 0 0 {name=l163 lab=vin}
C {lab_pin.sym} 920 2080 0 0 {name=l164 lab=vcc}
T {steers onto vin when the bit is high} 840 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2080 0 0 {name=M36 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 0 {name=l165 lab=s3}
C {lab_pin.sym} 1180 2080 0 1 {name=l166 lab=p3}
C {lab_pin.sym} 1220 2110 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1220 2080 0 0 {name=l168 lab=vcc}
T {dumps when the bit is low} 1140 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} -20 2340 0 1 {name=l170 lab=p3}
C {lab_pin.sym} 20 2370 0 0 {name=l171 lab=pb3}
C {lab_pin.sym} 20 2340 0 0 {name=l172 lab=vdd}
T {bit inverter} -60 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2340 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2310 0 0 {name=l173 lab=pb3}
C {lab_pin.sym} 280 2340 0 1 {name=l174 lab=p3}
C {lab_pin.sym} 320 2370 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 320 2340 0 0 {name=l176 lab=vss}
T {bit inverter} 240 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2340 0 0 {name=M39 l=2u w=1u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2310 0 0 {name=l177 lab=vcc}
C {lab_pin.sym} 580 2340 0 1 {name=l178 lab=rp}
C {lab_pin.sym} 620 2370 0 0 {name=l179 lab=d4}
C {lab_pin.sym} 620 2340 0 0 {name=l180 lab=vcc}
T {bit 4, 32 units} 540 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2340 0 0 {name=M40 l=0.5u w=1u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2310 0 0 {name=l181 lab=d4}
C {lab_pin.sym} 880 2340 0 1 {name=l182 lab=cascode}
C {lab_pin.sym} 920 2370 0 0 {name=l183 lab=s4}
C {lab_pin.sym} 920 2340 0 0 {name=l184 lab=vcc}
T {cascode, keeps the switch node off the gate line} 840 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2340 0 0 {name=M41 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2310 0 0 {name=l185 lab=s4}
C {lab_pin.sym} 1180 2340 0 1 {name=l186 lab=pb4}
C {lab_pin.sym} 1220 2370 0 0 {name=l187 lab=vin}
C {lab_pin.sym} 1220 2340 0 0 {name=l188 lab=vcc}
T {steers onto vin when the bit is high} 1140 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=M42 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l189 lab=s4}
C {lab_pin.sym} -20 2600 0 1 {name=l190 lab=p4}
C {lab_pin.sym} 20 2630 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 20 2600 0 0 {name=l192 lab=vcc}
T {dumps when the bit is low} -60 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2600 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2570 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 280 2600 0 1 {name=l194 lab=p4}
C {lab_pin.sym} 320 2630 0 0 {name=l195 lab=pb4}
C {lab_pin.sym} 320 2600 0 0 {name=l196 lab=vdd}
T {bit inverter} 240 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2600 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2570 0 0 {name=l197 lab=pb4}
C {lab_pin.sym} 580 2600 0 1 {name=l198 lab=p4}
C {lab_pin.sym} 620 2630 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 620 2600 0 0 {name=l200 lab=vss}
T {bit inverter} 540 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2600 0 0 {name=M45 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2570 0 0 {name=l201 lab=cascode}
C {lab_pin.sym} 880 2600 0 1 {name=l202 lab=start}
C {lab_pin.sym} 920 2630 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 920 2600 0 0 {name=l204 lab=vss}
T {pulls the cascode gates low until the core runs, else they charge from vcc at the cascode bias current} 840 2650 0 0 0.2 0.2 {}
