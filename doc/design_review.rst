Design review
=============

Before any design work the plan was checked against the requirements alone,
by working concrete cases through it by hand with no simulation. Each fault
below comes with the case that shows it. A second reading of the plan and
the requirements added cases R1 to R4, which we checked against the
first-cut circuit. The review of the first whole macro added DR11 to DR24.
The covering bench names the signoff bench (``signoff sim signoff/fogquad.toml BENCH``) and the
figure it prints.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - With no event after the latch decision, raising pre at the falling
       edge equalizes the inputs while the latches integrate, and waiting for
       the next rising edge leaves no precharge. Code 3 read right after
       code 0 on the same bitline then stays below ref23 at sf_hot.
     - serious
     - The comparators report done. wlen falls, the loads switch off and pre
       rises on done, and the next rising edge ends the read if done never
       comes.
     - read bench, ``done_to_pre_ns`` (never negative) with code 3 after
       code 0 in one column in the read order, at every corner
   * - DR2
     - Diode-connected NMOS preamplifier loads sit near threshold at the
       bitline levels, so the gain is about 1 and the offset sigma about
       11 mV, and the output common mode starves the PMOS latch at ss_cold.
     - serious
     - rppd load resistors of about 50 kOhm, which set a common mode near
       0.3 V and a gain of 6 to 8 without a common-mode loop.
     - offset bench at each reference's common mode: ``offset_mv``,
       ``gain_cm0`` to ``gain_cm2``, ``decision_ns``
   * - DR3
     - A PMOS diode replica does not fit in 1.08 V with the clamp and a
       0.44 V node, and one wide enough to fit puts picofarads on vpb, which
       then takes hundreds of nanoseconds to settle after power-down.
     - serious
     - An OTA servoes vpb so that a quarter-current replica sits at V_L, and
       a kick at release pulls vpb near its operating point. The phase margin
       is a locked row.
     - loop bench ``phase_margin_deg``; levels bench ``replica_v``; wake
       bench ``vpb_wake_error_mv``
   * - DR4
     - Counting the wake cycles from the sampling edge with a read on the
       following edge ends at 65.5 ns, and the first read after power-down
       starts from grounded bitlines.
     - serious
     - Three counted cycles with pre high and every mux gate on, and the
       first read on the edge that raises rdy.
     - wake bench ``wake_ns``, release just after an edge, first read a
       code 3 word in a column not read before
   * - DR5
     - A full-length wordline carries about 1.1 pF of gate, and with the
       loads on for most of the cycle the active power reaches 400 to
       490 uW.
     - serious
     - Divided wordlines, a quarter-current replica, and preamplifiers and
       loads on only from pre falling to done.
     - read bench ``power_uw`` with ``power_wl_uw``, ``power_ld_uw``,
       ``power_bias_uw``, ``power_cmp_uw``, ``power_log_uw``,
       ``power_pin_uw``
   * - DR6
     - The access chain left out the clock buffer of sae and undercounted the
       gates after the latch, so the slow corner comes to 5.95 to 6.2 ns.
     - serious
     - sae from its own gate on the clock pin, d1 buffered from its latch,
       d0 one complex gate, local drivers sized for four code 0 cells, and a
       stated duty cycle of 48 to 52 %.
     - read bench ``access_ns`` (52 % duty part), ``wordline_ns``,
       ``sae_ns``, ``latch_ns``, ``output_ns``, with the all-zero group in
       the pattern
   * - DR7
     - With pd acting only at a clock edge, a system that stops the clock
       with pd leaves 86 uA flowing, and after power-up rdy can read high
       early.
     - moderate
     - pd clears the sequencer asynchronously, and its release is sampled
       at a rising edge.
     - wake bench ``pd_ua`` with the clock stopped one cycle after pd; the
       reset test in Icarus is not built yet
   * - DR8
     - At ss_cold a column change joins a grounded bitline to bd while the
       load drains start at vdd, so cell3 and ref23 are 8 to 25 mV apart at
       the sense instant before mismatch.
     - serious
     - A common start: the follower holds every bitline and node at V_L, and
       the equalizer ties bd to the references and each load drain to its
       node.
     - levels bench from the precharged state, every node at the sense
       instant; read bench with column changes onto code 3
   * - DR9
     - The separation budget used V/I instead of the incremental resistance
       and left out the resistor corners, so the top pair keeps 0 to 3 mV.
     - serious
     - Gaps that grow with the level, widths tuned at the centre of the
       corner spread, V_L lowered if the top cell leaves triode.
     - levels bench ``separation_mv`` over 30 samples at every corner, with
       the incremental resistance and time constant of each node
   * - DR10
     - ibias fed the stack directly, so the pin sat near 1.04 V at ss_cold
       and left the system's source 40 mV.
     - moderate
     - ibias enters an NMOS diode and is mirrored into the stack, and the
       clamps are wide enough for vclamp to stay 0.1 V below vdd.
     - wake and levels benches ``ibias_pin_v`` and ``vclamp_v``
   * - R1
     - Bitline capacitance followed the ROM contents: a column of code 0
       cells carries about 30 fF more drain junction than a column of
       code 3, which breaks the 10 % match with the references.
     - serious
     - Each data cell is one NMOS, so a data column's junction follows its
       contents. Each reference cell is made up to the code 0 width with an
       off device, so the references match the heaviest data column. The
       pattern has a column of 13 code 0 cells and one of 13 code 3 cells.
     - read bench ``errors``; levels bench
   * - R2
     - With V_L at 0.40 V and the resistor spread, bitlines pass 0.4 V at
       ss_cold and code 0 falls below 0.1 V at ff_hot, and no row saw it.
     - serious
     - V_L and the servo target chosen so that bitlines stay below 0.4 V
       and levels above 0.1 V at every corner. Rows of our own hold the
       read bench to both.
     - read bench ``bl_max_v`` (row bitline_limit) and ``level_min_v`` (row
       level_floor)
   * - R3
     - When pre falls, three mux gates switch off onto bd and three onto the
       group node, while the reference paths see none, so only the data
       node steps.
     - serious
     - Matching dummy gates on each reference path switch with pre.
     - levels bench with the column mux and its turn-off
   * - R4
     - sae follows the falling clock edge, so access moves with the duty
       cycle, but the benches ran at 50 %.
     - moderate
     - The read bench reads the pattern at 48 % (least settling) and then a
       part of the order at 52 % (latest sense), and the levels bench senses
       at 4.8 ns.
     - read bench ``access_tail_ns`` and ``errors``; levels bench
   * - DR11
     - The loads switched on at the clock edge while the wordline was still
       rising, drove each node to the clamp and each load drain towards
       vdd, and the clamp then held the node until the cell drained that
       charge, which took code3 over 10 ns at sf_hot.
     - serious
     - The loads switch on from a dummy wordline (``wld``), a quarter-size
       copy of the local driver and the heaviest local wordline on the
       reference group line. Each load has a switch at its source and its
       drain, so its channel charge is kept between reads.
     - read bench ``drain_*_max_v`` (each load drain at the wordline's
       80 % point) and ``sense_rb*_min_v``, ``sense_rb*_max_v``; levels
       bench from the same dummy wordline
   * - DR12
     - Every sense node carried about 285 fF, so code3's time constant was
       2.8 ns at tt and 4.3 ns at sf_hot against a 3.6 ns window.
     - serious
     - The clamp is halved, the MIM trims are gone and the dummies match a
       comparator input. Still open: the nodes carry 265 to 298 fF, most of
       it in the mux and the three preamp inputs, and code3's time constant
       is 4.4 ns at sf_hot.
     - levels bench ``c_NODE_PART_ff`` by contributor and ``tau_code3_ns``
       at every corner
   * - DR13
     - The top pair's mismatch was about three times its allotment.
     - serious
     - Loads of 48 um2, a replica from a cell3 device, and reference widths
       set from each pair's measured sigma. ``make mismatch-groups`` runs
       one device group at a time.
     - levels bench ``separation_mv`` over 30 samples at every corner, and
       ``make mismatch-groups`` outside CI
   * - DR14
     - The replica of four long devices in series sat 8 mV under its target
       with vpb near its range limit, and the 40 ns loop had not settled
       in the levels bench.
     - serious
     - The replica is one cell3 device at a third of the column current,
       servoed by an NMOS pair behind two PMOS level shifters. The levels
       bench starts the loads at their periodic state. The error is 3.5 to
       4.2 mV nominal but up to 8.4 mV in mismatch samples.
     - levels bench ``servo_error_mv``; loop bench ``phase_margin_on_deg``,
       ``phase_margin_off_deg`` and ``settle_ns``
   * - DR15
     - Unselected bitlines float while reading and were kicked to 0.574 V
       at ff_hot, and every mux gate toggled in every precharge.
     - serious
     - A keeper on each data bitline, off only for the selected column,
       and select lines that move only with the column address. The
       wordline kick and the start from V_L still lift bitlines and nodes
       above 0.40 V, so the row stays open (design failures, column mux).
     - read bench ``bl_max_v`` (row bitline_limit)
   * - DR16
     - Active power was 622.6 uW at tt against 400 uW.
     - serious
     - The revised allotments, each part printed by the read bench. Still
       open.
     - read bench ``power_*_uw`` at tt
   * - DR17
     - The whole of CI took 291 CPU minutes, the read bench 36 to 43 a
       corner, so a 2-core machine would run past CI's 120 minutes.
     - serious
     - The read deck was profiled and its tolerances measured against a run
       at 1e-4, one NMOS a cell, a shorter wake bench and a levels bench
       with four operating points, and a looser truncation error in the
       read deck. The read bench stays above its 15 minutes (see the
       design failures).
     - ``make check`` prints the analysis CPU minutes of each bench, and
       ``.ci/run`` the CPU time of the whole run
   * - DR18
     - rb0 moved by 7 mV over the four reads of the levels bench while bd
       went from code3 to code0.
     - moderate
     - Confirmed as the unsettled loop and the loads' first turn-on from
       the operating point. The bench now reads each code twice in two
       orders from the periodic state, and ref23 still follows the code
       read by 5 to 18 mV.
     - levels bench ``spread_ref01_mv`` to ``spread_ref23_mv``
   * - DR19
     - The offset bench ran at fixed common modes with the preamp always on.
     - moderate
     - It runs at each corner's reference levels with the tail switched on
       at pre falling, and prints the preamp gain, the decision time, the
       input capacitance and the supply current.
     - offset bench at every corner
   * - DR20
     - The bench stimulus stopped on any contents that lacked one of the 48
       code transitions, such as a ROM of code 0 alone, so a user's contents
       could not be simulated, and the read measurement stopped with no
       error count when the outputs never changed.
     - moderate
     - The stimulus reads any valid contents and lists the cases that they
       cannot give in ``build/bench/coverage.txt``. Only the qualification
       pattern must give them all. The read measurement counts the errors
       of any contents and says when no access time can be taken.
     - tests ``stimulus-any-contents``, ``stimulus-full-zero`` and
       ``read-still-outputs`` with ``tests/cases/contents_zero.hex``
   * - DR21
     - cell1 to cell3 each carried a second, off transistor to equalize the
       drain junctions, against one NMOS a cell, and the 238 extra devices
       slowed every whole-macro run.
     - moderate
     - One NMOS a cell. A data column's junction now follows its contents,
       and the pattern's columns of 13 code 0 and 13 code 3 cells cover
       both ends.
     - the cell schematics, and the read bench at every corner
   * - DR22
     - The precharge did not restore V_L: the nodes started each read from
       0.25 to 0.33 V at tt, while the follower's own level at wake-up was
       0.433 V.
     - serious
     - A 4 um follower with a bleed and the loads' source and drain kept
       between reads. The levels bench starts from the read's periodic
       state. V_L is 0.35 to 0.39 V nominal, but mismatch samples reach
       0.43 V at fs_cold.
     - read bench ``start_NODE_min_v`` and ``start_NODE_max_v`` before
       every rising edge; levels bench ``start_min_v``, ``start_max_v``
       and ``precharge_error_mv``
   * - DR23
     - At the first read after release vpb was still 37 to 87 mV off its
       settled value.
     - moderate
     - Open: during the wake count a follower drives vclamp from a
       reference branch of its own, a second diode keeps pg near its value
       through the kick, and the kick diode holds vpb until just after the
       loads of the first read switch on. The eight reads after a release
       late in the cycle keep 9.9 to 17.4 mV of margin. The loads' channel
       charge still lifts vpb by about 0.1 V in the first read (design
       failures, bias).
     - wake bench ``wake_gap_mv`` at every corner
   * - DR24
     - pd released 2 ns before a rising edge raised rdy 32 ns later, with
       the bias far from settled; reads with rdy high were wrong at sf_hot
       and ss_cold.
     - serious
     - The wake-count bias of DR23.
     - ``wake_errors``, ``wake_errors_mismatch``

Not taken
---------

- A self-timed sense enable as the baseline. A delay from the rising edge
  slows at ss_cold, where the 6 ns limit binds, while the falling edge does
  not move. It stays the route to the 4 ns stretch goal.
- A bias-ready flag for rdy. The fixed count is shown at every corner by the
  wake bench, which is simpler to verify.
- Current-source preamplifier loads with common-mode feedback. Resistor
  loads reach the same window with no loop.
