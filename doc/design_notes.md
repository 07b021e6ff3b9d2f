# Design notes

Each entry is a design failure met while building the amplifier, with its cause and the fix taken. Figures come from the schematic, from the block testbench or the `signoff sim` run named in the entry.

## Balun

| Failure | Cause | Fix |
|---|---|---|
| The CG bias pin ICG sat at 1.05 V at tt and 1.17 V at ss_cold, above what the bias cell can source | The CG replica stacks V_GS and I·R_s, and 250 ohm at 1.76 mA is too much | Wider CG fingers at a lower density, a replica ratio of 24 and R_s = 222 ohm (ICG 0.88 V at ss_cold) |
| Changing the CG finger count did not change its current | The ratio of the replica's source resistor units sets the current, not the fingers | Finger count kept equal to the number of parallel times series resistor units |
| OUTP 1.2 dB larger than OUTN | CG gain includes gmb and gds, and the CS gate coupling divider loses signal | More CS fingers and a larger CS gate coupling capacitor |
| Input resistance fell to 31 to 33 ohm at ss_cold and ff_cold | CG transconductance too high at the fast and cold corners | CG current reduced and R_s set again |
| Whole-amplifier NF 8.54 dB at tt and 9.86 dB at ss_hot (`signoff sim signoff/vga.toml noise`) | The OTA's input-referred noise, divided by the balun gain squared, was about two thirds of F - 1, and R_b = 190 ohm gave too little gain in front of it | CG load raised to 320 ohm and the CS device to 2.5 mA, which moved NF to 6.76 dB at tt and 7.98 dB at ss_hot. This sets R_b/Zf at 0.43 against the plan's 0.25, and the range still held |
| A wider uncascoded CS device took S11 to -8.9 dB | Its Miller capacitance loads the input node | A CS cascode (M5) with a replica (M6), which also holds the CS mirror at the CS drain voltage |

## OTA

| Failure | Cause | Fix |
|---|---|---|
| VINCM, VCAS and VOCM came out at the same voltage | The three replica branches were copies of each other | Each generator sized for its own level |
| Input pair in triode (V_DS 0.06 V), Gm halved | The X nodes sat below the tail node plus V_dsat | XR raised to 0.43 V and VCAS to 0.98 V |
| The cross-coupling capacitors passed only 0.3 of the X swing to the opposite cascode gate | The cascode gate's Miller load against 0.5 pF | 1.35 pF, for 0.74 coupling |
| Common-mode loop phase margin 32 deg at VCTRL 0.3 V, tt (`signoff sim signoff/vga.toml loop`) | A second pole at the output common-mode node, near 15 to 20 MHz at minimum gain | Series zero in the CM amplifier's compensation (M28 in triode under the MOS capacitor M27) and half the CM amplifier current, for 70 to 81 deg at tt |

## Bias

| Failure | Cause | Fix |
|---|---|---|
| k(0.3 V) of 2.31 in the first cut | The floor-current copy at L = 0.5 um in weak inversion carried 44% too much from its drain-voltage dependence | NMOS mirrors at L = 2 um in stronger inversion |
| ICM at 54.8 uA instead of 50 uA | The same effect in the IBIAS mirror at L = 1 um | L = 2 um |
| k spread from 1.31 to 1.85 over the corners | The drain voltage of the L = 0.13 um replica followed VDD, which changes its current as much as n·U_T·ln K does | L = 0.5 um cascodes hold both replica devices at the same V_DS, spread now 1.45 to 1.59 |
| monotonic failed at ss_cold (-0.022 dB smallest step) | The steering pair was fully steered over the bottom fifth of the range, so the gain was flat there and numerical ripple made a negative step | Degenerated pair at L = 0.5 um and a divider of 10/11, which spreads the transition over 0.42 to 0.70 V at tt and keeps less than 1% unsteered at both ends at 85 C |
| The tail cascode of the steering pair went into triode (V_DS 0.06 V) once the pair was degenerated | Its gate shared VMID with the pair | Cascodes removed and the pair moved to L = 0.5 um |

## Combiner

| Failure | Cause | Fix |
|---|---|---|
| Follower gain 0.53 at 2 GHz instead of about 0.8 | RF on the follower output and on the output node reached the high-impedance mirror diodes through the Cgd of the wide sink and top-up devices | RC filters on the mirror gates (R4 with C9, R5 with C10) |
| S22 of -9.4 dB at 1 GHz | The CD device's 1/gm of 28 ohm in series with the 10 pF output DC block, -j16 ohm at 1 GHz | CD current cut to 1.6 mA (about 45 ohm), the PMOS top-up carries the rest, DC block raised to 16.8 pF |

## Testbenches

| Failure | Cause | Fix |
|---|---|---|
| The sparam bench printed no figures | A measure belongs to the plot of its analysis, and the second AC run for S22 made the first plot's results unreachable | Figures of the first run printed before the second |
| The startup bench lost its operating-point reference | The same plot scoping after the transient | The reference read as op1.itail_op |
| A per-device noise split put most of the OTA's noise on its bias generators | Adding a device's total and its partial noise vectors counted some terms twice, and the devices were looked up in a netlist of another revision | Only each device's total vector is summed; the loads and the input pair are the real terms |
| The headroom row passed a device in triode: its smallest margin read 0.014 V at ss_hot while M24 had -0.126 V | ngspice's compose reads a negative value as a subtraction from the value before it, so the list it built held wrong numbers | The minimum taken one device at a time with if, and the row's run repeated (-0.126 V at ss_hot) |
| At ss_cold, 12 of the ctrl bench's 25 operating points fail gmin and source stepping and converge only through ngspice's transient fallback | Not found yet. The gain table shows no point out of line, and the start-up state row shows the bias reaching its conducting state after a supply ramp at that corner | Open, printed as a note by sign-off |

## Attempts on open rows

These were tried on the schematic with `signoff sim signoff/vga.toml ctrl --corner tt` and the power testbench, and none was kept.

| Row | Attempt | Result |
|---|---|---|
| phase_span (107 deg at tt) | PMOS loads narrowed from 40 um to 16 um | 101.5 deg with an earlier balun, no gain; the load drain capacitance is not the cause |
| phase_span | Ideal -50 fF and -100 fF on both OTA outputs, +60 fF as a check | 103, 102 and 97.7 deg; the output node capacitance is not the cause either |
| phase_span | Cascodes narrowed from 80 um to 40, 20 and 12 um at the same density | 97.3, 93.6 and 92.1 deg, but at 20 um the input pair and the VCAS source leave saturation at ss_hot. The transconductance lags 53 deg at 2 GHz at minimum gain against 17 deg at maximum, from the X nodes, and 1 - k near the null magnifies it |
| ota_headroom | VCAS generator resized | At ss_hot, VCTRL 0.9 V the X node must sit at 0.437 V or more, which needs VCAS near 1.03 V, and the PMOS source can give 0.87 V with its 0.05 V margin. The NMOS stack does not fit 1.08 V, which is the plan's trigger for the folded stack |
| ota_headroom | Wider or shorter PMOS loads to raise the CM amplifier's output level | Would lift F - 1 by about 0.4 (NF near 8.8 dB at ss_hot), not applied |
