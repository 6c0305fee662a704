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

The whole macro is simulated at transistor level. The comparator and the
column load are drawn in Magic, clean in DRC and LVS in their own
configurations, and every bench simulates them extracted. The rest of the
macro is still simulated from its schematics.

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

## Pins

| pin | condition |
| --- | --- |
| ibias | 10 uA sunk from the system's current source. Half of it runs through the rppd divider that sets V_L and the servo's target, so V_L, every level and every gap scale with it: a current a fifth low takes a fifth off every gap. |
| clk | 100 MHz, duty cycle 48 to 52 %. The bitlines develop while clk is high and sae fires on the falling edge, so the sense and access times move by about 0.1 ns for every 1 % of duty. |
| pd | Power-down, active high, taken asynchronously. It is the sequencer's only reset: hold it high while the supply ramps and release it once vdd is within 1.08 to 1.32 V. Released during the ramp, the wake count and rdy start in any state, and rdy can rise while the bias is far from settled. |
| rdy | Rises at the fourth rising edge after pd is released; the read on that edge and every later one are valid. A rising edge closer to the release than the sequencer flops' recovery time is not counted, so rdy then rises one edge later. Released 0.3 ns (read benches), 8.0 ns (wake bench; release bench over mismatch at tt and ss_cold) and 9.4 ns after a rising edge (`signoff sim` wake runs), every read was right at every corner. |

## Results

The figures below come from the CI run of `.ci/run` on a clean clone of
commit 3e90298 on 8 cores. It ran `read` and `read2`, which read the
pattern in two halves, `wake` and `loop` at every corner, `release` with 10
mismatch samples at tt and ss_cold, `levels` and `offset` with 30 samples
at every corner, and the drawn cells' own configurations. The comparator
and the column load are extracted (capacitance only), every other block is
simulated from its schematic with junction areas and estimated wire loads,
and no row is judged on the model yet. Rows marked open stand in
signoff/pending with their figures.

| row | limit | result | worst corner | bench | status |
| --- | --- | --- | --- | --- | --- |
| read_typical, bit errors at tt | 0 | 0 of 150 reads | tt | read | met |
| read_errors, bit errors | 0 | 0 at every corner | | read | met |
| read2_errors, bit errors (own row) | 0 | 0 of 129 reads at every corner | | read2 | met |
| access, clock to valid data (52 % duty) | 6 ns | 6.364 ns (6.107 at sf_hot, 5.909 at tt) | ss_cold | read | open |
| active_power at tt | 400 uW | 594 uW | tt | read | open |
| wakeup | 60 ns | 45.5 ns released 0.3 ns after a rising edge (37.8 ns released 2 ns before one) | ss_cold | wake (45.5 ns: `signoff sim` wake run of 15d52d1) | met |
| wake_errors, wrong reads of eight after a release 2 ns before an edge (own row) | 0 | 0 at every corner | | wake | met |
| wake_errors_mismatch, the same over 10 samples at tt and ss_cold (own row) | 0 | 0 | | release | met |
| wakeup_mismatch, 10 samples at tt and ss_cold (own row) | 60 ns | 37.97 ns | ss_cold | release | met |
| powerdown_current at ff_hot | 2 uA | 1.79 uA | ff_hot | wake | met |
| offset_sigma, 30 samples | 4 mV | 2.27 mV | ff_hot | offset | met |
| separation, mean minus 3 sigma, 30 samples | at least 20 mV | 21.4 mV | fs_cold | levels | met |
| bias_stability, phase margin (loads on and off) | at least 60 deg | 64.0 deg | sf_hot | loop | met |
| bitline_limit, read2_bitline_limit (own rows) | 0.4 V | 0.728 V (read2 0.725 V) | ff_hot | read, read2 | open |
| level_floor, read2_level_floor (own rows) | at least 0.1 V | 0.056 V (read2 0.049 V) | ss_cold | read, read2 | open |
| precharge_order, read2_precharge_order (own rows) | at least 0 ns | 0.235 ns | ff_hot | read, read2 | met |
| node_time_constant, code 3 (own row) | 2.4 ns | 4.47 ns | sf_hot | levels | open |
| decision_time, drawn comparator (own row) | 0.3 ns | 0.66 ns extracted | ss_cold | decision | open |
| current_spread, drawn column load (own row) | 1 % | 0.23 % extracted | ss_cold | mirror | met |
| model_agreement | 15 % | not built | | model | open |
| logic_bench, logic_reset | 0 | not built | | logic | open |
| flow_violations, flow_slack | 0, 0 ns | not built | | flow | open |

The stretch rows (access at most 4 ns, offset sigma at most 2 mV) are
printed and gate nothing. Offset sigma is 1.83, 2.19, 2.27, 2.26 and
1.73 mV at tt, ss_cold, ff_hot, sf_hot and fs_cold, the separation 25.0,
23.3, 27.6, 24.3 and 21.4 mV, and code 3's time constant 2.71, 3.04, 2.68,
4.47 and 1.84 ns.

level_floor and part of bitline_limit come from the first reads after the
wake count, while the bias is still settling. In read2, code 0 reads at
0.049 V (ss_cold) to 0.073 V (sf_hot) in the second read after the wake
count. Its level at each read, taken from the waveforms of `signoff sim`
read2 runs of 7b6b651 (the same deck), is 0.102 V or more from the 20th
read on, 230 ns after the release, at every corner. The rest of bitline_limit is the rising local
wordline, which lifts the unselected bitlines of its group above V_L.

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

The read benches read all 256 words in an order that puts every code after
every other code in the same column, in another column of the group and in
another group, at 48 % clock duty. The order is split in two so that no
run takes the whole read. `read` takes the first 128 words, then 22 reads
at 52 % duty for the access time, and `read2` the last word of the first
half and the other 128. Each starts with its own wake count after a release
0.3 ns after a rising edge. The figures below come from `read` in the CI
run of 3e90298.

| figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
| --- | --- | --- | --- | --- | --- |
| access, 52 % duty (ns) | 5.91 | 6.36 | 5.71 | 6.11 | 5.79 |
| clock to heaviest wordline (ns) | 0.69 | 1.07 | 0.51 | 0.86 | 0.57 |
| falling clock to sae (ns) | 0.06 | 0.08 | 0.04 | 0.06 | 0.05 |
| sae to done (ns) | 0.49 | 0.83 | 0.34 | 0.69 | 0.41 |
| last latch output to data (ns) | 0.21 | 0.35 | 0.14 | 0.26 | 0.17 |
| done to pre rising (ns) | 0.33 | 0.53 | 0.23 | 0.42 | 0.27 |
| smallest gap at the sense instant (mV) | 12.7 | 9.4 | 14.3 | 17.5 | 10.4 |
| lowest data level at the sense instant (V) | 0.070 | 0.056 | 0.075 | 0.080 | 0.065 |
| bd before the rising edges (V) | 0.36 to 0.39 | 0.30 to 0.34 | 0.37 to 0.41 | 0.34 to 0.40 | 0.38 to 0.39 |
| highest bitline or node (V) | 0.639 | 0.517 | 0.728 | 0.593 | 0.677 |
| power (uW) | 594 | 471 | 716 | 445 | 777 |

The smallest gaps and the lowest levels fall in the first reads after the
wake count. At tt the power splits into loads and precharge 190 uW,
comparators and outputs 127 uW, wordline drivers with the dummy wordline
127 uW, sequencer and mux select lines 101 uW, bias 46 uW and the ibias pin
4 uW. In the same run `read2` read its 129 words right at every corner,
with smallest gaps of 11.5 mV (ss_cold) to 16.1 mV (sf_hot), code 0 at
0.049 V at the lowest (ss_cold), the highest bitline at 0.725 V (ff_hot)
and 585 uW at tt.

## Wake-up

The wake bench starts powered down, releases pd 8.0 ns after a rising
clock edge, 2 ns before the next, and judges the eight reads from the edge
that raises rdy against the contents. rdy rises at the fourth rising edge
after the release, 30 to 40 ns after it depending on the phase, so a late
release leaves the bias the least time. pd is then asserted again, the
clock stops and the power-down current is averaged from 60 to 210 ns after
the stop. The release bench repeats the release and the eight reads over
mismatch.

| figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
| --- | --- | --- | --- | --- | --- |
| wrong reads of the eight | 0 | 0 | 0 | 0 | 0 |
| release to the first correct read (ns) | 37.4 | 37.8 | 37.2 | 37.6 | 37.3 |
| smallest gap in the eight reads (mV) | 13.6 | 9.9 | 16.0 | 17.4 | 10.9 |
| power-down current (uA) | 0.095 | 0.047 | 1.79 | 0.48 | 0.093 |

The figures come from the CI run of 3e90298. During the wake count a
follower holds vclamp on a reference branch of its own and a second diode
keeps pg near its value through the kick, and the kick diode holds vpb
until just after the loads of the first read switch on. In the same run
the release bench read every word right in each of the 10 samples, with
the first correct read 37.41 to 37.44 ns after the release at tt and 37.81
to 37.97 ns at ss_cold, and smallest gaps of 12.9 to 13.9 mV and 9.0 to
10.3 mV. `signoff sim` wake runs with the release moved by
`--at release_offset` also read every word right, 9.4 ns after an edge at
every corner, 5.0 ns after one at sf_hot and 0.3 ns after one at ss_cold,
and so did ten mismatch samples at tt released 9.4 ns after an edge
(design failures).

## Drawn cells

`make layout` draws the comparator and the column load with
layout/readchan.tcl. Both are keyed in signoff/fogquad.toml, so every bench
of the macro simulates them extracted (capacitance only), and each has its
own configuration, clean in DRC in the kit's KLayout deck and in LVS:

| cell | configuration | own row | limit | result |
| --- | --- | --- | --- | --- |
| comparator | signoff/comparator.toml | decision_time, sae to t at 10 mV | 0.3 ns | 0.66 ns at ss_cold, open |
| colload | signoff/colload.toml | current_spread, node from 0.10 to 0.35 V | 1 % | 0.23 % at ss_cold, met |

![comparator and column load](doc/readchan_layout.png)

The picture is written by `make layout-png` (scripts/layout_png.py) from
the GDS of `make layout`. The comparator's two input pairs are
common-centroid with dummies at both ends. Each column load has its six
load fingers between two dummies, but the four loads are four copies of
one cell, not one common-centroid array, and the references, the data
column slice, the replica, the follower, the equalizer and the keepers are
not drawn yet, so they stay on the schematic.

The comparator's decision time by corner:

| | tt | ss_cold | ff_hot | sf_hot | fs_cold |
| --- | --- | --- | --- | --- | --- |
| decision, extracted (ns) | 0.40 | 0.66 | 0.28 | 0.53 | 0.31 |

The figures are from `signoff run signoff/comparator.toml` in the CI run of
3e90298. On the schematic the decision takes 0.44 ns at ss_cold
(`signoff sim signoff/comparator.toml decision --schematic --corner ss_cold`).

The latch has two stages. The PMOS input pair charges ps and pr from vss
when sae rises, and ps and pr drive the NMOS inputs of a StrongARM stage
whose outputs are precharged high, so its cross pair starts with full gate
drive. This replaces the single StrongARM of the plan, which took 0.71 ns
at ss_cold on the schematic. outs and outr go straight into the SR latch.
The control buffers, the SR latch, the NMOS and PMOS devices of the latch
and the preamplifier tail are drawn in rows of their own, so the rows that
carry outs and outr hold few tracks. The latch outputs run on the tracks
next to their rows in an order that keeps them within 0.2 fF of each other
(15.3 and 15.2 fF of extracted wiring), because an imbalance of 1.2 fF
moved the mean trip point by 7.6 mV at ff_hot. The fall of t passes two
gates of the SR latch, which makes it the slower edge.

## Crossings

`make crossings` runs the levels, offset, loop and wake benches once at six
crossings of process, supply, temperature and passives, outside CI.
doc/crossings.rst holds the results. The resistors at their worst case
against fast transistors lift V_L to 0.45 V, and at their best case against
slow transistors put code 0 at 0.093 V. Both are listed there and not yet
mended.

## CPU time

`make check` ends with ngspice's total analysis time of every run, summed
by bench, and `.ci/run` with its own CPU time. This ngspice build takes the
analysis time from the wall clock, so a run's figure is its CPU time only
while it has a core of its own, as in the CI run of 689d63f on 8 cores,
from whose log the figures below come.

| bench | runs | minutes | a run | target |
| --- | --- | --- | --- | --- |
| read | 5 | 200.5 | 38.5 to 42.3 min | 25 min a corner for read and read2 together |
| read2 | 5 | 171.6 | 32.8 to 36.0 min | (with read) |
| wake | 5 | 21.8 | 3.7 to 5.0 min | |
| release | 20 | 83.7 | 3.2 to 6.1 min | |
| levels | 155 | 160.3 | 46.9 to 96.9 s (62.1 on average) | 10 s |
| offset | 150 | 46.9 | 14.5 to 29.5 s (18.8 on average) | 8 s |
| loop | 5 | 1.0 | under 16 s | |
| whole of `.ci/run` (CPU) | | 700 (91 minutes on 8 cores) | | at most 200 |

The read of one corner takes about 74 minutes against its 25, and the
levels and offset runs 6.2 and 2.4 times their share, so a 2-core machine
would not finish within CI's 120 minutes. What was tried, with the
figures, is in doc/failures.rst, and each stands open in signoff/pending.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells/ | leaf cells as xschem schematics |
| spice/ | readchan and the top level, hand-written SPICE |
| rtl/ | the sequencer in SystemVerilog |
| layout/ | the Magic script that draws the read channel (the comparator and the column load so far) |
| scripts/ | array generator, bench stimulus, sequencer synthesis and netlister, measurement scripts, the layout picture |
| benches/ | the ngspice decks of the signoff benches, and the crossing corners |
| signoff/ | the configurations, the copy of the locked limits and the pending list |
| tests/ | tcltest files, cases/ with our own inputs |
| doc/ | the design review table, the design failure notes, the crossings and the layout picture |
