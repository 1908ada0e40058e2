# torrid-rail

torrid-rail is a capless low-dropout regulator for the IHP SG13G2 process. It makes 1.2 V at 0.1 to 10 mA from a 3.0 to 3.6 V rail into the 100 pF of on-chip decoupling (cap_cmim) of the digital block that it feeds, with no external capacitor. Its main figure is the rejection of that rail at 100 kHz.

The error amplifier is a high-gain current conveyor (CCII∞, after *CMOS Current Amplifiers: Speed versus Nonlinearity*, section 4.4). The feedback divider tap is the conveyor's X terminal, held at the 0.6 V reference, so the divider's upper resistor turns the output error into a current. That current leaves the conveyor at Z, a high-impedance gain node, which drives the pass gate through a PMOS source follower. The loop transconductance is 1/R1 and does not depend on R2, so the output level can be set through R2 without moving the loop's poles.

```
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
```

A self-test runs when TEST is high: a SystemVerilog sequencer steps a switched load sink through eight codes from 0 to 10 mA and samples a clocked window comparator at each code. PASS is latched only when every sample lies between 1.14 and 1.26 V.

The sequencer leaves reset two clocks after TEST and BGOOD are both high, waits 32 clocks for the output to settle, and then holds each code for 8 clocks, strobing the comparators two clocks before the end of the slot. The test ends at the first sample outside the window, with DONE high and PASS low, or after code 7. At the 2 MHz tester clock DONE follows TEST by 48.5 to 49.0 us on a passing part and by 20.5 to 21.0 us on a part that fails at code 0, depending on where TEST rises within the clock period (`logic_bench`, Icarus). A tester that sees no DONE within 60 us must count the part as failed. The datasheet (`doc/datasheet.rst`) tells you how to use the part and the self-test.

## Results

Every figure below is from one `signoff run signoff/torrid_rail.toml` of commit 5958dda in a clean clone (`.ci/run`). The datasheet (`doc/datasheet.rst`) gives every row of that run with its limit, worst value, corner and source. The conveyor (`ccii`) and the bias reference (`bias`) are simulated from their extracted layouts, and every other block from its schematic. Each row gives the worst value over the three corners (tt at 3.3 V and 27 C, slow_cold at 3.0 V and -40 C, fast_hot at 3.6 V and 125 C) and where it occurred. Mismatch rows use fixed seeds.

| Figure | Specification | Worst | Where |
|---|---|---|---|
| \|VOUT - 1.2 V\|, whole circuit after start-up, 0.1 and 10 mA | ≤ 36 mV | 8.8 mV | fast_hot (3.7 mV at tt) |
| \|VOUT - 1.2 V\|, VIN 3.0 to 3.6 V, 0.1 and 10 mA, 30 mismatch samples | ≤ 36 mV | 15.9 mV | tt, sample 8 |
| PSRR at 100 kHz, 10 mA | ≥ 26 dB | 37.6 dB | fast_hot |
| PSRR at 1 MHz, 10 mA (stretch) | ≥ 15 dB | 17.2 dB | slow_cold |
| Undershoot, 0.1 to 10 mA in 1 us | ≤ 180 mV | 102 mV | fast_hot |
| Settling error from 3 us after the edge | ≤ 24 mV | 4.0 mV | slow_cold |
| Phase margin at 0.1 mA, current-sink load | ≥ 45° | 88.6° | fast_hot |
| Phase margin at 10 mA, current-sink load | ≥ 45° | 51.2° | fast_hot |
| Phase margin of the conveyor's Y-to-X loop | ≥ 45° | 57.8° | slow_cold |
| Start-up settling from a 10 us VIN ramp | ≤ 20 us | 18.6 us | slow_cold, reference 12 us late |
| Start-up peak | ≤ 1.32 V | 1.211 V | fast_hot |
| Reference start-up to 90% | ≤ 10 us | 6.1 us | slow_cold |
| Ground current at 0.1 mA, TEST low | ≤ 150 uA | 138.2 uA | tt |
| Self-test PASS on a correct regulator, no load and 0.1 mA | 1 | 1 | every corner |
| Self-test FAIL with 10 kOhm rhigh pull-up, no load and 0.1 mA | 1 | 1 | every corner |
| Output noise, 10 Hz to 100 kHz, from .noise (stretch) | ≤ 60 uVrms | 111 uVrms, unmet | fast_hot (98.5 uVrms at tt) |
| PSRR at 100 kHz, Python model against the extracted regulator | ≤ 3 dB apart | 0.51 dB | tt |
| Sequencer testbench failures and unknown outputs after reset (Icarus) | 0 | 0 | no analog corner |
| Sequencer setup and hold slack at 10 MHz, 5% derate (OpenROAD flow) | ≥ 0 ns | 78.8 ns setup, 0.126 ns hold | slow and fast Liberty corners |
| Sequencer route and DRC violations | 0 | 0 | routed block |

The same run holds the project's own rows, and every one is met at every corner: the conveyor's X drive (it sinks 4.25 times its quiescent current and sources 25.3 uA, with Z at 25 MOhm or more), the phase margins at 20 uA (50.0° at fast_hot), 1 mA (51.3° at tt) and the sink's top code (58.6° at fast_hot), the gain margin at 20 uA (70.9 dB), no crossing of -180° up to 1 GHz at 0.1, 1 and 10 mA, the load-release peak (1.295 V at fast_hot) and settling (4.3 mV), the `dc` sweep over supply and load (8.8 mV), VOUT with TEST high from power-up (11.3 mV), the gate voltages of the core (3.25 V) and of the window comparator and level shifters (3.13 V, while the sink's idle bias and mirror devices, which no row covers, carry more than 3.3 V from gate to drain with TEST low at VIN 3.6 V), the window comparator with 10 mismatch samples at each corner, and the sink's full scale (9.17 to 10.89 mA). The loop figures come from the `loop` bench on one copy of the core, with the voltage and the current injection in two AC runs (Design failures, "Loop bench copies coupled through their shared reference"). Every load in that bench is drawn by a current sink, as a digital block draws it, and the top-code case by the self-test's own sink at code 7 beside 0.1 mA. The four planted faults (a bias core unit on VSS, caught by LVS; the ladder taps swapped, caught by `window_comparator`; PASS latched without the last sample, caught by `sequencer_bench`; a seventh unit in the divider's lower leg, caught by `vout_accuracy_corners`) were each caught in the same run. `.ci/run` of 5958dda passed in 30.0 minutes and 199 core-minutes of CPU time on an otherwise idle machine. The CPU time is over the 150 core-minutes that CI must stay within, and on a machine with 2 cores the run would take at least 100 minutes, so `signoff/pending` lists it (`ci-time`). The `dc` mismatch samples at slow_cold and fast_hot run only in `make dc-corners` (`doc/crossings.rst` has their figures: 16.5 and 17.5 mV at worst).

## Pins

| Pin | Domain | Function |
|---|---|---|
| VIN | 3.0 to 3.6 V | Supply of every analog block |
| VSS | 0 V | Ground |
| VOUT | 1.2 V | Regulated output, 0.1 to 10 mA, 100 pF cap_cmim on the bench |
| VREF | 0.6 V | Reference input, driven through 10 kOhm on every bench |
| VDD12 | 1.08 to 1.32 V | Logic supply |
| TEST | VDD12 | High runs the self-test, low holds the sequencer in reset and the test block off |
| CLK | VDD12 | Tester clock, at most 2 MHz during the self-test |
| PASS, DONE | VDD12 | Self-test result, valid while DONE is high |

While TEST is high, the digital block on VOUT must draw no more than 0.1 mA. The sink adds up to 10 mA, and a larger external load would either mask the pull-up fault or take the regulator past its rating.

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`. The top level `cells/torrid_rail.spice`, the regulator core `cells/torrid_core.spice` and the self-test wiring `cells/testblock.spice` only connect the blocks. The `dc`, `psrr` and `noise` benches simulate the core alone, because the test block is off while TEST is low, and the co-simulated sequencer can run only one analysis per deck and cannot follow a transient operating point.

| Cell | Contents |
|---|---|
| `bias` | Beta-multiplier reference on rppd with a start-up that turns itself off, three 5 uA outputs and the BGOOD flag. The start-up switch, its hysteresis device and the BGOOD pull-down are cascoded, so no gate sees more than 3.3 V at VIN 3.6 V |
| `ccii` | Conveyor: PMOS input pair on Y and XS (the sense of X), class-AB X stage (common-gate device with its source at X over a 15 uA fixed sink, and a driven sink that idles near 1 uA under a translinear control and sinks up to 50 uA, its current returned into the fold node), folded-cascode Z output with a cascoded 25 uA NMOS sink, and the Z clamp with a bounded release while BGOOD is low |
| `reffilter` | 50 kOhm rppd and 20 pF cap_cmim between VREF and the conveyor's Y input, so that a reference arriving after start-up does not make VOUT overshoot |
| `sfbuf` | PMOS source follower to the pass gate, with a current that rises with load from the pass replica, a class-B boost on fast output dips, and the pass-gate clamp. C_Z (2.4 pF) runs from Z to a node that 7 kOhm ties to VIN and 3.5 pF couples to VOUT, so that above about 4 MHz VOUT reaches Z directly |
| `pass` | sg13_hv_pmos pass device, 800/0.45 um, with a 1:800 replica |
| `releaseboost` | Comparator of a 1 uA rhigh tap of VOUT against the filtered reference. Above 1.24 V its current above balance is mirrored into Z (at most 18 uA), so the pass device turns off in step with a load release. A fall detector like the dip boost's sense holds it off for about 1.5 us after VOUT falls faster than 1 V/us. It draws about 5 uA from VIN |
| `divider` | R1 = R2 = 60 kOhm in matched 10 kOhm rppd units, C_c = 2.5 pF across R1 |
| `ladder` | rppd ladder 189 : 20 : 190 with taps T114 and T126, switched off while the test is off |
| `wcomp` | Two clocked comparators of the taps against VREF, with continuous preamplifiers |
| `sink` | Three binary-weighted NMOS sinks, full scale 10 mA, with an LSB taken from VREF across rppd |
| `levelshift` | Shifters between VDD12 and a local rail one VGS below VIN, and the local rail itself |
| sequencer | `logic/sequencer.sv`, simulated in ngspice through d_cosim and Icarus, outputs through the kit's sg13g2 buffers |

## Layout

The bias reference and the conveyor are drawn by `layout/bias.py` and `layout/ccii.py`, two KLayout scripts that place the kit's PCells (library SG13_dev) one at a time and draw their own wires. `make layout` runs them under `$PYTHON_EXE`, the Python that has the klayout module, and writes `build/gds/bias.gds` and `build/gds/ccii.gds`. Pictures of the blocks are in `doc/bias_layout.png` and `doc/ccii_layout.png`, made by `layout/plot.py`.

Each transistor is a PCell whose gate fingers are strapped above the channel, whose sources are joined below it and whose drains are lifted to a Metal2 bar. Every terminal drops on Metal4 to a Metal3 track of its net in the channel beside its row, and a Metal4 spine at the left edge joins the tracks of one net in different channels. Nets that ride on VIN and nets held to VSS are kept apart, with the two supply tracks between them, because their coupling costs supply rejection. Long resistors are drawn as straight segments in series, and every N+ area lies within 20 um of a substrate tie row. Each block has its own guard ring, and its MIM capacitors sit inside it.

| Block | Group | Arrangement |
|---|---|---|
| `bias` | K = 4 core device and its unit | One row, the four K units around the unit (B B A B B), a replica unit and a dummy at each end |
| `bias` | Output mirrors | One row of six core-sized units, mirrored about the middle (1 2 3 3 2 1), a dummy at each end |
| `bias` | Reference and replica resistors | One row of 2 um wide rppd units, each as two 33.85 um segments, reference units in the middle, replica units on both sides, a dummy at each end |
| `bias` | PMOS mirror | One row, the two 16/8 um devices as 8/8 um units in the order A B B A, a dummy at each end |
| `ccii` | Input pair | 30/1 um units as a common-centroid quad, A B in one row and B A in the next, a dummy at each end of both rows |
| `ccii` | PMOS current sources | One row of 20/4 um units, the bias diode and the pair tail in the middle, two of the four bank feed units on each side of them and four fold-source units beyond those, the two fifth-size units at the ends, a dummy at each end |
| `ccii` | PMOS degeneration | One row of 50 kOhm rppd units (three 65 um segments each) in the order of the sources above them, the 250 kOhm resistors as five units each |
| `ccii` | NMOS mirror bank | One row of 30/5 um units in the order X Z R Z R X Z R Z R Z X (R the four reference units, X the fixed X sink units, Z the Z sink units), the fifth-size return unit at the end, a dummy at each end |
| `ccii` | NMOS degeneration | One row of 40 kOhm rppd units (three 52 um segments each) in the order of the bank, with the pair loads at both ends |
| `ccii` | Class-AB driven sink | The 50-finger driven sink beside its 51-finger return copy and their reference diode, in one row |

A drawn block loses the estimated wire loads of its schematic and gets a configuration of its own. `signoff run signoff/bias.toml` and `signoff run signoff/ccii.toml` run the kit's DRC deck, LVS, capacitance extraction and the block's own bench on the extracted netlist at all three corners. In `signoff/torrid_rail.toml` the blocks' `[[cell]]` entries make every regulator bench simulate their extracted netlists.

| Figure | Specification | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Reference start-up to 90%, extracted `bias` | ≤ 10 us | 5.09 us | 6.13 us | 4.00 us |
| Phase margin of the Y-to-X loop, extracted `ccii` | ≥ 45° | 59.2° | 57.8° | 61.0° |

These figures are from `signoff run signoff/bias.toml` and `signoff run signoff/ccii.toml` on the extracted layouts, in the clean-clone `.ci/run` of commit 5958dda. The blocks cover 23,089 um² (`bias`) and 92,744 um² (`ccii`).

The two segments of each bias resistor unit add contact heads, which lower the extracted reference current by about 0.5% (5.17 uA against 5.19 uA on the schematic at typical).

The bias cell has no state at zero current. Its start-up keeper, a long PMOS from VIN, takes its gate from the core's cascode line, which sits near 0 V whenever the core carries no current, so it lifts the start-up node then, and the start-up pull-down beats it about five times once the core runs. With its gate on the core's NMOS gate line instead, its gate capacitance coupled VIN into every output current. On the extracted netlists of the clean-clone run of 908a384, with only that gate moved, this cost 6.2 dB of PSRR at 100 kHz at slow_cold and 7.9° of phase margin at 20 uA at fast_hot (Design failures, "Supply rejection and 20 uA margin lost with the keeper on vn"). The `dc`, `loop`, `psrr` and `noise` benches take their operating point from a power-up transient of the regulator (10 us supply ramp, 30 us in all); `loop`, `psrr` and `noise` print no figure when VOUT is not regulated. signoff notes that transient operating point, so finding it directly stands open in `signoff/pending`.

`make rules` runs `layout/rules.py` on every drawn block. It measures two of the kit's rules again in the project's own code: LU.b (every part of an N+ area outside an n-well within 20 um of a substrate tie) and the wide-line spacing rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR. It prints the number of violations of each rule for each GDS and fails on any violation or on a file that is missing or cannot be read. Its layer numbers come from the kit's layer properties (`sg13g2.lyp`).

## Using the project

You need ngspice 45 with the XSPICE code models, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module in the interpreter named by `$PYTHON_EXE`, Magic and Netgen for the drawn blocks' checks, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME` for the sequencer's flow, and the `signoff` command. `make test` installs the Debian packages that the tests and plots use (`.ci/packages`: numpy, scipy, matplotlib and pytest for `/usr/bin/python3`) when they are missing. `signoff` is the project's sign-off tool: it runs every bench at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` counts as signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up and work:

```
make          # build the sequencer, draw the blocks and run the whole regulator (func) at the typical corner
make test     # measurement and rule tests, layouts, own rule check, `signoff run` on each configuration, open items
```

CI runs `.ci/run`, which installs the Debian packages that the tests use and then calls `make test`. `signoff sim signoff/torrid_rail.toml BENCH --corner tt` runs one bench at one corner. `make model` runs the Python model's bench at the three corners and draws the model's datasheet plots, `make curves` draws the load-step and start-up curves, `make logic-bench` runs the sequencer's testbench and reset test, `make flow` takes the sequencer through the OpenROAD flow, and `make sequencer-layout` draws its picture. All of these run outside CI except as the benches of `signoff run`. `make crossings` runs the shortest bench of each block and the load step at the corner crossings outside CI (`crossings/torrid_rail_crossings.toml`), and `make dc-corners` the 30 `dc` mismatch samples at slow_cold and fast_hot.

The benches are plain ngspice decks in `benches/`. The measurement code in them is checked by `tests/test_measurements.py`, which runs each deck around stand-in circuits with known answers from `tests/cases/`.

The `noise` bench also prints the output noise that the devices of each block give from 10 Hz to 100 kHz (`vn_bias_uv`, `vn_ccii_uv` and so on, with `vn_load_uv` for the load and `vn_sources_uv` for the supply and reference resistors), and the share of the conveyor's bank reference chain (`vn_bank_reference_uv`). `benches/noise_shares.py` adds these up from ngspice's noise summary and finds the chain by its nets, so it works on the extracted conveyor as well. They are printed for reading and gate nothing.

## Documents

- `doc/datasheet.rst`: the user guide of the IP, with every figure, its source and run, the curves and the self-test.
- `doc/model.rst`: the Python model of DC error, supply rejection and noise, and its bench.
- `doc/sequencer.rst`: the sequencer's states and timing, its testbench, reset test and OpenROAD flow.
- `doc/design_review.rst`: the faults found in the plan before design, with the fix and the bench that covers each.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/crossings.rst`: the shortest bench of each block at the corner crossings, run outside CI.
- `signoff/pending`: every row, block and planted fault that is not met or not built yet, with its reason.
