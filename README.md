# prelna

prelna is an inductorless low-noise amplifier for the 2.40 to 2.48 GHz band on SKY130, built at transistor level from the PDK's nfet_01v8 and pfet_01v8 with cap_mim_m3_1 capacitors and poly resistors. A common-gate input stage matches 50 ohm with its own transconductance, held over corners by a constant-gm reference. Its load is a cascode active inductor (a gyrator of a transconductor and a follower) whose parallel loss a negative-conductance pair cancels, so the load node is a tunable resonator with no spiral. The transconductor is made of unit slices, and a 5-bit code steers them between the gyrator and a dump, so the centre frequency goes as the square root of the steered units. A buffer with a shunt-feedback sink drives 50 ohm, and a test mode lets a tester centre the amplifier with a CW tone and a DC voltmeter. The core is drawn, checked and simulated from its extraction in every row.

```
 RFIN --[cin]--+-- IN --[core: CG + degenerated sink]-- LOAD --[core: slices G3 -> X -> PMOS follower, pair M1A/M1B]
               |                                         |                  ^ B4..B0, BB4..BB0 (steering)
 TEST_IN --[inj: switch + 18.6 fF MIM]                   +--[buf: follower, shunt-feedback sink]-- RFOUT (50 ohm || 200 fF)
 TEST_EN ---'                                                          |
 IREF --[bias: constant-gm reference, replicas]-- NB, NG, NS, VG, VCAS, VB3, VSW, PF, VGF, VPAIR
                                 CODE[4:0] --[dac: inverters on VSW]   +--[det: 3 gain stages, peak detector]-- DET_OUT
```

## Results

The load node was redesigned on the third revision of the budgets: the dumped slices' current goes to VDD instead of a mirror into X, the slices lost their common degeneration, the sink is a poly resistor, a resistor bleed and a resistor feed carry the DC into DCG and LOAD, the follower's degeneration is high-value poly, and the pair runs at a quarter of its current. The buffer has no gate resistor and the detector chain is off in normal mode. The pair's bias replica is saturated, so the pair's current follows the constant-gm reference rather than VDD, the X pull-up's level shift mirrors IREF, and the load feed and bleed are longer, which keeps S21 over 10 dB at fast transistors with low passives at 1.62 V (design notes, Loss at fast transistors, low resistors and 1.62 V). The noise figure is 7.3 to 9.8 dB on the extracted core and still misses 7 dB, and power is 23.3 to 23.5 mW at every code. The design notes (Third revision) give the noise by line and the attempts.

Each cell gives the worst figure of a row at one corner as schematic / extracted, and / model where the model gives the figure: the first from the whole chip with every leaf a schematic (the core's schematic holds no wiring), the second with the drawn core simulated from its capacitance-only extraction and the other leaves as schematics with estimated wire loads, which is what CI judges, and the third from the model fitted on the extracted core. Mismatch rows fold their 10 samples, and the stability rows their three source resistances. The schematic figures come from `signoff sim signoff/prelna.toml rf trim stability startup power model --schematic --samples 0` at commit ebe6e9b and the extracted and model ones from `signoff sim signoff/prelna.toml trim rf stability power power_codes startup model` with the samples at commit 9477e04, which changes only the drawing of ebe6e9b. `python3 -m prelna.results_table SCHEMATIC EXTRACTED --model EXTRACTED_RUN` prints the table from the two runs. The datasheet (doc/datasheet.rst) holds the same table with the curves, the model and the test mode.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| s11 | at most -10 dB | -12.02 / -11.86 / -11.72 | -12.23 / -12.13 / -11.96 | -11.88 / -11.55 / -11.99 | -10.62 / -10.43 / -10.05 |
| s21 | at least 10 dB | 12.41 / 13.77 / 13.68 | 15.01 / 17.39 / 17.26 | 13.64 / 16.07 / 15.92 | 11.26 / 12.77 / 12.73 |
| nf | at most 7 dB | 9.072 / 8.695 / 8.771 | 7.967 / 7.626 / 7.733 | 10.12 / 9.82 / 9.949 | 7.898 / 7.325 / 7.359 |
| p1db | at least -30 dBm | -17.78 / -21.43 | -22.66 / -27.65 | -22.73 / -27.93 | -18.04 / -21.98 |
| trim_code | at least 1 and at most 30 | 0 / 10 | 2 / 15 | 3 / 17 | 0 / 5 |
| code_error | at most 1 | 0 / 0 | 1 / 0 | 0 / 0 | 0 / 0 |
| detector_settle | at most 15 ns | 65.5 / 79.33 | 74.54 / 100 | 78.78 / 100 | 48.56 / 75.34 |
| stability | at most 20 ns | 12.6 / 12.9 | 5.115 / 5.696 | 12.97 / 13.5 | 12.43 / 12.3 |
| power | at most 25 mW | 23.3 / 23.31 | - / - | - / - | - / - |
| trim_code_mismatch | at least 1 and at most 30 | - / 7 | - / - | - / - | - / - |
| code_error_mismatch | at most 1 | - / 1 | - / - | - / - | - / - |
| stability_mismatch | at most 20 ns | - / 14.47 | - / - | - / - | - / - |
| function_tt | at least 10 dB | 12.4 / 13.76 | - / - | - / - | - / - |
| function | at least 10 dB | 12.4 / 13.76 | 15 / 17.41 | 13.62 / 16.03 | 11.26 / 12.74 |
| startup | at most 2000 ns | 889.5 / 883.6 | 1331 / 1327 | 1585 / 1647 | 746 / 744.3 |
| model | at most 1 dB | 0.035 / 0.088 | 0.065 / 0.13 | 0.059 / 0.143 | 0.008 / 0.042 |
| nf_stretch | at most 5.5 dB | 9.072 / 8.695 / 8.771 | 7.967 / 7.626 / 7.733 | 10.12 / 9.82 / 9.949 | 7.898 / 7.325 / 7.359 |
| s21_stretch | at least 14 dB | 12.41 / 13.77 / 13.68 | 15.01 / 17.39 / 17.26 | 13.64 / 16.07 / 15.92 | 11.26 / 12.77 / 12.73 |

The core is centred on its extraction: the drawn wiring (about 60 fF on X and 30 fF on LOAD) lowers the tank, so the schematic alone resonates high, and its trim picks codes 0 to 3, with trim code 0 a miss of the schematic only at tt and fast_cold. The model's S21 is within 0.15 dB of the transistors' at every corner.

The core's own configuration (`signoff run signoff/prelna_core.toml` at commit 9477e04, extracted) passes DRC, LVS and its layout fault, and its band row, 2.44 GHz between the tank's resonance at codes 3 and 28, is met on the extracted core at every corner:

| Row | Limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| band, extracted | at least 1 | 1.15 | 1.24 | 1.14 | 1.04 |

signoff/prelna_crossings.toml holds the trim and rf rows at one crossing of the specification's ranges that CI's corners leave out, ff transistors at 27 C and 1.62 V with low passives: S21 there is 10.60 dB at the trimmed code 7, S11 -11.39 dB and P1dB -18.7 dBm (`signoff sim signoff/prelna_crossings.toml trim rf` at commit 9477e04, extracted).

Rows that are not met are listed with their reasons in `signoff/pending`, which CI prints: the noise figure (7.3 to 9.8 dB on the extracted core, after the redesign and three recorded attempts, and 8.9 dB at the crossing), detector settling (79 ns at tt and 75 ns at fast_cold, and not within the trim bench's 100 ns window at slow_cold and slow_hot, against 15 ns, because X's level moves with the code), the stretch rows, and the crossing outside CI's configurations listed there, ff at 85 C and 1.62 V with low passives. The thinnest margins are S11 at fast_cold (-10.43 dB against -10 dB) and P1dB at slow_hot (-27.9 dBm against -30 dBm).

## Pins

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFIN | input | 50 ohm RF input, 200 fF of pad, AC-coupled on chip |
| RFOUT | output | drives 50 ohm in parallel with 200 fF of pad, DC-blocked off chip |
| IREF | input | 10 uA reference current sunk by the chip, for the buffer, the detector, the follower's source current and the X pull-up's level shift |
| CODE4 to CODE0 | input | tuning code, static CMOS levels, CODE4 is the MSB |
| TEST_EN | input | high selects test mode |
| TEST_IN | input | test tone from the tester, 50 ohm |
| DET_OUT | output | detector level, for a load of 1 pF and 1 Mohm |

In test mode the tester must terminate both RFIN and RFOUT in 50 ohm; the trim is specified under that condition. The trim steps the code through 0 to 31, 20 ns a code, with a 2.44 GHz tone of 0.1 V peak (behind 50 ohm) at TEST_IN, takes each code's level as the mean of DET_OUT over the last 5 ns of its step, and picks the code with the highest level.

## Blocks

| Leaf | File | Contents |
|---|---|---|
| prelna_core | spice/prelna_core.spice, drawn by layout/prelna_core.py | CG device, its poly sink, cascode, resistor bleed and load feed; 43 transconductor slices (12 always at X, 31 steered in binary groups between X and VDD) with their switch pairs; the X pull-up; the PMOS follower in its own n-well with its source current; the pair with its poly tail |
| prelna_cin | spice/prelna_cin.spice | 11 pF RFIN coupling capacitor, CG gate bypass |
| prelna_bias | spice/prelna_bias.spice | constant-gm reference with its start-up branch, the IREF diode, and the replicas that set every gate bias of the core |
| prelna_dac | spice/prelna_dac.spice | code inverters and the slice switch drives on the VSW rail |
| prelna_buf | spice/prelna_buf.spice | AC-coupled NMOS follower in an isolated p-well with a shunt-feedback sink, about 4.7 mA, with no gate resistor |
| prelna_inj | spice/prelna_inj.spice | TEST_EN inverter, series switch and shunt, injection MIM |
| prelna_det | spice/prelna_det.spice | three gain stages (about 31 dB), peak detector, DET_OUT follower, all behind a header that TEST_EN closes, so the detector draws about 11 uA in normal mode |

spice/prelna.spice is the top level and only connects the leaves. prelna has no clocked logic: the code and test-enable pins are static and drive the switches through transistor inverters, so there is no RTL, no synthesis flow and no logic fault. The core's schematic holds kit devices only; its wiring comes from the extracted layout. The other leaves stay schematic with estimated wire loads.

The specification asks for a DAC fed from the bench reference current. Here the slices are the DAC, and their unit current comes from the constant-gm reference, because a current that follows the mobility would widen the centre frequency's spread over temperature beyond what the codes can cover. IREF still biases the buffer, the detector, the follower's source current and the X pull-up's level shift. The design review keeps this departure (DR23).

## Layout

The core is drawn by `layout/prelna_core.py`, a klayout.db script that places the kit's devices in two rows about a routing channel and draws its own wires. The pair and the 43 slices sit in common centroid with a dummy finger at each end, every NMOS group has its own substrate ring and every PMOS group its n-well ring, and the follower's n-well is on its source. The script reads every device, its terminals and its sizes from spice/prelna_core.spice and keeps only what is layout: the order of each row, the matched groups and the net classes that its channel routing follows. A device added to or removed from the netlist then costs one placement entry, a resize none, and a device with no place or a place with no device stops the script. `make layout` writes build/layout/prelna_core.gds, and `make layout-png` redraws doc/prelna_core_layout.png.

![prelna_core layout](doc/prelna_core_layout.png)

signoff/prelna_core.toml judges the drawn core on its own: zero DRC errors in KLayout and Magic, an LVS match in netgen, a capacitance-only extraction, and one row, the band row, which asks that 2.44 GHz lie between the load node's resonance at codes 3 and 28 at every corner. signoff/prelna.toml simulates that extraction in every row of the amplifier.

## Use

Two commands set up a fresh machine and run the tests:

```
make setup
make test
```

`make layout` draws the core, and `make signoff` runs `signoff run` on every configuration in `signoff/`. `.ci/run` does all of this as CI does, with an empty HOME, printing `signoff/pending` and its own wall time. `make blocks` runs the block testbenches in `benches/blocks/` at the four corners, and `make crossings` runs them at three crossings of the supply, temperature and passive ranges that CI leaves out (ff, 85 C, 1.62 V with typical passives; ss, 27 C, 1.8 V with low passives; ff, 27 C, 1.8 V with high passives), the trim and rf benches at those three and at ff, 85 C, 1.62 V with low passives, and the trims of a careless tester at tt (RFOUT open, RFIN open, the tone 6 dB low); those runs are outside CI.

`make curves` draws the datasheet's curves (S21 and NF against frequency, S21 and the detector level against code, the compression curve) from a run of the curves bench on the extracted core at the four corners, and `make sweep` refits the model at every code, at -40 to 85 C in steps of 5 C and at the corners' three process and supply settings, recording `doc/model_sweep.csv` and two plots. Both are outside CI and write their PNGs into `doc/`.

`make trim RECORD=FILE` prints the trim code and every code's level from a test-mode record, a table of time, the five code pins and DET_OUT as the trim bench's sweep writes it (VDD and STEP set the supply and the code step, 1.8 V and 20 ns by default). Each level is the mean of DET_OUT over the last 5 ns of its code's 20 ns step, and the code is the one with the highest level.

The project needs these tools on PATH: ngspice (45 or later), Magic, netgen, KLayout, signoff, Python 3.11 with the packages in `requirements.txt` (the layout script needs the klayout module), and the SKY130 PDK under `$PDK_ROOT` (sky130A). signoff is the project's sign-off tool. It runs the benches at every corner and mismatch sample, checks the drawn core, and holds each figure to the specification's limits. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the state of this design.

## Documents

- doc/datasheet.rst: the amplifier for its user, with pins, operating conditions, every row at every corner (schematic, extracted and model), the curves, the model, the test mode and the trim.
- doc/design_notes.rst: how the core works, the DC operating point, the tank and tuning span, the match and noise tables, the layout's parasitics, the rows still missed with their attempts, and the design failures met so far with their causes and fixes.
- doc/design_review.rst: the review findings, their fixes, and the run or test that covers each.
