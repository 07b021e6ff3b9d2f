# VGA: 1 to 2.5 GHz variable-gain amplifier on IHP SG13G2

This is a variable-gain amplifier for a sub-3 GHz transceiver, built as hard IP from sg13_lv devices of the IHP SG13G2 PDK. One control voltage sets the gain over more than 12 dB at 2 GHz while the 50 ohm input and output stay matched. It runs from 1.08 to 1.32 V over -40 to 85 C.

The gain is set by a single fully differential OTA in a static R-C feedback loop, after Zheng and Saavedra, "A Variable Gain Amplifier Using a Very-High Speed OTA" (Microwave and Optical Technology Letters 52, 2010), Section 2. Each side of the OTA returns its output to its own input through Zf = R + 1/(jwC), so the stage gain is 1 - gm_in·Zf = 1 - k. The whole control range keeps k above 1 at 2 GHz, so the stage stays inverting, its gain rises with the tail current and its phase never crosses the null. The OTA is a feedforward-regulated cascode: each cascode gate is driven from the opposite input device's drain through a capacitor (the paper's Figure 2).

```
 RFIN ─┤DC block├─ balun ══(C)══ OTA + Zf ══(C)══ combiner ─┤DC block├─ RFOUT
                  CG + CS    cross-coupled cascode    CD + mirror, follower + CS
                              ▲ TAIL, TAILF  ▲ ICAS (sinks at X)
 VCTRL ─ bias: divider, steering pair, constant-gm cells ◄─ IBIAS
```

A common-gate plus common-source balun turns the input into a differential pair and sets the input match. The combiner sums the two OTA outputs into the 50 ohm output with two balanced paths: a common-drain device plus a PMOS mirror from one side, and a common-source device behind an NMOS follower from the other, so the OTA's output common mode does not reach RFOUT.

The bias turns VCTRL into the OTA tail current between a floor and a full-scale current from two constant-gm cells, so k at both ends is a ratio of resistors and devices. The OTA tail has two parts: a floor part (ITF, L = 2 um) and a steered part (TAIL). The steering pair's complementary current (ICAS) drives sinks at the cascode sources, so the cascodes and the PMOS loads carry their full-scale current at every setting. The X-node pole stays high at the floor, and a gain step leaves the output common mode almost still. The input common mode follows a replica of one input finger on the floor tail's diode voltage, which keeps the tail in saturation over the control range and gives both ends of the floor mirror the same V_DS.

## Ports

| Pin | Use | Value |
|---|---|---|
| RFIN | RF input, 50 ohm, DC blocked | 1 to 2.5 GHz |
| RFOUT | RF output, 50 ohm, DC blocked | 1 to 2.5 GHz |
| VCTRL | gain control, 1.5 Mohm to an internal reference | 0.3 V (minimum gain) to 0.9 V (maximum gain); the steering pair is fully steered at both ends, so beyond them the tail current stays near its floor or its full-scale value |
| IBIAS | reference current into the pin | 50 uA |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Results

All figures come from the schematic (no layout is extracted yet), from the `signoff run signoff/vga.toml` of `.ci/run` in a fresh clone on the commit that last changed a circuit, testbench or limit (SIGNOFF OPEN, CI duration 217 s on 8 cores). The typical column is the tt corner (1.2 V, 27 C). The worst column is the worst of tt, ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C), or of the 20 mismatch samples at tt.

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| Gain step of a 2 GHz tone, VCTRL 0.3 to 0.9 V (transient) | >= 12 dB | 16.0 dB | 14.8 dB | met |
| Maximum gain at 2 GHz | >= 12 dB | 21.1 dB | 18.4 dB | met |
| Gain control range at 2 GHz | >= 12 dB | 15.6 dB | 14.5 dB | met |
| Smallest gain step of a 25-point control sweep | >= 0 dB | 0.027 dB | 0.020 dB | met |
| Spread of the 2 GHz S21 phase over the control range | <= 90 deg | 54.8 deg | 59.4 deg | met |
| Gain flatness 1 to 2.5 GHz at maximum gain | <= 3 dB | 1.73 dB | 2.66 dB | met |
| S11, 1 to 2.5 GHz, both gain ends | <= -9 dB | -10.5 dB | -10.1 dB | met |
| S22, 1 to 2.5 GHz, both gain ends | <= -9 dB | -13.8 dB | -12.8 dB | met |
| Noise figure at 2 GHz, maximum gain | <= 8 dB | 6.16 dB | 7.33 dB | met |
| Supply power at maximum gain (typical only) | <= 28 mW | 21.9 mW | | met |
| Differential loop phase margin, five control voltages | >= 45 deg | 95 deg | 88 deg | met |
| Common-mode loop phase margin, five control voltages | >= 45 deg | 69 deg | 61 deg | met |
| Bias start-up, supply at 90% to tail current within 2% | <= 1000 ns | 39 ns | 52 ns | met |
| Maximum gain, 20 mismatch samples | >= 12 dB | | 19.4 dB | met |
| Gain control range, 20 mismatch samples | >= 12 dB | | 13.8 dB | met |
| Model against transistors, gain at five control voltages | <= 0.5 dB | | | not built |
| Output 1 dB compression (stretch, model) | >= -4 dBm | | | not built |
| Gain linearity in dB over the control range (stretch, model) | <= 1.5 dB | | | not built |
| OTA core area (stretch) | reported | | | not drawn |

The 2 GHz gain is 5.4 dB at VCTRL 0.3 V and 20.8 dB at 0.9 V from the AC S-parameter testbench at tt (`make sim`). The output 1 dB compression point is near -5.2 dBm at tt from `make compression`, a transistor transient, against the -4 dBm stretch target.

The project adds rows of its own in signoff/vga.toml:

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| Real part of k = Gm Zf at 2 GHz, minimum gain, OTA outputs AC-shorted | >= 1.2 | 1.59 | 1.40 | met |
| Phase lag of the OTA's short-circuit Gm at 2 GHz, both ends | within 30 deg | 22.9 deg | 27.9 deg | met |
| Smallest V_DS - V_dsat of the OTA devices, VCTRL 0.3 and 0.9 V | >= 0.05 V | 0.074 V | 0.051 V | met |
| OTA output common mode at 1.08 V | 0.60 to 0.72 V | | 0.673 to 0.677 V | met |
| Gain step, lowest 2 GHz output against the lower end's, both ways | >= -1 dB | -0.058 dB | -0.062 dB | met |
| Gain step, settling within 0.5 dB, up and down | <= 100 ns | 36 and 73 ns | 85 ns | met |
| Gain step, OTA output common mode at 1.08 V | 0.60 to 0.72 V | | 0.628 to 0.714 V | met |
| Gain step, output common-mode excursion from its final value | <= 0.06 V | 0.045 V | 0.050 V | met |
| Combiner common-mode gain against differential gain at 2 GHz | <= -20 dB | -31.0 dB | -30.7 dB | met |
| Envelope method on a synthetic 2 GHz step (ten rows) | see signoff/vga.toml | | | met |
| Noise-figure method on a matched 3 dB pad, against 1 + T/290 K | within 0.02 dB | 0.000 dB | 0.000 dB | met |
| Tail reference after a 100 ns and a 20 us supply ramp, against the conducting operating point | <= 2% | 0.000% | 0.000% | met |

The pad check reads 3.09 dB at 27 C and 3.49 dB at 85 C. Open items, each with its reason, are listed in signoff/pending; two crossings outside CI miss the headroom row (doc/crossings.md). doc/design_review.rst traces each review finding to its run, and doc/design_notes.md keeps the design failures met and the targets missed.

## Tools

The project needs `signoff`, the sign-off command installed with the machine image, together with ngspice 45, xschem 3.4.7, Tcl 8.6, GNU make and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, so the design is not signed off yet.

## Use

`make sim` netlists the cells and runs the main job at the typical corner: the gain steps of the function testbench (VCTRL 0.3 to 0.9 V and back) and the S-parameter testbench at both control ends. It takes about 2 minutes and ends with the 2 GHz gain at both ends from each testbench. The transient gain is lower than the AC gain, by about 0.3 dB at 0.9 V and 0.7 dB at 0.3 V, because the -30 dBm tone already compresses the OTA input pair a little, most at the floor, where the loop gain is lowest and the gain follows k - 1. A transient at VCTRL 0.3 V gave 5.40, 5.35, 5.20 and 4.73 dB at -45, -40, -35 and -30 dBm in, against 5.43 dB from AC (schematic, tt).

`make test` builds everything from source, runs the unit tests of the measurement code, then runs `signoff run` on every configuration in signoff/. CI runs `.ci/run`, which installs what the flow uses and calls `make test`.

`make crossings` runs the short testbenches at the crossings of the specification's ranges (slow and cold, fast and hot at 1.08 V, passives against transistors) through crossings/vga.toml and writes doc/crossings.md. `make compression` prints output power against input power at 2 GHz and maximum gain at the typical corner. Neither runs in CI.

## Files

| Path | Contents |
|---|---|
| cells/*.sch | leaf cells. ota_core, ota_net and combiner are drawn in xschem (typed as .sch text); balun and bias are written by Tcl scripts beside them (cells/*_sch.tcl over cells/schematic.tcl), and sign-off checks that those two equal the scripts' output |
| cells/ota.spice, cells/vga.spice | hand-written levels above the leaf cells, with inter-block wire loads and the probe breaks used by the loop and ota_k testbenches |
| benches/ | ngspice testbenches, one for each figure group, and benches/envelope.inc, the 2 GHz envelope measurement shared by the function testbench and its known-answer deck step_check |
| tools/ctrl_gain.tcl | the control-to-gain measurement: range, smallest step, phase span, slope and deviation from a straight line in dB |
| tools/crossings.tcl | the crossings run behind `make crossings` |
| tests/ | tests of the measurement code, with inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| crossings/ | the configuration of the crossings and of the compression run, outside CI |
| doc/ | design notes, the design review and the crossings |

Every MOS device is simulated with junction areas and perimeters: the PDK's sg13_lv model computes them from w and ng when the instance leaves them out. Long nets carry estimated wire loads with the PDK's cparasitic element, which follows the capacitance corner.
