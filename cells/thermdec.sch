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
C {sg13g2_stdcells/sg13g2_and3_1.sym} -200 20 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -260 -20 0 0 {name=l22 lab=r0}
C {lab_pin.sym} -260 20 0 0 {name=l23 lab=r1}
C {lab_pin.sym} -260 60 0 0 {name=l24 lab=r2}
C {lab_pin.sym} -140 20 0 1 {name=l25 lab=done}
T {and3_1: done, one gate at the sequencer} -100 10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -200 140 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -240 140 0 0 {name=l26 lab=rdyi}
C {lab_pin.sym} -160 140 0 1 {name=l27 lab=rdy}
T {buf_2: rdy into 20 fF} -100 130 0 0 0.2 0.2 {}
