torrid-rail datasheet
=====================

torrid-rail is a capless low-dropout regulator for IHP SG13G2. It supplies
1.2 V at 0.1 to 10 mA to an on-chip digital block from a 3.0 to 3.6 V rail,
and it is stable with only that block's 100 pF of decoupling (cap_cmim) on its
output, so you need no external capacitor. The rail is shared with switching
I/O, and the main figure of the regulator is its rejection of that rail at
100 kHz. A
self-test steps a switched load through eight codes and reports PASS and DONE
to a production tester.

::

                       VIN ───────────────┬──────────────┬───────────┐
                                          │ C_Z          │           │
    VREF ─Rs─► Y ┌──────────┐ Z (gain node)      ┌───────┐  PG  ┌──────┐
                 │  ccii    ├───────────────────►│ sfbuf ├─────►│ pass │
            ┌───►│ X        │                    └───────┘      └──┬───┘
            │    └────▲─────┘                                      │ VOUT ──► load, 100 pF
            │  FB     │ bias currents                              │
            └─────────┼──────── divider: R1 ∥ C_c from VOUT, R2 to VSS
              ┌───────┴──┐
              │  bias    │  beta multiplier with start-up, BGOOD flag
              └──────────┘
    self-test: ladder on VOUT ─► wcomp (clocked) ─► levelshift ─► sequencer (1.2 V) ─► sink codes

Error amplifier
---------------

The error amplifier is a high-gain current conveyor (CCII∞), as described in
*CMOS Current Amplifiers: Speed versus Nonlinearity*, section 4.4. Its Y input
takes the 0.6 V reference through an RC filter, and its low-impedance X
terminal holds the feedback divider tap at the same voltage. The divider's
upper resistor R1 (60 kOhm, from VOUT to X) therefore turns the output error
into a current, which the conveyor passes to its high-impedance Z node. Z
drives the gate of the sg13_hv PMOS pass device through a PMOS source
follower.

In a regulator built on a voltage op-amp, the divider feeds back the fraction
R2/(R1 + R2) of VOUT, so raising the output level lowers the loop gain and the
bandwidth with it. Here the tap does not move, and the lower resistor R2 only
draws a fixed 0.6 V/R2 from X. The loop transconductance is 1/R1 whatever R2
is, so the output level (VOUT = 0.6 V · (1 + R1/R2)) can be set through R2
without moving the loop's poles. The cited section shows the same property for
the conveyor's inverting amplifier, whose closed-loop corner does not depend on
its gain as long as the input resistor is large against the X impedance and
the feedback resistor is small against the Z impedance. Here R1 (60 kOhm) is
large against X (about 2 kOhm), and Z is at least 20 MOhm. The ``loop`` bench
checks this at 10 mA with R2 changed so that VOUT sits at 1.10 V and at
1.25 V. At tt the crossover stays at 42.3 and 42.7 MHz against 42.0 MHz with
the nominal R2 (``loop`` in the clean-clone CI run of 5958dda, extracted).

A capacitor C_c of 2.5 pF across R1 adds the lead that carries the loop at
light load. At heavy load the crossover lies above 20 MHz, where X (about
2 kOhm) in series with C_c would lag, so the gain node's capacitor C_Z (2.4 pF)
returns to VIN through 7 kOhm and takes 3.5 pF from VOUT at the same node.
Below about 4 MHz Z sees only capacitance to VIN, which keeps the supply
rejection, and above it the two capacitors carry VOUT straight into Z. A
class-B boost in the follower pulls the pass gate
down on a fast output dip, and a release boost pushes Z up when VOUT rises
above 1.24 V after a load release. Clamps hold Z and the pass gate at VIN
until the bias reference asserts BGOOD.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - Pin
     - Domain
     - Function
   * - VIN
     - 3.0 to 3.6 V
     - Supply of every analog block
   * - VSS
     - 0 V
     - Ground
   * - VOUT
     - 1.2 V
     - Regulated output, 0.1 to 10 mA, with 100 pF cap_cmim on the chip
   * - VREF
     - 0.6 V
     - Reference input
   * - VDD12
     - 1.08 to 1.32 V
     - Logic supply of the sequencer and the level shifters
   * - TEST
     - VDD12
     - High runs the self-test. Low holds the sequencer in reset and the test
       block off
   * - CLK
     - VDD12
     - Tester clock for the self-test
   * - PASS, DONE
     - VDD12
     - Self-test result, valid while DONE is high

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Note
   * - VIN
     - 3.0 to 3.6 V
     -
   * - Temperature
     - -40 to 125 C
     -
   * - Load current
     - 0.1 to 10 mA
     - At most 0.1 mA while TEST is high
   * - Output capacitance
     - 100 pF cap_cmim
     - No external capacitor
   * - VREF
     - 0.6 V
     - Simulated through a 10 kOhm source
   * - VDD12
     - 1.08 to 1.32 V
     -
   * - CLK
     - 2 MHz at most during the self-test
     - Simulated from a 50 Ohm source with 5 ns edges

Every figure below is simulated at three corners, which pair the slow devices
with the low supply and the cold end, and the fast devices with the high supply
and the hot end. The crossings that the ranges also allow (for example fast
devices at 3.0 V) are covered by the shortest bench of each block, outside
CI, in the document *Corner crossings*.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors and HBT
     - VIN
     - Temperature
     - VDD12
   * - tt
     - tt
     - typical
     - 3.3 V
     - 27 C
     - 1.2 V
   * - slow_cold
     - ss
     - wcs
     - 3.0 V
     - -40 C
     - 1.08 V
   * - fast_hot
     - ff
     - bcs
     - 3.6 V
     - 125 C
     - 1.32 V

Power-up and normal operation
-----------------------------

Hold TEST low in normal operation. The test block is then off and the sequencer
is held in reset. When VIN ramps up, the bias
reference starts by itself and asserts BGOOD once its current is up. The
clamps on Z and on the pass gate then release, so VOUT rises under control of
the loop and settles within 20 us of the start of a 10 us ramp. VREF may
arrive after VIN. The reference filter in front of Y keeps VOUT from
overshooting when it does, and the start-up bench checks a VREF that arrives
12 us after the ramp starts.

Results
-------

The table lists every row of the sign-off configuration: the rows of the
specification, which are locked, and the project's own rows. The regulator
rows are simulated with the conveyor (``ccii``) and the bias reference
(``bias``) from their extracted layouts and every other block from its
schematic, which is marked "extracted" in the Source column. "Schematic" means
that the bench contains no extracted block. Each figure is the worst over the
three corners, or its value at the one corner that the row names, and the
Corner column says where it occurred.

Every figure in the table comes from one run, ``make test`` in the clean-clone
CI run (``.ci/run``) of commit 5958dda, which runs ``signoff run`` on
``signoff/torrid_rail.toml``, ``signoff/bias.toml`` and ``signoff/ccii.toml``.
The two block rows of ``bias`` and ``ccii`` read the same in their own
configurations. "Extracted" means the whole regulator or the named block with
``ccii`` and ``bias`` from their extracted layouts and every other block from
its schematic, "Schematic" a bench that holds no drawn block, "Model" the
Python model of the model guide, "RTL" the sequencer's source in Icarus, and
"Routed block" the sequencer after the OpenROAD flow, timed by OpenSTA.

.. list-table::
   :header-rows: 1
   :widths: 46 12 16 14 12

   * - Figure (row)
     - Limit
     - Worst
     - Corner
     - Source
   * - Output error, whole circuit after start-up, 0.1 and 10 mA (``function``)
     - ≤ 36 mV
     - 8.77 mV
     - fast_hot
     - Extracted
   * - Output error over VIN 3.0 to 3.6 V and 0.1 to 10 mA, 30 mismatch samples (``vout_accuracy``)
     - ≤ 36 mV
     - 15.9 mV
     - tt, sample 8
     - Extracted
   * - Output error over VIN and load, nominal devices (``vout_accuracy_corners``)
     - ≤ 36 mV
     - 8.77 mV
     - fast_hot
     - Extracted
   * - Output error with TEST high from power-up, before code 0 (``function_test_high``)
     - ≤ 36 mV
     - 11.3 mV
     - fast_hot, no load
     - Extracted
   * - PSRR at 100 kHz, 10 mA (``psrr_100k``)
     - ≥ 26 dB
     - 37.6 dB
     - fast_hot
     - Extracted
   * - PSRR at 1 MHz, 10 mA, stretch (``psrr_1m``)
     - ≥ 15 dB
     - 17.2 dB
     - slow_cold
     - Extracted
   * - Undershoot, 0.1 to 10 mA in 1 us (``undershoot``)
     - ≤ 180 mV
     - 102 mV
     - fast_hot
     - Extracted
   * - Settling error from 3 us after the load step (``load_settling``)
     - ≤ 24 mV
     - 4.01 mV
     - slow_cold
     - Extracted
   * - Peak after the release 10 to 0.1 mA in 1 us (``release_peak``)
     - ≤ 1.32 V
     - 1.295 V
     - fast_hot
     - Extracted
   * - Settling error from 3 us after the release (``release_settling``)
     - ≤ 24 mV
     - 4.27 mV
     - slow_cold
     - Extracted
   * - Phase margin at 0.1 mA, current-sink load (``phase_margin_0m1``)
     - ≥ 45°
     - 88.6°
     - fast_hot
     - Extracted
   * - Phase margin at 10 mA, current-sink load (``phase_margin_10m``)
     - ≥ 45°
     - 51.2°
     - fast_hot
     - Extracted
   * - Phase margin at 20 uA, the load of sink code 0 (``phase_margin_20u``)
     - ≥ 40°
     - 50.0°
     - fast_hot
     - Extracted
   * - Phase margin at 1 mA (``phase_margin_1m``)
     - ≥ 35°
     - 51.3°
     - tt
     - Extracted
   * - Phase margin at the sink's top code beside 0.1 mA (``phase_margin_top_code``)
     - ≥ 35°
     - 58.6°
     - fast_hot
     - Extracted
   * - Gain margin at 20 uA (``gain_margin_20u``)
     - ≥ 10 dB
     - 70.9 dB
     - fast_hot
     - Extracted
   * - Gain margin at 0.1 mA (``gain_margin_0m1``)
     - ≥ 10 dB
     - no crossing
     - every corner
     - Extracted
   * - Gain margin at 1 mA (``gain_margin_1m``)
     - ≥ 10 dB
     - no crossing
     - every corner
     - Extracted
   * - Gain margin at 10 mA (``gain_margin_10m``)
     - ≥ 10 dB
     - no crossing
     - every corner
     - Extracted
   * - Phase margin of the conveyor's Y-to-X loop (``xbuffer_stability``)
     - ≥ 45°
     - 57.8°
     - slow_cold
     - Extracted ``ccii``
   * - Conveyor X sink over quiescent current (``x_sink_ratio``)
     - ≥ 3
     - 4.25
     - slow_cold
     - Extracted ``ccii``
   * - Conveyor X source current (``x_source``)
     - ≥ 20 uA
     - 25.3 uA
     - slow_cold
     - Extracted ``ccii``
   * - Conveyor Z resistance (``z_resistance``)
     - ≥ 20 MOhm
     - 25.2 MOhm
     - fast_hot
     - Extracted ``ccii``
   * - Start-up settling from a 10 us VIN ramp (``startup_settling``)
     - ≤ 20 us
     - 18.6 us
     - slow_cold
     - Extracted
   * - Start-up peak (``startup_peak``)
     - ≤ 1.32 V
     - 1.211 V
     - fast_hot
     - Extracted
   * - Reference start-up to 90% (``bias_startup``)
     - ≤ 10 us
     - 6.13 us
     - slow_cold
     - Extracted ``bias``
   * - Ground current at 0.1 mA, TEST low (``ground_current``)
     - ≤ 150 uA
     - 138.2 uA
     - tt
     - Extracted
   * - Largest gate voltage in the core at VIN 3.6 V (``gate_voltage_core``)
     - ≤ 3.3 V
     - 3.25 V
     - fast_hot
     - Extracted
   * - Largest gate voltage in the window comparator and level shifters at VIN 3.6 V (``gate_voltage``)
     - ≤ 3.3 V
     - 3.13 V
     - fast_hot
     - Schematic
   * - Self-test PASS on a correct regulator, no load and 0.1 mA (``selftest_pass``)
     - 1
     - 1
     - every corner
     - Extracted
   * - Self-test FAIL with 10 kOhm rhigh from VIN to VOUT (``selftest_detects``)
     - 1
     - 1
     - every corner
     - Extracted
   * - Window comparator wrong readings at five levels (``window_comparator``)
     - 0
     - 0
     - every corner
     - Schematic
   * - Window comparator wrong readings, 10 mismatch samples (``window_comparator_mismatch``)
     - 0
     - 0
     - every corner
     - Schematic
   * - Sink current at code 7 (``sink_full_scale_low``, ``sink_full_scale_high``)
     - 8.8 to 11.2 mA
     - 9.17 and 10.89 mA
     - slow_cold, fast_hot
     - Schematic
   * - Output noise 10 Hz to 100 kHz at 10 mA, stretch (``output_noise``)
     - ≤ 60 uVrms
     - 111 uVrms, **missed**
     - fast_hot (98.5 at tt)
     - Extracted
   * - Model against transistors, PSRR at 100 kHz (``model_psrr_agreement``)
     - ≤ 3 dB
     - 0.51 dB
     - tt
     - Model and extracted
   * - Sequencer testbench failures (``sequencer_bench``)
     - 0
     - 0
     - no corner
     - RTL in Icarus
   * - Sequencer outputs unknown after reset (``sequencer_reset``)
     - 0
     - 0
     - no corner
     - RTL in Icarus
   * - Sequencer setup slack at 10 MHz, 5% derate (``sequencer_setup_slack``)
     - ≥ 0 ns
     - 78.8 ns
     - slow Liberty corner
     - Routed block
   * - Sequencer hold slack, 5% derate (``sequencer_hold_slack``)
     - ≥ 0 ns
     - 0.126 ns
     - fast Liberty corner
     - Routed block
   * - Sequencer route and DRC violations (``sequencer_routing``)
     - 0
     - 0
     - no corner
     - Routed block

The ``loop`` bench draws every load through a current sink, as a digital
block draws it, and the top-code case through the self-test's own sink at
code 7 beside 0.1 mA. A gain margin of "no crossing" means that the loop phase
stays above -180 degrees up to 1 GHz, which ``loop`` prints as 999 dB.

The gate voltage rows cover the core and the window comparator with its level
shifters. The sink's idle bias and mirror devices carry more than 3.3 V from
gate to drain while TEST is low at VIN 3.6 V, and no row covers them.

The model bench prints the model's own figures beside the transistors' in the
same run:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Model figure
     - tt
     - slow_cold
     - fast_hot
   * - PSRR at 100 kHz, model (transistors)
     - 39.56 (39.04) dB
     - 38.60 (38.15) dB
     - 37.83 (37.60) dB
   * - Output noise 10 Hz to 100 kHz, model (transistors)
     - 98.5 (98.5) uVrms
     - 87.9 (87.9) uVrms
     - 111.2 (110.9) uVrms
   * - Conveyor share of the noise
     - 95.7 uVrms
     - 85.3 uVrms
     - 108.1 uVrms
   * - DC error mean and sigma, 1,000 draws
     - 3.9 and 6.9 mV
     - 4.3 and 6.5 mV
     - 4.0 and 7.3 mV
   * - Worst DC error, 1,000 draws (first 30 draws)
     - 25.5 (16.7) mV
     - 24.2 (16.7) mV
     - 28.0 (17.6) mV

The model leaves out the release boost, which is off at every regulated
level. Its PSRR at 100 kHz is 0.5 dB above the transistors' at tt,
against at most 0.005 dB on 8654c77, before C_c grew to 2.5 pF and the
boost was added. The cause of the change has not been traced. The model's
worst DC error over its first 30 draws (16.7 mV at tt) is near the ``dc`` bench, whose 30 mismatch samples reach 15.9 mV at tt. The
Z current imbalance, which the model takes from the block sigmas of the fold
source and both sinks, gives most of its spread (6.5 mV of the 6.9 mV sigma
at tt).

The only row that is missed is the output noise, a stretch row that gates
nothing. It comes mostly from the conveyor's folded Z. The four-unit bank
reference brought it from 149 to 98.5 uVrms at tt, and the reason for what
is left stands in ``signoff/pending``.

Curves
------

Supply rejection
~~~~~~~~~~~~~~~~

.. image:: psrr.png
   :alt: PSRR against frequency at 10 mA, model and extracted regulator

Supply rejection against frequency at 10 mA, from the Python model and from
the regulator with the extracted ``ccii`` and ``bias``, drawn by ``make
model``. The model must agree with the transistors within 3 dB at 100 kHz at
every corner (row ``model_psrr_agreement``).

Load step and release
~~~~~~~~~~~~~~~~~~~~~

.. image:: loadstep.png
   :alt: VOUT during a 0.1 to 10 mA load step and the release back to 0.1 mA

VOUT for a load step from 0.1 to 10 mA in 1 us, and for the release from 10
back to 0.1 mA in 1 us, at tt, slow_cold and fast_hot. The left panel shows the
change from the 0.1 mA level with the 180 mV undershoot limit. VOUT rings
for the first 0.3 us of the edge before the main dip. The right panel shows VOUT with the 1.32 V
limit on the release peak. The release boost holds the peak to 1.291 V at tt,
1.294 V at slow_cold and 1.295 V at fast_hot. After the peak VOUT dips to
1.193, 1.199 and 1.191 V about 0.2 us after the edge ends, and it settles
within 24 mV well before 3 us. The curves are from the extracted ``ccii`` and
``bias`` with the other blocks from their schematics, drawn by ``make
curves`` on commit 5958dda (bench ``load_curve`` of ``doc/curves.toml``,
which applies the stimulus of the ``release`` bench).

Start-up
~~~~~~~~

.. image:: startup.png
   :alt: VOUT and BGOOD for a 10 us VIN ramp at three corners

VOUT and BGOOD for a 10 us VIN ramp to the corner's supply (3.3 V at tt), with
0.1 mA, with 10 mA, and with 0.1 mA and VREF arriving 12 us after the ramp
starts. The 1.32 V peak limit and the 20 us settling bound are marked. Early
in the ramp BGOOD follows VIN until the start-up circuit pulls it low, and it
is asserted once the reference runs and the start-up circuit has turned off. With
VREF late, VOUT stays below 0.44 V (slow_cold, a spike of a fraction of a
microsecond as BGOOD rises) until VREF arrives. The curves are from the extracted ``ccii`` and ``bias``
with the other blocks from their schematics, drawn by ``make curves`` on commit
5958dda (bench ``startup_curve``, the stimulus of the ``startup`` bench).

Output noise
~~~~~~~~~~~~

.. image:: noise.png
   :alt: Output noise spectral density at 10 mA

Output noise spectral density at 10 mA from the Python model, and from the
extracted regulator's ``.noise`` analysis where it was simulated, drawn by
``make model``. ngspice has no periodic noise analysis, so the figure is an
estimate from ``.noise`` with the test block off.

DC error
~~~~~~~~

.. image:: dc_error.png
   :alt: Histogram of the DC error of VOUT over 1,000 draws

Histogram of the DC error of VOUT over 1,000 fixed-seed draws of the Python
model, with the 36 mV limit marked, drawn by ``make model``. The ``dc`` bench
checks the same error on transistors with 30 mismatch samples.

Layout
~~~~~~

.. image:: bias_layout.png
   :alt: Drawn bias reference

.. image:: ccii_layout.png
   :alt: Drawn conveyor

The bias reference (23,089 um²) and the conveyor (92,744 um²), drawn by
``layout/bias.py`` and ``layout/ccii.py`` from the kit's PCells and pictured
by ``layout/plot.py``. Both pass the kit's DRC deck and LVS in
``signoff run signoff/bias.toml`` and ``signoff run signoff/ccii.toml``.

.. image:: sequencer_layout.png
   :alt: Routed sequencer

The sequencer on sg13g2_stdcell after the kit's stock OpenROAD flow at 1.2 V,
drawn by ``make sequencer-layout`` (the sequencer guide gives the run). The
flow's own timing of the block at 10 MHz is in the results table.

Self-test
---------

The self-test checks the regulator on the tester without an analog
measurement. A sequencer on the 1.2 V supply turns on a resistor ladder on
VOUT, two clocked comparators and a three-bit load sink, and steps the sink
through codes 0 to 7 (0 to 10 mA). At each code it samples the comparators,
which compare two ladder taps with VREF. A sample is in the window when VOUT
lies between 1.14 and 1.26 V, and PASS is latched only if every sample is.

Running a test
~~~~~~~~~~~~~~

1. Power the part with VIN, VREF and VDD12, and keep the external load on VOUT
   at 0.1 mA or less while TEST is high. The sink adds up to 10 mA, and a larger external load
   would either mask a fault that pulls VOUT up or take the regulator past its
   rating. At the sink's code changes VOUT overshoots well above 1.26 V for a
   fraction of a microsecond, most at the change from code 3 to 4 and at the
   return to code 0 (1.39 and 1.53 V at tt with no external load, in a copy of
   the ``selftest`` deck of commit 5958dda with VOUT written out, ``ccii`` and
   ``bias`` extracted), so a block powered from VOUT sees these peaks during
   the test.
2. Run CLK at 2 MHz or slower and raise TEST. TEST may also be high from
   power-up, because the sequencer waits for BGOOD.
3. Wait for DONE. When DONE is high, PASS high means that the part passed and
   PASS low means that it failed.
4. If DONE is still low 60 us after TEST rose (or after VIN reached its level,
   with TEST high from power-up), count the part as failed. A regulator that
   never asserts BGOOD holds the sequencer in reset.
5. Lower TEST. This resets the sequencer at once, clears PASS and DONE, and
   turns the test block off.

Timing
~~~~~~

TEST and BGOOD reach the sequencer through two synchronising flip-flops, and
the sequencer leaves reset two clocks after both are high. It turns on the
ladder and comparators and waits 32 clocks for VOUT to settle. Then it holds
each code for 8 clocks and strobes the comparators two clocks before the end of
each slot, so that they and the down-shifters have two clocks to settle. The
test ends at the first sample outside the window, with DONE high and PASS low,
or after the sample of code 7, with DONE and PASS high. The sink returns to
code 0 and the test block turns off at the end.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Phase
     - Clocks
     - At 2 MHz
   * - Synchronising TEST and BGOOD
     - 2
     - 1 us
   * - Settling wait
     - 32
     - 16 us
   * - One code slot (codes 0 to 7)
     - 8
     - 4 us
   * - Strobe to end of slot
     - 2
     - 1 us

At 2 MHz, DONE follows TEST by 48.5 to 49.0 us on a passing part and by 20.5
to 21.0 us on a part that fails at code 0, depending on where TEST rises within
the clock period (``logic_bench``, Icarus, on ``logic/sequencer.sv``; the
sequencer guide gives each case of its bench). A whole test therefore takes
less than 50 us of tester time at 2 MHz. A slower clock stretches every phase
in proportion.

Coverage
~~~~~~~~

The self-test rows are simulated on the whole circuit with TEST high from
power-up, with no external load and with 0.1 mA, at every corner. A correct
regulator reports PASS, and a 10 kOhm rhigh resistor from VIN to VOUT is
reported as FAIL. With TEST high, VOUT is within 11.9 mV of 1.2 V before code 0
is applied. The window comparator reads correctly at 1.13, 1.164, 1.20, 1.236
and 1.27 V, also over 10 mismatch samples at each corner, and the planted
fault that swaps the ladder taps is caught by that row. The sink's code-7
current lies between 9.17 and 10.89 mA, within 12% of 10 mA.
