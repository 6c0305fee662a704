v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=pd}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=kick}
C {ipin.sym} -400 -300 0 0 {name=p8 lab=rdy}
C {opin.sym} -400 -280 0 0 {name=p6 lab=vclamp}
C {opin.sym} -400 -260 0 0 {name=p7 lab=vpb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=pd}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=pdb}
T {inv_1: one gate load on pd} 30 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 0 0 0 {name=l3 lab=pdb}
C {lab_pin.sym} 440 0 0 1 {name=l4 lab=pd_i}
T {inv_1: drives the power-down gates} 430 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 0 0 0 {name=l5 lab=kick}
C {lab_pin.sym} 840 0 0 1 {name=l6 lab=kickb}
T {inv_1: one gate load on kick} 830 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 0 0 0 {name=l7 lab=kickb}
C {lab_pin.sym} 1240 0 0 1 {name=l8 lab=kick_i}
T {inv_1: drives the kick gates} 1230 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=pdb}
C {lab_pin.sym} 1620 30 0 1 {name=l11 lab=nd}
C {lab_pin.sym} 1620 0 0 1 {name=l12 lab=vss}
T {W=4u: opens the ibias path in power-down, 20 mV drop} 1630 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M2 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l13 lab=nd}
C {lab_pin.sym} 1980 0 0 0 {name=l14 lab=nd}
C {lab_pin.sym} 2020 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l16 lab=vss}
T {W=4u L=2u, two fingers of M4 so the widths match; nd carries 22 um2 of gate, so ibias lifts it in about 10 ns at wake-up} 2030 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=nd}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=pd_i}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {W=0.5u: mirror off in power-down} 30 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=pg}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=nd}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=vss}
T {W=2u L=2u: half of M2, 5 uA into M5; a 1u by 1u copy moved V_L by 16 mV sigma, and 32 um2 on nd held the kick back for 100 ns} 430 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M5 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=pg}
C {lab_pin.sym} 820 200 0 1 {name=l28 lab=vdd}
T {W=8u L=2u: 5 uA near moderate inversion, 16 um2 for the V_L mirror} 830 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=pdb}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=pg}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=vdd}
T {W=0.5u: mirror off in power-down} 1230 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M47 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l33 lab=pg}
C {lab_pin.sym} 1580 200 0 0 {name=l34 lab=nd}
C {lab_pin.sym} 1620 230 0 1 {name=l35 lab=kb}
C {lab_pin.sym} 1620 200 0 1 {name=l36 lab=vss}
T {W=8u L=1u: near 40 uA while kick is high, so pg falls from vdd in a few ns} 1630 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l37 lab=kb}
C {lab_pin.sym} 1980 200 0 0 {name=l38 lab=kick_i}
C {lab_pin.sym} 2020 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l40 lab=vss}
T {W=2u: kick switch of M47} 2030 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M7 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=pg}
C {lab_pin.sym} 20 430 0 1 {name=l43 lab=vref}
C {lab_pin.sym} 20 400 0 1 {name=l44 lab=vdd}
T {as M5, 5 uA into the reference branch} 30 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l45 lab=vref}
C {lab_pin.sym} 380 400 0 0 {name=l46 lab=vref}
C {lab_pin.sym} 420 430 0 1 {name=l47 lab=vl}
C {lab_pin.sym} 420 400 0 1 {name=l48 lab=vss}
T {W=1u: 5 uA/um, the density of the column clamps and the precharge follower} 430 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l49 lab=vclamp}
C {lab_pin.sym} 780 400 0 0 {name=l50 lab=pd_i}
C {lab_pin.sym} 820 430 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l52 lab=vss}
T {W=1u: vclamp to vss in power-down} 830 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R1 w=1e-6 l=206.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 1 {name=l53 lab=vl}
C {lab_pin.sym} 1200 430 0 1 {name=l54 lab=vt}
T {53 kOhm: V_L near 0.38 V at 5 uA, 0.39 V at fs_cold} 1230 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=R2 w=1e-6 l=74.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 1 {name=l55 lab=vt}
C {lab_pin.sym} 1600 430 0 1 {name=l56 lab=vss}
T {19 kOhm: servo target near 0.1 V, a third of code3's level at a third of its current} 1630 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=M33 l=5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1980 400 0 0 {name=l58 lab=vclamp}
C {lab_pin.sym} 2020 430 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l60 lab=vss}
T {W=10u L=5u: about 0.5 pF steadies vclamp while the clamps switch} 2030 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M10 l=0.13u w=1.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=pd_i}
C {lab_pin.sym} 20 630 0 1 {name=l63 lab=r1}
C {lab_pin.sym} 20 600 0 1 {name=l64 lab=vdd}
T {W=1.33u: a third of the column switch} 30 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M11 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l65 lab=r1}
C {lab_pin.sym} 380 600 0 0 {name=l66 lab=vpb}
C {lab_pin.sym} 420 630 0 1 {name=l67 lab=ra}
C {lab_pin.sym} 420 600 0 1 {name=l68 lab=vdd}
T {W=8u L=2u: two fingers of the column load, so a third of its current} 430 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l69 lab=ra}
C {lab_pin.sym} 780 600 0 0 {name=l70 lab=vclamp}
C {lab_pin.sym} 820 630 0 1 {name=l71 lab=vr}
C {lab_pin.sym} 820 600 0 1 {name=l72 lab=vss}
T {W=3u: a third of the column clamp} 830 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M39 l=0.13u w=2.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l73 lab=vr}
C {lab_pin.sym} 1180 600 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1220 630 0 1 {name=l75 lab=vm1}
C {lab_pin.sym} 1220 600 0 1 {name=l76 lab=vss}
T {W=2.67u: a third of a mux NMOS, so the replica carries the mux drop} 1230 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M40 l=0.13u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l77 lab=vm1}
C {lab_pin.sym} 1580 600 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1620 630 0 1 {name=l79 lab=vr}
C {lab_pin.sym} 1620 600 0 1 {name=l80 lab=vdd}
T {W=0.33u: a third of a mux PMOS} 1630 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M41 l=0.13u w=2.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l81 lab=vm1}
C {lab_pin.sym} 1980 600 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 2020 630 0 1 {name=l83 lab=vm2}
C {lab_pin.sym} 2020 600 0 1 {name=l84 lab=vss}
T {second mux level} 2030 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M42 l=0.13u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l85 lab=vm2}
C {lab_pin.sym} -20 800 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 20 830 0 1 {name=l87 lab=vm1}
C {lab_pin.sym} 20 800 0 1 {name=l88 lab=vdd}
T {as M40} 30 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M13 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l89 lab=vm2}
C {lab_pin.sym} 380 800 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 420 830 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l92 lab=vss}
T {W=1u L=2u: a cell3 in its own operating point, gate on vdd, source on vss, at a third of the column current} 430 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=M17 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l94 lab=pg}
C {lab_pin.sym} 820 830 0 1 {name=l95 lab=fa}
C {lab_pin.sym} 820 800 0 1 {name=l96 lab=vdd}
T {W=4u: half of M5, 2.5 uA into the follower} 830 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M18 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l97 lab=fa}
C {lab_pin.sym} 1180 800 0 0 {name=l98 lab=vr}
C {lab_pin.sym} 1220 830 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l100 lab=fa}
T {W=8u L=2u: follower in its own well, lifts vr by one Vsg into the NMOS pair's range} 1230 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=M19 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l102 lab=pg}
C {lab_pin.sym} 1620 830 0 1 {name=l103 lab=fb}
C {lab_pin.sym} 1620 800 0 1 {name=l104 lab=vdd}
T {as M17} 1630 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=M20 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l105 lab=fb}
C {lab_pin.sym} 1980 800 0 0 {name=l106 lab=vt}
C {lab_pin.sym} 2020 830 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2020 800 0 1 {name=l108 lab=fb}
T {as M18, for the target} 2030 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M21 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l109 lab=o1}
C {lab_pin.sym} -20 1000 0 0 {name=l110 lab=fa}
C {lab_pin.sym} 20 1030 0 1 {name=l111 lab=tn}
C {lab_pin.sym} 20 1000 0 1 {name=l112 lab=vss}
T {W=8u L=4u: pair in weak inversion, so tn sits low and M34 stays saturated with vpb near 0.45 V at ss_cold} 30 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=M34 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l113 lab=vpb}
C {lab_pin.sym} 380 1000 0 0 {name=l114 lab=fb}
C {lab_pin.sym} 420 1030 0 1 {name=l115 lab=tn}
C {lab_pin.sym} 420 1000 0 1 {name=l116 lab=vss}
T {as M21} 430 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=M35 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l117 lab=tn}
C {lab_pin.sym} 780 1000 0 0 {name=l118 lab=nd}
C {lab_pin.sym} 820 1030 0 1 {name=l119 lab=t2}
C {lab_pin.sym} 820 1000 0 1 {name=l120 lab=vss}
T {W=2u L=1u: a 10 uA tail sets the loop bandwidth} 830 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l121 lab=t2}
C {lab_pin.sym} 1180 1000 0 0 {name=l122 lab=kickb}
C {lab_pin.sym} 1220 1030 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l124 lab=vss}
T {W=2u: the servo rests while kick is high, since the starved replica would pull vpb to the bottom before vclamp is up} 1230 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=M36 l=3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1580 1000 0 0 {name=l126 lab=o1}
C {lab_pin.sym} 1620 1030 0 1 {name=l127 lab=o1}
C {lab_pin.sym} 1620 1000 0 1 {name=l128 lab=vdd}
T {W=4u L=3u: the column load's density at 5 uA, so o1 sits near vpb and the pair has little systematic offset} 1630 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=M37 l=3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1980 1000 0 0 {name=l130 lab=o1}
C {lab_pin.sym} 2020 1030 0 1 {name=l131 lab=vpb}
C {lab_pin.sym} 2020 1000 0 1 {name=l132 lab=vdd}
T {as M36, drives vpb} 2030 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l134 lab=pdb}
C {lab_pin.sym} 20 1230 0 1 {name=l135 lab=vpb}
C {lab_pin.sym} 20 1200 0 1 {name=l136 lab=vdd}
T {W=2u: vpb to vdd in power-down} 30 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M23 l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l138 lab=kebd}
C {lab_pin.sym} 420 1230 0 1 {name=l139 lab=k1}
C {lab_pin.sym} 420 1200 0 1 {name=l140 lab=vdd}
T {W=48u: supply of the kick diode, about 20 mV drop at its 0.4 mA} 430 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M24 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l141 lab=k1}
C {lab_pin.sym} 780 1200 0 0 {name=l142 lab=py}
C {lab_pin.sym} 820 1230 0 1 {name=l143 lab=py}
C {lab_pin.sym} 820 1200 0 1 {name=l144 lab=vdd}
T {W=40u L=0.5u: low Vsg leaves the kick clamp headroom} 830 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M25 l=0.13u w=36u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l145 lab=py}
C {lab_pin.sym} 1180 1200 0 0 {name=l146 lab=vclamp}
C {lab_pin.sym} 1220 1230 0 1 {name=l147 lab=ny}
C {lab_pin.sym} 1220 1200 0 1 {name=l148 lab=vss}
T {W=36u: four column clamps} 1230 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M26 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l149 lab=ny}
C {lab_pin.sym} 1580 1200 0 0 {name=l150 lab=ked}
C {lab_pin.sym} 1620 1230 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l152 lab=vss}
T {two cell3 at the clamp level: the column current of the top level, so the kick diode sets vpb within 15 mV of the servo} 1630 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=M27 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l153 lab=ny}
C {lab_pin.sym} 1980 1200 0 0 {name=l154 lab=ked}
C {lab_pin.sym} 2020 1230 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l156 lab=vss}
T {as M26} 2030 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=M28 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l165 lab=k1}
C {lab_pin.sym} 780 1400 0 0 {name=l166 lab=py}
C {lab_pin.sym} 820 1430 0 1 {name=l167 lab=w}
C {lab_pin.sym} 820 1400 0 1 {name=l168 lab=vdd}
T {as M24} 830 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=M29 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l169 lab=w}
C {lab_pin.sym} 1180 1400 0 0 {name=l170 lab=w}
C {lab_pin.sym} 1220 1430 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1220 1400 0 1 {name=l172 lab=vss}
T {W=8u: kick mirror} 1230 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=M30 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l173 lab=vpb}
C {lab_pin.sym} 1580 1400 0 0 {name=l174 lab=w}
C {lab_pin.sym} 1620 1430 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1620 1400 0 1 {name=l176 lab=vss}
T {as M29, sinks the kick current from vpb} 1630 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=M31 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l177 lab=w}
C {lab_pin.sym} 1980 1400 0 0 {name=l178 lab=keb}
C {lab_pin.sym} 2020 1430 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2020 1400 0 1 {name=l180 lab=vss}
T {W=4u: stops the kick sink first when the kick diode lets go, and keeps it off} 2030 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M32 l=2u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l181 lab=kd}
C {lab_pin.sym} -20 1600 0 0 {name=l182 lab=kd}
C {lab_pin.sym} 20 1630 0 1 {name=l183 lab=k1}
C {lab_pin.sym} 20 1600 0 1 {name=l184 lab=vdd}
T {W=96u L=2u: four column loads as a diode} 30 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=M38 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l185 lab=kd}
C {lab_pin.sym} 380 1600 0 0 {name=l186 lab=kea}
C {lab_pin.sym} 420 1630 0 1 {name=l187 lab=vpb}
C {lab_pin.sym} 420 1600 0 1 {name=l188 lab=vss}
T {W=8u: joins the kick diode to vpb only from the release to the first read, so neither the leakage of M23 nor the 1.5 pF of M32 reaches vpb while reading} 430 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=M49 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l189 lab=vpb}
C {lab_pin.sym} 780 1600 0 0 {name=l190 lab=keab}
C {lab_pin.sym} 820 1630 0 1 {name=l191 lab=kd}
C {lab_pin.sym} 820 1600 0 1 {name=l192 lab=vdd}
T {W=8u: with M38 a transmission gate, for vpb near vdd in the kick} 830 1640 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 1800 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 1780 0 0 {name=l1001 lab=pd}
C {lab_pin.sym} -60 1820 0 0 {name=l1002 lab=rdy}
C {lab_pin.sym} 60 1800 0 1 {name=l1003 lab=wk}
T {nor2_1: high from the release until rdy} 30 1840 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 1800 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 1800 0 0 {name=l1004 lab=wk}
C {lab_pin.sym} 440 1800 0 1 {name=l1005 lab=wkb}
T {inv_1: complement of wk} 430 1840 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1600 1800 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 1800 0 0 {name=l1006 lab=wk}
C {lab_pin.sym} 1640 1800 0 1 {name=l1007 lab=wkd}
T {dlygate4sd3_1: the follower output stage turns off after its tail} 1630 1840 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 1800 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1960 1800 0 0 {name=l1008 lab=wkd}
C {lab_pin.sym} 2040 1800 0 1 {name=l1009 lab=wkbd}
T {inv_1: complement of wkd} 2030 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=M51 l=1u w=29u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l1010 lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l1011 lab=pg}
C {lab_pin.sym} 20 2030 0 1 {name=l1012 lab=pw}
C {lab_pin.sym} 20 2000 0 1 {name=l1013 lab=vdd}
T {W=29u L=1u: takes the 40 uA of M47 at the density of M5, so pg lands a few mV above its value instead of 0.2 V below it, and M7 carries no excess into the reference} 30 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=M52 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l1014 lab=pw}
C {lab_pin.sym} 380 2000 0 0 {name=l1015 lab=kick_i}
C {lab_pin.sym} 420 2030 0 1 {name=l1016 lab=pg}
C {lab_pin.sym} 420 2000 0 1 {name=l1017 lab=vss}
T {W=8u: with M53 joins M51 to pg during the kick} 430 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=M53 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l1018 lab=pg}
C {lab_pin.sym} 780 2000 0 0 {name=l1019 lab=kickb}
C {lab_pin.sym} 820 2030 0 1 {name=l1020 lab=pw}
C {lab_pin.sym} 820 2000 0 1 {name=l1021 lab=vdd}
T {as M52} 830 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=M54 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l1022 lab=vclamp}
C {lab_pin.sym} 1180 2000 0 0 {name=l1023 lab=wk}
C {lab_pin.sym} 1220 2030 0 1 {name=l1024 lab=vref}
C {lab_pin.sym} 1220 2000 0 1 {name=l1025 lab=vdd}
T {W=2u: joins vclamp to the reference branch outside the wake count, and leaves the branch without the decap during it} 1230 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=M55 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 1 {name=l1026 lab=ot}
C {lab_pin.sym} 1580 2000 0 0 {name=l1027 lab=nd}
C {lab_pin.sym} 1620 2030 0 1 {name=l1028 lab=te}
C {lab_pin.sym} 1620 2000 0 1 {name=l1029 lab=vss}
T {W=2u L=1u: as M35, 10 uA tail of the vclamp follower} 1630 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2000 0 0 {name=M56 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 1 {name=l1030 lab=te}
C {lab_pin.sym} 1980 2000 0 0 {name=l1031 lab=wk}
C {lab_pin.sym} 2020 2030 0 1 {name=l1032 lab=vss}
C {lab_pin.sym} 2020 2000 0 1 {name=l1033 lab=vss}
T {W=2u: the follower runs during the wake count only} 2030 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=M57 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l1034 lab=oa}
C {lab_pin.sym} -20 2200 0 0 {name=l1035 lab=vref}
C {lab_pin.sym} 20 2230 0 1 {name=l1036 lab=ot}
C {lab_pin.sym} 20 2200 0 1 {name=l1037 lab=vss}
T {W=1u L=1u: a small gate, so the pair kicks the reference node little} 30 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=M58 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l1038 lab=ob}
C {lab_pin.sym} 380 2200 0 0 {name=l1039 lab=vclamp}
C {lab_pin.sym} 420 2230 0 1 {name=l1040 lab=ot}
C {lab_pin.sym} 420 2200 0 1 {name=l1041 lab=vss}
T {as M57} 430 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2200 0 0 {name=M59 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2170 0 1 {name=l1042 lab=vdd}
C {lab_pin.sym} 780 2200 0 0 {name=l1043 lab=oa}
C {lab_pin.sym} 820 2230 0 1 {name=l1044 lab=oa}
C {lab_pin.sym} 820 2200 0 1 {name=l1045 lab=vdd}
T {W=2u L=0.5u: input of the push mirror} 830 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=M60 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 1 {name=l1046 lab=vdd}
C {lab_pin.sym} 1180 2200 0 0 {name=l1047 lab=ob}
C {lab_pin.sym} 1220 2230 0 1 {name=l1048 lab=ob}
C {lab_pin.sym} 1220 2200 0 1 {name=l1049 lab=vdd}
T {as M59, input of the pull mirror} 1230 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2200 0 0 {name=M61 l=0.5u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2170 0 1 {name=l1050 lab=up}
C {lab_pin.sym} 1580 2200 0 0 {name=l1051 lab=oa}
C {lab_pin.sym} 1620 2230 0 1 {name=l1052 lab=vclamp}
C {lab_pin.sym} 1620 2200 0 1 {name=l1053 lab=vdd}
T {W=24u: twelve times M59 against eight on the pull side, because at ss_cold it has only 0.12 V below vdd} 1630 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2200 0 0 {name=M68 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2170 0 1 {name=l1054 lab=vdd}
C {lab_pin.sym} 1980 2200 0 0 {name=l1055 lab=wkbd}
C {lab_pin.sym} 2020 2230 0 1 {name=l1056 lab=up}
C {lab_pin.sym} 2020 2200 0 1 {name=l1057 lab=vdd}
T {W=16u: cuts the push outside the wake count, against the leakage of M61 into vclamp at ff_hot} 2030 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=M62 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l1058 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l1059 lab=ob}
C {lab_pin.sym} 20 2430 0 1 {name=l1060 lab=oc}
C {lab_pin.sym} 20 2400 0 1 {name=l1061 lab=vdd}
T {as M60} 30 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=M63 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l1062 lab=oc}
C {lab_pin.sym} 380 2400 0 0 {name=l1063 lab=oc}
C {lab_pin.sym} 420 2430 0 1 {name=l1064 lab=vss}
C {lab_pin.sym} 420 2400 0 1 {name=l1065 lab=vss}
T {W=1u L=0.5u: input of the pull mirror} 430 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=M64 l=0.5u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l1066 lab=vclamp}
C {lab_pin.sym} 780 2400 0 0 {name=l1067 lab=oc}
C {lab_pin.sym} 820 2430 0 1 {name=l1068 lab=dn}
C {lab_pin.sym} 820 2400 0 1 {name=l1069 lab=vss}
T {W=8u: eight times M63} 830 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=M69 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l1070 lab=dn}
C {lab_pin.sym} 1180 2400 0 0 {name=l1071 lab=wkd}
C {lab_pin.sym} 1220 2430 0 1 {name=l1072 lab=vss}
C {lab_pin.sym} 1220 2400 0 1 {name=l1073 lab=vss}
T {W=8u: cuts the pull outside the wake count, against the leakage of M64} 1230 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=M65 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l1074 lab=vdd}
C {lab_pin.sym} 1580 2400 0 0 {name=l1075 lab=wkd}
C {lab_pin.sym} 1620 2430 0 1 {name=l1076 lab=oa}
C {lab_pin.sym} 1620 2400 0 1 {name=l1077 lab=vdd}
T {W=0.5u: holds the push off outside the wake count} 1630 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=M66 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=l1078 lab=vdd}
C {lab_pin.sym} 1980 2400 0 0 {name=l1079 lab=wkd}
C {lab_pin.sym} 2020 2430 0 1 {name=l1080 lab=ob}
C {lab_pin.sym} 2020 2400 0 1 {name=l1081 lab=vdd}
T {as M65} 2030 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=M67 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l1082 lab=oc}
C {lab_pin.sym} -20 2600 0 0 {name=l1083 lab=wkbd}
C {lab_pin.sym} 20 2630 0 1 {name=l1084 lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l1085 lab=vss}
T {W=0.5u: holds the pull off outside the wake count} 30 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 2600 0 0 {name=C2 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=l1086 lab=cf}
C {lab_pin.sym} 420 2630 0 1 {name=l1087 lab=vclamp}
T {20 fF: slows the push as vclamp nears vref, which cuts the overshoot at tt from 69 to 30 mV} 450 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2600 0 0 {name=M74 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 1 {name=l1088 lab=cf}
C {lab_pin.sym} 780 2600 0 0 {name=l1089 lab=wk}
C {lab_pin.sym} 820 2630 0 1 {name=l1090 lab=oa}
C {lab_pin.sym} 820 2600 0 1 {name=l1091 lab=vss}
T {W=1u: with M75 ties C2 to oa during the wake count only, so the step of oa at turn-off stays off vclamp} 830 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2600 0 0 {name=M75 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 1 {name=l1092 lab=oa}
C {lab_pin.sym} 1180 2600 0 0 {name=l1093 lab=wkb}
C {lab_pin.sym} 1220 2630 0 1 {name=l1094 lab=cf}
C {lab_pin.sym} 1220 2600 0 1 {name=l1095 lab=vdd}
T {as M74} 1230 2640 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 2800 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 2800 0 0 {name=l1096 lab=rdy}
C {lab_pin.sym} 40 2800 0 1 {name=l1097 lab=rd1}
T {dlygate4sd3_1: six in a row hold the kick diode 1.8 to 2.6 ns into the first read, past the turn-on of the loads, whose channel charge otherwise lifts vpb by 0.15 V after the long precharge} 30 2840 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 400 2800 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 2800 0 0 {name=l1098 lab=rd1}
C {lab_pin.sym} 440 2800 0 1 {name=l1099 lab=rd2}
T {as x11} 430 2840 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 800 2800 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 2800 0 0 {name=l1100 lab=rd2}
C {lab_pin.sym} 840 2800 0 1 {name=l1101 lab=rd3}
T {as x11} 830 2840 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1200 2800 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 2800 0 0 {name=l1102 lab=rd3}
C {lab_pin.sym} 1240 2800 0 1 {name=l1103 lab=rd4}
T {as x11} 1230 2840 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1600 2800 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 2800 0 0 {name=l1104 lab=rd4}
C {lab_pin.sym} 1640 2800 0 1 {name=l1105 lab=rd5}
T {as x11} 1630 2840 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2000 2800 0 0 {name=x16 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1960 2800 0 0 {name=l1106 lab=rd5}
C {lab_pin.sym} 2040 2800 0 1 {name=l1107 lab=rdyd}
T {as x11} 2030 2840 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 3000 0 0 {name=x17 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 2980 0 0 {name=l1108 lab=pd}
C {lab_pin.sym} -60 3020 0 0 {name=l1109 lab=rdyd}
C {lab_pin.sym} 60 3000 0 1 {name=l1110 lab=ke}
T {nor2_1: kick diode on from the release until the delayed rdy} 30 3040 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 3000 0 0 {name=x18 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 3000 0 0 {name=l1111 lab=ke}
C {lab_pin.sym} 440 3000 0 1 {name=l1112 lab=keb}
T {inv_1: complement of ke} 430 3040 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 800 3000 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 3000 0 0 {name=l1113 lab=ke}
C {lab_pin.sym} 840 3000 0 1 {name=l1114 lab=kea}
T {dlygate4sd1_1: the transmission gate opens after the kick sink has stopped} 830 3040 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 3000 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 3000 0 0 {name=l1115 lab=kea}
C {lab_pin.sym} 1240 3000 0 1 {name=l1116 lab=keab}
T {inv_1: complement of kea} 1230 3040 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1600 3000 0 0 {name=x19 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 3000 0 0 {name=l1117 lab=ke}
C {lab_pin.sym} 1640 3000 0 1 {name=l1118 lab=ked}
T {dlygate4sd3_1: the kick supply turns off last} 1630 3040 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 3000 0 0 {name=x20 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1960 3000 0 0 {name=l1119 lab=ked}
C {lab_pin.sym} 2040 3000 0 1 {name=l1120 lab=kebd}
T {inv_1: complement of ked} 2030 3040 0 0 0.15 0.15 {}
