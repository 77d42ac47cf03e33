v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 -360 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 -340 0 0 {name=p4 lab=out_n}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vtn}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=vld}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vcc}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=out_n}
C {lab_pin.sym} 180 0 0 1 {name=l2 lab=in_p}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {Nx=2 keeps 2.3 mA, the top of the range at ff, out of high injection} 260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 620 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=out_p}
C {lab_pin.sym} 600 0 0 1 {name=l6 lab=in_n}
C {lab_pin.sym} 640 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=vss}
T {Nx=2 keeps 2.3 mA, the top of the range at ff, out of high injection} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 1020 0 0 1 {name=l10 lab=vtn}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=emitter}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {Nx=4, four times the vtn reference in v2i} 1100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 0 0 0 {name=R1 w=1e-6 l=9.3e-6 model=rppd body=vss spiceprefix=X b=0 m=12}
C {lab_pin.sym} 1460 -30 0 0 {name=l13 lab=emitter}
C {lab_pin.sym} 1460 30 0 0 {name=l14 lab=vss}
T {12 units, 208 Ohm as in the mux: 0.2 V or more from 1 mA up} 1520 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=M1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 30 0 0 {name=l15 lab=out_p}
C {lab_pin.sym} 1860 0 0 1 {name=l16 lab=vld}
C {lab_pin.sym} 1900 -30 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 1900 0 0 0 {name=l18 lab=vcc}
T {triode load, 20u as in the mux, which shares vld} 1940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=M2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 30 0 0 {name=l19 lab=out_n}
C {lab_pin.sym} 2280 0 0 1 {name=l20 lab=vld}
C {lab_pin.sym} 2320 -30 0 0 {name=l21 lab=vcc}
C {lab_pin.sym} 2320 0 0 0 {name=l22 lab=vcc}
T {triode load, 20u as in the mux, which shares vld} 2360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C1 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l23 lab=out_p}
C {lab_pin.sym} 200 230 0 0 {name=l24 lab=vcc}
T {about 107 fF: ring at 4 GHz near 1.1 mA a stage at tt} 260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 200 0 0 {name=C2 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l25 lab=out_n}
C {lab_pin.sym} 620 230 0 0 {name=l26 lab=vcc}
T {about 107 fF: ring at 4 GHz near 1.1 mA a stage at tt} 680 140 0 0 0.2 0.2 {}
