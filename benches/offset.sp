fogquad comparator offset, gain, decision time and input load

.control
set num_threads=1

* A trip point found at reltol 1e-3 with trapezoidal integration agrees with
* one at 1e-4 with gear within the last step of the search, in half the time.
option reltol=1e-3 method=trap

* REFERENCE LEVELS
* Mean of rb0, rb1 and rb2 at the sense instant over the four codes of the
* levels bench at each corner. The corner is told by supply and temperature,
* and a run at any other pair takes the nearest row. Temperatures are in
* kelvin because compose reads "27 -20" as one difference.
*                         tt      ss_cold ff_hot  sf_hot  fs_cold
compose row_vdd values    1.20    1.08    1.32    1.08    1.32
compose row_kelvin values 300     253     358     358     253
compose row_cm0 values    0.154   0.138   0.151   0.159   0.154
compose row_cm1 values    0.220   0.200   0.212   0.227   0.218
compose row_cm2 values    0.297   0.275   0.279   0.294   0.297

* SEARCH AND TIMING
set outfile = offset.txt
set span = 0.02
set steps = 6
set overdrive = 0.02
* The bisection runs stop 1.4 ns after sae, where a decision near the trip
* point has long resolved. The overdrive runs cover the whole cycle up to the
* next pre falling edge for the supply current.
set tsearch = 6.2e-9
set tcycle = 10.3e-9
set cycle_start = 0.2e-9
set cycle_end = 10.2e-9
set sense = 4.8e-9

* CORNER
op
let supply = v(vdd)
let celsius = v(temperature)
let distance = abs(row_vdd - supply) / 0.12 + abs(row_kelvin - celsius - 273) / 50
let row = 0
let index = 1
while index < length(row_vdd)
  if distance[index] < distance[row]
    let row = index
  end
  let index = index + 1
end
let pick = row_cm0[row]
set cm0 = "$&pick"
let pick = row_cm1[row]
set cm1 = "$&pick"
let pick = row_cm2[row]
set cm2 = "$&pick"
echo "span = $span" > $outfile
echo "overdrive = $overdrive" >> $outfile
echo "vdd = $&supply" >> $outfile
echo "temp = $&celsius" >> $outfile
set pdlevel = "$&supply"
destroy all

* INPUT LOAD
* One input at a time carries a 10 MHz test signal with the tail on, so the
* preamp's full gain multiplies its gate-drain capacitance.
alter vinp dc = $cm1
alter vinn dc = $cm1
alter vdummy dc = $cm1
alter vprein dc = 0
alter vinp ac = 1
ac lin 1 10meg 10meg
let cin = imag(i(vmeasp) / v(inp)) / (2 * pi * 10e6)
let cdummy = imag(i(vmeasd) / v(dummy)) / (2 * pi * 10e6)
echo "cin_inp = $&cin" >> $outfile
echo "cin_dummy = $&cdummy" >> $outfile
destroy all
alter vinp ac = 0
alter vinn ac = 1
ac lin 1 10meg 10meg
let cin = imag(i(vmeasn) / v(inn)) / (2 * pi * 10e6)
echo "cin_inn = $&cin" >> $outfile
destroy all

* Both inputs together, as bd and the references fall from the precharge level
alter vinp ac = 1
ac lin 1 10meg 10meg
let cin = imag(i(vmeasp) / v(inp)) / (2 * pi * 10e6)
echo "cin_common = $&cin" >> $outfile
destroy all
alter vinp ac = 0
alter vinn ac = 0
alter vprein dc = $pdlevel

set index = 0
foreach cm $cm0 $cm1 $cm2
  echo "cm{$index} = $cm" >> $outfile

  * BISECTION
  set low = -$span
  set high = $span
  set count = 0
  while $count < $steps
    let middle = ( $low + $high ) / 2
    let vp = $cm + middle / 2
    let vn = $cm - middle / 2
    alter vinp dc = vp
    alter vinn dc = vn
    tran 50p $tsearch 0 50p
    let last = length(time) - 1
    let decided = v(t)[last] - v(vdd)[0] / 2
    if decided > 0
      set high = "$&middle"
    else
      set low = "$&middle"
    end
    destroy all
    let count = $count + 1
    set count = "$&count"
  end
  echo "low_cm{$index} = $low" >> $outfile
  echo "high_cm{$index} = $high" >> $outfile

  * OVERDRIVE RUNS
  foreach sign 1 -1
    if $sign > 0
      set side = up
    else
      set side = down
    end
    let vid = ( $low + $high ) / 2 + $sign * $overdrive
    let vp = $cm + vid / 2
    let vn = $cm - vid / 2
    alter vinp dc = vp
    alter vinn dc = vn
    tran 50p $tcycle 0 50p

    let difference = v(xdut.op) - v(xdut.om)
    meas tran spread find difference at=$sense
    * Trapezoidal steps ring on the supply ammeter, but the charge of a cycle
    * agrees with gear within 1 %.
    meas tran charge integ i(vcmp) from=$cycle_start to=$cycle_end
    let current = charge / ($cycle_end - $cycle_start)
    echo "spread_{$side}_cm{$index} = $&spread" >> $outfile
    echo "current_{$side}_cm{$index} = $&current" >> $outfile
    let half = v(vdd)[0] / 2
    meas tran level find v(t) at=$tsearch
    echo "t_{$side}_cm{$index} = $&level" >> $outfile

    * A crossing that is not found leaves no line, so the measurement fails
    let sae_cross = 0
    let done_cross = 0
    meas tran sae_cross when v(sae)=half rise=1
    if sae_cross > 0
      echo "sae_{$side}_cm{$index} = $&sae_cross" >> $outfile
    end
    meas tran done_cross when v(done)=half rise=1
    if done_cross > 0
      echo "done_{$side}_cm{$index} = $&done_cross" >> $outfile
    end
    destroy all
  end

  let index = $index + 1
  set index = "$&index"
end

* POWER-DOWN
* As in the macro, pd is high from the start, sae stays low, pre stays high
* and the inputs sit at vss. Gear keeps the supply current from ringing.
option method=gear
alter vpdin dc = $pdlevel
alter vinp dc = 0
alter vinn dc = 0
alter vdummy dc = 0
alter @vsaein[pwl] = [ 0 0 20n 0 ]
alter @vprein[pwl] = [ 0 $pdlevel 20n $pdlevel ]
tran 10p 20n 0 1n
meas tran leak avg i(vcmp) from=15n to=20n
echo "pd_current = $&leak" >> $outfile
destroy all

* CPU TIME
rusage time
.endc

* SUPPLY
* vcmp feeds the comparator and its dummy alone
vdd vdd 0 {vdd}
vcmp vdd vddcmp 0
btemp temperature 0 v=temper
rtemp temperature 0 1meg

* CONTROLS
* The clock edge is at 0. pre falls 0.2 ns later and rises on done, as the
* sequencer does. sae rises at the 48 % falling edge and falls at the next
* rising edge. pre is held high from 9 ns, as the sequencer holds it after
* done, to the next falling edge at 10.2 ns. The operating point takes the dc
* values, so the ac run sets prestart low to turn the tail on.
vprein prestart 0 dc {vdd} pwl(0 {vdd} 0.2n {vdd} 0.25n 0 9n 0 9.05n {vdd} 10.2n {vdd} 10.25n 0)
vsaein saein 0 dc 0 pwl(0 0 4.75n 0 4.8n {vdd} 10n {vdd} 10.05n 0)
vpdin pdin 0 0
xorpre prein prestart done vdd 0 sg13g2_or2_1
xbpre pre prein vdd 0 sg13g2_buf_1
xbsae sae saein vdd 0 sg13g2_buf_2
xbpd pd pdin vdd 0 sg13g2_buf_1

* LATCH STEPS
* Breakpoints every 0.1 ns for 0.7 ns after sae, against 'timestep too small'
* in the latch's regeneration (the levels bench gives the reason)
vlatch0 latch0 0 pulse(0 1 4.8n 0.1n 0.1n 0.1n 20n)
vlatch1 latch1 0 pulse(0 1 5.2n 0.1n 0.1n 0.1n 20n)

* INPUT NODES
* Each input sees a node like bd: about 5 kOhm of cell and mux, and 100 fF.
* The ammeters give the input admittance in ac.
vinp srcp 0 dc 0.2 ac 0
vinn srcn 0 dc 0.2 ac 0
xrsp srcp inp 0 rppd w=1u l=19u b=0 m=1
xrsn srcn inn 0 rppd w=1u l=19u b=0 m=1
xcnp inp 0 cparasitic c=100f
xcnn inn 0 cparasitic c=100f
vmeasp inp inpdut 0
vmeasn inn inndut 0

* DEVICE UNDER TEST
xdut vddcmp 0 inpdut inndut pre sae pd t rsv comparator

* NEXT STAGE
* The decoder as in the read channel, with t as t1 and rsv as r0
xdecode vdd 0 0 t 0 rsv vdd vdd 0 d0 d1 rdy done thermdec
xcd0 d0 0 cparasitic c=20f
xcd1 d1 0 cparasitic c=20f
xcdone done 0 cparasitic c=5f

* DUMMY
vdummy dumsrc 0 dc 0.2 ac 1
xrsd dumsrc dummy 0 rppd w=1u l=19u b=0 m=1
vmeasd dummy dummydut 0
xdummy vddcmp 0 dummydut cmpdummy

* The SR latch has no defined state in the operating point. Newton from zero
* does not converge here, so the operating point goes straight to gmin stepping.
.nodeset v(t)=0
.options noopiter

.end
