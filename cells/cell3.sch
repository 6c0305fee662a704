v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=bl}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=wl}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=vss}
T {W=1.0u L=2u: code 11, narrowest that keeps width mismatch small, the replica device} 40 -20 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p9 lab=bl}
C {ipin.sym} -200 -80 0 0 {name=p10 lab=wl}
C {iopin.sym} -200 -60 0 0 {name=p11 lab=vss}
