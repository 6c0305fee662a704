v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -1400 -560 0 0 {name=p3 lab=pd}
C {ipin.sym} -1400 -540 0 0 {name=p4 lab=vclamp}
C {ipin.sym} -1400 -520 0 0 {name=p5 lab=ca0}
C {ipin.sym} -1400 -500 0 0 {name=p6 lab=ca1}
C {ipin.sym} -1400 -480 0 0 {name=p7 lab=ca2}
C {ipin.sym} -1400 -460 0 0 {name=p8 lab=ca3}
C {iopin.sym} -1400 -440 0 0 {name=p9 lab=bl0,bl1,bl2,bl3,bl4,bl5,bl6,bl7,bl8,bl9,bl10,bl11,bl12,bl13,bl14,bl15}
C {iopin.sym} -1400 -420 0 0 {name=p10 lab=rbl0,rbl1,rbl2}
C {iopin.sym} -1400 -400 0 0 {name=p11 lab=bd}
C {iopin.sym} -1400 -380 0 0 {name=p12 lab=rb0,rb1,rb2}
T {INPUT BUFFERS} -1400 -400 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1300 -300 0 0 {name=XCN[3:0] VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -1340 -300 0 0 {name=l13 lab=ca0,ca1,ca2,ca3}
C {lab_pin.sym} -1260 -300 0 1 {name=l14 lab=c0n,c1n,c2n,c3n}
T {inv_1: one minimum load on each address input} -1220 -270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1300 -200 0 0 {name=XCP[3:0] VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -1340 -200 0 0 {name=l15 lab=c0n,c1n,c2n,c3n}
C {lab_pin.sym} -1260 -200 0 1 {name=l16 lab=c0p,c1p,c2p,c3p}
T {inv_1: two nand2 inputs} -1220 -170 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1300 0 0 0 {name=XPDN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -1340 0 0 0 {name=l21 lab=pd}
C {lab_pin.sym} -1260 0 0 1 {name=l22 lab=pdn}
T {inv_1: one minimum load on pd} -1220 30 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -1300 100 0 0 {name=XPDP VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -1340 100 0 0 {name=l23 lab=pdn}
C {lab_pin.sym} -1260 100 0 1 {name=l24 lab=pdp}
T {inv_2: the pull-down gates and the select lines, not timed} -1220 130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -1300 200 0 0 {name=XPDR VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -1340 200 0 0 {name=l25 lab=pdp}
C {lab_pin.sym} -1260 200 0 1 {name=l26 lab=npd}
T {inv_2: gates of the six reference path switches} -1220 230 0 0 0.2 0.2 {}
T {SELECT DECODE} -800 -400 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -700 -300 0 0 {name=XMC[3:0] VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -760 -320 0 0 {name=l27 lab=c1n,c1n,c1p,c1p}
C {lab_pin.sym} -760 -280 0 0 {name=l28 lab=c0n,c0p,c0n,c0p}
C {lab_pin.sym} -640 -300 0 1 {name=l29 lab=mc0,mc1,mc2,mc3}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -700 -150 0 0 {name=XMG[3:0] VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -760 -170 0 0 {name=l30 lab=c3n,c3n,c3p,c3p}
C {lab_pin.sym} -760 -130 0 0 {name=l31 lab=c2n,c2p,c2n,c2p}
C {lab_pin.sym} -640 -150 0 1 {name=l32 lab=mg0,mg1,mg2,mg3}
T {SELECT DRIVERS} -200 -400 0 0 0.4 0.4 {}
T {Each line is a NOR2 of its decoded address and pd, so it moves only when the column address changes.} -200 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -200 0 0 {name=MNCB[3:0] l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -230 0 1 {name=l45 lab=cs0,cs1,cs2,cs3}
C {lab_pin.sym} -130 -170 0 1 {name=l46 lab=vss}
C {lab_pin.sym} -170 -200 0 0 {name=l47 lab=mc0,mc1,mc2,mc3}
C {lab_pin.sym} -130 -200 0 1 {name=l48 lab=vss}
T {W=3u: pulls four column switch gates and 72 um down} -10 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -100 0 0 {name=MNCC[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -130 0 1 {name=l49 lab=cs0,cs1,cs2,cs3}
C {lab_pin.sym} -130 -70 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -170 -100 0 0 {name=l51 lab=pdp}
C {lab_pin.sym} -130 -100 0 1 {name=l52 lab=vss}
T {W=0.5u: holds the line low in power-down} -10 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 100 0 0 {name=MPCB[3:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 70 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -130 130 0 1 {name=l58 lab=yc0,yc1,yc2,yc3}
C {lab_pin.sym} -170 100 0 0 {name=l59 lab=mc0,mc1,mc2,mc3}
C {lab_pin.sym} -130 100 0 1 {name=l60 lab=vdd}
T {W=2u: the line rises only with its address} -10 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 200 0 0 {name=MPCC[3:0] l=0.18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 170 0 1 {name=l61 lab=yc0,yc1,yc2,yc3}
C {lab_pin.sym} -130 230 0 1 {name=l62 lab=cs0,cs1,cs2,cs3}
C {lab_pin.sym} -170 200 0 0 {name=l63 lab=pdp}
C {lab_pin.sym} -130 200 0 1 {name=l64 lab=vdd}
T {W=2u L=0.18u: off in power-down} -10 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 450 0 0 {name=MNGB[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 420 0 1 {name=l69 lab=gs0,gs1,gs2,gs3}
C {lab_pin.sym} -130 480 0 1 {name=l70 lab=vss}
C {lab_pin.sym} -170 450 0 0 {name=l71 lab=mg0,mg1,mg2,mg3}
C {lab_pin.sym} -130 450 0 1 {name=l72 lab=vss}
T {W=1u: one group switch} -10 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 550 0 0 {name=MNGC[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 520 0 1 {name=l73 lab=gs0,gs1,gs2,gs3}
C {lab_pin.sym} -130 580 0 1 {name=l74 lab=vss}
C {lab_pin.sym} -170 550 0 0 {name=l75 lab=pdp}
C {lab_pin.sym} -130 550 0 1 {name=l76 lab=vss}
T {W=0.5u: as MNCC} -10 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 750 0 0 {name=MPGB[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 720 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -130 780 0 1 {name=l82 lab=yg0,yg1,yg2,yg3}
C {lab_pin.sym} -170 750 0 0 {name=l83 lab=mg0,mg1,mg2,mg3}
C {lab_pin.sym} -130 750 0 1 {name=l84 lab=vdd}
T {W=1u: as MPCB} -10 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 850 0 0 {name=MPGC[3:0] l=0.18u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 820 0 1 {name=l85 lab=yg0,yg1,yg2,yg3}
C {lab_pin.sym} -130 880 0 1 {name=l86 lab=gs0,gs1,gs2,gs3}
C {lab_pin.sym} -170 850 0 0 {name=l87 lab=pdp}
C {lab_pin.sym} -130 850 0 1 {name=l88 lab=vdd}
T {W=1u L=0.18u: as MPCC} -10 840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -150 1650 0 0 {name=XCB[3:0] VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -190 1650 0 0 {name=l113 lab=cs0,cs1,cs2,cs3}
C {lab_pin.sym} -110 1650 0 1 {name=l114 lab=csb0,csb1,csb2,csb3}
T {inv_1: PMOS gates of the column switches} -70 1680 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -150 1750 0 0 {name=XGB[3:0] VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -190 1750 0 0 {name=l115 lab=gs0,gs1,gs2,gs3}
C {lab_pin.sym} -110 1750 0 1 {name=l116 lab=gsb0,gsb1,gsb2,gsb3}
T {inv_1: PMOS gates of the group switches} -70 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -150 1850 0 0 {name=CCS[3:0] model=cparasitic C=7.2f spiceprefix=X}
C {lab_pin.sym} -150 1820 0 1 {name=l117 lab=cs0,cs1,cs2,cs3}
C {lab_pin.sym} -150 1880 0 1 {name=l118 lab=vss}
T {72 um Metal1 across the four groups} -130 1840 0 0 0.2 0.2 {}
T {DATA SWITCHES} 400 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MNC[15:0] l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l121 lab=bl0,bl1,bl2,bl3,bl4,bl5,bl6,bl7,bl8,bl9,bl10,bl11,bl12,bl13,bl14,bl15}
C {lab_pin.sym} 420 -270 0 1 {name=l122 lab=gn0,gn0,gn0,gn0,gn1,gn1,gn1,gn1,gn2,gn2,gn2,gn2,gn3,gn3,gn3,gn3}
C {lab_pin.sym} 380 -300 0 0 {name=l123 lab=cs0,cs1,cs2,cs3,cs0,cs1,cs2,cs3,cs0,cs1,cs2,cs3,cs0,cs1,cs2,cs3}
C {lab_pin.sym} 420 -300 0 1 {name=l124 lab=vss}
T {W=8u: 112 ohm at 0.1 V and 560 ohm at 0.4 V at ss_cold, under a tenth of the cell} 540 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPC[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l125 lab=bl0,bl1,bl2,bl3,bl4,bl5,bl6,bl7,bl8,bl9,bl10,bl11,bl12,bl13,bl14,bl15}
C {lab_pin.sym} 420 -170 0 1 {name=l126 lab=gn0,gn0,gn0,gn0,gn1,gn1,gn1,gn1,gn2,gn2,gn2,gn2,gn3,gn3,gn3,gn3}
C {lab_pin.sym} 380 -200 0 0 {name=l127 lab=csb0,csb1,csb2,csb3,csb0,csb1,csb2,csb3,csb0,csb1,csb2,csb3,csb0,csb1,csb2,csb3}
C {lab_pin.sym} 420 -200 0 1 {name=l128 lab=vdd}
T {W=1u: below its threshold at these levels, kept small} 540 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=MNG[3:0] l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l129 lab=gn0,gn1,gn2,gn3}
C {lab_pin.sym} 420 -20 0 1 {name=l130 lab=bd}
C {lab_pin.sym} 380 -50 0 0 {name=l131 lab=gs0,gs1,gs2,gs3}
C {lab_pin.sym} 420 -50 0 1 {name=l132 lab=vss}
T {W=8u: as MNC. ng=1 so that each side has the same diffusion as a dummy.} 540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 50 0 0 {name=MPG[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 20 0 1 {name=l133 lab=gn0,gn1,gn2,gn3}
C {lab_pin.sym} 420 80 0 1 {name=l134 lab=bd}
C {lab_pin.sym} 380 50 0 0 {name=l135 lab=gsb0,gsb1,gsb2,gsb3}
C {lab_pin.sym} 420 50 0 1 {name=l136 lab=vdd}
T {W=1u: as MPC} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 200 0 0 {name=CGN[3:0] model=cparasitic C=1.8f spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l137 lab=gn0,gn1,gn2,gn3}
C {lab_pin.sym} 400 230 0 1 {name=l138 lab=vss}
T {18 um Metal2 along the group} 420 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 300 0 0 {name=CBD model=cparasitic C=7.2f spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l139 lab=bd}
C {lab_pin.sym} 400 330 0 1 {name=l140 lab=vss}
T {72 um Metal2 from the four groups to the read channel} 420 290 0 0 0.2 0.2 {}
T {REFERENCE SWITCHES} 1000 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MNRC[2:0] l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l141 lab=rbl0,rbl1,rbl2}
C {lab_pin.sym} 1020 -270 0 1 {name=l142 lab=rm0,rm1,rm2}
C {lab_pin.sym} 980 -300 0 0 {name=l143 lab=npd}
C {lab_pin.sym} 1020 -300 0 1 {name=l144 lab=vss}
T {W=8u: as MNC, on except in power-down} 1140 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MPRC[2:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l145 lab=rbl0,rbl1,rbl2}
C {lab_pin.sym} 1020 -170 0 1 {name=l146 lab=rm0,rm1,rm2}
C {lab_pin.sym} 980 -200 0 0 {name=l147 lab=pdp}
C {lab_pin.sym} 1020 -200 0 1 {name=l148 lab=vdd}
T {W=1u: as MPC} 1140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MNRG[2:0] l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l149 lab=rm0,rm1,rm2}
C {lab_pin.sym} 1020 -70 0 1 {name=l150 lab=rb0,rb1,rb2}
C {lab_pin.sym} 980 -100 0 0 {name=l151 lab=npd}
C {lab_pin.sym} 1020 -100 0 1 {name=l152 lab=vss}
T {W=8u: as MNG} 1140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPRG[2:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l153 lab=rm0,rm1,rm2}
C {lab_pin.sym} 1020 30 0 1 {name=l154 lab=rb0,rb1,rb2}
C {lab_pin.sym} 980 0 0 0 {name=l155 lab=pdp}
C {lab_pin.sym} 1020 0 0 1 {name=l156 lab=vdd}
T {W=1u: as MPC} 1140 -10 0 0 0.2 0.2 {}
T {Three unselected switches load bd and three the group node. Three off dummy switches with both ends on each reference node give about the same diffusion and overlap.} 1000 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=MNDC[8:0] l=0.13u w=3.76u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l157 lab=rm0,rm0,rm0,rm1,rm1,rm1,rm2,rm2,rm2}
C {lab_pin.sym} 1020 180 0 1 {name=l158 lab=rm0,rm0,rm0,rm1,rm1,rm1,rm2,rm2,rm2}
C {lab_pin.sym} 980 150 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1020 150 0 1 {name=l160 lab=vss}
T {W=3.76u: 0.47 of MNC, both ends on the node} 1140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MPDC[8:0] l=0.13u w=0.47u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l161 lab=rm0,rm0,rm0,rm1,rm1,rm1,rm2,rm2,rm2}
C {lab_pin.sym} 1020 280 0 1 {name=l162 lab=rm0,rm0,rm0,rm1,rm1,rm1,rm2,rm2,rm2}
C {lab_pin.sym} 980 250 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1020 250 0 1 {name=l164 lab=vdd}
T {W=0.47u: 0.47 of MPC} 1140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 350 0 0 {name=MNDG[8:0] l=0.13u w=3.76u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 320 0 1 {name=l165 lab=rb0,rb0,rb0,rb1,rb1,rb1,rb2,rb2,rb2}
C {lab_pin.sym} 1020 380 0 1 {name=l166 lab=rb0,rb0,rb0,rb1,rb1,rb1,rb2,rb2,rb2}
C {lab_pin.sym} 980 350 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1020 350 0 1 {name=l168 lab=vss}
T {W=3.76u: 0.47 of MNG, as MNDC} 1140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 450 0 0 {name=MPDG[8:0] l=0.13u w=0.47u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 1 {name=l169 lab=rb0,rb0,rb0,rb1,rb1,rb1,rb2,rb2,rb2}
C {lab_pin.sym} 1020 480 0 1 {name=l170 lab=rb0,rb0,rb0,rb1,rb1,rb1,rb2,rb2,rb2}
C {lab_pin.sym} 980 450 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1020 450 0 1 {name=l172 lab=vdd}
T {W=0.47u: 0.47 of MPG} 1140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 550 0 0 {name=MNFC[2:0] l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 520 0 1 {name=l173 lab=rm0,rm1,rm2}
C {lab_pin.sym} 1020 580 0 1 {name=l174 lab=rm0,rm1,rm2}
C {lab_pin.sym} 980 550 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1020 550 0 1 {name=l176 lab=vss}
T {W=0.72u: off, adds the diffusion that the dummies lack} 1140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 650 0 0 {name=MNFG[2:0] l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 620 0 1 {name=l177 lab=rb0,rb1,rb2}
C {lab_pin.sym} 1020 680 0 1 {name=l178 lab=rb0,rb1,rb2}
C {lab_pin.sym} 980 650 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1020 650 0 1 {name=l180 lab=vss}
T {W=0.72u: as MNFC} 1140 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 750 0 0 {name=CRM[2:0] model=cparasitic C=1.8f spiceprefix=X}
C {lab_pin.sym} 1000 720 0 1 {name=l181 lab=rm0,rm1,rm2}
C {lab_pin.sym} 1000 780 0 1 {name=l182 lab=vss}
T {matches the group node} 1020 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 850 0 0 {name=CRB[2:0] model=cparasitic C=7.2f spiceprefix=X}
C {lab_pin.sym} 1000 820 0 1 {name=l183 lab=rb0,rb1,rb2}
C {lab_pin.sym} 1000 880 0 1 {name=l184 lab=vss}
T {routed beside bd to the same length} 1020 840 0 0 0.2 0.2 {}
T {POWER-DOWN PULL-DOWNS} 1600 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MNPD[13:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l185 lab=rbl0,rbl1,rbl2,bd,rb0,rb1,rb2,gn0,gn1,gn2,gn3,rm0,rm1,rm2}
C {lab_pin.sym} 1620 -270 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 1580 -300 0 0 {name=l187 lab=pdp}
C {lab_pin.sym} 1620 -300 0 1 {name=l188 lab=vss}
T {W=0.3u: discharges every node within a cycle, the same small diffusion on each. The data bitlines go down through their keepers.} 1740 -310 0 0 0.2 0.2 {}
T {BITLINE KEEPERS} 2400 -400 0 0 0.4 0.4 {}
T {Every data bitline but the selected one is tied to the keeper bus, which a follower on vclamp holds near V_L. A keeper changes only when the column address does.} 2400 -360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2500 -300 0 0 {name=XKN[15:0] VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2440 -320 0 0 {name=l189 lab=cs0,cs1,cs2,cs3,cs0,cs1,cs2,cs3,cs0,cs1,cs2,cs3,cs0,cs1,cs2,cs3}
C {lab_pin.sym} 2440 -280 0 0 {name=l190 lab=gs0,gs0,gs0,gs0,gs1,gs1,gs1,gs1,gs2,gs2,gs2,gs2,gs3,gs3,gs3,gs3}
C {lab_pin.sym} 2560 -300 0 1 {name=l191 lab=kn0,kn1,kn2,kn3,kn4,kn5,kn6,kn7,kn8,kn9,kn10,kn11,kn12,kn13,kn14,kn15}
T {nand2_1: low only for the selected column, high in power-down} 2600 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -150 0 0 {name=MNK[15:0] l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -180 0 1 {name=l192 lab=bl0,bl1,bl2,bl3,bl4,bl5,bl6,bl7,bl8,bl9,bl10,bl11,bl12,bl13,bl14,bl15}
C {lab_pin.sym} 2520 -120 0 1 {name=l193 lab=kbus}
C {lab_pin.sym} 2480 -150 0 0 {name=l194 lab=kn0,kn1,kn2,kn3,kn4,kn5,kn6,kn7,kn8,kn9,kn10,kn11,kn12,kn13,kn14,kn15}
C {lab_pin.sym} 2520 -150 0 1 {name=l195 lab=vss}
T {W=0.15u L=1u: about 15 uA from an empty bitline, so an unselected cell draws little while its wordline is up, and near 30 kOhm at V_L, which restores a bitline within the precharge. Minimum width keeps the drain small on bd's path.} 2600 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MNKF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 2520 30 0 1 {name=l197 lab=kbus}
C {lab_pin.sym} 2480 0 0 0 {name=l198 lab=vclamp}
C {lab_pin.sym} 2520 0 0 1 {name=l199 lab=vss}
T {W=2u: under the keeper current of a read the bus rests a little below V_L. At 1u it sagged to 0.31 V at ff_hot, and at 3u it sat 20 mV above bd.} 2600 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 100 0 0 {name=MNKB l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 70 0 1 {name=l200 lab=kbus}
C {lab_pin.sym} 2520 130 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 2480 100 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 2520 100 0 1 {name=l203 lab=vss}
T {W=0.15u L=3u: a bleed near 5 uA sets the follower current} 2600 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=MNKP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 170 0 1 {name=l204 lab=kbus}
C {lab_pin.sym} 2520 230 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 2480 200 0 0 {name=l206 lab=pdp}
C {lab_pin.sym} 2520 200 0 1 {name=l207 lab=vss}
T {W=0.5u: empties the bus and the bitlines in power-down} 2600 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 300 0 0 {name=MNKC l=5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 2520 330 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 2480 300 0 0 {name=l210 lab=kbus}
C {lab_pin.sym} 2520 300 0 1 {name=l211 lab=vss}
T {W=10u L=5u: about 0.5 pF, so the bitlines that the active cells draw on move the bus little} 2600 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 400 0 0 {name=CKB model=cparasitic C=9f spiceprefix=X}
C {lab_pin.sym} 2500 370 0 1 {name=l212 lab=kbus}
C {lab_pin.sym} 2500 430 0 1 {name=l213 lab=vss}
T {90 um Metal1 along the sixteen keepers} 2520 390 0 0 0.2 0.2 {}
