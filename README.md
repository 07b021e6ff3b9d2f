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

The OTA core is a hard macro: its transistors, replica branches and bias resistors are drawn in Magic by layout/ota_core.tcl, DRC clean and LVS matched, and every row below simulates its extracted netlist inside the VGA. The feedback network, balun, combiner and bias stay schematic.

## Datasheet

doc/datasheet.md is the datasheet: pins, operating range, every figure of the specification with its limit, typical and worst values, and plots of the gain against VCTRL, the S-parameters, the noise figure, compression and the layout. tools/datasheet.tcl generates it and its plots in doc/plots/ from a CI run (`make datasheet RUN_NAME=... RUN_DIR=...`), and .ci/run writes them afresh on every run. The committed copy comes from the CI run named in its first line.

## Ports

| Pin | Use | Value |
|---|---|---|
| RFIN | RF input, 50 ohm, DC blocked | 1 to 2.5 GHz |
| RFOUT | RF output, 50 ohm, DC blocked | 1 to 2.5 GHz |
| VCTRL | gain control, into a high-impedance resistive divider to an internal reference: 1.8 Mohm at tt, 1.2 to 2.7 Mohm over the CI corners | 0.3 V (minimum gain) to 0.9 V (maximum gain). At fast process the steering pair is not fully steered at 0.3 V, so the gain keeps falling below 0.3 V (0.9 dB lower at 0 V at ff_v108_t85_wcs). At slow process and 85 C the gain still rises a little above 0.9 V (0.2 dB at 1.08 V at ss_hot) |
| IBIAS | reference current into the pin | 50 uA |
| VDD, VSS | supply | 1.08 to 1.32 V |

The VCTRL figures come from the signoff run on commit e2dd208, with the extracted core: the resistance from the model testbench's fit of the control current at 0.3 and 0.9 V, and the gains from the ctrl testbench's deck run at VCTRL 0, 0.3, 0.9 and 1.08 V.

## Results

All figures come from `signoff run signoff/vga.toml` in `.ci/run` on a fresh clone of commit e0b09ce (SIGNOFF OPEN, CI duration 717 s on 8 cores). The OTA core in them is the extracted layout (Magic, wiring capacitance), merged into one device a drawn unit, and the feedback network, balun, combiner and bias are schematic. signoff's table marks these rows "on the schematic"; the runs' netlists hold the extracted core. CI runs every row at ten corners: the specification's tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C), and six corners found worst over the whole operating range for the headroom and gain-step rows (ff_v108_t85_wcs, ss_v108_tm40_bcs, ff_v108_t27, ff_v120_t85_wcs, ff_v132_t85_bcs and ff_v108_tm40_wcs, named after process, supply, temperature and passives). The worst column is the worst of those ten corners, or of the mismatch samples. doc/datasheet.md, written by the same run, gives the least and greatest value of every row.

The run ends SIGNOFF OPEN, not signed off: the headroom row and five gain-step rows miss at the added corners, and each stands in signoff/pending with its best figure. Every specification row holds at all ten corners.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Gain step of a 2 GHz tone, VCTRL 0.3 to 0.9 V (transient) | >= 12 dB | 15.3 dB | ss_v108_tm40_bcs | met |
| Maximum gain at 2 GHz | >= 12 dB | 18.0 dB | ss_hot | met |
| Gain control range at 2 GHz | >= 12 dB | 14.8 dB | ss_v108_tm40_bcs | met |
| Smallest gain step of a 25-point control sweep | >= 0 dB | 0.018 dB | ff_cold | met |
| Spread of the 2 GHz S21 phase over the control range | <= 90 deg | 56.7 deg | ff_cold | met |
| Gain flatness 1 to 2.5 GHz at maximum gain | <= 3 dB | 2.51 dB | ss_cold | met |
| S11, 1 to 2.5 GHz, both gain ends | <= -9 dB | -10.2 dB | ff_cold | met |
| S22, 1 to 2.5 GHz, both gain ends | <= -9 dB | -13.4 dB | ff_v108_tm40_wcs | met |
| Noise figure at 2 GHz, maximum gain | <= 8 dB | 7.53 dB | ss_hot | met |
| Supply power at maximum gain (typical only) | <= 28 mW | 21.9 mW | tt | met |
| Differential loop phase margin, five control voltages | >= 45 deg | 85.9 deg | ff_cold | met |
| Common-mode loop phase margin, five control voltages | >= 45 deg | 54.8 deg | ss_cold | met |
| Bias start-up, supply at 90% to tail current within 2% | <= 1000 ns | 158 ns | ff_v108_t85_wcs | met |
| Maximum gain, 20 mismatch samples at tt | >= 12 dB | 19.6 dB | sample 2 | met |
| Gain control range, 20 mismatch samples at tt | >= 12 dB | 14.3 dB | sample 17 | met |
| Model against transistors, gain at five control voltages | <= 0.5 dB | 0.23 dB | ff_cold | met |
| Output 1 dB compression (stretch, model) | >= -4 dBm | -9.8 dBm | ss_cold | missed |
| Gain linearity in dB over the control range (stretch, model) | <= 1.5 dB | 3.80 dB | ff_v108_tm40_wcs | missed |
| OTA core area (stretch) | reported | 39,856 um2 | | measured |

The project's own rows in signoff/vga.toml from the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Real part of k = Gm Zf at 2 GHz, minimum gain, OTA outputs AC-shorted | >= 1.2 | 1.35 | ss_v108_tm40_bcs | met |
| Phase lag of the OTA's short-circuit Gm at 2 GHz, both ends | within 30 deg | 22.9 deg | ss_cold | met |
| Smallest V_DS - V_dsat of the OTA devices, VCTRL 0.3 and 0.9 V | >= 0.05 V | -0.010 V (0.052 V at the four specification corners) | ff_v108_t85_wcs | missed, pending |
| OTA output common mode at 1.08 V | 0.60 to 0.72 V | 0.662 to 0.678 V | | met |
| Gain step, lowest 2 GHz output against the lower end's, both ways | >= -1 dB | -0.091 dB | ff_v108_tm40_wcs | met |
| Gain step, settling within 0.5 dB, up | <= 100 ns | 62 ns | ss_hot | met |
| Gain step, settling within 0.5 dB, down | <= 100 ns | 112.7 ns | ff_v108_tm40_wcs | missed, pending |
| Gain step, OTA output common mode at 1.08 V, lowest | >= 0.60 V | 0.577 V | ss_v108_tm40_bcs | missed, pending |
| Gain step, OTA output common mode at 1.08 V, highest | <= 0.72 V | 0.7256 V | ff_v108_t85_wcs | missed, pending |
| Gain step, output common-mode excursion, up | <= 0.06 V | 0.089 V | ff_v132_t85_bcs | missed, pending |
| Gain step, output common-mode excursion, down | <= 0.06 V | 0.084 V | ss_v108_tm40_bcs | missed, pending |
| Combiner common-mode gain against differential gain at 2 GHz | <= -20 dB | -23.1 dB | ff_cold | met |
| Gain control range, 20 mismatch samples at ss_cold | >= 12.5 dB | 12.9 dB | sample 10 | met |
| Maximum gain, 20 mismatch samples at ss_cold | >= 12 dB | 16.8 dB | sample 2 | met |
| Gain control range, 100 mismatch samples at ff_v132_t85_bcs | >= 12 dB | 13.7 dB | sample 30 | met |
| Zf times the OTA output node capacitance at 2 GHz, full scale | <= 170 ps | 160 ps | ff_v108_t85_wcs | met |
| Envelope, noise-figure and start-up method rows | see signoff/vga.toml | | | met |

Zf times the output node's capacitance at 2 GHz and full scale (benches/tau.sp, rows tau_outp and tau_outn) reads 134 and 125 ps at tt, 154 and 139 ps at ss_hot, 144 and 131 ps at ss_cold and 114 and 111 ps at ff_cold (OUTP and OUTN), and 160 and 149 ps at ff_v108_t85_wcs, the largest of the added corners (same CI run, extracted core). The bench takes the node with the OTA inputs at AC ground and the Zf branch removed, so its capacitance (178 to 207 fF at ss_cold) leaves out the Miller share that the earlier estimate of about 330 fF included. The same bench reads the combiner's input capacitance at 53 fF on OTAP and 35 fF on OTAN at ss_cold, against a budget of 30 fF and 5% that is not met (doc/design_notes.md).

The headroom row misses at 85 C because the span that the input pair and cascode leave for the X nodes at 1.08 V is only a few millivolts wide and the L = 2 um floor diodes sit about 0.01 V above V_dsat there. The gain-step common-mode rows miss because the steered tail's and the complement's mirrors have ratio errors that change with the corner. The settling after the down step misses at the wcs twins of the ff corners at -40 and 27 C, which the function testbench found at wcs twins that the sweep had left out. doc/design_notes.md gives the analysis and three attempts for each (Headroom over the whole operating range, Gain-step common mode over the whole operating range), and doc/attempts/ holds the records that signoff/vga.toml names as out of reach. The sweep itself (`make corners`, doc/corners.md) is that of commit ae2ac2f, the first version of the headroom change. Its worst corners are the ones CI keeps, together with ff_v108_tm40_wcs for the settling; the figures of the present design at those corners are the CI run's above. In that CI run ngspice needed its transient fallback for the operating point in 9 runs at ss, -40 C (signoff/pending, op_fallback_ss_cold).

## OTA core layout

![OTA core layout, 133 x 294 um](doc/ota_core_layout.png)

layout/ota_core.tcl draws the core in Magic from the PDK's own device generators; `make layout` runs it in batch and writes build/layout/ota_core.gds. Each device is split into units of whole fingers, every unit sits in its own guard ring, and the units of a row share their ring edges, so every N+ area lies within a few um of a substrate tie. The input pair takes two rows of four five-finger units, M1 (A) and M2 (B) as ABBA over BAAB, and the cascodes M3 and M4 the same pattern in four-finger units. Each of these rows ends in a dummy unit on both sides, with the X-node sinks M7 and M8 outside the dummies. The floor and steered tails fill four rows centred under the pair, the PMOS loads M5 and M6 sit directly above the cascodes, mirrored about the same axis, and the CM amplifier's pair M35 and M36 is an ABBA row with dummies. Units right of the axis are wired as mirror images of those on the left.

Metal3 straps join the fingers of a unit near its top, Metal4 drops rise from the straps to Metal5 tracks in a channel above the row, and Metal4 spines join the tracks of a net from row to row. The X nodes, inputs, cascode gates and outputs have mirrored spines of their own beside the differential rows, 2 um or more apart, and the supplies, tail and bias nets run at the outer edges. Their tracks are as long on both sides and keep 1 um of space on each side, and a narrow supply shield stands between an input, X node or output and the gate that it would couple back to. Finger Metal2 is drawn only where the straps land. Wires carry at most 0.65 mA per um of width: the cascode current (0.78 mA) runs through the X-node and output tracks and spines, 1.2 um wide, the tail's 1.5 mA through 1.5 um spines, the supplies through 2 um spines, and a drop over four fingers of a load (0.26 mA) is 0.4 um wide. Magic leaves EXTBlock and the rhigh implant out of its GDS, and layout/finish_gds.py adds them over the resistors.

signoff/ota_core.toml judges the drawn core on its own (from the same CI run):

| Check | Figure |
|---|---|
| DRC, the PDK's KLayout deck | no violation |
| LVS, Magic extraction against the schematic | 50 devices and 17 ports match |
| Wiring capacitance extracted | 3221 fF in all |
| Area, bounding box | 39,856 um2 (134.3 x 296.8 um) |
| Real part of k at 2 GHz, core with its network and bias, VCTRL 0.3 V (tt, worst) | 1.46, 1.36 at ss_hot (limit 1.2) |
| Phase lag of the core's Gm at 2 GHz, both ends (tt, worst) | 24.8 deg, 27.7 deg at ss_hot (limit 30 deg) |
| Largest distance from N+ outside an NWell to a substrate tie, tools/layout_rules.py | 5.44 um (limit 20 um) |
| Places beside wide Metal1 to TopMetal2 lines under the PDK's wide-line space | 0; smallest space 0.40 um on Metal2 to Metal5 (limit 0.24 um), 1.2 um where width and run pass 10 um (limit 0.6 um) |
| Planted fault: one input-pair unit strapped to the wrong drain | caught by LVS |

The VGA configuration simulates Magic's netlist of the core, as matched by `signoff extract`, with its fingers merged by tools/merge_fingers.tcl into one device a drawn unit, which is how the kit's model describes a multi-finger device (doc/design_notes.md, Extracted netlist). At the X nodes the wiring adds about 95 fF, and the drain-strip fringe to the input gates adds Gm lag at the floor; the cross-coupled 12 fF capacitors in the feedback network take part of it out. doc/design_review.rst lists the layout's findings.

## Model

model/vga.va is a Verilog-A model of the VGA for chip-level simulation, compiled by OpenVAF. It follows the circuit's equations. The bias law gives k = Gm Zf of the OTA at the control voltage, interpolated in a table of 13 points from 0.3 to 0.9 V. The lag of k at 2 GHz is one pole, and the stage gain is 1 - k. The balun and combiner around the stage give a gain in dB that is linear in |k| between its values at the two control ends. The input and output ports are a conductance and a capacitance each, an input noise voltage sets the noise figure, and a tanh limit at the output source sets the 1 dB compression point. The header of the file lists every parameter with its unit and the run it comes from.

The model testbench (benches/model.tcl, the model bench in signoff/vga.toml) fits the model at every sign-off corner from transistor runs at that corner, with the extracted OTA core: k and its lag over 13 control voltages (bias, balun and OTA with its network, OTA outputs AC-shorted), the 2 GHz gain, port admittances and pin currents of the whole VGA, its noise, and a 2 GHz power sweep from -40 to -15 dBm at maximum gain. It writes the parameters to vga_params.spice in the run folder, compiles the model, runs it in the same testbench and prints the largest difference from the transistors' 2 GHz gain at 0.3, 0.45, 0.6, 0.75 and 0.9 V (gain_error_db), the model's output 1 dB point (op1db_dbm, by tools/p1db.tcl) and the deviation of its gain from a straight line in dB (lin_dev_db, by tools/ctrl_gain.tcl over 25 points). The gain at the two control ends is fitted, so the error there is zero and the three voltages between them test the law. The model keeps the 2 GHz gain, ports, noise and compression, and not the phase or the response over frequency.

## Drop-in

cells/vga.sym is the xschem symbol of the VGA top, with the pins RFIN, RFOUT, VCTRL, IBIAS, VDD and VSS in the order of both the transistor subcircuit and the model. Its `model` attribute names what the instance calls:

- For the transistor-level IP, keep the name x1 and model=vga, and include build/ota_core_extracted.spice (or build/ota_core.spice for the schematic core), build/ota_net.spice, build/balun.spice, build/combiner.spice, build/bias.spice, cells/ota.spice and cells/vga.spice, together with the PDK's corner libraries.
- For the model, name the instance N1 (ngspice's prefix for a compiled Verilog-A device) and set model=vga_fitted. `make model CORNER=ss_hot` fits it at that corner and leaves build/model/vga.osdi and build/model/vga_ss_hot.spice. Load the first with `pre_osdi build/model/vga.osdi` in the deck's control section (or `osdi` in .spiceinit) and include the second, which holds the `.model vga_fitted vga` card.

Drive RFIN from 50 ohm and load RFOUT with 50 ohm, feed 50 uA into IBIAS and drive VCTRL from a source of 10 kohm or less, as the testbenches do.

## Tools

The project needs `signoff`, the sign-off command installed with the machine image, together with ngspice 45, xschem 3.4.7, Magic 8.3, OpenVAF, Tcl 8.6 with tcllib, gnuplot (Debian's gnuplot-nox, for the datasheet plots), GNU make, a Python with the KLayout module (`$PYTHON_EXE`, by default /opt/eda/bin/python) and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, so the design is not signed off yet.

## Use

`make sim` builds everything that `make all` builds (netlists, the core's layout and its merged extraction) and runs the gain steps of the function testbench (VCTRL 0.3 to 0.9 V and back) and the S-parameter testbench at both control ends, at the typical corner. It takes about 4 minutes. Besides the testbenches' own lines, signoff sim prints a verdict for each row at tt, and it judges the rows that CI holds at 1.08 V only (step_cm_high, ota_output_cm) there as well, so a miss of those at tt is printed and make reports the ignored error. The target ends with the 2 GHz gain at both ends from each testbench. The transient gain is lower than the AC gain because the -30 dBm tone already compresses the OTA input pair a little, most at the floor, where the loop gain is lowest and the gain follows k - 1.

`make layout` draws the OTA core and `make layout-png` redraws doc/ota_core_layout.png from it. `make unit` runs the tests of the measurement code alone. `make test` builds everything from source (schematics, netlists, the layout and its merged extraction), runs the unit tests of the measurement code, then runs `signoff run` on every configuration in signoff/. CI runs `.ci/run`, which installs what the flow uses and calls `make test`.

`make crossings` runs the short testbenches at the crossings of the specification's ranges (slow and cold, fast and hot at 1.08 V, passives against transistors) through crossings/vga.toml and writes doc/crossings.md. `make compression` prints output power against input power at 2 GHz and maximum gain at the typical corner. Neither runs in CI.

`tclsh tools/p1db.tcl TABLE` reads such a power sweep (header `# pin_dbm pout_dbm`, rows in any order) and prints gain_db, ip1db_dbm and op1db_dbm. The small-signal gain is taken at the lowest input power, so you should start the sweep well below compression. The input 1 dB point is interpolated linearly in gain against input power at the first 1 dB fall, and the output point is ip1db_dbm + gain_db - 1. The tests read a hard limiter in 2 dB steps and a cubic in 1 dB steps within 0.04 dB of their exact points.

`make corners` runs the power testbench at all 45 corners of process, supply and temperature with typical, bcs and wcs passives, and the function testbench at the 45 typical corners and at the passive twins of the five with the least margin, then writes doc/corners.md. It takes about 70 minutes with four runs at a time (CORNERS_JOBS sets the number) and is not part of CI. The corners that CI keeps from it, and ff_v108_tm40_wcs from the function testbench at further wcs twins, are defined in signoff/vga.toml, and the sweep runs them under the same names.

`make representation` runs the S-parameter testbench at ss_cold (CORNER_REP sets another) with the core merged into one device a drawn unit, as sign-off simulates it, and finger by finger as Magic extracts it, and prints both. `make unitcap` draws one cascode unit alone, extracts it and prints its gate and drain capacitance at 2 GHz in five netlist forms. doc/design_notes.md explains the choice between them.

## Files

| Path | Contents |
|---|---|
| cells/*.sch | leaf cells. ota_core, ota_net and combiner are drawn in xschem (typed as .sch text); balun and bias are written by Tcl scripts beside them (cells/*_sch.tcl over cells/schematic.tcl), and sign-off checks that those two equal the scripts' output |
| cells/ota.spice, cells/vga.spice | hand-written levels above the leaf cells, with inter-block wire loads and the probe breaks used by the loop and ota_k testbenches |
| benches/ | ngspice testbenches, one for each figure group, and benches/envelope.inc, the 2 GHz envelope measurement shared by the function testbench and its known-answer deck step_check |
| layout/ota_core.tcl | the OTA core's layout script for Magic |
| layout/finish_gds.py, layout/render_png.py | the resistor layers that Magic leaves out, and the layout picture |
| tools/layout_rules.py | the project's measure of LU.b and of the space beside wide metal on a GDS |
| tools/merge_fingers.tcl | merges the extracted core's fingers into one device a drawn unit |
| tools/fingers_vs_units.tcl | `make representation`: the sparam testbench with both forms of the extracted core |
| tools/table.tcl | the table reader shared by tools/ctrl_gain.tcl, tools/p1db.tcl and tools/datasheet.tcl |
| tools/datasheet.tcl | writes doc/datasheet.md and doc/plots/ from a sign-off run's report.json and bench tables |
| tests/harness.tcl | the harness of `make unit`, which runs every test suite and prints one closing line |
| tools/corners.tcl | `make corners`: the sweep over the whole operating range behind doc/corners.md |
| layout/units.tcl, layout/unit_cascode.tcl, benches/unit/ | the device-unit procedures of the core's layout, and one cascode unit drawn alone for `make unitcap` |
| tools/ota_replicas.tcl | writes replicas of the OTA devices for the headroom testbench |
| tools/ctrl_gain.tcl | the control-to-gain measurement: range, smallest step, phase span, slope and deviation from a straight line in dB |
| model/vga.va, benches/model.tcl, benches/model/, tools/model_fit.tcl | the Verilog-A model, its testbench with the transistor and model decks, and the parameter fit |
| cells/vga.sym | xschem symbol of the VGA top |
| tools/p1db.tcl | the output 1 dB compression measurement: small-signal gain and the input and output 1 dB points of a power sweep |
| tools/crossings.tcl | the crossings run behind `make crossings` |
| tests/ | tests of the measurement code, with inputs in tests/cases/, and the planted layout fault in tests/faults/ |
| signoff/ | the sign-off configurations (vga.toml for every row, ota_core.toml for the drawn core), the locked limits and the pending list |
| doc/attempts/ | the records of the three attempts behind each row that signoff/vga.toml marks out of reach |
| crossings/ | the configuration of the crossings and of the compression run, outside CI |
| doc/ | design notes, the design review, the crossings and the layout picture |

Every MOS device is simulated with junction areas and perimeters: the PDK's sg13_lv model computes them from w and ng when the instance leaves them out, and the extracted core gives its own. Long nets outside the drawn core carry estimated wire loads with the PDK's cparasitic element, which follows the capacitance corner; the core's wiring is extracted.
