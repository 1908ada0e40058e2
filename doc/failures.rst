Design failures
===============

Each entry gives what went wrong during design, its cause and the fix.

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
   through a common-gate device with no mirror in the path.

Figure names shifted in the benches
   ngspice list variables are indexed from 1. With ``foreach k 0 1 ...`` the
   first case ran twice under one name and the last case never ran. The
   loops now count from 1.

Comparison read as a file redirect
   ``let flag = (a > 0.6)`` in a control block is parsed as an output
   redirect, so the self-test flags were never computed. The benches use
   ``gt`` and ``lt``.
