fogquad levels bench: each cell against the three references at the sense instant

.include $ROOT/spice/readchan.spice

.csparam vdd_value = {vdd}

* SUPPLIES
* Each domain has its own ammeter
vdd vdd 0 {vdd}
vld vdd vddld 0
vbias vdd vddbias 0
vcmp vdd vddcmp 0
vmux vdd vddmux 0
vwl vdd vddwl 0

* BIAS CURRENT
* The system's PMOS mirror from its own supply
vsys vsys 0 {vdd}
iref bias_gate 0 10u
xmref bias_gate bias_gate vsys vsys sg13_lv_pmos w=4u l=2u ng=1 m=1
xmout ibias bias_gate vsys vsys sg13_lv_pmos w=4u l=2u ng=1 m=1

* CONTROL
* 200 Ohm stands for the output of the driving gate. pre falls 0.2 ns after
* each clock edge and rises at 6 ns, where done comes at the latest, and sae
* rises at the 48 % falling edge. The wordline input rises 0.7 ns after the
* edge, so the local wordline crosses half way near the 0.8 ns allotted.
vpre pre_source 0 dc {vdd} pwl(0n {vdd} 0.2n {vdd} 0.3n 0 6n 0 6.1n {vdd} 10.2n {vdd} 10.3n 0 16n 0 16.1n {vdd}
+ 20.2n {vdd} 20.3n 0 26n 0 26.1n {vdd} 30.2n {vdd} 30.3n 0 36n 0 36.1n {vdd}
+ 40.2n {vdd} 40.3n 0 46n 0 46.1n {vdd} 50.2n {vdd} 50.3n 0 56n 0 56.1n {vdd}
+ 60.2n {vdd} 60.3n 0 66n 0 66.1n {vdd} 70.2n {vdd} 70.3n 0 76n 0 76.1n {vdd}
+ 80.2n {vdd} 80.3n 0 86n 0 86.1n {vdd})
rpre pre_source pre 200
vsae sae_source 0 dc 0 pwl(0n 0 4.8n 0 4.9n {vdd} 9.95n {vdd} 10.05n 0 14.8n 0 14.9n {vdd} 19.95n {vdd}
+ 20.05n 0 24.8n 0 24.9n {vdd} 29.95n {vdd} 30.05n 0 34.8n 0 34.9n {vdd}
+ 39.95n {vdd} 40.05n 0 44.8n 0 44.9n {vdd} 49.95n {vdd} 50.05n 0 54.8n 0
+ 54.9n {vdd} 59.95n {vdd} 60.05n 0 64.8n 0 64.9n {vdd} 69.95n {vdd} 70.05n 0
+ 74.8n 0 74.9n {vdd} 79.95n {vdd} 80.05n 0 84.8n 0 84.9n {vdd} 89.95n {vdd}
+ 90.05n 0)
rsae sae_source sae 200
vwlin wlin_source 0 dc 0 pwl(0n 0 0.7n 0 0.8n {vdd} 6n {vdd} 6.1n 0 10.7n 0 10.8n {vdd} 16n {vdd} 16.1n 0
+ 20.7n 0 20.8n {vdd} 26n {vdd} 26.1n 0 30.7n 0 30.8n {vdd} 36n {vdd} 36.1n 0
+ 40.7n 0 40.8n {vdd} 46n {vdd} 46.1n 0 50.7n 0 50.8n {vdd} 56n {vdd} 56.1n 0
+ 60.7n 0 60.8n {vdd} 66n {vdd} 66.1n 0 70.7n 0 70.8n {vdd} 76n {vdd} 76.1n 0
+ 80.7n 0 80.8n {vdd} 86n {vdd} 86.1n 0)
rwlin wlin_source wlin 200
vpd pd_source 0 0
rpd pd_source pd 200
vkick kick_source 0 0
rkick kick_source kick 200
vrdy rdyi_source 0 0
rrdy rdyi_source rdyi 200

* LATCH STEPS
* Breakpoints every 0.1 ns for 0.7 ns after each sae edge. Trapezoidal steps
* of tens of ps through the extracted latches' regeneration sometimes end in
* a Newton iterate that the kit's OSDI models turn to NaN, and ngspice
* restarts a rejected step from that iterate, so the run stops with
* 'timestep too small'. The breakpoints restart the step there at first order.
vlatch0 latch0 0 pulse(0 1 4.8n 0.1n 0.1n 0.1n 10n)
vlatch1 latch1 0 pulse(0 1 5.2n 0.1n 0.1n 0.1n 10n)

* COLUMN ADDRESS
* Code k sits on bitline k. The address changes in precharge, 1 ns before the edge.
vca0 ca0_source 0 dc 0 pwl(0n 0 9n 0 9.1n {vdd} 19n {vdd} 19.1n 0 29n 0 29.1n {vdd} 39n {vdd} 39.1n 0 59n 0
+ 59.1n {vdd} 69n {vdd} 69.1n 0 79n 0 79.1n {vdd})
rca0 ca0_source ca0 200
vca1 ca1_source 0 dc 0 pwl(0n 0 9n 0 9.1n {vdd} 29n {vdd} 29.1n 0 69n 0 69.1n {vdd})
rca1 ca1_source ca1 200
rca2 ca2 0 200
rca3 ca3 0 200

* WORDLINE DRIVERS
* The dummy wordline wld copies the reference row: the same driver, wire and
* three reference gates, with their drains on vss, and the four load gates.
xwl0 wl0_0 wlin vddwl 0 sg13g2_buf_8
xwlr wlr0 wlin vddwl 0 sg13g2_buf_8
xwld wld wlin vddwl 0 sg13g2_buf_8
xcwl0 wl0_0 0 cparasitic c=2.16f
xcwlr wlr0 0 cparasitic c=1.62f
xcwld wld 0 cparasitic c=1.62f
xwldr0 0 wld 0 ref01
xwldr1 0 wld 0 ref12
xwldr2 0 wld 0 ref23

* COLUMN SLICE
* Row 0 of group 0 holds cell0 to cell3 on bl0 to bl3 and the three references.
* Rows 1 to 15 and the other twelve bitlines hold unselected cells, each drawn
* as one off device of the widest cell, since only their junctions count.
.param cell_width = 2.55u
.subckt datacol0 bl wl vss
x0 bl wl vss cell0
xoff bl vss vss vss sg13_lv_nmos w={cell_width} l=2u ng=1 m=15
xwire bl vss cparasitic c=4.8f
.ends
.subckt datacol1 bl wl vss
x0 bl wl vss cell1
xoff bl vss vss vss sg13_lv_nmos w={cell_width} l=2u ng=1 m=15
xwire bl vss cparasitic c=4.8f
.ends
.subckt datacol2 bl wl vss
x0 bl wl vss cell2
xoff bl vss vss vss sg13_lv_nmos w={cell_width} l=2u ng=1 m=15
xwire bl vss cparasitic c=4.8f
.ends
.subckt datacol3 bl wl vss
x0 bl wl vss cell3
xoff bl vss vss vss sg13_lv_nmos w={cell_width} l=2u ng=1 m=15
xwire bl vss cparasitic c=4.8f
.ends
* An unselected bitline only loads the precharge, so its sixteen off cells are one device
.subckt idlecol bl vss
xoff bl vss vss vss sg13_lv_nmos w={cell_width} l=2u ng=1 m=16
xwire bl vss cparasitic c=4.8f
.ends
.subckt refcol0 bl wl vss
x0 bl wl vss ref01
xoff bl vss vss vss sg13_lv_nmos w={cell_width} l=2u ng=1 m=15
xwire bl vss cparasitic c=4.8f
.ends
.subckt refcol1 bl wl vss
x0 bl wl vss ref12
xoff bl vss vss vss sg13_lv_nmos w={cell_width} l=2u ng=1 m=15
xwire bl vss cparasitic c=4.8f
.ends
.subckt refcol2 bl wl vss
x0 bl wl vss ref23
xoff bl vss vss vss sg13_lv_nmos w={cell_width} l=2u ng=1 m=15
xwire bl vss cparasitic c=4.8f
.ends
xcol0 bl0 wl0_0 0 datacol0
xcol1 bl1 wl0_0 0 datacol1
xcol2 bl2 wl0_0 0 datacol2
xcol3 bl3 wl0_0 0 datacol3
xcol4 bl4 0 idlecol
xcol5 bl5 0 idlecol
xcol6 bl6 0 idlecol
xcol7 bl7 0 idlecol
xcol8 bl8 0 idlecol
xcol9 bl9 0 idlecol
xcol10 bl10 0 idlecol
xcol11 bl11 0 idlecol
xcol12 bl12 0 idlecol
xcol13 bl13 0 idlecol
xcol14 bl14 0 idlecol
xcol15 bl15 0 idlecol
xref0 rbl0 wlr0 0 refcol0
xref1 rbl1 wlr0 0 refcol1
xref2 rbl2 wlr0 0 refcol2

* READ PATH
xcolmux vddmux 0 pd vclamp ca0 ca1 ca2 ca3
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 rbl0 rbl1 rbl2
+ bd rb0 rb1 rb2 colmux
* rdy of the bias sits on its supply, as after the wake count
xbias vddbias 0 ibias pd kick vddbias vclamp vpb bias
xread vddld vddcmp 0 bd rb0 rb1 rb2 vpb vclamp pre wld sae pd rdyi d0 d1 rdy done readchan

* PROBES
* One port a node, so a single operating point gives all four impedances.
* z0 stays 1000 times under rshunt, whose shunt on the port's own node pulls
* each impedance 0.1 % low, and as a 1 GOhm load it moves a level by 3 uV.
vportbd bd 0 dc 0 portnum 1 z0=1e9
vport0 rb0 0 dc 0 portnum 2 z0=1e9
vport1 rb1 0 dc 0 portnum 3 z0=1e9
vport2 rb2 0 dc 0 portnum 4 z0=1e9

* PERIODIC STATE OF THE LOADS
* Between reads the source and drain of each load PMOS share their charge near
* 0.91 vdd. The operating point would leave them at their leakage level, and
* the first read would then step vpb by 40 to 75 mV, which the servo takes
* over 150 ns to remove, so the run starts from the periodic values.
.ic v(xread.xloadbd.s1)={0.91*vdd} v(xread.xloadbd.ld)={0.91*vdd}
.ic v(xread.xload0.s1)={0.91*vdd} v(xread.xload0.ld)={0.91*vdd}
.ic v(xread.xload1.s1)={0.91*vdd} v(xread.xload1.ld)={0.91*vdd}
.ic v(xread.xload2.s1)={0.91*vdd} v(xread.xload2.ld)={0.91*vdd}

.save v(bd) v(rb0) v(rb1) v(rb2) v(bl0) v(bl1) v(bl2) v(bl3)
.save v(bl4) v(rbl0) v(rbl1) v(rbl2) v(ibias) v(vclamp) v(vpb) v(xbias.vl)
.save v(xbias.vt) v(xbias.vr) i(vld) i(vbias)

.control
set num_threads=1

* SPICE's default tolerance with trapezoidal integration keeps every level
* and gap within 0.35 mV of a run at reltol 1e-4 with a 0.1 ns step, in a
* fifth fewer steps than gear, which was 0.9 mV off at the same tolerance.
option reltol=1e-3 method=trap

tran 0.5n 90n

echo "* levels bench, one line a value" > levels_values.txt
echo "vdd = $&vdd_value" >> levels_values.txt

* NODES AT THE SENSE INSTANTS
* Reads 1 to 8 give codes 3, 2, 1, 0 and then 0, 1, 2, 3, after a code 0 read
* that brings the precharge to its periodic state
meas tran bd_code3_a find v(bd) at=14.8n
echo "bd_code3_a = $&bd_code3_a" >> levels_values.txt
meas tran rb0_code3_a find v(rb0) at=14.8n
echo "rb0_code3_a = $&rb0_code3_a" >> levels_values.txt
meas tran rb1_code3_a find v(rb1) at=14.8n
echo "rb1_code3_a = $&rb1_code3_a" >> levels_values.txt
meas tran rb2_code3_a find v(rb2) at=14.8n
echo "rb2_code3_a = $&rb2_code3_a" >> levels_values.txt
meas tran bd_code2_a find v(bd) at=24.8n
echo "bd_code2_a = $&bd_code2_a" >> levels_values.txt
meas tran rb0_code2_a find v(rb0) at=24.8n
echo "rb0_code2_a = $&rb0_code2_a" >> levels_values.txt
meas tran rb1_code2_a find v(rb1) at=24.8n
echo "rb1_code2_a = $&rb1_code2_a" >> levels_values.txt
meas tran rb2_code2_a find v(rb2) at=24.8n
echo "rb2_code2_a = $&rb2_code2_a" >> levels_values.txt
meas tran bd_code1_a find v(bd) at=34.8n
echo "bd_code1_a = $&bd_code1_a" >> levels_values.txt
meas tran rb0_code1_a find v(rb0) at=34.8n
echo "rb0_code1_a = $&rb0_code1_a" >> levels_values.txt
meas tran rb1_code1_a find v(rb1) at=34.8n
echo "rb1_code1_a = $&rb1_code1_a" >> levels_values.txt
meas tran rb2_code1_a find v(rb2) at=34.8n
echo "rb2_code1_a = $&rb2_code1_a" >> levels_values.txt
meas tran bd_code0_a find v(bd) at=44.8n
echo "bd_code0_a = $&bd_code0_a" >> levels_values.txt
meas tran rb0_code0_a find v(rb0) at=44.8n
echo "rb0_code0_a = $&rb0_code0_a" >> levels_values.txt
meas tran rb1_code0_a find v(rb1) at=44.8n
echo "rb1_code0_a = $&rb1_code0_a" >> levels_values.txt
meas tran rb2_code0_a find v(rb2) at=44.8n
echo "rb2_code0_a = $&rb2_code0_a" >> levels_values.txt
meas tran bd_code0_b find v(bd) at=54.8n
echo "bd_code0_b = $&bd_code0_b" >> levels_values.txt
meas tran rb0_code0_b find v(rb0) at=54.8n
echo "rb0_code0_b = $&rb0_code0_b" >> levels_values.txt
meas tran rb1_code0_b find v(rb1) at=54.8n
echo "rb1_code0_b = $&rb1_code0_b" >> levels_values.txt
meas tran rb2_code0_b find v(rb2) at=54.8n
echo "rb2_code0_b = $&rb2_code0_b" >> levels_values.txt
meas tran bd_code1_b find v(bd) at=64.8n
echo "bd_code1_b = $&bd_code1_b" >> levels_values.txt
meas tran rb0_code1_b find v(rb0) at=64.8n
echo "rb0_code1_b = $&rb0_code1_b" >> levels_values.txt
meas tran rb1_code1_b find v(rb1) at=64.8n
echo "rb1_code1_b = $&rb1_code1_b" >> levels_values.txt
meas tran rb2_code1_b find v(rb2) at=64.8n
echo "rb2_code1_b = $&rb2_code1_b" >> levels_values.txt
meas tran bd_code2_b find v(bd) at=74.8n
echo "bd_code2_b = $&bd_code2_b" >> levels_values.txt
meas tran rb0_code2_b find v(rb0) at=74.8n
echo "rb0_code2_b = $&rb0_code2_b" >> levels_values.txt
meas tran rb1_code2_b find v(rb1) at=74.8n
echo "rb1_code2_b = $&rb1_code2_b" >> levels_values.txt
meas tran rb2_code2_b find v(rb2) at=74.8n
echo "rb2_code2_b = $&rb2_code2_b" >> levels_values.txt
meas tran bd_code3_b find v(bd) at=84.8n
echo "bd_code3_b = $&bd_code3_b" >> levels_values.txt
meas tran rb0_code3_b find v(rb0) at=84.8n
echo "rb0_code3_b = $&rb0_code3_b" >> levels_values.txt
meas tran rb1_code3_b find v(rb1) at=84.8n
echo "rb1_code3_b = $&rb1_code3_b" >> levels_values.txt
meas tran rb2_code3_b find v(rb2) at=84.8n
echo "rb2_code3_b = $&rb2_code3_b" >> levels_values.txt

* NODES AT THE END OF EACH PRECHARGE
meas tran start_bd_1 find v(bd) at=9.95n
echo "start_bd_1 = $&start_bd_1" >> levels_values.txt
meas tran start_rb0_1 find v(rb0) at=9.95n
echo "start_rb0_1 = $&start_rb0_1" >> levels_values.txt
meas tran start_rb1_1 find v(rb1) at=9.95n
echo "start_rb1_1 = $&start_rb1_1" >> levels_values.txt
meas tran start_rb2_1 find v(rb2) at=9.95n
echo "start_rb2_1 = $&start_rb2_1" >> levels_values.txt
meas tran start_bd_2 find v(bd) at=19.95n
echo "start_bd_2 = $&start_bd_2" >> levels_values.txt
meas tran start_rb0_2 find v(rb0) at=19.95n
echo "start_rb0_2 = $&start_rb0_2" >> levels_values.txt
meas tran start_rb1_2 find v(rb1) at=19.95n
echo "start_rb1_2 = $&start_rb1_2" >> levels_values.txt
meas tran start_rb2_2 find v(rb2) at=19.95n
echo "start_rb2_2 = $&start_rb2_2" >> levels_values.txt
meas tran start_bd_3 find v(bd) at=29.95n
echo "start_bd_3 = $&start_bd_3" >> levels_values.txt
meas tran start_rb0_3 find v(rb0) at=29.95n
echo "start_rb0_3 = $&start_rb0_3" >> levels_values.txt
meas tran start_rb1_3 find v(rb1) at=29.95n
echo "start_rb1_3 = $&start_rb1_3" >> levels_values.txt
meas tran start_rb2_3 find v(rb2) at=29.95n
echo "start_rb2_3 = $&start_rb2_3" >> levels_values.txt
meas tran start_bd_4 find v(bd) at=39.95n
echo "start_bd_4 = $&start_bd_4" >> levels_values.txt
meas tran start_rb0_4 find v(rb0) at=39.95n
echo "start_rb0_4 = $&start_rb0_4" >> levels_values.txt
meas tran start_rb1_4 find v(rb1) at=39.95n
echo "start_rb1_4 = $&start_rb1_4" >> levels_values.txt
meas tran start_rb2_4 find v(rb2) at=39.95n
echo "start_rb2_4 = $&start_rb2_4" >> levels_values.txt
meas tran start_bd_5 find v(bd) at=49.95n
echo "start_bd_5 = $&start_bd_5" >> levels_values.txt
meas tran start_rb0_5 find v(rb0) at=49.95n
echo "start_rb0_5 = $&start_rb0_5" >> levels_values.txt
meas tran start_rb1_5 find v(rb1) at=49.95n
echo "start_rb1_5 = $&start_rb1_5" >> levels_values.txt
meas tran start_rb2_5 find v(rb2) at=49.95n
echo "start_rb2_5 = $&start_rb2_5" >> levels_values.txt
meas tran start_bd_6 find v(bd) at=59.95n
echo "start_bd_6 = $&start_bd_6" >> levels_values.txt
meas tran start_rb0_6 find v(rb0) at=59.95n
echo "start_rb0_6 = $&start_rb0_6" >> levels_values.txt
meas tran start_rb1_6 find v(rb1) at=59.95n
echo "start_rb1_6 = $&start_rb1_6" >> levels_values.txt
meas tran start_rb2_6 find v(rb2) at=59.95n
echo "start_rb2_6 = $&start_rb2_6" >> levels_values.txt
meas tran start_bd_7 find v(bd) at=69.95n
echo "start_bd_7 = $&start_bd_7" >> levels_values.txt
meas tran start_rb0_7 find v(rb0) at=69.95n
echo "start_rb0_7 = $&start_rb0_7" >> levels_values.txt
meas tran start_rb1_7 find v(rb1) at=69.95n
echo "start_rb1_7 = $&start_rb1_7" >> levels_values.txt
meas tran start_rb2_7 find v(rb2) at=69.95n
echo "start_rb2_7 = $&start_rb2_7" >> levels_values.txt
meas tran start_bd_8 find v(bd) at=79.95n
echo "start_bd_8 = $&start_bd_8" >> levels_values.txt
meas tran start_rb0_8 find v(rb0) at=79.95n
echo "start_rb0_8 = $&start_rb0_8" >> levels_values.txt
meas tran start_rb1_8 find v(rb1) at=79.95n
echo "start_rb1_8 = $&start_rb1_8" >> levels_values.txt
meas tran start_rb2_8 find v(rb2) at=79.95n
echo "start_rb2_8 = $&start_rb2_8" >> levels_values.txt

* BIAS AT THE LAST SENSE INSTANT
meas tran vclamp find v(vclamp) at=84.8n
echo "vclamp = $&vclamp" >> levels_values.txt
meas tran vpb find v(vpb) at=84.8n
echo "vpb = $&vpb" >> levels_values.txt
meas tran vl find v(xbias.vl) at=84.8n
echo "vl = $&vl" >> levels_values.txt
meas tran vt find v(xbias.vt) at=84.8n
echo "vt = $&vt" >> levels_values.txt
meas tran replica find v(xbias.vr) at=84.8n
echo "replica = $&replica" >> levels_values.txt
meas tran ibias_pin find v(ibias) at=84.8n
echo "ibias_pin = $&ibias_pin" >> levels_values.txt

* HIGHEST BITLINE AND NODE
* From the first measured read, since the warm-up starts from the operating point
meas tran max_bl0 max v(bl0) from=10n to=90n
echo "max_bl0 = $&max_bl0" >> levels_values.txt
meas tran max_bl1 max v(bl1) from=10n to=90n
echo "max_bl1 = $&max_bl1" >> levels_values.txt
meas tran max_bl2 max v(bl2) from=10n to=90n
echo "max_bl2 = $&max_bl2" >> levels_values.txt
meas tran max_bl3 max v(bl3) from=10n to=90n
echo "max_bl3 = $&max_bl3" >> levels_values.txt
meas tran max_bl4 max v(bl4) from=10n to=90n
echo "max_bl4 = $&max_bl4" >> levels_values.txt
meas tran max_rbl0 max v(rbl0) from=10n to=90n
echo "max_rbl0 = $&max_rbl0" >> levels_values.txt
meas tran max_rbl1 max v(rbl1) from=10n to=90n
echo "max_rbl1 = $&max_rbl1" >> levels_values.txt
meas tran max_rbl2 max v(rbl2) from=10n to=90n
echo "max_rbl2 = $&max_rbl2" >> levels_values.txt
meas tran max_bd max v(bd) from=10n to=90n
echo "max_bd = $&max_bd" >> levels_values.txt
meas tran max_rb0 max v(rb0) from=10n to=90n
echo "max_rb0 = $&max_rb0" >> levels_values.txt
meas tran max_rb1 max v(rb1) from=10n to=90n
echo "max_rb1 = $&max_rb1" >> levels_values.txt
meas tran max_rb2 max v(rb2) from=10n to=90n
echo "max_rb2 = $&max_rb2" >> levels_values.txt

* SUPPLY CURRENTS
* Loads while the last code 3 settles, the precharge after it, and the
* column supply and bias over the eight cycles of the measured reads
meas tran i_loads avg i(vld) from=82n to=84.8n
echo "i_loads = $&i_loads" >> levels_values.txt
meas tran i_precharge avg i(vld) from=87n to=90n
echo "i_precharge = $&i_precharge" >> levels_values.txt
meas tran i_column avg i(vld) from=10n to=90n
echo "i_column = $&i_column" >> levels_values.txt
meas tran i_bias avg i(vbias) from=10n to=90n
echo "i_bias = $&i_bias" >> levels_values.txt

* SMALL-SIGNAL ADMITTANCE AT EACH SETTLED LEVEL
* Loads on, both wordlines up and code 3 selected, the slowest data node. At
* 10 MHz every node is well under its corner (wRC below 0.3), so the real
* part gives the incremental resistance and the imaginary part the node's
* capacitance, and one frequency point replaces a sweep. Each sp costs an
* operating point of 1.8 CPU seconds, so the lower codes, whose nodes are
* faster, are left out.
alter vpre dc = 0
alter vwlin dc = $&vdd_value
alter vsae dc = 0

* The .save list above would drop the Z matrix of sp, which is written only
* when every vector is saved
save all

alter vca0 dc = $&vdd_value
alter vca1 dc = $&vdd_value
sp lin 1 10meg 10meg
let y_code3 = 1/Z_1_1
let r_code3 = 1/real(y_code3)
let cnode_code3 = imag(y_code3)/(2*pi*10e6)
echo "r_code3 = $&r_code3" >> levels_values.txt
echo "cnode_code3 = $&cnode_code3" >> levels_values.txt

* REFERENCE NODES
* From the operating point of code 3, open-circuit admittance of ports 2 to 4
let y_rb0 = 1/Z_2_2
let r_rb0 = 1/real(y_rb0)
let cnode_rb0 = imag(y_rb0)/(2*pi*10e6)
echo "r_rb0 = $&r_rb0" >> levels_values.txt
echo "cnode_rb0 = $&cnode_rb0" >> levels_values.txt
let y_rb1 = 1/Z_3_3
let r_rb1 = 1/real(y_rb1)
let cnode_rb1 = imag(y_rb1)/(2*pi*10e6)
echo "r_rb1 = $&r_rb1" >> levels_values.txt
echo "cnode_rb1 = $&cnode_rb1" >> levels_values.txt
let y_rb2 = 1/Z_4_4
let r_rb2 = 1/real(y_rb2)
let cnode_rb2 = imag(y_rb2)/(2*pi*10e6)
echo "r_rb2 = $&r_rb2" >> levels_values.txt
echo "cnode_rb2 = $&cnode_rb2" >> levels_values.txt

* CAPACITANCE BY CONTRIBUTOR
* Each device's own capacitance at the node (intrinsic, overlap and junction)
* in the code 3 operating point that the last sp left. The mux, the preamp
* inputs, the clamp and the wires are what the node's total from sp leaves
* over. The clamp is drawn, and the extraction renames its devices.
let c_bd_cell = 1e15*(@n.xcol3.x0.xm1.nsg13_lv_nmos[cdd]+@n.xcol3.x0.xm1.nsg13_lv_nmos[cgdol]+@n.xcol3.x0.xm1.nsg13_lv_nmos[cjd])
echo "c_bd_cell = $&c_bd_cell" >> levels_values.txt
let c_bd_bitline = 1e15*(@n.xcol3.xoff.nsg13_lv_nmos[cdd]+@n.xcol3.xoff.nsg13_lv_nmos[cgdol]+@n.xcol3.xoff.nsg13_lv_nmos[cjd])
echo "c_bd_bitline = $&c_bd_bitline" >> levels_values.txt
let c_bd_precharge = 1e15*(@n.xread.xfollow.xm2.nsg13_lv_nmos[css]+@n.xread.xfollow.xm2.nsg13_lv_nmos[cgsol]+@n.xread.xfollow.xm2.nsg13_lv_nmos[cjs] + @n.xread.xfollow.xm3.nsg13_lv_nmos[cdd]+@n.xread.xfollow.xm3.nsg13_lv_nmos[cgdol]+@n.xread.xfollow.xm3.nsg13_lv_nmos[cjd] + @n.xread.xequal.xm1.nsg13_lv_nmos[cdd]+@n.xread.xequal.xm1.nsg13_lv_nmos[cgdol]+@n.xread.xequal.xm1.nsg13_lv_nmos[cjd] + @n.xread.xequal.xm2.nsg13_lv_nmos[cdd]+@n.xread.xequal.xm2.nsg13_lv_nmos[cgdol]+@n.xread.xequal.xm2.nsg13_lv_nmos[cjd] + @n.xread.xequal.xm3.nsg13_lv_nmos[cdd]+@n.xread.xequal.xm3.nsg13_lv_nmos[cgdol]+@n.xread.xequal.xm3.nsg13_lv_nmos[cjd])
echo "c_bd_precharge = $&c_bd_precharge" >> levels_values.txt
let c_rb0_cell = 1e15*(@n.xref0.x0.xm1.nsg13_lv_nmos[cdd]+@n.xref0.x0.xm1.nsg13_lv_nmos[cgdol]+@n.xref0.x0.xm1.nsg13_lv_nmos[cjd] + @n.xref0.x0.xm2.nsg13_lv_nmos[cdd]+@n.xref0.x0.xm2.nsg13_lv_nmos[cgdol]+@n.xref0.x0.xm2.nsg13_lv_nmos[cjd])
echo "c_rb0_cell = $&c_rb0_cell" >> levels_values.txt
let c_rb0_bitline = 1e15*(@n.xref0.xoff.nsg13_lv_nmos[cdd]+@n.xref0.xoff.nsg13_lv_nmos[cgdol]+@n.xref0.xoff.nsg13_lv_nmos[cjd])
echo "c_rb0_bitline = $&c_rb0_bitline" >> levels_values.txt
let c_rb0_precharge = 1e15*(@n.xread.xequal.xm1.nsg13_lv_nmos[css]+@n.xread.xequal.xm1.nsg13_lv_nmos[cgsol]+@n.xread.xequal.xm1.nsg13_lv_nmos[cjs] + @n.xread.xequal.xm4.nsg13_lv_nmos[cdd]+@n.xread.xequal.xm4.nsg13_lv_nmos[cgdol]+@n.xread.xequal.xm4.nsg13_lv_nmos[cjd]+@n.xread.xequal.xm4.nsg13_lv_nmos[css]+@n.xread.xequal.xm4.nsg13_lv_nmos[cgsol]+@n.xread.xequal.xm4.nsg13_lv_nmos[cjs])
echo "c_rb0_precharge = $&c_rb0_precharge" >> levels_values.txt
let c_rb1_cell = 1e15*(@n.xref1.x0.xm1.nsg13_lv_nmos[cdd]+@n.xref1.x0.xm1.nsg13_lv_nmos[cgdol]+@n.xref1.x0.xm1.nsg13_lv_nmos[cjd] + @n.xref1.x0.xm2.nsg13_lv_nmos[cdd]+@n.xref1.x0.xm2.nsg13_lv_nmos[cgdol]+@n.xref1.x0.xm2.nsg13_lv_nmos[cjd])
echo "c_rb1_cell = $&c_rb1_cell" >> levels_values.txt
let c_rb1_bitline = 1e15*(@n.xref1.xoff.nsg13_lv_nmos[cdd]+@n.xref1.xoff.nsg13_lv_nmos[cgdol]+@n.xref1.xoff.nsg13_lv_nmos[cjd])
echo "c_rb1_bitline = $&c_rb1_bitline" >> levels_values.txt
let c_rb1_precharge = 1e15*(@n.xread.xequal.xm2.nsg13_lv_nmos[css]+@n.xread.xequal.xm2.nsg13_lv_nmos[cgsol]+@n.xread.xequal.xm2.nsg13_lv_nmos[cjs] + @n.xread.xequal.xm5.nsg13_lv_nmos[cdd]+@n.xread.xequal.xm5.nsg13_lv_nmos[cgdol]+@n.xread.xequal.xm5.nsg13_lv_nmos[cjd]+@n.xread.xequal.xm5.nsg13_lv_nmos[css]+@n.xread.xequal.xm5.nsg13_lv_nmos[cgsol]+@n.xread.xequal.xm5.nsg13_lv_nmos[cjs])
echo "c_rb1_precharge = $&c_rb1_precharge" >> levels_values.txt
let c_rb2_cell = 1e15*(@n.xref2.x0.xm1.nsg13_lv_nmos[cdd]+@n.xref2.x0.xm1.nsg13_lv_nmos[cgdol]+@n.xref2.x0.xm1.nsg13_lv_nmos[cjd] + @n.xref2.x0.xm2.nsg13_lv_nmos[cdd]+@n.xref2.x0.xm2.nsg13_lv_nmos[cgdol]+@n.xref2.x0.xm2.nsg13_lv_nmos[cjd])
echo "c_rb2_cell = $&c_rb2_cell" >> levels_values.txt
let c_rb2_bitline = 1e15*(@n.xref2.xoff.nsg13_lv_nmos[cdd]+@n.xref2.xoff.nsg13_lv_nmos[cgdol]+@n.xref2.xoff.nsg13_lv_nmos[cjd])
echo "c_rb2_bitline = $&c_rb2_bitline" >> levels_values.txt
let c_rb2_precharge = 1e15*(@n.xread.xequal.xm3.nsg13_lv_nmos[css]+@n.xread.xequal.xm3.nsg13_lv_nmos[cgsol]+@n.xread.xequal.xm3.nsg13_lv_nmos[cjs] + @n.xread.xequal.xm6.nsg13_lv_nmos[cdd]+@n.xread.xequal.xm6.nsg13_lv_nmos[cgdol]+@n.xread.xequal.xm6.nsg13_lv_nmos[cjd]+@n.xread.xequal.xm6.nsg13_lv_nmos[css]+@n.xread.xequal.xm6.nsg13_lv_nmos[cgsol]+@n.xread.xequal.xm6.nsg13_lv_nmos[cjs])
echo "c_rb2_precharge = $&c_rb2_precharge" >> levels_values.txt

* CPU TIME
rusage time
.endc
.end
