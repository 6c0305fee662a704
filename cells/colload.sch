v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=pre}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=p}
T {buf_1: one gate load on pre} 30 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 400 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 0 0 0 {name=l3 lab=p}
C {lab_pin.sym} 440 0 0 1 {name=l4 lab=d}
T {sd1: loads turn on about 0.15 ns after pre falls, as the wordline rises} 430 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 800 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 740 -20 0 0 {name=l5 lab=p}
C {lab_pin.sym} 740 20 0 0 {name=l6 lab=d}
C {lab_pin.sym} 860 0 0 1 {name=l7 lab=off}
T {load off at once when pre rises} 830 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l9 lab=off}
C {lab_pin.sym} 1220 30 0 1 {name=l10 lab=s1}
C {lab_pin.sym} 1220 0 0 1 {name=l11 lab=vdd}
T {W=4u: switch drop under 50 mV at the load current} 1230 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l12 lab=s1}
C {lab_pin.sym} 1580 0 0 0 {name=l13 lab=vpb}
C {lab_pin.sym} 1620 30 0 1 {name=l14 lab=ld}
C {lab_pin.sym} 1620 0 0 1 {name=l15 lab=vdd}
T {W=8u L=2u: 16 um2 for matching, overdrive near 0.3 V at 45 uA keeps vpb low enough for the OTA at ff_hot} 1630 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M3 l=0.13u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l16 lab=a}
C {lab_pin.sym} 1980 0 0 0 {name=l17 lab=vclamp}
C {lab_pin.sym} 2020 30 0 1 {name=l18 lab=node}
C {lab_pin.sym} 2020 0 0 1 {name=l19 lab=vss}
T {W=18u L=0.13u: the bias diode density at 45 uA, in precharge it holds its drain at the node} 2030 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l20 lab=ld}
C {lab_pin.sym} -20 200 0 0 {name=l21 lab=off}
C {lab_pin.sym} 20 230 0 1 {name=l22 lab=a}
C {lab_pin.sym} 20 200 0 1 {name=l23 lab=vdd}
T {W=4u: the charge left in the load stays above this switch in precharge instead of reaching the node} 30 240 0 0 0.15 0.15 {}
C {iopin.sym} -400 -400 0 0 {name=p24 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p25 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p26 lab=node}
C {ipin.sym} -400 -340 0 0 {name=p27 lab=vpb}
C {ipin.sym} -400 -320 0 0 {name=p28 lab=vclamp}
C {ipin.sym} -400 -300 0 0 {name=p29 lab=pre}
