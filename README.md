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

## Results

The figures below come from three runs, each named in the table. The CI
run of `.ci/run` on a clean clone of commit 683ee54 gave `levels` and
`offset` with 30 mismatch samples at every corner, `loop` at every corner
and the drawn cells' own configurations. In that run four of the five read
runs ran past signoff's 90-minute limit, with a wake-up bias that has since
been taken out again (design failures), so the read and wake figures come
from the CI run of dc1da2b at tt, ff_hot, sf_hot and fs_cold and from
`signoff sim signoff/fogquad.toml read --corner ss_cold` at commit da00937.
Since those read runs the benches put breakpoints through each latch
regeneration, and the comparator has balanced latch wiring and a wider
first-stage tail. No full read has been run of the macro as it stands. The
comparator and the column load are extracted (capacitance only), every
other block is simulated from its schematic with junction areas and
estimated wire loads, and no row is judged on the model yet. Rows marked
open stand in signoff/pending with their figures.

| row | limit | result | worst corner | bench and run | status |
| --- | --- | --- | --- | --- | --- |
| read_typical, bit errors at tt | 0 | 0 of 278 reads | tt | read, dc1da2b | met |
| read_errors, bit errors | 0 | 0 at every corner | | read, dc1da2b and da00937 | met |
| access, clock to valid data (52 % duty) | 6 ns | 6.415 ns (6.135 at sf_hot, 5.954 at tt) | ss_cold | read, da00937 and dc1da2b | open |
| active_power at tt | 400 uW | 587 uW | tt | read, dc1da2b | open |
| wakeup | 60 ns | 45.9 ns | ss_cold | wake, dc1da2b | met |
| powerdown_current at ff_hot | 2 uA | 1.60 uA | ff_hot | wake, dc1da2b | met |
| offset_sigma, 30 samples | 4 mV | 2.27 mV | ff_hot | offset, 683ee54 | met |
| separation, mean minus 3 sigma, 30 samples | at least 20 mV | 21.4 mV | fs_cold | levels, 683ee54 | met |
| bias_stability, phase margin (loads on and off) | at least 60 deg | 64.0 deg | sf_hot | loop, 683ee54 | met |
| bitline_limit (own row) | 0.4 V | 0.848 V | ff_hot | read, dc1da2b | open |
| level_floor (own row) | at least 0.1 V | 0.021 V (0.034 at fs_cold) | ss_cold | read, da00937 and dc1da2b | open |
| precharge_order (own row) | at least 0 ns | 0.23 ns | ff_hot | read, dc1da2b | met |
| node_time_constant, code 3 (own row) | 2.4 ns | 4.47 ns | sf_hot | levels, 683ee54 | open |
| decision_time, drawn comparator (own row) | 0.3 ns | 0.66 ns extracted | ss_cold | decision, 683ee54 | open |
| current_spread, drawn column load (own row) | 1 % | 0.23 % extracted | ss_cold | mirror, 683ee54 | met |
| model_agreement | 15 % | not built | | model | open |
| logic_bench, logic_reset | 0 | not built | | logic | open |
| flow_violations, flow_slack | 0, 0 ns | not built | | flow | open |

The stretch rows (access at most 4 ns, offset sigma at most 2 mV) are
printed and gate nothing. Offset sigma is 1.83, 2.19, 2.27, 2.26 and
1.73 mV at tt, ss_cold, ff_hot, sf_hot and fs_cold, the separation 25.0,
23.3, 27.6, 24.3 and 21.4 mV, and code 3's time constant 2.71, 3.04, 2.68,
4.47 and 1.84 ns. The levels and loop runs of 683ee54 carry the wake-up
bias that was taken out again, which is held off in both benches and moved
no level by more than 0.3 mV at tt.

level_floor and part of bitline_limit come from the first reads after the
wake count, while vpb is still 0.2 to 0.3 V off its settled value, because
vclamp settles only about 40 ns after release. Settled reads keep code 0
above 0.10 V at every corner. The rest of bitline_limit is the rising local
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

The read bench reads all 256 words in an order that puts every code after
every other code in the same column, in another column of the group and in
another group, at 48 % clock duty, then 22 reads at 52 % duty for the access
time. The figures below show where the time and power go, at tt, ff_hot,
sf_hot and fs_cold from the CI run of dc1da2b and at ss_cold from the
`signoff sim` run of da00937.

| figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
| --- | --- | --- | --- | --- | --- |
| access, 52 % duty (ns) | 5.95 | 6.42 | 5.74 | 6.14 | 5.82 |
| clock to heaviest wordline (ns) | 0.70 | 1.07 | 0.51 | 0.87 | 0.57 |
| falling clock to sae (ns) | 0.06 | 0.08 | 0.04 | 0.06 | 0.05 |
| sae to done (ns) | 0.54 | 0.90 | 0.36 | 0.67 | 0.44 |
| last latch output to data (ns) | 0.21 | 0.35 | 0.15 | 0.26 | 0.17 |
| done to pre rising (ns) | 0.33 | 0.53 | 0.23 | 0.40 | 0.26 |
| smallest gap at the sense instant (mV) | 8.3 | 5.5 | 12.6 | 13.2 | 5.0 |
| bd before the rising edges (V) | 0.36 to 0.45 | 0.29 to 0.33 | 0.37 to 0.55 | 0.34 to 0.42 | 0.38 to 0.45 |
| highest bitline or node (V) | 0.670 | 0.520 | 0.848 | 0.587 | 0.704 |
| power (uW) | 587 | 466 | 709 | 438 | 770 |

The smallest gaps fall in the first reads after the wake count. At tt the
power splits into loads and precharge 191 uW, comparators and outputs
126 uW, wordline drivers with the dummy wordline 120 uW, sequencer and mux
select lines 100 uW, bias 45 uW and the ibias pin 4 uW. Against the CI
run before dc1da2b, the row decoder (rows from the address registers, the enable on
the group lines only) saved 46 uW and the select lines that move only with
the column address about 44 uW, while the comparators and outputs rose from
103 to 126 uW, because their extracted wiring outweighs the 9 uW that the
two-stage latch saved on the schematic.

In the CI run of dc1da2b the wake bench wakes the macro in 45.3 to 45.9 ns
and draws 1.60 uA in power-down at ff_hot. At the first read after the release vpb is 206 to
280 mV off its settled value, and that read keeps only 11.6 to 25.2 mV
between bd and its nearest reference (`wake_gap_mv`).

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
683ee54. On the schematic the decision takes 0.44 ns at ss_cold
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
while it has a core of its own. The figures below are from the CI log of
683ee54 on 8 cores, whose first 20 minutes shared the machine with an
earlier CI run, so its bench figures overstate the CPU time.

| bench | runs | minutes | a run | target a run |
| --- | --- | --- | --- | --- |
| read | 1 of 5 | 87.5 (ff_hot) | four runs stopped at signoff's 90-minute limit | 15 min |
| wake | 5 | 25.8 | 4.1 to 6.1 min | |
| levels | 155 | 172.9 | 51.6 to 98.7 s (66.9 on average) | 10 s |
| offset | 150 | 62.3 | 16.0 to 41.4 s (24.9 on average) | 10 s |
| loop | 5 | 1.4 | under 20 s | |
| whole of `.ci/run` (CPU) | | 659 (91 minutes) | | about 150 |

In the CI run of dc1da2b, which had the machine to itself, a read took 59.5
to 63.1 minutes, a levels run 53 s and an offset run 18.6 s, and the whole
of `.ci/run` 501 CPU minutes. Since then the latch breakpoints added about
12 % to a read and 17 % to the time points of a levels run, and the
comparator's wider tail about 4 % to a read (decks of the first 33 read
cycles at ss_cold). The read bench is far out of its share, and the levels
and offset benches too. What was tried, with the figures, is in
doc/failures.rst, and each stands open in signoff/pending.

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
