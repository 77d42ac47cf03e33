v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {edge_gate: CML set latch on the rising edge of d while en is high, asynchronous clear} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} 0 -320 0 0 {name=p1 lab=d_p}
C {ipin.sym} 0 -300 0 0 {name=p2 lab=d_n}
C {ipin.sym} 0 -280 0 0 {name=p3 lab=en_p}
C {ipin.sym} 0 -260 0 0 {name=p4 lab=en_n}
C {ipin.sym} 0 -240 0 0 {name=p5 lab=clr_p}
C {ipin.sym} 0 -220 0 0 {name=p6 lab=clr_n}
C {opin.sym} 0 -200 0 0 {name=p7 lab=q_p}
C {opin.sym} 0 -180 0 0 {name=p8 lab=q_n}
C {ipin.sym} 0 -160 0 0 {name=p9 lab=vbn}
C {iopin.sym} 0 -140 0 0 {name=p10 lab=vcc}
C {iopin.sym} 0 -120 0 0 {name=p11 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=QDP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 180 200 0 1 {name=l2 lab=d_p}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=dl_p}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vss}
T {tap follower, Nx=1} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 200 0 0 {name=QDN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 170 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 440 200 0 1 {name=l6 lab=d_n}
C {lab_pin.sym} 480 230 0 0 {name=l7 lab=dl_n}
C {lab_pin.sym} 480 200 0 0 {name=l8 lab=vss}
T {tap follower, Nx=1} 500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 200 0 0 {name=QTDP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 170 0 0 {name=l9 lab=dl_p}
C {lab_pin.sym} 700 200 0 1 {name=l10 lab=vbn}
C {lab_pin.sym} 740 230 0 0 {name=l11 lab=e_tdp}
C {lab_pin.sym} 740 200 0 0 {name=l12 lab=vss}
T {1 unit, drives only two Nx=1 bases} 760 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 200 0 0 {name=RTDP w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 170 0 0 {name=l13 lab=e_tdp}
C {lab_pin.sym} 980 230 0 0 {name=l14 lab=vss}
T {unit degeneration, 0.25 V} 1020 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 200 0 0 {name=QTDN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 170 0 0 {name=l15 lab=dl_n}
C {lab_pin.sym} 1220 200 0 1 {name=l16 lab=vbn}
C {lab_pin.sym} 1260 230 0 0 {name=l17 lab=e_tdn}
C {lab_pin.sym} 1260 200 0 0 {name=l18 lab=vss}
T {1 unit, drives only two Nx=1 bases} 1280 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=RTDN w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 0 {name=l19 lab=e_tdn}
C {lab_pin.sym} 1500 230 0 0 {name=l20 lab=vss}
T {unit degeneration, 0.25 V} 1540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 200 0 0 {name=QCP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 170 0 0 {name=l21 lab=vcc}
C {lab_pin.sym} 1740 200 0 1 {name=l22 lab=clr_p}
C {lab_pin.sym} 1780 230 0 0 {name=l23 lab=cl_p}
C {lab_pin.sym} 1780 200 0 0 {name=l24 lab=vss}
T {clear follower, Nx=1} 1800 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2020 200 0 0 {name=QCN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2040 170 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} 2000 200 0 1 {name=l26 lab=clr_n}
C {lab_pin.sym} 2040 230 0 0 {name=l27 lab=cl_n}
C {lab_pin.sym} 2040 200 0 0 {name=l28 lab=vss}
T {clear follower, Nx=1} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=QTCP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 370 0 0 {name=l29 lab=cl_p}
C {lab_pin.sym} 180 400 0 1 {name=l30 lab=vbn}
C {lab_pin.sym} 220 430 0 0 {name=l31 lab=e_tcp}
C {lab_pin.sym} 220 400 0 0 {name=l32 lab=vss}
T {half unit, clear is a slow level} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 400 0 0 {name=RTCP w=1e-6 l=18.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 370 0 0 {name=l33 lab=e_tcp}
C {lab_pin.sym} 460 430 0 0 {name=l34 lab=vss}
T {twice the unit, 50 uA} 500 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 400 0 0 {name=QTCN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 370 0 0 {name=l35 lab=cl_n}
C {lab_pin.sym} 700 400 0 1 {name=l36 lab=vbn}
C {lab_pin.sym} 740 430 0 0 {name=l37 lab=e_tcn}
C {lab_pin.sym} 740 400 0 0 {name=l38 lab=vss}
T {half unit, clear is a slow level} 760 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 400 0 0 {name=RTCN w=1e-6 l=18.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 370 0 0 {name=l39 lab=e_tcn}
C {lab_pin.sym} 980 430 0 0 {name=l40 lab=vss}
T {twice the unit, 50 uA} 1020 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 400 0 0 {name=RMP w=1e-6 l=3.543e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 370 0 0 {name=l41 lab=vcc}
C {lab_pin.sym} 1240 430 0 0 {name=l42 lab=m_p}
T {1 kOhm, 300 mV at 3 units} 1280 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=RMN w=1e-6 l=3.543e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 0 {name=l43 lab=vcc}
C {lab_pin.sym} 1500 430 0 0 {name=l44 lab=m_n}
T {1 kOhm, 300 mV at 3 units} 1540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 400 0 0 {name=QMC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 370 0 0 {name=l45 lab=m_track}
C {lab_pin.sym} 1740 400 0 1 {name=l46 lab=dl_n}
C {lab_pin.sym} 1780 430 0 0 {name=l47 lab=m_tail}
C {lab_pin.sym} 1780 400 0 0 {name=l48 lab=vss}
T {clock pair, d low tracks, Nx=1 least capacitance} 1800 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2020 400 0 0 {name=QMC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2040 370 0 0 {name=l49 lab=m_hold}
C {lab_pin.sym} 2000 400 0 1 {name=l50 lab=dl_p}
C {lab_pin.sym} 2040 430 0 0 {name=l51 lab=m_tail}
C {lab_pin.sym} 2040 400 0 0 {name=l52 lab=vss}
T {clock pair, d high holds, Nx=1} 2060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=QME1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 570 0 0 {name=l53 lab=m_n}
C {lab_pin.sym} 180 600 0 1 {name=l54 lab=en_p}
C {lab_pin.sym} 220 630 0 0 {name=l55 lab=m_track}
C {lab_pin.sym} 220 600 0 0 {name=l56 lab=vss}
T {enable pair, Nx=1} 240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 600 0 0 {name=QME2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 570 0 0 {name=l57 lab=m_p}
C {lab_pin.sym} 440 600 0 1 {name=l58 lab=en_n}
C {lab_pin.sym} 480 630 0 0 {name=l59 lab=m_track}
C {lab_pin.sym} 480 600 0 0 {name=l60 lab=vss}
T {enable pair, Nx=1} 500 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 600 0 0 {name=QMH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 570 0 0 {name=l61 lab=m_n}
C {lab_pin.sym} 700 600 0 1 {name=l62 lab=m_p}
C {lab_pin.sym} 740 630 0 0 {name=l63 lab=m_hold}
C {lab_pin.sym} 740 600 0 0 {name=l64 lab=vss}
T {master hold pair, Nx=1} 760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 600 0 0 {name=QMH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1000 570 0 0 {name=l65 lab=m_p}
C {lab_pin.sym} 960 600 0 1 {name=l66 lab=m_n}
C {lab_pin.sym} 1000 630 0 0 {name=l67 lab=m_hold}
C {lab_pin.sym} 1000 600 0 0 {name=l68 lab=vss}
T {master hold pair, Nx=1} 1020 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 600 0 0 {name=QTM model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1260 570 0 0 {name=l69 lab=m_tail}
C {lab_pin.sym} 1220 600 0 1 {name=l70 lab=vbn}
C {lab_pin.sym} 1260 630 0 0 {name=l71 lab=e_tm}
C {lab_pin.sym} 1260 600 0 0 {name=l72 lab=vss}
T {3 units, master settles in the en setup} 1280 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=RTM w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 1500 570 0 0 {name=l73 lab=e_tm}
C {lab_pin.sym} 1500 630 0 0 {name=l74 lab=vss}
T {unit degeneration, 0.25 V} 1540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 600 0 0 {name=QBTRACK model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 570 0 0 {name=l75 lab=m_track}
C {lab_pin.sym} 1740 600 0 1 {name=l76 lab=vbn}
C {lab_pin.sym} 1780 630 0 0 {name=l77 lab=e_btrack}
C {lab_pin.sym} 1780 600 0 0 {name=l78 lab=vss}
T {keeps m_track biased while its side is off, Nx=1} 1800 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 600 0 0 {name=RBTRACK w=1e-6 l=37.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 570 0 0 {name=l79 lab=e_btrack}
C {lab_pin.sym} 2020 630 0 0 {name=l80 lab=vss}
T {quarter unit} 2060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 800 0 0 {name=QBHOLD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 770 0 0 {name=l81 lab=m_hold}
C {lab_pin.sym} 180 800 0 1 {name=l82 lab=vbn}
C {lab_pin.sym} 220 830 0 0 {name=l83 lab=e_bhold}
C {lab_pin.sym} 220 800 0 0 {name=l84 lab=vss}
T {keeps m_hold biased while its side is off, Nx=1} 240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 800 0 0 {name=RBHOLD w=1e-6 l=37.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 770 0 0 {name=l85 lab=e_bhold}
C {lab_pin.sym} 460 830 0 0 {name=l86 lab=vss}
T {quarter unit} 500 840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 800 0 0 {name=QMR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 770 0 0 {name=l87 lab=m_p}
C {lab_pin.sym} 700 800 0 1 {name=l88 lab=cl_p}
C {lab_pin.sym} 740 830 0 0 {name=l89 lab=mr_tail}
C {lab_pin.sym} 740 800 0 0 {name=l90 lab=vss}
T {clear pulls m_p low, Nx=1} 760 840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 800 0 0 {name=QMR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1000 770 0 0 {name=l91 lab=vcc}
C {lab_pin.sym} 960 800 0 1 {name=l92 lab=cl_n}
C {lab_pin.sym} 1000 830 0 0 {name=l93 lab=mr_tail}
C {lab_pin.sym} 1000 800 0 0 {name=l94 lab=vss}
T {clear dump side, Nx=1} 1020 840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 800 0 0 {name=QTMR model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1260 770 0 0 {name=l95 lab=mr_tail}
C {lab_pin.sym} 1220 800 0 1 {name=l96 lab=vbn}
C {lab_pin.sym} 1260 830 0 0 {name=l97 lab=e_tmr}
C {lab_pin.sym} 1260 800 0 0 {name=l98 lab=vss}
T {4 units, more than the master tail} 1280 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 800 0 0 {name=RTMR w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 1500 770 0 0 {name=l99 lab=e_tmr}
C {lab_pin.sym} 1500 830 0 0 {name=l100 lab=vss}
T {unit degeneration, 0.25 V} 1540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 800 0 0 {name=QSC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 770 0 0 {name=l101 lab=s_top}
C {lab_pin.sym} 1740 800 0 1 {name=l102 lab=dl_p}
C {lab_pin.sym} 1780 830 0 0 {name=l103 lab=s_tail}
C {lab_pin.sym} 1780 800 0 0 {name=l104 lab=vss}
T {set clock pair, Nx=1 least capacitance} 1800 840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2020 800 0 0 {name=QSC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2040 770 0 0 {name=l105 lab=vcc}
C {lab_pin.sym} 2000 800 0 1 {name=l106 lab=dl_n}
C {lab_pin.sym} 2040 830 0 0 {name=l107 lab=s_tail}
C {lab_pin.sym} 2040 800 0 0 {name=l108 lab=vss}
T {set clock pair, dump side, Nx=1} 2060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1000 0 0 {name=QSA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 970 0 0 {name=l109 lab=q_n}
C {lab_pin.sym} 180 1000 0 1 {name=l110 lab=m_p}
C {lab_pin.sym} 220 1030 0 0 {name=l111 lab=s_top}
C {lab_pin.sym} 220 1000 0 0 {name=l112 lab=vss}
T {sets q, Nx=1} 240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 1000 0 0 {name=QSA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 970 0 0 {name=l113 lab=vcc}
C {lab_pin.sym} 440 1000 0 1 {name=l114 lab=m_n}
C {lab_pin.sym} 480 1030 0 0 {name=l115 lab=s_top}
C {lab_pin.sym} 480 1000 0 0 {name=l116 lab=vss}
T {no set while m is low, Nx=1} 500 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 1000 0 0 {name=QSA3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 740 970 0 0 {name=l117 lab=vcc}
C {lab_pin.sym} 700 1000 0 1 {name=l118 lab=q_p}
C {lab_pin.sym} 740 1030 0 0 {name=l119 lab=s_top}
C {lab_pin.sym} 740 1000 0 0 {name=l120 lab=vss}
T {Nx=2, takes most set current once q is high} 760 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 1000 0 0 {name=QTS model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1000 970 0 0 {name=l121 lab=s_tail}
C {lab_pin.sym} 960 1000 0 1 {name=l122 lab=vbn}
C {lab_pin.sym} 1000 1030 0 0 {name=l123 lab=e_ts}
C {lab_pin.sym} 1000 1000 0 0 {name=l124 lab=vss}
T {3 units, outweighs the hold tail} 1020 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 1000 0 0 {name=RTS w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 1240 970 0 0 {name=l125 lab=e_ts}
C {lab_pin.sym} 1240 1030 0 0 {name=l126 lab=vss}
T {unit degeneration, 0.25 V} 1280 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1000 0 0 {name=QSB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 970 0 0 {name=l127 lab=s_top}
C {lab_pin.sym} 1480 1000 0 1 {name=l128 lab=vbn}
C {lab_pin.sym} 1520 1030 0 0 {name=l129 lab=e_sb}
C {lab_pin.sym} 1520 1000 0 0 {name=l130 lab=vss}
T {keeps s_top biased while d is low, Nx=1} 1540 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 1000 0 0 {name=RSB w=1e-6 l=46.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 970 0 0 {name=l131 lab=e_sb}
C {lab_pin.sym} 1760 1030 0 0 {name=l132 lab=vss}
T {about 24 uA, enough for s_top to follow d at 125 C, small enough to keep q_n clean} 1800 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 1000 0 0 {name=RQP w=1e-6 l=5.586e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 970 0 0 {name=l133 lab=vcc}
C {lab_pin.sym} 2020 1030 0 0 {name=l134 lab=q_p}
T {1514 ohm, 300 mV at 2 units} 2060 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=RQN w=1e-6 l=5.586e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l135 lab=vcc}
C {lab_pin.sym} 200 1230 0 0 {name=l136 lab=q_n}
T {1514 ohm, 300 mV at 2 units} 240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 1200 0 0 {name=QHR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 1170 0 0 {name=l137 lab=q_p}
C {lab_pin.sym} 440 1200 0 1 {name=l138 lab=cl_p}
C {lab_pin.sym} 480 1230 0 0 {name=l139 lab=h_tail}
C {lab_pin.sym} 480 1200 0 0 {name=l140 lab=vss}
T {clear steers hold current to q_p, Nx=1} 500 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 1200 0 0 {name=QHR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 1170 0 0 {name=l141 lab=h_top}
C {lab_pin.sym} 700 1200 0 1 {name=l142 lab=cl_n}
C {lab_pin.sym} 740 1230 0 0 {name=l143 lab=h_tail}
C {lab_pin.sym} 740 1200 0 0 {name=l144 lab=vss}
T {no clear, hold pair runs, Nx=1} 760 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 1200 0 0 {name=QH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l145 lab=q_n}
C {lab_pin.sym} 960 1200 0 1 {name=l146 lab=q_p}
C {lab_pin.sym} 1000 1230 0 0 {name=l147 lab=h_top}
C {lab_pin.sym} 1000 1200 0 0 {name=l148 lab=vss}
T {output hold pair, Nx=1} 1020 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 1200 0 0 {name=QH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 1170 0 0 {name=l149 lab=q_p}
C {lab_pin.sym} 1220 1200 0 1 {name=l150 lab=q_n}
C {lab_pin.sym} 1260 1230 0 0 {name=l151 lab=h_top}
C {lab_pin.sym} 1260 1200 0 0 {name=l152 lab=vss}
T {output hold pair, Nx=1} 1280 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1200 0 0 {name=QTH model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1520 1170 0 0 {name=l153 lab=h_tail}
C {lab_pin.sym} 1480 1200 0 1 {name=l154 lab=vbn}
C {lab_pin.sym} 1520 1230 0 0 {name=l155 lab=e_th}
C {lab_pin.sym} 1520 1200 0 0 {name=l156 lab=vss}
T {2 units, sets the output swing} 1540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 1200 0 0 {name=RTH w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1760 1170 0 0 {name=l157 lab=e_th}
C {lab_pin.sym} 1760 1230 0 0 {name=l158 lab=vss}
T {unit degeneration, 0.25 V} 1800 1240 0 0 0.2 0.2 {}
