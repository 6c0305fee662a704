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
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 -20 0 0 {name=l3 lab=wld}
C {lab_pin.sym} 340 20 0 0 {name=l4 lab=preb}
C {lab_pin.sym} 460 0 0 1 {name=l5 lab=off}
T {load on once the dummy wordline is up, off at once when pre rises} 430 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=off}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=s1}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=vdd}
T {W=4u: switch drop near 20 mV at the load current} 830 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M2 l=2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l12 lab=s1}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=vpb}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=ld}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=vdd}
T {W=24u L=2u: 48 um2, so its current error moves code3 by about 1.5 mV, and vpb sits high enough for the servo pair; two fingers are the replica load} 1230 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M3 l=0.13u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l16 lab=a}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=vclamp}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=node}
C {lab_pin.sym} 1620 0 0 1 {name=l19 lab=vss}
T {W=9u: the bias diode density at 45 uA, so code3 stays clear of the clamp; its source adds about 10 fF to the node} 1630 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l20 lab=ld}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=off}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=a}
C {lab_pin.sym} 2020 0 0 1 {name=l23 lab=vdd}
T {W=4u: with M1 it leaves the load's own charge in place between reads, so vpb sees a small step} 2030 40 0 0 0.15 0.15 {}
C {iopin.sym} -400 -400 0 0 {name=p24 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p25 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p26 lab=node}
C {ipin.sym} -400 -340 0 0 {name=p27 lab=vpb}
C {ipin.sym} -400 -320 0 0 {name=p28 lab=vclamp}
C {ipin.sym} -400 -300 0 0 {name=p29 lab=pre}
C {ipin.sym} -400 -280 0 0 {name=p30 lab=wld}
