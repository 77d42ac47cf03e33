v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide-by-4, Johnson counter} 0 -360 0 0 0.4 0.4 {}
T {TSPC flip-flops after A Time-to-Digital Converter for ADC Jitter Error Cancellation, Section 5.6.} 300 -300 0 0 0.2 0.2 {}
T {rst is asynchronous and level sensitive. It clears q1 and q2 and holds a1 low, so q1 cannot rise} 300 -270 0 0 0.2 0.2 {}
T {on a clock edge already in progress. tc first rises on the third ck rising edge after rst falls.} 300 -240 0 0 0.2 0.2 {}
T {States q1 q2: 00, 10 (clr), 11 (clr), 01 (tc), then 00. clk16 = q1.} 300 -210 0 0 0.2 0.2 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=ck}
C {ipin.sym} 0 -280 0 0 {name=p2 lab=rst}
C {opin.sym} 0 -260 0 0 {name=p3 lab=tc}
C {opin.sym} 0 -240 0 0 {name=p4 lab=clr}
C {opin.sym} 0 -220 0 0 {name=p5 lab=clk16}
C {iopin.sym} 0 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 -180 0 0 {name=p7 lab=vss}
T {flop 1 (q1 = not q2), reset through a1 and q1} 240 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=a1r}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vdd}
T {series stack of three, 2u each} 360 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l5 lab=a1r}
C {lab_pin.sym} 730 0 0 0 {name=l6 lab=q2}
C {lab_pin.sym} 770 30 0 1 {name=l7 lab=a1s}
C {lab_pin.sym} 770 0 0 1 {name=l8 lab=vdd}
T {data, matches the stack} 810 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l9 lab=a1s}
C {lab_pin.sym} 280 150 0 0 {name=l10 lab=ck}
C {lab_pin.sym} 320 180 0 1 {name=l11 lab=a1}
C {lab_pin.sym} 320 150 0 1 {name=l12 lab=vdd}
T {clock, matches the stack} 360 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 150 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 120 0 1 {name=l13 lab=a1}
C {lab_pin.sym} 730 150 0 0 {name=l14 lab=q2}
C {lab_pin.sym} 770 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 770 150 0 1 {name=l16 lab=vss}
T {minimum pull-down} 810 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l17 lab=a1}
C {lab_pin.sym} 280 300 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 320 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l20 lab=vss}
T {reset holds a1 low} 360 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 300 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 730 300 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 770 330 0 1 {name=l23 lab=b1}
C {lab_pin.sym} 770 300 0 1 {name=l24 lab=vdd}
T {precharge} 810 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l25 lab=b1}
C {lab_pin.sym} 280 450 0 0 {name=l26 lab=a1}
C {lab_pin.sym} 320 480 0 1 {name=l27 lab=b1s}
C {lab_pin.sym} 320 450 0 1 {name=l28 lab=vss}
T {evaluate, two in series} 360 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 450 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 420 0 1 {name=l29 lab=b1s}
C {lab_pin.sym} 730 450 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 770 480 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 770 450 0 1 {name=l32 lab=vss}
T {evaluate, two in series} 810 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l34 lab=rst}
C {lab_pin.sym} 320 630 0 1 {name=l35 lab=f1r}
C {lab_pin.sym} 320 600 0 1 {name=l36 lab=vdd}
T {two in series against 1u nmos pair} 360 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 600 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 570 0 1 {name=l37 lab=f1r}
C {lab_pin.sym} 730 600 0 0 {name=l38 lab=b1}
C {lab_pin.sym} 770 630 0 1 {name=l39 lab=q1}
C {lab_pin.sym} 770 600 0 1 {name=l40 lab=vdd}
T {two in series} 810 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l41 lab=q1}
C {lab_pin.sym} 280 750 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 320 780 0 1 {name=l43 lab=f1s}
C {lab_pin.sym} 320 750 0 1 {name=l44 lab=vss}
T {two in series} 360 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 750 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 720 0 1 {name=l45 lab=f1s}
C {lab_pin.sym} 730 750 0 0 {name=l46 lab=b1}
C {lab_pin.sym} 770 780 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 770 750 0 1 {name=l48 lab=vss}
T {two in series} 810 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l49 lab=q1}
C {lab_pin.sym} 280 900 0 0 {name=l50 lab=rst}
C {lab_pin.sym} 320 930 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 320 900 0 1 {name=l52 lab=vss}
T {clear, no fight with pull-up off} 360 890 0 0 0.15 0.15 {}
T {flop 2 (q2 = q1)} 1140 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l54 lab=q1b}
C {lab_pin.sym} 1220 30 0 1 {name=l55 lab=a2s}
C {lab_pin.sym} 1220 0 0 1 {name=l56 lab=vdd}
T {two in series} 1260 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 0 0 0 {name=MP8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 -30 0 1 {name=l57 lab=a2s}
C {lab_pin.sym} 1630 0 0 0 {name=l58 lab=ck}
C {lab_pin.sym} 1670 30 0 1 {name=l59 lab=a2}
C {lab_pin.sym} 1670 0 0 1 {name=l60 lab=vdd}
T {two in series} 1710 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l61 lab=a2}
C {lab_pin.sym} 1180 150 0 0 {name=l62 lab=q1b}
C {lab_pin.sym} 1220 180 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1220 150 0 1 {name=l64 lab=vss}
T {minimum pull-down} 1260 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 150 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 120 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1630 150 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 1670 180 0 1 {name=l67 lab=b2}
C {lab_pin.sym} 1670 150 0 1 {name=l68 lab=vdd}
T {precharge} 1710 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l69 lab=b2}
C {lab_pin.sym} 1180 300 0 0 {name=l70 lab=a2}
C {lab_pin.sym} 1220 330 0 1 {name=l71 lab=b2s}
C {lab_pin.sym} 1220 300 0 1 {name=l72 lab=vss}
T {evaluate, two in series} 1260 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 300 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 270 0 1 {name=l73 lab=b2s}
C {lab_pin.sym} 1630 300 0 0 {name=l74 lab=ck}
C {lab_pin.sym} 1670 330 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1670 300 0 1 {name=l76 lab=vss}
T {evaluate, two in series} 1710 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 450 0 0 {name=MP10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 420 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1180 450 0 0 {name=l78 lab=rst}
C {lab_pin.sym} 1220 480 0 1 {name=l79 lab=f2r}
C {lab_pin.sym} 1220 450 0 1 {name=l80 lab=vdd}
T {two in series against 1u nmos pair} 1260 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 450 0 0 {name=MP11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 420 0 1 {name=l81 lab=f2r}
C {lab_pin.sym} 1630 450 0 0 {name=l82 lab=b2}
C {lab_pin.sym} 1670 480 0 1 {name=l83 lab=q2}
C {lab_pin.sym} 1670 450 0 1 {name=l84 lab=vdd}
T {two in series} 1710 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l85 lab=q2}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=ck}
C {lab_pin.sym} 1220 630 0 1 {name=l87 lab=f2s}
C {lab_pin.sym} 1220 600 0 1 {name=l88 lab=vss}
T {two in series} 1260 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 600 0 0 {name=MN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 570 0 1 {name=l89 lab=f2s}
C {lab_pin.sym} 1630 600 0 0 {name=l90 lab=b2}
C {lab_pin.sym} 1670 630 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1670 600 0 1 {name=l92 lab=vss}
T {two in series} 1710 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MN13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l93 lab=q2}
C {lab_pin.sym} 1180 750 0 0 {name=l94 lab=rst}
C {lab_pin.sym} 1220 780 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1220 750 0 1 {name=l96 lab=vss}
T {clear, no fight with pull-up off} 1260 740 0 0 0.15 0.15 {}
T {state decode} 2040 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l98 lab=q1}
C {lab_pin.sym} 2120 30 0 1 {name=l99 lab=q1b}
C {lab_pin.sym} 2120 0 0 1 {name=l100 lab=vdd}
T {small load on dynamic q1} 2160 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 0 0 0 {name=MN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 -30 0 1 {name=l101 lab=q1b}
C {lab_pin.sym} 2530 0 0 0 {name=l102 lab=q1}
C {lab_pin.sym} 2570 30 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2570 0 0 1 {name=l104 lab=vss}
T {small load on dynamic q1} 2610 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 150 0 0 {name=MP14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 120 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2080 150 0 0 {name=l106 lab=q2}
C {lab_pin.sym} 2120 180 0 1 {name=l107 lab=q2b}
C {lab_pin.sym} 2120 150 0 1 {name=l108 lab=vdd}
T {small load on dynamic q2} 2160 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 150 0 0 {name=MN16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 120 0 1 {name=l109 lab=q2b}
C {lab_pin.sym} 2530 150 0 0 {name=l110 lab=q2}
C {lab_pin.sym} 2570 180 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2570 150 0 1 {name=l112 lab=vss}
T {small load on dynamic q2} 2610 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MP15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2080 300 0 0 {name=l114 lab=q1b}
C {lab_pin.sym} 2120 330 0 1 {name=l115 lab=tcb}
C {lab_pin.sym} 2120 300 0 1 {name=l116 lab=vdd}
T {nand pull-up} 2160 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 300 0 0 {name=MP16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 270 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2530 300 0 0 {name=l118 lab=q2}
C {lab_pin.sym} 2570 330 0 1 {name=l119 lab=tcb}
C {lab_pin.sym} 2570 300 0 1 {name=l120 lab=vdd}
T {nand pull-up} 2610 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 450 0 0 {name=MN17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 420 0 1 {name=l121 lab=tcb}
C {lab_pin.sym} 2080 450 0 0 {name=l122 lab=q1b}
C {lab_pin.sym} 2120 480 0 1 {name=l123 lab=tcs}
C {lab_pin.sym} 2120 450 0 1 {name=l124 lab=vss}
T {two in series, q1b at the output} 2160 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 450 0 0 {name=MN18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 420 0 1 {name=l125 lab=tcs}
C {lab_pin.sym} 2530 450 0 0 {name=l126 lab=q2}
C {lab_pin.sym} 2570 480 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2570 450 0 1 {name=l128 lab=vss}
T {two in series} 2610 440 0 0 0.15 0.15 {}
T {output drivers} 240 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MP17 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 280 1000 0 0 {name=l130 lab=tcb}
C {lab_pin.sym} 320 1030 0 1 {name=l131 lab=tc}
C {lab_pin.sym} 320 1000 0 1 {name=l132 lab=vdd}
T {10 fF and a gate in about 30 ps} 360 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1000 0 0 {name=MN19 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 970 0 1 {name=l133 lab=tc}
C {lab_pin.sym} 730 1000 0 0 {name=l134 lab=tcb}
C {lab_pin.sym} 770 1030 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 770 1000 0 1 {name=l136 lab=vss}
T {10 fF and a gate in about 30 ps} 810 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1150 0 0 {name=MP18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1120 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 280 1150 0 0 {name=l138 lab=q1}
C {lab_pin.sym} 320 1180 0 1 {name=l139 lab=clrb}
C {lab_pin.sym} 320 1150 0 1 {name=l140 lab=vdd}
T {predriver} 360 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1150 0 0 {name=MN20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1120 0 1 {name=l141 lab=clrb}
C {lab_pin.sym} 730 1150 0 0 {name=l142 lab=q1}
C {lab_pin.sym} 770 1180 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 770 1150 0 1 {name=l144 lab=vss}
T {predriver} 810 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=MP19 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 280 1300 0 0 {name=l146 lab=clrb}
C {lab_pin.sym} 320 1330 0 1 {name=l147 lab=clr}
C {lab_pin.sym} 320 1300 0 1 {name=l148 lab=vdd}
T {10 fF and a gate in about 30 ps} 360 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1300 0 0 {name=MN21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1270 0 1 {name=l149 lab=clr}
C {lab_pin.sym} 730 1300 0 0 {name=l150 lab=clrb}
C {lab_pin.sym} 770 1330 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 770 1300 0 1 {name=l152 lab=vss}
T {10 fF and a gate in about 30 ps} 810 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1450 0 0 {name=MP20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1420 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 280 1450 0 0 {name=l154 lab=q1}
C {lab_pin.sym} 320 1480 0 1 {name=l155 lab=clk16b}
C {lab_pin.sym} 320 1450 0 1 {name=l156 lab=vdd}
T {predriver, light on q1} 360 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1450 0 0 {name=MN22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1420 0 1 {name=l157 lab=clk16b}
C {lab_pin.sym} 730 1450 0 0 {name=l158 lab=q1}
C {lab_pin.sym} 770 1480 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 770 1450 0 1 {name=l160 lab=vss}
T {predriver, light on q1} 810 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=MP21 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 280 1600 0 0 {name=l162 lab=clk16b}
C {lab_pin.sym} 320 1630 0 1 {name=l163 lab=clk16}
C {lab_pin.sym} 320 1600 0 1 {name=l164 lab=vdd}
T {10 fF and a gate in about 30 ps} 360 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1600 0 0 {name=MN23 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1570 0 1 {name=l165 lab=clk16}
C {lab_pin.sym} 730 1600 0 0 {name=l166 lab=clk16b}
C {lab_pin.sym} 770 1630 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 770 1600 0 1 {name=l168 lab=vss}
T {10 fF and a gate in about 30 ps} 810 1590 0 0 0.15 0.15 {}
