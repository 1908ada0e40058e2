Corner crossings
================

The sign-off corners pair slow transistors with a cold, low supply and fast
transistors with a hot, high supply, and move the passives with the
transistors. The specification's ranges also allow the crossings below, so the
shortest bench of each block is run once at each of them, outside CI. Every
row holds the same limit as in the sign-off configuration.

Run them with::

   make crossings

This calls ``signoff run crossings/torrid_rail_crossings.toml``, which takes
about 5 minutes of one core and leaves its tables in
``build/signoff/torrid_rail_crossings/spec/``.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Passives and HBT
     - VIN
     - Temperature
     - VDD12
   * - ``ss_cold_high``
     - ss
     - wcs
     - 3.6 V
     - -40 C
     - 1.32 V
   * - ``ff_hot_low``
     - ff
     - bcs
     - 3.0 V
     - 125 C
     - 1.08 V
   * - ``ss_bcs``
     - ss
     - bcs
     - 3.0 V
     - -40 C
     - 1.08 V
   * - ``ff_wcs``
     - ff
     - wcs
     - 3.6 V
     - 125 C
     - 1.32 V
   * - ``sf``
     - sf
     - typical
     - 3.3 V
     - 27 C
     - 1.2 V
   * - ``fs``
     - fs
     - typical
     - 3.3 V
     - 27 C
     - 1.2 V

Benches
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Row and limit
   * - ``bias``
     - ``biasstart``
     - ``bias_startup``, start-up to 90% of the reference current, at most 10 us
   * - ``ccii``
     - ``xloop``
     - ``xbuffer_stability``, Y-to-X follower phase margin, at least 45 degrees
   * - ``sfbuf``, ``pass``, ``divider``
     - ``dc``
     - ``vout_accuracy``, \|VOUT - 1.2 V\| over VIN 3.0 to 3.6 V at 0.1 and 10 mA, at most 36 mV
   * - ``ladder``, ``wcomp``, ``levelshift``
     - ``wcomp``
     - ``window_comparator``, wrong readings, none, and ``gate_voltage``, largest steady gate voltage of the test block, at most 3.3 V
   * - ``sink``
     - ``sink``
     - ``sink_full_scale_low`` and ``sink_full_scale_high``, code-7 current, 8.8 to 11.2 mA

Note that ``dc`` sweeps VIN over its whole range in every run, so its figure
does not depend on the supply of the crossing. It finds its operating point
through ngspice's transient fallback at every crossing, as it does at the
sign-off corners.

Results
-------

The figures below are from schematic simulations (no block is extracted) of
commit 447dd5c, with the class-AB conveyor, nominal devices and one run per
crossing. Every row was met, so no block needed mending.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ss_cold_high``
     - ``ff_hot_low``
     - ``ss_bcs``
     - ``ff_wcs``
     - ``sf``
     - ``fs``
     - Met
   * - ``biasstart.start_us`` (us)
     - 5.67
     - 4.60
     - 7.27
     - 3.67
     - 5.16
     - 4.77
     - yes
   * - ``xloop.pm_deg`` (deg)
     - 60.7
     - 63.6
     - 59.9
     - 63.9
     - 61.7
     - 62.0
     - yes
   * - ``dc.vout_err_mv`` (mV)
     - 4.51
     - 9.05
     - 4.77
     - 8.50
     - 4.17
     - 4.04
     - yes
   * - ``wcomp.wcomp_errors``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - yes
   * - ``wcomp.vgs_max_v`` (V)
     - 2.88
     - 2.58
     - 2.36
     - 3.13
     - 2.74
     - 2.68
     - yes
   * - ``sink.i7_ma`` (mA)
     - 9.17
     - 10.87
     - 11.17
     - 8.94
     - 9.97
     - 10.00
     - yes

The sink's full scale comes closest to its limits where transistors and
passives cross: 11.17 mA at ``ss_bcs`` (0.03 mA inside the upper limit) and
8.94 mA at ``ff_wcs`` (0.14 mA inside the lower limit). The LSB is VREF across
rppd, so the full scale follows the resistor corner (bcs is the low resistance)
and gains no margin from the transistors at these two crossings. The bias
start-up is slowest at ``ss_bcs`` (7.27 us, against about 6.4 us at
slow_cold).

The crossings were not run with the drawn ``ccii`` and ``bias`` extracted.

Mismatch at the extreme corners
-------------------------------

The locked accuracy row runs its 30 fixed-seed mismatch samples at typical
only. The same 30 samples at ``slow_cold`` and ``fast_hot`` take about 35
core-minutes, more than CI can hold, so they run outside CI::

   make dc-corners

The figures below come from the ``signoff run`` of commit ae24631 in a clean
clone, with ``ccii`` and ``bias`` extracted, when these samples were still a
row of the configuration.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst ``dc.vout_err_mv`` of 30 samples
     - Met (at most 36 mV)
   * - ``fast_hot``
     - 25.5 mV (sample 16)
     - yes
   * - ``slow_cold``
     - 1199 mV in every sample that converged
     - no

At ``slow_cold`` the ``dc`` sweep settles the extracted bias cell in its
zero-current state, as it does with nominal devices (row
``vout_accuracy_corners`` in ``signoff/pending``), so these samples say
nothing about mismatch there.
