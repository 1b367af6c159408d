# prelna

prelna is an inductorless low-noise amplifier for the 2.40 to 2.48 GHz band on SKY130, built at transistor level from the PDK's nfet_01v8 and pfet_01v8 with cap_mim_m3_1 capacitors and poly resistors. A common-gate input stage matches 50 ohm with its own transconductance. Its load is a cascode active inductor (a gyrator of a transconductor and a follower) whose parallel loss a cross-coupled pair cancels, so the load node is a tunable resonator with no spiral. A 5-bit current DAC tunes the gyrator's transconductor, a source follower drives 50 ohm, and a test mode lets a tester centre the amplifier with a CW tone and a DC voltmeter.

```
 RFIN --[cin]--+-- IN --[core: CG + sink]-- LOAD --[core: gyrator M3 -> X -> follower, pair M1A/M1B]
               |                              |                         ^ ITUNE
 TEST_IN --[inj: switch + 18.6 fF MIM]        +--[buf: AC-coupled follower]-- RFOUT (50 ohm || 200 fF)
 TEST_EN ---'                                                 |
 IREF --[bias]-- NB, VG, VCAS, VPAIR      CODE[4:0] --[dac]-- ITUNE   +--[det: 3 gain stages, peak detector]-- DET_OUT
```

## Results

The first cut is closed at the typical corner only. Every figure below comes from the schematic (estimated wire loads, no layout yet) at tt, 1.8 V and 27 C, at the code that the amplifier's own trim chose. The figures are from the `signoff run signoff/prelna.toml` inside `.ci/run` on a clean clone of commit aa09932 (tt corner, and the other corners where the table quotes them), except where the table names a `signoff sim` run.

| Row | Limit | At tt | Source | Status |
|---|---|---|---|---|
| S11, 2.40 to 2.48 GHz | at most -10 dB | -10.3 dB | schematic, rf bench | met at tt, -8.1 dB at slow_cold, -7.3 dB at slow_hot; listed |
| S21 at 2.44 GHz | at least 10 dB (stretch 14) | 13.4 dB | schematic, rf bench | met at tt, 9.0 dB at slow_cold, 4.3 dB at slow_hot; stretch missed at every corner; both listed |
| Noise figure at 2.44 GHz | at most 7 dB (stretch 5.5) | 9.6 dB | schematic, rf bench | missed, stretch too; both listed |
| Input P1dB at 2.44 GHz | at least -30 dBm | -28.9 dBm | schematic, rf bench | met at every corner |
| Trimmed code | 1 to 30 | 13 | schematic, trim bench | 26 at slow_cold, 31 at slow_hot, 0 at fast_cold; listed |
| Code error | at most 1 | 1 | schematic, trim bench | met at every corner |
| Detector settling | at most 15 ns | never within its band in 100 ns | schematic, trim bench | missed; listed |
| Kicked decay, 25/50/100 ohm | at most 20 ns | 2.2 ns at 50 ohm (signoff sim) | schematic, stability bench | met at every corner and source |
| Power at code 31 | at most 25 mW | 19.4 mW | schematic, power bench | met |
| Trimmed code, mismatch | 1 to 30 | | schematic, trim bench, 10 samples | met in every sample |
| Code error, mismatch | at most 1 | | schematic, trim bench, 10 samples | met in every sample |
| Kicked decay, mismatch | at most 20 ns | | schematic, stability bench, 10 samples | met in every sample |
| Whole amplifier, -40 dBm tone, tt | at least 10 dB | 13.3 dB | schematic, rf bench transient | met |
| Whole amplifier, every corner | at least 10 dB | 13.3 dB | schematic, rf bench transient | 8.9 dB at slow_cold, 4.3 dB at slow_hot; listed |
| Start-up after a 1 us ramp | at most 2000 ns | 456 ns | schematic, startup bench | 211 ns at fast_cold (signoff sim) |
| Model S21 against transistors | within 1.0 dB | | model | not built; listed |

The detector's level changes by 66 mV between the tone off and the trimmed code at tt (trim bench, det_swing_mv).

Rows that are not met, and every part that is not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Pins

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFIN | input | 50 ohm RF input, 200 fF of pad, AC-coupled on chip |
| RFOUT | output | drives 50 ohm in parallel with 200 fF of pad, DC-blocked off chip |
| IREF | input | 10 uA reference current sunk by the chip |
| CODE4 to CODE0 | input | tuning code, static CMOS levels, CODE4 is the MSB |
| TEST_EN | input | high selects test mode |
| TEST_IN | input | test tone from the tester, 50 ohm |
| DET_OUT | output | detector level, for a load of 1 pF and 1 Mohm |

In test mode the tester must terminate both RFIN and RFOUT in 50 ohm, because RFOUT's load sets the follower's input capacitance and so the centre frequency. The trim steps the code through 0 to 31 with a 2.44 GHz tone of 0.2 V peak (behind 50 ohm) at TEST_IN and picks the code with the highest DET_OUT.

## Blocks

| Leaf | File | Contents |
|---|---|---|
| prelna_core | spice/prelna_core.spice | CG input device, sink and cascode, the bleed, the gyrator (M3 and the follower), the loss-cancelling pair |
| prelna_cin | spice/prelna_cin.spice | 11 pF RFIN coupling capacitor, CG gate bypass |
| prelna_bias | spice/prelna_bias.spice | IREF reference diode and the fixed gate biases |
| prelna_dac | spice/prelna_dac.spice | offset of 14 units plus binary units 1, 2, 4, 8, 16, each unit a repeated instance |
| prelna_buf | spice/prelna_buf.spice | AC-coupled NMOS follower with a 5.8 mA sink |
| prelna_inj | spice/prelna_inj.spice | TEST_EN inverter, series switch and shunt, injection MIM |
| prelna_det | spice/prelna_det.spice | three gain stages, peak detector, DET_OUT follower |

spice/prelna.spice is the top level and only connects the leaves. prelna has no clocked logic: the code and test-enable pins are static and drive the DAC and the switches through transistor inverters, so there is no RTL, no synthesis flow and no logic fault.

## Use

Two commands set up a fresh machine and run the tests:

```
make setup
make test
```

`make signoff` runs `signoff run` on every configuration in `signoff/`, and `.ci/run` does all of this as CI does, with an empty HOME, printing `signoff/pending` and its own wall time. `make blocks` runs the block testbenches in `benches/blocks/` at the four corners; those runs are outside CI.

The project needs these tools on PATH: ngspice (45 or later), signoff, Python 3.11 with the packages in `requirements.txt`, and the SKY130 PDK under `$PDK_ROOT` (sky130A). signoff is the project's sign-off tool. It runs the benches at every corner and mismatch sample and holds each figure to the specification's limits. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the state of this first cut.

## Documents

- doc/design_notes.rst: the DC operating point, the capacitance and noise tallies, the tuning span, and the design failures met so far with their causes and fixes.
- doc/design_review.rst: the review findings, their fixes, and the run or test that covers each.
