fogquad wake bench: release from power-down late in a cycle, eight reads, then power-down with the clock stopped

.include $ROOT/build/seq/fogquad_seq.spice
.include $ROOT/build/spice/array.spice
.include $ROOT/spice/readchan.spice
.include $ROOT/spice/fogquad.spice
.include $ROOT/build/bench/wake_stimulus.spice
.include $ROOT/benches/harness.spice

.csparam vdd_value = {vdd}

.save v(clk) v(d0) v(d1) v(rdy) v(pd) v(ibias) i(vib) i(vwl) i(vld) i(vbias) i(vcmp) i(vlog)
.save v(xdut.vclamp) v(xdut.vpb) v(xdut.kick)
.save v(xdut.sae) v(xdut.bd) v(xdut.rb0) v(xdut.rb1) v(xdut.rb2)

.control
set num_threads=1

* The decisions carry tens of millivolts, so SPICE's default tolerance serves
* here and halves the run time against the sign-off setting of 1e-4.
option reltol=1e-3

* RELEASE, READS AND POWER-DOWN
* A print step of 5 ns lets the power-down stretch take longer steps, which
* saves 8 % of the iterations and moves the power-down current by 0.4 %.
tran 5n $&t_stop

* POWER-DOWN CURRENT
* The current still falls long after the stop (at tt it averages 70 nA from
* 60 to 110 ns after the stop and 47 nA from 610 to 710 ns), so the window
* keeps its place from 60 ns after the stop to the end of the run.
let pd_from = stop_ns*1n + 60n
let pd_to = t_stop
let i_total = i(vwl) + i(vld) + i(vbias) + i(vcmp) + i(vlog)
meas tran i_pd_supply avg i_total from=$&pd_from to=$&pd_to
meas tran i_pd_pin avg i(vib) from=$&pd_from to=$&pd_to
meas tran i_pd_wl avg i(vwl) from=$&pd_from to=$&pd_to
meas tran i_pd_ld avg i(vld) from=$&pd_from to=$&pd_to
meas tran i_pd_bias avg i(vbias) from=$&pd_from to=$&pd_to
meas tran i_pd_cmp avg i(vcmp) from=$&pd_from to=$&pd_to
meas tran i_pd_log avg i(vlog) from=$&pd_from to=$&pd_to

* BIAS WHILE READING
let active = assert_ns*1n - 1n
meas tran v_ibias find v(ibias) at=$&active
meas tran vclamp find v(xdut.vclamp) at=$&active
meas tran vpb find v(xdut.vpb) at=$&active

echo "vdd = $&vdd_value" > wake_values.txt
echo "release_ns = $&release_ns" >> wake_values.txt
echo "i_pd_supply = $&i_pd_supply" >> wake_values.txt
echo "i_pd_pin = $&i_pd_pin" >> wake_values.txt
echo "i_pd_wl = $&i_pd_wl" >> wake_values.txt
echo "i_pd_ld = $&i_pd_ld" >> wake_values.txt
echo "i_pd_bias = $&i_pd_bias" >> wake_values.txt
echo "i_pd_cmp = $&i_pd_cmp" >> wake_values.txt
echo "i_pd_log = $&i_pd_log" >> wake_values.txt
echo "v_ibias = $&v_ibias" >> wake_values.txt
echo "vclamp = $&vclamp" >> wake_values.txt
echo "vpb = $&vpb" >> wake_values.txt

set wr_singlescale
set wr_vecnames
unlet ibias vib#branch vwl#branch vld#branch vbias#branch vcmp#branch vlog#branch i_total
wrdata wake_wave.txt all

* CPU TIME
rusage time
.endc
.end
