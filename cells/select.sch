v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -580 0 0 {name=p1 lab=clk_p}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=clk_n}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=div_p}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=div_n}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=tc_p}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=tc_n}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=ref_p}
C {ipin.sym} -400 -440 0 0 {name=p8 lab=ref_n}
C {ipin.sym} -400 -420 0 0 {name=p9 lab=mask_p}
C {ipin.sym} -400 -400 0 0 {name=p10 lab=mask_n}
C {ipin.sym} -400 -380 0 0 {name=p11 lab=open_p}
C {ipin.sym} -400 -360 0 0 {name=p12 lab=open_n}
C {opin.sym} -400 -340 0 0 {name=p13 lab=sel_p}
C {opin.sym} -400 -320 0 0 {name=p14 lab=sel_n}
C {opin.sym} -400 -300 0 0 {name=p15 lab=win_p}
C {opin.sym} -400 -280 0 0 {name=p16 lab=win_n}
C {ipin.sym} -400 -260 0 0 {name=p17 lab=vbn}
C {iopin.sym} -400 -240 0 0 {name=p18 lab=vcc}
C {iopin.sym} -400 -220 0 0 {name=p19 lab=vss}
T {clock tap load, level 2 clock for every latch} -200 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QCKP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 180 0 0 1 {name=l2 lab=clk_p}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=clk2_p}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {standard tap load follower} 260 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 620 0 0 0 {name=QCKN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 600 0 0 1 {name=l6 lab=clk_n}
C {lab_pin.sym} 640 30 0 0 {name=l7 lab=clk2_n}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=vss}
T {standard tap load follower} 680 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=QCKPT model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=clk2_p}
C {lab_pin.sym} 1020 0 0 1 {name=l10 lab=vbn}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=ckp_deg}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {3 units, standard tap load} 1100 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 0 0 0 {name=RCKPT w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 1460 -30 0 0 {name=l13 lab=ckp_deg}
C {lab_pin.sym} 1460 30 0 0 {name=l14 lab=vss}
T {3 x 2.5k unit degeneration} 1520 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1880 0 0 0 {name=QCKNT model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1900 -30 0 0 {name=l15 lab=clk2_n}
C {lab_pin.sym} 1860 0 0 1 {name=l16 lab=vbn}
C {lab_pin.sym} 1900 30 0 0 {name=l17 lab=ckn_deg}
C {lab_pin.sym} 1900 0 0 0 {name=l18 lab=vss}
T {3 units, standard tap load} 1940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 0 0 0 {name=RCKNT w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 2300 -30 0 0 {name=l19 lab=ckn_deg}
C {lab_pin.sym} 2300 30 0 0 {name=l20 lab=vss}
T {3 x 2.5k unit degeneration} 2360 -70 0 0 0.2 0.2 {}
T {open buffer and followers, OR threshold vref} -200 200 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=QOB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 270 0 0 {name=l21 lab=opb_n}
C {lab_pin.sym} 180 300 0 1 {name=l22 lab=open_p}
C {lab_pin.sym} 220 330 0 0 {name=l23 lab=ob_e}
C {lab_pin.sym} 220 300 0 0 {name=l24 lab=vss}
T {open buffer, slow level} 260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 620 300 0 0 {name=QOB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 270 0 0 {name=l25 lab=opb_p}
C {lab_pin.sym} 600 300 0 1 {name=l26 lab=open_n}
C {lab_pin.sym} 640 330 0 0 {name=l27 lab=ob_e}
C {lab_pin.sym} 640 300 0 0 {name=l28 lab=vss}
T {open buffer, slow level} 680 230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 300 0 0 {name=QOBT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 270 0 0 {name=l29 lab=ob_e}
C {lab_pin.sym} 1020 300 0 1 {name=l30 lab=vbn}
C {lab_pin.sym} 1060 330 0 0 {name=l31 lab=ob_deg}
C {lab_pin.sym} 1060 300 0 0 {name=l32 lab=vss}
T {1 unit, open is a slow level} 1100 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 300 0 0 {name=ROBT w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 270 0 0 {name=l33 lab=ob_deg}
C {lab_pin.sym} 1460 330 0 0 {name=l34 lab=vss}
T {2.5k unit degeneration} 1520 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 300 0 0 {name=ROBN w=1e-6 l=22.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 270 0 0 {name=l35 lab=vcc}
C {lab_pin.sym} 1880 330 0 0 {name=l36 lab=opb_n}
T {6k at 100 uA for a 600 mV swing} 1940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 300 0 0 {name=RREF w=1e-6 l=4.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 270 0 0 {name=l37 lab=vcc}
C {lab_pin.sym} 2300 330 0 0 {name=l38 lab=vref}
T {1.35k tap puts the OR threshold at 45% of the swing} 2360 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2720 300 0 0 {name=ROBP w=1e-6 l=17.72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2720 270 0 0 {name=l39 lab=vref}
C {lab_pin.sym} 2720 330 0 0 {name=l40 lab=opb_p}
T {4.65k, with RREF 6k for 600 mV} 2780 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3140 300 0 0 {name=CREF model=cap_cmim w=8e-06 l=8e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 3140 270 0 0 {name=l41 lab=vcc}
C {lab_pin.sym} 3140 330 0 0 {name=l42 lab=vref}
T {about 100 fF holds vref to vcc} 3200 230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=QOE1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 220 570 0 0 {name=l43 lab=vcc}
C {lab_pin.sym} 180 600 0 1 {name=l44 lab=opb_p}
C {lab_pin.sym} 220 630 0 0 {name=l45 lab=open2_p}
C {lab_pin.sym} 220 600 0 0 {name=l46 lab=vss}
T {Nx=4 at 50 uA sits above the clock} 260 530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 620 600 0 0 {name=QOE2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 640 570 0 0 {name=l47 lab=vcc}
C {lab_pin.sym} 600 600 0 1 {name=l48 lab=opb_n}
C {lab_pin.sym} 640 630 0 0 {name=l49 lab=open2_n}
C {lab_pin.sym} 640 600 0 0 {name=l50 lab=vss}
T {Nx=4 at 50 uA, matches QOE1} 680 530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 600 0 0 {name=QOEPT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 570 0 0 {name=l51 lab=open2_p}
C {lab_pin.sym} 1020 600 0 1 {name=l52 lab=vbn}
C {lab_pin.sym} 1060 630 0 0 {name=l53 lab=oep_deg}
C {lab_pin.sym} 1060 600 0 0 {name=l54 lab=vss}
T {half unit, open is slow} 1100 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 600 0 0 {name=ROEPT w=1e-6 l=18.87e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 570 0 0 {name=l55 lab=oep_deg}
C {lab_pin.sym} 1460 630 0 0 {name=l56 lab=vss}
T {5k for half a unit} 1520 530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1880 600 0 0 {name=QOENT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1900 570 0 0 {name=l57 lab=open2_n}
C {lab_pin.sym} 1860 600 0 1 {name=l58 lab=vbn}
C {lab_pin.sym} 1900 630 0 0 {name=l59 lab=oen_deg}
C {lab_pin.sym} 1900 600 0 0 {name=l60 lab=vss}
T {half unit, open is slow} 1940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 600 0 0 {name=ROENT w=1e-6 l=18.87e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 570 0 0 {name=l61 lab=oen_deg}
C {lab_pin.sym} 2300 630 0 0 {name=l62 lab=vss}
T {5k for half a unit} 2360 530 0 0 0.2 0.2 {}
T {divider clock followers, level 2 clock for R0} -200 800 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 200 900 0 0 {name=QDVP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 870 0 0 {name=l63 lab=vcc}
C {lab_pin.sym} 180 900 0 1 {name=l64 lab=div_p}
C {lab_pin.sym} 220 930 0 0 {name=l65 lab=div2_p}
C {lab_pin.sym} 220 900 0 0 {name=l66 lab=vss}
T {Nx=1, light f/4 clock} 260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 620 900 0 0 {name=QDVN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 870 0 0 {name=l67 lab=vcc}
C {lab_pin.sym} 600 900 0 1 {name=l68 lab=div_n}
C {lab_pin.sym} 640 930 0 0 {name=l69 lab=div2_n}
C {lab_pin.sym} 640 900 0 0 {name=l70 lab=vss}
T {Nx=1, light f/4 clock} 680 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 900 0 0 {name=QDVPT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 870 0 0 {name=l71 lab=div2_p}
C {lab_pin.sym} 1020 900 0 1 {name=l72 lab=vbn}
C {lab_pin.sym} 1060 930 0 0 {name=l73 lab=dvp_deg}
C {lab_pin.sym} 1060 900 0 0 {name=l74 lab=vss}
T {1 unit, f/4 needs little slew} 1100 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 900 0 0 {name=RDVPT w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 870 0 0 {name=l75 lab=dvp_deg}
C {lab_pin.sym} 1460 930 0 0 {name=l76 lab=vss}
T {2.5k unit degeneration} 1520 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1880 900 0 0 {name=QDVNT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1900 870 0 0 {name=l77 lab=div2_n}
C {lab_pin.sym} 1860 900 0 1 {name=l78 lab=vbn}
C {lab_pin.sym} 1900 930 0 0 {name=l79 lab=dvn_deg}
C {lab_pin.sym} 1900 900 0 0 {name=l80 lab=vss}
T {1 unit, f/4 needs little slew} 1940 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 900 0 0 {name=RDVNT w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 870 0 0 {name=l81 lab=dvn_deg}
C {lab_pin.sym} 2300 930 0 0 {name=l82 lab=vss}
T {2.5k unit degeneration} 2360 830 0 0 0.2 0.2 {}
T {R0 master, transparent while div is low} -200 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 200 1200 0 0 {name=QR0MD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1170 0 0 {name=l83 lab=r0m_n}
C {lab_pin.sym} 180 1200 0 1 {name=l84 lab=tc_p}
C {lab_pin.sym} 220 1230 0 0 {name=l85 lab=r0m_ed}
C {lab_pin.sym} 220 1200 0 0 {name=l86 lab=vss}
T {data pair, Nx=1 at 100 uA} 260 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 620 1200 0 0 {name=QR0MD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 1170 0 0 {name=l87 lab=r0m_p}
C {lab_pin.sym} 600 1200 0 1 {name=l88 lab=tc_n}
C {lab_pin.sym} 640 1230 0 0 {name=l89 lab=r0m_ed}
C {lab_pin.sym} 640 1200 0 0 {name=l90 lab=vss}
T {data pair, Nx=1 at 100 uA} 680 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 1200 0 0 {name=QR0MH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 1170 0 0 {name=l91 lab=r0m_n}
C {lab_pin.sym} 1020 1200 0 1 {name=l92 lab=r0m_p}
C {lab_pin.sym} 1060 1230 0 0 {name=l93 lab=r0m_eh}
C {lab_pin.sym} 1060 1200 0 0 {name=l94 lab=vss}
T {hold pair, same as data} 1100 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1460 1200 0 0 {name=QR0MH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1480 1170 0 0 {name=l95 lab=r0m_p}
C {lab_pin.sym} 1440 1200 0 1 {name=l96 lab=r0m_n}
C {lab_pin.sym} 1480 1230 0 0 {name=l97 lab=r0m_eh}
C {lab_pin.sym} 1480 1200 0 0 {name=l98 lab=vss}
T {hold pair, same as data} 1520 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1880 1200 0 0 {name=QR0MC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1900 1170 0 0 {name=l99 lab=r0m_ed}
C {lab_pin.sym} 1860 1200 0 1 {name=l100 lab=div2_n}
C {lab_pin.sym} 1900 1230 0 0 {name=l101 lab=r0m_tail}
C {lab_pin.sym} 1900 1200 0 0 {name=l102 lab=vss}
T {clock pair, Nx=1 at 100 uA} 1940 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2300 1200 0 0 {name=QR0MC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2320 1170 0 0 {name=l103 lab=r0m_eh}
C {lab_pin.sym} 2280 1200 0 1 {name=l104 lab=div2_p}
C {lab_pin.sym} 2320 1230 0 0 {name=l105 lab=r0m_tail}
C {lab_pin.sym} 2320 1200 0 0 {name=l106 lab=vss}
T {clock pair, Nx=1 at 100 uA} 2360 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2720 1200 0 0 {name=QR0MF model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2740 1170 0 0 {name=l107 lab=r0m_p}
C {lab_pin.sym} 2700 1200 0 1 {name=l108 lab=open2_p}
C {lab_pin.sym} 2740 1230 0 0 {name=l109 lab=r0m_tail}
C {lab_pin.sym} 2740 1200 0 0 {name=l110 lab=vss}
T {open clears the latch, Nx=2 outweighs the div clock} 2780 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3140 1200 0 0 {name=QR0MT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3160 1170 0 0 {name=l111 lab=r0m_tail}
C {lab_pin.sym} 3120 1200 0 1 {name=l112 lab=vbn}
C {lab_pin.sym} 3160 1230 0 0 {name=l113 lab=r0m_deg}
C {lab_pin.sym} 3160 1200 0 0 {name=l114 lab=vss}
T {1 unit, runs at f/4} 3200 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1500 0 0 {name=RR0MT w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1470 0 0 {name=l115 lab=r0m_deg}
C {lab_pin.sym} 200 1530 0 0 {name=l116 lab=vss}
T {2.5k unit degeneration} 260 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 1500 0 0 {name=RR0MP w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1470 0 0 {name=l117 lab=vcc}
C {lab_pin.sym} 620 1530 0 0 {name=l118 lab=r0m_p}
T {3000 Ohm, 300 mV at 1 unit} 680 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1500 0 0 {name=RR0MN w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1470 0 0 {name=l119 lab=vcc}
C {lab_pin.sym} 1040 1530 0 0 {name=l120 lab=r0m_n}
T {3000 Ohm, 300 mV at 1 unit} 1100 1430 0 0 0.2 0.2 {}
T {R0 slave, tc is taken on the rising div edge} -200 1700 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 200 1800 0 0 {name=QR0SD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1770 0 0 {name=l121 lab=sampled_n}
C {lab_pin.sym} 180 1800 0 1 {name=l122 lab=r0m_p}
C {lab_pin.sym} 220 1830 0 0 {name=l123 lab=r0s_ed}
C {lab_pin.sym} 220 1800 0 0 {name=l124 lab=vss}
T {data pair, Nx=1 at 100 uA} 260 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 620 1800 0 0 {name=QR0SD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 1770 0 0 {name=l125 lab=sampled_p}
C {lab_pin.sym} 600 1800 0 1 {name=l126 lab=r0m_n}
C {lab_pin.sym} 640 1830 0 0 {name=l127 lab=r0s_ed}
C {lab_pin.sym} 640 1800 0 0 {name=l128 lab=vss}
T {data pair, Nx=1 at 100 uA} 680 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 1800 0 0 {name=QR0SH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 1770 0 0 {name=l129 lab=sampled_n}
C {lab_pin.sym} 1020 1800 0 1 {name=l130 lab=sampled_p}
C {lab_pin.sym} 1060 1830 0 0 {name=l131 lab=r0s_eh}
C {lab_pin.sym} 1060 1800 0 0 {name=l132 lab=vss}
T {hold pair, same as data} 1100 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1460 1800 0 0 {name=QR0SH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1480 1770 0 0 {name=l133 lab=sampled_p}
C {lab_pin.sym} 1440 1800 0 1 {name=l134 lab=sampled_n}
C {lab_pin.sym} 1480 1830 0 0 {name=l135 lab=r0s_eh}
C {lab_pin.sym} 1480 1800 0 0 {name=l136 lab=vss}
T {hold pair, same as data} 1520 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1880 1800 0 0 {name=QR0SC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1900 1770 0 0 {name=l137 lab=r0s_ed}
C {lab_pin.sym} 1860 1800 0 1 {name=l138 lab=div2_p}
C {lab_pin.sym} 1900 1830 0 0 {name=l139 lab=r0s_tail}
C {lab_pin.sym} 1900 1800 0 0 {name=l140 lab=vss}
T {clock pair, Nx=1 at 100 uA} 1940 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2300 1800 0 0 {name=QR0SC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2320 1770 0 0 {name=l141 lab=r0s_eh}
C {lab_pin.sym} 2280 1800 0 1 {name=l142 lab=div2_n}
C {lab_pin.sym} 2320 1830 0 0 {name=l143 lab=r0s_tail}
C {lab_pin.sym} 2320 1800 0 0 {name=l144 lab=vss}
T {clock pair, Nx=1 at 100 uA} 2360 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2720 1800 0 0 {name=QR0SF model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2740 1770 0 0 {name=l145 lab=sampled_p}
C {lab_pin.sym} 2700 1800 0 1 {name=l146 lab=open2_p}
C {lab_pin.sym} 2740 1830 0 0 {name=l147 lab=r0s_tail}
C {lab_pin.sym} 2740 1800 0 0 {name=l148 lab=vss}
T {open clears the latch, Nx=2 outweighs the div clock} 2780 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3140 1800 0 0 {name=QR0ST model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3160 1770 0 0 {name=l149 lab=r0s_tail}
C {lab_pin.sym} 3120 1800 0 1 {name=l150 lab=vbn}
C {lab_pin.sym} 3160 1830 0 0 {name=l151 lab=r0s_deg}
C {lab_pin.sym} 3160 1800 0 0 {name=l152 lab=vss}
T {1 unit, runs at f/4} 3200 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 2100 0 0 {name=RR0ST w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2070 0 0 {name=l153 lab=r0s_deg}
C {lab_pin.sym} 200 2130 0 0 {name=l154 lab=vss}
T {2.5k unit degeneration} 260 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 2100 0 0 {name=RR0SP w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 2070 0 0 {name=l155 lab=vcc}
C {lab_pin.sym} 620 2130 0 0 {name=l156 lab=sampled_p}
T {3000 Ohm, 300 mV at 1 unit} 680 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 2100 0 0 {name=RR0SN w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2070 0 0 {name=l157 lab=vcc}
C {lab_pin.sym} 1040 2130 0 0 {name=l158 lab=sampled_n}
T {3000 Ohm, 300 mV at 1 unit} 1100 2030 0 0 0.2 0.2 {}
T {R1 retimes the sampled tc, transparent while clk is high} -200 2300 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 200 2400 0 0 {name=QR1D1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 2370 0 0 {name=l159 lab=req_n}
C {lab_pin.sym} 180 2400 0 1 {name=l160 lab=sampled_p}
C {lab_pin.sym} 220 2430 0 0 {name=l161 lab=r1_ed}
C {lab_pin.sym} 220 2400 0 0 {name=l162 lab=vss}
T {data pair, Nx=1 at 100 uA} 260 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 620 2400 0 0 {name=QR1D2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 2370 0 0 {name=l163 lab=req_p}
C {lab_pin.sym} 600 2400 0 1 {name=l164 lab=sampled_n}
C {lab_pin.sym} 640 2430 0 0 {name=l165 lab=r1_ed}
C {lab_pin.sym} 640 2400 0 0 {name=l166 lab=vss}
T {data pair, Nx=1 at 100 uA} 680 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 2400 0 0 {name=QR1H1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 2370 0 0 {name=l167 lab=req_n}
C {lab_pin.sym} 1020 2400 0 1 {name=l168 lab=req_p}
C {lab_pin.sym} 1060 2430 0 0 {name=l169 lab=r1_eh}
C {lab_pin.sym} 1060 2400 0 0 {name=l170 lab=vss}
T {hold pair, same as data} 1100 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1460 2400 0 0 {name=QR1H2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1480 2370 0 0 {name=l171 lab=req_p}
C {lab_pin.sym} 1440 2400 0 1 {name=l172 lab=req_n}
C {lab_pin.sym} 1480 2430 0 0 {name=l173 lab=r1_eh}
C {lab_pin.sym} 1480 2400 0 0 {name=l174 lab=vss}
T {hold pair, same as data} 1520 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1880 2400 0 0 {name=QR1C1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1900 2370 0 0 {name=l175 lab=r1_ed}
C {lab_pin.sym} 1860 2400 0 1 {name=l176 lab=clk2_p}
C {lab_pin.sym} 1900 2430 0 0 {name=l177 lab=r1_tail}
C {lab_pin.sym} 1900 2400 0 0 {name=l178 lab=vss}
T {clock pair, Nx=1 at 100 uA} 1940 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2300 2400 0 0 {name=QR1C2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2320 2370 0 0 {name=l179 lab=r1_eh}
C {lab_pin.sym} 2280 2400 0 1 {name=l180 lab=clk2_n}
C {lab_pin.sym} 2320 2430 0 0 {name=l181 lab=r1_tail}
C {lab_pin.sym} 2320 2400 0 0 {name=l182 lab=vss}
T {clock pair, Nx=1 at 100 uA} 2360 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2720 2400 0 0 {name=QR1F model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2740 2370 0 0 {name=l183 lab=req_p}
C {lab_pin.sym} 2700 2400 0 1 {name=l184 lab=open2_p}
C {lab_pin.sym} 2740 2430 0 0 {name=l185 lab=r1_tail}
C {lab_pin.sym} 2740 2400 0 0 {name=l186 lab=vss}
T {open clears the latch, Nx=1 keeps the output light} 2780 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3140 2400 0 0 {name=QR1T model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3160 2370 0 0 {name=l187 lab=r1_tail}
C {lab_pin.sym} 3120 2400 0 1 {name=l188 lab=vbn}
C {lab_pin.sym} 3160 2430 0 0 {name=l189 lab=r1_deg}
C {lab_pin.sym} 3160 2400 0 0 {name=l190 lab=vss}
T {1 unit, retiming has half a period} 3200 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 2700 0 0 {name=RR1T w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2670 0 0 {name=l191 lab=r1_deg}
C {lab_pin.sym} 200 2730 0 0 {name=l192 lab=vss}
T {2.5k unit degeneration} 260 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 2700 0 0 {name=RR1P w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 2670 0 0 {name=l193 lab=vcc}
C {lab_pin.sym} 620 2730 0 0 {name=l194 lab=req_p}
T {3000 Ohm, 300 mV at 1 unit} 680 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 2700 0 0 {name=RR1N w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2670 0 0 {name=l195 lab=vcc}
C {lab_pin.sym} 1040 2730 0 0 {name=l196 lab=req_n}
T {3000 Ohm, 300 mV at 1 unit} 1100 2630 0 0 0.2 0.2 {}
T {Q1 master, set by open} -200 2900 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 200 3000 0 0 {name=QQ1MD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 2970 0 0 {name=l197 lab=q1m_n}
C {lab_pin.sym} 180 3000 0 1 {name=l198 lab=req_p}
C {lab_pin.sym} 220 3030 0 0 {name=l199 lab=q1m_ed}
C {lab_pin.sym} 220 3000 0 0 {name=l200 lab=vss}
T {data pair, Nx=1 at 100 uA} 260 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 620 3000 0 0 {name=QQ1MD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 2970 0 0 {name=l201 lab=q1m_p}
C {lab_pin.sym} 600 3000 0 1 {name=l202 lab=req_n}
C {lab_pin.sym} 640 3030 0 0 {name=l203 lab=q1m_ed}
C {lab_pin.sym} 640 3000 0 0 {name=l204 lab=vss}
T {data pair, Nx=1 at 100 uA} 680 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 3000 0 0 {name=QQ1MH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 2970 0 0 {name=l205 lab=q1m_n}
C {lab_pin.sym} 1020 3000 0 1 {name=l206 lab=q1m_p}
C {lab_pin.sym} 1060 3030 0 0 {name=l207 lab=q1m_eh}
C {lab_pin.sym} 1060 3000 0 0 {name=l208 lab=vss}
T {hold pair, same as data} 1100 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1460 3000 0 0 {name=QQ1MH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1480 2970 0 0 {name=l209 lab=q1m_p}
C {lab_pin.sym} 1440 3000 0 1 {name=l210 lab=q1m_n}
C {lab_pin.sym} 1480 3030 0 0 {name=l211 lab=q1m_eh}
C {lab_pin.sym} 1480 3000 0 0 {name=l212 lab=vss}
T {hold pair, same as data} 1520 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1880 3000 0 0 {name=QQ1MC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1900 2970 0 0 {name=l213 lab=q1m_ed}
C {lab_pin.sym} 1860 3000 0 1 {name=l214 lab=clk2_n}
C {lab_pin.sym} 1900 3030 0 0 {name=l215 lab=q1m_tail}
C {lab_pin.sym} 1900 3000 0 0 {name=l216 lab=vss}
T {clock pair, Nx=1 at 100 uA} 1940 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2300 3000 0 0 {name=QQ1MC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2320 2970 0 0 {name=l217 lab=q1m_eh}
C {lab_pin.sym} 2280 3000 0 1 {name=l218 lab=clk2_p}
C {lab_pin.sym} 2320 3030 0 0 {name=l219 lab=q1m_tail}
C {lab_pin.sym} 2320 3000 0 0 {name=l220 lab=vss}
T {clock pair, Nx=1 at 100 uA} 2360 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2720 3000 0 0 {name=QQ1MF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2740 2970 0 0 {name=l221 lab=q1m_n}
C {lab_pin.sym} 2700 3000 0 1 {name=l222 lab=open2_p}
C {lab_pin.sym} 2740 3030 0 0 {name=l223 lab=q1m_tail}
C {lab_pin.sym} 2740 3000 0 0 {name=l224 lab=vss}
T {open sets the latch, Nx=1 keeps the output light} 2780 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3140 3000 0 0 {name=QQ1MT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3160 2970 0 0 {name=l225 lab=q1m_tail}
C {lab_pin.sym} 3120 3000 0 1 {name=l226 lab=vbn}
C {lab_pin.sym} 3160 3030 0 0 {name=l227 lab=q1m_deg}
C {lab_pin.sym} 3160 3000 0 0 {name=l228 lab=vss}
T {1 unit, settles within half a period} 3200 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 3300 0 0 {name=RQ1MT w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 3270 0 0 {name=l229 lab=q1m_deg}
C {lab_pin.sym} 200 3330 0 0 {name=l230 lab=vss}
T {2.5k unit degeneration} 260 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 3300 0 0 {name=RQ1MP w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 3270 0 0 {name=l231 lab=vcc}
C {lab_pin.sym} 620 3330 0 0 {name=l232 lab=q1m_p}
T {3000 Ohm, 300 mV at 1 unit} 680 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 3300 0 0 {name=RQ1MN w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 3270 0 0 {name=l233 lab=vcc}
C {lab_pin.sym} 1040 3330 0 0 {name=l234 lab=q1m_n}
T {3000 Ohm, 300 mV at 1 unit} 1100 3230 0 0 0.2 0.2 {}
T {Q1 slave, the window opens on the rising clock} -200 3500 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 200 3600 0 0 {name=QQ1SD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 3570 0 0 {name=l235 lab=q1_n}
C {lab_pin.sym} 180 3600 0 1 {name=l236 lab=q1m_p}
C {lab_pin.sym} 220 3630 0 0 {name=l237 lab=q1s_ed}
C {lab_pin.sym} 220 3600 0 0 {name=l238 lab=vss}
T {data pair, Nx=1 at 300 uA} 260 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 620 3600 0 0 {name=QQ1SD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 3570 0 0 {name=l239 lab=q1_p}
C {lab_pin.sym} 600 3600 0 1 {name=l240 lab=q1m_n}
C {lab_pin.sym} 640 3630 0 0 {name=l241 lab=q1s_ed}
C {lab_pin.sym} 640 3600 0 0 {name=l242 lab=vss}
T {data pair, Nx=1 at 300 uA} 680 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 3600 0 0 {name=QQ1SH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 3570 0 0 {name=l243 lab=q1_n}
C {lab_pin.sym} 1020 3600 0 1 {name=l244 lab=q1_p}
C {lab_pin.sym} 1060 3630 0 0 {name=l245 lab=q1s_eh}
C {lab_pin.sym} 1060 3600 0 0 {name=l246 lab=vss}
T {hold pair, same as data} 1100 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1460 3600 0 0 {name=QQ1SH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1480 3570 0 0 {name=l247 lab=q1_p}
C {lab_pin.sym} 1440 3600 0 1 {name=l248 lab=q1_n}
C {lab_pin.sym} 1480 3630 0 0 {name=l249 lab=q1s_eh}
C {lab_pin.sym} 1480 3600 0 0 {name=l250 lab=vss}
T {hold pair, same as data} 1520 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1880 3600 0 0 {name=QQ1SC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1900 3570 0 0 {name=l251 lab=q1s_ed}
C {lab_pin.sym} 1860 3600 0 1 {name=l252 lab=clk2_p}
C {lab_pin.sym} 1900 3630 0 0 {name=l253 lab=q1s_tail}
C {lab_pin.sym} 1900 3600 0 0 {name=l254 lab=vss}
T {clock pair, Nx=1 at 300 uA} 1940 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2300 3600 0 0 {name=QQ1SC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2320 3570 0 0 {name=l255 lab=q1s_eh}
C {lab_pin.sym} 2280 3600 0 1 {name=l256 lab=clk2_n}
C {lab_pin.sym} 2320 3630 0 0 {name=l257 lab=q1s_tail}
C {lab_pin.sym} 2320 3600 0 0 {name=l258 lab=vss}
T {clock pair, Nx=1 at 300 uA} 2360 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2720 3600 0 0 {name=QQ1SF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2740 3570 0 0 {name=l259 lab=q1_n}
C {lab_pin.sym} 2700 3600 0 1 {name=l260 lab=open2_p}
C {lab_pin.sym} 2740 3630 0 0 {name=l261 lab=q1s_tail}
C {lab_pin.sym} 2740 3600 0 0 {name=l262 lab=vss}
T {open sets the latch, Nx=1 keeps the output light} 2780 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3140 3600 0 0 {name=QQ1ST model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 3160 3570 0 0 {name=l263 lab=q1s_tail}
C {lab_pin.sym} 3120 3600 0 1 {name=l264 lab=vbn}
C {lab_pin.sym} 3160 3630 0 0 {name=l265 lab=q1s_deg}
C {lab_pin.sym} 3160 3600 0 0 {name=l266 lab=vss}
T {3 units, sets the window edge} 3200 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 3900 0 0 {name=RQ1ST w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 200 3870 0 0 {name=l267 lab=q1s_deg}
C {lab_pin.sym} 200 3930 0 0 {name=l268 lab=vss}
T {3 x 2.5k unit degeneration} 260 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 3900 0 0 {name=RQ1SP w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 3870 0 0 {name=l269 lab=vcc}
C {lab_pin.sym} 620 3930 0 0 {name=l270 lab=q1_p}
T {1000 Ohm, 300 mV at 3 units} 680 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 3900 0 0 {name=RQ1SN w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 3870 0 0 {name=l271 lab=vcc}
C {lab_pin.sym} 1040 3930 0 0 {name=l272 lab=q1_n}
T {1000 Ohm, 300 mV at 3 units} 1100 3830 0 0 0.2 0.2 {}
T {Q2 master, cleared by open} -200 4100 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 200 4200 0 0 {name=QQ2MD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 4170 0 0 {name=l273 lab=q2m_n}
C {lab_pin.sym} 180 4200 0 1 {name=l274 lab=q1m_p}
C {lab_pin.sym} 220 4230 0 0 {name=l275 lab=q2m_ed}
C {lab_pin.sym} 220 4200 0 0 {name=l276 lab=vss}
T {data pair, Nx=1 at 100 uA} 260 4130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 620 4200 0 0 {name=QQ2MD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 4170 0 0 {name=l277 lab=q2m_p}
C {lab_pin.sym} 600 4200 0 1 {name=l278 lab=q1m_n}
C {lab_pin.sym} 640 4230 0 0 {name=l279 lab=q2m_ed}
C {lab_pin.sym} 640 4200 0 0 {name=l280 lab=vss}
T {data pair, Nx=1 at 100 uA} 680 4130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 4200 0 0 {name=QQ2MH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 4170 0 0 {name=l281 lab=q2m_n}
C {lab_pin.sym} 1020 4200 0 1 {name=l282 lab=q2m_p}
C {lab_pin.sym} 1060 4230 0 0 {name=l283 lab=q2m_eh}
C {lab_pin.sym} 1060 4200 0 0 {name=l284 lab=vss}
T {hold pair, same as data} 1100 4130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1460 4200 0 0 {name=QQ2MH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1480 4170 0 0 {name=l285 lab=q2m_p}
C {lab_pin.sym} 1440 4200 0 1 {name=l286 lab=q2m_n}
C {lab_pin.sym} 1480 4230 0 0 {name=l287 lab=q2m_eh}
C {lab_pin.sym} 1480 4200 0 0 {name=l288 lab=vss}
T {hold pair, same as data} 1520 4130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1880 4200 0 0 {name=QQ2MC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1900 4170 0 0 {name=l289 lab=q2m_ed}
C {lab_pin.sym} 1860 4200 0 1 {name=l290 lab=clk2_p}
C {lab_pin.sym} 1900 4230 0 0 {name=l291 lab=q2m_tail}
C {lab_pin.sym} 1900 4200 0 0 {name=l292 lab=vss}
T {clock pair, Nx=1 at 100 uA} 1940 4130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2300 4200 0 0 {name=QQ2MC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2320 4170 0 0 {name=l293 lab=q2m_eh}
C {lab_pin.sym} 2280 4200 0 1 {name=l294 lab=clk2_n}
C {lab_pin.sym} 2320 4230 0 0 {name=l295 lab=q2m_tail}
C {lab_pin.sym} 2320 4200 0 0 {name=l296 lab=vss}
T {clock pair, Nx=1 at 100 uA} 2360 4130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2720 4200 0 0 {name=QQ2MF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2740 4170 0 0 {name=l297 lab=q2m_p}
C {lab_pin.sym} 2700 4200 0 1 {name=l298 lab=open2_p}
C {lab_pin.sym} 2740 4230 0 0 {name=l299 lab=q2m_tail}
C {lab_pin.sym} 2740 4200 0 0 {name=l300 lab=vss}
T {open clears the latch, Nx=1 keeps the output light} 2780 4130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3140 4200 0 0 {name=QQ2MT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3160 4170 0 0 {name=l301 lab=q2m_tail}
C {lab_pin.sym} 3120 4200 0 1 {name=l302 lab=vbn}
C {lab_pin.sym} 3160 4230 0 0 {name=l303 lab=q2m_deg}
C {lab_pin.sym} 3160 4200 0 0 {name=l304 lab=vss}
T {1 unit, settles within half a period} 3200 4130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 4500 0 0 {name=RQ2MT w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 4470 0 0 {name=l305 lab=q2m_deg}
C {lab_pin.sym} 200 4530 0 0 {name=l306 lab=vss}
T {2.5k unit degeneration} 260 4430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 4500 0 0 {name=RQ2MP w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 4470 0 0 {name=l307 lab=vcc}
C {lab_pin.sym} 620 4530 0 0 {name=l308 lab=q2m_p}
T {3000 Ohm, 300 mV at 1 unit} 680 4430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 4500 0 0 {name=RQ2MN w=1e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 4470 0 0 {name=l309 lab=vcc}
C {lab_pin.sym} 1040 4530 0 0 {name=l310 lab=q2m_n}
T {3000 Ohm, 300 mV at 1 unit} 1100 4430 0 0 0.2 0.2 {}
T {Q2 slave, the window closes on the falling clock} -200 4700 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 200 4800 0 0 {name=QQ2SD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 4770 0 0 {name=l311 lab=q2_n}
C {lab_pin.sym} 180 4800 0 1 {name=l312 lab=q2m_p}
C {lab_pin.sym} 220 4830 0 0 {name=l313 lab=q2s_ed}
C {lab_pin.sym} 220 4800 0 0 {name=l314 lab=vss}
T {data pair, Nx=1 at 300 uA} 260 4730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 620 4800 0 0 {name=QQ2SD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 4770 0 0 {name=l315 lab=q2_p}
C {lab_pin.sym} 600 4800 0 1 {name=l316 lab=q2m_n}
C {lab_pin.sym} 640 4830 0 0 {name=l317 lab=q2s_ed}
C {lab_pin.sym} 640 4800 0 0 {name=l318 lab=vss}
T {data pair, Nx=1 at 300 uA} 680 4730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 4800 0 0 {name=QQ2SH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 4770 0 0 {name=l319 lab=q2_n}
C {lab_pin.sym} 1020 4800 0 1 {name=l320 lab=q2_p}
C {lab_pin.sym} 1060 4830 0 0 {name=l321 lab=q2s_eh}
C {lab_pin.sym} 1060 4800 0 0 {name=l322 lab=vss}
T {hold pair, same as data} 1100 4730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1460 4800 0 0 {name=QQ2SH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1480 4770 0 0 {name=l323 lab=q2_p}
C {lab_pin.sym} 1440 4800 0 1 {name=l324 lab=q2_n}
C {lab_pin.sym} 1480 4830 0 0 {name=l325 lab=q2s_eh}
C {lab_pin.sym} 1480 4800 0 0 {name=l326 lab=vss}
T {hold pair, same as data} 1520 4730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1880 4800 0 0 {name=QQ2SC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1900 4770 0 0 {name=l327 lab=q2s_ed}
C {lab_pin.sym} 1860 4800 0 1 {name=l328 lab=clk2_n}
C {lab_pin.sym} 1900 4830 0 0 {name=l329 lab=q2s_tail}
C {lab_pin.sym} 1900 4800 0 0 {name=l330 lab=vss}
T {clock pair, Nx=1 at 300 uA} 1940 4730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2300 4800 0 0 {name=QQ2SC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2320 4770 0 0 {name=l331 lab=q2s_eh}
C {lab_pin.sym} 2280 4800 0 1 {name=l332 lab=clk2_p}
C {lab_pin.sym} 2320 4830 0 0 {name=l333 lab=q2s_tail}
C {lab_pin.sym} 2320 4800 0 0 {name=l334 lab=vss}
T {clock pair, Nx=1 at 300 uA} 2360 4730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2720 4800 0 0 {name=QQ2SF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2740 4770 0 0 {name=l335 lab=q2_p}
C {lab_pin.sym} 2700 4800 0 1 {name=l336 lab=open2_p}
C {lab_pin.sym} 2740 4830 0 0 {name=l337 lab=q2s_tail}
C {lab_pin.sym} 2740 4800 0 0 {name=l338 lab=vss}
T {open clears the latch, Nx=1 keeps the output light} 2780 4730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3140 4800 0 0 {name=QQ2ST model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 3160 4770 0 0 {name=l339 lab=q2s_tail}
C {lab_pin.sym} 3120 4800 0 1 {name=l340 lab=vbn}
C {lab_pin.sym} 3160 4830 0 0 {name=l341 lab=q2s_deg}
C {lab_pin.sym} 3160 4800 0 0 {name=l342 lab=vss}
T {3 units, sets the window edge} 3200 4730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 5100 0 0 {name=RQ2ST w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 200 5070 0 0 {name=l343 lab=q2s_deg}
C {lab_pin.sym} 200 5130 0 0 {name=l344 lab=vss}
T {3 x 2.5k unit degeneration} 260 5030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 5100 0 0 {name=RQ2SP w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 5070 0 0 {name=l345 lab=vcc}
C {lab_pin.sym} 620 5130 0 0 {name=l346 lab=q2_p}
T {1000 Ohm, 300 mV at 3 units} 680 5030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 5100 0 0 {name=RQ2SN w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 5070 0 0 {name=l347 lab=vcc}
C {lab_pin.sym} 1040 5130 0 0 {name=l348 lab=q2_n}
T {1000 Ohm, 300 mV at 3 units} 1100 5030 0 0 0.2 0.2 {}
T {K samples ref on the edge that opens the window} -200 5300 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 200 5400 0 0 {name=QKD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 5370 0 0 {name=l349 lab=skip_n}
C {lab_pin.sym} 180 5400 0 1 {name=l350 lab=ref_p}
C {lab_pin.sym} 220 5430 0 0 {name=l351 lab=k_ed}
C {lab_pin.sym} 220 5400 0 0 {name=l352 lab=vss}
T {data pair, Nx=1 at 200 uA} 260 5330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 620 5400 0 0 {name=QKD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 5370 0 0 {name=l353 lab=skip_p}
C {lab_pin.sym} 600 5400 0 1 {name=l354 lab=ref_n}
C {lab_pin.sym} 640 5430 0 0 {name=l355 lab=k_ed}
C {lab_pin.sym} 640 5400 0 0 {name=l356 lab=vss}
T {data pair, Nx=1 at 200 uA} 680 5330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 5400 0 0 {name=QKH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 5370 0 0 {name=l357 lab=skip_n}
C {lab_pin.sym} 1020 5400 0 1 {name=l358 lab=skip_p}
C {lab_pin.sym} 1060 5430 0 0 {name=l359 lab=k_eh}
C {lab_pin.sym} 1060 5400 0 0 {name=l360 lab=vss}
T {hold pair, same as data} 1100 5330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1460 5400 0 0 {name=QKH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1480 5370 0 0 {name=l361 lab=skip_p}
C {lab_pin.sym} 1440 5400 0 1 {name=l362 lab=skip_n}
C {lab_pin.sym} 1480 5430 0 0 {name=l363 lab=k_eh}
C {lab_pin.sym} 1480 5400 0 0 {name=l364 lab=vss}
T {hold pair, same as data} 1520 5330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1880 5400 0 0 {name=QKC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1900 5370 0 0 {name=l365 lab=k_ed}
C {lab_pin.sym} 1860 5400 0 1 {name=l366 lab=clk2_n}
C {lab_pin.sym} 1900 5430 0 0 {name=l367 lab=k_tail}
C {lab_pin.sym} 1900 5400 0 0 {name=l368 lab=vss}
T {clock pair, Nx=1 at 200 uA} 1940 5330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2300 5400 0 0 {name=QKC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2320 5370 0 0 {name=l369 lab=k_eh}
C {lab_pin.sym} 2280 5400 0 1 {name=l370 lab=clk2_p}
C {lab_pin.sym} 2320 5430 0 0 {name=l371 lab=k_tail}
C {lab_pin.sym} 2320 5400 0 0 {name=l372 lab=vss}
T {clock pair, Nx=1 at 200 uA} 2360 5330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2720 5400 0 0 {name=QKF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2740 5370 0 0 {name=l373 lab=skip_p}
C {lab_pin.sym} 2700 5400 0 1 {name=l374 lab=open2_p}
C {lab_pin.sym} 2740 5430 0 0 {name=l375 lab=k_tail}
C {lab_pin.sym} 2740 5400 0 0 {name=l376 lab=vss}
T {open clears the latch, Nx=1 keeps the output light} 2780 5330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3140 5400 0 0 {name=QKT model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3160 5370 0 0 {name=l377 lab=k_tail}
C {lab_pin.sym} 3120 5400 0 1 {name=l378 lab=vbn}
C {lab_pin.sym} 3160 5430 0 0 {name=l379 lab=k_deg}
C {lab_pin.sym} 3160 5400 0 0 {name=l380 lab=vss}
T {2 units, decides the skip at the clock edge} 3200 5330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 5700 0 0 {name=RKT w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 200 5670 0 0 {name=l381 lab=k_deg}
C {lab_pin.sym} 200 5730 0 0 {name=l382 lab=vss}
T {2 x 2.5k unit degeneration} 260 5630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 5700 0 0 {name=RKP w=1e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 5670 0 0 {name=l383 lab=vcc}
C {lab_pin.sym} 620 5730 0 0 {name=l384 lab=skip_p}
T {1500 Ohm, 300 mV at 2 units} 680 5630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 5700 0 0 {name=RKN w=1e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 5670 0 0 {name=l385 lab=vcc}
C {lab_pin.sym} 1040 5730 0 0 {name=l386 lab=skip_n}
T {1500 Ohm, 300 mV at 2 units} 1100 5630 0 0 0.2 0.2 {}
T {sel = window and not skip and not mask, or open} -200 5900 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 200 6000 0 0 {name=QSK1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 5970 0 0 {name=l387 lab=sel_p}
C {lab_pin.sym} 180 6000 0 1 {name=l388 lab=q1_n}
C {lab_pin.sym} 220 6030 0 0 {name=l389 lab=s_e}
C {lab_pin.sym} 220 6000 0 0 {name=l390 lab=vss}
T {OR input against vref} 260 5930 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 620 6000 0 0 {name=QSK2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 5970 0 0 {name=l391 lab=sel_p}
C {lab_pin.sym} 600 6000 0 1 {name=l392 lab=q2_p}
C {lab_pin.sym} 640 6030 0 0 {name=l393 lab=s_e}
C {lab_pin.sym} 640 6000 0 0 {name=l394 lab=vss}
T {OR input against vref} 680 5930 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 6000 0 0 {name=QSK3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 5970 0 0 {name=l395 lab=sel_p}
C {lab_pin.sym} 1020 6000 0 1 {name=l396 lab=skip_p}
C {lab_pin.sym} 1060 6030 0 0 {name=l397 lab=s_e}
C {lab_pin.sym} 1060 6000 0 0 {name=l398 lab=vss}
T {OR input against vref} 1100 5930 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1460 6000 0 0 {name=QSK4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1480 5970 0 0 {name=l399 lab=sel_p}
C {lab_pin.sym} 1440 6000 0 1 {name=l400 lab=mask_p}
C {lab_pin.sym} 1480 6030 0 0 {name=l401 lab=s_e}
C {lab_pin.sym} 1480 6000 0 0 {name=l402 lab=vss}
T {OR input against vref} 1520 5930 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1880 6000 0 0 {name=QSR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1900 5970 0 0 {name=l403 lab=sel_n}
C {lab_pin.sym} 1860 6000 0 1 {name=l404 lab=vref}
C {lab_pin.sym} 1900 6030 0 0 {name=l405 lab=s_e}
C {lab_pin.sym} 1900 6000 0 0 {name=l406 lab=vss}
T {threshold side of the OR} 1940 5930 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2300 6000 0 0 {name=QSO1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2320 5970 0 0 {name=l407 lab=s_e}
C {lab_pin.sym} 2280 6000 0 1 {name=l408 lab=open2_n}
C {lab_pin.sym} 2320 6030 0 0 {name=l409 lab=s_tail}
C {lab_pin.sym} 2320 6000 0 0 {name=l410 lab=vss}
T {open pair, level 2} 2360 5930 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2720 6000 0 0 {name=QSO2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2740 5970 0 0 {name=l411 lab=sel_n}
C {lab_pin.sym} 2700 6000 0 1 {name=l412 lab=open2_p}
C {lab_pin.sym} 2740 6030 0 0 {name=l413 lab=s_tail}
C {lab_pin.sym} 2740 6000 0 0 {name=l414 lab=vss}
T {open forces sel high} 2780 5930 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3140 6000 0 0 {name=QST model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 3160 5970 0 0 {name=l415 lab=s_tail}
C {lab_pin.sym} 3120 6000 0 1 {name=l416 lab=vbn}
C {lab_pin.sym} 3160 6030 0 0 {name=l417 lab=s_deg}
C {lab_pin.sym} 3160 6000 0 0 {name=l418 lab=vss}
T {3 units, drives the mux select edge} 3200 5930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 6300 0 0 {name=RST w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 200 6270 0 0 {name=l419 lab=s_deg}
C {lab_pin.sym} 200 6330 0 0 {name=l420 lab=vss}
T {3 x 2.5k unit degeneration} 260 6230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 6300 0 0 {name=RSP w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 6270 0 0 {name=l421 lab=vcc}
C {lab_pin.sym} 620 6330 0 0 {name=l422 lab=sel_p}
T {1000 Ohm, 300 mV at 3 units} 680 6230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 6300 0 0 {name=RSN w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 6270 0 0 {name=l423 lab=vcc}
C {lab_pin.sym} 1040 6330 0 0 {name=l424 lab=sel_n}
T {1000 Ohm, 300 mV at 3 units} 1100 6230 0 0 0.2 0.2 {}
T {win = window and not open} -200 6500 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 200 6600 0 0 {name=QWK1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 6570 0 0 {name=l425 lab=win_p}
C {lab_pin.sym} 180 6600 0 1 {name=l426 lab=q1_n}
C {lab_pin.sym} 220 6630 0 0 {name=l427 lab=w_e}
C {lab_pin.sym} 220 6600 0 0 {name=l428 lab=vss}
T {OR input against vref} 260 6530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 620 6600 0 0 {name=QWK2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 6570 0 0 {name=l429 lab=win_p}
C {lab_pin.sym} 600 6600 0 1 {name=l430 lab=q2_p}
C {lab_pin.sym} 640 6630 0 0 {name=l431 lab=w_e}
C {lab_pin.sym} 640 6600 0 0 {name=l432 lab=vss}
T {OR input against vref} 680 6530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 6600 0 0 {name=QWR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 6570 0 0 {name=l433 lab=win_n}
C {lab_pin.sym} 1020 6600 0 1 {name=l434 lab=vref}
C {lab_pin.sym} 1060 6630 0 0 {name=l435 lab=w_e}
C {lab_pin.sym} 1060 6600 0 0 {name=l436 lab=vss}
T {threshold side of the OR} 1100 6530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1460 6600 0 0 {name=QWO1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1480 6570 0 0 {name=l437 lab=w_e}
C {lab_pin.sym} 1440 6600 0 1 {name=l438 lab=open2_n}
C {lab_pin.sym} 1480 6630 0 0 {name=l439 lab=w_tail}
C {lab_pin.sym} 1480 6600 0 0 {name=l440 lab=vss}
T {open pair, level 2} 1520 6530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1880 6600 0 0 {name=QWO2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1900 6570 0 0 {name=l441 lab=win_p}
C {lab_pin.sym} 1860 6600 0 1 {name=l442 lab=open2_p}
C {lab_pin.sym} 1900 6630 0 0 {name=l443 lab=w_tail}
C {lab_pin.sym} 1900 6600 0 0 {name=l444 lab=vss}
T {open forces win low} 1940 6530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2300 6600 0 0 {name=QWT model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2320 6570 0 0 {name=l445 lab=w_tail}
C {lab_pin.sym} 2280 6600 0 1 {name=l446 lab=vbn}
C {lab_pin.sym} 2320 6630 0 0 {name=l447 lab=w_deg}
C {lab_pin.sym} 2320 6600 0 0 {name=l448 lab=vss}
T {2 units, light edge gate enable} 2360 6530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2720 6600 0 0 {name=RWT w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 2720 6570 0 0 {name=l449 lab=w_deg}
C {lab_pin.sym} 2720 6630 0 0 {name=l450 lab=vss}
T {2 x 2.5k unit degeneration} 2780 6530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3140 6600 0 0 {name=RWP w=1e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3140 6570 0 0 {name=l451 lab=vcc}
C {lab_pin.sym} 3140 6630 0 0 {name=l452 lab=win_p}
T {1500 Ohm, 300 mV at 2 units} 3200 6530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 6900 0 0 {name=RWN w=1e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 6870 0 0 {name=l453 lab=vcc}
C {lab_pin.sym} 200 6930 0 0 {name=l454 lab=win_n}
T {1500 Ohm, 300 mV at 2 units} 260 6830 0 0 0.2 0.2 {}
