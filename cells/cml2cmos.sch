v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=base_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=shift_p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {first follower, light load on the CML driver} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 300 0 0 1 {name=l6 lab=base_n}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=shift_n}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {matches Q1} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R2 w=1u l=24.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=shift_p}
C {lab_pin.sym} 640 30 0 0 {name=l10 lab=low_p}
T {6.5 kOhm, 0.65 V shift at 100 uA, tracks the unit current} 580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R3 w=1u l=24.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l11 lab=shift_n}
C {lab_pin.sym} 960 30 0 0 {name=l12 lab=low_n}
T {matches R2} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M1 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l13 lab=low_p}
C {lab_pin.sym} 1260 0 0 1 {name=l14 lab=nbias}
C {lab_pin.sym} 1300 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l16 lab=vss}
T {100 uA sink, drain stays under 1.1 V} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M2 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=low_n}
C {lab_pin.sym} 1580 0 0 1 {name=l18 lab=nbias}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {matches M1} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} -20 260 0 1 {name=l22 lab=vbn}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=degen}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=vss}
T {1 unit, 100 uA reference from vbn} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 260 0 0 {name=R1 w=1u l=9.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 230 0 0 {name=l25 lab=degen}
C {lab_pin.sym} 320 290 0 0 {name=l26 lab=vss}
T {unit degeneration} 260 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 260 0 0 {name=M13 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 290 0 0 {name=l27 lab=pbias}
C {lab_pin.sym} 620 260 0 1 {name=l28 lab=pbias}
C {lab_pin.sym} 660 230 0 0 {name=l29 lab=vcc}
C {lab_pin.sym} 660 260 0 0 {name=l30 lab=vcc}
T {10u hv diode, small Vsg keeps the npn out of saturation} 580 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 260 0 0 {name=M14 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 0 {name=l31 lab=nbias}
C {lab_pin.sym} 940 260 0 1 {name=l32 lab=pbias}
C {lab_pin.sym} 980 230 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} 980 260 0 0 {name=l34 lab=vcc}
T {hv mirror, crosses 100 uA into the 1.2 V side} 900 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=M3 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l35 lab=nbias}
C {lab_pin.sym} 1260 260 0 1 {name=l36 lab=nbias}
C {lab_pin.sym} 1300 290 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1300 260 0 0 {name=l38 lab=vss}
T {bias diode, same size as the sinks} 1220 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l39 lab=mirror}
C {lab_pin.sym} 1580 260 0 1 {name=l40 lab=low_p}
C {lab_pin.sym} 1620 290 0 0 {name=l41 lab=common}
C {lab_pin.sym} 1620 260 0 0 {name=l42 lab=vss}
T {4u, switches fully on the 0.26 V gate swing} 1540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l43 lab=node}
C {lab_pin.sym} -20 520 0 1 {name=l44 lab=low_n}
C {lab_pin.sym} 20 550 0 0 {name=l45 lab=common}
C {lab_pin.sym} 20 520 0 0 {name=l46 lab=vss}
T {matches M4} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=M6 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l47 lab=common}
C {lab_pin.sym} 300 520 0 1 {name=l48 lab=nbias}
C {lab_pin.sym} 340 550 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 340 520 0 0 {name=l50 lab=vss}
T {200 uA tail, twice the diode} 260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 520 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 550 0 0 {name=l51 lab=mirror}
C {lab_pin.sym} 620 520 0 1 {name=l52 lab=mirror}
C {lab_pin.sym} 660 490 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 660 520 0 0 {name=l54 lab=vdd}
T {4u, same as M8 for a 1:1 mirror} 580 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l55 lab=node}
C {lab_pin.sym} 940 520 0 1 {name=l56 lab=mirror}
C {lab_pin.sym} 980 490 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 980 520 0 0 {name=l58 lab=vdd}
T {mirror output, pulls node up with the full tail} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 520 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 550 0 0 {name=l59 lab=restore}
C {lab_pin.sym} 1260 520 0 1 {name=l60 lab=node}
C {lab_pin.sym} 1300 490 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1300 520 0 0 {name=l62 lab=vdd}
T {first inverter, light load on node} 1220 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l63 lab=restore}
C {lab_pin.sym} 1580 520 0 1 {name=l64 lab=node}
C {lab_pin.sym} 1620 550 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1620 520 0 0 {name=l66 lab=vss}
T {1u, half the PMOS width} 1540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l67 lab=out}
C {lab_pin.sym} -20 780 0 1 {name=l68 lab=restore}
C {lab_pin.sym} 20 750 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l70 lab=vdd}
T {output inverter, drives 10 fF and a gate} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l71 lab=out}
C {lab_pin.sym} 300 780 0 1 {name=l72 lab=restore}
C {lab_pin.sym} 340 810 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 340 780 0 0 {name=l74 lab=vss}
T {2u, half the PMOS width} 260 840 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 -160 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=vbn}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=pd}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vcc}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 780 0 0 {name=M15 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l75 lab=in_p}
C {lab_pin.sym} 620 780 0 1 {name=l76 lab=enable_b}
C {lab_pin.sym} 660 810 0 0 {name=l77 lab=base_p}
C {lab_pin.sym} 660 780 0 0 {name=l78 lab=in_p}
T {base switch, open in power-down, 1u as it carries only base current and C1 the edges} 580 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 780 0 0 {name=M16 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l79 lab=in_n}
C {lab_pin.sym} 940 780 0 1 {name=l80 lab=enable_b}
C {lab_pin.sym} 980 810 0 0 {name=l81 lab=base_n}
C {lab_pin.sym} 980 780 0 0 {name=l82 lab=in_n}
T {matches M15} 900 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 780 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l83 lab=in_p}
C {lab_pin.sym} 1280 810 0 0 {name=l84 lab=base_p}
T {about 0.1 pF, well above the base load, so M15 adds under 10 ps} 1220 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 780 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 750 0 0 {name=l85 lab=in_n}
C {lab_pin.sym} 1600 810 0 0 {name=l86 lab=base_n}
T {matches C1} 1540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=M17 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l87 lab=base_p}
C {lab_pin.sym} -20 1040 0 1 {name=l88 lab=enable_b}
C {lab_pin.sym} 20 1070 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l90 lab=vss}
T {holds the base low whenever the switch is open, so low_p stays near vss rather than 2 V and the base never floats; minimum width} -60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1040 0 0 {name=M18 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 0 {name=l91 lab=base_n}
C {lab_pin.sym} 300 1040 0 1 {name=l92 lab=enable_b}
C {lab_pin.sym} 340 1070 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 340 1040 0 0 {name=l94 lab=vss}
T {matches M17} 260 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1040 0 0 {name=M19 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1010 0 0 {name=l95 lab=vcc}
C {lab_pin.sym} 620 1040 0 1 {name=l96 lab=pbias}
C {lab_pin.sym} 660 1070 0 0 {name=l97 lab=enable}
C {lab_pin.sym} 660 1040 0 0 {name=l98 lab=vcc}
T {enable at vcc while the bias runs, a tenth of M13 so that M20 wins at once} 580 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1040 0 0 {name=M20 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 0 {name=l99 lab=enable}
C {lab_pin.sym} 940 1040 0 1 {name=l100 lab=pd}
C {lab_pin.sym} 980 1070 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 980 1040 0 0 {name=l102 lab=vss}
T {2u holds enable under 60 mV against M19 before vbn falls} 900 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1040 0 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 0 {name=l103 lab=vcc}
C {lab_pin.sym} 1260 1040 0 1 {name=l104 lab=enable}
C {lab_pin.sym} 1300 1070 0 0 {name=l105 lab=enable_b}
C {lab_pin.sym} 1300 1040 0 0 {name=l106 lab=vcc}
T {enable inverter, only two 1u gates to drive} 1220 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1040 0 0 {name=M22 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 0 {name=l107 lab=enable_b}
C {lab_pin.sym} 1580 1040 0 1 {name=l108 lab=enable}
C {lab_pin.sym} 1620 1070 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1620 1040 0 0 {name=l110 lab=vss}
T {matches M21} 1540 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1040 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1010 0 0 {name=l111 lab=node}
C {lab_pin.sym} 1900 1040 0 1 {name=l112 lab=pd}
C {lab_pin.sym} 1940 1070 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1940 1040 0 0 {name=l114 lab=vss}
T {power-down: holds node low, which floats once M6 is off and would leave M9 and M10 half on} 1860 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1040 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1010 0 0 {name=l115 lab=nbias}
C {lab_pin.sym} 2220 1040 0 1 {name=l116 lab=pd}
C {lab_pin.sym} 2260 1070 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 2260 1040 0 0 {name=l118 lab=vss}
T {power-down: takes the tail and sink gates to vss at once} 2180 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1040 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1010 0 0 {name=l119 lab=low_p}
C {lab_pin.sym} 2540 1040 0 1 {name=l120 lab=pd}
C {lab_pin.sym} 2580 1070 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 2580 1040 0 0 {name=l122 lab=vss}
T {power-down: holds the pair's gate at vss, since with M23 a floating gate opens a path from M7 through M4 and M5} 2500 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1040 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 1010 0 0 {name=l123 lab=low_n}
C {lab_pin.sym} 2860 1040 0 1 {name=l124 lab=pd}
C {lab_pin.sym} 2900 1070 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 2900 1040 0 0 {name=l126 lab=vss}
T {matches M25} 2820 1090 0 0 0.2 0.2 {}
