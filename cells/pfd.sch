v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Dynamic tri-state PFD, three-gate reset loop} 0 -360 0 0 0.4 0.4 {}
T {Dynamic-logic PFD after A Time-to-Digital Converter for ADC Jitter Error Cancellation, Section 5.4,} 300 -300 0 0 0.2 0.2 {}
T {drawn with inverted input stages so that the reset loop is NAND, inverter and one nmos pull-down.} 300 -270 0 0 0.2 0.2 {}
T {u1 is set by rstb beside the loop and keeps both set nodes low until the input falls.} 300 -240 0 0 0.2 0.2 {}
T {up and dn are copies of the loop nodes with their own stacks, so the pump load stays off the reset loop} 300 -210 0 0 0.2 0.2 {}
T {and each pulse starts and ends on the same two edges as the loop node, with no inverter between.} 300 -180 0 0 0.2 0.2 {}
T {upb and dnb are small inverters of up and dn, for the ports only. early and late are not built yet and are held low.} 300 -150 0 0 0.2 0.2 {}
T {clear holds the reset loop on, so neither output can set while the line restarts.} 300 -120 0 0 0.2 0.2 {}
T {The NAND node rsta reaches rstb through two inverters. Their delay sets the reset, which the pump needs to switch fully.} 300 -90 0 0 0.2 0.2 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=ref}
C {ipin.sym} 0 -280 0 0 {name=p2 lab=ring}
C {ipin.sym} 0 -270 0 0 {name=p11 lab=clear}
C {opin.sym} 0 -260 0 0 {name=p3 lab=up}
C {opin.sym} 0 -240 0 0 {name=p4 lab=upb}
C {opin.sym} 0 -220 0 0 {name=p5 lab=dn}
C {opin.sym} 0 -200 0 0 {name=p6 lab=dnb}
C {opin.sym} 0 -180 0 0 {name=p7 lab=early}
C {opin.sym} 0 -160 0 0 {name=p8 lab=late}
C {iopin.sym} 0 -140 0 0 {name=p9 lab=vdd}
C {iopin.sym} 0 -120 0 0 {name=p10 lab=vss}
T {up half (ref)} 240 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP21 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=refb}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vdd}
T {drives both stacks, light load on the converter} 360 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MN21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l5 lab=refb}
C {lab_pin.sym} 730 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 770 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 770 0 0 1 {name=l8 lab=vss}
T {drives both stacks, light load on the converter} 810 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=MP22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 280 150 0 0 {name=l10 lab=rstb}
C {lab_pin.sym} 320 180 0 1 {name=l11 lab=up1}
C {lab_pin.sym} 320 150 0 1 {name=l12 lab=vdd}
T {sets u1 beside the reset inverter} 360 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 150 0 0 {name=MN22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 120 0 1 {name=l13 lab=up1}
C {lab_pin.sym} 730 150 0 0 {name=l14 lab=refb}
C {lab_pin.sym} 770 180 0 1 {name=l15 lab=up1s}
C {lab_pin.sym} 770 150 0 1 {name=l16 lab=vss}
T {precharge has about 2 ns} 810 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l17 lab=up1s}
C {lab_pin.sym} 280 300 0 0 {name=l18 lab=rstb}
C {lab_pin.sym} 320 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l20 lab=vss}
T {precharge has about 2 ns} 360 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 300 0 0 {name=MP23 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 730 300 0 0 {name=l22 lab=up1}
C {lab_pin.sym} 770 330 0 1 {name=l23 lab=upis}
C {lab_pin.sym} 770 300 0 1 {name=l24 lab=vdd}
T {loop node, only the NAND to drive} 810 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 450 0 0 {name=MP24 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l25 lab=upis}
C {lab_pin.sym} 280 450 0 0 {name=l26 lab=refb}
C {lab_pin.sym} 320 480 0 1 {name=l27 lab=upi}
C {lab_pin.sym} 320 450 0 1 {name=l28 lab=vdd}
T {loop node, only the NAND to drive} 360 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 450 0 0 {name=MN24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 420 0 1 {name=l29 lab=upi}
C {lab_pin.sym} 730 450 0 0 {name=l30 lab=up1}
C {lab_pin.sym} 770 480 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 770 450 0 1 {name=l32 lab=vss}
T {holds the loop node low after reset} 810 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MN25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l33 lab=upi}
C {lab_pin.sym} 280 600 0 0 {name=l34 lab=rst}
C {lab_pin.sym} 320 630 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l36 lab=vss}
T {reset edge, third gate of the loop} 360 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 600 0 0 {name=MP25 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 570 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 730 600 0 0 {name=l38 lab=up1}
C {lab_pin.sym} 770 630 0 1 {name=l39 lab=ups}
C {lab_pin.sym} 770 600 0 1 {name=l40 lab=vdd}
T {output stack, reaches the rail before reset} 810 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 750 0 0 {name=MP26 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l41 lab=ups}
C {lab_pin.sym} 280 750 0 0 {name=l42 lab=refb}
C {lab_pin.sym} 320 780 0 1 {name=l43 lab=up}
C {lab_pin.sym} 320 750 0 1 {name=l44 lab=vdd}
T {output stack, reaches the rail before reset} 360 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 750 0 0 {name=MN26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 720 0 1 {name=l45 lab=up}
C {lab_pin.sym} 730 750 0 0 {name=l46 lab=up1}
C {lab_pin.sym} 770 780 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 770 750 0 1 {name=l48 lab=vss}
T {holds the output low after reset} 810 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MN27 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l49 lab=up}
C {lab_pin.sym} 280 900 0 0 {name=l50 lab=rst}
C {lab_pin.sym} 320 930 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 320 900 0 1 {name=l52 lab=vss}
T {outruns the stack until u1 rises} 360 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 900 0 0 {name=MP27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 870 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 730 900 0 0 {name=l54 lab=up}
C {lab_pin.sym} 770 930 0 1 {name=l55 lab=upb}
C {lab_pin.sym} 770 900 0 1 {name=l56 lab=vdd}
T {port only, the pump forms its own complements} 810 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1050 0 0 {name=MN28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1020 0 1 {name=l57 lab=upb}
C {lab_pin.sym} 280 1050 0 0 {name=l58 lab=up}
C {lab_pin.sym} 320 1080 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 320 1050 0 1 {name=l60 lab=vss}
T {port only} 360 1040 0 0 0.15 0.15 {}
T {dn half (ring)} 1140 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP41 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l62 lab=ring}
C {lab_pin.sym} 1220 30 0 1 {name=l63 lab=ringb}
C {lab_pin.sym} 1220 0 0 1 {name=l64 lab=vdd}
T {drives both stacks, light load on the converter} 1260 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 0 0 0 {name=MN41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 -30 0 1 {name=l65 lab=ringb}
C {lab_pin.sym} 1630 0 0 0 {name=l66 lab=ring}
C {lab_pin.sym} 1670 30 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1670 0 0 1 {name=l68 lab=vss}
T {drives both stacks, light load on the converter} 1710 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 150 0 0 {name=MP42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1180 150 0 0 {name=l70 lab=rstb}
C {lab_pin.sym} 1220 180 0 1 {name=l71 lab=dn1}
C {lab_pin.sym} 1220 150 0 1 {name=l72 lab=vdd}
T {sets u1 beside the reset inverter} 1260 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 150 0 0 {name=MN42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 120 0 1 {name=l73 lab=dn1}
C {lab_pin.sym} 1630 150 0 0 {name=l74 lab=ringb}
C {lab_pin.sym} 1670 180 0 1 {name=l75 lab=dn1s}
C {lab_pin.sym} 1670 150 0 1 {name=l76 lab=vss}
T {precharge has about 2 ns} 1710 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l77 lab=dn1s}
C {lab_pin.sym} 1180 300 0 0 {name=l78 lab=rstb}
C {lab_pin.sym} 1220 330 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l80 lab=vss}
T {precharge has about 2 ns} 1260 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 300 0 0 {name=MP43 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 270 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1630 300 0 0 {name=l82 lab=dn1}
C {lab_pin.sym} 1670 330 0 1 {name=l83 lab=dnis}
C {lab_pin.sym} 1670 300 0 1 {name=l84 lab=vdd}
T {loop node, only the NAND to drive} 1710 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 450 0 0 {name=MP44 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 420 0 1 {name=l85 lab=dnis}
C {lab_pin.sym} 1180 450 0 0 {name=l86 lab=ringb}
C {lab_pin.sym} 1220 480 0 1 {name=l87 lab=dni}
C {lab_pin.sym} 1220 450 0 1 {name=l88 lab=vdd}
T {loop node, only the NAND to drive} 1260 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 450 0 0 {name=MN44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 420 0 1 {name=l89 lab=dni}
C {lab_pin.sym} 1630 450 0 0 {name=l90 lab=dn1}
C {lab_pin.sym} 1670 480 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1670 450 0 1 {name=l92 lab=vss}
T {holds the loop node low after reset} 1710 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l93 lab=dni}
C {lab_pin.sym} 1180 600 0 0 {name=l94 lab=rst}
C {lab_pin.sym} 1220 630 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l96 lab=vss}
T {reset edge, third gate of the loop} 1260 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 600 0 0 {name=MP45 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 570 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1630 600 0 0 {name=l98 lab=dn1}
C {lab_pin.sym} 1670 630 0 1 {name=l99 lab=dns}
C {lab_pin.sym} 1670 600 0 1 {name=l100 lab=vdd}
T {output stack, reaches the rail before reset} 1710 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=MP46 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l101 lab=dns}
C {lab_pin.sym} 1180 750 0 0 {name=l102 lab=ringb}
C {lab_pin.sym} 1220 780 0 1 {name=l103 lab=dn}
C {lab_pin.sym} 1220 750 0 1 {name=l104 lab=vdd}
T {output stack, reaches the rail before reset} 1260 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 750 0 0 {name=MN46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 720 0 1 {name=l105 lab=dn}
C {lab_pin.sym} 1630 750 0 0 {name=l106 lab=dn1}
C {lab_pin.sym} 1670 780 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1670 750 0 1 {name=l108 lab=vss}
T {holds the output low after reset} 1710 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MN47 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l109 lab=dn}
C {lab_pin.sym} 1180 900 0 0 {name=l110 lab=rst}
C {lab_pin.sym} 1220 930 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l112 lab=vss}
T {outruns the stack until u1 rises} 1260 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 900 0 0 {name=MP47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 870 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1630 900 0 0 {name=l114 lab=dn}
C {lab_pin.sym} 1670 930 0 1 {name=l115 lab=dnb}
C {lab_pin.sym} 1670 900 0 1 {name=l116 lab=vdd}
T {port only, the pump forms its own complements} 1710 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1050 0 0 {name=MN48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1020 0 1 {name=l117 lab=dnb}
C {lab_pin.sym} 1180 1050 0 0 {name=l118 lab=dn}
C {lab_pin.sym} 1220 1080 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1220 1050 0 1 {name=l120 lab=vss}
T {port only} 1260 1040 0 0 0.15 0.15 {}
T {reset gate and flags} 1940 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN81 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l121 lab=rsta}
C {lab_pin.sym} 1980 0 0 0 {name=l122 lab=upi}
C {lab_pin.sym} 2020 30 0 1 {name=l123 lab=rsts}
C {lab_pin.sym} 2020 0 0 1 {name=l124 lab=vss}
T {NAND of the loop nodes} 2060 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 0 0 0 {name=MN82 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 -30 0 1 {name=l125 lab=rsts}
C {lab_pin.sym} 2430 0 0 0 {name=l126 lab=dni}
C {lab_pin.sym} 2470 30 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2470 0 0 1 {name=l128 lab=vss}
T {NAND of the loop nodes} 2510 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 150 0 0 {name=MN86 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 120 0 1 {name=l129 lab=rsta}
C {lab_pin.sym} 1980 150 0 0 {name=l130 lab=dni}
C {lab_pin.sym} 2020 180 0 1 {name=l131 lab=rstt}
C {lab_pin.sym} 2020 150 0 1 {name=l132 lab=vss}
T {mirrored stack, equal load on upi and dni} 2060 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 150 0 0 {name=MN87 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 120 0 1 {name=l133 lab=rstt}
C {lab_pin.sym} 2430 150 0 0 {name=l134 lab=upi}
C {lab_pin.sym} 2470 180 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2470 150 0 1 {name=l136 lab=vss}
T {mirrored stack, equal load on upi and dni} 2510 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MP81 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 2020 330 0 1 {name=l139 lab=rsta}
C {lab_pin.sym} 2020 300 0 1 {name=l140 lab=vdd}
T {weak load, ratioed against the stack} 2060 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 300 0 0 {name=MP83 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 270 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2430 300 0 0 {name=l142 lab=rstb}
C {lab_pin.sym} 2470 330 0 1 {name=l143 lab=rst}
C {lab_pin.sym} 2470 300 0 1 {name=l144 lab=vdd}
T {reset edge, 24u of pull-downs} 2510 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 450 0 0 {name=MN85 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 420 0 1 {name=l145 lab=rst}
C {lab_pin.sym} 1980 450 0 0 {name=l146 lab=rstb}
C {lab_pin.sym} 2020 480 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2020 450 0 1 {name=l148 lab=vss}
T {releases rst well inside the cycle} 2060 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 450 0 0 {name=MN83 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 420 0 1 {name=l149 lab=early}
C {lab_pin.sym} 2430 450 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 2470 480 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2470 450 0 1 {name=l152 lab=vss}
T {flag not built, held low} 2510 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MN84 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l153 lab=late}
C {lab_pin.sym} 1980 600 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 2020 630 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l156 lab=vss}
T {flag not built, held low} 2060 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 600 0 0 {name=MN88 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 570 0 1 {name=l157 lab=rsta}
C {lab_pin.sym} 2430 600 0 0 {name=l158 lab=clear}
C {lab_pin.sym} 2470 630 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2470 600 0 1 {name=l160 lab=vss}
T {external clear on the NAND node; outruns the 0.3u pull-up} 2510 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 800 0 0 {name=MP84 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 770 0 1 {name=l9097 lab=vdd}
C {lab_pin.sym} 1880 800 0 0 {name=l9098 lab=rsta}
C {lab_pin.sym} 1920 830 0 1 {name=l9099 lab=rstd}
C {lab_pin.sym} 1920 800 0 1 {name=l9100 lab=vdd}
T {sets the reset, long enough for the pump to switch fully} 1960 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 800 0 0 {name=MN89 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 770 0 1 {name=l9101 lab=rstd}
C {lab_pin.sym} 2330 800 0 0 {name=l9102 lab=rsta}
C {lab_pin.sym} 2370 830 0 1 {name=l9103 lab=vss}
C {lab_pin.sym} 2370 800 0 1 {name=l9104 lab=vss}
T {fast release} 2410 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 950 0 0 {name=MP85 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 920 0 1 {name=l9105 lab=vdd}
C {lab_pin.sym} 1880 950 0 0 {name=l9106 lab=rstd}
C {lab_pin.sym} 1920 980 0 1 {name=l9107 lab=rstb}
C {lab_pin.sym} 1920 950 0 1 {name=l9108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 950 0 0 {name=MN90 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 920 0 1 {name=l9109 lab=rstb}
C {lab_pin.sym} 2330 950 0 0 {name=l9110 lab=rstd}
C {lab_pin.sym} 2370 980 0 1 {name=l9111 lab=vss}
C {lab_pin.sym} 2370 950 0 1 {name=l9112 lab=vss}
T {drives the reset inverter and both u1 gates} 2410 940 0 0 0.15 0.15 {}
