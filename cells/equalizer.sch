v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=pre}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=preb}
T {inv_1: one gate load on pre} 30 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 0 0 0 {name=l3 lab=preb}
C {lab_pin.sym} 440 0 0 1 {name=l4 lab=pre_i}
T {inv_1: drives six 2u gates} 430 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l5 lab=bd}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=pre_i}
C {lab_pin.sym} 820 30 0 1 {name=l7 lab=rb0}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=vss}
T {W=2u: ties bd to rb0 in precharge within 1 mV} 830 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=bd}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=pre_i}
C {lab_pin.sym} 1220 30 0 1 {name=l11 lab=rb1}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=vss}
T {as M1} 1230 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l13 lab=bd}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=pre_i}
C {lab_pin.sym} 1620 30 0 1 {name=l15 lab=rb2}
C {lab_pin.sym} 1620 0 0 1 {name=l16 lab=vss}
T {as M1} 1630 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 lab=rb0}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=pre_i}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=rb0}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=vss}
T {W=2u dummy: rb0 gets the same turn-off charge and junctions as bd} 2030 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=rb1}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=pre_i}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=rb1}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=vss}
T {as M4} 30 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l25 lab=rb2}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=pre_i}
C {lab_pin.sym} 420 230 0 1 {name=l27 lab=rb2}
C {lab_pin.sym} 420 200 0 1 {name=l28 lab=vss}
T {as M4} 430 240 0 0 0.15 0.15 {}
C {iopin.sym} -400 -400 0 0 {name=p29 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p30 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p31 lab=bd}
C {iopin.sym} -400 -340 0 0 {name=p32 lab=rb0}
C {iopin.sym} -400 -320 0 0 {name=p33 lab=rb1}
C {iopin.sym} -400 -300 0 0 {name=p34 lab=rb2}
C {ipin.sym} -400 -280 0 0 {name=p35 lab=pre}
