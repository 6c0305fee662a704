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

This is the first whole circuit at transistor level. Every block is a
schematic; nothing is drawn yet.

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
`.ci/run` on a clean clone: `read` and `wake` at all five corners, `levels`
and `offset` with 30 mismatch samples at every corner, and `loop` at every
corner. No figure is from an extracted layout or from the model yet. Rows
marked open stand in signoff/pending with their figures, and `make check`
prints the same table from its own run.

| row | limit | result | worst corner | bench | status |
| --- | --- | --- | --- | --- | --- |
| read_typical, bit errors at tt | 0 | 0 of 278 reads | tt | read | met |
| read_errors, bit errors | 0 | 0 at every corner | | read | met |
| access, clock to valid data (52 % duty) | 6 ns | 6.33 ns (5.88 at tt) | ss_cold | read | open |
| active_power at tt | 400 uW | 621 uW | tt | read | open |
| wakeup | 60 ns | 45.8 ns | ss_cold | wake | met |
| powerdown_current at ff_hot | 2 uA | 1.65 uA | ff_hot | wake | met |
| offset_sigma, 30 samples | 4 mV | 4.37 mV | ff_hot | offset | open |
| separation, mean minus 3 sigma, 30 samples | at least 20 mV | 10.7 mV | sf_hot | levels | open |
| bias_stability, phase margin | at least 60 deg | 81.4 deg | sf_hot | loop | met |
| bitline_limit (own row) | 0.4 V | 0.619 V | ff_hot | read | open |
| level_floor (own row) | at least 0.1 V | 0.078 V | ss_cold | read | open |
| precharge_order (own row) | at least 0 ns | 0.22 ns | ff_hot | read | met |
| model_agreement | 15 % | not built | | model | open |
| logic_bench, logic_reset | 0 | not built | | logic | open |
| flow_violations, flow_slack | 0, 0 ns | not built | | flow | open |

The stretch rows (access at most 4 ns, offset sigma at most 2 mV) are
printed and gate nothing.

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
  tclsh 8.6 with tcllib, GNU make.
- The IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk).

## Read bench at tt

The read bench reads all 256 words in an order that puts every code after
every other code in the same column, in another column of the group and in
another group, at 48 % clock duty, then 22 reads at 52 % duty for the access
time. The figures below are from the same CI run (schematic) and show
where the time and power go.

| figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
| --- | --- | --- | --- | --- | --- |
| access, 52 % duty (ns) | 5.88 | 6.33 | 5.69 | 6.06 | 5.76 |
| clock to all-code-0 wordline (ns) | 0.81 | 1.25 | 0.60 | 1.02 | 0.67 |
| falling clock to sae (ns) | 0.06 | 0.08 | 0.04 | 0.06 | 0.05 |
| sae to done (ns) | 0.51 | 0.86 | 0.35 | 0.65 | 0.41 |
| last latch output to data (ns) | 0.20 | 0.33 | 0.14 | 0.25 | 0.17 |
| done to pre rising (ns) | 0.31 | 0.51 | 0.22 | 0.38 | 0.25 |
| smallest gap at the sense instant (mV) | 24.7 | 14.7 | 25.6 | 14.8 | 26.4 |
| highest bitline or node (V) | 0.485 | 0.340 | 0.619 | 0.445 | 0.503 |
| power (uW) | 621 | 488 | 768 | 471 | 809 |

At tt the power splits into wordline drivers 151 uW, loads and precharge
180 uW, sequencer and mux select lines 146 uW, comparators and outputs
89 uW, bias 51 uW and the ibias pin 4 uW.

Each data cell is one NMOS, so a column's junction follows its contents.
Against the earlier cells, which were all made up to the code 0 width, the
floating unselected bitlines are lighter and kick higher (0.619 V at ff_hot
against 0.574 V).

The wake bench wakes the macro in 45.3 to 45.8 ns and draws 1.65 uA in
power-down at ff_hot (0.51 uA in the row decoder, 0.45 uA in the sequencer
and mux logic, 0.27 uA in the comparators, 0.26 uA in the bias and 0.15 uA
in the loads). The current is still falling 215 ns after the clock stops
(1.59 uA after 700 ns in a longer scratch run), so the figure is on the high
side.

## CPU time

`make check` ends with ngspice's total analysis time of every run, summed
by bench, and `.ci/run` with its own CPU time. The figures below are from
the CI log of the run above on 8 cores. ngspice's analysis time is counted
by the clock of each run, and the levels runs shared the machine with the
five read runs, so a run alone is faster (about 11 s for levels at tt).

| bench | runs | CPU minutes | a run | target a run |
| --- | --- | --- | --- | --- |
| read | 5 | 202.2 | 34.7 to 48.9 min (35.3 at tt) | 15 min |
| wake | 5 | 5.6 | 0.9 to 1.5 min | |
| levels | 150 | 39.7 | 12.3 to 20.8 s (15.9 on average) | 10 s |
| offset | 150 | 12.2 | 4.3 to 6.4 s | 10 s |
| loop | 5 | 0.0 | under 1 s | |
| whole of `.ci/run` | | 264.4 (49 minutes) | | about 150 |

The read bench is out of its share, and with it the whole run. What was
tried, with the figures, is in doc/failures.rst, and both stand open in
signoff/pending.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells/ | leaf cells as xschem schematics |
| spice/ | readchan and the top level, hand-written SPICE |
| rtl/ | the sequencer in SystemVerilog |
| scripts/ | array generator, bench stimulus, sequencer synthesis and netlister, measurement scripts |
| benches/ | the ngspice decks of the signoff benches |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | tcltest files, cases/ with our own inputs |
| doc/ | the design review table and the design failure notes |
