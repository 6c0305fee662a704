v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1200 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -1200 -360 0 0 {name=p3 lab=pre}
C {ipin.sym} -1200 -350 0 0 {name=p12 lab=rdy}
C {ipin.sym} -1200 -340 0 0 {name=p4 lab=ra0}
C {ipin.sym} -1200 -320 0 0 {name=p5 lab=ra1}
C {ipin.sym} -1200 -300 0 0 {name=p6 lab=ra2}
C {ipin.sym} -1200 -280 0 0 {name=p7 lab=ra3}
C {ipin.sym} -1200 -260 0 0 {name=p8 lab=ca2}
C {ipin.sym} -1200 -240 0 0 {name=p9 lab=ca3}
C {opin.sym} -1200 -220 0 0 {name=p10 lab=wl0_0,wl0_1,wl0_2,wl0_3,wlr0,wl1_0,wl1_1,wl1_2,wl1_3,wlr1,wl2_0,wl2_1,wl2_2,wl2_3,wlr2,wl3_0,wl3_1,wl3_2,wl3_3,wlr3,wl4_0,wl4_1,wl4_2,wl4_3,wlr4,wl5_0,wl5_1,wl5_2,wl5_3,wlr5,wl6_0,wl6_1,wl6_2,wl6_3,wlr6,wl7_0,wl7_1,wl7_2,wl7_3,wlr7,wl8_0,wl8_1,wl8_2,wl8_3,wlr8,wl9_0,wl9_1,wl9_2,wl9_3,wlr9,wl10_0,wl10_1,wl10_2,wl10_3,wlr10,wl11_0,wl11_1,wl11_2,wl11_3,wlr11,wl12_0,wl12_1,wl12_2,wl12_3,wlr12,wl13_0,wl13_1,wl13_2,wl13_3,wlr13,wl14_0,wl14_1,wl14_2,wl14_3,wlr14,wl15_0,wl15_1,wl15_2,wl15_3,wlr15}
C {opin.sym} -1200 -200 0 0 {name=p11 lab=wld}
T {INPUT BUFFERS} -1200 -200 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -1100 -100 0 0 {name=XIN[5:0] VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -1140 -100 0 0 {name=l11 lab=ra0,ra1,ra2,ra3,ca2,ca3}
C {lab_pin.sym} -1060 -100 0 1 {name=l12 lab=a0n,a1n,a2n,a3n,c2n,c3n}
T {inv_2: two minimum loads on each input, the most allowed} -1020 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -1100 0 0 0 {name=XIP[5:0] VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -1140 0 0 0 {name=l13 lab=a0n,a1n,a2n,a3n,c2n,c3n}
C {lab_pin.sym} -1060 0 0 1 {name=l14 lab=a0p,a1p,a2p,a3p,c2p,c3p}
T {inv_2: two predecoder inputs and the wire} -1020 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 250 0 0 {name=MPWL l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 220 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -1080 280 0 1 {name=l18 lab=wlenp}
C {lab_pin.sym} -1120 250 0 0 {name=l19 lab=pre}
C {lab_pin.sym} -1080 250 0 1 {name=l20 lab=vdd}
T {W=8u: five group nand3 inputs and 86 um of wire, about 45 fF, while pre carries three other gates} -960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 350 0 0 {name=MNWL l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 320 0 1 {name=l21 lab=wlenp}
C {lab_pin.sym} -1080 380 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -1120 350 0 0 {name=l23 lab=pre}
C {lab_pin.sym} -1080 350 0 1 {name=l24 lab=vss}
T {W=3u: falls at the end of a read} -960 340 0 0 0.2 0.2 {}
T {The sequencer's pre is the complement of wlen one gate earlier, so the enable takes it through a single inverter.} -1100 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -1100 450 0 0 {name=CWLEN model=cparasitic C=8.6f spiceprefix=X}
C {lab_pin.sym} -1100 420 0 1 {name=l25 lab=wlenp}
C {lab_pin.sym} -1100 480 0 1 {name=l26 lab=vss}
T {86 um Metal1 to the decoders} -1080 440 0 0 0.2 0.2 {}
T {ROW PREDECODERS} -600 -200 0 0 0.4 0.4 {}
T {Rows follow the address registers and rdy, and change only with the row, so only the group lines carry the enable.} -600 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -400 0 0 {name=MPPA[7:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -430 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -480 -370 0 1 {name=l28 lab=lob0,lob1,lob2,lob3,hib0,hib1,hib2,hib3}
C {lab_pin.sym} -520 -400 0 0 {name=l29 lab=a1n,a1n,a1p,a1p,a3n,a3n,a3p,a3p}
C {lab_pin.sym} -480 -400 0 1 {name=l30 lab=vdd}
T {W=2u: deselects the old row before the group line rises} -360 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -300 0 0 {name=MPPB[7:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -330 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -480 -270 0 1 {name=l32 lab=lob0,lob1,lob2,lob3,hib0,hib1,hib2,hib3}
C {lab_pin.sym} -520 -300 0 0 {name=l33 lab=a0n,a0p,a0n,a0p,a2n,a2p,a2n,a2p}
C {lab_pin.sym} -480 -300 0 1 {name=l34 lab=vdd}
T {W=1.2u: as MPPA} -360 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 0 0 0 {name=MNPA[7:0] l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -30 0 1 {name=l43 lab=lob0,lob1,lob2,lob3,hib0,hib1,hib2,hib3}
C {lab_pin.sym} -480 30 0 1 {name=l44 lab=pn0,pn1,pn2,pn3,pn4,pn5,pn6,pn7}
C {lab_pin.sym} -520 0 0 0 {name=l45 lab=a1n,a1n,a1p,a1p,a3n,a3n,a3p,a3p}
C {lab_pin.sym} -480 0 0 1 {name=l46 lab=vss}
T {W=2.5u: three in series drive the line inverter} -360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 100 0 0 {name=MNPB[7:0] l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 70 0 1 {name=l47 lab=pn0,pn1,pn2,pn3,pn4,pn5,pn6,pn7}
C {lab_pin.sym} -480 130 0 1 {name=l48 lab=pm0,pm1,pm2,pm3,pm4,pm5,pm6,pm7}
C {lab_pin.sym} -520 100 0 0 {name=l49 lab=a0n,a0p,a0n,a0p,a2n,a2p,a2n,a2p}
C {lab_pin.sym} -480 100 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -200 0 0 {name=MPPC[7:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -230 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -480 -170 0 1 {name=l36 lab=lob0,lob1,lob2,lob3,hib0,hib1,hib2,hib3}
C {lab_pin.sym} -520 -200 0 0 {name=l37 lab=rdy}
C {lab_pin.sym} -480 -200 0 1 {name=l38 lab=vdd}
T {W=0.5u: rdy changes only at wake-up and power-down} -360 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 200 0 0 {name=MNPC[7:0] l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 170 0 1 {name=l39 lab=pm0,pm1,pm2,pm3,pm4,pm5,pm6,pm7}
C {lab_pin.sym} -480 230 0 1 {name=l40 lab=vss}
C {lab_pin.sym} -520 200 0 0 {name=l41 lab=rdy}
C {lab_pin.sym} -480 200 0 1 {name=l42 lab=vss}
T {W=2.5u: as MNPA. With rdy low every row stack has two off devices in power-down.} -360 190 0 0 0.2 0.2 {}
T {W=2.5u: as MNPA} -360 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 350 0 0 {name=MPLO[7:0] l=0.18u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 320 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} -480 380 0 1 {name=l52 lab=lo0,lo1,lo2,lo3,hi0,hi1,hi2,hi3}
C {lab_pin.sym} -520 350 0 0 {name=l53 lab=lob0,lob1,lob2,lob3,hib0,hib1,hib2,hib3}
C {lab_pin.sym} -480 350 0 1 {name=l54 lab=vdd}
T {W=8u L=0.18u: four row nand2 and 48 um. Off in power-down, and L=0.18u leaks 3 times less.} -360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 450 0 0 {name=MNLO[7:0] l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 420 0 1 {name=l55 lab=lo0,lo1,lo2,lo3,hi0,hi1,hi2,hi3}
C {lab_pin.sym} -480 480 0 1 {name=l56 lab=vss}
C {lab_pin.sym} -520 450 0 0 {name=l57 lab=lob0,lob1,lob2,lob3,hib0,hib1,hib2,hib3}
C {lab_pin.sym} -480 450 0 1 {name=l58 lab=vss}
T {W=5u: the old row must be off before the group line rises} -360 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -500 550 0 0 {name=CPRE[7:0] model=cparasitic C=4.8f spiceprefix=X}
C {lab_pin.sym} -500 520 0 1 {name=l59 lab=lo0,lo1,lo2,lo3,hi0,hi1,hi2,hi3}
C {lab_pin.sym} -500 580 0 1 {name=l60 lab=vss}
T {48 um Metal1 along the decoder} -480 540 0 0 0.2 0.2 {}
T {ROW DECODER} 0 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPRA[15:0] l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l62 lab=rsb0,rsb1,rsb2,rsb3,rsb4,rsb5,rsb6,rsb7,rsb8,rsb9,rsb10,rsb11,rsb12,rsb13,rsb14,rsb15}
C {lab_pin.sym} -20 -100 0 0 {name=l63 lab=lo0,lo1,lo2,lo3,lo0,lo1,lo2,lo3,lo0,lo1,lo2,lo3,lo0,lo1,lo2,lo3}
C {lab_pin.sym} 20 -100 0 1 {name=l64 lab=vdd}
T {W=3u: deselects the old row within the enable delay} 140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPRB[15:0] l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l66 lab=rsb0,rsb1,rsb2,rsb3,rsb4,rsb5,rsb6,rsb7,rsb8,rsb9,rsb10,rsb11,rsb12,rsb13,rsb14,rsb15}
C {lab_pin.sym} -20 0 0 0 {name=l67 lab=hi0,hi0,hi0,hi0,hi1,hi1,hi1,hi1,hi2,hi2,hi2,hi2,hi3,hi3,hi3,hi3}
C {lab_pin.sym} 20 0 0 1 {name=l68 lab=vdd}
T {W=2u: as MPRA} 140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNRA[15:0] l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l69 lab=rsb0,rsb1,rsb2,rsb3,rsb4,rsb5,rsb6,rsb7,rsb8,rsb9,rsb10,rsb11,rsb12,rsb13,rsb14,rsb15}
C {lab_pin.sym} 20 130 0 1 {name=l70 lab=rsn0,rsn1,rsn2,rsn3,rsn4,rsn5,rsn6,rsn7,rsn8,rsn9,rsn10,rsn11,rsn12,rsn13,rsn14,rsn15}
C {lab_pin.sym} -20 100 0 0 {name=l71 lab=lo0,lo1,lo2,lo3,lo0,lo1,lo2,lo3,lo0,lo1,lo2,lo3,lo0,lo1,lo2,lo3}
C {lab_pin.sym} 20 100 0 1 {name=l72 lab=vss}
T {W=8u: the stack pulls five local driver gates (53 um) down} 140 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNRB[15:0] l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l73 lab=rsn0,rsn1,rsn2,rsn3,rsn4,rsn5,rsn6,rsn7,rsn8,rsn9,rsn10,rsn11,rsn12,rsn13,rsn14,rsn15}
C {lab_pin.sym} 20 230 0 1 {name=l74 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l75 lab=hi0,hi0,hi0,hi0,hi1,hi1,hi1,hi1,hi2,hi2,hi2,hi2,hi3,hi3,hi3,hi3}
C {lab_pin.sym} 20 200 0 1 {name=l76 lab=vss}
T {W=8u: as MNRA} 140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=CRS[15:0] model=cparasitic C=9.5f spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l77 lab=rsb0,rsb1,rsb2,rsb3,rsb4,rsb5,rsb6,rsb7,rsb8,rsb9,rsb10,rsb11,rsb12,rsb13,rsb14,rsb15}
C {lab_pin.sym} 0 330 0 1 {name=l78 lab=vss}
T {95 um Metal1 across four groups and the references} 20 290 0 0 0.2 0.2 {}
T {GROUP DECODER} 500 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MPGA[4:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 520 -70 0 1 {name=l80 lab=gsb0,gsb1,gsb2,gsb3,gsrb}
C {lab_pin.sym} 480 -100 0 0 {name=l81 lab=wlenp}
C {lab_pin.sym} 520 -100 0 1 {name=l82 lab=vdd}
T {W=1u: gsb rises only at the end of a read} 640 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPGB[4:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l84 lab=gsb0,gsb1,gsb2,gsb3,gsrb}
C {lab_pin.sym} 480 0 0 0 {name=l85 lab=c3n,c3n,c3p,c3p,vdd}
C {lab_pin.sym} 520 0 0 1 {name=l86 lab=vdd}
T {W=1u: as MPGA} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MPGC[4:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 520 130 0 1 {name=l88 lab=gsb0,gsb1,gsb2,gsb3,gsrb}
C {lab_pin.sym} 480 100 0 0 {name=l89 lab=c2n,c2p,c2n,c2p,vdd}
C {lab_pin.sym} 520 100 0 1 {name=l90 lab=vdd}
T {W=1u: as MPGA} 640 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MNGA[4:0] l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l91 lab=gsb0,gsb1,gsb2,gsb3,gsrb}
C {lab_pin.sym} 520 230 0 1 {name=l92 lab=gna0,gna1,gna2,gna3,gnar}
C {lab_pin.sym} 480 200 0 0 {name=l93 lab=wlenp}
C {lab_pin.sym} 520 200 0 1 {name=l94 lab=vss}
T {W=5u: three in series drive MPGS and sixteen MNDG} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MNGB[4:0] l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l95 lab=gna0,gna1,gna2,gna3,gnar}
C {lab_pin.sym} 520 330 0 1 {name=l96 lab=gnb0,gnb1,gnb2,gnb3,gnbr}
C {lab_pin.sym} 480 300 0 0 {name=l97 lab=c3n,c3n,c3p,c3p,vdd}
C {lab_pin.sym} 520 300 0 1 {name=l98 lab=vss}
T {W=5u: as MNGA} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MNGC[4:0] l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l99 lab=gnb0,gnb1,gnb2,gnb3,gnbr}
C {lab_pin.sym} 520 430 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 480 400 0 0 {name=l101 lab=c2n,c2p,c2n,c2p,vdd}
C {lab_pin.sym} 520 400 0 1 {name=l102 lab=vss}
T {W=5u: as MNGA} 640 390 0 0 0.2 0.2 {}
T {The reference decoder has its address inputs on vdd so that gsrb falls with the same delay as gsb} 500 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 550 0 0 {name=MPGS[3:0] l=0.18u w=36u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 520 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 520 580 0 1 {name=l104 lab=gs0,gs1,gs2,gs3}
C {lab_pin.sym} 480 550 0 0 {name=l105 lab=gsb0,gsb1,gsb2,gsb3}
C {lab_pin.sym} 520 550 0 1 {name=l106 lab=vdd}
T {W=36u: one wordline of four cell0 in series with MPD, and the last stage of the enable. L=0.18u because it is off in power-down.} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 650 0 0 {name=MNGS[3:0] l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 620 0 1 {name=l107 lab=gs0,gs1,gs2,gs3}
C {lab_pin.sym} 520 680 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 480 650 0 0 {name=l109 lab=gsb0,gsb1,gsb2,gsb3}
C {lab_pin.sym} 520 650 0 1 {name=l110 lab=vss}
T {W=1u: holds an idle group line low} 640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 750 0 0 {name=MPGSR l=0.18u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 720 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 520 780 0 1 {name=l112 lab=gsr}
C {lab_pin.sym} 480 750 0 0 {name=l113 lab=gsrb}
C {lab_pin.sym} 520 750 0 1 {name=l114 lab=vdd}
T {W=12u: the reference cells are 0.39 of the heaviest group gate} 640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 850 0 0 {name=MNGSR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 820 0 1 {name=l115 lab=gsr}
C {lab_pin.sym} 520 880 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 480 850 0 0 {name=l117 lab=gsrb}
C {lab_pin.sym} 520 850 0 1 {name=l118 lab=vss}
T {W=0.5u: as MNGS} 640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 950 0 0 {name=CGS[4:0] model=cparasitic C=4.8f spiceprefix=X}
C {lab_pin.sym} 500 920 0 1 {name=l119 lab=gs0,gs1,gs2,gs3,gsr}
C {lab_pin.sym} 500 980 0 1 {name=l120 lab=vss}
T {48 um Metal2 along the 16 rows} 520 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1050 0 0 {name=CGSB[4:0] model=cparasitic C=4.8f spiceprefix=X}
C {lab_pin.sym} 500 1020 0 1 {name=l121 lab=gsb0,gsb1,gsb2,gsb3,gsrb}
C {lab_pin.sym} 500 1080 0 1 {name=l122 lab=vss}
T {48 um Metal2 along the 16 rows} 520 1040 0 0 0.2 0.2 {}
T {LOCAL WORDLINE DRIVERS} 1100 -200 0 0 0.4 0.4 {}
T {Each driver takes its supply from the group line, so an idle group has no path from vdd. The group line gets the inner diffusion of MPD.} 1100 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MPD[63:0] l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l123 lab=wl0_0,wl0_1,wl0_2,wl0_3,wl1_0,wl1_1,wl1_2,wl1_3,wl2_0,wl2_1,wl2_2,wl2_3,wl3_0,wl3_1,wl3_2,wl3_3,wl4_0,wl4_1,wl4_2,wl4_3,wl5_0,wl5_1,wl5_2,wl5_3,wl6_0,wl6_1,wl6_2,wl6_3,wl7_0,wl7_1,wl7_2,wl7_3,wl8_0,wl8_1,wl8_2,wl8_3,wl9_0,wl9_1,wl9_2,wl9_3,wl10_0,wl10_1,wl10_2,wl10_3,wl11_0,wl11_1,wl11_2,wl11_3,wl12_0,wl12_1,wl12_2,wl12_3,wl13_0,wl13_1,wl13_2,wl13_3,wl14_0,wl14_1,wl14_2,wl14_3,wl15_0,wl15_1,wl15_2,wl15_3}
C {lab_pin.sym} 1120 -70 0 1 {name=l124 lab=gs0,gs1,gs2,gs3,gs0,gs1,gs2,gs3,gs0,gs1,gs2,gs3,gs0,gs1,gs2,gs3,gs0,gs1,gs2,gs3,gs0,gs1,gs2,gs3,gs0,gs1,gs2,gs3,gs0,gs1,gs2,gs3,gs0,gs1,gs2,gs3,gs0,gs1,gs2,gs3,gs0,gs1,gs2,gs3,gs0,gs1,gs2,gs3,gs0,gs1,gs2,gs3,gs0,gs1,gs2,gs3,gs0,gs1,gs2,gs3,gs0,gs1,gs2,gs3}
C {lab_pin.sym} 1080 -100 0 0 {name=l125 lab=rsb0,rsb0,rsb0,rsb0,rsb1,rsb1,rsb1,rsb1,rsb2,rsb2,rsb2,rsb2,rsb3,rsb3,rsb3,rsb3,rsb4,rsb4,rsb4,rsb4,rsb5,rsb5,rsb5,rsb5,rsb6,rsb6,rsb6,rsb6,rsb7,rsb7,rsb7,rsb7,rsb8,rsb8,rsb8,rsb8,rsb9,rsb9,rsb9,rsb9,rsb10,rsb10,rsb10,rsb10,rsb11,rsb11,rsb11,rsb11,rsb12,rsb12,rsb12,rsb12,rsb13,rsb13,rsb13,rsb13,rsb14,rsb14,rsb14,rsb14,rsb15,rsb15,rsb15,rsb15}
C {lab_pin.sym} 1120 -100 0 1 {name=l126 lab=vdd}
T {W=12u: four cell0 gates, 50 % 0.19 ns after rsb at ss_cold} 1240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MND[63:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l127 lab=wl0_0,wl0_1,wl0_2,wl0_3,wl1_0,wl1_1,wl1_2,wl1_3,wl2_0,wl2_1,wl2_2,wl2_3,wl3_0,wl3_1,wl3_2,wl3_3,wl4_0,wl4_1,wl4_2,wl4_3,wl5_0,wl5_1,wl5_2,wl5_3,wl6_0,wl6_1,wl6_2,wl6_3,wl7_0,wl7_1,wl7_2,wl7_3,wl8_0,wl8_1,wl8_2,wl8_3,wl9_0,wl9_1,wl9_2,wl9_3,wl10_0,wl10_1,wl10_2,wl10_3,wl11_0,wl11_1,wl11_2,wl11_3,wl12_0,wl12_1,wl12_2,wl12_3,wl13_0,wl13_1,wl13_2,wl13_3,wl14_0,wl14_1,wl14_2,wl14_3,wl15_0,wl15_1,wl15_2,wl15_3}
C {lab_pin.sym} 1120 30 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l129 lab=rsb0,rsb0,rsb0,rsb0,rsb1,rsb1,rsb1,rsb1,rsb2,rsb2,rsb2,rsb2,rsb3,rsb3,rsb3,rsb3,rsb4,rsb4,rsb4,rsb4,rsb5,rsb5,rsb5,rsb5,rsb6,rsb6,rsb6,rsb6,rsb7,rsb7,rsb7,rsb7,rsb8,rsb8,rsb8,rsb8,rsb9,rsb9,rsb9,rsb9,rsb10,rsb10,rsb10,rsb10,rsb11,rsb11,rsb11,rsb11,rsb12,rsb12,rsb12,rsb12,rsb13,rsb13,rsb13,rsb13,rsb14,rsb14,rsb14,rsb14,rsb15,rsb15,rsb15,rsb15}
C {lab_pin.sym} 1120 0 0 1 {name=l130 lab=vss}
T {W=1u: holds an unselected row low} 1240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MNDG[63:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l131 lab=wl0_0,wl0_1,wl0_2,wl0_3,wl1_0,wl1_1,wl1_2,wl1_3,wl2_0,wl2_1,wl2_2,wl2_3,wl3_0,wl3_1,wl3_2,wl3_3,wl4_0,wl4_1,wl4_2,wl4_3,wl5_0,wl5_1,wl5_2,wl5_3,wl6_0,wl6_1,wl6_2,wl6_3,wl7_0,wl7_1,wl7_2,wl7_3,wl8_0,wl8_1,wl8_2,wl8_3,wl9_0,wl9_1,wl9_2,wl9_3,wl10_0,wl10_1,wl10_2,wl10_3,wl11_0,wl11_1,wl11_2,wl11_3,wl12_0,wl12_1,wl12_2,wl12_3,wl13_0,wl13_1,wl13_2,wl13_3,wl14_0,wl14_1,wl14_2,wl14_3,wl15_0,wl15_1,wl15_2,wl15_3}
C {lab_pin.sym} 1120 130 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 1080 100 0 0 {name=l133 lab=gsb0,gsb1,gsb2,gsb3,gsb0,gsb1,gsb2,gsb3,gsb0,gsb1,gsb2,gsb3,gsb0,gsb1,gsb2,gsb3,gsb0,gsb1,gsb2,gsb3,gsb0,gsb1,gsb2,gsb3,gsb0,gsb1,gsb2,gsb3,gsb0,gsb1,gsb2,gsb3,gsb0,gsb1,gsb2,gsb3,gsb0,gsb1,gsb2,gsb3,gsb0,gsb1,gsb2,gsb3,gsb0,gsb1,gsb2,gsb3,gsb0,gsb1,gsb2,gsb3,gsb0,gsb1,gsb2,gsb3,gsb0,gsb1,gsb2,gsb3,gsb0,gsb1,gsb2,gsb3}
C {lab_pin.sym} 1120 100 0 1 {name=l134 lab=vss}
T {W=0.5u: holds the selected row low in idle groups} 1240 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 250 0 0 {name=MPR[15:0] l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 220 0 1 {name=l135 lab=wlr0,wlr1,wlr2,wlr3,wlr4,wlr5,wlr6,wlr7,wlr8,wlr9,wlr10,wlr11,wlr12,wlr13,wlr14,wlr15}
C {lab_pin.sym} 1120 280 0 1 {name=l136 lab=gsr}
C {lab_pin.sym} 1080 250 0 0 {name=l137 lab=rsb0,rsb1,rsb2,rsb3,rsb4,rsb5,rsb6,rsb7,rsb8,rsb9,rsb10,rsb11,rsb12,rsb13,rsb14,rsb15}
C {lab_pin.sym} 1120 250 0 1 {name=l138 lab=vdd}
T {W=5u: 0.39 of MPD, as MPGSR} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 350 0 0 {name=MNR[15:0] l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 320 0 1 {name=l139 lab=wlr0,wlr1,wlr2,wlr3,wlr4,wlr5,wlr6,wlr7,wlr8,wlr9,wlr10,wlr11,wlr12,wlr13,wlr14,wlr15}
C {lab_pin.sym} 1120 380 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 1080 350 0 0 {name=l141 lab=rsb0,rsb1,rsb2,rsb3,rsb4,rsb5,rsb6,rsb7,rsb8,rsb9,rsb10,rsb11,rsb12,rsb13,rsb14,rsb15}
C {lab_pin.sym} 1120 350 0 1 {name=l142 lab=vss}
T {W=0.7u: as MND} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 450 0 0 {name=MNRG[15:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 420 0 1 {name=l143 lab=wlr0,wlr1,wlr2,wlr3,wlr4,wlr5,wlr6,wlr7,wlr8,wlr9,wlr10,wlr11,wlr12,wlr13,wlr14,wlr15}
C {lab_pin.sym} 1120 480 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1080 450 0 0 {name=l145 lab=gsrb}
C {lab_pin.sym} 1120 450 0 1 {name=l146 lab=vss}
T {W=0.5u: as MNDG} 1240 440 0 0 0.2 0.2 {}
T {DUMMY WORDLINE} 1100 560 0 0 0.4 0.4 {}
T {Rises with gsr in every read through a scaled copy of the local driver and the heaviest local wordline, so the read channel starts its loads once a real wordline is up} 1100 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 650 0 0 {name=MPWD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 620 0 1 {name=l147 lab=gsr}
C {lab_pin.sym} 1120 680 0 1 {name=l148 lab=wld}
C {lab_pin.sym} 1080 650 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 1120 650 0 1 {name=l150 lab=vdd}
T {W=2u: a sixth of MPD into a quarter of its load, so that the loads start once the heaviest local wordline has reached 80 %} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 750 0 0 {name=MNWD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 720 0 1 {name=l151 lab=wld}
C {lab_pin.sym} 1120 780 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 1080 750 0 0 {name=l153 lab=gsrb}
C {lab_pin.sym} 1120 750 0 1 {name=l154 lab=vss}
T {W=0.3u: about a quarter of MND} 1240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 850 0 0 {name=MLWD l=2u w=3.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 820 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1120 880 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 1080 850 0 0 {name=l157 lab=wld}
C {lab_pin.sym} 1120 850 0 1 {name=l158 lab=vss}
T {One 3.8u cell0 gate: a quarter of the heaviest group, so the RC stays that of a local wordline at a quarter of the charge} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 950 0 0 {name=CWD model=cparasitic C=0.54f spiceprefix=X}
C {lab_pin.sym} 1100 920 0 1 {name=l159 lab=wld}
C {lab_pin.sym} 1100 980 0 1 {name=l160 lab=vss}
T {A quarter of the 18 um local wordline} 1240 940 0 0 0.2 0.2 {}
