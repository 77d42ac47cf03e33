v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=gate_n}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {enable NAND, threshold near vdd/2 with the 4u stack} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l5 lab=gate_n}
C {lab_pin.sym} 300 0 0 1 {name=l6 lab=en}
C {lab_pin.sym} 340 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {same 2u as M1, en is static} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=gate_n}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=in}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=stack}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {series pair, in on top for the faster edge} 580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=stack}
C {lab_pin.sym} 940 0 0 1 {name=l14 lab=en}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {4u, same as M3} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=gate_p}
C {lab_pin.sym} 1260 0 0 1 {name=l18 lab=gate_n}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd}
T {2u/1u inverter, light load} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=gate_p}
C {lab_pin.sym} 1580 0 0 1 {name=l22 lab=gate_n}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {1u, half the PMOS width} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=drain_n}
C {lab_pin.sym} -20 260 0 1 {name=l26 lab=gate_p}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {switch in triode, small drop at 45 uA} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l29 lab=drain_p}
C {lab_pin.sym} 300 260 0 1 {name=l30 lab=gate_n}
C {lab_pin.sym} 340 290 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 340 260 0 0 {name=l32 lab=vss}
T {switch in triode, small drop at 45 uA} 260 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=R1 w=1u l=37u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 230 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 640 290 0 0 {name=l34 lab=vss}
T {9.7 kOhm tail, about 45 uA} 580 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 260 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 230 0 0 {name=l35 lab=level_n}
C {lab_pin.sym} 940 260 0 1 {name=l36 lab=base}
C {lab_pin.sym} 980 290 0 0 {name=l37 lab=drain_n}
C {lab_pin.sym} 980 260 0 0 {name=l38 lab=vss}
T {cascode with its base near vdd, holds the lv drain near 0.4 V} 900 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 260 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 230 0 0 {name=l39 lab=level_p}
C {lab_pin.sym} 1260 260 0 1 {name=l40 lab=base}
C {lab_pin.sym} 1300 290 0 0 {name=l41 lab=drain_p}
C {lab_pin.sym} 1300 260 0 0 {name=l42 lab=vss}
T {cascode with its base near vdd, holds the lv drain near 0.4 V} 1220 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 260 0 0 {name=R2 w=1u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 230 0 0 {name=l43 lab=vcc}
C {lab_pin.sym} 1600 290 0 0 {name=l44 lab=level_n}
T {7.9 kOhm, about 300 mV at 45 uA} 1540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R3 w=1u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l45 lab=vcc}
C {lab_pin.sym} 0 550 0 0 {name=l46 lab=level_p}
T {7.9 kOhm, about 300 mV at 45 uA} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 520 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 490 0 0 {name=l47 lab=out_n}
C {lab_pin.sym} 300 520 0 1 {name=l48 lab=level_p}
C {lab_pin.sym} 340 550 0 0 {name=l49 lab=common}
C {lab_pin.sym} 340 520 0 0 {name=l50 lab=vss}
T {buffer pair, Nx=1 keeps the level nodes light} 260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 520 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 490 0 0 {name=l51 lab=out_p}
C {lab_pin.sym} 620 520 0 1 {name=l52 lab=level_n}
C {lab_pin.sym} 660 550 0 0 {name=l53 lab=common}
C {lab_pin.sym} 660 520 0 0 {name=l54 lab=vss}
T {matches Q3} 580 580 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 520 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 490 0 0 {name=l55 lab=common}
C {lab_pin.sym} 940 520 0 1 {name=l56 lab=vbn}
C {lab_pin.sym} 980 550 0 0 {name=l57 lab=degen}
C {lab_pin.sym} 980 520 0 0 {name=l58 lab=vss}
T {one unit, 100 uA} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 520 0 0 {name=R4 w=1u l=9.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 490 0 0 {name=l59 lab=degen}
C {lab_pin.sym} 1280 550 0 0 {name=l60 lab=vss}
T {unit degeneration} 1220 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 520 0 0 {name=R5 w=1u l=11.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 490 0 0 {name=l61 lab=vcc}
C {lab_pin.sym} 1600 550 0 0 {name=l62 lab=out_n}
T {3 kOhm, 300 mV at 100 uA, slow edge is fine here} 1540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R6 w=1u l=11.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 0 {name=l63 lab=vcc}
C {lab_pin.sym} 0 810 0 0 {name=l64 lab=out_p}
T {3 kOhm, 300 mV at 100 uA, slow edge is fine here} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} -20 1040 0 1 {name=l91 lab=pd}
C {lab_pin.sym} 20 1070 0 0 {name=l92 lab=base}
C {lab_pin.sym} 20 1040 0 0 {name=l93 lab=vdd}
T {power-down inverter: the cascode bases sit at vdd, under 1 uA of base current} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1040 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l94 lab=base}
C {lab_pin.sym} 280 1040 0 1 {name=l95 lab=pd}
C {lab_pin.sym} 320 1070 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 320 1040 0 0 {name=l97 lab=vss}
T {in power-down the bases go low: the cascodes and the tail resistor carry no current} 240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1040 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1010 0 0 {name=l98 lab=base}
C {lab_pin.sym} 600 1070 0 0 {name=l99 lab=vss}
T {0.15 pF holds the bases against the emitters' steps} 540 1090 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=en}
C {opin.sym} -400 -160 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 -140 0 0 {name=p4 lab=out_n}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=pd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vcc}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=vss}
