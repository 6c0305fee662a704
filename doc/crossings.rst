Crossings
=========

The sign-off corners pair slow transistors with cold and low supply and
fast ones with hot and high supply. We also ran each block's shortest bench
once at the crossings that the specification's ranges allow, with nominal
devices and no mismatch, outside CI:

.. code-block:: sh

   make crossings

which runs, for every crossing and every bench of levels, offset, loop and
wake::

   signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0 -j 1

The crossings are defined in ``benches/crossings.toml``, and each run's
figures stay in ``build/crossings/CROSSING-BENCH/``. The figures below are
from the run at commit 4404261 (schematic, with the drawn comparator not
yet used by these benches).

.. list-table:: Crossings
   :header-rows: 1

   * - crossing
     - process
     - vdd (V)
     - temp (C)
     - res, cap
   * - ss_hot_low
     - ss
     - 1.08
     - 85
     - typical
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - typical
   * - ff_cold_high
     - ff
     - 1.32
     - -20
     - typical
   * - ss_cold_high
     - ss
     - 1.32
     - -20
     - typical
   * - ff_hot_rcslow
     - ff
     - 1.32
     - 85
     - worst case (wcs)
   * - ss_cold_rcfast
     - ss
     - 1.08
     - -20
     - best case (bcs)

Results
-------

The levels bench's gap is the smallest nominal gap (no mismatch), so it is
compared with 20 mV plus three times the sigma of the sign-off corners
(about 4 to 5 mV on the top pair), not with the row itself.

.. list-table::
   :header-rows: 1

   * - crossing
     - smallest gap (mV)
     - code0 (V)
     - highest node (V)
     - V_L (V)
     - code3 tau (ns)
     - servo error (mV)
     - phase margin (deg)
     - decision (ns)
     - wake (ns)
     - pd current (uA)
     - first read gap (mV)
   * - ss_hot_low
     - 26.9
     - 0.122
     - 0.396
     - 0.348
     - 4.50
     - 4.2
     - 62.7
     - 0.61
     - 45.8
     - 0.10
     - 6.9
   * - ff_hot_low
     - 32.4
     - 0.135
     - 0.443
     - 0.383
     - 3.81
     - 6.5
     - 60.9
     - 0.37
     - 45.5
     - 1.31
     - 5.6
   * - ff_cold_high
     - 28.5
     - 0.128
     - 0.461
     - 0.407
     - 1.81
     - 3.9
     - 61.7
     - 0.25
     - 45.3
     - 0.15
     - 7.3
   * - ss_cold_high
     - 27.4
     - 0.116
     - 0.412
     - 0.380
     - 2.06
     - 2.8
     - 63.7
     - 0.36
     - 45.5
     - 0.07
     - 7.1
   * - ff_hot_rcslow
     - 35.5
     - 0.152
     - 0.538
     - 0.451
     - 2.96
     - 5.8
     - 61.4
     - failed
     - 45.3
     - 1.61
     - 9.0
   * - ss_cold_rcfast
     - 23.8
     - 0.093
     - 0.321
     - 0.306
     - 2.61
     - 3.1
     - 64.0
     - 0.63
     - 45.9
     - 0.08
     - 4.7

What the crossings show:

- Every crossing reads its first word after wake-up correctly, within
  45.3 to 45.9 ns, and the bias loop keeps 60.9 degrees or more.
- With the resistors at their worst case against fast transistors
  (ff_hot_rcslow), V_L rises to 0.451 V and a node to 0.538 V, above the
  0.40 V of bitline_limit, because V_L is taken from an rppd string. This
  is listed and not yet mended.
- With the resistors at their best case against slow transistors
  (ss_cold_rcfast), V_L falls to 0.306 V, the window narrows and code0
  sits at 0.093 V, under the 0.10 V of level_floor, with the smallest
  nominal gap at 23.8 mV, which leaves no room for the top pair's sigma.
  This is listed and not yet mended.
- The offset bench stopped at ff_hot_rcslow with "timestep too small" at
  4.98 ns in the bench's own or2 gate that raises pre on done, so that
  crossing has no offset figure. The bench is not mended yet.
- code3's time constant exceeds the 2.4 ns of the plan at ss_hot_low,
  ff_hot_low and ff_hot_rcslow, as it does at sf_hot.
- The servo error passes 5 mV at ff_hot_low (6.5 mV) and ff_hot_rcslow
  (5.8 mV).
- At every crossing vpb is still 0.2 to 0.32 V off its settled value at
  the first read after wake-up, which then keeps only 4.7 to 9.0 mV of
  margin (``wake_gap_mv``).
