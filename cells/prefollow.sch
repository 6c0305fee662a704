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
T {inv_1: drives the bleed gate} 430 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=preb}
C {lab_pin.sym} 820 30 0 1 {name=l7 lab=f}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=vdd}
T {W=4u: follower supply switch, drop small beside the follower's Vds} 830 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=f}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=vclamp}
C {lab_pin.sym} 1220 30 0 1 {name=l11 lab=node}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=vss}
T {W=4u: a little under the bias diode density at the bleed current, so the nodes rest a few mV under V_L and stay below 0.40 V at ff_hot; gm near 0.4 mS restores them within 4 ns} 1230 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l13 lab=node}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=pre_i}
C {lab_pin.sym} 1620 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l16 lab=vss}
T {W=0.5u L=2u: a bleed near 40 uA at tt fixes the follower current in precharge} 1630 40 0 0 0.15 0.15 {}
C {iopin.sym} -400 -400 0 0 {name=p17 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p18 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p19 lab=node}
C {ipin.sym} -400 -340 0 0 {name=p20 lab=vclamp}
C {ipin.sym} -400 -320 0 0 {name=p21 lab=pre}
