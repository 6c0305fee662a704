.csparam vdd_value = {vdd}

.save v(clk) v(d0) v(d1) v(rdy) v(ibias) i(vib) i(vwl) i(vld) i(vbias) i(vcmp) i(vlog)
.save v(xdut.done) v(xdut.pre) v(xdut.sae) v(xdut.wlen)
.save v(xdut.bd) v(xdut.rb0) v(xdut.rb1) v(xdut.rb2)
.save v(xdut.xreadchan.t0) v(xdut.xreadchan.t1) v(xdut.xreadchan.t2)
.save v(xdut.xreadchan.xloadbd.ld) v(xdut.xreadchan.xload0.ld) v(xdut.xreadchan.xload1.ld) v(xdut.xreadchan.xload2.ld)
.save v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7) v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15) v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2)

.control
set num_threads=1

* The decisions carry tens of millivolts, so SPICE's default tolerance serves
* here and halves the run time against the sign-off setting of 1e-4.
* Gmin stepping never converges on the bias in power-down and costs about a
* minute before source stepping finds the operating point, so it is skipped.
* trtol stays at its default, because a larger one stopped whole reads with
* 'timestep too small' just after the address changes.
option reltol=1e-3 gminsteps=0
tran 2n $&t_stop

* POWER WHILE READING
meas tran i_wl avg i(vwl) from=$&t_first to=$&t_main
meas tran i_ld avg i(vld) from=$&t_first to=$&t_main
meas tran i_bias avg i(vbias) from=$&t_first to=$&t_main
meas tran i_cmp avg i(vcmp) from=$&t_first to=$&t_main
meas tran i_log avg i(vlog) from=$&t_first to=$&t_main
let p_ibias = v(ibias)*i(vib)
meas tran p_pin avg p_ibias from=$&t_first to=$&t_main
meas tran v_ibias avg v(ibias) from=$&t_first to=$&t_main

* HIGHEST NODE VOLTAGES
meas tran bl_max_bl0 max v(xdut.bl0) from=$&t_first to=$&t_stop
meas tran bl_max_bl1 max v(xdut.bl1) from=$&t_first to=$&t_stop
meas tran bl_max_bl2 max v(xdut.bl2) from=$&t_first to=$&t_stop
meas tran bl_max_bl3 max v(xdut.bl3) from=$&t_first to=$&t_stop
meas tran bl_max_bl4 max v(xdut.bl4) from=$&t_first to=$&t_stop
meas tran bl_max_bl5 max v(xdut.bl5) from=$&t_first to=$&t_stop
meas tran bl_max_bl6 max v(xdut.bl6) from=$&t_first to=$&t_stop
meas tran bl_max_bl7 max v(xdut.bl7) from=$&t_first to=$&t_stop
meas tran bl_max_bl8 max v(xdut.bl8) from=$&t_first to=$&t_stop
meas tran bl_max_bl9 max v(xdut.bl9) from=$&t_first to=$&t_stop
meas tran bl_max_bl10 max v(xdut.bl10) from=$&t_first to=$&t_stop
meas tran bl_max_bl11 max v(xdut.bl11) from=$&t_first to=$&t_stop
meas tran bl_max_bl12 max v(xdut.bl12) from=$&t_first to=$&t_stop
meas tran bl_max_bl13 max v(xdut.bl13) from=$&t_first to=$&t_stop
meas tran bl_max_bl14 max v(xdut.bl14) from=$&t_first to=$&t_stop
meas tran bl_max_bl15 max v(xdut.bl15) from=$&t_first to=$&t_stop
meas tran bl_max_rbl0 max v(xdut.rbl0) from=$&t_first to=$&t_stop
meas tran bl_max_rbl1 max v(xdut.rbl1) from=$&t_first to=$&t_stop
meas tran bl_max_rbl2 max v(xdut.rbl2) from=$&t_first to=$&t_stop
meas tran bl_max_bd max v(xdut.bd) from=$&t_first to=$&t_stop
meas tran bl_max_rb0 max v(xdut.rb0) from=$&t_first to=$&t_stop
meas tran bl_max_rb1 max v(xdut.rb1) from=$&t_first to=$&t_stop
meas tran bl_max_rb2 max v(xdut.rb2) from=$&t_first to=$&t_stop

echo "vdd = $&vdd_value" > read_values.txt
let window_ns = (t_main - t_first)*1e9
echo "window_ns = $&window_ns" >> read_values.txt
echo "i_wl = $&i_wl" >> read_values.txt
echo "i_ld = $&i_ld" >> read_values.txt
echo "i_bias = $&i_bias" >> read_values.txt
echo "i_cmp = $&i_cmp" >> read_values.txt
echo "i_log = $&i_log" >> read_values.txt
echo "p_pin = $&p_pin" >> read_values.txt
echo "v_ibias = $&v_ibias" >> read_values.txt
echo "bl_max_bl0 = $&bl_max_bl0" >> read_values.txt
echo "bl_max_bl1 = $&bl_max_bl1" >> read_values.txt
echo "bl_max_bl2 = $&bl_max_bl2" >> read_values.txt
echo "bl_max_bl3 = $&bl_max_bl3" >> read_values.txt
echo "bl_max_bl4 = $&bl_max_bl4" >> read_values.txt
echo "bl_max_bl5 = $&bl_max_bl5" >> read_values.txt
echo "bl_max_bl6 = $&bl_max_bl6" >> read_values.txt
echo "bl_max_bl7 = $&bl_max_bl7" >> read_values.txt
echo "bl_max_bl8 = $&bl_max_bl8" >> read_values.txt
echo "bl_max_bl9 = $&bl_max_bl9" >> read_values.txt
echo "bl_max_bl10 = $&bl_max_bl10" >> read_values.txt
echo "bl_max_bl11 = $&bl_max_bl11" >> read_values.txt
echo "bl_max_bl12 = $&bl_max_bl12" >> read_values.txt
echo "bl_max_bl13 = $&bl_max_bl13" >> read_values.txt
echo "bl_max_bl14 = $&bl_max_bl14" >> read_values.txt
echo "bl_max_bl15 = $&bl_max_bl15" >> read_values.txt
echo "bl_max_rbl0 = $&bl_max_rbl0" >> read_values.txt
echo "bl_max_rbl1 = $&bl_max_rbl1" >> read_values.txt
echo "bl_max_rbl2 = $&bl_max_rbl2" >> read_values.txt
echo "bl_max_bd = $&bl_max_bd" >> read_values.txt
echo "bl_max_rb0 = $&bl_max_rb0" >> read_values.txt
echo "bl_max_rb1 = $&bl_max_rb1" >> read_values.txt
echo "bl_max_rb2 = $&bl_max_rb2" >> read_values.txt

* WAVEFORMS
* Only the timing nodes go out; the zero group's wordlines come from the stimulus.
unlet ibias vib#branch vwl#branch vld#branch vbias#branch vcmp#branch vlog#branch p_ibias
unlet xdut.bl0 xdut.bl1 xdut.bl2 xdut.bl3 xdut.bl4 xdut.bl5 xdut.bl6 xdut.bl7 xdut.bl8 xdut.bl9 xdut.bl10 xdut.bl11 xdut.bl12 xdut.bl13 xdut.bl14 xdut.bl15 xdut.rbl0 xdut.rbl1 xdut.rbl2
set wr_singlescale
set wr_vecnames
wrdata read_wave.txt all

* CPU TIME
rusage time
.endc
