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
* each clock edge and rises on done, sae rises at the 48 % falling edge.
vpre pre_source 0 dc {vdd} pwl(0n {vdd} 0.2n {vdd} 0.3n 0 6n 0 6.1n {vdd} 10.2n {vdd} 10.3n 0 16n 0
+ 16.1n {vdd} 20.2n {vdd} 20.3n 0 26n 0 26.1n {vdd} 30.2n {vdd} 30.3n 0
+ 36n 0 36.1n {vdd} 40.2n {vdd} 40.3n 0 46n 0 46.1n {vdd})
rpre pre_source pre 200
vsae sae_source 0 dc 0 pwl(0n 0 4.8n 0 4.9n {vdd} 9.95n {vdd} 10.05n 0 14.8n 0 14.9n {vdd}
+ 19.95n {vdd} 20.05n 0 24.8n 0 24.9n {vdd} 29.95n {vdd} 30.05n 0
+ 34.8n 0 34.9n {vdd} 39.95n {vdd} 40.05n 0 44.8n 0 44.9n {vdd}
+ 49.95n {vdd} 50.05n 0)
rsae sae_source sae 200
vwlin wlin_source 0 dc 0 pwl(0n 0 0.4n 0 0.5n {vdd} 6n {vdd} 6.1n 0 10.4n 0 10.5n {vdd} 16n {vdd}
+ 16.1n 0 20.4n 0 20.5n {vdd} 26n {vdd} 26.1n 0 30.4n 0 30.5n {vdd}
+ 36n {vdd} 36.1n 0 40.4n 0 40.5n {vdd} 46n {vdd} 46.1n 0)
rwlin wlin_source wlin 200
vpd pd_source 0 0
rpd pd_source pd 200
vkick kick_source 0 0
rkick kick_source kick 200
vrdy rdyi_source 0 0
rrdy rdyi_source rdyi 200
vca0 ca0_source 0 dc 0 pwl(0n 0 9n 0 9.1n {vdd} 19n {vdd} 19.1n 0 29n 0 29.1n {vdd} 39n {vdd}
+ 39.1n 0)
rca0 ca0_source ca0 200
vca1 ca1_source 0 dc 0 pwl(0n 0 9n 0 9.1n {vdd} 19n {vdd} 19.1n {vdd} 29n {vdd} 29.1n 0 39n 0
+ 39.1n 0)
rca1 ca1_source ca1 200
rca2 ca2 0 200
rca3 ca3 0 200

* WORDLINE DRIVERS
xwl0 wl0_0 wlin vddwl 0 sg13g2_buf_8
xwlr wlr0 wlin vddwl 0 sg13g2_buf_8
xcwl0 wl0_0 0 cparasitic c=2.16f
xcwlr wlr0 0 cparasitic c=1.62f

* COLUMN SLICE
* Row 0 of group 0 holds cell0 to cell3 on bl0 to bl3 and the three references.
* Rows 1 to 15 and the other twelve bitlines hold unselected cells, each drawn
* as one off device of the common drain width, since only their junctions count.
.param cell_width = 2.525u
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
xcolmux vddmux 0 pre pd ca0 ca1 ca2 ca3
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 rbl0 rbl1 rbl2
+ bd rb0 rb1 rb2 colmux
xbias vddbias 0 ibias pd kick vclamp vpb bias
xread vddld vddcmp 0 bd rb0 rb1 rb2 vpb vclamp pre sae pd rdyi d0 d1 rdy done readchan

* PROBES
* One port a node, so a single operating point gives all four impedances.
* z0 stays 1000 times under rshunt, whose shunt on the port's own node pulls
* each impedance 0.1 % low, and as a 1 GOhm load it moves a level by 3 uV.
vportbd bd 0 dc 0 portnum 1 z0=1e9
vport0 rb0 0 dc 0 portnum 2 z0=1e9
vport1 rb1 0 dc 0 portnum 3 z0=1e9
vport2 rb2 0 dc 0 portnum 4 z0=1e9

.save v(bd) v(rb0) v(rb1) v(rb2) v(bl0) v(bl1) v(bl2) v(bl3)
.save v(bl4) v(rbl0) v(rbl1) v(rbl2) v(ibias) v(vclamp) v(vpb) v(xbias.vl)
.save v(xbias.vt) v(xbias.vr) i(vld) i(vbias)

.control
set num_threads=1

* SPICE's default tolerance with trapezoidal integration keeps every level
* and gap within 0.35 mV of a run at reltol 1e-4 with a 0.1 ns step, in a
* fifth fewer steps than gear, which was 0.9 mV off at the same tolerance.
option reltol=1e-3 method=trap

* Source stepping alone (noopiter gminsteps=0) reached each operating point
* in a sixth of the iterations of gmin stepping, but failed in 2 of the 30
* sf_hot samples, so the default order stays.
tran 0.5n 50n

* NODES AT THE SENSE INSTANTS
echo "* levels bench, one line a value" > levels_values.txt
meas tran bd_code3 find v(bd) at=14.8n
echo "bd_code3 = $&bd_code3" >> levels_values.txt
meas tran rb0_code3 find v(rb0) at=14.8n
echo "rb0_code3 = $&rb0_code3" >> levels_values.txt
meas tran rb1_code3 find v(rb1) at=14.8n
echo "rb1_code3 = $&rb1_code3" >> levels_values.txt
meas tran rb2_code3 find v(rb2) at=14.8n
echo "rb2_code3 = $&rb2_code3" >> levels_values.txt
meas tran bd_code2 find v(bd) at=24.8n
echo "bd_code2 = $&bd_code2" >> levels_values.txt
meas tran rb0_code2 find v(rb0) at=24.8n
echo "rb0_code2 = $&rb0_code2" >> levels_values.txt
meas tran rb1_code2 find v(rb1) at=24.8n
echo "rb1_code2 = $&rb1_code2" >> levels_values.txt
meas tran rb2_code2 find v(rb2) at=24.8n
echo "rb2_code2 = $&rb2_code2" >> levels_values.txt
meas tran bd_code1 find v(bd) at=34.8n
echo "bd_code1 = $&bd_code1" >> levels_values.txt
meas tran rb0_code1 find v(rb0) at=34.8n
echo "rb0_code1 = $&rb0_code1" >> levels_values.txt
meas tran rb1_code1 find v(rb1) at=34.8n
echo "rb1_code1 = $&rb1_code1" >> levels_values.txt
meas tran rb2_code1 find v(rb2) at=34.8n
echo "rb2_code1 = $&rb2_code1" >> levels_values.txt
meas tran bd_code0 find v(bd) at=44.8n
echo "bd_code0 = $&bd_code0" >> levels_values.txt
meas tran rb0_code0 find v(rb0) at=44.8n
echo "rb0_code0 = $&rb0_code0" >> levels_values.txt
meas tran rb1_code0 find v(rb1) at=44.8n
echo "rb1_code0 = $&rb1_code0" >> levels_values.txt
meas tran rb2_code0 find v(rb2) at=44.8n
echo "rb2_code0 = $&rb2_code0" >> levels_values.txt

* BIAS AT THE LAST SENSE INSTANT
meas tran vclamp find v(vclamp) at=44.8n
echo "vclamp = $&vclamp" >> levels_values.txt
meas tran vpb find v(vpb) at=44.8n
echo "vpb = $&vpb" >> levels_values.txt
meas tran vl find v(xbias.vl) at=44.8n
echo "vl = $&vl" >> levels_values.txt
meas tran vt find v(xbias.vt) at=44.8n
echo "vt = $&vt" >> levels_values.txt
meas tran replica find v(xbias.vr) at=44.8n
echo "replica = $&replica" >> levels_values.txt
meas tran ibias_pin find v(ibias) at=44.8n
echo "ibias_pin = $&ibias_pin" >> levels_values.txt

* HIGHEST BITLINE AND NODE
meas tran max_bl0 max v(bl0) from=0 to=50n
echo "max_bl0 = $&max_bl0" >> levels_values.txt
meas tran max_bl1 max v(bl1) from=0 to=50n
echo "max_bl1 = $&max_bl1" >> levels_values.txt
meas tran max_bl2 max v(bl2) from=0 to=50n
echo "max_bl2 = $&max_bl2" >> levels_values.txt
meas tran max_bl3 max v(bl3) from=0 to=50n
echo "max_bl3 = $&max_bl3" >> levels_values.txt
meas tran max_bl4 max v(bl4) from=0 to=50n
echo "max_bl4 = $&max_bl4" >> levels_values.txt
meas tran max_rbl0 max v(rbl0) from=0 to=50n
echo "max_rbl0 = $&max_rbl0" >> levels_values.txt
meas tran max_rbl1 max v(rbl1) from=0 to=50n
echo "max_rbl1 = $&max_rbl1" >> levels_values.txt
meas tran max_rbl2 max v(rbl2) from=0 to=50n
echo "max_rbl2 = $&max_rbl2" >> levels_values.txt
meas tran max_bd max v(bd) from=0 to=50n
echo "max_bd = $&max_bd" >> levels_values.txt
meas tran max_rb0 max v(rb0) from=0 to=50n
echo "max_rb0 = $&max_rb0" >> levels_values.txt
meas tran max_rb1 max v(rb1) from=0 to=50n
echo "max_rb1 = $&max_rb1" >> levels_values.txt
meas tran max_rb2 max v(rb2) from=0 to=50n
echo "max_rb2 = $&max_rb2" >> levels_values.txt

* SUPPLY CURRENTS
meas tran i_bias avg i(vbias) from=10n to=50n
meas tran i_loads avg i(vld) from=12n to=14.8n
echo "i_bias = $&i_bias" >> levels_values.txt
echo "i_loads = $&i_loads" >> levels_values.txt

* SMALL-SIGNAL IMPEDANCE AT EACH SETTLED LEVEL
* Loads on, both wordlines up, the column of each code selected in turn
alter vpre dc = 0
alter vwlin dc = $&vdd_value
alter vsae dc = 0

* The .save list above would drop the Z matrix of sp, which is written only
* when every vector is saved
save all

alter vca0 dc = 0
alter vca1 dc = 0
sp dec 20 100k 10g
let z_code0 = mag(Z_1_1)
meas ac r_code0 find z_code0 at=100k
let corner_code0 = r_code0/sqrt(2)
meas ac f3_code0 when z_code0=corner_code0
echo "r_code0 = $&r_code0" >> levels_values.txt
echo "f3_code0 = $&f3_code0" >> levels_values.txt

alter vca0 dc = $&vdd_value
alter vca1 dc = 0
sp dec 20 100k 10g
let z_code1 = mag(Z_1_1)
meas ac r_code1 find z_code1 at=100k
let corner_code1 = r_code1/sqrt(2)
meas ac f3_code1 when z_code1=corner_code1
echo "r_code1 = $&r_code1" >> levels_values.txt
echo "f3_code1 = $&f3_code1" >> levels_values.txt

alter vca0 dc = 0
alter vca1 dc = $&vdd_value
sp dec 20 100k 10g
let z_code2 = mag(Z_1_1)
meas ac r_code2 find z_code2 at=100k
let corner_code2 = r_code2/sqrt(2)
meas ac f3_code2 when z_code2=corner_code2
echo "r_code2 = $&r_code2" >> levels_values.txt
echo "f3_code2 = $&f3_code2" >> levels_values.txt

alter vca0 dc = $&vdd_value
alter vca1 dc = $&vdd_value
sp dec 20 100k 10g
let z_code3 = mag(Z_1_1)
meas ac r_code3 find z_code3 at=100k
let corner_code3 = r_code3/sqrt(2)
meas ac f3_code3 when z_code3=corner_code3
echo "r_code3 = $&r_code3" >> levels_values.txt
echo "f3_code3 = $&f3_code3" >> levels_values.txt

* REFERENCE NODES
* From the operating point of code 3, open-circuit impedance of ports 2 to 4
let z_rb0 = mag(Z_2_2)
meas ac r_rb0 find z_rb0 at=100k
let corner_rb0 = r_rb0/sqrt(2)
meas ac f3_rb0 when z_rb0=corner_rb0
echo "r_rb0 = $&r_rb0" >> levels_values.txt
echo "f3_rb0 = $&f3_rb0" >> levels_values.txt
let z_rb1 = mag(Z_3_3)
meas ac r_rb1 find z_rb1 at=100k
let corner_rb1 = r_rb1/sqrt(2)
meas ac f3_rb1 when z_rb1=corner_rb1
echo "r_rb1 = $&r_rb1" >> levels_values.txt
echo "f3_rb1 = $&f3_rb1" >> levels_values.txt
let z_rb2 = mag(Z_4_4)
meas ac r_rb2 find z_rb2 at=100k
let corner_rb2 = r_rb2/sqrt(2)
meas ac f3_rb2 when z_rb2=corner_rb2
echo "r_rb2 = $&r_rb2" >> levels_values.txt
echo "f3_rb2 = $&f3_rb2" >> levels_values.txt

* CPU TIME
rusage time
.endc
.end
