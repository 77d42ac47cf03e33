v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=q1_collector}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=nx}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {Vbe sense, 50 uA} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=np}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=na}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=nx}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {drives the set resistor} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R1 w=1e-6 l=6.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=nx}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=nm}
T {8.4k, TC cancels Vbe's} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2 w=1e-6 l=24.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l11 lab=nm}
C {lab_pin.sym} 900 30 0 0 {name=l12 lab=vss}
T {6.4k, 44% of Rset in rppd} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M1 l=1u w=5u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vcc}
C {lab_pin.sym} 1180 0 0 1 {name=l14 lab=np}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=np}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vcc}
T {5 uA a finger, low Vov} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M2 l=1u w=5u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 1480 0 0 1 {name=l18 lab=np}
C {lab_pin.sym} 1520 30 0 0 {name=l19 lab=na}
C {lab_pin.sym} 1520 0 0 0 {name=l20 lab=vcc}
T {1:1, feeds Q1} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 260 0 0 {name=R3 w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 0 290 0 0 {name=l22 lab=ns}
T {100k, 12 uA from vdd} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=ns}
C {lab_pin.sym} 280 260 0 1 {name=l24 lab=ng}
C {lab_pin.sym} 320 290 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 320 260 0 0 {name=l26 lab=vss}
T {copies M7 times 2: ends the kick at a third of the current} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 260 0 0 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l27 lab=np}
C {lab_pin.sym} 580 260 0 1 {name=l28 lab=ns}
C {lab_pin.sym} 620 290 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 620 260 0 0 {name=l30 lab=vss}
T {kick into np, off when running} 540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 260 0 0 {name=M5 l=1u w=5u ng=1 m=20 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l31 lab=vcc}
C {lab_pin.sym} 880 260 0 1 {name=l32 lab=np}
C {lab_pin.sym} 920 290 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 920 260 0 0 {name=l34 lab=vcc}
T {1:2, 100 uA unit} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 260 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 230 0 0 {name=l35 lab=q3_collector}
C {lab_pin.sym} 1180 260 0 1 {name=l36 lab=vbn}
C {lab_pin.sym} 1220 290 0 0 {name=l37 lab=ne}
C {lab_pin.sym} 1220 260 0 0 {name=l38 lab=vss}
T {reference unit} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=R4 w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 230 0 0 {name=l39 lab=ne}
C {lab_pin.sym} 1500 290 0 0 {name=l40 lab=vss}
T {unit resistor, 2.5k} 1440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 490 0 0 {name=l41 lab=vcc}
C {lab_pin.sym} -20 520 0 1 {name=l42 lab=nb}
C {lab_pin.sym} 20 550 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 20 520 0 0 {name=l44 lab=vss}
T {beta helper, 150 uA plus bases} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 520 0 0 {name=R5 w=1e-6 l=28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 490 0 0 {name=l45 lab=vbn}
C {lab_pin.sym} 300 550 0 0 {name=l46 lab=vss}
T {7.3k, helper bias 150 uA} 240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 520 0 0 {name=C1 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 490 0 0 {name=l47 lab=vbn}
C {lab_pin.sym} 600 550 0 0 {name=l48 lab=vss}
T {3 pF, takes tail kickback} 540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 520 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 490 0 0 {name=l49 lab=nb}
C {lab_pin.sym} 900 550 0 0 {name=l50 lab=vss}
T {0.5 pF, dominant pole of helper loop} 840 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 520 0 0 {name=R6 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 490 0 0 {name=l51 lab=vcc}
C {lab_pin.sym} 1200 550 0 0 {name=l52 lab=vlow}
T {3k, 300 mV at one unit} 1140 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 520 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 490 0 0 {name=l53 lab=q5_collector}
C {lab_pin.sym} 1480 520 0 1 {name=l54 lab=vbn}
C {lab_pin.sym} 1520 550 0 0 {name=l55 lab=ne2}
C {lab_pin.sym} 1520 520 0 0 {name=l56 lab=vss}
T {one unit} 1440 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R7 w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 0 {name=l57 lab=ne2}
C {lab_pin.sym} 0 810 0 0 {name=l58 lab=vss}
T {unit resistor, 2.5k} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 780 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 750 0 0 {name=l59 lab=vcc}
C {lab_pin.sym} 300 810 0 0 {name=l60 lab=vlow}
T {0.6 pF, holds vlow to vcc} 240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 780 0 0 {name=M6 l=1u w=5u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 0 {name=l61 lab=vcc}
C {lab_pin.sym} 580 780 0 1 {name=l62 lab=np}
C {lab_pin.sym} 620 810 0 0 {name=l63 lab=ng}
C {lab_pin.sym} 620 780 0 0 {name=l64 lab=vcc}
T {2:5 of core, 20 uA} 540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 0 {name=l65 lab=ng}
C {lab_pin.sym} 880 780 0 1 {name=l66 lab=ng}
C {lab_pin.sym} 920 810 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 920 780 0 0 {name=l68 lab=vss}
T {Vgs 0.45 V, Vdsat 0.1 V} 840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=M8 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l69 lab=ipump}
C {lab_pin.sym} 1180 780 0 1 {name=l70 lab=ng}
C {lab_pin.sym} 1220 810 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1220 780 0 0 {name=l72 lab=vss}
T {copy of M7, long for rout} 1140 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=M9 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 0 {name=l73 lab=iv2i}
C {lab_pin.sym} 1480 780 0 1 {name=l74 lab=ng}
C {lab_pin.sym} 1520 810 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1520 780 0 0 {name=l76 lab=vss}
T {copy of M7, long for rout} 1440 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 0 0 0 {name=R8 w=0.5e-6 l=735e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l80 lab=na}
C {lab_pin.sym} 1800 30 0 0 {name=l81 lab=vcc}
T {2 MOhm to vcc: na has no other DC path while Q1 and M2 are off, which stopped the cold operating point} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 260 0 0 {name=R9 w=0.5e-6 l=735e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 230 0 0 {name=l82 lab=nb}
C {lab_pin.sym} 1800 290 0 0 {name=l83 lab=vcc}
T {2 MOhm, the same for nb} 1740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R10 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l84 lab=na}
C {lab_pin.sym} 2100 30 0 0 {name=l85 lab=q1_collector}
T {4 kOhm keeps Q1 under 1.6 V collector to emitter at ff} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 260 0 0 {name=R11 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 230 0 0 {name=l86 lab=nb}
C {lab_pin.sym} 2100 290 0 0 {name=l87 lab=q3_collector}
T {4 kOhm, the same for Q3} 2040 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 520 0 0 {name=R12 w=1e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 490 0 0 {name=l88 lab=vlow}
C {lab_pin.sym} 2100 550 0 0 {name=l89 lab=q5_collector}
T {6 kOhm for Q5, whose collector sits at vlow} 2040 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=M10 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l90 lab=na}
C {lab_pin.sym} -20 1040 0 1 {name=l91 lab=pd}
C {lab_pin.sym} 20 1070 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l93 lab=vss}
T {power-down: holds Q2 off; hv for na's 1.7 V, and 4u to outsink the running loop at ss, where 1.5u lost} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1040 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l94 lab=nb}
C {lab_pin.sym} 280 1040 0 1 {name=l95 lab=pd}
C {lab_pin.sym} 320 1070 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 320 1040 0 0 {name=l97 lab=vss}
T {power-down: holds Q4 off} 240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1040 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 0 {name=l98 lab=ns}
C {lab_pin.sym} 580 1040 0 1 {name=l99 lab=pd}
C {lab_pin.sym} 620 1070 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 620 1040 0 0 {name=l101 lab=vss}
T {power-down: stops the kick; R3 draws its 12 uA} 540 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1040 0 0 {name=M13 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 880 1040 0 1 {name=l103 lab=pd}
C {lab_pin.sym} 920 1070 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 920 1040 0 0 {name=l105 lab=vss}
T {power-down: holds every CML tail's base at vss; 4/1 outsinks the tails' avalanche current at 125 C, where 1/0.5 let vbn latch at 0.84 V} 840 1090 0 0 0.2 0.2 {}
C {opin.sym} -300 -400 0 0 {name=p1 lab=vbn}
C {opin.sym} -300 -380 0 0 {name=p2 lab=vlow}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=ipump}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=iv2i}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=pd}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=vcc}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 0 {name=l106 lab=ng}
C {lab_pin.sym} 1180 1040 0 1 {name=l107 lab=pd}
C {lab_pin.sym} 1220 1070 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 1220 1040 0 0 {name=l109 lab=vss}
T {power-down: takes the mirror gate to vss at once; its diode alone lets it fall as 1/t} 1140 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1040 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 1480 1040 0 1 {name=l111 lab=pd}
C {lab_pin.sym} 1520 1070 0 0 {name=l112 lab=pd_b}
C {lab_pin.sym} 1520 1040 0 0 {name=l113 lab=vdd}
T {pd_b for M17 and M18} 1440 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1040 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1010 0 0 {name=l114 lab=pd_b}
C {lab_pin.sym} 1780 1040 0 1 {name=l115 lab=pd}
C {lab_pin.sym} 1820 1070 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 1820 1040 0 0 {name=l117 lab=vss}
T {inverter pull-down} 1740 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1040 0 0 {name=M17 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 2080 1040 0 1 {name=l119 lab=pd_b}
C {lab_pin.sym} 2120 1070 0 0 {name=l120 lab=ipump}
C {lab_pin.sym} 2120 1040 0 0 {name=l121 lab=vdd}
T {power-down: takes the pump's diode gate to vdd, so its mirrors stop at once; 0.5u for low leakage} 2040 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1040 0 0 {name=M18 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1010 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 2380 1040 0 1 {name=l123 lab=pd_b}
C {lab_pin.sym} 2420 1070 0 0 {name=l124 lab=iv2i}
C {lab_pin.sym} 2420 1040 0 0 {name=l125 lab=vdd}
T {power-down: the same for the v2i's diode} 2340 1090 0 0 0.2 0.2 {}
