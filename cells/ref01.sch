v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=2.02u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=bl}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=wl}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=vss}
T {W=2.02u L=2u: between code 00 and 01, placed from each gap's sigma at the worst corner} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=2u w=0.53u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=p5 lab=bl}
C {lab_pin.sym} 180 0 0 0 {name=p6 lab=vss}
C {lab_pin.sym} 220 30 0 1 {name=p7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=p8 lab=vss}
T {W=0.53u off: drain width on rbl made up to 2.55u to match a column of code 00 cells} 240 -20 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p9 lab=bl}
C {ipin.sym} -200 -80 0 0 {name=p10 lab=wl}
C {iopin.sym} -200 -60 0 0 {name=p11 lab=vss}
