Python model
============

The model predicts three figures of the regulator at one corner: the DC error
at VOUT, the supply rejection against frequency, and the output noise from
10 Hz to 100 kHz. It is written in ``model/`` with numpy, and it
takes every parameter from block testbenches that run at the same corner, on
the same netlists as the sign-off benches (``ccii`` and ``bias`` extracted,
the other blocks from their schematics). The conveyor theory behind it is that
of *CMOS Current Amplifiers: Speed versus Nonlinearity*, section 4.4, and its
noise model is that of section 5.6.3.

Running the model
-----------------

The ``model`` bench of ``signoff/torrid_rail.toml`` runs the whole chain once
for each corner::

   signoff sim signoff/torrid_rail.toml model --corner tt -j 1

It first finds the operating point of the regulator core at 10 mA, exactly as
the ``psrr`` bench does (a 30 us power-up transient, then ``op``), and runs
the core's own AC sweep from 10 Hz to 100 MHz. Every block bench is then held
at the node voltages of that operating point, so the blocks are linearised
where the running regulator has them. The block decks start Newton's method
from nodesets taken from the core's solution, and each one fails when its
bias line (IBCC for the conveyor, PG for the gate buffer) lies more than
10 mV from the core's. The bench writes ``parameters.json`` in its run folder,
the model reads it back, and the bench prints the model's figures beside the
transistor figures. A missing, garbled or incomplete parameter file, a failed
simulation or a missing figure makes the bench exit non-zero.

``make model`` runs the bench at all three corners (about 35 s of one core
each) and draws ``doc/psrr.png``, ``doc/noise.png`` and ``doc/dc_error.png``
from the CSV files in ``build/signoff/model/spec/model/CORNER/``.

Loop and supply rejection
-------------------------

The divider's upper leg turns the output error into a current at X, the
conveyor copies it to Z, the gate buffer carries Z to PG, and the pass device
turns PG into output current. The loop gain is

.. math::

   T(s) = \left(\frac{1}{R_1} + sC_c\right) A_i(s)\, Z_Z(s)\, A_{sf}(s)\,
          g_{m,pass}(s)\, Z_{out}(s)

with

.. math::

   Z_Z = \frac{1}{Y_{zz} + Y_{sf,in}}, \qquad
   Z_{out} = \frac{1}{Y_{load} + Y_{out} + 1/R_1 + sC_c}.

VIN reaches VOUT along three open-loop paths:

.. math::

   v_{out,open} = Z_{out}\left[\,G_{pv} - g_{m,pass} A_{sv}
       - g_{m,pass} A_{sf} Z_Z \left(G_{zv} + G_{zv,sf}\right)\right] v_{in}

The first term is the pass device's own feed-through with its gate held, the
second is the gate buffer moving PG with VIN, and the third is the gain node:
the VIN-to-Z transconductance of the conveyor and its bias (through the bias
lines and the input pair's gate capacitance into the filtered Y node), and the
current that the gate buffer pushes into Z, most of it through C_Z, which sits
in the gate buffer and returns to VIN through its feed-forward node. The closed loop divides the sum by the loop:

.. math::

   \mathrm{PSRR}(s) = -20 \log_{10}
       \left|\frac{v_{out,open}/v_{in}}{1 + T(s)}\right|

Each of these terms is a complex response taken from an AC run at the core's
operating point. At 100 kHz the paths cancel to a large extent (at tt the pass
path alone is 11.9 dB of VIN at VOUT before the loop, the Z path 8.1 dB in
nearly opposite phase), so they must be kept with their phase.

Output noise
------------

Every source is referred to VOUT through the closed loop. A current into Z
reaches VOUT as :math:`-T/(G_{zo}(1+T))`, where
:math:`G_{zo} = (1/R_1 + sC_c) A_i` is the loop's transconductance, and a
current into VOUT as :math:`Z_{out}/(1+T)`:

.. math::

   S_{out} = \left|\frac{T}{G_{zo}(1+T)}\right|^2
       \left(S_{iz} + |A_i|^2 S_{ix} + |G_{zy}|^2 S_{vy}\right)
     + \left|\frac{Z_{out}}{1+T}\right|^2 \left(S_{io} + \frac{4kT}{R_{load}}\right)
     + \left|\frac{v_{out}}{v_{in}}\right|^2 4kT R_{supply}

Here :math:`S_{iz}` is the conveyor's Z noise current with X on a noiseless
copy of the divider and Y on a quiet source, :math:`S_{ix}` the divider's noise
current into a held X, :math:`S_{vy}` the noise of the 10 kOhm reference source
and the reference filter at Y, and :math:`S_{io}` the noise current of the gate
buffer and pass device into a held VOUT. The output noise is the trapezoid
integral of :math:`S_{out}` over the 81 points of the 10 Hz to 100 kHz sweep.

DC error
--------

The nominal level is the conveyor's X voltage with no X current, over the
divider ratio simulated by the divider bench, less the conveyor's own Z current
at the core's Z voltage:

.. math::

   V_{OUT,0} = \frac{V_X}{k} - \frac{R_1}{A_i(0)}\, I_{Z,0},
   \qquad k = \frac{R_2}{R_1 + R_2}

Mismatch adds

.. math::

   \Delta V_{OUT} = \left(1 + \frac{R_1}{R_2}\right) V_{os}
       - \frac{R_1}{A_i(0)}\, \Delta I_Z
       + V_X \frac{R_1}{R_2}\left(\frac{\Delta R_1}{R_1} - \frac{\Delta R_2}{R_2}\right)

where :math:`V_{os}` is the input pair's offset with its loads referred to the
pair, and :math:`\Delta I_Z` is the Z current imbalance: the fold source
against the fixed X sink, the Z sink and the class-AB return's fifth-unit sink,
plus the copy errors of the class-AB return mirror and of the driven sink's
copy. A shift of the IBCC gate line (the reference diode) moves the fold
source and the NMOS bank together and cancels in :math:`\Delta I_Z`.

Each source's relative current error is drawn from the kit's own mismatch
constants, read at run time from ``sg13g2_moshv_mismatch.lib``
(``delvto_mm`` and ``factuo_mm``, divided by the square root of the gate area)
and ``resistors_mod_mismatch.lib`` (``smm_rsh``, ``smm_w`` and ``smm_l`` of
rppd), with the drawn areas of ``cells/ccii.spice`` and ``cells/divider.spice``.
A degenerated source with efficiency :math:`g_m/I` and drop :math:`V_R` moves by

.. math::

   \frac{\Delta I}{I} = \frac{-(g_m/I)\,\Delta V_T + \Delta\beta/\beta
       - (g_m/I)\,V_R\,\Delta R/R}{1 + (g_m/I)\,V_R}

where :math:`g_m/I` and the current of every matching device come from the
conveyor bench's operating point (summed over the fingers of the extracted
netlist) and :math:`V_R` is the voltage across its degeneration. Line and load
errors come from the model's own closed loop: the low-frequency value of
:math:`v_{out}/v_{in}` over VIN 3.0 to 3.6 V and the closed-loop output
impedance :math:`Z_{out}/(1+T)` at 10 mA over 0.1 to 10 mA. The model draws
1,000 samples from a numpy generator with the fixed seed 20261223 and reports
the mean and sigma of VOUT - 1.2 V at 10 mA and the bench supply, and the
worst :math:`|V_{OUT} - 1.2\,\mathrm{V}|` over all draws and the four ends of
supply and load.

Parameters
----------

Each parameter is measured in the run folder of the model bench, in the deck
named in the table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Deck and drive
   * - :math:`R_1`, :math:`C_c`, :math:`k`
     - Upper leg, feed-forward capacitor, unloaded ratio
     - ``passive``: divider with VOUT driven and X held, and alone at 1.2 V
   * - :math:`Y_{load}`
     - 100 pF cap_cmim and 120 Ohm load
     - ``passive``: VOUT driven
   * - :math:`S_{ix}`, :math:`S_{vy}`
     - Divider noise into X, reference source and filter noise at Y
     - ``passive``: ``.noise``
   * - :math:`A_i`, :math:`Y_{zz}`, :math:`G_{zv}`, :math:`G_{zy}`
     - Forward current gain X to Z, Z output admittance, VIN-to-Z and Y-to-Z
       transconductance
     - ``conveyor``: bias, reference filter, conveyor and divider, VOUT and Z
       held, one AC run each for VIN, a current into X, Z and the reference
   * - :math:`V_X`, :math:`I_{Z,0}`, :math:`g_m/I`, :math:`V_R`
     - X voltage and Z current with no X current, matching devices
     - ``conveyor_open``: operating point
   * - :math:`S_{iz}`
     - Z noise current of the conveyor and its bias
     - ``conveyor_noise``: ``.noise``
   * - :math:`A_{sf}`, :math:`A_{sv}`, :math:`Y_{sf,in}`, :math:`Y_{out}`,
       :math:`G_{zv,sf}`, :math:`S_{io}`
     - Gate buffer gain from Z and from VIN, its input admittance, VOUT
       admittance of buffer and pass device, buffer current into Z, output
       noise current
     - ``follower``: bias, gate buffer and pass device, Z and VOUT held
   * - :math:`g_{m,pass}`, :math:`G_{pv}`
     - Pass device from PG and from VIN
     - ``follower``: pass device alone, PG, VOUT and ISENSE held

Results
-------

The figures below are from ``signoff sim signoff/torrid_rail.toml model
--corner X -j 1`` on commit d7634cc, run by ``make model``. The model's
parameters come from block benches on the extracted ``ccii`` and ``bias`` and
the schematics of the other blocks, and the transistor figures are those of
the regulator core on the same netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - PSRR at 100 kHz, 10 mA, model
     - 38.21 dB
     - 36.99 dB
     - 36.84 dB
   * - PSRR at 100 kHz, 10 mA, extracted regulator
     - 38.22 dB
     - 36.99 dB
     - 36.84 dB
   * - Agreement at 100 kHz (row ``model_psrr_agreement``, at most 3 dB)
     - 0.008 dB
     - 0.001 dB
     - 0.001 dB
   * - PSRR at 1 MHz, model and extracted regulator
     - 20.06 and 20.06 dB
     - 20.07 and 20.07 dB
     - 22.21 and 22.21 dB
   * - Loop gain at 100 kHz, model
     - 27.7 dB
     - 27.0 dB
     - 27.7 dB
   * - Output noise, 10 Hz to 100 kHz, model
     - 149.2 uVrms
     - 135.8 uVrms
     - 167.0 uVrms
   * - Output noise, 10 Hz to 100 kHz, extracted regulator (``.noise``)
     - 149.3 uVrms
     - 135.9 uVrms
     - 167.4 uVrms
   * - Conveyor share of the model's noise
     - 147.4 uVrms
     - 134.2 uVrms
     - 164.9 uVrms
   * - Nominal VOUT at 10 mA, model
     - 1.2035 V
     - 1.2040 V
     - 1.2037 V
   * - Mean of VOUT - 1.2 V, 1,000 draws
     - 3.79 mV
     - 4.21 mV
     - 3.95 mV
   * - Sigma of VOUT, 1,000 draws
     - 8.99 mV
     - 8.47 mV
     - 9.70 mV
   * - Worst \|VOUT - 1.2 V\|, 1,000 draws, supply and load ends
     - 31.5 mV
     - 30.6 mV
     - 34.0 mV
   * - Worst \|VOUT - 1.2 V\|, first 30 draws
     - 21.7 mV
     - 21.6 mV
     - 22.9 mV

The model's PSRR follows the extracted regulator within 0.13 dB from 10 Hz to
10 MHz and within 0.25 dB up to 100 MHz at every corner (``doc/psrr.png``). The output noise agrees within
0.3%, and neither meets the 60 uVrms stretch row. The Z current imbalance
dominates the DC error (8.7 mV of the 9.0 mV sigma at tt), the input pair
gives 2.0 mV and the divider 0.5 mV.

The ``dc`` bench's 30 fixed-seed mismatch samples give a worst error of
16.8 mV at tt and 16.5 and 17.5 mV at slow_cold and fast_hot. The model's
first 30 draws give 21.7 to 22.9 mV. A worst of about 17 mV in 30 samples
points to a sigma near 7 mV, against the model's 8.5 to 9.7 mV, so the model
is pessimistic by roughly a quarter. Note that its draws are not the kit's
samples, so only the spread can be compared, and that the worst of 1,000
draws (up to 34.0 mV at fast_hot) is a tail that 30 samples cannot show.

Limits of the model
-------------------

The close agreement on PSRR and noise comes from taking every block's response
as a complex function of frequency at the running regulator's operating point,
so the model is only as good as that point. These effects are left out:

* The bias cell is shared by the conveyor and the gate buffer in the core.
  Each block bench has its own copy, and holds the other block's bias line
  one fixed voltage below VIN.
* The divider's VOUT admittance is taken with X held, so the small swing of X
  (its impedance is about 2 kOhm against R1 of 60 kOhm) is not fed back.
* The ripple at the core's VIN node differs from the source's by the drop
  across the 1 Ohm supply resistor.
* The light-load DC error uses the closed-loop output impedance at 10 mA. The
  loop gain at 0.1 mA is lower, so the load term is a small-signal estimate.
* The sink and the ladder of the test block are off while TEST is low and are
  not part of the model.
