Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. Each finding below was worked by hand from the
plan's own numbers. The table keeps the failing case, its severity, the fix
that went into the design, and the bench that covers it. T1 to T5 come from
the review after the first transistor build. A second set of cases (S1 to S4)
came from a later reading of the plan. U1 to U5 come from the third review,
which read the netlists, benches and waveforms of the design with ``ccii``
and ``bias`` extracted and probed copies of the bench decks. V1 came from
loading the loop with current sinks, V2 from the load step at the corner
crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 10 us VIN ramp with VREF present. If only the pass gate is clamped
       while BGOOD is low, X sources 20 uA into the divider, Z falls to its
       floor in 0.3 us and VOUT overshoots to about 1.34 V at release.
     - high
     - Z and PG are both clamped to VIN while BGOOD is low, and Z is
       released at a bounded fall rate.
     - ``startup`` at every corner, at 0.1 and 10 mA and with VREF arriving
       12 us late
   * - R2
     - At 10 mA the current through C_c is copied into Z, which forms an
       inner loop that crosses over at 10 to 40 MHz. With a 30 uA follower
       and a slow X loop the phase margin falls to between -22 and 39
       degrees.
     - high
     - Follower current rises with load from the pass replica. C_c is
       2.5 pF and C_Z 2.4 pF. The X current reaches Z through a common-gate
       device with no mirror in the path, so X stays a virtual ground up to
       the crossover.
     - ``loop`` at 0.1 and 10 mA (locked rows), at 20 uA, 1 mA and the
       sink's top code (project rows), and ``xloop``
   * - R3
     - 0.1 to 10 mA in 1 us. The pass gate must cross weak inversion before
       the load current is met, so the dip is 139 to 311 mV without help.
     - high
     - A class-B boost in ``sfbuf`` pulls Z, and with it the pass gate,
       down while VOUT falls fast, and carries no small-signal gain.
     - ``loadstep`` at every corner, ``loop`` with the boost in place
   * - R4
     - The PMOS output device at X runs at 2.4 to 3.0 V while its copy at Z
       sees 1 V or less. The channel-length error moves VOUT by 10 to 48 mV
       and tracks VIN.
     - medium
     - The X sink and its reference diode run at the same VDS, because the
       diode's cascode is driven from the follower output.
     - ``dc`` over VIN 3.0, 3.3 and 3.6 V with 30 mismatch samples, ``psrr``
   * - R5
     - Z current imbalance of 0.16 uA (1 sigma) for 200 um² copies gives
       28 mV at VOUT (3 sigma).
     - high
     - The current sources are rppd-degenerated units in whole ratios. The
       conveyor draws 50 uA and the whole regulator about 101 uA at typical.
     - ``dc`` (row ``vout_accuracy``), ``iq``
   * - R6
     - PSRR at 100 kHz from loop gain alone is 27 to 34 dB, and every
       0.1 uS from VIN into Z costs 6 mV/V.
     - medium
     - VIN-referenced bias lines are decoupled to VIN and the VIN-to-Z
       transconductance is kept under 0.3 uS.
     - ``psrr`` at every corner, on the schematic now and on the extracted
       conveyor and bias once drawn
   * - R7
     - Taps named TAPHI over TAPLO invert the window, so a correct
       regulator reports FAIL.
     - high
     - Taps are named by threshold (T114 upper, T126 lower). HI means VOUT
       above 1.26 V, LO means VOUT below 1.14 V.
     - ``wcomp`` at 1.13, 1.164, 1.20, 1.236 and 1.27 V, ``selftest``
   * - R8
     - A sink mirrored from the beta multiplier gives 16 mA at fast and hot
       and 6.5 mA at slow and cold for code 7.
     - medium
     - The sink LSB comes from VREF across rppd in a V-to-I stage that runs
       only in test.
     - ``sink`` (code-7 current within 10 mA ±12%), ``selftest`` at every
       corner, ``loop`` at the top code
   * - R9
     - TEST held high through power-up samples code 0 before VOUT has
       settled, and up-shifters may power up on when VDD12 is absent.
     - medium
     - The sequencer is held in reset until BGOOD and waits 32 clocks
       (16 us at 2 MHz) before code 0, so code 0 is sampled at least 24 us
       after the ramp starts. Up-shifters default to off.
     - ``func`` second run and ``selftest`` with TEST high from power-up
   * - R10
     - At 3.6 V the comparator latches and shifters would hold 3.6 V across
       thick-oxide gates rated for 3.3 V.
     - medium
     - Latches and the VIN side of the shifters run from a local rail one
       VGS below VIN.
     - ``wcomp`` figure ``vgs_max_v`` at the fast corner, and ``gates``
       figure ``gate_voltage_core_v`` for bias, ccii, sfbuf and pass (project
       row ``gate_voltage_core``, met once the bias start-up and flag devices
       were cascoded)
   * - T1
     - A class-AB X stage that returns only the driven sink's excess leaves
       the common-gate quiescent current unreturned, so a 10% drift of it
       moves VOUT by 78 mV through R1. Copying the whole sink current costs
       33 mV at 3 sigma.
     - high
     - The common-gate device takes 15 uA from a fixed sink in the same
       rppd-degenerated NMOS bank as the 25 uA Z sink, fed from a 40 uA
       PMOS fold source. The driven sink idles near 1 to 3 uA, and its
       current above a matched 1 uA is copied with its drain at the X level
       and returned into the fold node.
     - ``dc`` with 30 mismatch samples at every corner (rows
       ``vout_accuracy`` and ``vout_accuracy_mismatch_corners``), ``psrr``
   * - T2
     - The push side of the X stage can only draw what the fold node holds.
       At start-up X must source 20 uA into the divider, and with a 9 uA Z
       sink the fold node collapses.
     - medium
     - The Z sink carries 25 uA, so X sources 25 uA with X within 50 mV of
       Y, and sinks about 4.3 times its quiescent current.
     - ``xdrive`` at every corner (rows ``x_sink_ratio``, ``x_source`` and
       ``z_resistance``), ``startup`` with the reference 12 us late
   * - T3
     - The load release from 10 to 0.1 mA in 1 us overshoots to about
       1.44 V at every corner.
     - high
     - Three boosts that inject a multiple of the driven sink's excess
       into Z were tried first. The class-AB law lifts the driven sink by
       only 6 to 30% during a release, less than its spread at idle, so a
       threshold that the release reaches is also reached at idle. The
       ``releaseboost`` block now compares VOUT with the reference on a tap
       of its own and mirrors up to 18 uA into Z above 1.24 V, blanked for
       about 1.5 us after a fast fall so that it cannot drive the dip boost.
     - ``release`` at every corner (rows ``release_peak`` and
       ``release_settling``)
   * - T4
     - ``dc``, ``psrr``, ``loop`` and ``noise`` find their operating point
       only through ngspice's transient fallback, so a high-impedance node
       such as Z may be unsettled where the small-signal figures are taken.
     - medium
     - Open. Nodesets on the block ports alone do not make the operating
       point converge directly. In ``dc`` they let every mismatch sample
       converge, which one sample at slow and cold did not. No change of
       the bias start-up that was tried makes the bias alone converge
       directly at every corner and supply. ``loop``, ``psrr``, ``noise``
       and ``dc`` take their operating point from a power-up transient
       (10 us ramp, 30 us in all), because gmin stepping settled ``loop``
       in a wrong state at slow and cold and ngspice's own fallback started
       the ``dc`` sweep from a state with an 11 mV line step at slow and
       cold. ``loop``, ``psrr`` and ``noise`` print no figure for a case
       whose VOUT is not regulated.
     - ``dc`` with 30 samples at tt in CI and at slow_cold and fast_hot in
       ``make dc-corners``; the fallback note of ``signoff run``
   * - T5
     - The phase margin at 20 uA was 35.9 degrees at fast and hot, and the
       gain margin at 1 mA 5 to 7 dB.
     - medium
     - ``loop`` prints the gain margin of every load case, held at 10 dB,
       and the phase margin at 20 uA is held at 40 degrees. The loop gain
       peak that had cut the gain margins came from the bench, whose two
       copies shared one reference. ``loop`` now measures one copy, and C_c
       grew from 2.0 to 2.5 pF for the 20 uA margin (Design failures,
       "Phase margin at 20 uA below 40 degrees at fast and hot").
     - ``loop`` at every corner (project rows ``gain_margin_20u``,
       ``gain_margin_0m1``, ``gain_margin_1m``, ``gain_margin_10m`` and
       ``phase_margin_20u``)
   * - S1
     - The self-test result depends on the load of the digital block on
       VOUT. At 0.5 mA with the pull-up a faulty part passes, and at 10 mA
       plus code 7 a correct part drops out at slow and cold.
     - medium
     - The pin table limits the external load to 0.1 mA while TEST is high.
       The ladder was lightened to 3.2 uA, because with 6.4 uA the pull-up
       left VOUT at 1.254 V at slow and cold with 0.1 mA.
     - ``selftest`` and ``selftest_pullup`` with no external load and with
       0.1 mA
   * - S2
     - A wcomp bench at 1.13, 1.20 and 1.27 V only accepts a comparator
       offset that puts a threshold at 1.178 V, so a regulator at 1.165 V
       would fail its self-test.
     - medium
     - The bench also drives 1.164 and 1.236 V, which must read inside the
       window, with fixed-seed mismatch samples.
     - ``wcomp`` (project row ``window_comparator_mismatch``, 10 samples at
       every corner)
   * - S3
     - A ``dc`` bench that reads VIN only from the corner never sees 3.6 V
       at slow and cold or 3.0 V at fast and hot.
     - medium
     - ``dc`` sweeps VIN over 3.0, 3.3 and 3.6 V at both load ends in every
       corner and sample.
     - ``dc`` (row ``vout_accuracy`` with 30 samples at tt, project row
       ``vout_accuracy_corners`` at every corner, figure ``line_mv``)
   * - S4
     - BGOOD rests at VIN, so a shifter that takes it directly holds 3.6 V
       on a gate. A local rail with no static current floats up to
       3.4 to 3.5 V.
     - medium
     - The shifter takes a copy of BGOOD limited to the local rail, and the
       rail has a small permanent bleed.
     - ``wcomp`` figure ``vgs_max_v`` at the fast corner (window comparator
       and level shifters only, with TEST low, where the rail is highest)
   * - U1
     - ``loop`` wired two copies of the regulator for Tian's method, both
       with Y from one 10 kOhm reference. The current-injected copy's output
       swing reached the other copy through Y, and the combined loop gain
       showed a false peak near 18 MHz at 1 mA, with gain margins of 4.4 to
       5.4 dB.
     - high
     - ``loop`` measures one copy of the core with the voltage and the
       current injection in two AC runs, and takes Y through the core's own
       ``reffilter``. The design failure entries that blamed the circuit give
       the measured cause (Design failures, "Loop bench copies coupled
       through their shared reference").
     - The measurement test
       ``test_loop_margin_with_the_tap_coupled_into_the_reference``, whose
       stand-in couples its tap into Y through 2 pF, and ``loop`` at every
       corner. On 2ad7639 (``signoff sim``, extracted, with the loads then
       drawn through resistors) every loop row is met
       at the three corners, with the least headroom in the 10 mA and 1 mA
       gain margins (10.7 and 10.9 dB at fast_hot), and the R2 cases cross
       over at 21.3 and 22.2 MHz against 22.6 MHz at tt.
   * - U2
     - The load release from 10 to 0.1 mA in 1 us peaked at 1.451 to
       1.471 V, because the X current charges Z too slowly while the pass
       device enters weak inversion.
     - high
     - ``releaseboost`` compares a tap of VOUT with the filtered reference
       and mirrors up to 18 uA into Z above 1.24 V, and a fall detector
       blanks it for about 1.5 us after a fast fall, so that it never
       drives the dip boost (Design failures, "Release boost and dip boost
       in oscillation").
     - ``release`` at every corner: 1.299, 1.303 and 1.303 V at tt,
       slow_cold and fast_hot on 2ad7639 (``signoff sim``, extracted);
       ``loadstep``, ``startup``, ``iq``, ``selftest`` and
       ``selftest_pullup`` at every corner.
   * - U3
     - At 10 mA the conveyor's NMOS bank reference chain gave 65% of the
       output noise power (149 uVrms at tt), because its gate line drives
       all eight sink units at once.
     - medium
     - The bank reference has four units instead of one, and a filter on
       the gate line was tried and left out (Design failures, "Bank
       reference noise on every sink" and "Filtered bank gate line").
       ``noise`` prints the share of each block.
     - ``noise`` (98.5 uVrms at tt on 2ad7639, the stretch row of 60 uVrms
       still missed and listed), ``startup`` and ``biasstart`` at every
       corner
   * - U4
     - PSRR at 100 kHz is 26.3 dB of loop gain plus 11.9 dB of
       cancellation that the fast and hot corner partly loses, and at 1 MHz
       the bias cell's path adds ripple.
     - medium
     - Recorded for the next supply-rejection work, with no change in this
       design.
     - ``psrr`` at every corner and at the crossings (37.1 dB at 100 kHz at
       fast_hot on 2ad7639)
   * - U5
     - ``make`` with no target only built the sequencer, because the logic
       rules were included ahead of the first rule.
     - low
     - The default goal is the whole regulator at typical (``make`` runs
       ``func``), and ``make test`` installs the Debian packages that it
       needs.
     - ``make`` and ``make test`` in a fresh clone with an empty HOME
   * - V1
     - 10 mA from a current sink: C_c through X's 2.3 kOhm lags 45 degrees
       at the crossover, leaving 19 to 22 degrees.
     - high
     - C_Z moved into a high-pass feed-forward carrying VOUT into Z above
       4 MHz.
     - ``loop`` with current-sink loads
   * - V2
     - ff devices with wcs rppd and cap_cmim: VOUT falls too slowly to trip
       the dip boost, and the 1 us step dips 239 to 241 mV.
     - high
     - Dip boost sense capacitor 10 pF, tripping near 0.1 V/us.
     - ``loadstep`` at every crossing
