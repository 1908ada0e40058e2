Design failures
===============

Each entry gives what went wrong during design, its cause and the fix. The
figures in these entries are from schematic simulations made while the block
was designed, with plain ngspice or ``signoff sim`` at the corner named (typical
where none is named). Those runs are not kept. The current figures are in the
results table of the README.

Gate buffer boost oscillated
   The first boost in ``sfbuf`` switched a 20/0.45 um NMOS fully onto the
   pass gate whenever VOUT fell faster than about 1 V/us. It pulled the gate
   to ground, VOUT overshot to VIN, and the recovery looked like another fast
   fall, so the circuit ran as a relaxation oscillator. The boost is now
   class B: only the sense current above a 2 uA threshold reaches the gate,
   scaled by 20 through two mirrors, so its pull is bounded and ends as soon
   as VOUT stops falling.

Ideal load sinks pulled VOUT negative during the supply ramp
   Benches that loaded VOUT with an ideal current sink drove VOUT to -7 V
   while the pass device was still clamped off, and ngspice stopped with
   "timestep too small" in the bias cell. A real load draws nothing before
   its supply rises. The light loads are now resistors (1.2 V over the load
   current), and the 10 mA step is a current that starts only after
   start-up.

Main loop unstable with the first conveyor
   The first conveyor followed Y at X through a follower loop that crossed
   over at 8 to 10 MHz, with degenerated diode loads whose poles sat near
   10 MHz. Above 1 MHz the tap X stopped being a virtual ground (X moved
   with VOUT at -3 dB by 8 MHz), so the current through C_c, which carries
   the loop's phase lead, was lost. The main loop had 18 degrees of margin at
   0.1 mA and 0 degrees at 10 mA, and the 10 mA step oscillated between 0.5
   and 2.5 V. The conveyor was redrawn so that the X current reaches Z
   through a common-gate device whose source is X and whose drain is Z, with no
   mirror in the path. The margins are now 57 and 73 degrees at typical.

Figure names shifted in the benches
   ngspice list variables are indexed from 1. With ``foreach k 0 1 ...`` the
   first case ran twice under one name and the last case never ran. The
   loops now count from 1.

Comparison read as a file redirect
   ``let flag = (a > 0.6)`` in a control block is parsed as an output
   redirect, so the self-test flags were never computed. The benches use
   ``gt`` and ``lt``.

Conveyor follower too slow with plain diode loads
   The first conveyor's Y-to-X follower crossed over at 5 to 7 MHz. Quarter-size
   cross-coupled loads raised its gain by 1.6 at 62 to 72 degrees of margin. A
   half-size ratio dropped the margin to 49 degrees. This cell was later
   replaced (see above).

Conveyor input pair in triode at fast and hot
   With a 120/0.5 um pair and its wells on the tail, the pair's VSG fell below
   the load-diode voltage and the follower slowed to 4.5 MHz. The pair wells
   now go to VIN, so the body effect lifts the tail.

Z copy error from unequal VDS
   The sink reference diode ran at about 1 V VDS while the X sink was near
   triode at 0.3 V, a systematic Z imbalance of 90 to 150 nA. The sink pair is
   now 60/5 um at a 0.2 V degeneration drop, and the diode's cascode is driven
   from the follower output so that the diode sits at the X voltage.

Start-up overshoot to 1.31 V at fast and hot
   The bias cell pulls IBCC near VSS during its start-up kick, and 3 pF of
   PMOS gate area on IBCC recovered too slowly, so the conveyor came up late.
   The current-source units were shrunk from 24/6 to 20/4 um.

VOUT at 2.2 to 2.4 V when VREF arrives late at fast and hot
   With the follower output low, the diode cascode of the X sink was off, the
   sink gate line rose to VIN and the X sink pulled Z down. A small diode from
   that line to the diode drain (``xmndl``), off in normal operation, holds it.

Phase margin at 20 uA below 35 degrees at fast and hot
   With C_Z = 2.6 pF the 20 uA case had 34.4 degrees. C_Z is now 2.4 pF and
   0.36 pF on the follower output sets its loop near 10 MHz, giving 35.1
   degrees.

Bias start-up deadlock in the cascoded core
   Injecting start-up current only into the NMOS gate line left the cascode
   gate at 0 V, so nothing flowed until VIN reached about 2.4 V. The start-up
   now injects into both lines.

Bias core needed 2.4 V of headroom
   A stacked-diode PMOS cascode in the core needed two VSG plus headroom and
   started late at slow and cold. It was replaced by a long-channel simple
   mirror, with a long M2 cascode for line rejection.

Bias good-detector oscillated
   An oversized hysteresis device (4/2 um) added 10% of the core current
   instead of 10% of the replica, so the comparator never read good and the
   core swung between 4 and 14 uA. The device is now 2/2 um.

BGOOD glitch during start-up
   The good-detector read good briefly while the cascode line lagged, and
   BGOOD pulsed to 0.23 V. Kicking both core lines and a stronger 20/1 um
   replica cascode removed it.

Sink lost regulation at slow and cold
   A stacked-diode PMOS cascode left the V-to-I follower only 0.5 V, so code 7
   gave 8.1 mA. A wide-swing cascode with its own bias gives 9.17 mA.

Timestep failures from 20 um long devices
   Thick-oxide devices with L = 20 um in the test block stopped the transient
   on the first edge. The bleed and pull-up devices are now at most 10 um
   long.

Sequencer clocked twice per edge
   An adc_bridge with different low and high thresholds gives an unknown
   value between them, and Icarus counted 0 to X to 1 as two clock edges. The
   sequence ran about 1.6 times too fast. The bridge now has one threshold at
   half of VDD12.

Up-shifter reset crowbar
   The reset side of the up-shifter was driven only by a ratioed inverter,
   which drew slow crowbar current and pulled the local rail down. An inverse
   of the input on VDD12 now drives the reset edge.

Hold latch pumped above the local rail
   A NOR hold latch had floating series nodes that were pumped 0.17 V above the
   local rail. It was replaced by cross-coupled inverters with NMOS set and
   reset.

Latches resting at their balance point
   In the DC solution the hold latch could rest at its balance point, pulling
   the local rail to 2.30 V. ENLRN now clears it while the test is off, and
   the BGOOD pass gate has a keeper on the local rail.

Up-shifter stuck with VDD12 absent at slow and cold
   The default pull-up of the up-shifter, biased from the bleed, carried only
   picoamperes, so the shifter stuck in contention with the local rail at
   1.74 V and drew 18.8 uA. The pull-ups now have their gates on VSS.

Comparator readings wrong under mismatch
   A 10/1 um preamplifier pair with a 2/2 um load read wrong in 1 of 10
   mismatch samples, because the taps have only 5 mV of margin at 1.164 and
   1.236 V. The pair is now 20/2 um in its own n-well with a 4/8 um load.

Local rail dipped on each strobe
   A 0.5 pF decoupling capacitor let the local rail dip 0.36 V on every strobe
   edge. It is now 2 pF.

Timestep failures at strobe edges
   One to five of ten mismatch runs of the comparator bench stopped with
   "timestep too small" at strobe edges, with no single node to blame. The
   ``wcomp`` bench now limits the time step to 0.5 ns.

Co-simulation runs only once in a deck
   A deck that ran a second analysis after ``reset`` stopped with "This VVP
   simulation has already run and can not be reused", and ngspice then
   reported zero co-simulator ports. Every bench that contains the sequencer
   now runs one analysis. The start-up cases follow each other in one
   transient, each self-test run holds one external load chosen by the deck
   parameter ``iload``, and ``dc`` sweeps supply and load in one nested
   sweep.

Operating point not found with the test block present
   Gmin and source stepping failed on the whole regulator because the
   switched-off ladder and sink gates have no DC path. ``rshunt=1e12`` puts
   1 TOhm from every node to ground. The operating point is still found only
   by ngspice's transient fallback, so the benches that need it take about
   half a minute longer.

Pull-up fault missed at -40 C with 0.1 mA of external load
   With the 10 kOhm rhigh from VIN, a 0.1 mA external load and the 6.4 uA
   ladder, VOUT settled at 1.254 V at slow and cold, inside the window, and
   the self-test latched PASS. The rhigh rises by about 15% at -40 C, so its
   current barely exceeds the loads. A 1.1 uA ladder (28 kOhm units) lifted
   VOUT to 1.283 V, but the comparator kickback then upset the taps and the
   ``wcomp`` bench misread 1.13 and 1.27 V. The ladder now draws 3.2 uA
   (9.5 kOhm units), which reads correctly at every corner and mismatch
   sample and lifts the faulty VOUT to 1.271 V, so the self-test reports FAIL
   at slow and cold with 0.1 mA as well. The margin at T126 is only 5.5 mV.

Bias ports left floating in the extracted netlist
   The first bias layout put each port label on a Metal3 pin shape that
   reached past the end of its track. Magic keeps a pin shape only where the
   metal itself is drawn, so IBCC, IBSF and IBWC were labelled on nothing and
   LVS found those ports without their cascode drains. The labels now sit on
   the end of the track.

Bias mirror wells apart from VIN
   The well-tie rows above and below the PMOS mirror were joined only to the
   sources, so LVS found the PMOS bodies and sources on a net of their own.
   Every well-tie row now has a drop of its own to the VIN track.

Off-grid vias and notches in the first bias layout
   Vias spread evenly along the drain strips landed off the 5 nm grid (136
   Via1 errors in the kit's deck), and two drops of one net placed less than
   a track pitch apart left Metal3 and Metal4 notches and a Via3 spacing
   error. Every drawn coordinate is now snapped to 5 nm, and drops of one
   net either share their x or keep a full pitch apart.

Gain margin at 1 mA below 10 dB
   The ``loop`` bench gave 5.6 dB at typical, 5.9 dB at slow and cold and
   5.1 dB at fast and hot (schematic, ``signoff sim`` of ``loop`` at each
   corner). At fast and hot the loop phase reaches -180 degrees at 15 MHz,
   where the loop gain is still -5 dB. The phase margin at the same load is
   50 to 51 degrees, so the phase margin alone hides it. No fix is in the
   present conveyor. The class-AB conveyor sets the X loop and C_Z again.

   Measured cause, found later: the bench. Its two copies of the core shared
   one reference, and the current-injected copy drove the other through Y
   (see "Loop bench copies coupled through their shared reference"). On one
   copy with Y taken through the core's own ``reffilter``, the design with
   C_c of 2.0 pF had 14.1 dB at 1 mA at typical, 14.2 dB at slow and cold
   and 13.7 dB at fast and hot (``ccii`` and ``bias`` extracted, ``signoff sim``
   of ``loop`` at each corner). The earlier conveyor of this entry was not
   measured again.

Core gate-drain voltages above 3.3 V at 3.6 V
   The ``gates`` bench (schematic, fast_hot, VIN 3.6 V, after start-up) read
   3.59 V from gate to drain on the bias cell's BGOOD pull-down ``xmdn``,
   whose gate sits on the start-up node near 0 V while its drain holds BGOOD
   at VIN. The start-up switch ``xmx`` and the hysteresis device ``xmh``
   carry 3.38 V between the start-up node and the comparator node. The test
   block's own figure had only covered the comparator and shifters. Each of
   the three now has a cascode. A PMOS cascode ``xmxk`` with its gate on
   ``vn`` sits between ``xmx`` and the start-up node, so the new node ``kx``
   follows VIN while the start-up runs and settles near vn + VSG once it is
   off. The NMOS cascodes ``xmdk`` (between BGOOD and ``xmdn``) and ``xmhk``
   (between the comparator node and ``xmh``) have their gates on ``kx``.
   With the extracted bias, ``gates`` at fast_hot reads 3.22 V, on
   ``xexcessm`` in ``sfbuf``, and no bias device carries more than 2.67 V.

Cascode gate line held only by leakage
   Without a current of its own, ``kx`` was set by the leakage of the
   switched-off ``xmx`` against the 1 TOhm ``rshunt``. An operating point of
   the bias alone at slow_cold with VIN 3.6 V (schematic, plain ngspice) put
   ``kx`` at 1 mV, and with it 3.60 V from gate to drain on ``xmdk`` and
   3.48 V on ``xmhk``. The transient benches hid this, because ``kx`` keeps
   its charge for milliseconds. A 0.5/16 um PMOS keeper ``xmxb`` on ``vp``
   now feeds ``kx`` with 38 to 63 nA, which holds it at 1.65 to 2.04 V at
   every corner. The keeper's current leaves through ``xme`` and takes about
   a fifth of the current that discharges the start-up node, so BGOOD rises
   0.05 to 0.14 us later in the extracted bias (``biasstart``). A keeper on
   ``vp`` is off whenever the core is, and that left the cell a state at zero
   current, so its gate was later moved to ``vn`` (see "Extracted bias at
   zero current in operating points at slow_cold").

BGOOD rose during the ramp with the flag cascode on vp
   The first cascode of the BGOOD pull-down had its gate on the mirror line
   ``vp``, which sits only one VSG below VIN. At small VIN the cascode barely
   conducted, so BGOOD rose to 1.1 V at 4 us (VIN 1.3 V) and crossed half of
   VIN at 5.23 us at typical, while the start-up node was still high (bias
   alone in the ``biasstart`` fixture, schematic, plain ngspice). Before the
   cascode it crossed at 6.17 us. With the cascode's gate on ``kx``, which
   follows VIN while the start-up runs, BGOOD stays low until the start-up
   node falls and crosses at 6.10 us.

Operating point found only by the transient fallback
   ``dc``, ``psrr``, ``loop`` and ``noise`` still reach their operating
   point through ngspice's transient fallback at every corner. Nodesets on
   every block port, taken from a settled transient, did not change that.
   Plain ngspice runs of the loop's 0.1 mA case at typical showed that the
   operating point converges directly only when the conveyor's follower
   output and the bias core's NMOS gate line are set as well, and both are
   inner nets. A transient fallback alone, with gmin and source stepping
   turned off, left VOUT at 1.221 V instead of 1.2005 V, so the concern is
   real. In ``dc`` the port nodesets now let mismatch sample 5 at slow and
   cold converge, where it had stopped with "timestep too small" in the
   bias core.

   The bias alone was then taken through an operating point in the
   ``biasstart`` fixture with VIN held at 3.0, 3.3 and 3.6 V at each corner
   (nine cases, schematic, plain ngspice with the sign-off options). Before
   its start-up devices were cascoded it needed the transient fallback in
   one case (slow_cold, 3.3 V). The present cell needs it in five, among
   them slow_cold and fast_hot at their own supplies. A nodeset on ``vn``
   alone made fast_hot converge but not slow_cold. These changes were tried
   at the three corners' own supplies: the kick switch's cascode with its
   gate on VSS, ``vnc`` or ``hyst`` instead of ``vn``, a wider cascode, the
   hysteresis switched off, and small PMOS injectors from VIN into ``vn``
   and ``vnc`` with their gates on ``sense``. Each moved the failing cases
   between corners. Only the gate on ``hyst`` converged at all three, and
   it still needed the fallback in three of the nine cases. The bias is
   therefore left as it is, and the regulator's operating point stays open.

   With the keeper on ``vn`` (see "Extracted bias at zero current in
   operating points at slow_cold"), the same nine cases all settle with the
   core running. The schematic needs the fallback in four of them (tt at
   3.3 V and slow_cold at all three supplies), and the netlist extracted by
   ``signoff run`` of the bias configuration in three (tt at 3.6 V and
   slow_cold at 3.3 and 3.6 V). Before the change that netlist needed it in
   four and settled at zero current in all three slow_cold cases. ``dc``
   at slow_cold still reaches its operating point through the fallback.

   Three more ways were tried on the regulator core with the keeper on
   ``vn`` (plain ngspice, the ``dc`` fixture with the extracted blocks, each
   corner at 3.0, 3.3 and 3.6 V and both load ends). Nodesets on eleven
   inner nets of the conveyor and the bias, taken from a settled solution
   at slow_cold, converged directly in 9 of the 18 cases. Nodesets on all
   405 named nets of a settled solution at tt and 3.3 V converged directly
   in 8 of 18, and not at tt and 3.0 V, so the guess is not what fails. A
   ``dc`` sweep of the supply from 0 V in 20 mV steps needed the fallback
   at 18 to 32 points at tt and slow_cold (at tt all below 1.14 V), none at
   fast_hot, even with ``itl2`` raised to 2000 (4 points left). Newton
   from the full nodesets at tt and 3.0 V ended with NaN on every node,
   while every block alone converges directly at 0 V. Note that the fallback itself can
   end unsettled: with port nodesets only, the schematic at tt and 3.0 V
   ended with VOUT at 0.099 V and BGOOD at 0.86 V. The operating point of
   ``dc`` therefore stays open.

   ``dc`` now takes the first point of each load from a power-up transient
   (10 us supply ramp, 30 us in all), as ``loop``, ``psrr`` and ``noise``
   do, with gmin and source stepping off. On mismatch sample 28 at tt and
   on the nominal devices at slow_cold (plain ngspice, the ``dc`` run
   folders of the clean-clone run of 908a384) the power-up gave the same
   worst error within 2.5 mV, in half the time, but a different line step:
   1.84 against 3.71 mV at tt, and 0.45 against 11.28 mV at slow_cold. The
   fallback after failed gmin and source stepping had started the sweep
   from a different state, which Newton then followed. signoff still notes
   a transient operating point for all four benches, so
   ``operating-point-direct`` stays open.

Loop margins read through a full turn of phase
   The ``loop`` bench took the phase margin from the continuous phase of T.
   A conveyor build whose loop phase rose by about 300 degrees between
   30 kHz and 2.4 MHz read 419 degrees at 0.1 mA and gave no gain margin at
   1 mA (schematic, ``signoff sim`` of ``loop`` at tt). The margin is now
   the phase of -T at the crossover, which wraps, and the gain margin is
   taken at every crossing of the negative real axis above the crossover,
   the largest loop gain there setting it. The same build then read 59
   degrees and 7.7 dB at 0.1 mA and -8.9 dB at 1 mA. A stand-in with two
   all-pass sections below its crossover (``tests/cases/loop_turned.spice``)
   checks both figures.

Loop bench linearised at a wrong operating point
   With the start-up devices that keep the bias gates under 3.3 V, gmin
   stepping settled the ``loop`` bench's 10 mA, top-code and R2 cases at
   slow and cold with VOUT at 0.46 to 0.55 V, and the bench still printed
   margins from that state (schematic, ``signoff sim`` of ``loop`` at
   slow_cold). Nodesets on VOUT and FB mended only the 1 mA case. Every
   operating point of ``loop`` is now the end of a power-up transient
   (10 us supply ramp, 60 us in all), which put VOUT within 1 mV of 1.2 V in
   every case at the three corners, and a case whose VOUT is more than
   0.25 V from 1.2 V prints no margin.

Fold node lag in the class-AB conveyor
   The first folded conveyor had a 15 uA common-gate device, an 80/2 um fold
   cascode in its own well on the fold node, and undecoupled cascode gates.
   The fold node then sat inside the X-to-Z path, and the ``loop`` bench gave
   40.7 degrees at 10 mA and 30.4 degrees at 1 mA at typical. The cascode is
   now 40/1 um with its well on VIN, both cascode gate lines have 0.5 pF, and
   the follower output has 0.54 pF instead of 0.36 pF. The margins are 67 and
   41 degrees at typical.

Z sink cascode in triode at fast and hot
   Two stacked NMOS diodes set the Z sink cascode gate. They put the lower
   sink device at 0.65 V at fast and hot, where the degeneration drop is
   largest, and the Z resistance at 0.7 V was 13.6 MOhm. The cascode line
   now stands on rppd that tracks the degeneration drop, and the NMOS unit is
   30/5 um, so its saturation voltage stays near 0.1 V. The Z resistance is
   35 MOhm at 0.7 V and 25 MOhm at 2.6 V at fast and hot (``xdrive``).

Zero-current state of the cascoded bank reference
   The PMOS cascode of the reference unit took its gate from a line whose
   sink was mirrored from the NMOS reference itself. The operating point at
   typical settled with the bank off and VOUT at 0.1 V. The VCP sink now
   copies the VCN line, which comes from a PMOS source.

Driven sink ratio lost to narrow fingers
   A 1 um wide reference for the driven sink against 10 um fingers gave a
   ratio near 20 instead of 40, and X sank only 2.3 times its quiescent
   current at slow and cold. All driven sink devices now use 2 um fingers,
   and X sinks 4.3 times the fixed sink current at every corner.

Loop bench phase wrap at 300 kHz
   With 0.3 pF on the bias gate line and C_Z of 2.05 pF, the open main loop
   had a resonance near 300 kHz at slow and cold and 0.1 mA. The ``loop``
   bench's phase jumped by more than 180 degrees between two points there
   and printed a margin of 421 degrees. 2.4 pF on the bias line and C_Z back
   at 2.4 pF remove the resonance. The margin at 20 uA, fast and hot, is
   37 degrees.

Start-up overshoot with the folded Z
   The fold node cannot lift Z as close to VIN as a source straight into Z
   could, so Z starts its release lower and the pass device turns on
   earlier. With the 0.4 pF release capacitor VOUT reached 1.43 V at fast
   and hot (``startup``). With 0.8 pF the release is near 0.6 V/us, and the
   peak is 1.222 V, or 1.305 V when the reference arrives 12 us late.

Output noise of the folded Z
   The folded Z adds the fold source and the Z sink to the noise at Z, and
   the single-unit bank reference reaches Z eight times over. The ``noise``
   bench gives 134 uVrms at slow and cold and 166 uVrms at fast and hot,
   against the 60 uVrms stretch row that the first conveyor met. About a
   third of the noise power comes from the reference units and their
   degeneration. A four-unit reference would halve that share for 15 uA more,
   which the ground current budget does not hold, so the stretch row stays
   unmet.

Release boost on the driven sink's excess
   The load release from 10 to 0.1 mA overshoots to 1.441 V at typical,
   1.450 V at slow and cold and 1.460 V at fast and hot (``release``). Three
   boosts that add a multiple of the driven sink's excess into Z were tried,
   each a copy of the driven sink against a threshold from the bias, with
   the excess mirrored from VIN into Z. The figures are from plain ngspice
   runs of the ``release`` and ``startup`` decks.

   1. Half of the driven sink against 1 uA, times 20. The boost ran at idle.
      The release deck found no regulated final level at typical and at fast
      and hot, and the start-up with the late reference settled at 0.70 V.
   2. The whole driven sink against 3 uA, times 10. It never fired, and the
      peak stayed at 1.441 V at typical.
   3. Four fifths of the driven sink against 2 uA, times 20. The peak fell to
      1.281 V at typical and 1.268 V at slow and cold, but the copy ran at
      2.6 V VDS and read 40% high, so the boost also ran at idle. The
      operating point settled at 0.97 V at typical and 0.81 V at fast and
      hot, and the release at fast and hot ended at 1.04 V.

   The cause is the class-AB law. The translinear control keeps the product
   of the driven sink and common-gate currents fixed, and the common-gate
   device carries 16 to 20 uA. The 1 to 4 uA that X sinks during a release
   raise the driven sink by only 6 to 30%, less than the spread of its idle
   current between corners (1.4 to 2.9 uA). A threshold that the release
   reaches is therefore also reached at idle. The boost is not in the
   conveyor, and the peak row stays open.

Conveyor n-well against the guard ring
   In the first conveyor layout the n-well of the widest PMOS row reached to
   within 0.9 um of the guard ring, and the kit's deck reported NW.c, NW.f,
   NBL.f and LU.a where the ring's substrate tie met the well. The block is
   now 5 um wider than its widest row, and the well ends 1.6 um past its tie
   rows.

Drain drops beside a drain strip
   A drain drop placed 0.07 um off its drain strip left a 0.08 um Metal2
   notch between the pad and the strip (M2.b). Drain drops now sit on a strip
   or at least 0.55 um from every strip.

Supply rejection lost in the drawn blocks
   With both blocks extracted, ``signoff sim signoff/torrid_rail.toml psrr
   --corner tt`` gave 37.2 dB at 100 kHz and 17.3 dB at 1 MHz, against 44.4
   and 26.4 dB with both on the schematic. The conveyor alone extracted gave
   42.4 and 24.2 dB, so most of the loss was in the bias cell. Its tracks and
   spines were sorted by name, which put the cascode gate line vnc and the
   mirror gate line vp side by side (14 fF), and about a seventh of the
   supply ripple reached vnc. The conveyor had VCN beside VCP (36 fF) in the
   same way. Tracks and spines are now ordered so that nets held to VSS and
   nets that ride on VIN are separated by the two supply tracks, which left
   5 fF between vnc and vp and gave 41.9 and 21.1 dB.


Extracted bias at zero current in operating points at slow_cold
   With the extracted bias, the operating points of ``dc``, ``psrr`` and
   ``noise`` at slow_cold (``signoff sim`` of each) settled with VOUT near
   0 V. ``dc`` read an error of 1199 mV, and ``psrr`` and ``noise`` read
   80 dB and 0.43 uVrms, which meet their rows without a running regulator.
   The bias alone, held at VIN = 3.0 V at slow_cold in plain ngspice with
   the sign-off options, showed the cause: its extracted netlist settled
   with vn at 0.40 V and almost no core current, while the schematic settled
   at vn = 0.68 V. The start-up is off in that state, so it is a second DC
   solution of the cell, and the netlist decides which one the solver finds.
   Dropping the extracted capacitors, the dummies or the junction areas did
   not change the extracted result, and splitting the schematic's resistors
   into the drawn segments did not change the schematic's. The ``biasstart``
   bench, which ramps VIN, starts the extracted bias correctly at all three
   corners. Nothing in the layout mends it. ``psrr`` and ``noise`` now take
   their operating point from a power-up transient of the regulator core
   (10 us supply ramp, 60 us in all), which gave VOUT = 1.204 V and 40.3 dB
   at 100 kHz at slow_cold, and print no figure when VOUT is more than
   0.1 V from 1.2 V. The same power-up does not serve the ``dc`` sweep,
   whose points all read 0 V with it, so ``dc`` stands open at slow_cold.

   The state was the start-up's own fault, not the extraction's. With the
   core off, ``vnc`` (0.27 V) sat below ``vn`` (0.40 V), so every cascode
   was off, the replica's ``xmrk`` among them. The leakage of ``xpd`` then
   held the comparator node ``sense`` high, the start-up node ``kick`` sat at
   0 V and BGOOD read high on a dead reference. The keeper ``xmxb``, whose
   gate was on ``vp``, was off with the core and could not lift ``kx``.
   Which of the two solutions the solver found was left to leakage.

   The keeper's gate is now on ``vn``, at 0.5/96 um, so it sources a current
   that does not need the core (0.22 to 0.41 uA over the nine cases below,
   schematic). With the core off, that current lifts ``kx`` and ``kick`` and
   the start-up injectors turn on. The kick pull-down ``xme`` grew from 4/2
   um to 16/2 um, so it can sink about five times the keeper's current and
   holds ``kick`` within 21 mV of VSS once the core runs. Its gate-source
   voltage stays below 3.3 V in operation, because ``vn`` is 0.46 V or more.
   The wider pull-down discharges ``kick`` about four times faster, so the
   release capacitor ``xce`` grew from 10 x 10 um to 28 x 28 um to keep
   BGOOD rising well after the reference current has settled. A 20 x 20 um
   capacitor was tried first and cut the gap between the two at tt from
   1.30 us to 0.89 us (schematic, plain ngspice).

   The bias alone was held at VIN = 3.0, 3.3 and 3.6 V at every corner in
   the ``biasstart`` load fixture (nine operating points, plain ngspice with
   the sign-off options). Before the change the extracted netlist settled at
   zero current in the three slow_cold cases (9 to 85 pA of output current).
   Now the schematic and the extracted netlist both settle with the core
   running in all nine cases, at 3.8 uA (slow_cold), 5.2 uA (tt) and 7.4 uA
   (fast_hot) for each output. ``biasstart`` gave these times, in us from the
   start of the ramp:

   ========== ====================== ====================== ======================
   Corner     Before, schematic      After, schematic       After, extracted
   ========== ====================== ====================== ======================
   tt         start 4.89, BGOOD 6.18 start 5.00, BGOOD 6.18 start 5.06, BGOOD 6.43
   slow_cold  start 6.80, BGOOD 7.50 start 6.36, BGOOD 7.85 start 6.08, BGOOD 7.52
   fast_hot   start 3.84, BGOOD 5.21 start 3.86, BGOOD 5.01 start 4.02, BGOOD 5.14
   ========== ====================== ====================== ======================

   The schematic columns are plain ngspice runs of the bench, and the
   extracted column is ``signoff run`` of the bias configuration. The
   keeper adds 0.2 to 0.3 uA to the cell's supply current (schematic).
   With the extracted bias, ``dc`` at slow_cold (``signoff sim``) now reads
   an error of 6.9 mV, and 4.7 to 24.3 mV over its 30 mismatch samples.
   In the regulator with the extracted bias (``signoff sim``), ``gates``
   still reads 3.22 V at fast_hot, and ``startup`` settles in 17.5 us at
   tt, 18.5 us at slow_cold and 16.6 us at fast_hot, with a peak of 1.234 V
   at fast_hot.

Loop gain back above 0 dB near 19 MHz
   The ``loop`` bench gave gain margins of -11.3 dB at 1 mA at typical,
   -12.6 dB at slow and cold and -8.9 dB at fast and hot, 8.1 to 9.7 dB at
   0.1 mA, 8.3 dB at 10 mA at fast and hot, and a phase margin at 20 uA of
   39.2 degrees at typical and 34.8 at fast and hot (schematic, ``signoff
   sim`` of ``loop`` at each corner). A copy of the deck that wrote T out
   showed a narrow peak of the loop gain at 1 mA, 11 to 12 dB above unity
   near 19 MHz at typical, with the phase turning by more than 180 degrees
   through it and a notch just below. The same feature sits near 30 MHz at
   10 mA and near 9 MHz at 0.1 mA, where it sets the 8.7 dB margin.

   These changes were tried on that copy at typical and 1 mA (schematic,
   plain ngspice). None removed the peak.

   * 1 mOhm instead of 1 Ohm in the supply, the dip boost's sense capacitor
     cut to a fiftieth, or twice the follower's standing current: no change.
   * The replica loop in ``sfbuf`` held still above a few MHz (1 nF or 2 pF
     on PS): the peak fell to 4 to 6 dB, the margin stayed negative.
   * A 20 or 50 kOhm rppd between Z and the follower gate, or a 1 pF and
     5 kOhm snubber from PG to VIN: -9.5, -6.2 and -10.4 dB, and the 50 kOhm
     case lost the 10 mA margin (-10.1 dB).
   * 5 or 10 kOhm rppd in series with C_c: the peak moved to 13 and 11 MHz
     without damping.
   * C_Z halved to 1.2 pF: the peak spread out near 23 MHz, -2.5 dB, with
     34.6 degrees of phase margin at 1 mA.
   * The conveyor's follower output capacitor raised from 0.54 pF to 1, 1.5
     and 2 pF, each with 2 pF on PS: the peak moved near 16 MHz and the
     margin at 1 mA rose to 6.8, 15.6 and 12.6 dB (the last at fast and hot,
     with C_c of 2.5 pF), but the phase margin at 0.1 mA fell to 51.1, 47.8
     and 44.0 degrees, and at 20 uA to 35 to 37 degrees.

   The best set was 1.5 pF on the follower output, C_c of 2.5 pF and 2 pF on
   ISENSE. ``signoff sim`` of ``loop`` then gave every row at typical except
   the 10 mA gain margin (8.9 dB), at slow and cold the same (9.2 dB), and
   at fast and hot 9.7 dB at 0.1 mA, -12.9 dB at 1 mA, 8.5 dB at 10 mA and
   37.0 degrees at 20 uA, with the 0.1 mA phase margin down to 45.2 degrees.
   With the 2 pF on PS to VIN instead, the 1 mA figure at fast and hot was
   6.8 dB, but the ``psrr`` bench's transient operating point at typical
   stopped with "timestep too small", as it did with either the PS capacitor
   or the 1.5 pF follower capacitor alone. With the PS version, undershoot,
   load settling, start-up, release settling and the conveyor's follower
   loop stayed within their rows at the three corners, PSRR at 100 kHz was
   38.0 dB at slow and cold and 37.2 dB at fast and hot, and the release
   peak was 1.42 to 1.44 V. The set is not kept, because the 1 mA margin
   at fast and hot is worse than before and the locked 0.1 mA phase margin
   would sit within 0.3 degrees of its limit. The peak scales with the load
   and moves with C_Z, the follower loop and the replica loop, so the
   follower, the pass gate and Z take part. It is not found yet.

   Measured cause, found later: the peak was made by the bench, not by the
   circuit. Both copies of the core took Y from one 10 kOhm reference, and
   the current-injected copy's tap carried its output swing into Y through
   the input pair's gate capacitance (see "Loop bench copies coupled through
   their shared reference"). Every change above that moved the peak also
   moved how far that copy swings or how the other copy answers, which is
   why none removed it. On one copy with Y taken through the core's own
   ``reffilter``, and with C_c of 2.0 pF, the loop gain at 1 mA falls
   without a peak from 4.9 dB at 5 MHz to -6.2 dB at 17.8 MHz at typical
   (``ccii`` and ``bias`` extracted, plain ngspice on the deck of ``signoff
   sim``, T written out), and the gain margins were 24.5 dB at 0.1 mA and
   14.1 dB at 1 mA.

Start-up peak above 1.32 V with the reference arriving late
   With both blocks extracted, ``signoff sim signoff/torrid_rail.toml
   startup --corner fast_hot`` gave a peak of 1.328 V in the case where
   VREF rises 12 us after the supply (1.305 V on the schematic). VOUT
   followed the 1 us reference edge at twice its slope, and the loop
   overshot by 120 mV. A 50 kOhm and 20 pF filter (``reffilter``) now sits
   between VREF and the conveyor's Y input. The peak is 1.216 V at fast_hot,
   1.205 V at tt and 1.204 V at slow_cold, and the late-reference case
   settles 18.5 us after the supply ramp starts at slow_cold, against 20 us.

Output overshoot with TEST high from power-up at slow and cold
   The ``selftest`` bench with no external load at slow_cold read VOUT at
   1.053 V 22 us after the supply ramp started (``signoff run`` of
   ``signoff/torrid_rail.toml``, both blocks extracted), against 1.203 V
   with 0.1 mA and 1.212 V at fast_hot. The self-test still passes, because
   code 0 is sampled near 29 us.

   A copy of the deck that saved the inner nodes (plain ngspice, slow_cold,
   no load, both blocks extracted) showed that VOUT does not rise slowly
   but overshoots. BGOOD rises at 7.4 us and EN about 1 us later, while
   VOUT is still 0.18 V. The sink's code and hold inverters ran from VOUT,
   so they cannot turn the bits off, and all three bit feeds reach their
   diodes. The sink then draws its full scale (up to 10.3 mA from the
   supply near 13 us) and holds VOUT near 0 V until 13 us, while Z winds down to
   0.77 V. Once the pass device beats the sink, VOUT comes up, the
   inverters turn the sink off, and VOUT peaks at 2.78 V at 13.8 us with
   the pass gate at VIN. Only the divider and the ladder (13 uA) discharge
   the 100 pF afterwards, so VOUT falls through 1.2 V near 21 us and
   undershoots to 1.05 V while Z is released at the clamp's bounded rate.
   With 0.1 mA the discharge is eight times faster, which hides the fault
   at 22 us. The same peak would reach the digital block on VOUT.

   The cause is in ``sink`` (devices ``xic0p`` to ``xic2p`` and ``xiep``),
   not in the bench. In the same copy with all four inverters on VDD12
   (the cell given a VDD12 port), VOUT read 1.204 V at 22 us and peaked at
   1.211 V. The cell now runs the three code inverters from VDD12, which is
   up before the sequencer leaves reset, so the bits stay off from
   power-up. The hold inverter stays on VOUT, because it must hold the sink
   off with EN low when VDD12 is absent, and EN is high during the fault.
   ``signoff sim`` of ``selftest`` at slow_cold (schematic) then read
   3.4 mV with no load and 3.3 mV with 0.1 mA (PASS in both), the pull-up
   fault still read FAIL, and ``sink`` at slow_cold kept its full scale at
   9.17 mA.

Supply rejection and 20 uA margin lost with the keeper on vn
   The clean-clone ``.ci/run`` of commit e314ff7 (``ccii`` and ``bias``
   extracted) read PSRR at 100 kHz of 29.9 dB at slow_cold, against 37.1 dB
   in the run of fe83689, and a phase margin at 20 uA of 26.0 degrees at
   fast_hot, against 37.7. ``signoff sim`` of ``loop`` at fast_hot and of
   ``psrr`` at slow_cold with the bias cell and layout of cff4b5d in the
   same tree gave 37.7 degrees and 37.4 dB, so the loss came from the bias
   change that removed its zero-current state.

   Cause: the keeper, whose 0.5/96 um gate on ``vn`` runs in strong
   inversion with its channel on VIN, coupled supply ripple into the core's
   NMOS gate line and so into every output current. Confirmed with the
   extracted netlists of the clean-clone run of 908a384, the keeper's gate
   moved by hand (plain ngspice): PSRR at 100 kHz at slow_cold read 29.9 dB
   with the gate on ``vn``, 36.1 dB on ``vnc`` and 36.4 dB on VSS (1 MHz:
   11.7, 18.2 and 19.2 dB), and the 20 uA phase margin at fast_hot 26.0,
   33.9 and 35.5 degrees, and 35.5 degrees with no keeper at all.

   Fix: the keeper's gate is on the cascode line ``vnc``, which also sits
   near 0 V while the core is off, so the start-up is unchanged, and its
   ripple moves the output currents only through the mirrors' output
   conductance. VSS is no choice, because the gate would then see the whole
   of VIN. Drawn again and extracted: ``signoff run`` of the bias
   configuration passes, ``signoff sim`` of ``psrr`` at slow_cold gives
   37.0 dB at 100 kHz and 20.1 dB at 1 MHz, and of ``loop`` at fast_hot
   35.6 degrees at 20 uA. The remaining 2 degrees against the bias of
   cff4b5d are not the keeper's, since no keeper at all gives 35.5 degrees.
   The other parts of the change, the larger kick pull-down on ``vn`` among
   them, were not tried apart.

Sequencer outputs unknown after power-up with the clock stopped
   The reset test (``logic_bench``) printed ``unknown_outputs = 1512``: with
   TEST low from power-up and CLK stopped, every output bit of all 216
   instances of the test stayed unknown.

   Cause: the flops' asynchronous clear fired only on a falling edge of
   TEST. A TEST that is low from time zero has no edge, so in simulation
   nothing cleared the flops until the first clock.

   Fix: the clear is driven from an ``always_comb`` copy of TEST, which runs
   once at time zero and so clears the flops at power-up. The synthesised
   flops see the same pin. The reset test then printed
   ``unknown_outputs = 0``, and the ``selftest`` and ``selftest_pullup``
   benches at tt still read PASS and FAIL (Sequencer guide, "Reset test").

Model supply rejection 3.5 dB away from the transistors
   The first cut of the model bench read PSRR at 100 kHz about 3.5 dB away
   from the whole core's AC run at tt.

   Cause: the conveyor's block bench held Y with an ideal voltage source, so
   the path by which VIN reaches Y through the input pair's gate capacitance,
   and from Y to Z, was missing from the model. In the regulator Y sits
   behind the 10 kOhm reference source and the reference filter.

   Fix: the conveyor bench drives Y through the same 10 kOhm source and the
   ``reffilter`` block, and the model carries the VIN-to-Z transconductance
   that this path adds. The error fell to 0.008 dB at tt, 0.001 dB at
   slow_cold and 0.001 dB at fast_hot (``signoff sim`` of the model bench on
   d7634cc, ``ccii`` and ``bias`` extracted).

Divider fault drawn so that the output left regulation
   The first form of the planted divider fault doubled one unit of the
   upper leg, which set VOUT near 1.30 V. The ``dc`` bench caught it, but
   the model bench refused the operating point as unregulated, so the fault
   could not show how it moves the model's figures.

   Cause: the model bench takes the core's operating point as regulated
   only when VOUT lies within 100 mV of 1.2 V, since the block benches are
   held at that point. The doubled unit put VOUT 104 mV above 1.2 V, so the
   bench stopped before it printed any model figure.

   Fix: the fault adds a seventh unit to the lower leg instead, which sets
   VOUT near 1.11 V. The ``dc`` bench reads an 82.3 mV error at tt, which
   fails ``vout_accuracy_corners``, and the model bench still runs and moves
   its nominal level from 1.2035 to 1.1179 V (``signoff sim`` at tt with the
   fault's patch applied to a copy).

Bank reference noise on every sink
   The output noise at 10 mA was 149.3 uVrms at tt, 135.9 uVrms at slow_cold
   and 167.4 uVrms at fast_hot. The block shares of the ``noise`` bench put
   120.5 uVrms of the 149.3 uVrms at tt (65% of the power) on the conveyor's
   NMOS bank reference chain (``xmpn``, ``xmnd``, their degeneration and
   cascodes) and 43.1 uVrms on the bias cell.

   Cause: NG drives all eight sink units at once, so the noise of the single
   reference unit reaches Z eight times over. The noise of IBCC cancels
   between the fold source and the sinks, but the chain's own noise reaches
   the sinks alone.

   Fix: the reference has four units, fed by four PMOS units from IBCC, for
   15 uA more (ground current 132.8 uA at tt). The chain's share fell to
   60.3 uVrms and the bias cell's to 12.9 uVrms at tt, and the output noise
   to 98.6 uVrms at tt, 88.0 uVrms at slow_cold and 112.2 uVrms at fast_hot.
   Six units gave 92.1 uVrms at tt for 10 uA more (143.8 uA), which was not
   worth the ground current. All figures are from ``signoff sim`` of the
   ``noise`` and ``iq`` benches with ``ccii`` and ``bias`` extracted, except
   the six-unit figures, which are from the schematics (``--schematic``).

Filtered bank gate line
   An 816 kOhm rhigh from the reference's NG to the sinks' gates and a 20 pF
   cap_cmim on the gates (corner near 10 kHz), tried on the one-unit
   reference at tt on the schematics, left VOUT at 1.2 mV at the end of the
   ``noise`` bench's 30 us power-up. With a 300 us power-up in a plain
   ngspice run of the same deck, the output noise was 858 uVrms, of which the
   bias cell gave 845 uVrms.

   Cause: the sinks no longer follow IBCC above the corner, so the noise
   that IBCC puts on NG (158 uVrms from 10 Hz to 100 kHz, against 17 uVrms
   from the chain itself) reaches Z through the fold source alone. The
   filter's resistor would also leave kT/C on the gates, 14 uVrms with
   20 pF, which is as much as the chain that it was meant to remove. Its
   16 us time constant holds the sinks off during start-up.

   Fix: the gate line is not filtered, and the reference has four units
   instead (see "Bank reference noise on every sink").

Loop bench copies coupled through their shared reference
   The ``loop`` bench wired two copies of the core for Tian's method, one
   for the voltage and one for the current injection, in one AC run. Both
   took Y from one 10 kOhm reference and VIN from one supply. With ``ccii``
   and ``bias`` extracted it showed a peak of the loop gain near 18 MHz at
   1 mA (15 dB at typical, 29 dB at fast and hot) and gain margins of 4.4
   to 5.4 dB at 1 mA (Design review of the plan, third review, U1).

   Cause: the current-injected copy swings its VOUT by tens of volts per
   ampere injected. Its tap follows VOUT above the conveyor's follower
   crossover, the input pair's gate capacitance carries that swing into the
   shared Y, and Y drives the other copy. The two measured ratios then
   belong to a coupled pair of loops, not to the regulator. A stand-in
   whose tap moves Y through 2 pF (``tests/cases/loop_coupled.spice``) shows
   it. The two-copy bench read 1.253 MHz, 66.4 degrees and 20.3 dB at 1 mA,
   where the hand analysis of its own wiring (Y behind 10 kOhm) gives
   1.872 MHz, 59.9 degrees and 13.9 dB (plain ngspice through
   ``tests/bench_runner.py``, Newton operating point).

   Fix: the bench measures one copy, with the voltage and the current
   injection in two AC runs, and takes Y through the core's own
   ``reffilter``. On the stand-in it reads 1.733 MHz, 48.3 degrees and
   12.07 dB at 1 mA, as the hand analysis with the filter's 50 kOhm gives,
   and ``test_loop_margin_with_the_tap_coupled_into_the_reference`` checks
   all seven cases. On the regulator with C_c of 2.0 pF it reads these
   figures (``ccii`` and ``bias`` extracted, ``signoff sim`` of ``loop`` at
   each corner):

   ================================= ========= ========= ==
   Figure                            tt        slow_cold fast_hot
   ================================= ========= ========= =========
   Phase margin at 20 uA (degrees)   44.3      48.5      37.8
   Phase margin at 0.1 mA            63.5      66.7      55.5
   Phase margin at 1 mA              66.0      62.7      69.9
   Phase margin at 10 mA             67.9      65.7      71.5
   Phase margin at the top code      68.1      65.8      71.7
   Gain margin at 20 uA (dB)         33.9      32.2      36.0
   Gain margin at 0.1 mA             24.5      22.9      25.7
   Gain margin at 1 mA               14.1      14.2      13.7
   Gain margin at 10 mA              13.6      14.4      12.7
   Crossover at 1 mA (MHz)           9.79      9.46      8.93
   Crossover at 10 mA                20.06     18.59     19.29
   Crossover at 10 mA, VOUT 1.10 V   19.63     18.23     18.82
   Crossover at 10 mA, VOUT 1.35 V   20.77     19.26     19.94
   ================================= ========= ========= =========

   The R2 cases moved VOUT to 1.099 to 1.111 V and 1.344 to 1.367 V and
   left the 10 mA crossover within 4% of its place. A corner took 2.3 to
   2.8 minutes on one thread while other runs shared the machine, against
   3.3 minutes for the two-copy bench.

Phase margin at 20 uA below 40 degrees at fast and hot
   Measured on one copy of the core, the 20 uA case kept 44.3 degrees at
   tt, 48.5 at slow_cold and 37.8 at fast_hot (``ccii`` and ``bias``
   extracted, ``signoff sim`` of ``loop`` at each corner). The pass device
   then carries 30 uA with the divider, in weak inversion, and the loop
   crosses over near 1.1 MHz, just below the C_c zero (1.3 MHz at typical),
   so the margin is mostly the lead of that zero. At fast_hot rppd and
   cap_cmim both sit at their low ends, which puts the zero highest there.

   These changes were tried, each with ``signoff sim`` of ``loop`` at the
   three corners:

   ============================== ================== ================== ==================
   Change                         20 uA phase margin 10 mA phase margin 10 mA gain margin
   ============================== ================== ================== ==================
   none                           44.3, 48.5, 37.8   67.9, 65.7, 71.5   13.6, 14.4, 12.7
   C_c 2.5 pF (kept)              52.4, 57.0, 44.5   54.5, 53.1, 55.9   12.0, 12.9, 10.9
   20 uA minimum load in sfbuf    52.1, 55.9, 44.3   67.9, 65.7, 71.5   13.6, 14.4, 12.7
   10 uA minimum load in sfbuf    48.7, 52.7, 41.2   67.9, 65.7, 71.5   13.6, 14.4, 12.7
   C_c 2.25 pF                    48.4, 52.9, 41.2   60.6, 58.8, 62.9   12.7, 13.6, 11.7
   C_c 2.4 pF                     50.9, 55.5, 43.2   56.7, 55.2, 58.4   12.3, 13.1, 11.2
   C_c 2.35 pF                    50.1, 54.7, 42.6   57.9, 56.2, 59.8   12.4, 13.3, 11.4
   ============================== ================== ================== ==================

   Figures are tt, slow_cold and fast_hot, in degrees and dB. A larger C_c
   raises the heavier crossovers with the 20 uA margin, and the 10 mA gain
   margin falls by a little less than 20 log of the C_c ratio. The 2.5 pF
   also cut the 1 mA margins to 48.3 degrees and 11.2 dB at worst. The
   minimum load, a resistor from VOUT to VSS, raises the pass current and
   so its transconductance at light load, and leaves the heavier cases
   where they were, but it hid the pull-up fault of the self-test (see
   "Minimum load on VOUT hid the pull-up fault"). The 20 uA load was drawn
   as six 10 kOhm divider units and the 10 uA load as one 120 kOhm rppd.

   Fix: C_c is 2.5 pF (40.8 x 40.8 um). From the runs at fast_hot, the 20
   uA row and the 10 mA gain margin leave C_c an estimated window of 2.16
   to 2.72 pF. 2.35 and 2.4 pF, nearer its middle, stopped self-test
   transients (see "Self-test transients stopped near the rise of BGOOD"),
   and 2.25 pF leaves the 20 uA row only 1.2 degrees. Every loop row holds
   at the three corners, with the least headroom in the 10 mA gain margin
   (10.9 dB) and the 20 uA phase margin (44.5 degrees), both at fast_hot.
   The conveyor's follower loop kept 58.8, 57.3 and 60.7 degrees
   (``xloop``, 61.3, 59.9 and 63.1 before). The other figures at their
   worst corners (``signoff sim`` of each, before the change from the
   clean-clone run of a3fc1cb):

   ================================ ============ ============ ===========
   Figure                           Corner       Before       After
   ================================ ============ ============ ===========
   PSRR at 100 kHz (dB)             fast_hot     36.84        36.86
   Load step undershoot (mV)        fast_hot     123.7        124.9
   Load step settling error (mV)    slow_cold    3.98         4.02
   Release peak (V)                 fast_hot     1.471        1.458
   Release settling error (mV)      slow_cold    4.27         4.34
   Start-up settling (us)           slow_cold    18.52        18.55
   Ground current (uA)              tt           117.3        117.3
   ================================ ============ ============ ===========

   The undershoot and the two settling errors are slightly worse, by 1.2 mV
   and by 0.04 and 0.07 mV, far inside their rows. ``selftest`` and
   ``selftest_pullup`` pass at every corner with no load and with 0.1 mA,
   ``startup`` settles in 17.5, 18.5 and 16.6 us, and ``func`` reads
   3.7 mV at tt.

Minimum load on VOUT hid the pull-up fault
   A 20 uA minimum load in ``sfbuf`` met every loop row (44.3 degrees at
   20 uA at fast_hot, see "Phase margin at 20 uA below 40 degrees at fast
   and hot"), but ``selftest_pullup`` at slow_cold with 0.1 mA of external
   load no longer reported FAIL. With six 10 kOhm units, and with a 10 uA
   load of one 120 kOhm rppd, the sequence had latched no result by 35.5 us
   (``fail_flag`` 0), so the faulty VOUT read inside the window at code 0.
   With one 60 kOhm rppd the run stopped with "timestep too small" at
   7.6 us. The same bench without the load reports FAIL (``signoff sim`` of
   ``selftest_pullup --corner slow_cold --at iload=1e-4`` for each).

   Cause: with the pull-up fault the pass device is off, and VOUT settles
   where the rhigh's current meets the loads. At slow_cold with 0.1 mA that
   point lies only 5.5 mV above the upper threshold (see "Pull-up fault
   missed at -40 C with 0.1 mA of external load"), and the ladder runs
   there gave about 5 mV less for every microampere of added load.

   Fix: no minimum load. The 20 uA margin is taken from C_c instead.

Self-test transients stopped near the rise of BGOOD
   Three changes that met the loop rows stopped a self-test transient with
   "timestep too small" (``signoff sim`` of each bench at its own corner
   and load):

   ==================== =================== ========= ====== ==========
   Change               Bench               Corner    Load   Stopped at
   ==================== =================== ========= ====== ==========
   C_c 2.4 pF           ``selftest``        slow_cold none   7.58 us
   C_c 2.35 pF          ``selftest_pullup`` tt        0.1 mA 6.47 us
   60 kOhm minimum load ``selftest_pullup`` slow_cold 0.1 mA 7.59 us
   ==================== =================== ========= ====== ==========

   VIN was still ramping, and the times lie close to the rise of BGOOD in
   ``biasstart`` (6.43 us at tt and 7.52 us at slow_cold, extracted, in
   "Extracted bias at zero current in operating points at slow_cold"). With
   C_c of 2.0, 2.25 and 2.5 pF every self-test run completed (2.0 pF in
   the clean-clone run of a3fc1cb, 2.25 pF for ``selftest_pullup`` at every
   corner and ``selftest`` at tt and slow_cold, 2.5 pF for both at every
   corner, each with no load and with 0.1 mA). With C_c of 2.5 pF, the
   four-unit bank reference and the release boost together (2ad7639),
   ``selftest`` at slow_cold with no load stopped again at 7.58 us.

   Cause: the BGOOD copy in ``levelshift``. Its pass gate on the local rail
   holds BGLR at VLR less one threshold, 0.70 V at slow_cold with VIN at
   2.27 V, which is the trip point of the inverter that drives the keeper.
   BGN therefore fell slowly through the trip point as VIN ramped, and the
   keeper's flip, on two nodes that carried only device capacitance, was
   the last thing that moved before the step collapsed (a plain ngspice run
   of the same deck to 7.7 us with every node saved). Small changes
   anywhere in the core moved the time steps there, which is why C_c seemed
   to matter.

   Fix: wire-load estimates of 5 fF on BGLR and BGN, as the other nodes of
   the shifter carry. The same run then passed the flip, as did one with
   the time step held to 2 ns and one without the release boost, each to
   8.2 us. On 3ae0009, ``selftest`` and ``selftest_pullup`` then completed at
   every corner with no load and with 0.1 mA, each reading its right
   result (``signoff sim`` at each corner, extracted).

Release boost and dip boost in oscillation
   The first release boost mirrored up to 24 uA into Z above 1.245 V and had
   no blanking. It held the load release to 1.293 V at typical, 1.300 V at
   slow and cold and 1.292 V at fast and hot (``release``), but
   ``selftest_pass`` read FAIL at fast and hot with both loads and at slow and
   cold with no load. The figures are from ``signoff sim`` and from plain
   ngspice runs of its decks, with ``ccii`` and ``bias`` extracted.

   Cause: the sink's bits do not switch together at a code change, so for a
   few tens of ns the load falls (1.25 mA from code 1 to 2, 3.75 mA from 3 to
   4) and VOUT jumps well above 1.24 V, to 1.385 and 1.615 V at fast and hot
   without the boost. The boost pushed Z up, VOUT then fell faster than the
   dip boost's trip, the dip boost pulled Z down, and the two kept a 10 MHz
   oscillation between 0.6 and 3.2 V. With the boost active the loop has no
   margin: with VOUT held at 1.254 V by the shunt across R2, the ``loop`` deck
   read 0.1 degrees at 1 mA and a gain margin of -8.9 dB at 20 uA at
   typical. Half the gain (12 uA above 1.23 V) only moved the oscillation to
   the code change from 3 to 4.

   Fix: a fall detector like the dip boost's sense (1 pF on a common-gate
   device, 1 uA against 2 uA, so it trips at 1 V/us) charges a 0.5 pF hold
   that shorts the rectifier for about 1.5 us. With 24 uA the self-test then
   passed, but at fast and hot with 0.1 mA the code-change spikes grew to
   1.58 and 2.02 V. With 12 uA they stayed near the levels without the boost,
   and the release reached 1.327 V at slow and cold (1.319 V with the
   threshold at 1.235 V). The boost keeps 18 uA above 1.24 V.

Release boost on the loop bench's shared reference
   With the release boost's input pair on the shared Y of the two-copy
   ``loop`` bench, the margins moved although the boost is off at 1.2 V. At
   typical the 20 uA margin fell from 39.8 to 23.8 degrees and the 0.1 mA
   margin from 61.4 to 44.0 degrees, and the 1 mA gain margin read -20.7 dB
   at fast and hot.

   Cause: the pair couples its tap of VOUT into Y through its gate
   capacitance. In the core that node is the reference filter's 20 pF, but on
   the bench both copies share Y behind 10 kOhm, and the current-injection
   copy's large VOUT swing reaches the other copy (design review U1).

   Fix, first: each copy's boost took its reference from a source of its
   own. With the first boost the margins at typical then read 61.5, 40.3,
   46.5 and 77.1 degrees at 0.1 mA, 20 uA, 1 mA and 10 mA, against 61.4,
   39.8, 46.5 and 77.1 degrees without the boost. Fix, kept: ``loop`` now
   measures one copy (see "Loop bench copies coupled through their shared
   reference"), and its boost takes the filtered reference YF as in the
   core.

Blanking hold with VIN across a gate
   The first blanking hold charged its 0.5 pF straight from VIN through a
   PMOS driven by the fall detector. At rest that gate sits at VIN and the
   hold at VSS, so ``gates`` read 3.464 V from gate to drain at fast and hot,
   against 3.3 V.

   Fix: a PMOS cascode with its gate on the stack voltage keeps the charging
   device's drain near 1.5 V at rest, and an NMOS with its gate on IBSF
   stops the hold near 2 V, so the blanking switch sees no more than that.
   ``gates`` then read 3.252 V at fast and hot, on the rectifier mirror
   ``xrectm``.

Power-down pull-up chain stopped the core benches
   A first power-down shifter held its default with ten 0.5/20 um PMOS
   devices in series, their gates on VSS. ``dc`` and ``psrr`` at typical
   then stopped in their power-up with "Transient op failed, timestep too
   small" and every node at NaN, and twenty 0.5/10 um devices failed the
   same way (``signoff sim`` at tt, extracted). A copy of the ``psrr`` deck
   ran in 16 s with an ideal source in place of the shifter and in 17 s
   with a 1 GOhm resistor in place of the chain (plain ngspice, operating
   point only).

   Cause: the chain's inner nodes are held only by the off currents of long
   devices, which ngspice cannot follow while the operating-point transient
   ramps every source.

   Fix: two 0.5/10 um devices with their gates on the bleed diode, as in
   the other shifters, after which ``dc``, ``psrr`` and ``powerdown`` ran at
   typical. That power-down was not kept (``signoff/pending``, power-down).

Trim first cut not kept
   A first trim (one tapped 120 kOhm rppd chain, switches at 16 taps, four
   up-shifters and a 4-to-16 decoder) kept every loop row, but the release
   boost held codes +6 and +7 near 1.24 V (33.6 mV above code 0 at tt
   against 36 mV), ngspice fell back to a transient operating point at every
   code change, so the trim search needed about 105 core-minutes against
   12, and the decoder raised ``func`` at tt from 346 to 440 s of CPU
   (``signoff sim``, schematic for the trim blocks).

   Cause: the boost's threshold is fixed to VOUT, not to the selected tap,
   and a code change moves the decoder and switches in one step that
   Newton's method does not follow (a larger iteration limit and gmin and
   source stepping were tried).

   Fix: none yet. Trim stays open in ``signoff/pending`` with these figures.

Phase margin at 10 mA lost with a current-sink load
   The ``loop`` bench drew every load through a resistor of 1.2 V over the
   load current. At 10 mA that resistor put 8.3 mS on VOUT and an output
   pole near 13 MHz, half the crossover. With the loads drawn by current
   sinks, as a digital block or the self-test's own sink draws them, the
   bench gave 21.9, 20.8 and 19.4 degrees at 10 mA at tt, slow_cold and
   fast_hot, 34.3, 34.9 and 30.8 degrees at the sink's top code, and 7.7,
   8.1 and 6.0 dB of gain margin at 10 mA (``signoff sim`` of ``loop``,
   ``ccii`` and ``bias`` extracted).

   Cause: the conveyor's X input is a common-gate source at about 2.3 kOhm
   (1/gm at 15 uA). In series with C_c it makes a pole near 26 MHz, right
   at the 10 mA crossover. At 25 MHz the tap X moved with 0.75 of VOUT at
   52 degrees, and VOUT to Z lagged 67 degrees where the C_c lead alone
   would give none. The gate buffer added 20 degrees. A resistive load
   hides this, because its pole takes only 60 of the 90 degrees.

   Attempts, on a copy of the core with the schematic conveyor, a 10 mA
   NMOS mirror sink and Tian's method as in ``loop`` (plain ngspice). The
   margins are the least over tt, slow_cold and fast_hot, and the
   undershoot and release peak come from a core-only copy of the load step
   (0.1 to 10 mA and back in 1 us, tt and fast_hot):

   ====================================================== ============ ============ ======== =========== =========
   Change                                                 10 mA        20 uA        PSRR     Undershoot  Release
   ====================================================== ============ ============ ======== =========== =========
   none (C_c 2.5 pF, C_Z 2.4 pF to VIN)                   17.3         45.9         40.0 dB  122 mV      1.299 V
   C_c 2.0 pF                                             31.2 (tt)    45.0 (tt)
   C_c 2.0 pF and 2 pF from VOUT straight to Z            61.1         53.3         21.5 dB
   R1 = R2 = 30 kOhm, C_c 1.0 to 1.5 pF                   39.7 to 44.3 16.1 to 23.1
   series RC from Z to VIN, C_c 3.5 to 4.5 pF             33.4 to 50.5 36.8 to 50.2 39 dB
   C_c into the Z sink cascode's source, 2 to 3.5 pF      11.3 to 28.8 38.7 to 59.0
   common-gate device at 30 uA instead of 15 uA           29.3         45.5         38.6 dB
   high-pass feed-forward beside C_Z, C_c 2.8 pF          51.6         43.0         39.8 dB  219 mV      1.340 V
   C_Z itself in the high-pass feed-forward (kept)        49.1         55.3         40.5 dB  126 mV      1.292 V
   ====================================================== ============ ============ ======== =========== =========

   A capacitor from VOUT straight to Z carries the loop past X without a
   resistor, but Z then has capacitance to a node that does not move with
   VIN. Z must follow VIN for the pass gate to follow it, and what the
   loop must supply for that grows with that capacitance, so PSRR at
   100 kHz fell from 40 to 21.5 dB. A series RC to VIN holds PSRR but adds
   its capacitance to Z below its corner, so the 20 uA crossover falls
   towards the C_c zero and Z slews slower. A stronger common-gate device
   costs 15 uA of ground current and gives 11 degrees. A high-pass
   feed-forward added beside C_Z met every margin but added 2.5 pF to Z
   during a 1 us edge, and the undershoot and release peak missed their
   rows.

   Fix: C_Z leaves the conveyor and becomes the Z side of the feed-forward
   in ``sfbuf``. xcz (2.4 pF) from Z and xcf (3.5 pF) from VOUT meet at a
   node K tied to VIN through 7 kOhm of rppd. Below about 4 MHz Z sees the
   same capacitance to VIN as before, so rejection and slew are kept, and
   above it K floats and the two capacitors carry VOUT into Z. The dip
   boost's sense capacitor grew from 2 to 3 pF, which brings the
   undershoot back to its earlier level. On the design with ``ccii`` and
   ``bias`` extracted the 10 mA margin is 52.3, 55.0 and 51.2 degrees and
   the top-code margin 59.3, 62.3 and 58.7 degrees at tt, slow_cold and
   fast_hot, with no crossing of -180 degrees up to 1 GHz at 10 mA, and
   the undershoot is 125.3 and 126.9 mV at tt and fast_hot (``signoff sim``).
   PSRR at 1 MHz fell from about 30 to 19.1 and 22.0 dB at tt and fast_hot,
   above its 15 dB stretch row.

Self-test transient stopped after the feed-forward was added
   With C_Z moved into ``sfbuf``, ``selftest`` at slow_cold with 0.1 mA
   stopped at 32.7 us with "Timestep too small" (``signoff run``, ``ccii``
   and ``bias`` extracted). The other five self-test runs passed.

   Cause: the feed-forward node K and the dip boost's sense node S had no
   wire-load estimate, so each was held only by device capacitance.

   Fix: 10 fF on K and 5 fF on S, as on the buffer's other nodes. The
   self-test then passed at all three corners with no load and with 0.1 mA
   (``signoff sim`` of ``selftest``).

Undershoot above 180 mV with fast devices and wcs passives
   The load step at the crossings of fast devices with wcs rppd and cap_cmim
   dipped 238.9 mV at ``ff_wcs`` and 241.1 mV at ``ff_wcs_low`` (VIN 3.0 V),
   against 108.4 mV at ``ss_bcs`` (``signoff sim`` of ``loadstep`` in the
   crossings configuration, schematic).

   Cause: during the 1 us edge Z must fall by about 0.9 V for the pass gate
   to follow the load. After the first 0.2 us VOUT falls slower than the
   0.33 V/us at which the dip boost's 3 pF sense capacitor trips, so Z is
   moved only by the X current (the error over R1 and the current through
   C_c) into the capacitance at Z. The dip that this needs grows with R1
   times that capacitance, which is largest with wcs rppd and cap_cmim.

   Attempts, on a core-only copy of the load step (plain ngspice, schematic
   conveyor), undershoot at ``ff_wcs``: sense capacitor 5 pF 210.2 mV, 8 pF
   162.1 mV, 10 pF 141.9 mV, 5 pF with 1.6 times the boost gain 198.4 mV.
   The boost gain acts only once the boost has tripped, so the trip rate is
   what sets the dip.

   Fix: the sense capacitor is 10 pF, so the boost trips once VOUT falls
   faster than about 0.1 V/us. The undershoot is 142.2 mV at ``ff_wcs`` and
   146.8 mV at ``ff_wcs_low`` (``signoff sim``, crossings configuration).
