Corner crossings
================

The sign-off corners pair slow transistors with a cold, low supply and fast
transistors with a hot, high supply, and move the passives with the
transistors. The specification's ranges also allow the crossings below, so the
shortest bench of each block is run once at each of them, outside CI. Every
row holds the same limit as in the sign-off configuration.

Run them with::

   make crossings

This calls ``signoff run crossings/torrid_rail_crossings.toml``, which leaves
its tables in ``build/signoff/torrid_rail_crossings/spec/``. The block benches
take about 5 minutes of one core, and the load step adds one transient of the
whole regulator at each crossing.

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
   * - ``ff_wcs_low``
     - ff
     - wcs
     - 3.0 V
     - 125 C
     - 1.08 V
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
     - ``window_comparator``, wrong readings, none, and ``gate_voltage``, largest steady gate voltage of the window comparator and level shifters, at most 3.3 V
   * - ``sink``
     - ``sink``
     - ``sink_full_scale_low`` and ``sink_full_scale_high``, code-7 current, 8.8 to 11.2 mA
   * - ``ccii``, ``sfbuf``, ``divider`` (Z and the dip boost)
     - ``loadstep``
     - ``undershoot``, dip for a 0.1 to 10 mA step with 1 us edges, at most 180 mV, and ``load_settling``, at most 24 mV from 3 us after the edge

Note that ``dc`` sweeps VIN over its whole range in every run, so its figure
does not depend on the supply of the crossing. It takes the first point of
each load from a power-up transient at every crossing, as it does at the
sign-off corners.

Results
-------

The figures below are from schematic simulations (no block is extracted) of
commit b006eb2, with the class-AB conveyor, the bias keeper on ``vnc``,
nominal devices and one run per crossing (``make crossings``, 141 s for the
spec check on two jobs). Every row was met, so no block needed mending.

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
     - 5.37
     - 4.62
     - 6.40
     - 3.75
     - 5.13
     - 4.91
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
start-up is slowest at ``ss_bcs`` (6.40 us). The other figures are the same
as in the earlier run of commit 447dd5c, before the bias start-up change, to
the digits shown.

The crossings were not run with the drawn ``ccii`` and ``bias`` extracted.

Load step
~~~~~~~~~

The load step is the core's shortest bench that drives Z at full speed, and
its dip grows with R1 times the capacitance at Z, so it is largest where fast
transistors meet wcs rppd and cap_cmim. The figures below are from ``signoff
sim`` of ``loadstep`` at each crossing in the crossings configuration, on the
commit 68f88a8 (schematic, no block
extracted). Both rows were met at every crossing. The block benches above were
not run again on this design.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ``loadstep.undershoot_mv`` (mV)
     - ``loadstep.settle_err_mv`` (mV)
   * - ``ss_cold_high``
     - 88.2
     - 4.18
   * - ``ff_hot_low``
     - 107.1
     - 1.06
   * - ``ss_bcs``
     - 77.1
     - 1.53
   * - ``ff_wcs``
     - 142.2
     - 5.31
   * - ``ff_wcs_low``
     - 146.8
     - 5.18
   * - ``sf``
     - 92.2
     - 2.76
   * - ``fs``
     - 92.4
     - 2.83

Mismatch at the extreme corners
-------------------------------

The locked accuracy row runs its 30 fixed-seed mismatch samples at typical
only. The same 30 samples at ``slow_cold`` and ``fast_hot`` take about 15
core-minutes, more than CI can hold beside the rest, so they run outside CI::

   make dc-corners

The figures below come from ``make dc-corners`` on commit b006eb2, with
``ccii`` and ``bias`` extracted and the first point of each load taken from
a power-up transient.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst ``dc.vout_err_mv`` of 30 samples
     - Met (at most 36 mV)
   * - ``fast_hot``
     - 17.5 mV (sample 28; 2.6 to 17.5 mV over the 30)
     - yes
   * - ``slow_cold``
     - 16.5 mV (sample 1; 0.26 to 16.5 mV over the 30)
     - yes

An earlier run of these samples (commit ae24631) settled the extracted bias
cell in its zero-current state in every sample at ``slow_cold`` and read
25.5 mV at worst at ``fast_hot``. The bias has no zero-current state since
its keeper change, and the power-up start of the sweep replaced ngspice's own
fallback, which in the two cases compared had started the sweep from a
different state (Design failures, "Operating point found only by the
transient fallback").
