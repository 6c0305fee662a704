Design failures
===============

Each entry is a circuit, bench or flow that did not work when first tried,
with its cause and the fix. Attempts at a limit that is still missed are
kept here too, with the figure each one reached.

Cells, loads and bias
---------------------

- The ibias pin sat at 0.97 V at ss_cold, because a 2/2 um diode behind a
  2 um switch starved the system's source. A 4 um switch and a diode in
  moderate inversion brought it to 0.58 V.
- A weak-inversion mirror of L = 1 um was 18 % off its ratio, from DIBL
  with unequal drain voltages. The mirrors now run in moderate inversion.
- The precharge level came out at 0.43 to 0.48 V and was not equalized,
  because the channel charge left in each load drained into its node after
  pre rose. A second switch at the load drain, above the clamp, and a bleed
  current in the follower fixed it.
- vpb stepped by 0.3 V and vclamp and the servo target by 50 mV each cycle,
  from the switched loads and clamps on the shared gate lines. Decoupling
  of 1.7 pF on vpb and 0.5 pF on vclamp fixed it. A cancelling dummy
  transistor made it worse and was removed.
- The nodes dipped 0.2 V before the loads turned on, because the first load
  delay was too long and the cells pulled the nodes down unloaded. A shorter
  delay cell fixed it.
- Power-down drew 119 uA, because vpb pulled to vdd drove the OTA's input
  pair backwards into its mirror. An NMOS series switch on the OTA output and
  a pull-down on its mirror fixed it. A PMOS switch could not pass 0.2 V at
  ss_cold.
- The OTA had only 13 to 17 dB of gain at ff_hot, where vpb near 0.6 V
  pushed its output device into triode. Narrower loads put vpb near 0.5 V.
- bd was 20 % heavier than the reference nodes, because the preamplifier
  input shows about 31 fF with its Miller effect against 7 fF for
  cmpdummy. A 38 fF MIM capacitor on each reference node matches them within
  1 %, at the cost of about 240 fF on every node.

- With the loads switched on at the clock edge, each load lifted its node to
  the clamp and its own drain towards vdd while the wordline was still
  rising, and the clamp then held the node until the cell drained that
  charge. The loads now switch on from a dummy wordline. A switch at the
  load drain alone then moved vpb by 42 mV each read and raised the levels
  by a quarter, because the load's channel charge changes between triode
  and saturation. The source and drain switches together, whose charge
  sharing mostly cancels, leave 5 to 8 mV.
- The loads' source and drain float at leakage level in the operating
  point, so the first read stepped vpb by 40 mV and the loop took over
  50 ns to recover, and the references drifted by 8 mV over the reads of
  the levels bench. The bench now starts those nodes at their periodic
  value. In the circuit the first read after a long idle still sees the
  step, and at release vpb is about 150 mV off its settled value at the
  first read at ff_hot (wake bench with a stand-in dummy wordline), so the
  kick does not yet do its job.
- At ss_cold the first read after release still finds vpb 216 mV under
  its settled 0.556 V (wake bench, vpb_wake_error_mv), with a smallest gap
  of 4.8 mV. The waveform shows why. nd takes about 6 ns to rise, so
  vclamp stays near 0.1 V until 297 ns (release at 290.3 ns). Then M47's
  boost charges the 0.5 pF decap to only 0.75 V by the end of the kick at
  310 ns and to 0.93 V by the first read at 330 ns. While vclamp is low
  the replica is starved, and the servo pulls vpb to 0.32 V, from which
  its 40 ns loop has not come back by the first read. The kick diode
  itself holds vpb at 0.675 V, also off, because its current comes
  through M25 from the same low vclamp.
- A kick held until rdy, with the decap cut to 2u by 5u (scratch wake run
  at ss_cold), made things worse. vclamp overshot to 1.05 V under M47's
  40 uA, V_L rose to 0.425 V, the kick diode pulled vpb to 0.28 V, and
  the settled vclamp rose by 60 mV to 0.991 V, because the small decap
  no longer averages the clamps' gate coupling. vpb was 209 mV off at the
  first read. The change was dropped. A working kick needs a vclamp
  source of low impedance (or a boost that stops at the target) and a
  kick current that does not follow vclamp, so level_floor stays open.
- pg, not the decap, set the wake-up. M47's boost pulled pg to 0.27 V
  against its 0.51 V at ss_cold (wake bench), so M7 ran at several times
  its 5 uA through the kick, and pg then recovered with a time constant of
  7 to 13 ns. At the first read edge pg was still 6.6 mV low at ss_cold
  and 12 mV low at ff_hot, and vclamp peaked at 1.004 V at ff_hot. Since
  vclamp moves by 0.4 V for a doubling of the branch current, a few mV on
  vclamp need pg within about 0.3 mV. The figures below without a bench
  name come from a scratch bench of the bias, its four loads and cells,
  released at 10.3 ns with rdy at 50 ns, compared with the same run at
  700 ns. There the old bias left vclamp and vpb at -68 and +256 mV at
  ss_cold and +123 and -128 mV at ff_hot at the rdy edge.
- A comparator that stopped M47 once a 2u/2u PMOS on pg outran a
  0.5u/2u NMOS on nd took about 3 ns to switch while pg fell at 50 mV/ns.
  pg landed 120 mV low at ff_hot and 50 mV high at ss_cold. A second
  diode beside M5 during the kick, at M5's density for M47's 40 uA, lands
  pg 3 to 12 mV above its value, but a switch in its source dipped pg by
  20 mV when the kick ended. A transmission gate at its drain halves the
  dip. With
  no excess in M7 the decap then charged at 5 uA, and vclamp was 509 mV
  low at the rdy edge at ss_cold. The same diode after the kick only, at
  L = 2 um, put 0.5 pF more on pg and left vclamp 269 mV low.
- vclamp therefore gets a follower during the wake count. M7 and M8 form a
  reference node of their own, and a switch joins it to vclamp only after
  rdy. A Miller follower (5T stage, 16u/0.13u push) first had to slew its
  output 0.5 V from vdd, so vclamp started to rise 25 ns after the
  release at ss_cold and was 496 mV low at the rdy edge. With 74 fF it
  rang at ff_hot. A single-stage follower with mirrored push and pull of
  eight each held vclamp 49 mV under the reference at ss_cold and 22 mV
  at ff_hot, because the push PMOS has 0.12 V below vdd at ss_cold and
  the pull runs at a higher drain voltage than its diode. Twelve on the
  push gives -11 and +4 mV. While vclamp slewed, the pair's gate coupled
  the reference up and vclamp overshot by 69 mV at tt. 20 fF from vclamp
  to the push gate during the wake count bring that to 30 mV. The
  unswitched push and pull leaked enough at ff_hot to move the settled
  vclamp by 9 mV; series switches fixed it.
- With vclamp held at its value during the kick, the four-cell kick diode
  put vpb 88 mV low at ss_cold, from the cells' drains at V_L rather than
  at code3's level. Two cells leave +10 mV at ss_cold and +11 mV at
  ff_hot, and the diode now runs through the whole wake count beside the
  servo. Turning its sink, gate and supply off together stepped vpb by
  -95 mV at ss_cold, since M30 still sank while the gate was open. The
  sink now stops first, the gate 0.1 to 0.2 ns later and the supply 0.3
  to 0.4 ns after the sink, which leaves a step of about -10 mV.
- With the kick diode let go at rdy, the bias settled by the first read
  edge at every corner of the wake bench (vclamp -15 to +5 mV from its
  static value, vpb -12 to +19 mV from the loop bench's operating point),
  but wake_gap fell by 0.4 to 3 mV at every corner (9.8 mV at fs_cold
  against 11.6 mV), and level_floor in a read deck cut after the first 12
  reads fell from 0.040 to 0.036 V at tt. When the loads switch on at the
  first read after the long precharge their channel charge lifts vpb by
  0.14 to 0.19 V (0.377 to 0.52 V at ss_cold within 5 ns), which the old
  low vpb had partly offset. The references then start at a third of their
  levels and take over 120 ns to recover, in the old bias as in the new.
  The kick diode now holds vpb for 1.8 to 2.6 ns into the first read,
  from rdy through six delay gates, past the loads' turn-on. wake_gap is
  then 22.2, 21.1, 27.9, 31.0 and 17.9 mV at tt, ss_cold, ff_hot, sf_hot
  and fs_cold (15.3, 13.4, 24.1, 25.3 and 11.6 mV before). The same
  12-read deck gives level_floor 0.071, 0.066 and
  0.075 V at tt, fs_cold and ff_hot (0.040, 0.035 and 0.054 V before) and
  a highest bitline of 0.63, 0.67 and 0.73 V (0.68, 0.72 and 0.87 V
  before). The diode is too soft to hold the step, which still lifts vpb
  by 80 to 126 mV at ff_hot, so the references start the first read at
  about half their levels and level_floor stays open.
- In power-down the bias now draws 0.42 uA at ff_hot against 0.26 uA,
  0.11 uA of it in the delay gates, for 1.75 uA in all (wake bench).
  vclamp still overshoots its static value by 18 to 65 mV (ff_hot) near
  the end of the kick, when M47 lets go of pg, and is back within 20 mV
  by the first read edge.
- The wake bench takes its settled vpb at 66 ns, after two reads, when
  the loads' steps have pumped it to 0.55 V at ss_cold against 0.370 V in
  the loop bench. vpb_wake_error_mv therefore measures the step as much as
  the bias.
- That bias (reference branch with its follower, the second diode on pg
  and the kick diode held into the first read) was taken out again. It
  made the read bench 12.5 % slower (a deck of the first 33 cycles at
  ss_cold took 532 s against 473 s without it), and in the CI run of
  683ee54, with the latch breakpoints as well, four of the five read runs
  ran past signoff's 90-minute limit and gave no figures. The only one that
  finished, ff_hot, read with no errors, an access of 5.71 ns and a lowest
  data level of 0.075 V. The macro keeps the bias of the run before until
  the read bench is shorter, so the wake figures and level_floor are those
  of the old bias.
- Without it, reads with rdy high were wrong after a release late in the
  clock cycle. rdy rises at the fourth rising edge after the release, so 30
  to 40 ns after it depending on the phase, while the old bias took
  hundreds of nanoseconds to settle. The old wake bench released pd 0.3 ns
  after an edge, which gives the longest count, and judged the first read
  alone. The wake bench now releases pd 8.0 ns after an edge and judges
  eight reads from the rdy edge, and the release bench runs the same over
  mismatch. With the old bias it gave 3 wrong reads at sf_hot, where the
  first read that stays right came 97.7 ns after the release, 1 at
  ss_cold, and 1 in 10 samples at tt (``signoff sim`` wake and release
  runs of 48488d3). Each wrong read came out one code high, with bd on the
  right side of both references at sae by 1.9 to 16.3 mV, so
  ``wake_gap_mv`` alone does not show the fault.
- The bias with the wake-count follower therefore went back in, and the
  read bench was made shorter instead (whole macro benches). With it the
  wake bench reads every word right at every corner, the first correct
  read comes 37.2 to 37.8 ns after the release, the eight reads keep 9.9
  to 17.4 mV, and power-down draws 1.79 uA at ff_hot. Released 9.4 ns
  after an edge at tt, ten mismatch samples read every word right, in
  36.0 ns, with 12.7 to 13.8 mV (``signoff sim`` wake and release runs of
  15d52d1). Wake runs with the release moved by ``--at release_offset``
  read every word right too: 9.4 ns after an edge at ss_cold, sf_hot,
  ff_hot and fs_cold (35.8 to 36.4 ns, 9.7 to 16.2 mV), 5.0 ns after one
  at sf_hot (40.6 ns, 19.0 mV) and 0.3 ns after one at ss_cold (45.5 ns,
  10.0 mV).
- A PMOS-input servo amplifier cannot work at the new target near 0.1 V,
  because its pair's drains sit above its sources. Two PMOS followers now
  lift the replica node and the target into the range of an NMOS pair.
  Its first mirror (2u/6u) put the pair in triode and the replica 35 mV
  high; a mirror at the loads' current density (4u/3u) fixed it. The loop
  gain was then only 19.5 to 21.7 dB, from the pair near triode and the
  kick diode's leakage on vpb. Wider loads, a longer pair and a
  transmission gate in place of the kick pull-down give 22 to 27 dB.
- A quarter-width replica (0.75u) put code 0 5 to 12 % under its level and
  at 0.089 V at ss_cold, from the narrow-width offset against cell0. The
  replica is now one cell3 device at a third of the column current.
- V_L spread with 16 mV sigma up to 0.418 V with a 1u by 1u mirror device,
  and fell by 8 % with unequal finger widths in the input mirror. Larger
  devices of equal finger width fixed both nominally, but mismatch samples
  still reach 0.432 V at fs_cold, because the precharge diode M8 is small.
- A 2.4 pF node in the bias mirror, from 8u/4u mirror devices and a 32u/4u
  kick device, kept the bias from starting for over 100 ns, and the first
  read after release failed. Small devices on that node fixed it.
- A pull-down on the kick diode's node swung it by 1.3 V when the kick
  ended and stepped vpb by -250 mV through the diode's 1.5 pF. A
  transmission gate between the kick diode and vpb replaced it.
- A 5 um precharge follower left the nodes up to 16 mV above V_L, at
  0.402 V at ff_hot. A 4 um follower fixed it.
- With the comparator's larger latch and output capacitors the top pair's
  gaps closed by 4 to 6 mV (levels bench, nominal), because three preamp
  inputs kick bd when their tails switch on while each reference node sees
  one. separation then missed at tt and fs_cold. ref23 from 1.087u to
  1.10u and ref01 from 2.05u to 2.02u put every corner at 21.8 mV or more
  (levels bench, 30 samples).
- The sense nodes still carry 265 to 298 fF, of which about 210 fF is the
  mux, the preamp inputs and the dummies, so code3's time constant is
  2.7 ns at tt and 4.4 ns at sf_hot against 2.4 ns.

Comparator
----------

- The first tail reference took its current from Vsg over a resistor. It
  needs two Vsg and a Vds of headroom, which 1.08 V at ss_cold does not
  have, and it settled into wrong states at other corners. A diode with an
  rppd resistor replaced it.
- The StrongARM never evaluated because two inverters on sae gave the tail
  the wrong polarity. One inv_2 fixed it.
- An rppd resistor left with its body on the global node ``sub!`` made the
  matrix singular. The body is now vss in every schematic.
- When the tail switch closed, the gate-drain capacitance of a large tail
  device kicked the bias node by 65 mV, which recovered with a 2 ns time
  constant, so the output common mode was still moving at the sense
  instant. A tail of a quarter of the gate area fixed it.
- Trip points moved by up to 2 mV with the timestep, because each offset
  transient ended 0.6 ns after sae, before decisions near the trip point had
  resolved. Each transient now runs 1.4 ns past sae.
- One offset run took 72 s. Holding pre low so that the operating point
  starts from a settled preamplifier, a maximum timestep, no operating-point
  iteration from zero and eight bisection steps brought it to 5.5 s.
- In the offset deck, a string test in the control language was never true,
  so both overdrive runs were the same. A numeric loop replaced it.
- Offset sigma at ff_hot was 5.56 mV at first, from the minimum-size
  cross-coupled latch devices and the lost headroom at the 0.13 V common
  mode. Larger latch devices and 42 kOhm loads gave 4.37 mV, still above the
  4 mV limit. A 16 um latch input pair gave 4.01 mV but slowed the decision
  at ss_cold to 0.59 ns. A PTAT tail bias was tried and dropped: its first
  start-up never turned off and drew 20 to 30 uA, and with a working
  start-up the output common mode still rose 30 % at ff_hot, so the gain at
  0.13 V fell to 1.6.

- At its corner's own reference levels the first comparator had an offset
  sigma of 3.95 mV at ff_hot, because the latch tail rose from about 0.2 V
  to vdd at sae and kicked the 42 kOhm preamp outputs through the latch
  input pair, halving the gain that the latch saw, and its 1 um cross pair
  was the largest latch term. 20 fF on each preamp output and a larger
  latch give 2.87 mV.
- The preamp gain stays at 2.9 to 6 against 6 to 8. In weak inversion the
  gain is the load drop over n Vt, and at ff_hot with rb0 at 0.168 V the
  common source sits at 0.47 V, which caps the drop near 0.37 V. Longer
  load resistors pushed the pair into triode and lowered the gain.
- A cascoded input pair does not fit: at ff_hot the cascode source would
  need a window from 0.39 to 0.37 V. A neutralised pair (cross-coupled
  10 um devices) cut the input capacitance from 32 to 21 fF, but doubled
  the coupling from the outputs to the inputs when the tails switch on,
  raised bd by 16 mV at code3 and cut one gap from 28.3 to 20.2 mV at tt.
  It was removed.
- The and3_1 done gate took 0.19 ns at ss_cold in its narrow stack. A
  NAND3 of 2 um devices and an inverter take 0.12 ns. An SR latch of NOR
  gates was slower (sae to d1 0.92 ns), and its losing output peaked at
  0.49 V at ff_hot, near a NOR threshold. sae to done is still 0.63 ns at
  ss_cold against 0.3 ns.
- The three comparators draw about 90 uW at tt against 42 uW, because the
  latch input devices and tail node are recharged from about 0.2 V every
  cycle, about 120 fC.
- Offset bench: ngspice's compose read the corner table's temperatures
  "27 -20" as one difference, so ss_cold took the tt row; the table is now
  in kelvin. The pre source's dc value was 0, so the tail was on from the
  start; it is now vdd. The power-down current came out negative while sae
  and pre still pulsed; they are now held.

- The StrongARM with its outputs reset low took 0.71 ns from sae to t at
  ss_cold (decision bench, schematic) and 1.05 ns extracted. Its outputs
  rise through three PMOS devices in series at 1.08 V, and the NMOS cross
  pair conducts only once they pass its threshold, near 0.5 V when cold.
  Both outputs therefore climbed together to about 0.45 V before the latch
  regenerated, and the inverters after them spent another 0.4 ns on the
  slow edge.
- A double-tail latch with outputs precharged high, PMOS holders gated by
  ps and pr and an NMOS tail on sae decided from its own load imbalance,
  so t never followed the 10 mV input (decision bench, ss_cold, schematic).
  The tail turned on before ps and pr rose, and both holders let go within
  20 ps of each other. A tail delayed by one inverter and holders of 2 to
  4 um decided correctly in only two of eight sizings, at best in 0.66 ns.
- The second stage now takes ps and pr on NMOS devices in series with the
  cross pair, its outputs are precharged high while sae is low, and the SR
  latch takes outs and outr directly, which drops the inverters. With a
  first-stage pair of 8 um this gave 0.41 ns at ss_cold on the schematic
  (0.71 ns before). A nand2_2 for the t gate was 0.02 ns faster, but its
  larger input on outr alone shifted the mean trip point by 6 to 7 mV at
  ff_hot (offset bench, 30 samples), so both outputs now drive gates of
  the same size and the mean is 1.2 to 1.4 mV at ff_hot. Offset sigma is
  then 2.69 mV at ff_hot and 2.39 mV at ss_cold on the schematic, and
  2.67 mV at ff_hot on the extracted comparator, whose mean is -1.4 to
  -1.6 mV (offset bench, 30 samples).
- The drawn latch took 0.93 ns at ss_cold (extracted), with 20 fF of wiring
  on outs and outr, 14 fF on ps and pr, and 4 fF between the halves of each
  pair. The same loads put on the schematic as lumped capacitors gave
  0.79 ns, and the coupling between the halves alone cost 0.07 ns. Control
  buffers in their own row, and the preamplifier tail and bias devices
  moved out of the latch rows, brought it to 0.84 ns. Track and spine
  pitches of 0.6 and 1.5 um gained only 0.01 ns, because the coupling grew,
  and were dropped. Second-stage devices sized for the wiring (4 um on ps
  and pr, 3 um cross NMOS, 1.5 um PMOS) give 0.68 ns extracted and
  0.45 ns on the schematic at ss_cold, still against 0.3 ns. The fall of t
  passes two gates of the SR latch and is the slower edge by 0.10 ns on
  the schematic and 0.14 ns extracted at ss_cold.
- The comparators and outputs still draw 94.3 uW at tt in the first 24
  reads of the read deck, against 102.9 uW with the StrongARM of one
  stage in the same reads. The smaller first stage saves the charge of la,
  ps and pr, but the preamplifier tails (about 9 uW each for the time from
  pre falling to done), the tail references and the control buffers are
  unchanged. Half the tail current with twice the load resistance would
  keep the gain, but its output pole would move to about 4 ns, as long as
  the window from pre to sae, so it was not taken.
- The drawn latch put outs on a track under the latch row, because the
  via of its nand3 input stood under the output via, and both latch
  outputs in the outer slots of their bands, so the spine of outs ran
  42 um and that of outr 33 um. With those inputs kept up and the latch
  outputs next to their rows, outs and outr carry 15.3 and 15.2 fF of
  wiring (19.1 and 20.0 fF before). decision_time at ss_cold (extracted,
  decision bench) only went from 0.681 to 0.675 ns, because the old
  layout's extra 1 fF on outr had sped the slow fall of t, and equal
  loads take that back. Track orders that left outr 1.2 fF heavier gave
  0.594 ns, but a mean trip point of +7.6 mV at ff_hot (offset bench,
  extracted, 30 samples), so the balanced orders stay.
- A first-stage tail of 12 um (4 um before) with an inv_4 on sae brought
  ps and pr to half supply 0.18 ns after sae at ss_cold (0.22 ns), and
  decision_time to 0.644 ns at ss_cold and 0.519 ns at sf_hot (0.675 and
  0.551 ns with the 4 um tail on the same layout), with offset sigma
  2.32 mV at ff_hot and 2.68 mV at ss_cold and means of -0.3 mV (offset
  bench, extracted, 30 samples). In a shortened read deck (the first 8
  reads and the 22 of the 52 % duty tail) the comparators and outputs
  then drew 134.5 uW at tt against 125.4 uW, for 0.021 ns less access,
  so the tail is now 8 um with the inv_2. That gives 0.657 ns at ss_cold
  and 0.534 ns at sf_hot, offset sigma 2.35 mV at ff_hot and 2.45 mV at
  ss_cold with means of -0.3 and +0.3 mV, and 128.0 uW at tt.
  The rest of the decision is the SR latch and its load. At ss_cold
  (12 um tail) outs and outr cross half supply 0.28 ns after sae, and t
  follows 0.21 ns later when it rises and 0.36 ns later when it falls.
- With the balanced latch layout and the 8 um tail, access in the same
  shortened read deck is 6.114 ns at sf_hot (6.147 ns before), 6.391 ns
  at ss_cold (6.417 ns, from the first 20 reads, where the earlier run
  stopped with 'timestep too small') and 5.924 ns at tt (5.949 ns). sae
  to done is 0.625, 0.860 and 0.495 ns (0.648, 0.897 and 0.525 ns), and
  the decoder adds 0.25 to 0.33 ns, so access stays over 6 ns at sf_hot
  and ss_cold.
- A nand2_2 for t, with an inv_1 on outs as the matching load, made the
  rise of t faster (0.461 against 0.494 ns at ss_cold, extracted) but
  its fall slower (0.658 against 0.644 ns), because the larger input
  slows tb and the extra cell's track left outs 1 fF heavier. It was
  dropped.
- saeb from one inv_2 in the read channel, in place of the buffer there
  and an inverter in each comparator, saves two gates on sae but not
  time. From the clock to t at ss_cold it took 0.817 ns against 0.820 ns
  (a deck of three extracted comparators on one saeb), and 0.830 ns with
  an inv_4, because one inverter on about 50 fF gives the latch tails a
  slower edge. It was dropped.
- The complement of t from the SR latch (tb, the nand3 output) does not
  shorten the decoder. tb rises one gate after outs, but falls two gates
  after outr through the nand3's stack of three, 0.85 ns after sae at
  ss_cold into the decoder's gates (decision bench, extracted). In a
  deck of two comparators and the decoder at ss_cold (schematic
  comparators), d0 and d1 settle at worst 0.81 ns after sae with the
  present decoder, 0.91 to 0.95 ns with tb in place of the inverter on
  t1, 0.79 to 0.81 ns for d1 alone with an inv_2 on tb, and 0.90 ns with
  d0 from an o21ai on tb0, t1 and tb2. A buf_4 for d1 (0.82 ns) and an
  inv_2 and inv_4 in place of the buf_2 and inv_1 (0.85 ns) gained
  nothing either, so the decoder is unchanged.

Row decoder and column mux
--------------------------

- Local wordline drivers sourced from vdd leaked 2.6 uA at ff_hot through 80
  off PMOS devices. Each driver now takes its source from its group line,
  which is high only for the selected group.
- The first decoder took 0.76 ns at ss_cold, from a long-channel wlen
  inverter, thin NAND3 stacks and inv_1 input buffers. inv_2 buffers and
  wider stacks brought it to 0.55 ns.
- Ungated row predecode left only one device off in some row NAND2 stacks,
  for 1.0 to 1.1 uA in power-down. Gating the predecoders with wlen brought
  the decoder to 0.64 uA, at about 60 ps and some active power.
- NMOS leakage at ff_hot rises with channel length (1.9 nA/um at 0.13 um,
  7.9 nA/um at 0.25 um), so only PMOS devices were lengthened.
- The kit's a21oi_1 select drivers took 0.45 to 0.5 ns from pre, and with
  those slow edges half-size dummy gates left a 47 mV step between data and
  reference nodes. Own AOI21 drivers brought the edge to 0.33 ns and the
  dummies were retuned to 0.47 of a switch. The fraction must be retuned
  when the driver edges change.
- At ff_hot a cell0 gate leaks 29 nA at vdd and an on switch 2.8 nA/um2, so
  every mux switch is off in power-down.
- With one NMOS a cell the columns lost the junction of the off devices,
  so a floating unselected bitline is kicked higher as its wordline rises:
  0.619 V at ff_hot against 0.574 V before. Keepers came next (below).

- A dummy wordline driven by a full copy of the local driver into four
  cell0 gates rose at 1.15 to 1.23 ns at ss_cold, before the slowest local
  wordline at 1.25 ns, slowed the reference wordlines by 0.08 ns and cost
  47 uW at tt (24-read scratch deck). It now has a quarter of the driver
  and a quarter of the load, which keeps its RC at a quarter of the charge.
  It still fires with the group line rather than after the slowest row.
- The highest bitline at the first read edge is set by the follower's
  wake-up level (0.437 V at tt in the scratch deck), not by a kick, so the
  planned bitline keepers alone will not clear bitline_limit.
- Each data bitline now has a keeper, a 0.15/1 um NMOS to a bus that a
  follower on vclamp holds, switched off for the selected column by a NAND2
  of its two select lines. The select lines are NOR2 gates of the address
  and pd and no longer rise with pre, so only the lines of a changed
  address move. Over the first 19 reads of a scratch read deck (60 to
  250 ns at tt) the logic domain drew 81 uA against 119 uA before, which
  saves 46 uW. The keepers replace the bitline pull-downs of power-down,
  so bd's capacitance did not grow (levels bench, ff_hot, 283.4 against
  283.6 fF). The reference dummies no longer switch and stay as off
  devices. bitline_limit is still missed after three attempts:

  - A 1 um bus follower let the bus sag to 0.31 V at ff_hot under the
    current of the three unselected cells of the active group. The highest
    bitline after the first 140 ns was 0.60 V (scratch deck, ff_hot), from
    the wordline kick. A cell's channel forms as its local wordline rises
    and lifts its own bitline by 0.15 to 0.3 V (most for cell0) before the
    cell discharges it. Before the keepers, every bitline and node was
    first dropped by about 0.2 V when the mux gates turned off at pre
    falling, which hid part of this kick.
  - A strong keeper (0.3/0.13 um, about 7 kOhm) reached 0.67 V against
    0.68 V for the weak one with the bus at the same level, and raised the
    logic current from 95 to 133 uA (scratch deck, ff_hot). The kick is over in about 0.2 ns, so
    only a keeper that fights the cell for the whole read could hold it.
  - A 3 um follower held the bus 20 mV above bd (0.41 V at 240 ns,
    scratch deck, ff_hot) and the peak rose to 0.68 V. The follower is now 2 um. With the nodes
    starting from V_L, bd and the reference nodes also pass 0.40 V in the
    levels bench (0.47 and 0.42 V at ff_hot nominal against 0.38 V
    before). The gaps grew at the same time, the smallest nominal one
    from 26.1 to 29.8 mV and the separation over 30 samples from 21.85 to
    25.53 mV (levels bench, ff_hot).

  The whole read bench at ff_hot then gave 0.867 V against 0.653 V before,
  with no errors, an access time of 5.69 ns and 730 uW against 794 uW.
  The first reads add to it, because V_L at ff_hot is 0.55 V at the first
  read edge and falls below 0.40 V only after about 130 ns. Meeting the
  row needs a read that starts about 0.3 V below the limit on every
  bitline of the active group (a lower V_L, or bitlines held low and
  precharged ahead of the clock edge), which changes the level plan.

- The wlen-gated decoder took the local wordline to 50 % at 1.25 ns from
  clk at ss_cold against 0.8 ns, and the row decoder took 166 uW at tt
  against 100 uW (read bench). pre fell at 0.58 ns and wlen rose at
  0.64 ns, then five stages of predecoder, row NAND and driver followed,
  and every read swung the predecoder, row and group lines. The rows now
  follow the address registers alone and the enable reaches only the group
  lines, taken from pre through one inverter. A decoder deck (sequencer,
  row decoder and array with the bitlines held at 0.3 V, 44 reads of the
  read pattern) gave 1.165 ns at ss_cold and 118.7 uW at tt, with no
  deselected wordline above 0.07 V at a row change.
- The inverter on pre slowed pre from 0.58 to 0.65 ns at ss_cold. A
  nand2_2 for pre, a larger pre inverter and a 36 um group driver gave
  1.10 ns at ss_cold and 122.5 uW at tt (decoder deck). pre still falls at
  0.64 ns, because the nand2_2 loads the xnor. After pre the inverter, the
  group NAND3, the group driver and the local driver take 0.12, 0.12, 0.10
  and 0.12 ns.
- Ungated rows would again leave one off device in some row stacks in
  power-down, so the predecoders take rdy, which is low in power-down and
  steady while reading. The decoder then draws 0.53 uA at ff_hot (wake
  bench), against 0.51 uA before.
- With the faster wordline the dummy wordline rose before the heaviest
  local wordline reached 80 %. Its driver is now a sixth of the local
  driver, so it rises at 1.21 ns at ss_cold, after the local wordline's
  80 % point. In a 44-read short deck of the read bench the wordline took
  1.086 ns at ss_cold (1.246 ns before) and 0.70 ns at tt (0.81 ns
  before), with no read error. The row decoder took 128 uW at tt against
  168 uW before, still over its 100 uW, and the loads 182.5 uW against
  176 uW, because pre falls and rises about 30 ps later. The load drains at
  the 80 % point then show their precharge level, 1.003 V at ss_cold
  against 0.996 V before, when the early loads had begun to pull them
  down. The drains sit at 1.002 V through the precharge while the nodes
  are at 0.30 V, so the drain equalizer does not hold them at the node.
- 0.8 ns is out of reach while the enable comes through the sequencer's
  window logic, since the phase register, the xnor and pre's NAND take
  0.64 ns at ss_cold and four stages must follow. An enable from the clock
  itself (rdy and clk, held by wlen) would arrive before the address
  registers change, so it would raise the previous row's wordline in the
  new group, and was not taken. A register for the enable that clears at
  done would race with done's fall after the edge.
- The remaining decoder power comes from lines that swing in every read:
  the group line with the junctions of its 16 drivers, the reference group
  line, their NAND3 outputs and the enable, on top of about 0.45 pF of
  wordline gate. Narrower local drivers would cut the group line but add
  to the 0.12 ns of the last stage.

Layout
------

- In the first drawn comparator the ports t and rsv were shorted, because
  the pin picker took the low rectangle of a nand2's output, whose stub then
  ran over the via of an input pin. Each output now takes its highest wide
  rectangle, with the via near its top.
- LVS found 149 nets against 31, because the kit's via procedures in Magic
  converted the box width a second time under ``units microns`` and refused
  every 0.2 um via. The script paints its own vias.
- The kit generator's bent rppd left the pSD off its last head, and Magic
  writes no EXTBlock layer, so DRC failed and LVS saw no resistor. The
  resistors are drawn as straight segments joined on Metal1, with an
  EXTBlock mask hint over the poly.
- The generator put its pads too close on 0.3 um NMOS and on two-finger
  PMOS of l = 0.2 um (M1.b, M2.b, V1.b). A larger gate-to-contact space,
  joined gates and gate contacts on one side fixed it.
- The first extracted comparator did not decide even at 50 mV, because each
  latch node carried 20 to 30 fF of wiring and one side 3 fF more coupling.
  Wider track and spine pitches, mirrored and equal-length pair tracks and
  local spines bring it to 1.05 ns at ss_cold, still against 0.3 ns and
  0.71 ns on the schematic. Shared channels between rows were tried and
  were worse at tt.
- Magic's MIM.i wants Via4 at least 0.81 um from a MIM plate, which the
  KLayout deck did not flag. The bottom-plate via now sits on a Metal5 tab.
- The drawn comparator shows a systematic offset of about 2 to 2.7 mV,
  from about 1 fF of wiring imbalance on om/op and outs/outr (offset bench
  decks run on the extracted netlist at tt and ff_hot, outside the
  signoff benches).

Crossings
---------

- At ff_hot_rcslow V_L rises to 0.451 V and a node to 0.538 V, and at
  ss_cold_rcfast code0 falls to 0.093 V, because V_L and the servo target
  come from an rppd string that follows the resistor corner while the cells
  follow the transistors. Not mended yet (doc/crossings.rst).
- The offset bench stopped with "timestep too small" in its own or2 gate at
  ff_hot_rcslow. Not mended yet.

Whole macro benches
-------------------

- The first read bench ran at 3.4 CPU seconds a simulated nanosecond, which
  made 2.85 us about 2.7 hours. ngspice takes the print step as its largest
  internal step, and the deck asked for 20 ps. A 1 ns step with SPICE's
  default relative tolerance of 1e-3 brought it to about 1.3 s/ns.
- At 1.3 s/ns each Newton iteration still took about 14 ms for 2100 PSP
  devices, at close to five iterations a time point. A shunt of 1 TOhm from
  every node to ground (ngspice's rshunt) cut the run time of the same
  90 ns by 1.8 times with every figure equal to five digits, so the
  configuration sets it for every bench. KLU failed the operating point on
  a singular internal node of the PSP model and is not used.
- One levels run took 43 s. The tolerance of 1e-3 moves every gap by less
  than 0.1 mV and brings it to about 24 s, still above the 10 s target.
- The read bench still took 36 to 43 CPU minutes a corner after the two
  attempts above. A third round worked on the first 200 ns of the read deck
  at tt and ss_cold, each setting compared with the same window at a
  relative tolerance of 1e-4 (scratch runs, eight at a time on the machine).

  - Device load takes 83 % of the transient, about 14 ms a Newton
    iteration for 2057 PSP devices, at 4.3 iterations a time point and
    about 130 time points a cycle. The points gather after the rising edge
    (flops, decoder, wordline) and after the falling edge (latch, decoder,
    precharge).
  - Trapezoidal integration was 1.29 times faster, but at ss_cold it was
    2.2 mV and 0.10 ns off the 1e-4 run, where gear at 1e-3 is 0.8 mV and
    0.04 ns off, and it raised the smallest gap from 14.8 to 16.1 mV.
    chgtol = 1e-13 was 1.37 times faster and 4.2 mV off, and trtol = 14
    1.2 times faster and 1.1 mV off at tt. Trapezoidal integration with
    chgtol = 1e-13 changed the data outputs (13 edges against 17). vntol,
    abstol, itl4, maxord and an rshunt of 1 or 10 GOhm saved nothing, and
    the lower shunts moved the gaps by 6 to 7 mV. The deck keeps gear at
    1e-3.
  - One NMOS a cell removed 238 off devices and made the window 1.12 times
    faster.

  The devices left are the sequencer (480, of which 416 in 13 flops, the
  kit's smallest with a reset), the row decoder (436), the array (304), the
  read channel (281) and the column mux (264). Reaching 15 CPU minutes a
  corner needs about 2.5 times fewer device evaluations than this
  architecture has, so the target stays open in signoff/pending with the
  figure of the last CI run.
- A fourth round compared the first 200 ns of the read deck at tt (14
  reads after the wake count) with ``rusage all``, four runs at a time. The
  reference run took 296 CPU seconds: 11406 Newton iterations at 18.6 ms,
  of which device load is 84 %, over 2676 time points, 20 % of them
  rejected. This machine is slower per iteration than the one of the third
  round (14 ms).

  - trtol = 14 took 243 s, with 18 % fewer iterations and 27 % fewer
    rejected points. Access moved by 7 ps, every power part by less than
    1 %, every sense level by less than 0.4 mV and the highest bitline by
    4.5 mV, so the deck took it, until the ss_cold read of the next CI
    run stopped with it (below).
  - trtol = 25 and reltol = 2e-3 with trtol = 14 were 1.5 times faster
    but missed the bitline peak by 27 to 38 mV and moved done to pre by about
    30 ps, and chgtol = 1e-13 with trtol = 14 cut the wordline power from
    164 to 34 uW, so none of them is used.
  - Moving the address edges from 2 ns after the rising edge onto the
    falling edge, so that their breakpoints coincide with the clock's,
    saved nothing (287 s against 286 s). KLU from the same deck failed
    the operating point on the noise node of a row decoder PMOS.

  At about 41 CPU minutes a corner on this machine the read bench would
  still be 2.7 times its budget, so read_bench_cpu and ci_cpu stay open.
- One levels run still took about 24 s. Four ports give the impedance of
  all four nodes, so four operating points serve where seven did.
  Trapezoidal integration came within 0.35 mV of a run at 1e-4 with a
  0.1 ns step, where gear at 1e-3 was 0.9 mV off. Direct Newton fails at
  every operating point and gmin stepping then takes about 800 iterations,
  so source stepping alone was tried first. It needed about 130 iterations
  and brought a run to about 11 s, but in CI it failed in 2 of the 30
  sf_hot samples, which then ended in a failed transient operating point.
  The default order was put back, and a run took 12.3 to 20.8 s in the
  next CI run, beside the five read runs, still above the 10 s target.
- In the wake bench the power-down current never settled. At tt it averages
  70 nA from 60 to 110 ns after the clock stops and 47 nA from 610 to
  710 ns, and at ff_hot 1.69 and 1.59 uA, because vpb still creeps towards
  vdd. The bench keeps its 215 ns window, so the figure is on
  the high side. The run now ends just after the first read after the wake
  count and runs on to the second read only when the first is wrong, which
  saves about a fifth of the iterations.
- The CI run of dc1da2b, the first with trtol = 14 in the read deck, the
  bitline keepers, the new row decoder and the extracted comparator and
  loads together, lost the read at ss_cold: ngspice stopped with "timestep
  too small" at 2.232 us (node clk, just after a rising edge), so
  read_errors, access, bitline_limit, level_floor and precharge_order had
  no ss_cold figure and the run ended in SIGNOFF FAIL. The other four
  corners read with no error. The full ss_cold reads of the keepers and of
  the new row decoder, each alone and without trtol, had finished. trtol
  is back at its default in the read deck.
- In the same run one levels sample (ss_cold, sample 25) stopped with
  "timestep too small" at 35 ns on bias_gate, the node of the bench's own
  PMOS mirror that stands for the system's ibias source, so separation had
  no figure there. The sample stops the same way on its own. Damped
  trapezoidal integration (xmu = 0.4) finished it, moving the nominal gaps
  at ss_cold by at most 0.45 mV, but then stopped sample 5 at 5.4 ns on
  the same node. Gear integration finished both, but stopped sample 12 at
  65 ns on ibias (30-sample runs at ss_cold with ``signoff sim``). Each
  method stops one sample in thirty at ss_cold, always on the ibias input
  or the bench's mirror, which never happened in the run before the
  keepers and the extracted cells. The deck keeps plain trapezoidal
  integration, and the cause is still to be found.
- Every one of these stops comes 0.1 to 0.25 ns after sae, while an
  extracted latch regenerates. With ``set ngdebug`` ngspice reports the node
  as NaN, and the node it names is only the first unknown of the deck.
  ngspice restarts a rejected step from the last Newton iterate, and the
  kit's OSDI models read their terminal voltages from that iterate, so once
  an iterate has turned to NaN no shorter step can recover. A ninth of the
  overdrive run of offset sample 20 at ff_hot, repeated with its input moved
  in 2 uV steps, stopped in 18 of 40 runs with plain trapezoidal steps and in
  none of 40 with breakpoints every 10, 20, 30, 60, 100 or 150 ps for 0.6 ns
  after sae, which restart the step at first order. Levels sample 25 at
  ss_cold, with ibias moved in 1 nA steps, stopped in 12 of 12 runs and in
  none of 12 with breakpoints every 0.1 ns. A 10 aF shunt on every node
  (ngspice's cshunt) finished sample 25 but stopped offset sample 20 at
  ff_hot, so it was dropped. The levels and offset decks and the read and
  wake stimulus now put breakpoints every 0.1 ns for 0.7 ns after each sae
  edge, which adds 17 % time points to a levels run.
- The same run took 501 CPU minutes (64 minutes on 8 cores), against 289
  in the run before. The read runs took 59.5 to 63.1 CPU minutes, the
  levels runs 53 s on average against 17.8 s, and the offset runs 18.6 s
  against 7.8 s. The levels and offset benches now carry the extracted
  comparators (and the levels bench the extracted loads and the keepers).
  Side by side on one levels sample at ss_cold (four runs at a time), the
  schematic comparators and loads took 29 s and the extracted ones 38 s.
  The operating point's direct Newton fails, and gmin stepping takes 950 of
  the run's 5600 iterations. The keepers' share was not measured.
- A fifth round compared decks of the first 33 read cycles (340 ns) at
  ss_cold, tt and ff_hot, with ``rusage all`` and the user time of each
  run, at most three runs at a time. User time is not steady on a shared
  machine. The same ss_cold deck took 742 s beside two other runs and 916 s
  on a fully loaded machine, with equal iteration counts, so the settings
  were compared by their Newton iterations and by user time only between
  runs side by side.

  - The wake-count follower and the delay chain of the bias cost almost
    nothing a cycle. From 100 to 340 ns the bias before them took 17731
    iterations and the present one 17749. Its cost is the operating point:
    dynamic and true gmin stepping both fail in power-down, and source
    stepping then converges, which takes 2625 iterations against 330 and
    about a minute at ss_cold, sf_hot and fs_cold. A 33-cycle deck
    shows this as 16 %, but over the whole read it is about 2 %.
  - ``gminsteps=0`` goes to source stepping at once. It found the same
    operating point at all five corners (within 0.2 mV) and saved 60 to 90 s
    at ss_cold, sf_hot and fs_cold.
  - From 100 to 340 ns at ss_cold, trtol = 10 with four latch breakpoints
    0.15 ns apart and a 2 ns print step took 14.5 % fewer iterations than
    the present deck, and trtol = 12 with 0.5 ns address edges 15.6 %
    fewer, and trtol = 14 20.3 % fewer. Each breakpoint restarts the step
    at a tenth of the distance to the next one, so every corner of a
    source costs a few time points. The 0.5 ns address edges removed about
    2.5 of them a cycle.
  - With trtol = 12 and 0.5 ns address edges, the 33-cycle deck at tt took 575.5 s
    against 744.7 s side by side (22.7 % less). No data bit changed at any
    corner, and against the present settings access moved by at most
    15 ps, done to pre by 5 ps, the smallest gap by 0.2 mV, the lowest
    level at sae by 0.8 mV and every power part by at most 1 %. The
    highest bitline fell by 14 mV at ss_cold and 19 mV at tt. It is a
    spike about 1.1 ns after the rising edge, so it follows the step size.
    The ff_hot deck with four latch breakpoints finished.
  - Those settings stopped whole reads. In the CI run of e332e97 the reads
    at sf_hot and fs_cold ended with 'timestep too small' at 322.1 and
    351.0 ns, 1 to 2 ns after a rising edge, where the 0.5 ns address
    edges run. Decks of the first 420 ns at sf_hot stopped the same way at
    212.0 ns with trtol = 10 and at 402.1 ns with the default trtol, both
    with 0.5 ns address edges. The deck now keeps the default trtol and
    0.1 ns address edges, with four latch breakpoints, the 2 ns print step
    and ``gminsteps=0``.
- With those settings and the wake-count bias, each whole read took 86 to
  90 minutes in the CI run of bcc0b5e on 8 cores, all busy, and signoff
  stopped the reads at ss_cold and fs_cold at its 90-minute limit. The
  main reads are therefore split between two benches. read takes the wake
  count, the first 128 main reads and the 22 tail reads, and read2 the wake
  count and the other 128 main reads, after a read of the last word of the
  first half so that no transition of the order is lost. In the CI run of
  7b6b651 every read2 run ended in its post: the post named its waveform
  and values relative to the project's root, where signoff starts it,
  rather than the run folder, and CI failed. The measurement now takes
  ``--expect FILE`` and reads the rest from the run folder, with a test.

- The bench times that ``make check`` prints are ngspice's total analysis
  time, which this build takes from the wall clock. A short offset run at
  nice 19 on a loaded machine reported 15.5 s for 1.95 s of user time.
  They stand for CPU time only while every run has a core of its own, as
  in the CI runs on 8 cores, and overstate it when other work shares the
  machine. The CPU time of the whole of ``.ci/run`` comes from the shell.
