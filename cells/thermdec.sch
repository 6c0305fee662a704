v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=t0}
C {ipin.sym} -600 -540 0 0 {name=p4 lab=t1}
C {ipin.sym} -600 -520 0 0 {name=p5 lab=t2}
C {ipin.sym} -600 -500 0 0 {name=p6 lab=r0}
C {ipin.sym} -600 -480 0 0 {name=p7 lab=r1}
C {ipin.sym} -600 -460 0 0 {name=p8 lab=r2}
C {ipin.sym} -600 -440 0 0 {name=p9 lab=rdyi}
C {opin.sym} -600 -420 0 0 {name=p10 lab=d0}
C {opin.sym} -600 -400 0 0 {name=p11 lab=d1}
C {opin.sym} -600 -380 0 0 {name=p12 lab=rdy}
C {opin.sym} -600 -360 0 0 {name=p13 lab=done}
T {DATA} -300 -520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -200 -440 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -240 -440 0 0 {name=l14 lab=t1}
C {lab_pin.sym} -160 -440 0 1 {name=l15 lab=d1}
T {buf_2: 20 fF and wire, straight from the t1 latch} -100 -450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -340 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -240 -340 0 0 {name=l16 lab=t1}
C {lab_pin.sym} -160 -340 0 1 {name=l17 lab=t1b}
T {inv_1: t1 sees two gates} -100 -350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21o_2.sym} -180 -220 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -260 -260 0 0 {name=l18 lab=t0}
C {lab_pin.sym} -260 -220 0 0 {name=l19 lab=t1b}
C {lab_pin.sym} -260 -180 0 0 {name=l20 lab=t2}
C {lab_pin.sym} -100 -220 0 1 {name=l21 lab=d0}
T {a21o_2: d0 = t2 | t0 & !t1 into 20 fF and wire} -80 -230 0 0 0.2 0.2 {}
T {HANDSHAKE} -300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 420 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 390 0 1 {name=l22 lab=doneb}
C {lab_pin.sym} 720 450 0 1 {name=l23 lab=n1}
C {lab_pin.sym} 680 420 0 0 {name=l24 lab=r0}
C {lab_pin.sym} 720 420 0 1 {name=l25 lab=vss}
T {W=2u: r0 nearest the output, three in series} 790 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=M2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l28 lab=n1}
C {lab_pin.sym} 720 530 0 1 {name=l29 lab=n2}
C {lab_pin.sym} 680 500 0 0 {name=l30 lab=r1}
C {lab_pin.sym} 720 500 0 1 {name=l31 lab=vss}
T {W=2u: matches M1} 790 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 580 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 550 0 1 {name=l32 lab=n2}
C {lab_pin.sym} 720 610 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 680 580 0 0 {name=l34 lab=r2}
C {lab_pin.sym} 720 580 0 1 {name=l35 lab=vss}
T {W=2u: matches M1} 790 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 420 0 0 {name=M4 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 420 450 0 1 {name=l37 lab=doneb}
C {lab_pin.sym} 380 420 0 0 {name=l38 lab=r0}
C {lab_pin.sym} 420 420 0 1 {name=l39 lab=vdd}
T {W=0.84u: as in nand3_1} 490 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=M5 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 420 530 0 1 {name=l41 lab=doneb}
C {lab_pin.sym} 380 500 0 0 {name=l42 lab=r1}
C {lab_pin.sym} 420 500 0 1 {name=l43 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 580 0 0 {name=M6 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 550 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 420 610 0 1 {name=l45 lab=doneb}
C {lab_pin.sym} 380 580 0 0 {name=l46 lab=r2}
C {lab_pin.sym} 420 580 0 1 {name=l47 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 680 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 680 0 0 {name=l48 lab=doneb}
C {lab_pin.sym} 740 680 0 1 {name=l49 lab=done}
T {inv_1: done, one gate at the sequencer} 800 670 0 0 0.2 0.2 {}
T {The and3_1 took 0.19 ns at ss_cold, mostly in its 0.64 um NMOS stack, so the NAND is drawn here with 2 um devices} 600 300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -200 140 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -240 140 0 0 {name=l26 lab=rdyi}
C {lab_pin.sym} -160 140 0 1 {name=l27 lab=rdy}
T {buf_2: rdy into 20 fF} -100 130 0 0 0.2 0.2 {}
