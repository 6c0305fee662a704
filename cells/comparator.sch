v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -540 0 0 {name=p4 lab=inn}
C {ipin.sym} -600 -520 0 0 {name=p5 lab=pre}
C {ipin.sym} -600 -500 0 0 {name=p6 lab=sae}
C {ipin.sym} -600 -480 0 0 {name=p7 lab=pd}
C {opin.sym} -600 -460 0 0 {name=p8 lab=t}
C {opin.sym} -600 -440 0 0 {name=p9 lab=rsv}
T {CONTROL BUFFERS} -300 -640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -560 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -240 -560 0 0 {name=l10 lab=pd}
C {lab_pin.sym} -160 -560 0 1 {name=l11 lab=pdb}
T {inv_1: one gate on pd} -100 -570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -480 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -240 -480 0 0 {name=l12 lab=pre}
C {lab_pin.sym} -160 -480 0 1 {name=l13 lab=preb}
T {inv_1: one gate on pre} -100 -490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -200 -400 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -240 -400 0 0 {name=l14 lab=preb}
C {lab_pin.sym} -160 -400 0 1 {name=l15 lab=tsw}
T {inv_2: drives the 4 um tail switch} -100 -410 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -200 -320 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -240 -320 0 0 {name=l16 lab=sae}
C {lab_pin.sym} -160 -320 0 1 {name=l17 lab=saeb}
T {inv_2: two gates on sae, drives latch tail and resets} -100 -330 0 0 0.2 0.2 {}
T {TAIL BIAS} -300 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -120 0 0 {name=M1 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -150 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} -180 -90 0 1 {name=l19 lab=bg}
C {lab_pin.sym} -220 -120 0 0 {name=l20 lab=bg}
C {lab_pin.sym} -180 -120 0 1 {name=l21 lab=vdd}
T {W/L=1/0.25: an eighth of the tail, so the reference branch costs 1.3 uA} -110 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l22 lab=bg}
C {lab_pin.sym} -180 30 0 1 {name=l23 lab=br}
C {lab_pin.sym} -220 0 0 0 {name=l24 lab=pdb}
C {lab_pin.sym} -180 0 0 1 {name=l25 lab=vss}
T {W=1u: switch, small drop at 1.3 uA} -110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -180 120 0 0 {name=R1 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=11 m=1}
C {lab_pin.sym} -180 90 0 1 {name=l26 lab=br}
C {lab_pin.sym} -180 150 0 1 {name=l27 lab=vss}
T {rppd 0.5u x 12 x 80u, 500 kOhm: 1.3 uA at tt from vdd less one Vsg} -90 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 240 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 210 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} -180 270 0 1 {name=l29 lab=bg}
C {lab_pin.sym} -220 240 0 0 {name=l30 lab=pdb}
C {lab_pin.sym} -180 240 0 1 {name=l31 lab=vdd}
T {W=0.5u: holds the tail off in power-down} -110 230 0 0 0.2 0.2 {}
T {PREAMPLIFIER} 400 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -560 0 0 {name=M4 l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -590 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 520 -530 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 480 -560 0 0 {name=l34 lab=bg}
C {lab_pin.sym} 520 -560 0 1 {name=l35 lab=vdd}
T {W/L=8/0.25: 8x M1, 10.7 uA at tt, 0.1 V headroom at ss_cold} 590 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -440 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -470 0 1 {name=l36 lab=tail}
C {lab_pin.sym} 520 -410 0 1 {name=l37 lab=cs}
C {lab_pin.sym} 480 -440 0 0 {name=l38 lab=tsw}
C {lab_pin.sym} 520 -440 0 1 {name=l39 lab=vdd}
T {W=4u: switch, drop about 10 mV} 590 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -320 0 0 {name=M6 l=0.25u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -350 0 1 {name=l40 lab=cs}
C {lab_pin.sym} 520 -290 0 1 {name=l41 lab=om}
C {lab_pin.sym} 480 -320 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 520 -320 0 1 {name=l43 lab=cs}
T {W/L=16/0.25: 4 um2 for 1.6 mV, weak inversion, own well on cs} 590 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=M7 l=0.25u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l44 lab=cs}
C {lab_pin.sym} 520 -170 0 1 {name=l45 lab=op}
C {lab_pin.sym} 480 -200 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 520 -200 0 1 {name=l47 lab=cs}
T {W/L=16/0.25: matches M6} 590 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 -60 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 520 -90 0 1 {name=l48 lab=om}
C {lab_pin.sym} 520 -30 0 1 {name=l49 lab=vss}
T {rppd 0.5u x 4 x 20u, 42 kOhm: output low enough for 0.13 V inputs at ff_hot} 610 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 60 0 0 {name=R3 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 520 30 0 1 {name=l50 lab=op}
C {lab_pin.sym} 520 90 0 1 {name=l51 lab=vss}
T {rppd 0.5u x 4 x 20u: matches R2} 610 50 0 0 0.2 0.2 {}
T {STRONGARM LATCH} 1200 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -560 0 0 {name=M8 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -590 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1320 -530 0 1 {name=l202 lab=la}
C {lab_pin.sym} 1280 -560 0 0 {name=l203 lab=saeb}
C {lab_pin.sym} 1320 -560 0 1 {name=l204 lab=vdd}
T {W=8u: first-stage tail, wide so that la, ps and pr rise sooner. 12 um with an inv_4 was faster but cost 9 uW at tt} 1390 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -440 0 0 {name=M9 l=0.2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -470 0 1 {name=l205 lab=la}
C {lab_pin.sym} 1320 -410 0 1 {name=l206 lab=ps}
C {lab_pin.sym} 1280 -440 0 0 {name=l207 lab=om}
C {lab_pin.sym} 1320 -440 0 1 {name=l208 lab=vdd}
T {W/L=8/0.2: its offset is divided by the preamp gain, and half the width halves the charge of ps, pr and la} 1390 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -320 0 0 {name=M10 l=0.2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -350 0 1 {name=l209 lab=la}
C {lab_pin.sym} 1320 -290 0 1 {name=l210 lab=pr}
C {lab_pin.sym} 1280 -320 0 0 {name=l211 lab=op}
C {lab_pin.sym} 1320 -320 0 1 {name=l212 lab=vdd}
T {W/L=8/0.2: matches M9} 1390 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l213 lab=ps}
C {lab_pin.sym} 1320 -170 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 1280 -200 0 0 {name=l215 lab=saeb}
C {lab_pin.sym} 1320 -200 0 1 {name=l216 lab=vss}
T {W=0.3u: reset within the low phase} 1390 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -80 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -110 0 1 {name=l217 lab=pr}
C {lab_pin.sym} 1320 -50 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 1280 -80 0 0 {name=l219 lab=saeb}
C {lab_pin.sym} 1320 -80 0 1 {name=l220 lab=vss}
T {W=0.3u: reset within the low phase} 1390 -90 0 0 0.2 0.2 {}
T {REGENERATION} 1200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 140 0 0 {name=M20 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 110 0 1 {name=l221 lab=nr}
C {lab_pin.sym} 1320 170 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 1280 140 0 0 {name=l223 lab=ps}
C {lab_pin.sym} 1320 140 0 1 {name=l224 lab=vss}
T {W=4u: ps rising pulls outr down, so the faster side of the first stage wins. Sized for about 15 fF of wiring on each output} 1390 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=M19 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l225 lab=ns}
C {lab_pin.sym} 1320 290 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 1280 260 0 0 {name=l227 lab=pr}
C {lab_pin.sym} 1320 260 0 1 {name=l228 lab=vss}
T {W=4u: matches M20} 1390 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 380 0 0 {name=M13 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 350 0 1 {name=l229 lab=outs}
C {lab_pin.sym} 1320 410 0 1 {name=l230 lab=ns}
C {lab_pin.sym} 1280 380 0 0 {name=l231 lab=outr}
C {lab_pin.sym} 1320 380 0 1 {name=l232 lab=vss}
T {W=3u: cross pair, its offset is divided by the first-stage gain} 1390 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=M14 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l233 lab=outr}
C {lab_pin.sym} 1320 530 0 1 {name=l234 lab=nr}
C {lab_pin.sym} 1280 500 0 0 {name=l235 lab=outs}
C {lab_pin.sym} 1320 500 0 1 {name=l236 lab=vss}
T {W=3u: matches M13} 1390 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 620 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 590 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 1320 650 0 1 {name=l238 lab=outs}
C {lab_pin.sym} 1280 620 0 0 {name=l239 lab=outr}
C {lab_pin.sym} 1320 620 0 1 {name=l240 lab=vdd}
T {W=1.5u: lifts the losing side back quickly, which ends the regeneration} 1390 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 740 0 0 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 710 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 1320 770 0 1 {name=l242 lab=outr}
C {lab_pin.sym} 1280 740 0 0 {name=l243 lab=outs}
C {lab_pin.sym} 1320 740 0 1 {name=l244 lab=vdd}
T {W=1.5u: matches M11} 1390 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 860 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 830 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 1320 890 0 1 {name=l246 lab=outs}
C {lab_pin.sym} 1280 860 0 0 {name=l247 lab=sae}
C {lab_pin.sym} 1320 860 0 1 {name=l248 lab=vdd}
T {W=0.3u: precharges outs high while sae is low} 1390 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 980 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 950 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 1320 1010 0 1 {name=l250 lab=outr}
C {lab_pin.sym} 1280 980 0 0 {name=l251 lab=sae}
C {lab_pin.sym} 1320 980 0 1 {name=l252 lab=vdd}
T {W=0.3u: matches M17} 1390 970 0 0 0.2 0.2 {}
T {SR LATCH AND RESOLVED FLAG} 2100 -640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2200 -380 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2140 -400 0 0 {name=l253 lab=tb}
C {lab_pin.sym} 2140 -360 0 0 {name=l254 lab=outr}
C {lab_pin.sym} 2260 -380 0 1 {name=l255 lab=t}
T {nand2_1: t into the decoder gates, tb on the input next to the output for a fast fall. Its inputs match those of x8, so outs and outr carry equal loads} 2300 -390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 2200 -260 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2140 -300 0 0 {name=l256 lab=outs}
C {lab_pin.sym} 2140 -260 0 0 {name=l257 lab=pdb}
C {lab_pin.sym} 2140 -220 0 0 {name=l258 lab=t}
C {lab_pin.sym} 2260 -260 0 1 {name=l259 lab=tb}
T {nand3_1: pd clears t. pdb and t take the inputs whose vias go down, so outs keeps its via up} 2300 -270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2200 -140 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2140 -160 0 0 {name=l260 lab=outs}
C {lab_pin.sym} 2140 -120 0 0 {name=l261 lab=outr}
C {lab_pin.sym} 2260 -140 0 1 {name=l262 lab=rsv}
T {nand2_1: rsv into the done gate} 2300 -150 0 0 0.2 0.2 {}
T {PREAMP OUTPUT LOAD} 400 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 520 0 0 {name=C1 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 490 0 1 {name=l118 lab=om}
C {lab_pin.sym} 520 550 0 1 {name=l119 lab=vss}
T {20 fF: holds om against the kick of the latch tail, which halved the preamp gain seen by the latch} 610 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 640 0 0 {name=C2 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 610 0 1 {name=l120 lab=op}
C {lab_pin.sym} 520 670 0 1 {name=l121 lab=vss}
T {20 fF: matches C1} 610 630 0 0 0.2 0.2 {}
