Self-test sequencer
===================

The sequencer (``logic/sequencer.sv``) runs the regulator's self-test. It is
synthesisable SystemVerilog on sg13g2_stdcell at 1.2 V, clocked by the
tester's CLK. While TEST is high and BGOOD is valid, it turns the test block
on, steps the load sink through codes 0 to 7, strobes the window comparator
once in every code and reports the result on PASS and DONE. In the regulator's
ngspice benches the same source runs in Icarus through d_cosim.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - Tester clock, 2 MHz during the self-test
   * - ``test``
     - in
     - High runs the test, low clears every flop at once
   * - ``bgood``
     - in
     - Bias reference valid, taken in through two synchronising flops
   * - ``hi``, ``lo``
     - in
     - Window comparator flags, latched by the strobe and held until the next one
   * - ``code[2:0]``
     - out
     - Sink code
   * - ``clkc``
     - out
     - Comparator strobe
   * - ``en``
     - out
     - Test block enable (ladder, comparators and sink)
   * - ``pass``
     - out
     - Result, valid while DONE is high
   * - ``done``
     - out
     - End of the test

States and timing
-----------------

The sequencer has four states. A low TEST, or a low BGOOD seen through the
synchroniser, returns it to ``Idle`` with every output low.

.. list-table::
   :header-rows: 1

   * - State
     - Outputs
     - Leaves when
   * - ``Idle``
     - All low
     - The synchroniser shows TEST and BGOOD high
   * - ``Settle``
     - EN high, CODE 0
     - The 32-clock wait has run
   * - ``Step``
     - EN high, CODE 0 to 7, one CLKC pulse in each 8-clock slot
     - A sample lies outside the window, or code 7 has been sampled
   * - ``Finished``
     - DONE high, PASS high only if every sample was in the window, EN low, CODE 0
     - TEST or BGOOD falls

The table counts rising CLK edges from the moment TEST and BGOOD are both high
(clock 1 is the first edge after that).

.. list-table::
   :header-rows: 1

   * - Event
     - Clock
   * - Synchroniser output rises
     - 2
   * - EN rises with CODE 0
     - 3
   * - CODE changes to k (k from 1 to 7)
     - 34 + 8k
   * - CLKC high in the slot of code k
     - from 39 + 8k to 40 + 8k
   * - Sample of code k
     - 42 + 8k
   * - DONE for a passing part
     - 98
   * - DONE for a part that fails at code k
     - 42 + 8k

At 2 MHz, DONE therefore follows TEST by 48.5 to 49.0 us on a passing part and
by 20.5 to 21.0 us on a part that fails at code 0, depending on where TEST
rises within the clock period. A tester that sees no DONE within 60 us must
count the part as failed.

The asynchronous clear is driven from an ``always_comb`` copy of TEST. An
``always_comb`` block runs once at time zero, so a TEST that is low from
power-up with the clock stopped still produces the falling edge that clears
the flops in simulation. The flops see the same pin after synthesis.

Testbench
---------

``logic/sequencer_tb.sv`` checks the sequencer around a plant model
(``logic/selftest_model.sv``) at a 2 MHz clock. The model works as follows:

- VOUT moves towards 1.2 V minus 2 mV per mA of sink current (10 mA times
  code/7 while EN is high), or towards 0 V while BGOOD is low, with a time
  constant of 0.5 us.
- A fault moves the target of one code 0.1 V above or below its value, which
  puts that code's sample outside the window.
- HI (above 1.26 V) and LO (below 1.14 V) are latched 50 ns after CLKC rises,
  as the clocked comparators are, and held until the next strobe. Both are
  cleared while EN is low.

Each case counts clocks from its own start, and every check that fails adds
one to the count that the bench prints at its end as ``failures = N``. A bench
that stops early prints no count.

.. list-table::
   :header-rows: 1

   * - Case
     - Stimulus
     - Checks
   * - Power-up
     - TEST high from time zero, BGOOD rises at 7.125 us
     - Outputs low from clock 3 until BGOOD, then DONE at clock 98 with PASS high
   * - Correct part
     - TEST rises with BGOOD high
     - EN high until DONE, DONE at clock 98, PASS high, strobes at codes 0 to 7 on clocks 39 + 8k, result held for 20 clocks
   * - Sample outside the window
     - Fault at each code 0 to 7, above and below the window (16 runs)
     - DONE at clock 42 + 8k, PASS low, k + 1 strobes, the matching flag set at the last sample
   * - TEST falls mid-test
     - TEST falls at clock 60, then rises again
     - Outputs cleared at once and four clocks later, no DONE, then a full passing run
   * - BGOOD falls mid-test
     - BGOOD falls after clock 70 and returns 40 clocks later
     - Outputs cleared three clocks later and while BGOOD is low, then a full passing run from BGOOD
   * - CLK stops mid-test
     - CLK stops after clock 50 for 120 us, TEST then falls with CLK still stopped
     - DONE and PASS stay low, outputs cleared at once when TEST falls

Reset test
----------

``logic/sequencer_reset_tb.sv`` instantiates the sequencer 864 times, once for
each combination of the conditions below, and counts every output bit of
every instance that is ever unknown. It prints the count as
``unknown_outputs = N``.

- TEST low from its declaration (no edge reaches the sequencer) or falling at
  1 us after being high from power-up.
- CLK running from time zero or stopped until 14 us.
- BGOOD, HI and LO each at 0, 1 or X while TEST is low, then set to a legal
  value (0 or 1 each) at 10 us.
- TEST rises at 12 us.

The outputs are checked at 5 us, at 11 us, at 13 us (TEST high, CLK possibly
still stopped) and at each of the 120 falling clock edges after 14 us, which
covers a whole passing test. On the sequencer as it was before the
``always_comb`` clear, the test printed ``unknown_outputs = 1512``, which is
every output bit of the 216 instances with TEST low from its declaration and
the clock stopped. The regulator's ``selftest`` and ``selftest_pullup``
benches were run again at tt after that change (``signoff sim`` with ``ccii``
and ``bias`` extracted and the other blocks from their schematics). A correct
regulator still reports PASS at no load and at 0.1 mA, and the 10 kOhm
pull-up still reports FAIL.

Run both with::

   make logic-bench

which calls ``logic/bench.sh``. The script compiles both benches from source,
runs them to their ends and prints the two counts. It fails on a compile error
or a run that stops early. In sign-off this is the command bench
``logic_bench``.

Flow
----

``logic/flow.sh`` takes the sequencer through the kit's stock
OpenROAD-flow-scripts (``$FLOW_HOME``, platform ihp-sg13g2) from synthesis to
the final GDS, with ``logic/config.mk`` and ``logic/constraint.sdc``. The flow
writes everything under ``$SIGNOFF_DIR``, or under ``build/flow`` when you run
``make flow``. It uses two cores at most. The script stops with an error if
``$FLOW_HOME`` is unset or does not hold the flow, if any step fails, or if a
figure cannot be read.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Front end
     - Yosys with slang
   * - Clock
     - 10 MHz (100 ns), five times the tester's rate
   * - Derate
     - 0.95 early and 1.05 late, on cells and nets
   * - Corners
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, repaired together
   * - Hold repair margin
     - 50 ps
   * - Floorplan
     - 30% core utilisation, 0.6 placement density
   * - Routing tracks
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5
   * - Global routing
     - Layer adjustment 0.3 on Metal2 to Metal5
   * - Clock tree
     - Clusters of 8 sinks at most, buffers every 100 um
   * - Timing repair after the tree
     - The stock repair is skipped. ``logic/post_cts.tcl`` reads the SDC again
       with the clock propagated, repairs setup and hold and legalises
   * - Fill
     - sg13g2_fill_1 and sg13g2_fill_2 only, no decap cells

Every input is driven by an sg13g2_buf_4, every output drives 10 fF, and the
port delays are 20 ns (a fifth of the period) on the clock. The inputs from the
analog side are constrained as follows.

.. list-table::
   :header-rows: 1

   * - Input
     - Constraint
     - Reason
   * - ``test``
     - Hold (removal) check set false, path bounded to 100 ns
     - TEST clears every flop at once, and it is released while the
       synchroniser still holds the sequence clear, so the release has no
       removal hazard
   * - ``bgood``
     - Hold check set false, path bounded to 100 ns
     - It is asynchronous and enters only the first synchroniser flop, which
       takes any arrival
   * - ``hi``, ``lo``
     - Multicycle of 3 clocks for setup, hold at the launching edge
     - They change only after the strobe, which rises three clocks before the
       sample, and hold until the next strobe

After the flow the script times the routed block itself in OpenROAD
(``logic/sta.tcl``), one corner loaded at a time: the slow Liberty and then
the fast one, each with the flow's extracted parasitics (``6_final.spef``,
OpenRCX) and the same SDC and derate. It prints the worse setup slack and the
worse hold slack of the two corners, and the number of violations in the
detailed router's DRC report (``5_route_drc.rpt``), which must exist. In
sign-off this is the command bench ``logic_flow``.

The flow's own ``make lvs`` fails as installed and is not run, so the routed
block has no LVS.

Layout
------

.. image:: sequencer_layout.png
   :alt: Routed sequencer

The routed block is 114.6 by 114.6 um, with 2079 um² of standard cells
(22 flip-flops). The picture is drawn by ``make sequencer-layout``, which runs
the flow and then ``layout/plot.py`` on its ``6_final.gds``. The one shown here
is from that command with the flow settings of commit e62afa7, which are those
of the results below.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Source
   * - ``logic_bench.failures``
     - 0
     - 0
     - RTL and plant model in Icarus
   * - ``logic_bench.unknown_outputs``
     - 0
     - 0
     - RTL in Icarus
   * - ``logic_flow.setup_slack_ns``
     - at least 0
     - 78.78 ns (slow corner, recovery of TEST)
     - Routed layout, extracted parasitics
   * - ``logic_flow.hold_slack_ns``
     - at least 0
     - 0.126 ns (fast corner)
     - Routed layout, extracted parasitics
   * - ``logic_flow.route_violations``
     - 0
     - 0
     - Detailed router's report

These figures are from ``signoff sim signoff/torrid_rail.toml logic_bench
--corner tt`` and ``signoff sim signoff/torrid_rail.toml logic_flow --corner
tt`` on commit ba57b8c. The flow and its timing took 67 s of CPU time as the
script counts it, and the whole ``signoff sim`` run 69 s of CPU time in 57 s. The worst register-to-register setup path has far
more slack than the recovery path of TEST, which is the worst setup slack
printed.

Planted fault
-------------

``tests/faults/pass_without_last_sample.patch`` latches PASS from the flag of
the earlier samples only. A failing test ends on its first sample outside the
window, so every failing part then reads as passing. Applied to a copy of the
project, it makes ``logic_bench`` print ``failures = 336``, and sign-off
runs it as the fault ``pass_without_last_sample`` against the row
``sequencer_bench``.
