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
T {While align is high, the reference is sampled on the falling ck, after a delay that stands in for the divider's and} 300 -180 0 0 0.2 0.2 {}
T {converters' latency. A sample that sees it high after a low one loads 11 on the next rising ck, so tc rises on the edge} 300 -150 0 0 0.2 0.2 {}
T {after that and the next reference lands just after the window's natural edge, at most four ring periods later.} 300 -120 0 0 0.2 0.2 {}
T {rst wins over the load. With align low the previous-sample flop is cleared and the count runs as before.} 300 -90 0 0 0.2 0.2 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=ck}
C {ipin.sym} 0 -280 0 0 {name=p2 lab=rst}
C {ipin.sym} 0 -260 0 0 {name=p3 lab=ref}
C {ipin.sym} 0 -240 0 0 {name=p4 lab=align}
C {opin.sym} 0 -220 0 0 {name=p5 lab=tc}
C {opin.sym} 0 -200 0 0 {name=p6 lab=clr}
C {opin.sym} 0 -180 0 0 {name=p7 lab=clk16}
C {iopin.sym} 0 -160 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 -140 0 0 {name=p9 lab=vss}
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
C {lab_pin.sym} 770 180 0 1 {name=l15 lab=a1n}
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
C {lab_pin.sym} 1220 180 0 1 {name=l63 lab=a2n}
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
T {restart loads 11: a1 and a2 forced high} 1140 860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 950 0 0 {name=MP22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 920 0 1 {name=l169 lab=a1r}
C {lab_pin.sym} 1180 950 0 0 {name=l170 lab=restartb}
C {lab_pin.sym} 1220 980 0 1 {name=l171 lab=a1s}
C {lab_pin.sym} 1220 950 0 1 {name=l172 lab=vdd}
T {beside MP2, matches the stack} 1260 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 950 0 0 {name=MN24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 920 0 1 {name=l173 lab=a1n}
C {lab_pin.sym} 1630 950 0 0 {name=l174 lab=restartb}
C {lab_pin.sym} 1670 980 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1670 950 0 1 {name=l176 lab=vss}
T {in series with MN1} 1710 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=MP23 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1180 1100 0 0 {name=l178 lab=restartb}
C {lab_pin.sym} 1220 1130 0 1 {name=l179 lab=a2s}
C {lab_pin.sym} 1220 1100 0 1 {name=l180 lab=vdd}
T {beside MP7} 1260 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1100 0 0 {name=MN25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 1070 0 1 {name=l181 lab=a2n}
C {lab_pin.sym} 1630 1100 0 0 {name=l182 lab=restartb}
C {lab_pin.sym} 1670 1130 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1670 1100 0 1 {name=l184 lab=vss}
T {in series with MN8} 1710 1090 0 0 0.15 0.15 {}
T {reference delay, mostly RC, which follows the dividers over the corners better than inverters; refdb = not ref} 2940 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MP24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l186 lab=ref}
C {lab_pin.sym} 3020 30 0 1 {name=l187 lab=refb}
C {lab_pin.sym} 3020 0 0 1 {name=l188 lab=vdd}
T {light load on ref} 3060 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 0 0 0 {name=MN26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 -30 0 1 {name=l189 lab=refb}
C {lab_pin.sym} 3430 0 0 0 {name=l190 lab=ref}
C {lab_pin.sym} 3470 30 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 3470 0 0 1 {name=l192 lab=vss}
T {light load on ref} 3510 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3000 200 0 0 {name=R1 w=0.5e-6 l=18.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 170 0 0 {name=l193 lab=refb}
C {lab_pin.sym} 3000 230 0 0 {name=l194 lab=refrc}
T {about 9.4 kOhm; with C1 it sets where the reference is sampled} 3040 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3450 200 0 0 {name=C1 model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3450 170 0 0 {name=l195 lab=refrc}
C {lab_pin.sym} 3450 230 0 0 {name=l196 lab=vss}
T {about 25 fF} 3490 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=MP25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 2980 400 0 0 {name=l198 lab=refrc}
C {lab_pin.sym} 3020 430 0 1 {name=l199 lab=ref2}
C {lab_pin.sym} 3020 400 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 400 0 0 {name=MN27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 370 0 1 {name=l201 lab=ref2}
C {lab_pin.sym} 3430 400 0 0 {name=l202 lab=refrc}
C {lab_pin.sym} 3470 430 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 3470 400 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 550 0 0 {name=MP26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 520 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 2980 550 0 0 {name=l206 lab=ref2}
C {lab_pin.sym} 3020 580 0 1 {name=l207 lab=refdb}
C {lab_pin.sym} 3020 550 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 550 0 0 {name=MN28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 520 0 1 {name=l209 lab=refdb}
C {lab_pin.sym} 3430 550 0 0 {name=l210 lab=ref2}
C {lab_pin.sym} 3470 580 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 3470 550 0 1 {name=l212 lab=vss}
T {sampling clock (ck falling) and align inverse} 3840 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 0 0 0 {name=MP27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -30 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 3880 0 0 0 {name=l214 lab=ck}
C {lab_pin.sym} 3920 30 0 1 {name=l215 lab=cks}
C {lab_pin.sym} 3920 0 0 1 {name=l216 lab=vdd}
T {light load on ck} 3960 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4350 0 0 0 {name=MN29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4370 -30 0 1 {name=l217 lab=cks}
C {lab_pin.sym} 4330 0 0 0 {name=l218 lab=ck}
C {lab_pin.sym} 4370 30 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 4370 0 0 1 {name=l220 lab=vss}
T {light load on ck} 4410 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 150 0 0 {name=MP28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 120 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 3880 150 0 0 {name=l222 lab=align}
C {lab_pin.sym} 3920 180 0 1 {name=l223 lab=alignb}
C {lab_pin.sym} 3920 150 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4350 150 0 0 {name=MN30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4370 120 0 1 {name=l225 lab=alignb}
C {lab_pin.sym} 4330 150 0 0 {name=l226 lab=align}
C {lab_pin.sym} 4370 180 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 4370 150 0 1 {name=l228 lab=vss}
T {sample flop (seen = reference, delayed, at the rising cks)} 3840 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 400 0 0 {name=MP29 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 370 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 3880 400 0 0 {name=l230 lab=refdb}
C {lab_pin.sym} 3920 430 0 1 {name=l231 lab=sas}
C {lab_pin.sym} 3920 400 0 1 {name=l232 lab=vdd}
T {two in series} 3960 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4350 400 0 0 {name=MP30 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4370 370 0 1 {name=l233 lab=sas}
C {lab_pin.sym} 4330 400 0 0 {name=l234 lab=cks}
C {lab_pin.sym} 4370 430 0 1 {name=l235 lab=sa}
C {lab_pin.sym} 4370 400 0 1 {name=l236 lab=vdd}
T {two in series} 4410 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 550 0 0 {name=MN31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 520 0 1 {name=l237 lab=sa}
C {lab_pin.sym} 3880 550 0 0 {name=l238 lab=refdb}
C {lab_pin.sym} 3920 580 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 3920 550 0 1 {name=l240 lab=vss}
T {minimum pull-down} 3960 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4350 550 0 0 {name=MP31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4370 520 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 4330 550 0 0 {name=l242 lab=cks}
C {lab_pin.sym} 4370 580 0 1 {name=l243 lab=sb}
C {lab_pin.sym} 4370 550 0 1 {name=l244 lab=vdd}
T {precharge} 4410 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 700 0 0 {name=MN32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 670 0 1 {name=l245 lab=sb}
C {lab_pin.sym} 3880 700 0 0 {name=l246 lab=sa}
C {lab_pin.sym} 3920 730 0 1 {name=l247 lab=sbs}
C {lab_pin.sym} 3920 700 0 1 {name=l248 lab=vss}
T {evaluate, two in series} 3960 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4350 700 0 0 {name=MN33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4370 670 0 1 {name=l249 lab=sbs}
C {lab_pin.sym} 4330 700 0 0 {name=l250 lab=cks}
C {lab_pin.sym} 4370 730 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 4370 700 0 1 {name=l252 lab=vss}
T {evaluate, two in series} 4410 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 850 0 0 {name=MP32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 820 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 3880 850 0 0 {name=l254 lab=sb}
C {lab_pin.sym} 3920 880 0 1 {name=l255 lab=seen}
C {lab_pin.sym} 3920 850 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4350 850 0 0 {name=MN34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4370 820 0 1 {name=l257 lab=seen}
C {lab_pin.sym} 4330 850 0 0 {name=l258 lab=cks}
C {lab_pin.sym} 4370 880 0 1 {name=l259 lab=ses}
C {lab_pin.sym} 4370 850 0 1 {name=l260 lab=vss}
T {two in series} 4410 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1000 0 0 {name=MN35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 970 0 1 {name=l261 lab=ses}
C {lab_pin.sym} 3880 1000 0 0 {name=l262 lab=sb}
C {lab_pin.sym} 3920 1030 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 3920 1000 0 1 {name=l264 lab=vss}
T {two in series} 3960 990 0 0 0.15 0.15 {}
T {previous sample (waslow = not seen one cks earlier), cleared while align is low} 4740 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=MP33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 4780 0 0 0 {name=l266 lab=alignb}
C {lab_pin.sym} 4820 30 0 1 {name=l267 lab=par}
C {lab_pin.sym} 4820 0 0 1 {name=l268 lab=vdd}
T {series stack of three, 2u each} 4860 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5250 0 0 0 {name=MP34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5270 -30 0 1 {name=l269 lab=par}
C {lab_pin.sym} 5230 0 0 0 {name=l270 lab=seen}
C {lab_pin.sym} 5270 30 0 1 {name=l271 lab=pas}
C {lab_pin.sym} 5270 0 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 150 0 0 {name=MP35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 120 0 1 {name=l273 lab=pas}
C {lab_pin.sym} 4780 150 0 0 {name=l274 lab=cks}
C {lab_pin.sym} 4820 180 0 1 {name=l275 lab=pa}
C {lab_pin.sym} 4820 150 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5250 150 0 0 {name=MN36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5270 120 0 1 {name=l277 lab=pa}
C {lab_pin.sym} 5230 150 0 0 {name=l278 lab=seen}
C {lab_pin.sym} 5270 180 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 5270 150 0 1 {name=l280 lab=vss}
T {minimum pull-down} 5310 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 300 0 0 {name=MN37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 270 0 1 {name=l281 lab=pa}
C {lab_pin.sym} 4780 300 0 0 {name=l282 lab=alignb}
C {lab_pin.sym} 4820 330 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 4820 300 0 1 {name=l284 lab=vss}
T {clear holds pa low} 4860 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5250 300 0 0 {name=MP36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5270 270 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 5230 300 0 0 {name=l286 lab=cks}
C {lab_pin.sym} 5270 330 0 1 {name=l287 lab=pb}
C {lab_pin.sym} 5270 300 0 1 {name=l288 lab=vdd}
T {precharge} 5310 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 450 0 0 {name=MN38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 420 0 1 {name=l289 lab=pb}
C {lab_pin.sym} 4780 450 0 0 {name=l290 lab=pa}
C {lab_pin.sym} 4820 480 0 1 {name=l291 lab=pbs}
C {lab_pin.sym} 4820 450 0 1 {name=l292 lab=vss}
T {evaluate, two in series} 4860 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5250 450 0 0 {name=MN39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5270 420 0 1 {name=l293 lab=pbs}
C {lab_pin.sym} 5230 450 0 0 {name=l294 lab=cks}
C {lab_pin.sym} 5270 480 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 5270 450 0 1 {name=l296 lab=vss}
T {evaluate, two in series} 5310 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 600 0 0 {name=MP37 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 570 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 4780 600 0 0 {name=l298 lab=alignb}
C {lab_pin.sym} 4820 630 0 1 {name=l299 lab=pfr}
C {lab_pin.sym} 4820 600 0 1 {name=l300 lab=vdd}
T {two in series} 4860 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5250 600 0 0 {name=MP38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5270 570 0 1 {name=l301 lab=pfr}
C {lab_pin.sym} 5230 600 0 0 {name=l302 lab=pb}
C {lab_pin.sym} 5270 630 0 1 {name=l303 lab=waslow}
C {lab_pin.sym} 5270 600 0 1 {name=l304 lab=vdd}
T {two in series} 5310 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 750 0 0 {name=MN40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 720 0 1 {name=l305 lab=waslow}
C {lab_pin.sym} 4780 750 0 0 {name=l306 lab=cks}
C {lab_pin.sym} 4820 780 0 1 {name=l307 lab=pfs}
C {lab_pin.sym} 4820 750 0 1 {name=l308 lab=vss}
T {two in series} 4860 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5250 750 0 0 {name=MN41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5270 720 0 1 {name=l309 lab=pfs}
C {lab_pin.sym} 5230 750 0 0 {name=l310 lab=pb}
C {lab_pin.sym} 5270 780 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 5270 750 0 1 {name=l312 lab=vss}
T {two in series} 5310 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 900 0 0 {name=MN42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 870 0 1 {name=l313 lab=waslow}
C {lab_pin.sym} 4780 900 0 0 {name=l314 lab=alignb}
C {lab_pin.sym} 4820 930 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 4820 900 0 1 {name=l316 lab=vss}
T {clear, no fight with pull-up off} 4860 890 0 0 0.15 0.15 {}
T {restartb = not (seen and waslow)} 5640 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 0 0 0 {name=MP39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 -30 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 5680 0 0 0 {name=l318 lab=seen}
C {lab_pin.sym} 5720 30 0 1 {name=l319 lab=restartb}
C {lab_pin.sym} 5720 0 0 1 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6150 0 0 0 {name=MP40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6170 -30 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 6130 0 0 0 {name=l322 lab=waslow}
C {lab_pin.sym} 6170 30 0 1 {name=l323 lab=restartb}
C {lab_pin.sym} 6170 0 0 1 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 150 0 0 {name=MN43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 120 0 1 {name=l325 lab=restartb}
C {lab_pin.sym} 5680 150 0 0 {name=l326 lab=seen}
C {lab_pin.sym} 5720 180 0 1 {name=l327 lab=rns}
C {lab_pin.sym} 5720 150 0 1 {name=l328 lab=vss}
T {two in series} 5760 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6150 150 0 0 {name=MN44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6170 120 0 1 {name=l329 lab=rns}
C {lab_pin.sym} 6130 150 0 0 {name=l330 lab=waslow}
C {lab_pin.sym} 6170 180 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 6170 150 0 1 {name=l332 lab=vss}
T {two in series} 6210 140 0 0 0.15 0.15 {}
