fogquad comparator decision time from sae to t at 10 mV

.control
set num_threads=1

* Three cycles with the input at -10, +10 and -10 mV, so that t rises after
* the second sae edge and falls after the third. The two common modes are
* the lowest and highest reference levels over the corners.
set overdrive = 0.01
let worst = -1
set index = 0
foreach cm 0.105 0.302
  let low = $cm - $overdrive / 2
  let high = $cm + $overdrive / 2
  alter @vinp[pwl] = [ 0 $&low 9.4n $&low 9.6n $&high 19.4n $&high 19.6n $&low ]
  alter @vinn[pwl] = [ 0 $&high 9.4n $&high 9.6n $&low 19.4n $&low 19.6n $&high ]
  tran 20p 30n 0 20p
  let half = v(vdd)[0] / 2
  meas tran sae_rise_2 when v(sae)=half rise=2
  meas tran sae_rise_3 when v(sae)=half rise=3
  meas tran t_rise when v(t)=half rise=1 from=12n
  meas tran t_fall when v(t)=half fall=1 from=22n
  let rise_ns = (t_rise - sae_rise_2) * 1e9
  let fall_ns = (t_fall - sae_rise_3) * 1e9
  echo "rise_cm{$index}_ns = $&rise_ns"
  echo "fall_cm{$index}_ns = $&fall_ns"
  let worst = max(worst, max(rise_ns, fall_ns))
  destroy all
  let index = $index + 1
  set index = "$&index"
end
echo "sae_to_t_ns = $&worst"
rusage time
.endc

* SUPPLY
vdd vdd 0 {vdd}

* CONTROLS
* pre falls 0.25 ns after each 10 ns clock edge and rises at 9 ns, sae rises
* at the 48 % falling edge, each through a kit buffer as in the sequencer.
vprein prein 0 dc {vdd} pwl(0 {vdd} 0.2n {vdd} 0.25n 0 9n 0 9.05n {vdd} 10.2n {vdd} 10.25n 0
+ 19n 0 19.05n {vdd} 20.2n {vdd} 20.25n 0 29n 0 29.05n {vdd})
vsaein saein 0 dc 0 pwl(0 0 4.75n 0 4.8n {vdd} 10n {vdd} 10.05n 0 14.75n 0 14.8n {vdd}
+ 20n {vdd} 20.05n 0 24.75n 0 24.8n {vdd} 30n {vdd})
xbpre pre prein vdd 0 sg13g2_buf_1
xbsae sae saein vdd 0 sg13g2_buf_2
xpd pd vdd vdd 0 sg13g2_inv_1

* INPUT NODES
* Each input sees a node like bd: about 5 kOhm of cell and mux, and 100 fF.
vinp srcp 0 dc 0.2 pwl(0 0.2)
vinn srcn 0 dc 0.2 pwl(0 0.2)
xrsp srcp inp 0 rppd w=1u l=19u b=0 m=1
xrsn srcn inn 0 rppd w=1u l=19u b=0 m=1
xcnp inp 0 cparasitic c=100f
xcnn inn 0 cparasitic c=100f

* DEVICE UNDER TEST
xdut vdd 0 inp inn pre sae pd t rsv comparator

* NEXT STAGE
* t as t1 of the decoder (buf_2 and inv_1), rsv as one gate of the done NAND
xbt d1 t vdd 0 sg13g2_buf_2
xit t1b t vdd 0 sg13g2_inv_1
xnr doneb rsv vdd vdd 0 sg13g2_nand2_1
xcd1 d1 0 cparasitic c=20f
xct t 0 cparasitic c=5f
xcr rsv 0 cparasitic c=5f

.nodeset v(t)=0
.options noopiter

.end
