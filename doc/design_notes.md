# Design notes

Each entry is a design failure met while building the amplifier, with its cause and the fix taken. Figures come from the schematic, from the `signoff sim`, `make crossings` or `make compression` run named in the entry; entries met on block testbenches that are not kept in the project give no figure.

## Balun

| Failure | Cause | Fix |
|---|---|---|
| The CG bias pin ICG sat above what the bias cell can source at tt and ss_cold | The CG replica stacks V_GS and I·R_s, and 250 ohm at 1.76 mA was too much | Wider CG fingers at a lower density, a replica ratio of 24 and R_s = 222 ohm |
| Changing the CG finger count did not change its current | The ratio of the replica's source resistor units sets the current, not the fingers | Finger count kept equal to the number of parallel times series resistor units |
| OUTP larger than OUTN | CG gain includes gmb and gds, and the CS gate coupling divider loses signal | More CS fingers and a larger CS gate coupling capacitor |
| Input resistance fell well under 50 ohm at ss_cold and ff_cold | CG transconductance too high at the fast and cold corners | CG current reduced and R_s set again |
| Whole-amplifier NF 8.54 dB at tt and 9.86 dB at ss_hot (`signoff sim signoff/vga.toml noise`) | The OTA's input-referred noise, divided by the balun gain squared, was about two thirds of F - 1, and R_b = 190 ohm gave too little gain in front of it | CG load raised to 320 ohm and the CS device to 2.5 mA, which moved NF to 6.76 dB at tt and 7.98 dB at ss_hot. This sets R_b/Zf at 0.43 against the plan's 0.25, and the range still held |
| A wider uncascoded CS device took S11 to -8.9 dB | Its Miller capacitance loads the input node | A CS cascode (M5) with a replica (M6), which also holds the CS mirror at the CS drain voltage |

## OTA

| Failure | Cause | Fix |
|---|---|---|
| VINCM, VCAS and VOCM came out at the same voltage | The three replica branches were copies of each other | Each generator sized for its own level |
| Input pair in triode (V_DS 0.06 V), Gm halved | The X nodes sat below the tail node plus V_dsat | XR raised to 0.43 V and VCAS to 0.98 V |
| The cross-coupling capacitors passed only 0.3 of the X swing to the opposite cascode gate | The cascode gate's Miller load against 0.5 pF | 1.35 pF, for 0.74 coupling |
| Common-mode loop phase margin 32 deg at VCTRL 0.3 V, tt (`signoff sim signoff/vga.toml loop`) | A second pole at the output common-mode node, near 15 to 20 MHz at minimum gain | Series zero in the CM amplifier's compensation (a triode PMOS under the MOS capacitor) and half the CM amplifier current, for 70 to 81 deg at tt |
| The floor sat on the null at 2 GHz: Gm 1.74 mS lagging 53 deg at VCTRL 0.3 V, k(2 GHz) real part 0.78, phase span 107 deg (review run at tt) | The cascode current fell with the tail, so the X-node pole fell to near 2 GHz at the floor | Sinks at the X nodes carry the full-scale current less the input device's, fed from the steering pair's complement. Gm lags 23 deg at the floor at tt and k's real part is 1.6 (`signoff sim signoff/vga.toml ota_k`) |
| A gain step collapsed the OTA: output common mode 0.14 V for about 100 ns (review run at tt) | The tail moved in 40 ns and the CM amplifier needed 130 ns to move the loads | The constant cascode current holds the load current, so the CM loop only corrects a residue (largest excursion 0.041 V over the four corners, `signoff sim signoff/vga.toml function`) |
| The NMOS stack did not fit 1.08 V: input pair 0.017 V above V_dsat, VCAS source -0.077 V, CM input -0.126 V at ss_hot | A fixed input common mode made the tail node move by the input device's V_GS change (0.09 V) over the control range, a PMOS source fed VCAS, and the NMOS-input CM amplifier needed LOAD above 0.4 V | The input common mode follows a replica of one input finger, VCAS has a resistor pull-up, and the CM amplifier has a PMOS pair on a halved sense. Smallest margin 0.055 V at every corner (`signoff sim signoff/vga.toml power`) |
| k at the floor 16% lower at ss_cold than at tt | The tail mirror's input diode ran at V_GS 0.29 V at -40 C while the tail's drain sat at 0.2 V, so the 20:1 mirror gave 17:1 | The floor tail is a separate L = 2 um mirror fed from ITF, and the tail node is held at the floor diode's voltage by the common-mode replica, so both ends of the mirror see the same V_DS. Spread now 1.39 to 1.64 (real part of k) over the four corners |
| A starved mirror input at the floor failed the headroom row | The steered tail's diode carries nothing at VCTRL 0.3 V | A source-follower beta helper drives the steered tail's gate, and a pedestal of about 0.6 uA keeps each steered branch on |
| The outputs sat 68 mV apart at ss_cold, VCTRL 0.9 V, and about 36 mV per side (one sigma) over 20 mismatch samples | The loop is open at DC through C_f, so the OTA's whole DC gain acted on its offset | 49 kohm from each output to the opposite input closes a DC loop |
| Gain-step settling of 124 ns and a common-mode excursion of 0.22 V with the first split tail (function testbench at tt) | The summing and complement mirrors (L = 2 um, about 6 pF of gate) were slow to turn on from near zero current, and the CM amplifier slewed its 9 pF compensation with 25 uA | Mirrors at L = 0.26 um, pedestal currents, a 62 uA CM amplifier with 2.3 pF, and 30 fF on the control divider node. Settling 82 ns or less and excursion 0.041 V or less at the four corners |
| Flatness 3.48 dB at ss_cold once the balanced combiner was in | The combiner's mirror path added 50 to 60 fF on OTAP, on top of 80 um cascodes, 60 um loads and a 560 um balun cascode | Cascodes 64 um, loads 48 um, balun cascode 400 um: flatness 2.72 dB at ss_cold and NF 7.46 dB at ss_hot |
| Two bias devices shorted to each other's nodes in the generated schematic | The label-only writer placed a new device's labels on the coordinates of an existing one, and xschem joined the nets | Found by a netlist check, device moved; the OTA schematics are now drawn with wires |
| Gain range down to 12.24 dB in 20 mismatch samples at tt | The floor constant-gm cell's single 4 um finger and its 1:4 replica set the floor current through their V_th difference | The floor cell runs at four fingers (16 um), range 13.5 dB or more over the samples (`signoff sim signoff/vga.toml ctrl --corner tt`) |
| Input pair 0.022 V above V_dsat at ss, 85 C, 1.08 V with bcs passives (crossing ss_bcs_hot, `signoff sim crossings/vga.toml power`) | X - S was set by the PB current, which does not follow the resistors, through the rppd resistor R3, less about 0.25 V of V_GS offsets. The bcs resistance took about 0.03 V off it | Most of R3's current comes from the floor current ITF, which rises as the resistors fall: M41 copies it, M42 and M43 mirror it 1:5 into XT (31 uA at tt), and M33 keeps a fixed 4 uA. M26 is 220 um wide for the larger current into SR. Smallest margin 0.052 V at ss_bcs_hot and at ss_hot, 0.053 V at ss_cold, 0.060 V at tt (`signoff sim crossings/vga.toml power` and `signoff sim signoff/vga.toml power`, extracted core) |

## Bias

| Failure | Cause | Fix |
|---|---|---|
| k(0.3 V) far above its target in the first cut | The floor-current copy at L = 0.5 um in weak inversion carried too much current from its drain-voltage dependence | NMOS mirrors at L = 2 um in stronger inversion |
| ICM about 10% above 50 uA | The same effect in the IBIAS mirror at L = 1 um | L = 2 um |
| k spread widely over the corners | The drain voltage of the L = 0.13 um replica followed VDD, which changes its current as much as n·U_T·ln K does | L = 0.5 um cascodes hold both replica devices at the same V_DS |
| monotonic failed at ss_cold (-0.022 dB smallest step) | The steering pair was fully steered over the bottom fifth of the range, so the gain was flat there and numerical ripple made a negative step | Degenerated pair at L = 0.5 um and a divider of 10/11, which spreads the transition over the middle of the range |
| The tail cascode of the steering pair went into triode once the pair was degenerated | Its gate shared VMID with the pair | Cascodes removed and the pair moved to L = 0.5 um |
| Gain range 12.43 dB and maximum gain 16.54 dB in mismatch sample 10 at tt, against 17.16 and 19.83 dB without mismatch (CI run on commit dd2d1de, extracted core) | The full-scale constant-gm cell had one 4 um finger against its 1:4 replica, and their V_th difference left the full-scale tail 40% low in that sample. Earlier CI runs had drawn a kinder sample from the same seeds, before the OTA core gained three devices | The full-scale cell runs at four fingers (16 um) with a quarter of the resistance (2 um wide, 3.46 um), like the floor cell, and MH5 copies a quarter of it. Range 15.34 dB or more and maximum gain 17.86 dB or more over the samples (`signoff sim signoff/vga.toml ctrl` and `sparam --corner tt --samples 20`) |
| Gain range 10.66 dB in mismatch sample 97 of 100 at ff_v132_t85_bcs, and 8 of 800 samples under 12 dB, all at fast process and 85 C (`signoff sim` ctrl with `--samples 100` at eight corners, extracted core) | VREF and VMID were the floor cell's 4.2 uA copies into an L = 0.5 um diode in weak inversion over 128 um of rppd. VMID sat at 0.52 to 0.55 V at ff, 85 C, where the steering pair needs the most margin, and its 0.28 V of I·R carried the floor cell's whole current mismatch (28 mV sigma). In sample 97 VMID fell by 74 mV, the off side carried 11% of the difference current at VCTRL 0.3 V, and the tail there was 1.94 times its floor | MR1 and MR2 at 1 by 4.5 um in strong inversion over 20 um of rppd, on the same current. VMID now rises with temperature, to 0.58 to 0.70 V at 85 C over the whole range, stays at or below its former level at -40 C, and moves by 20 mV sigma. In sample 97 the off side carries 2.0%. The range reads 13.73 dB or more over 100 samples at ff_v132_t85_bcs, 14.03 dB at ff_v108_t85_bcs and 12.80 dB at ss_cold (12.82 dB before). Two other fixes were run on 178 ctrl runs (the whole range and the worst samples): 160 um of rppd alone, which also lifted VMID by 57 mV at ss, -40 C (operating points), where the ss_cold samples whose VMID sits high already show first steps of 0.003 dB, and references fed from the IBIAS mirror, which held the range but took the smallest nominal step to 0.006 dB at ss, 1.32 V, -40 C and would tie the gain law to the user's IBIAS |

## Combiner

| Failure | Cause | Fix |
|---|---|---|
| Follower gain well under its expected 0.8 at 2 GHz | RF on the follower output and on the output node reached the high-impedance mirror diodes through the Cgd of the wide sink and top-up devices | RC filters on the mirror gates (R4 with C9, R5 with C10) |
| S22 of -9.4 dB at 1 GHz | The CD device's 1/gm of 28 ohm in series with the 10 pF output DC block, -j16 ohm at 1 GHz | CD current cut to 1.6 mA (about 45 ohm), the PMOS top-up carries the rest, DC block raised to 16.8 pF |
| The combiner passed the OTA's output common mode at 2 GHz, so the OTA load on the OTAN side gave 20% of the output noise at ss_hot and its twin under 2% | The CD path from OTAP and the follower plus CS path from OTAN had unequal gains | Balanced paths (`comb_cm` testbench, common mode to differential -28 dB or better over 1 to 2.5 GHz) |
| A CD path balanced against the CS path lost about 6 dB of gain | The CD device's gm also sets the output conductance | A 3:1 PMOS mirror from OTAP carries the rest of the non-inverting current beside the CD device |
| A pure mirror path lagged 36 deg against 19 deg for the OTAN path | The wide PMOS's overlap capacitance and the Miller effect at the mirror node | The mirror carries about half the OTAP current and the CD device the rest, so the blended phase matches |
| CS current 5.3 mA at ss_hot in the old bias chain | Replica mirrors at different V_DS | One reference diode biases the CS device and the mirror as multiples of itself |

## OTA core layout

| Failure | Cause | Fix |
|---|---|---|
| 1098 Metal2 spacing errors (M2.b) inside the generated devices | From L = 0.5 um the generator's Metal2 on the fingers ends 0.15 um below its own gate bar | The finger via coverage is shortened by 0.24 um for those lengths |
| Contact-bar errors (CntB.a1, CntB.b) where two units shared a ring edge | Rings of different heights place their contacts on different grids, and the overlapping cuts merge into bars | Units of unequal ring height stand 0.9 um apart, joined by Metal1 along the bottom ring |
| LVS found no resistor | Magic writes rppd and rhigh without EXTBlock and rhigh without nSD, and its resistor body is the POLYRES marker, not GatPoly | layout/finish_gds.py adds both layers over the poly and the marker, 0.18 um beyond them |
| Metal2 minimum area (M2.d) at the 0.5 um rhigh's terminals and at single 0.13 um fingers' gate bars | The generated pads are 0.13 um2 | Metal2 patches widen them |
| Gm at the floor lagged 30.1 deg at tt and 33.2 deg at ss_cold with the first drawn core (`signoff sim signoff/vga.toml ota_k`, extracted) | Channel tracks and spines put XP beside INP (9.4 fF) and beside its own cascode gate (11.3 fF), and the input pair's C_gd with its drain-strip fringe fed the X node at the floor current | Shields between an input, X node or output and the gate it feeds back to, spines 2 um or more apart, finger Metal2 only where the straps land, and 27 fF cross-coupled capacitors (C12, C13) from each input to the opposite X node |
| The headroom row read 0.031 V at ss_cold once the single-finger replicas (M9, M23, M29, M32) were drawn as two half fingers (`signoff sim signoff/vga.toml power`) | The replicas copy one finger of the input pair, cascode or mirror, and a narrower finger has another threshold | They are drawn as single fingers of the schematic's width, 0.051 V again |
| The function testbench ran over 8 minutes at tt against 2 minutes for the schematic | Magic extracts the core finger by finger, about 700 devices | tools/merge_fingers.tcl merges the fingers into one device a drawn unit (78 devices from 702 fingers as the merge prints it), which the VGA configuration simulates |
| The gain step's highest output common mode read 0.7209 V at ss_hot against 0.72 V with the drawn core (CI run) | The extracted core and the neutralization capacitors raised the step's common-mode overshoot by about 7 mV | The VOCM divider's lower leg R5 from 22.4 to 22.0 um (VOCM 0.312 VDD), 8 mV lower output common mode: 0.713 V at ss_hot (`signoff sim signoff/vga.toml function`, extracted) |
| The headroom testbench could not read the core's devices | The extracted devices carry new names | Replicas of the OTA devices at the core's node voltages (tools/ota_replicas.tcl) give V_DS and V_dsat |

## Model

| Failure | Cause | Fix |
|---|---|---|
| A pass gain held constant around the stage would have missed the transistors by up to 1.2 dB at tt | The gain left after 1 - k is taken out rises from 3.70 dB at VCTRL 0.3 V to 4.86 dB at 0.9 V (model testbench's law and gain tables at tt, extracted core), because the stage's loading and the short-circuit k differ more as k grows | The pass gain is linear in \|k\| in dB between its values at the two ends; it stays within 0.06 dB of the table at 0.5 and 0.6 V, and the model's largest error is 0.07 to 0.20 dB over the corners |
| The model's k table sat 2 mV off the transistors' at each end | The model took VCTRL as a resistance to ground, while the pin sees 1.86 Mohm to the bias reference at 0.566 V, which moves the pin 1.4 to 1.8 mV through the testbench's 10 kohm | The control pin is a resistance to a reference, both fitted from the control current at 0.3 and 0.9 V; the error at tt fell from 0.10 to 0.07 dB |
| The port admittance table came out empty | An ngspice vector belongs to the plot of its analysis, so the input admittance was gone after the run driven from the output | The input figures are kept in control variables before the second run |

## Testbenches

| Failure | Cause | Fix |
|---|---|---|
| The sparam bench printed no figures | A measure belongs to the plot of its analysis, and the second AC run for S22 made the first plot's results unreachable | Figures of the first run printed before the second |
| The startup bench lost its operating-point reference | The same plot scoping after the transient | The reference read as op1.itail_op |
| A per-device noise split put most of the OTA's noise on its bias generators | Adding a device's total and its partial noise vectors counted some terms twice, and the devices were looked up in a netlist of another revision | Only each device's total vector is summed; the loads and the input pair are the real terms |
| The headroom row passed a device in triode: its smallest margin read 0.014 V at ss_hot while M24 had -0.126 V | ngspice's compose reads a negative value as a subtraction from the value before it, so the list it built held wrong numbers | The minimum taken one device at a time with if, and the row's run repeated (-0.126 V at ss_hot) |
| At ss_cold, 12 of the ctrl bench's 25 operating points failed gmin and source stepping and converged only through ngspice's transient fallback, and the startup bench's fallback found the zero-current state | Not isolated to one device. It came and went with the CM amplifier's sizing (NMOS pair, then a 32 um PMOS pair) | With the present design no run of ctrl, sparam, noise, power, loop, ota_k, comb_cm, startup or function at the four corners logs a transient fallback (checked by searching the run logs) |
| After the level shift of the input common-mode replica moved to about 0.05 A/m (commit 49efe87), ngspice's gmin and source stepping failed and its transient fallback found the operating point in 9 runs of the CI run on that commit: ctrl in six mismatch samples at ss_cold, sparam in one, and power (VCTRL 0.3 V) and tau at ss_v108_tm40_bcs. The nominal tt, ss_hot, ss_cold and ff_cold runs log none | The PMOS level shifters M28 and M30 now work in weak inversion at ss, -40 C. The first version, with M29 at 3 uA, gave 14 such runs, and M29 at 6 uA with a wider M28 gave 9 | Open and listed in signoff/pending (op_fallback_ss_cold). The figures of those runs agree with the neighbouring samples, but the fallback is not a proof of a unique operating point |
| The startup bench read 59% at the floor once the tail was split | It measured ITAIL alone, which is near zero at the floor | It weighs ITF and ITAIL by their OTA mirror ratios |
| The function bench's figures at the floor were 0.7 dB under the AC gain | At the floor the loop gain is low, so the OTA's gate swing at -30 dBm is largest and the input pair compresses; near the null the gain follows k - 1 | Not a fault. A transient at VCTRL 0.3 V gives 5.40, 5.35, 5.20 and 4.73 dB at -45, -40, -35 and -30 dBm in, against 5.43 dB AC |

## Earlier attempts on the phase span and headroom

The phase span of 105 to 117 deg and the headroom misses of the first landing were worked on with narrower loads, ideal output capacitance and narrower cascodes before their cause was found (the cascode current falling with the tail). None of those was kept. The constant-current cascode and the tracking input common mode close both rows (phase span 57.7 deg worst, smallest OTA margin 0.055 V, `signoff sim signoff/vga.toml ctrl` and `power`, schematic).

## Extracted netlist: one device a drawn unit

Magic writes every finger of the core as a device of its own (ng=1, pre_layout=0). The kit's sg13_lv model describes a drawn multi-finger device as one instance with ng fingers, and its outer fringe (cfrw = 2e-16 F / ng for the NMOS, rfmode 0) belongs to the two outer edges of the finger array: PSP gives each finger CFR = CFRW x W/NF on each side, so one device of ng fingers carries one finger's width of outer fringe once a side, while ng separate fingers carry it ng times. `make unitcap` draws one five-finger cascode unit (4 um fingers, L = 0.13 um) with the core's own procedure (layout/units.tcl), extracts it and reads its capacitances at 2 GHz (tt, V_GS 0.55 V, V_DS 0.35 V):

| Form | Cgg | Cgd | Cdd |
|---|---|---|---|
| Schematic, ng=5, pre_layout=1 | 25.41 fF | 11.83 fF | 13.86 fF |
| ng=5, pre_layout=0 | 17.83 fF | 8.36 fF | 11.26 fF |
| Extraction as written, five ng=1 devices with wiring | 29.56 fF | 12.33 fF | 22.02 fF |
| Extraction merged to ng=5 with wiring | 23.17 fF | 9.05 fF | 18.78 fF |
| Five ng=1 devices, no wiring | 24.22 fF | 11.64 fF | 14.49 fF |
| ng=5 merged, no wiring | 17.83 fF | 8.36 fF | 11.26 fF |

Every difference follows from the model's parameters. The fingers against the merged unit differ by exactly the cfrw term (6.38 fF of Cgg, 3.19 fF of each of Cgd and Cdd; the remaining 0.09 and 0.05 fF is gm times the gate resistance). pre_layout=1 lengthens lov from 20.42 to 29.42 nm (5.18 fF of Cgg) and dlq moves the CV length from 37.4 to 57.4 nm (2.39 fF of Cgg). The junction terms are the same in every form, because Magic's summed areas (4.4 um2 and 26.2 um a net) equal the kit's own odd-ng values. The wiring adds 5.3 fF of Cgg and 7.5 fF of Cdd.

The netlist that sign-off simulates therefore holds one device per drawn unit: tools/merge_fingers.tcl counts the units of a set of fingers from their outer terminals (Magic gives an outer terminal the whole z1 diffusion and a shared one half of z2), writes one device of ng fingers per unit and keeps pre_layout=0 and every other instance parameter. The earlier merge joined all units of a device into one and dropped pre_layout=0. At ss_cold, VCTRL 0.9 V, before the bandwidth work below, flatness read 4.44 dB with the earlier merge (CI run on commit f1ef786) and 3.50 dB with one device a unit (`signoff sim signoff/vga.toml sparam --corner ss_cold`, extracted core). `make representation` prints both forms of the present design side by side: 2.50 dB with one device a unit against 3.02 dB finger by finger at ss_cold (18.84 against 17.87 dB of gain).

## Bandwidth at maximum gain

The stage's pole at full scale is (1 + gm R_b)/(C_out (Zf + R_b)), so it rises with less output capacitance, a shorter Zf or more transconductance. The benches/tau.sp testbench prints C_out and tau = Zf C_out at each OTA output at 2 GHz, with the inputs held at AC ground and the Zf branch taken out.

| Attempt | Change | Flatness at ss_cold | Result |
|---|---|---|---|
| 1 | Wire loads at the OTA outputs from 30 to 10 fF and at the core inputs from 10 to 5 fF with the network and combiner abutting the core; combiner M1, M4 and M11 at 0.7 of their width | 2.84 dB | Not kept: the narrower mirror input M11 unbalanced the combiner's paths and comb_cm read -19.6 dB. With M11 kept, 2.87 dB |
| 2 | Attempt 1 with M11 kept, Zf 10% shorter, full-scale current 20% and floor current 11% higher, balun output wire loads from 45 to 30 fF, C12 and C13 halved | 2.36 dB, 2.12 dB at ss_hot, NF 7.22 dB at ss_hot | Not kept: the cascodes fell to 0.045 V above V_dsat at ss_hot and the input pair to 0.042 V at ss_cold, where VCAS sits at VDD and X follows the cascode's V_GS |
| 3 | Attempt 2 with the full-scale current 5% higher, M43 at 1:4 and M33 at 16 um, which halves the temperature slope of X - S | 2.50 dB; headroom 0.051 V at ss_cold and 0.052 V at ss_hot | Kept |

All figures are from `signoff sim signoff/vga.toml sparam` and `power` at the corner named, extracted core. tau reads 144 and 131 ps at ss_cold (OUTP and OUTN, 196 and 178 fF, Zf 734 ohm).

## Targets missed

| Target | Best figure | Why |
|---|---|---|
| Output 1 dB compression of -4 dBm at 2 GHz, maximum gain (stretch) | About -5.2 dBm out: gain 19.80 dB at -25 dBm in against 20.82 dB AC, then 17.84 dB at -20 dBm (`make compression`, transient at tt, schematic) | The input pair runs at gm/Id 13 at full scale and steers fully near -20 dBm in. Degeneration or a higher overdrive would need 0.05 to 0.1 V more of the 1.08 V stack, which has 0.055 V to spare |
| Flatness of 2.5 dB at maximum gain at every corner (design target beside the 3 dB limit, which is met) | 2.513 dB at ss_cold (CI run on commit 49efe87, extracted core); 2.504 dB before the level shift of the input common-mode replica moved to L = 0.13 um | Three attempts under Bandwidth at maximum gain. More full-scale current costs the headroom of the input pair at ss_cold |
| Combiner input capacitance of at most 30 fF on each OTA output, the sides within 5% | 53 fF on OTAP and 35 fF on OTAN at ss_cold (`signoff sim signoff/vga.toml tau --corner ss_cold`) | The OTAP side carries the CD device and the mirror input M11; a narrower M11 unbalanced the paths (attempt 1 above). Not worked on further |
| Flatness of 3 dB at VCTRL 0.3 V (design target) | 3.66 dB at ss_cold (`make representation`) | Not worked on |
| Gain within 1.5 dB of a straight line in dB over the control range (stretch) | 3.54, 3.15, 3.48 and 3.91 dB at tt, ss_hot, ss_cold and ff_cold from the model, 3.63, 3.20, 3.52 and 4.04 dB on the transistors (`signoff sim signoff/vga.toml model` and `ctrl`, extracted core). The gain is flat below about 0.42 V and above 0.72 V | One tanh pair steers the tail linearly about its centre, while a gain straight in dB needs a tail current that grows about 1.5 times for each 0.1 V. Three laws were tried, each with two degenerated pairs on the divider tap: 3/8 of the difference current over a wide span near 0.53 V and 5/8 over a narrower span against a second reference (`signoff sim` ctrl at the four corners, noise at ss_hot, function at ss_cold, extracted core). (1) High pair centred near 0.82 V at 2.3 kohm: 0.60, 0.53, 1.14 and 1.18 dB, but the noise figure at maximum gain read 8.52 dB at ss_hot against 8 dB, because the tail reached only 81% of its full-scale current at 0.9 V (at 1.56 kohm the common mode also moved 0.063 V against 0.06 V in the step from 0.9 to 0.3 V at ss_cold). (2) Centred near 0.70 V at 2.3 kohm: 7.91 dB and 2.81 dB worst, with a common-mode swing of 0.061 V in that step. (3) Centred near 0.68 V at 3.1 kohm: every locked row met in the CI run on commit 58cb146, with 1.87 to 2.77 dB from the model, but the noise figure read 7.93 dB against 8 dB at ss_hot and the common-mode swing 0.056 V against 0.06 V at ss_cold, and the row was still missed. Not kept, because it spends the noise margin at maximum gain on a stretch row. A law straight in dB to 0.9 V leaves the tail short of full scale there, and its steep top slews the tail. The row needs noise margin at maximum gain at ss_hot and a faster common-mode path in the OTA |
| Headroom at the crossing ff, 85 C, 1.08 V with bcs passives (ff_hot_low) | -0.012 V as built (M29 at VCTRL 0.3 V, `signoff sim crossings/vga.toml power --corner ff_hot_low`, extracted core). The best attempt reached 0.002 V on the schematic and missed ss_bcs_hot | The signal stack does not fit 1.08 V at that corner's currents. The analysis and three attempts are under "Headroom at the fast, hot, low-supply crossing" |

## Headroom at the fast, hot, low-supply crossing

At ff, 85 C, 1.08 V with bcs passives (ff_hot_low in crossings/vga.toml), the bias cell's currents are well above typical: the floor current is 23.8 uA against 18.8 uA and the full-scale tail 2.0 mA against 1.42 mA. The threshold of the L = 2 um NMOS falls to 0.12 V there. With the core as committed before the floor-current share, the headroom row read -0.010 V, and more than the floor diodes stood under 0.05 V (`signoff sim crossings/vga.toml power --corner ff_hot_low`, extracted core):

| Devices | Margin | Cause |
|---|---|---|
| M29 | -0.010 V at VCTRL 0.3 V | VG at 0.157 V against a V_dsat of 0.167 V |
| M12, M24, M25, M26 | -0.001 to 0.015 V | The diodes M12 and M26 at V_GS, and the copies M24 and M25 at V_DS, of 0.14 to 0.16 V against a V_dsat of 0.13 to 0.15 V |
| M5, M6 | 0.024 V | 1.08 mA at gm/Id 4, so V_dsat is 0.385 V |
| M10, M11 | 0.033 V | S at 0.179 V against a V_dsat of 0.145 V |
| M1, M2 | 0.048 V | X - S of 0.239 V against a V_dsat of 0.192 V |

At VCTRL 0.9 V the signal stack needs V_dsat of 0.145 V (M10), 0.192 V (M1), 0.203 V (M3) and 0.385 V (M5), which with 0.05 V above each comes to 1.125 V against the 1.08 V supply. The output common mode cannot rise to share the shortfall, because the gain step's highest output common mode is already 0.713 V at ss_hot against 0.72 V. S follows the floor diode's V_GS at every corner, so a denser floor mirror lifts S at the slow corners too, where the input pair and cascode have only 0.02 to 0.035 V to spare.

Attempt 1 also ran on the extracted core, which gives the same operating point as the schematic because only capacitance is extracted. Attempts 2 and 3 ran on the schematic core (`signoff sim power` at each corner).

| Attempt | Change | ff_hot_low | ss_bcs_hot | Result |
|---|---|---|---|---|
| 1 | Floor-current share into XT (M41, M42, M43), M33 from 64 to 8 um, M26 from 180 to 220 um | -0.012 V (M29 at VCTRL 0.3 V, the cascode M3 at -0.003 V at 0.9 V) | 0.052 V | Kept, because it meets ss_bcs_hot and every CI row. ITF also rises with the ff process and with temperature, so X rose by about 0.05 V at ff_hot_low and the cascode left saturation there. The 2 GHz gain at that crossing fell by 0.13 dB to 18.32 dB (`signoff sim crossings/vga.toml sparam`, extracted core) |
| 2 | Attempt 1 with the floor mirror at twice its density (M10 400 um, M12 40 um, M20, M25 and M41 10 um, M26 110 um), M29 at L = 1 um, loads M5 and M6 at L = 0.2 um | 0.001 V (M3 at VCTRL 0.9 V), floor diodes and copies 0.020 to 0.037 V | 0.022 V | Not kept. The loads reached 0.067 V, but S rose by about 0.03 V at every corner, and the input pair fell to 0.041 V at ss_hot and 0.038 V at ss_cold |
| 3 | Attempt 2 with the input pair at 120 um, the cascodes at 96 um, the replica finger M23 at 6 um and R3 at 47 um | 0.002 V (M29 at VCTRL 0.3 V, M3 0.004 V at 0.9 V), floor diodes and copies 0.021 to 0.037 V | 0.049 V | Not kept. The span that the input pair and cascode leave for X at ff_hot_low, VCTRL 0.9 V, is still 0.009 V short, so no setting of X - S passes there. The 50% wider devices also load the nodes that already set the flatness miss |

Closing the row needs less current from the bias cell at ff and 85 C, where its full-scale tail is 41% above typical, or a signal stack with more V_dsat to spare than attempt 3 found.

## Headroom over the whole operating range

`make corners` runs the power testbench at 135 corners (five processes, 1.08, 1.2 and 1.32 V, -40, 27 and 85 C, typical, bcs and wcs passives) at VCTRL 0.3 and 0.9 V. On the design of commit 76532fe the row missed at 59 of the 135 corners, worst -0.066 V (M29 at fs, 1.32 V, 85 C, wcs, VCTRL 0.3 V), and at 103 of the 270 operating points (corner and VCTRL) of the attempts' runs below. Three groups of devices set the misses.

| Devices | Where | Cause |
|---|---|---|
| M29 | Every 85 C corner of tt, ff and fs, at every supply | VG = VR - V_SG(M28) fell to 0.11 V at fs, 85 C against a V_dsat of 0.17 V. M28 ran at 0.4 A/m and L = 0.26 um, and M29 mirrored the ICM diode's density |
| M3, M4 | 1.08 V at 27 and 85 C, ff, fs and tt | X sits at VCAS - V_GS(M3), and VCAS follows XT + V_GS(M32). X rises from 0.40 V at ss, -40 C to 0.47 V at ff, 85 C, while the span that the input pair and cascode leave for it falls to [0.411, 0.413] V at ff, 85 C, VCTRL 0.9 V |
| M12, M24, M25, M26 | 85 C, ff, fs and tt, every supply | The L = 2 um floor diode and the SR replica run at V_GS 0.15 to 0.17 V, and PSP gives these moderately inverted devices a V_dsat of 0.13 to 0.14 V at 85 C. Raising S or SR to clear them takes the same voltage from the input pair at ss, -40 C |

The signal stack itself fits at every 1.08 V corner. With X placed at the centre of its span, the input pair and cascode would each keep 0.051 V or more at every corner, but that span is only 0.002 to 0.012 V wide at 85 C and VCTRL 0.9 V for ff, fs and tt with bcs and typical passives. No bias of X that follows process and temperature the way VCAS does can stay inside it. At ss, -40 C, VCAS reaches VDD and X cannot rise further, so the input pair holds 0.045 V at bcs passives whatever X's bias.

The attempts below ran as operating points of the power testbench's deck at every corner, with the extracted core's netlist edited as listed. Attempt 1 was then built into the schematic and layout and rerun with `signoff sim` at the corners named in its row.

| Attempt | Change | Operating points missed (of 270) and worst | Result |
|---|---|---|---|
| 1 | M28 and M30 at L = 0.13 um, M28 128 um so that it runs at about 0.05 A/m with M29's 6 uA, M31 48 um so that M30 runs at about twice that density (doc/attempts/headroom_1.md) | 88, worst -0.009 V (M25 at ff, 1.08 V, 85 C, wcs, VCTRL 0.3 V). M29 holds 0.024 V or more against -0.066 V before | Kept. The CI corners of the specification hold 0.0517 V or more (ss_hot, `signoff sim signoff/vga.toml power`). A first version with M29 at 1 um held M29 at 0.052 V everywhere but needed ngspice's transient fallback for the operating point at ss, -40 C and lowered S at ss, 85 C, so the crossing ss, 1.08 V, 85 C, bcs fell from 0.052 to 0.041 V |
| 2 | The first version of attempt 1 with the X bias moved toward the centre of its span: M43 8 um, M33 32 um, R3 63.4 um, and M26 160 um to lift SR | 93, worst -0.004 V (M25). The cascodes hold 0.049 V or more everywhere, but the input pair falls to 0.027 V at ss, 1.08 V, 85 C, bcs and the floor diodes stay under 0.01 V | Not kept. It moves the misses from the cascodes to the input pair |
| 3 | Attempt 2 with a third of the full-scale cell's resistor RH in rsil (+3100 ppm/K), for 6% less full-scale current at 85 C | 94, worst -0.004 V (M25) | Not kept. The current at 85 C falls but X's placement, not the V_dsat sum, sets the cascode margin, and the floor diodes do not depend on it |

Also tried as single what-ifs: the X bias referenced to ground instead of SR (R3 to VSS, M26 at half width), which drops the input pair to -0.05 V at ss, -40 C; M32 at the cascode's current density with a 4 kohm pull-up, which pins VCAS at VDD or, with R3 cut to 20 um, leaves X 0.05 V apart between ff and ss.

Closing the row over the whole range needs less V_dsat in the stack at 85 C or a wider span for X: a full-scale current that does not rise by 37% from ss to ff at 85 C (the full-scale cell holds gm constant over process, which costs V_dsat at ff), cascodes with a lower V_GS at ss, -40 C (wider devices, which load the outputs that set the flatness), or floor-mirror devices with a higher threshold together with that cascode. Each of these takes flatness or noise margin at the CI corners and was not taken here.

## Gain-step common mode over the whole operating range

The corner sweep (`make corners` on commit ae2ac2f) put the step rows' worst corners at ss, 1.08 V, -40 C, bcs (lowest common mode and the swing after the down step), ff, 1.32 V, 85 C, bcs (the swing after the up step), ff, 1.08 V, 27 C (highest common mode) and ff, 1.2 V, 85 C, wcs (settling after the down step), and CI keeps them. Since the control references rise with temperature (Bias, above), VA crosses VMID later in the up step and earlier in the down step at 85 C. The signoff run on commit e2dd208 reads a lowest common mode of 0.577 V and a swing after the down step of 0.084 V at ss_v108_tm40_bcs, a swing after the up step of 0.089 V at ff_v132_t85_bcs (0.081 V before) and a highest common mode of 0.7256 V at ff_v108_t85_wcs (extracted core). No step row misses at a CI corner where it held before.

The excursion has two parts, both measured with current probes in the function testbench's deck at those corners, without the RF tone.

| Part | Cause |
|---|---|
| Static residue | The steered tail's mirror M13:M11 (1:26.7) and the complement mirror M9:M7+M8 (1:20) have ratio errors that change with the corner. M13 works at V_DS = V(TAIL), 0.5 to 0.9 V, and M11 at V(S), about 0.22 V, so DIBL raises M13's share most at ss, -40 C, where i(M11)/ITAIL is 14.5 against 18.5 to 21 at ff. The load current then has to change by -336 uA (23%) from VCTRL 0.3 to 0.9 V at ss, -40 C and by +148 uA at ff, 1.32 V, 85 C, and the CM loop takes that residue after each step |
| First 10 ns | In both step directions the mirror that starts from its pedestal turns on later than the other turns off, so the NMOS side briefly pulls less and the common mode first rises by 0.02 to 0.06 V. The CM loop then drives the loads the wrong way and deepens the later excursion. This part alone makes the up-step miss at ff, 1.32 V, 85 C |

| Attempt | Change | Figures | Result |
|---|---|---|---|
| 1 | Faster pedestals in the bias cell: MF8 (tail pedestal) at L = 4 um and MF12 (complement pedestal) at L = 1 um | Swing up and down 0.035 and 0.058 V, lowest CM 0.602 V at ss, -40 C, bcs; swing up 0.054 V at ff, 1.32 V, 85 C, bcs; 0.038 and 0.014 V at ff, 1.2 V, 85 C, wcs (deck without the tone) | Not kept alone: the larger tail pedestal lowers the range at ff, 85 C, and the complement pedestal triples the sink current at maximum gain |
| 2 | Attempt 1 with the control divider's capacitor XCVA doubled to 63 fF | Every step row met at ss, -40 C, bcs (0.034 and 0.051 V, lowest 0.609 V); range 11.34 dB at ff, 1.32 V, 85 C, bcs and settling after the down step 109.7 ns at ff, 1.2 V, 85 C, wcs (`signoff sim` function) | Not kept: it breaks the function row and the settling row |
| 3 | MF12 at L = 1 um alone | Swing down 0.0616 V and lowest CM 0.5987 V at ss, -40 C, bcs; tt and ss_hot met, settling after the down step 91.8 and 78.5 ns (`signoff sim` function) | Not kept: both ss, -40 C rows still miss |

A cascode on M13 with its gate at VINCM, which holds M13's drain near V(S), was also tried in the deck without the tone, with MC2 raised from 30 to 40 um to rebalance the complement: the ss, -40 C, bcs corner improved to 0.057 V each way and a lowest CM of 0.601 V, but the swing after the up step grew to 0.084 to 0.122 V at the three ff corners, because the complement mirror's own error still changes with the corner. Closing the step rows over the whole range needs both mirrors held at the V_DS of their outputs (M13 at V(S), M9 at V(X)) and pedestals that keep both steered branches conducting through the step. That is a change to the drawn core and was not made here.

The settling after the down step is a separate miss. At ff, 1.2 V, 85 C, wcs it read 104.2 ns before the reference change, and two checks there left it in place: the cascode-gate resistors R5 and R6 at half length gave 104.2 ns, and twice the follower current in M31 gave 103.7 ns, so neither the cascode gates' RC nor the input common-mode follower sets it. The reference change took it to 93.7 ns there and to 95.7 ns or less at the other CI corners of that time. The sweep had run the function testbench at only five wcs twins, so it was run at 17 more wcs twins of ff, fs and tt corners at -40, 27 and 85 C (`signoff sim` function at each, extracted core). Every ff twin at -40 and 27 C misses, as does fs, 1.08 V, -40 C, wcs (104.7 ns). The worst is 112.7 ns at ff, 1.08 V, -40 C, wcs (106.2 ns before the reference change), and that corner is now a CI corner (ff_v108_tm40_wcs). No attempt aimed at this row has been made.
