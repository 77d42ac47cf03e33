v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ring_p}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=ring_n}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ref_p}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=ref_n}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=sel_p}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=sel_n}
C {opin.sym} -400 -280 0 0 {name=p7 lab=out_p}
C {opin.sym} -400 -260 0 0 {name=p8 lab=out_n}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=vtn}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=vld}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=vbn}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=vcc}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=out_n}
C {lab_pin.sym} 180 0 0 1 {name=l2 lab=ring_p}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=ring_tail}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {ring pair, Nx=2 as in a stage} 260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 620 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=out_p}
C {lab_pin.sym} 600 0 0 1 {name=l6 lab=ring_n}
C {lab_pin.sym} 640 30 0 0 {name=l7 lab=ring_tail}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=vss}
T {ring pair, Nx=2 as in a stage} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=out_n}
C {lab_pin.sym} 1020 0 0 1 {name=l10 lab=ref_p}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=ref_tail}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {reference pair, mirror image of the ring pair} 1100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1460 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1480 -30 0 0 {name=l13 lab=out_p}
C {lab_pin.sym} 1440 0 0 1 {name=l14 lab=ref_n}
C {lab_pin.sym} 1480 30 0 0 {name=l15 lab=ref_tail}
C {lab_pin.sym} 1480 0 0 0 {name=l16 lab=vss}
T {reference pair, mirror image of the ring pair} 1520 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1880 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1900 -30 0 0 {name=l17 lab=ref_tail}
C {lab_pin.sym} 1860 0 0 1 {name=l18 lab=sel_low_p}
C {lab_pin.sym} 1900 30 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 1900 0 0 0 {name=l20 lab=vss}
T {select pair, Nx=2, carries the whole tail} 1940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2300 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2320 -30 0 0 {name=l21 lab=ring_tail}
C {lab_pin.sym} 2280 0 0 1 {name=l22 lab=sel_low_n}
C {lab_pin.sym} 2320 30 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 2320 0 0 0 {name=l24 lab=vss}
T {select pair, Nx=2, carries the whole tail} 2360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 170 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 180 200 0 1 {name=l26 lab=tail_base}
C {lab_pin.sym} 220 230 0 0 {name=l27 lab=emitter}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=vss}
T {Nx=2: its Vbe follows the diode's over the bands better than Nx=4} 260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 200 0 0 {name=R1 w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=5}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=emitter}
C {lab_pin.sym} 620 230 0 0 {name=l30 lab=vss}
T {5 units, 2.4 times a stage's drop: 0.2 V in the lowest band in use, cold} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 200 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1060 170 0 0 {name=l31 lab=vcc}
C {lab_pin.sym} 1020 200 0 1 {name=l32 lab=sel_p}
C {lab_pin.sym} 1060 230 0 0 {name=l33 lab=shift_p}
C {lab_pin.sym} 1060 200 0 0 {name=l34 lab=vss}
T {follower, Nx=2 keeps its Vbe low} 1100 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1460 200 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1480 170 0 0 {name=l35 lab=vcc}
C {lab_pin.sym} 1440 200 0 1 {name=l36 lab=sel_n}
C {lab_pin.sym} 1480 230 0 0 {name=l37 lab=shift_n}
C {lab_pin.sym} 1480 200 0 0 {name=l38 lab=vss}
T {follower, Nx=2 keeps its Vbe low} 1520 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1880 200 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1900 170 0 0 {name=l39 lab=shift_p}
C {lab_pin.sym} 1860 200 0 1 {name=l40 lab=vbn}
C {lab_pin.sym} 1900 230 0 0 {name=l41 lab=follower_p}
C {lab_pin.sym} 1900 200 0 0 {name=l42 lab=vss}
T {two units: falling select edge under 50 ps} 1940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2300 200 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2320 170 0 0 {name=l43 lab=shift_n}
C {lab_pin.sym} 2280 200 0 1 {name=l44 lab=vbn}
C {lab_pin.sym} 2320 230 0 0 {name=l45 lab=follower_n}
C {lab_pin.sym} 2320 200 0 0 {name=l46 lab=vss}
T {two units: falling select edge under 50 ps} 2360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R2 w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 200 370 0 0 {name=l47 lab=follower_p}
C {lab_pin.sym} 200 430 0 0 {name=l48 lab=vss}
T {two units} 260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 400 0 0 {name=R3 w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 620 370 0 0 {name=l49 lab=follower_n}
C {lab_pin.sym} 620 430 0 0 {name=l50 lab=vss}
T {two units} 680 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=M1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l51 lab=out_p}
C {lab_pin.sym} 1020 400 0 1 {name=l52 lab=vld}
C {lab_pin.sym} 1060 370 0 0 {name=l53 lab=vcc}
C {lab_pin.sym} 1060 400 0 0 {name=l54 lab=vcc}
T {load equal to a stage load} 1100 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 400 0 0 {name=M2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 430 0 0 {name=l55 lab=out_n}
C {lab_pin.sym} 1440 400 0 1 {name=l56 lab=vld}
C {lab_pin.sym} 1480 370 0 0 {name=l57 lab=vcc}
C {lab_pin.sym} 1480 400 0 0 {name=l58 lab=vcc}
T {load equal to a stage load} 1520 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 400 0 0 {name=C1 model=cap_cmim w=10.8u l=10.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 370 0 0 {name=l59 lab=out_p}
C {lab_pin.sym} 1880 430 0 0 {name=l60 lab=vcc}
T {10.8u: two pairs load this node, trimmed to a stage delay} 1940 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 400 0 0 {name=C2 model=cap_cmim w=10.8u l=10.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 370 0 0 {name=l61 lab=out_n}
C {lab_pin.sym} 2300 430 0 0 {name=l62 lab=vcc}
T {10.8u: two pairs load this node, trimmed to a stage delay} 2360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 570 0 0 {name=l63 lab=copy}
C {lab_pin.sym} 180 600 0 1 {name=l64 lab=vtn}
C {lab_pin.sym} 220 630 0 0 {name=l65 lab=copy_emitter}
C {lab_pin.sym} 220 600 0 0 {name=l66 lab=vss}
T {copies the v2i reference diode at about a quarter of its current} 260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 600 0 0 {name=R4 w=1e-6 l=12.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 570 0 0 {name=l67 lab=copy_emitter}
C {lab_pin.sym} 620 630 0 0 {name=l68 lab=vss}
T {four times the reference's 833 Ohm} 680 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 600 0 0 {name=M3 l=0.5u w=5u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l69 lab=vcc}
C {lab_pin.sym} 1020 600 0 1 {name=l70 lab=copy}
C {lab_pin.sym} 1060 630 0 0 {name=l71 lab=copy}
C {lab_pin.sym} 1060 600 0 0 {name=l72 lab=vcc}
T {diode for the copy} 1100 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 600 0 0 {name=M4 l=0.5u w=5u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 570 0 0 {name=l73 lab=vcc}
C {lab_pin.sym} 1440 600 0 1 {name=l74 lab=copy}
C {lab_pin.sym} 1480 630 0 0 {name=l75 lab=tail_base}
C {lab_pin.sym} 1480 600 0 0 {name=l76 lab=vcc}
T {feeds the tail diode} 1520 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1880 600 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1900 570 0 0 {name=l77 lab=tail_base}
C {lab_pin.sym} 1860 600 0 1 {name=l78 lab=tail_base}
C {lab_pin.sym} 1900 630 0 0 {name=l79 lab=diode_emitter}
C {lab_pin.sym} 1900 600 0 0 {name=l80 lab=vss}
T {tail diode, a quarter of Q7} 1940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 600 0 0 {name=R5 w=1e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 570 0 0 {name=l81 lab=diode_emitter}
C {lab_pin.sym} 2300 630 0 0 {name=l82 lab=vss}
T {raises tail_base so that Q7 carries a stage's current over 5 units} 2360 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l83 lab=tail_base}
C {lab_pin.sym} 200 830 0 0 {name=l84 lab=vss}
T {0.6 pF holds tail_base against the tail's kickback} 260 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 800 0 0 {name=R6 w=1e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 770 0 0 {name=l85 lab=vcc}
C {lab_pin.sym} 620 830 0 0 {name=l86 lab=sel_low_p}
T {with R8, lifts the select pair 0.3 Vbe for the tail's headroom} 680 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 800 0 0 {name=R7 w=1e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 770 0 0 {name=l87 lab=vcc}
C {lab_pin.sym} 1040 830 0 0 {name=l88 lab=sel_low_n}
T {with R9, lifts the select pair 0.3 Vbe for the tail's headroom} 1100 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 800 0 0 {name=R8 w=1e-6 l=32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 770 0 0 {name=l89 lab=sel_low_p}
C {lab_pin.sym} 1460 830 0 0 {name=l90 lab=shift_p}
T {0.3 of R6 plus R8} 1520 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 800 0 0 {name=R9 w=1e-6 l=32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 770 0 0 {name=l91 lab=sel_low_n}
C {lab_pin.sym} 1880 830 0 0 {name=l92 lab=shift_n}
T {0.3 of R7 plus R9} 1940 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 800 0 0 {name=C4 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 770 0 0 {name=l93 lab=sel_low_p}
C {lab_pin.sym} 2300 830 0 0 {name=l94 lab=shift_p}
T {R8 C4 equals R6 times the base node, so the select edge passes the divider unslowed} 2360 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1000 0 0 {name=C5 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l95 lab=sel_low_n}
C {lab_pin.sym} 200 1030 0 0 {name=l96 lab=shift_n}
T {R9 C5 equals R7 times the base node} 260 940 0 0 0.2 0.2 {}
