fogquad loop bench: loop gain of the bias servo with vpb loaded by every load gate

.csparam vdd_value = {vdd}

* SUPPLIES
vdd vdd 0 {vdd}

* BIAS CURRENT
* The system's PMOS mirror from its own supply
vsys vsys 0 {vdd}
iref bias_gate 0 10u
xmref bias_gate bias_gate vsys vsys sg13_lv_pmos w=4u l=2u ng=1 m=1
xmout ibias bias_gate vsys vsys sg13_lv_pmos w=4u l=2u ng=1 m=1

* CONTROL
* Loads on, as during a read, with the dummy wordline up; 200 Ohm stands for
* the driving gate. pre is stepped later to switch the loads off and on.
vpre pre_source 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rpre pre_source pre 200
vwld wld_source 0 {vdd}
rwld wld_source wld 200
vpd pd_source 0 0
rpd pd_source pd 200
vkick kick_source 0 0
rkick kick_source kick 200

* BIAS AND LOADS
* Each column load holds one cell at its level, so the load gates sit in
* their read state; the replica inside the bias is the fifth gate on vpb.
* rdy sits on the supply, as after the wake count.
xbias vdd 0 ibias pd kick vdd vclamp vpb bias
xload0 vdd 0 node0 vpb vclamp pre wld colload
xload1 vdd 0 node1 vpb vclamp pre wld colload
xload2 vdd 0 node2 vpb vclamp pre wld colload
xload3 vdd 0 node3 vpb vclamp pre wld colload
xcell0 node0 vdd 0 cell0
xcell1 node1 vdd 0 cell1
xcell2 node2 vdd 0 cell2
xcell3 node3 vdd 0 cell3
* vpb runs 120 um from the bias along the four loads
xwirevpb vpb 0 cparasitic c=12f

* LOOP INJECTION
* The servo target vt enters the loop from outside it, so a small current into
* vt gives the closed-loop transfer G = vr/vt, and the loop gain is G/(1 - G).
iinject 0 xbias.vt dc 0 ac 1u

.control
set num_threads=1
echo "* loop bench operating point" > loop_values.txt

* LOADS ON
op
let vpb_v = v(vpb)
let vt_v = v(xbias.vt)
let vr_v = v(xbias.vr)
echo "vpb = $&vpb_v" >> loop_values.txt
echo "vt = $&vt_v" >> loop_values.txt
echo "replica = $&vr_v" >> loop_values.txt

ac dec 40 1k 10g
let closed = v(xbias.vr)/v(xbias.vt)
let loop = closed/(1 - closed)
let gain_db = db(loop)
let phase_deg = 180/pi*ph(loop)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt gain_db phase_deg

* LOADS OFF
alter vpre dc = $&vdd_value
op
let vpb_off = v(vpb)
echo "vpb_off = $&vpb_off" >> loop_values.txt
ac dec 40 1k 10g
let closed = v(xbias.vr)/v(xbias.vt)
let loop = closed/(1 - closed)
let gain_db = db(loop)
let phase_deg = 180/pi*ph(loop)
wrdata loop_gain_off.txt gain_db phase_deg

* LOAD STEP
* The operating point has the loads on (pre at its dc value of 0). pre then
* holds them off for 100 ns and they switch on again, as after a long
* precharge. vpb has settled once it stays within 2 mV of its value at the
* end of the run. A failed meas keeps the old value, so the crossing starts
* at -1 and the script takes it only when vpb has left the band at all.
alter vpre dc = 0
tran 0.5n 600n
meas tran vpb_end find v(vpb) at=600n
let deviation = abs(v(vpb) - vpb_end)
meas tran deviation_max max deviation from=100n to=600n
let settled_at = -1
meas tran settled_at when deviation=2m cross=last
echo "step_ns = 100" >> loop_values.txt
echo "deviation_max = $&deviation_max" >> loop_values.txt
echo "settled_at = $&settled_at" >> loop_values.txt

* CPU TIME
rusage time
.endc
.end
