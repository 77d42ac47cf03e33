v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cml_div2: CML master-slave divide-by-2 with asynchronous reset} 0 -360 0 0 0.4 0.4 {}
C {ipin.sym} 0 -280 0 0 {name=p1 lab=ck_p}
C {ipin.sym} 0 -260 0 0 {name=p2 lab=ck_n}
C {ipin.sym} 0 -240 0 0 {name=p3 lab=rst_p}
C {ipin.sym} 0 -220 0 0 {name=p4 lab=rst_n}
C {opin.sym} 0 -200 0 0 {name=p5 lab=q_p}
C {opin.sym} 0 -180 0 0 {name=p6 lab=q_n}
C {ipin.sym} 0 -160 0 0 {name=p7 lab=vbn}
C {iopin.sym} 0 -140 0 0 {name=p8 lab=vcc}
C {iopin.sym} 0 -120 0 0 {name=p9 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=QKP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 180 200 0 1 {name=l2 lab=ck_p}
C {lab_pin.sym} 220 230 0 0 {name=l3 lab=kl_p}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vss}
T {standard tap load follower} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 200 0 0 {name=QKN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 170 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 440 200 0 1 {name=l6 lab=ck_n}
C {lab_pin.sym} 480 230 0 0 {name=l7 lab=kl_n}
C {lab_pin.sym} 480 200 0 0 {name=l8 lab=vss}
T {standard tap load follower} 500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 200 0 0 {name=QTKP model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 740 170 0 0 {name=l9 lab=kl_p}
C {lab_pin.sym} 700 200 0 1 {name=l10 lab=vbn}
C {lab_pin.sym} 740 230 0 0 {name=l11 lab=e_tkp}
C {lab_pin.sym} 740 200 0 0 {name=l12 lab=vss}
T {3 units, standard tap load} 760 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 200 0 0 {name=RTKP w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 980 170 0 0 {name=l13 lab=e_tkp}
C {lab_pin.sym} 980 230 0 0 {name=l14 lab=vss}
T {unit degeneration, 0.25 V} 1020 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 200 0 0 {name=QTKN model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1260 170 0 0 {name=l15 lab=kl_n}
C {lab_pin.sym} 1220 200 0 1 {name=l16 lab=vbn}
C {lab_pin.sym} 1260 230 0 0 {name=l17 lab=e_tkn}
C {lab_pin.sym} 1260 200 0 0 {name=l18 lab=vss}
T {3 units, standard tap load} 1280 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=RTKN w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 1500 170 0 0 {name=l19 lab=e_tkn}
C {lab_pin.sym} 1500 230 0 0 {name=l20 lab=vss}
T {unit degeneration, 0.25 V} 1540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 200 0 0 {name=QRP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 170 0 0 {name=l21 lab=vcc}
C {lab_pin.sym} 1740 200 0 1 {name=l22 lab=rst_p}
C {lab_pin.sym} 1780 230 0 0 {name=l23 lab=rl_p}
C {lab_pin.sym} 1780 200 0 0 {name=l24 lab=vss}
T {reset follower, Nx=1} 1800 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2020 200 0 0 {name=QRN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2040 170 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} 2000 200 0 1 {name=l26 lab=rst_n}
C {lab_pin.sym} 2040 230 0 0 {name=l27 lab=rl_n}
C {lab_pin.sym} 2040 200 0 0 {name=l28 lab=vss}
T {reset follower, Nx=1} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=QTRP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 370 0 0 {name=l29 lab=rl_p}
C {lab_pin.sym} 180 400 0 1 {name=l30 lab=vbn}
C {lab_pin.sym} 220 430 0 0 {name=l31 lab=e_trp}
C {lab_pin.sym} 220 400 0 0 {name=l32 lab=vss}
T {half unit, reset is a slow level} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 400 0 0 {name=RTRP w=1e-6 l=18.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 370 0 0 {name=l33 lab=e_trp}
C {lab_pin.sym} 460 430 0 0 {name=l34 lab=vss}
T {twice the unit, 50 uA} 500 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 400 0 0 {name=QTRN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 370 0 0 {name=l35 lab=rl_n}
C {lab_pin.sym} 700 400 0 1 {name=l36 lab=vbn}
C {lab_pin.sym} 740 430 0 0 {name=l37 lab=e_trn}
C {lab_pin.sym} 740 400 0 0 {name=l38 lab=vss}
T {half unit, reset is a slow level} 760 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 400 0 0 {name=RTRN w=1e-6 l=18.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 370 0 0 {name=l39 lab=e_trn}
C {lab_pin.sym} 980 430 0 0 {name=l40 lab=vss}
T {twice the unit, 50 uA} 1020 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 400 0 0 {name=RMP w=1e-6 l=5.586e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 370 0 0 {name=l41 lab=vcc}
C {lab_pin.sym} 1240 430 0 0 {name=l42 lab=m_p}
T {1514 ohm, 300 mV at 2 units} 1280 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=RMN w=1e-6 l=5.586e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 0 {name=l43 lab=vcc}
C {lab_pin.sym} 1500 430 0 0 {name=l44 lab=m_n}
T {1514 ohm, 300 mV at 2 units} 1540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 400 0 0 {name=QMC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 370 0 0 {name=l45 lab=m_track}
C {lab_pin.sym} 1740 400 0 1 {name=l46 lab=kl_n}
C {lab_pin.sym} 1780 430 0 0 {name=l47 lab=m_tail}
C {lab_pin.sym} 1780 400 0 0 {name=l48 lab=vss}
T {clock pair, master, tracks while ck is low, Nx=1 least capacitance} 1800 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2020 400 0 0 {name=QMC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2040 370 0 0 {name=l49 lab=m_hold}
C {lab_pin.sym} 2000 400 0 1 {name=l50 lab=kl_p}
C {lab_pin.sym} 2040 430 0 0 {name=l51 lab=m_tail}
C {lab_pin.sym} 2040 400 0 0 {name=l52 lab=vss}
T {clock pair, hold side, Nx=1} 2060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=QMD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 570 0 0 {name=l53 lab=m_n}
C {lab_pin.sym} 180 600 0 1 {name=l54 lab=q_n}
C {lab_pin.sym} 220 630 0 0 {name=l55 lab=m_track}
C {lab_pin.sym} 220 600 0 0 {name=l56 lab=vss}
T {data pair, inverted feedback, Nx=1} 240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 600 0 0 {name=QMD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 570 0 0 {name=l57 lab=m_p}
C {lab_pin.sym} 440 600 0 1 {name=l58 lab=q_p}
C {lab_pin.sym} 480 630 0 0 {name=l59 lab=m_track}
C {lab_pin.sym} 480 600 0 0 {name=l60 lab=vss}
T {data pair, Nx=1} 500 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 600 0 0 {name=QMH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 570 0 0 {name=l61 lab=m_n}
C {lab_pin.sym} 700 600 0 1 {name=l62 lab=m_p}
C {lab_pin.sym} 740 630 0 0 {name=l63 lab=m_hold}
C {lab_pin.sym} 740 600 0 0 {name=l64 lab=vss}
T {hold pair, Nx=1} 760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 600 0 0 {name=QMH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1000 570 0 0 {name=l65 lab=m_p}
C {lab_pin.sym} 960 600 0 1 {name=l66 lab=m_n}
C {lab_pin.sym} 1000 630 0 0 {name=l67 lab=m_hold}
C {lab_pin.sym} 1000 600 0 0 {name=l68 lab=vss}
T {hold pair, Nx=1} 1020 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 600 0 0 {name=QTM model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1260 570 0 0 {name=l69 lab=m_tail}
C {lab_pin.sym} 1220 600 0 1 {name=l70 lab=vbn}
C {lab_pin.sym} 1260 630 0 0 {name=l71 lab=e_tm}
C {lab_pin.sym} 1260 600 0 0 {name=l72 lab=vss}
T {2 units, resolves within a half period at 5.5 GHz, ss} 1280 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=RTM w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1500 570 0 0 {name=l73 lab=e_tm}
C {lab_pin.sym} 1500 630 0 0 {name=l74 lab=vss}
T {unit degeneration, 0.25 V} 1540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 600 0 0 {name=QMR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 570 0 0 {name=l75 lab=m_p}
C {lab_pin.sym} 1740 600 0 1 {name=l76 lab=rl_p}
C {lab_pin.sym} 1780 630 0 0 {name=l77 lab=m_reset}
C {lab_pin.sym} 1780 600 0 0 {name=l78 lab=vss}
T {reset pulls m_p low, Nx=1} 1800 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2020 600 0 0 {name=QMR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2040 570 0 0 {name=l79 lab=vcc}
C {lab_pin.sym} 2000 600 0 1 {name=l80 lab=rl_n}
C {lab_pin.sym} 2040 630 0 0 {name=l81 lab=m_reset}
C {lab_pin.sym} 2040 600 0 0 {name=l82 lab=vss}
T {reset dump side, Nx=1} 2060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 800 0 0 {name=QTMR model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 220 770 0 0 {name=l83 lab=m_reset}
C {lab_pin.sym} 180 800 0 1 {name=l84 lab=vbn}
C {lab_pin.sym} 220 830 0 0 {name=l85 lab=e_tmr}
C {lab_pin.sym} 220 800 0 0 {name=l86 lab=vss}
T {3 units, more than the latch tail} 240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 800 0 0 {name=RTMR w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 460 770 0 0 {name=l87 lab=e_tmr}
C {lab_pin.sym} 460 830 0 0 {name=l88 lab=vss}
T {unit degeneration, 0.25 V} 500 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 800 0 0 {name=RSP w=1e-6 l=5.586e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 770 0 0 {name=l89 lab=vcc}
C {lab_pin.sym} 720 830 0 0 {name=l90 lab=q_p}
T {1514 ohm, 300 mV at 2 units} 760 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 800 0 0 {name=RSN w=1e-6 l=5.586e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 770 0 0 {name=l91 lab=vcc}
C {lab_pin.sym} 980 830 0 0 {name=l92 lab=q_n}
T {1514 ohm, 300 mV at 2 units} 1020 840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 800 0 0 {name=QSC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 770 0 0 {name=l93 lab=s_track}
C {lab_pin.sym} 1220 800 0 1 {name=l94 lab=kl_p}
C {lab_pin.sym} 1260 830 0 0 {name=l95 lab=s_tail}
C {lab_pin.sym} 1260 800 0 0 {name=l96 lab=vss}
T {clock pair, slave, tracks while ck is high, Nx=1 least capacitance} 1280 840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 800 0 0 {name=QSC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 770 0 0 {name=l97 lab=s_hold}
C {lab_pin.sym} 1480 800 0 1 {name=l98 lab=kl_n}
C {lab_pin.sym} 1520 830 0 0 {name=l99 lab=s_tail}
C {lab_pin.sym} 1520 800 0 0 {name=l100 lab=vss}
T {clock pair, hold side, Nx=1} 1540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 800 0 0 {name=QSD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 770 0 0 {name=l101 lab=q_n}
C {lab_pin.sym} 1740 800 0 1 {name=l102 lab=m_p}
C {lab_pin.sym} 1780 830 0 0 {name=l103 lab=s_track}
C {lab_pin.sym} 1780 800 0 0 {name=l104 lab=vss}
T {data pair, Nx=1} 1800 840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2020 800 0 0 {name=QSD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2040 770 0 0 {name=l105 lab=q_p}
C {lab_pin.sym} 2000 800 0 1 {name=l106 lab=m_n}
C {lab_pin.sym} 2040 830 0 0 {name=l107 lab=s_track}
C {lab_pin.sym} 2040 800 0 0 {name=l108 lab=vss}
T {data pair, Nx=1} 2060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1000 0 0 {name=QSH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 970 0 0 {name=l109 lab=q_n}
C {lab_pin.sym} 180 1000 0 1 {name=l110 lab=q_p}
C {lab_pin.sym} 220 1030 0 0 {name=l111 lab=s_hold}
C {lab_pin.sym} 220 1000 0 0 {name=l112 lab=vss}
T {hold pair, Nx=1} 240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 1000 0 0 {name=QSH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 970 0 0 {name=l113 lab=q_p}
C {lab_pin.sym} 440 1000 0 1 {name=l114 lab=q_n}
C {lab_pin.sym} 480 1030 0 0 {name=l115 lab=s_hold}
C {lab_pin.sym} 480 1000 0 0 {name=l116 lab=vss}
T {hold pair, Nx=1} 500 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 1000 0 0 {name=QTS model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 740 970 0 0 {name=l117 lab=s_tail}
C {lab_pin.sym} 700 1000 0 1 {name=l118 lab=vbn}
C {lab_pin.sym} 740 1030 0 0 {name=l119 lab=e_ts}
C {lab_pin.sym} 740 1000 0 0 {name=l120 lab=vss}
T {2 units, resolves within a half period at 5.5 GHz, ss} 760 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 1000 0 0 {name=RTS w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 980 970 0 0 {name=l121 lab=e_ts}
C {lab_pin.sym} 980 1030 0 0 {name=l122 lab=vss}
T {unit degeneration, 0.25 V} 1020 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 1000 0 0 {name=QSR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 970 0 0 {name=l123 lab=q_p}
C {lab_pin.sym} 1220 1000 0 1 {name=l124 lab=rl_p}
C {lab_pin.sym} 1260 1030 0 0 {name=l125 lab=s_reset}
C {lab_pin.sym} 1260 1000 0 0 {name=l126 lab=vss}
T {reset pulls q_p low, Nx=1} 1280 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1000 0 0 {name=QSR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 970 0 0 {name=l127 lab=vcc}
C {lab_pin.sym} 1480 1000 0 1 {name=l128 lab=rl_n}
C {lab_pin.sym} 1520 1030 0 0 {name=l129 lab=s_reset}
C {lab_pin.sym} 1520 1000 0 0 {name=l130 lab=vss}
T {reset dump side, Nx=1} 1540 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 1000 0 0 {name=QTSR model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1780 970 0 0 {name=l131 lab=s_reset}
C {lab_pin.sym} 1740 1000 0 1 {name=l132 lab=vbn}
C {lab_pin.sym} 1780 1030 0 0 {name=l133 lab=e_tsr}
C {lab_pin.sym} 1780 1000 0 0 {name=l134 lab=vss}
T {3 units, more than the latch tail} 1800 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 1000 0 0 {name=RTSR w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 2020 970 0 0 {name=l135 lab=e_tsr}
C {lab_pin.sym} 2020 1030 0 0 {name=l136 lab=vss}
T {unit degeneration, 0.25 V} 2060 1040 0 0 0.2 0.2 {}
