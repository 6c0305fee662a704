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
wire loads, simulated in ngspice by the signoff bench named in the table:
`signoff sim signoff/fogquad.toml read` and `wake` at all five corners,
`levels` and `offset` with 30 mismatch samples at every corner, and `loop`
at every corner. No figure is from an extracted layout or from the model
yet. Rows marked open stand in signoff/pending with their figures, and
`make check` prints the same table from its own run.

| row | limit | result | worst corner | bench | status |
| --- | --- | --- | --- | --- | --- |
| read_typical, bit errors at tt | 0 | 0 of 278 reads | tt | read | met |
| read_errors, bit errors | 0 | 0 at every corner | | read | met |
| access, clock to valid data (52 % duty) | 6 ns | 6.33 ns (5.88 at tt) | ss_cold | read | open |
| active_power at tt | 400 uW | 622.6 uW | tt | read | open |
| wakeup | 60 ns | 45.8 ns | ss_cold | wake | met |
| powerdown_current at ff_hot | 2 uA | 1.66 uA | ff_hot | wake | met |
| offset_sigma, 30 samples | 4 mV | 4.37 mV | ff_hot | offset | open |
| separation, mean minus 3 sigma, 30 samples | at least 20 mV | 12.9 mV | sf_hot | levels | open |
| bias_stability, phase margin | at least 60 deg | 81.4 deg | sf_hot | loop | met |
| bitline_limit (own row) | 0.4 V | 0.574 V | ff_hot | read | open |
| level_floor (own row) | at least 0.1 V | 0.079 V | ss_cold | read | open |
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
time. The figures below are from `signoff sim signoff/fogquad.toml read`
(schematic) and show where the time and power go.

| figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
| --- | --- | --- | --- | --- | --- |
| access, 52 % duty (ns) | 5.88 | 6.33 | 5.69 | 6.06 | 5.76 |
| clock to all-code-0 wordline (ns) | 0.81 | 1.25 | 0.60 | 1.02 | 0.67 |
| falling clock to sae (ns) | 0.06 | 0.08 | 0.04 | 0.06 | 0.05 |
| sae to done (ns) | 0.51 | 0.86 | 0.35 | 0.65 | 0.41 |
| last latch output to data (ns) | 0.20 | 0.33 | 0.14 | 0.25 | 0.17 |
| done to pre rising (ns) | 0.30 | 0.51 | 0.22 | 0.38 | 0.25 |
| smallest gap at the sense instant (mV) | 26.7 | 16.3 | 25.6 | 14.0 | 26.7 |
| power (uW) | 622.6 | 488.8 | 771.0 | 472.8 | 810.5 |

At tt the power splits into wordline drivers 151 uW, loads and precharge
181 uW, sequencer and mux select lines 146 uW, comparators and outputs
89 uW, bias 51 uW and the ibias pin 4 uW.

The wake bench wakes the macro in 45.3 to 45.8 ns and draws 1.66 uA in
power-down at ff_hot (0.51 uA in the row decoder, 0.45 uA in the sequencer
and mux logic, 0.27 uA in the comparators, 0.26 uA in the bias).

## CPU time

One read run takes 36 CPU minutes at tt and up to 43 at the other corners
(measured with `signoff sim ... read -j 5`, five corners at once), against a
target of 15. One levels run takes about 24 CPU seconds against a target of
10, one offset run about 5.5 s and one wake run about 5 minutes. The whole
of `.ci/run` on a clean clone took 44 minutes on 8 cores (291 CPU minutes),
of which the spec check took 2662 s.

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
