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

The figures below come from the CI run of `.ci/run` on a clean clone of
commit dc1da2b: `read` and `wake` at all five corners, `levels` and `offset`
with 30 mismatch samples at every corner, and `loop` at every corner. The
comparator and the column load are extracted (capacitance only), every
other block is simulated from its schematic with junction areas and
estimated wire loads, and no row is judged on the model yet. That run ended
in SIGNOFF FAIL, because the read at ss_cold stopped with "timestep too
small" at 2.23 us and one levels sample at ss_cold stopped the same way, so
the rows that rest on them have no ss_cold figure (see the design
failures). Since that run the read deck is back at SPICE's default
truncation error, and no full CI run has been made of it. The levels
sample fails with every integration method tried (one sample in thirty at
ss_cold each), so that failure stays. Rows marked open stand in signoff/pending with
their figures.

| row | limit | result | worst corner | bench | status |
| --- | --- | --- | --- | --- | --- |
| read_typical, bit errors at tt | 0 | 0 of 278 reads | tt | read | met |
| read_errors, bit errors | 0 | 0 at tt, ff_hot, sf_hot and fs_cold; no figure at ss_cold | | read | failed (run stopped) |
| access, clock to valid data (52 % duty) | 6 ns | 6.135 ns (5.954 at tt); no figure at ss_cold | sf_hot | read | open |
| active_power at tt | 400 uW | 587 uW | tt | read | open |
| wakeup | 60 ns | 45.9 ns | ss_cold | wake | met |
| powerdown_current at ff_hot | 2 uA | 1.60 uA | ff_hot | wake | met |
| offset_sigma, 30 samples | 4 mV | 2.67 mV | ff_hot | offset | met |
| separation, mean minus 3 sigma, 30 samples | at least 20 mV | no figure (one ss_cold sample stopped) | | levels | failed (run stopped) |
| bias_stability, phase margin (loads on and off) | at least 60 deg | 64.0 deg | sf_hot | loop | met |
| bitline_limit (own row) | 0.4 V | 0.848 V; no figure at ss_cold | ff_hot | read | open |
| level_floor (own row) | at least 0.1 V | 0.034 V; no figure at ss_cold | fs_cold | read | open |
| precharge_order (own row) | at least 0 ns | 0.23 ns; no figure at ss_cold | ff_hot | read | failed (run stopped) |
| node_time_constant, code 3 (own row) | 2.4 ns | 4.48 ns | sf_hot | levels | open |
| decision_time, drawn comparator (own row) | 0.3 ns | 0.68 ns extracted | ss_cold | decision | open |
| current_spread, drawn column load (own row) | 1 % | 0.23 % extracted | ss_cold | mirror | met |
| model_agreement | 15 % | not built | | model | open |
| logic_bench, logic_reset | 0 | not built | | logic | open |
| flow_violations, flow_slack | 0, 0 ns | not built | | flow | open |

The stretch rows (access at most 4 ns, offset sigma at most 2 mV) are
printed and gate nothing. Offset sigma is 2.22, 2.58, 2.67, 2.49 and
2.00 mV at tt, ss_cold, ff_hot, sf_hot and fs_cold, and code 3's time
constant 2.71, 3.05, 2.69, 4.48 and 1.84 ns. Outside CI, `signoff sim signoff/fogquad.toml levels --corner ff_hot
--samples 30` gave a separation of 25.5 mV with the keepers and the
schematic comparator and load, and 23.6 mV with the extracted comparator
and load before the keepers.

level_floor and part of bitline_limit come from the first reads after the
wake count. The bias itself now settles within the count, with vclamp and
vpb within 20 mV of their static values at the first read edge (wake
bench). When the loads switch on after the long precharge, however, their
channel charge lifts vpb by about 0.1 V, and the references take over
100 ns to reach their levels. Settled reads keep code 0 above 0.10 V at
every corner. The rest of bitline_limit is the rising local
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
time. The figures below are from the same CI run and show where the time
and power go. The ss_cold run stopped at 2.23 us and gave none.

| figure | tt | ff_hot | sf_hot | fs_cold |
| --- | --- | --- | --- | --- |
| access, 52 % duty (ns) | 5.95 | 5.74 | 6.14 | 5.82 |
| clock to heaviest wordline (ns) | 0.70 | 0.51 | 0.87 | 0.57 |
| falling clock to sae (ns) | 0.06 | 0.04 | 0.06 | 0.05 |
| sae to done (ns) | 0.54 | 0.36 | 0.67 | 0.44 |
| last latch output to data (ns) | 0.21 | 0.15 | 0.26 | 0.17 |
| done to pre rising (ns) | 0.33 | 0.23 | 0.40 | 0.26 |
| smallest gap at the sense instant (mV) | 8.3 | 12.6 | 13.2 | 5.0 |
| bd before the rising edges (V) | 0.36 to 0.45 | 0.37 to 0.55 | 0.34 to 0.42 | 0.38 to 0.45 |
| highest bitline or node (V) | 0.670 | 0.848 | 0.587 | 0.704 |
| power (uW) | 587 | 709 | 438 | 770 |

The smallest gaps fall in the first reads after the wake count. At tt the
power splits into loads and precharge 191 uW, comparators and outputs
126 uW, wordline drivers with the dummy wordline 120 uW, sequencer and mux
select lines 100 uW, bias 45 uW and the ibias pin 4 uW. Against the run
before, the row decoder (rows from the address registers, the enable on
the group lines only) saved 46 uW and the select lines that move only with
the column address about 44 uW, while the comparators and outputs rose from
103 to 126 uW, because their extracted wiring outweighs the 9 uW that the
two-stage latch saved on the schematic.

The wake bench wakes the macro in 45.3 to 45.9 ns and draws 1.60 uA in
power-down at ff_hot. At the first read after the release vpb is 206 to
280 mV off its settled value, and that read keeps only 11.6 to 25.2 mV
between bd and its nearest reference (`wake_gap_mv`).

## Drawn cells

`make layout` draws the comparator and the column load with
layout/readchan.tcl. Both are keyed in signoff/fogquad.toml, so every bench
of the macro simulates them extracted (capacitance only), and each has its
own configuration, clean in DRC in the kit's KLayout deck and in LVS:

| cell | configuration | own row | limit | result |
| --- | --- | --- | --- | --- |
| comparator | signoff/comparator.toml | decision_time, sae to t at 10 mV | 0.3 ns | 0.68 ns at ss_cold, open |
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
| decision, schematic (ns) | 0.28 | 0.45 | 0.21 | 0.37 | 0.23 |
| decision, extracted (ns) | 0.43 | 0.68 | 0.31 | 0.56 | 0.33 |

The extracted figures are from `signoff run signoff/comparator.toml`, the
schematic ones from `signoff sim signoff/comparator.toml decision
--schematic` at each corner.

The latch has two stages. The PMOS input pair charges ps and pr from vss
when sae rises, and ps and pr drive the NMOS inputs of a StrongARM stage
whose outputs are precharged high, so its cross pair starts with full gate
drive. This replaces the single StrongARM of the plan, which took 0.71 ns
at ss_cold on the schematic. outs and outr go straight into the SR latch.
The control buffers, the SR latch, the NMOS and PMOS devices of the latch
and the preamplifier tail are drawn in rows of their own, so the rows that
carry outs and outr hold few tracks. Each latch output still carries 19 to
20 fF of extracted wiring, 4 fF of it to the other output, and the fall of
t passes two gates of the SR latch, which makes it the slower edge.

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
the CI log of the run above on 8 cores, where every bench shared the
machine with the others.

| bench | runs | CPU minutes | a run | target a run |
| --- | --- | --- | --- | --- |
| read | 5 | 294.2 | 59.5 to 63.1 min (62.5 at tt; ss_cold stopped at 49.2) | 15 min |
| wake | 5 | 9.4 | 1.5 to 2.1 min | |
| levels | 155 | 137.7 | 42.6 to 67.0 s (53.3 on average) | 10 s |
| offset | 150 | 46.5 | 11.9 to 29.5 s (18.6 on average) | 10 s |
| loop | 5 | 0.6 | under 10 s | |
| comparator and colload configurations | | under 1 | | |
| whole of `.ci/run` | | 501 (64 minutes) | | about 150 |

The run before took 289 CPU minutes (read 218, levels 44.5, offset 19.6).
The read bench is out of its share, and now the levels and offset benches
too, which carry the extracted comparators. What was tried, with the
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
