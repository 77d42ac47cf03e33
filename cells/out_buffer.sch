v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=in_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=fp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {standard tap load} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=in_n}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=fn}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {standard tap load} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=fp}
C {lab_pin.sym} 580 0 0 1 {name=l10 lab=vbn}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=ep}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {3 units, 300 uA} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R1 w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 900 -30 0 0 {name=l13 lab=ep}
C {lab_pin.sym} 900 30 0 0 {name=l14 lab=vss}
T {unit resistor, m=3} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=fn}
C {lab_pin.sym} 1180 0 0 1 {name=l16 lab=vbn}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=en}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=vss}
T {3 units, 300 uA} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R2 w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 1500 -30 0 0 {name=l19 lab=en}
C {lab_pin.sym} 1500 30 0 0 {name=l20 lab=vss}
T {unit resistor, m=3} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=out_n}
C {lab_pin.sym} -20 260 0 1 {name=l22 lab=fp}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=vss}
T {Nx=2 keeps 1 mA below Kirk} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 260 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 320 230 0 0 {name=l25 lab=out_p}
C {lab_pin.sym} 280 260 0 1 {name=l26 lab=fn}
C {lab_pin.sym} 320 290 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 320 260 0 0 {name=l28 lab=vss}
T {Nx=2 keeps 1 mA below Kirk} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 260 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 620 230 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 580 260 0 1 {name=l30 lab=vbn}
C {lab_pin.sym} 620 290 0 0 {name=l31 lab=et}
C {lab_pin.sym} 620 260 0 0 {name=l32 lab=vss}
T {10 units, 1 mA tail} 540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 260 0 0 {name=R3 w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=10}
C {lab_pin.sym} 900 230 0 0 {name=l33 lab=et}
C {lab_pin.sym} 900 290 0 0 {name=l34 lab=vss}
T {unit resistor, m=10} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=R4 w=2e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 230 0 0 {name=l35 lab=vcc}
C {lab_pin.sym} 1200 290 0 0 {name=l36 lab=out_p}
T {load, swing and 4 GHz bandwidth} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=R5 w=2e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 230 0 0 {name=l37 lab=vcc}
C {lab_pin.sym} 1500 290 0 0 {name=l38 lab=out_n}
T {load, swing and 4 GHz bandwidth} 1440 310 0 0 0.2 0.2 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=in_p}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=in_n}
C {opin.sym} -300 -360 0 0 {name=p3 lab=out_p}
C {opin.sym} -300 -340 0 0 {name=p4 lab=out_n}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=vbn}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=vcc}
C {iopin.sym} -300 -280 0 0 {name=p7 lab=vss}
