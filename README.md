# fogquad

fogquad is a mask ROM hard macro on IHP SG13G2 that holds 256 two-bit words
in a 16 by 16 array, one sg13_lv NMOS a cell. The drawn width of each cell
encodes two bits. A read compares the cell's bitline level with three
reference columns whose widths lie between the four cell sizes, as in the
classic 4-valued ROM, and a gate decoder turns the three decisions into d1
and d0. The macro reads one word every 10 ns cycle from 1.2 V (1.08 to
1.32 V, -20 to 85 C) and has a power-down pin with a defined wake-up. The
ROM contents are data: a Tcl generator writes the array netlist from a hex
file.

The whole macro is simulated at transistor level from its schematics. The
comparator is also drawn in Magic (clean in DRC and LVS in its own
configuration, signoff/comparator.toml), but the macro's rows are still
judged on the schematic.

## Block diagram

```
   a[7:0] clk pd                                           ibias
      |    |   |                                             |
 +----v----v---v------+  done                         +------v------+
 | sequencer (kit     |<---------------------+        | bias, servo |-- vclamp, vpb
 | standard cells)    |                      |        +-------------+
 +--+-----+-----+--+--+                      |
  ra|  wlen  pre|  |sae                      |
 +--v-----v--+  |  |      16 data columns     3 reference columns
 |  rowdec   |--+--+----> [ array 16 x 16 ] [ ref01 ref12 ref23 ]
 | NAND, INV |  |  |        bl[15:0]            rbl[2:0]
 +-----------+  |  |     +------v------+          |
                |  |     | colmux 4x4  |  (always-on gates and dummies)
                |  |     +------v------+          |
                |  |            bd            rb0 rb1 rb2
                |  |   +--------v-----------------v--------------+
                +--+-->| readchan: colload x4, follower, equalizer|
                       | comparator x3 (preamp, StrongARM, SR)    |
                       | thermdec and output drivers              |--> d[1:0], rdy
                       +------------------------------------------+
```

## Results

Every figure below is from the schematic, with junction areas and estimated
wire loads, simulated in ngspice by the signoff benches of the CI run of
`.ci/run` on a clean clone of commit 62729a4: `read` and `wake` at all five
corners, `levels` and `offset` with 30 mismatch samples at every corner, and
`loop` at every corner. No row of the macro is judged on an extracted
layout or on the model yet. Rows marked open stand in signoff/pending with
their figures, and `make check` prints the same table from its own run.

| row | limit | result | worst corner | bench | status |
| --- | --- | --- | --- | --- | --- |
| read_typical, bit errors at tt | 0 | 0 of 278 reads | tt | read | met |
| read_errors, bit errors | 0 | 0 at every corner | | read | met |
| access, clock to valid data (52 % duty) | 6 ns | 6.34 ns (5.89 at tt) | ss_cold | read | open |
| active_power at tt | 400 uW | 646 uW | tt | read | open |
| wakeup | 60 ns | 45.9 ns | ss_cold | wake | met |
| powerdown_current at ff_hot | 2 uA | 1.61 uA | ff_hot | wake | met |
| offset_sigma, 30 samples | 4 mV | 3.05 mV | ff_hot | offset | met |
| separation, mean minus 3 sigma, 30 samples | at least 20 mV | 21.9 mV | ff_hot | levels | met |
| bias_stability, phase margin (loads on and off) | at least 60 deg | 61.5 deg | sf_hot | loop | met |
| bitline_limit (own row) | 0.4 V | 0.653 V | ff_hot | read | open |
| level_floor (own row) | at least 0.1 V | 0.021 V | ss_cold | read | open |
| precharge_order (own row) | at least 0 ns | 0.22 ns | ff_hot | read | met |
| decision_time, drawn comparator (own row) | 0.3 ns | 0.68 ns extracted (0.45 schematic) | ss_cold | decision | open |
| model_agreement | 15 % | not built | | model | open |
| logic_bench, logic_reset | 0 | not built | | logic | open |
| flow_violations, flow_slack | 0, 0 ns | not built | | flow | open |

The stretch rows (access at most 4 ns, offset sigma at most 2 mV) are
printed and gate nothing. Offset sigma is 1.99, 1.78, 3.05, 2.44 and
1.72 mV at tt, ss_cold, ff_hot, sf_hot and fs_cold, and separation 25.6,
23.4, 21.9, 23.0 and 23.4 mV.

level_floor and part of bitline_limit come from the first reads after the
wake count, while vpb is still 0.2 to 0.3 V off its settled value (the
release kick does not yet do its job). Settled reads keep code 0 above
0.10 V at every corner.

## Commands

Read the pattern at the typical corner:

```
make read-tt
```

Run every test: build from source (schematic netlists, the generated array,
the synthesised sequencer), the unit tests of the scripts, `signoff run` on
every configuration in signoff/, and the list of open items:

```
make check
```

`.ci/run` installs what it needs and calls `make check`.

## Tools

The project needs:

- `signoff`, the project's sign-off tool. Only a run that ends in
  SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
  failed is on the pending list.
- ngspice 45 with the kit's OSDI models, xschem, Yosys with read_slang,
  Magic, Netgen and KLayout, tclsh 8.6 with tcllib, GNU make.
- The IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk).

## Read bench

The read bench reads all 256 words in an order that puts every code after
every other code in the same column, in another column of the group and in
another group, at 48 % clock duty, then 22 reads at 52 % duty for the access
time. The figures below are from the same CI run (schematic) and show
where the time and power go.

| figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
| --- | --- | --- | --- | --- | --- |
| access, 52 % duty (ns) | 5.89 | 6.34 | 5.69 | 6.06 | 5.77 |
| clock to heaviest wordline (ns) | 0.81 | 1.25 | 0.60 | 1.02 | 0.66 |
| falling clock to sae (ns) | 0.06 | 0.08 | 0.04 | 0.06 | 0.05 |
| sae to done (ns) | 0.50 | 0.88 | 0.35 | 0.60 | 0.41 |
| last latch output to data (ns) | 0.20 | 0.32 | 0.14 | 0.25 | 0.17 |
| done to pre rising (ns) | 0.31 | 0.49 | 0.22 | 0.38 | 0.25 |
| smallest gap at the sense instant (mV) | 6.1 | 3.4 | 8.5 | 7.0 | 4.4 |
| bd before the rising edges (V) | 0.34 to 0.45 | 0.28 to 0.33 | 0.35 to 0.54 | 0.32 to 0.41 | 0.36 to 0.46 |
| highest bitline or node (V) | 0.497 | 0.348 | 0.653 | 0.479 | 0.490 |
| power (uW) | 646 | 510 | 794 | 491 | 836 |

The smallest gaps also fall in the first reads after the wake count. At tt
the power splits into loads and precharge 185 uW, wordline drivers with the
dummy wordline 166 uW, sequencer and mux select lines 144 uW, comparators
and outputs 103 uW, bias 45 uW and the ibias pin 4 uW.

The wake bench wakes the macro in 45.3 to 45.9 ns and draws 1.61 uA in
power-down at ff_hot (0.51 uA in the row decoder, 0.45 uA in the sequencer
and mux logic, 0.28 uA in the comparators, 0.28 uA in the bias). At the
first read after the release vpb is 216 to 317 mV off its settled value,
and that read keeps only 4.8 to 8.6 mV between bd and its nearest
reference (`wake_gap_mv`).

## Drawn comparator

`make layout` draws the comparator with layout/readchan.tcl, both input
pairs common-centroid with dummies at both ends. signoff/comparator.toml
passes DRC in the kit's KLayout deck and LVS, and holds the cell alone to
its decision time from sae to t (benches/decision.sp), which is open:

| | tt | ss_cold | ff_hot | sf_hot | fs_cold |
| --- | --- | --- | --- | --- | --- |
| decision, schematic (ns) | 0.28 | 0.45 | 0.21 | 0.37 | 0.23 |
| decision, extracted (ns) | 0.43 | 0.68 | 0.31 | 0.56 | 0.33 |

The extracted figures are from `signoff run signoff/comparator.toml`, the
schematic ones from `signoff sim signoff/comparator.toml decision
--schematic` at each corner.

The latch has two stages. The PMOS input pair charges ps and pr from vss
when sae rises, and ps and pr drive the NMOS inputs of a StrongARM stage
whose outputs are precharged high, so its cross pair starts with full gate
drive. outs and outr go straight into the SR latch. The control buffers,
the SR latch, the NMOS and PMOS devices of the latch and the preamplifier
tail are drawn in rows of their own, so the rows that carry outs and outr
hold few tracks. Each latch output still carries 19 to 20 fF of extracted
wiring, 4 fF of it to the other output, and the fall of t passes two gates
of the SR latch, which makes it the slower edge.

## Crossings

`make crossings` runs the levels, offset, loop and wake benches once at six
crossings of process, supply, temperature and passives, outside CI.
doc/crossings.rst holds the results. The resistors at their worst case
against fast transistors lift V_L to 0.45 V, and at their best case against
slow transistors put code 0 at 0.093 V. Both are listed there and not yet
mended.

## CPU time

`make check` ends with ngspice's total analysis time of every run, summed
by bench, and `.ci/run` with its own CPU time. The figures below are from
the CI log of the run above on 8 cores. ngspice's analysis time is counted
by the clock of each run, and the levels and offset runs shared the machine
with the five read runs.

| bench | runs | CPU minutes | a run | target a run |
| --- | --- | --- | --- | --- |
| read | 5 | 217.6 | 38.3 to 54.2 min (42.2 at tt) | 15 min |
| wake | 5 | 7.6 | 1.0 to 2.7 min | |
| levels | 150 | 44.5 | 14.7 to 24.9 s (17.8 on average) | 10 s |
| offset | 150 | 19.6 | 5.7 to 11.2 s (7.8 on average) | 10 s |
| loop | 5 | 0.2 | under 3 s | |
| comparator configuration (DRC, LVS, extraction, decision) | | under 1 | | |
| whole of `.ci/run` | | 289 (55 minutes) | | about 150 |

The read bench is out of its share, and with it the whole run. What was
tried, with the figures, is in doc/failures.rst, and both stand open in
signoff/pending.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells/ | leaf cells as xschem schematics |
| spice/ | readchan and the top level, hand-written SPICE |
| rtl/ | the sequencer in SystemVerilog |
| layout/ | the Magic script that draws the read channel (the comparator so far) |
| scripts/ | array generator, bench stimulus, sequencer synthesis and netlister, measurement scripts |
| benches/ | the ngspice decks of the signoff benches, and the crossing corners |
| signoff/ | the configurations, the copy of the locked limits and the pending list |
| tests/ | tcltest files, cases/ with our own inputs |
| doc/ | the design review table, the design failure notes and the crossings |
