Design review
=============

The plan was reviewed twice before design work, by reading it against the
specification. Each finding below names the case that fails, how serious it
is, what was done about it and the run that covers it. Status is taken from
the runs named in the last column, on the schematic (no layout exists yet),
as `signoff sim signoff/vga.toml BENCH` printed them for the design as it
stands now.

Severity: *blocker* means a row of the specification fails at some corner,
*serious* means a row has no margin or a check would pass wrongly, *minor*
means a small loss.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 20 20

   * - No.
     - Failing case
     - Severity
     - Fix taken
     - Covered by
     - Status
   * - 1
     - With the sense resistors driving the PMOS load gates directly, the output common mode is VDD - V_SG,p: about 0.40 V at ss_cold, 1.08 V, VCTRL 0.9 V, and 0.87 V at ff_cold
     - blocker
     - A CM error amplifier in ota_core compares the sense centre with VOCM from a replica stack and drives the load gates; no bypass capacitors on the sense resistors
     - `signoff sim signoff/vga.toml power --corner ss_cold`; rows cm_loop_pm and ota_output_cm
     - Output common mode 0.677 to 0.683 V at ss_hot and ss_cold (window 0.60 to 0.72 V); the CM amplifier now has a PMOS pair on a halved sense against VOCM = 0.32 VDD. CM loop margin 67 deg or more at every corner (met)
   * - 2
     - Holding gm_in while beta falls at 85 C raises I_D, and the V_dsat of tail, input, cascode and load add up to more than 1.08 V
     - blocker
     - Input and cascode sized for gm/Id near 13, tail for a small V_dsat; the stack budgeted at both slow corners
     - `signoff sim signoff/vga.toml power --corner ss_hot`; rows gain_max and ota_headroom
     - Gain at ss_hot 18.1 dB. The stack fits with the input common mode following a replica of the tail and input finger: smallest OTA margin 0.055 V at every corner (met); the folded stack was not needed
   * - 3
     - At ss_cold the cascode gate must reach about 1.04 V while a PMOS-fed VCAS replica tops out near 0.96 V, so the input pair enters triode
     - serious
     - Budget line V_tail + V_DS,in + V_GS,cas <= VDD - 0.06 V; folded stack as fallback
     - Power testbench margins at ss_cold; row ota_headroom
     - VCAS has a resistor pull-up, so no device must saturate near VDD; at ss_cold it sits within 10 mV of VDD and the input pair keeps 0.055 V (met)
   * - 4
     - The combiner's CS gate hung 0.3 to 0.45 pF on OUTN, putting the OTA output pole near 1.2 GHz at ss_hot and gain_max near 10.3 dB
     - blocker
     - NMOS follower in front of the CS gate; OTA output node budget of 130 fF; Zf 750 ohm
     - `signoff sim signoff/vga.toml sparam --corner ss_hot`; rows gain_max and flatness
     - Gain 18.1 dB and flatness 2.5 dB at ss_hot, flatness 2.72 dB at ss_cold (met, 0.28 dB to spare); cascodes and loads were narrowed after the balanced combiner added about 55 fF on OTAP
   * - 5
     - The Zf resistor, the PMOS loads and the CG current sink were left out of the noise budget; at ss_hot F reaches 6.5 to 9.3
     - blocker
     - Seven terms budgeted at 85 C; rppd CG source resistor instead of a current sink; constant-gm bias of the balun
     - `signoff sim signoff/vga.toml noise --corner ss_hot`; row nf
     - NF 7.46 dB at ss_hot (met) after the balun CS device went to 3.5 mA and the combiner was balanced (design notes)
   * - 6
     - A resistor with temp=16.85 in a 27 C run makes the noise of 317 K in ngspice-45, so an NF taken against the source's own noise reads 0.3 dB low at ss_hot
     - serious
     - noisy=0 on the port resistors and F = 1 + inoise^2/(4 k 290 K 50 ohm)
     - Testbench nf_pad and row nf_method at every corner
     - 3.09 dB at 27 C and 3.49 dB at 85 C, within 0.00001 dB of 1 + T/290 K (met); the testbench stops with an error when the noise vector is missing
   * - 7
     - k(0.3 V) = 1.8 and k(0.9 V) = 6.3 each passed the first bounds but give 11.4 dB at ff_cold
     - serious
     - Bounds on ratios, k(0.9)/k(0.3) >= 4.5; a second constant-gm cell at the floor density
     - Rows gain_range at ff_cold and gain_range_mismatch
     - 15.7 dB or more at every corner and 15.3 dB or more over 20 mismatch samples at tt, with both constant-gm cells at four fingers (met, CI run on commit f1ef786)
   * - 8
     - At ss_cold an NMOS steering pair stays off below about 0.7 V, so the gain change crowds into the top third of the control span
     - serious
     - VCTRL divided towards a bias reference (10/11 after the second review) ahead of a degenerated pair
     - Rows monotonic and gain_range at ss_cold
     - Smallest step 0.027 dB at ff_cold and range 15.7 dB or more at every corner (met, CI run on commit f1ef786). The gain is 3.1 to 3.9 dB from a straight line in dB against the 1.5 dB stretch row, and two-pair laws that came closer cost noise or common-mode margin (design notes, Targets missed)
   * - 9
     - A follower at gm/Id 5 left the CS device in triode at ss_cold, and at -4 dBm the CS device cuts off near -6.5 dBm
     - serious
     - CD device at 1.6 mA, CS device at 7 mA with a PMOS top-up source
     - `signoff sim signoff/vga.toml sparam --corner ss_cold`; rows s22 and gain_max
     - S22 -12.8 dB or better at every corner (met); the combiner is now a CD device plus a 3:1 PMOS mirror path balanced against the follower and CS path, with the CS device at 5.4 mA or more. Output 1 dB compression -6.5 dBm at tt and -11.0 dBm at ss_cold from the model bench, fitted to a transistor power sweep (CI run on commit f1ef786); the stretch target -4 dBm is missed (design notes)
   * - 10
     - A 5 pF DC block gives S11 of -7.6 dB at 1 GHz when Rin is 85 ohm
     - minor
     - Input block 15.2 pF and output block 16.8 pF from several cmim plates
     - Rows s11 and s22 at both gain ends and every corner
     - S11 -10.1 dB or better and S22 -12.8 dB or better (met)
   * - 11
     - A 2 GHz transient takes 1 to 2 minutes, and a 25-point control sweep 25 to 50 s
     - minor
     - Function testbench settles and measures within 400 ns
     - CI duration printed by .ci/run
     - .ci/run prints its total duration; the README gives the figure of the last run

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 20 20

   * - No.
     - Failing case
     - Severity
     - Fix taken
     - Covered by
     - Status
   * - 1
     - At ss_cold the IBIAS kick may leave a constant-gm cell in its zero-current state, and a settle time taken against the same run's final value still passes
     - serious
     - The startup testbench compares the settled tail reference with the conducting operating point at the same VCTRL, with a 100 ns and a 20 us supply ramp
     - Row startup_state at every corner
     - Within 0.00004% at every corner, both ramps and both control ends (met)
   * - 2
     - The plan's noise terms add up to NF 7.1 dB, not 6.7 dB, and grow to about 8.0 dB at ss_hot
     - blocker
     - Balun devices near 18 mS (first pass), then the CG load raised to 320 ohm and the CS device to 2.5 mA with a cascode
     - Row nf at every corner
     - NF 6.44 dB at tt and 7.75 dB at ss_hot (met, CI run on commit f1ef786)
   * - 3
     - After a 3:1 divider the steering pair sees only +-100 mV, leaves 7.6% of the difference current at 85 C and loses 1.3 dB of range
     - serious
     - Divider of 10/11 towards a reference, giving about +-0.27 V at the pair, and 50 mV of degeneration
     - Bias testbench at every corner; rows gain_range and monotonic
     - Range 15.7 dB or more at every corner (met, CI run on commit f1ef786)

Review of the landed circuit
----------------------------

The landed circuit was measured at its review (tt unless named). The six
cases below are those measurements, with the run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 20 20

   * - No.
     - Failing case
     - Severity
     - Fix taken
     - Covered by
     - Status
   * - 1
     - The floor sat on the null at 2 GHz: Gm 1.74 mS lagging 53 deg at VCTRL 0.3 V, real part of k 0.78, stage phase moving 82 deg over the range
     - blocker
     - Constant-current cascode: sinks at the X nodes fed from the steering pair's complement; separate floor tail at L = 2 um with its drain held at its diode's voltage
     - Testbench ota_k, rows ota_k_floor and ota_gm_phase at every corner; phase_span
     - Real part of k 1.39 to 1.62 at the floor, Gm lag 14.5 to 28.0 deg, phase span 46.9 to 57.7 deg (met)
   * - 2
     - Headroom at 1.08 V: M24 -0.126 V, M18 -0.077 V at ss_hot; input pair 0.017 to 0.031 V; VOCM 0.734 V at ss_hot
     - blocker
     - Tracking input common mode, resistor pull-up for VCAS, PMOS-input CM amplifier, VOCM from a supply divider
     - Rows ota_headroom and ota_output_cm (power testbench)
     - Smallest margin 0.055 V; output common mode 0.677 to 0.683 V at 1.08 V (met). The crossing ss with bcs passives reads 0.052 V with the floor-current share into XT (met); ff at 85 C, 1.08 V reads -0.012 V (listed, three attempts in the design notes)
   * - 3
     - Output compression near -6.3 dBm against -4 dBm
     - minor (stretch)
     - None beyond the narrower cascodes; the stack has no room for degeneration
     - `make compression` at tt
     - -6.5 dBm at tt and -11.0 dBm at ss_cold from the model bench (missed, stretch, CI run on commit f1ef786); about -5.2 dBm from `make compression` at tt on the schematic core
   * - 4
     - Noise not balanced: M7 20%, M8 under 2% at ss_hot
     - serious
     - Combiner paths balanced with a PMOS mirror beside the CD device
     - Testbench comb_cm and its row; nf
     - Common mode -30.7 dB under differential or better at 2 GHz; NF 7.46 dB at ss_hot (met)
   * - 5
     - A gain step collapsed the OTA: output common mode 0.14 V, output 21 dB under the floor for a while
     - blocker
     - Constant cascode current, fast steering mirrors with pedestals, faster CM loop, 30 fF on the control divider
     - Function testbench both ways, step rows at every corner
     - Dip 0.06 dB, settling 82 ns or less, excursion 0.041 V or less, common mode 0.640 to 0.712 V at 1.08 V (met)
   * - 6
     - At ss_cold 12 of 25 ctrl points converged only through the transient fallback, and a small negative step printed as -0.0000
     - serious
     - Circuit changes of this issue (cause not isolated, design notes); the control-to-gain measurement prints six significant digits and requires its header
     - Run logs of every testbench at every corner; tests/run_tests.tcl
     - No fallback in the logs; smallest step 0.0206 dB (met)

Review of the revised OTA and bias plan
---------------------------------------

The revised plan (split tail, constant-current cascode, tracking input
common mode, resistor pull-up on VCAS, PMOS-input CM amplifier on a halved
sense, balanced combiner) was reviewed by hand analysis against the
specification and the limits. Where the reviewer's assumed device
figures differ from the PDK's, the status gives the simulated figure.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 20 20

   * - No.
     - Failing case
     - Severity
     - Fix taken
     - Covered by
     - Status
   * - 1
     - S follows a diode's V_GS, taken as V_th + 0.03 to 0.1 V with V_th near 0.5 V, so the stack, VCAS and VINCM would not fit at any corner
     - blocker
     - None needed: the L = 2 um floor devices have V_th 0.12 to 0.3 V, so SR sits at 0.20 to 0.29 V. The point on VCAS stands: at ss_cold it is within 1 mV of VDD, so the budget line V_tail + V_DS,in + V_GS,cas <= VDD - 0.06 V is not met there
     - Row ota_headroom (power testbench) at every corner
     - Smallest OTA margin 0.051 V, on the input pair at ss_cold, VCTRL 0.9 V (met, thin); VCAS budget line open
   * - 2
     - The beta helper stacks its V_GS on the ITAIL node, which leaves the bias mirror that sources ITAIL no room at ss_cold
     - blocker
     - Helper widened from 8 to 32 um
     - DC point at ss_cold, VCTRL 0.9 V; ctrl and gain_max at ss_cold
     - ITAIL node 0.88 V, the sourcing mirror 0.08 V above V_dsat (was 0.01 V); full-scale k 4.5 at ss_cold, range 14.5 dB (met)
   * - 3
     - The tail and sink mirror ratios (13.3:1 per side against 10:1) leave a 0.13 mA common-mode residue per side, so a step would throw the output common mode out of its window
     - serious
     - None: the steered input device runs at a higher V_DS than the tail, so its effective ratio is near 10:1 per side; the cascode current is 0.71 to 0.76 mA at both ends at tt. The residue during a step is set by the mirrors' speed, which the fast mirrors and the control filter handle
     - Function testbench, rows step_cm_low, step_cm_high, step_cm_swing_up and step_cm_swing_down
     - Excursion 0.050 V or less at every corner, 0.628 to 0.714 V at 1.08 V (met)
   * - 4
     - The CM amplifier's PMOS tail has 0.05 to 0.1 V at ss_cold
     - serious
     - Pair at L = 0.5 um
     - Row ota_headroom; cm_loop_pm
     - Tail 0.095 V or more above V_dsat at ss_cold, CM loop margin 61 deg or more (met)
   * - 5
     - The balun CS branch (3.5 mA into 170 ohm) has no headroom at ss_hot
     - serious
     - None: more headroom costs noise figure or S11, and the balun is not part of the OTA headroom row
     - DC point at ss_hot (design notes)
     - CS device 0.02 V above V_dsat at ss_hot (open, thin)
   * - 6
     - Halving the sensed common mode doubles the CM amplifier's offset at the output, so mismatch could push the output common mode out of its window
     - minor
     - CM pair at L = 0.5 um, mirror at L = 1 um, divider and sense resistors 1 um wide
     - Power testbench, 20 mismatch samples at ss_cold and ss_hot
     - 0.655 to 0.702 V over the samples, one sigma 12 mV (was 25 mV) (met)

Review of the drawn OTA core
----------------------------

The drawn core was reviewed by reading layout/ota_core.tcl, the picture in
doc/ota_core_layout.png and Magic's extraction (`signoff extract`, wiring
capacitance summed by net), and by sensitivity runs that removed one group
of extracted capacitors at a time from the ota_k and sparam testbenches at
ss_cold. Figures in the status column come from the CI run on commit
7f126ac unless named.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 20 20

   * - No.
     - Finding
     - Severity
     - Fix taken
     - Covered by
     - Status
   * - 1
     - The input pair and cascodes are common-centroid (ABBA over BAAB) with dummy units at the row ends, but every unit has its own guard ring, so the poly pitch breaks between units
     - minor
     - None: every unit sees the same ring on both sides, and the dummies keep the end units' surroundings equal to the inner ones
     - Rows gain_max_mismatch and gain_range_mismatch, 20 samples
     - 18.0 dB and 15.4 dB worst (met). The mismatch run draws random device mismatch only; no gradient is simulated, so the centroid's cancellation is not shown by a run
   * - 2
     - The X nodes carry about 95 fF of wiring: finger-to-finger coupling to the tail node (27 fF) and to the output (20 fF), and 31 fF to VSS and the substrate. The schematic had assumed 8 fF
     - serious
     - Finger Metal2 only where the straps land, X tracks with 1 um of space on both sides, X spines of their own beside the pair
     - ota_k testbench; a 60 fF load from X to ground on the schematic core moved the Gm lag by only 1.9 deg at tt
     - Gm lag 25.7 deg worst at ss_cold, VCTRL 0.3 V (met)
   * - 3
     - The first drawn core put XP beside INP (9.4 fF) and beside its own cascode gate (11.3 fF); at the floor current each fF from X to the input added 0.3 deg of Gm lag, 33.2 deg at ss_cold
     - blocker
     - Narrow supply shields between an input, X node or output and the gate it feeds back to, local spines 2 um or more apart, and 27 fF cross-coupled capacitors (C12, C13) from each input to the opposite X node for the input pair's C_gd and drain-strip fringe
     - Rows ota_gm_phase, ota_k_floor; core_gm_phase and core_k_floor in signoff/ota_core.toml
     - 3.4 fF and 5.9 fF left; Gm lag 25.7 deg, k 1.35 worst (met)
   * - 4
     - The outputs carry about 58 fF of wiring, which with Zf of 746 ohm puts the stage's pole near 1 GHz at ss_cold
     - blocker
     - Loads moved directly above the cascodes, output tracks kept clear and shielded from their cascode gates; three attempts in doc/design_notes.md
     - Row flatness
     - 4.41 dB at ss_cold and 3.90 dB at ss_hot against 3 dB (open, listed in signoff/pending)
   * - 5
     - The cascode current (0.78 mA) runs through the X-node and output tracks and spines, first drawn 0.4 um wide (1.9 mA per um)
     - serious
     - 1.2 um, at most 0.65 mA per um in every wire of the core
     - Read from the script's widths against the operating point's currents
     - 0.65 mA per um or less (met by construction); it cost 0.17 dB of flatness at ss_cold
   * - 6
     - The single-finger replicas (M9, M23, M29, M32) were first drawn as two half fingers, which moved their threshold and took the headroom to 0.031 V at ss_cold
     - blocker
     - Drawn as single fingers of the schematic's width
     - Row ota_headroom
     - 0.051 V at ss_cold (met)
   * - 7
     - The extracted core's devices carry new names, so the headroom testbench could not read them, and finger by finger the transient testbenches ran four times longer
     - serious
     - Replicas of the OTA devices at the core's node voltages; parallel fingers merged by tools/merge_fingers.tcl
     - Power testbench; every row. The merged and the finger-by-finger netlists gave the same headroom to 1e-7 V (signoff sim, ss_cold)
     - CI duration 244 s (met)
   * - 8
     - Substrate ties and wide-metal spaces are checked region by region by the PDK's deck
     - minor
     - tools/layout_rules.py measures both on the drawn core
     - Rows tie_distance, wide_metal_space and the wide-space rows of signoff/ota_core.toml
     - Largest N+ to tie distance 5.44 um, no wide-line space under its limit (met)
   * - 9
     - The crossings run (make crossings) was not repeated with the drawn core
     - minor
     - Rerun with the extracted core
     - doc/crossings.md
     - Closed. The headroom at ff_hot_low and the flatness at ff_wcs_cold (3.18 dB) miss (listed)

Row by row, the drawn core moved the VGA's worst figures as follows (schematic:
CI run on commit 816de89 with estimated wire loads and without C12 and C13;
extracted: CI run on commit 7f126ac).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 42

   * - Row
     - Schematic
     - Extracted
     - Cause
   * - Maximum gain at 2 GHz
     - 18.4 dB
     - 16.6 dB
     - Output wiring lowers the stage's pole (finding 4)
   * - Gain control range
     - 14.5 dB
     - 15.7 dB
     - Not isolated by a run; the minimum gain, abs(1 - k) with k near 1.4, moves more than the maximum gain for the same change in k
   * - Phase spread over the control range
     - 59.4 deg
     - 51.3 deg
     - The floor's Gm lag, which neutralization takes out (finding 3)
   * - Flatness at maximum gain
     - 2.66 dB
     - 4.41 dB
     - Output wiring (finding 4)
   * - Noise figure at maximum gain
     - 7.33 dB
     - 7.74 dB
     - Not isolated by a run; the OTA stage's gain at 2 GHz is 1.8 dB lower, so more of the combiner's noise reaches the output
   * - Common-mode loop phase margin
     - 61 deg
     - 54 deg
     - Not isolated by a run; the output and CM sense nets carry the core's wiring
   * - Gm lag at 2 GHz
     - 27.9 deg
     - 25.7 deg
     - Findings 2 and 3
   * - Smallest OTA device margin
     - 0.051 V
     - 0.051 V
     - DC point unchanged
   * - Gain-step common mode at 1.08 V
     - 0.628 to 0.714 V
     - 0.610 to 0.713 V
     - VOCM 8 mV lower to keep the overshoot inside the window

Review of the bandwidth and headroom over the range
---------------------------------------------------

The review measured the drawn core at ss_cold, VCTRL 0.9 V, with the
earlier merge of the extracted fingers. Each case below names the run that
now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 18 18

   * - No.
     - Case measured
     - Fix taken
     - Covered by
     - Status
   * - 1
     - S21 fell 8.0 dB from 1 to 2.5 GHz, 7.05 dB of it in the OTA stage, whose pole sat near 0.6 GHz (flatness 4.44 dB)
     - Zf 10% shorter with more full-scale and floor current, lighter combiner input, abutted blocks, half the neutralization (design notes, Bandwidth at maximum gain)
     - flatness at every CI corner; benches/tau.sp
     - met, 2.51 dB worst at ss_cold (CI run on 49efe87)
   * - 2
     - The OTA outputs carried 55 and 47 fF of combiner input and 30 fF of estimated wire loads
     - Combiner M1 and M4 narrower, wire loads 10 fF a side with the blocks abutting
     - benches/tau.sp (comb_cin_p_ff, comb_cin_n_ff)
     - 53 and 35 fF at ss_cold; the 30 fF and 5% budget is missed and listed in the design notes
   * - 3
     - What-ifs on Zf, output capacitance and the balun load
     - Zf lowered with the currents raised; the balun load left as it was
     - flatness, nf and ota_headroom at every CI corner
     - met
   * - 4
     - The merge dropped pre_layout=0 and joined all units of a device, 4.59, 4.44 and 3.28 dB on three readings
     - One device a drawn unit with every instance parameter kept, settled on a drawn unit (`make unitcap`)
     - `make representation`; the merge's tests
     - 2.50 dB as simulated, 3.02 dB finger by finger at ss_cold
   * - 5
     - Flatness at VCTRL 0.3 and 0.6 V and the gain peak below the band
     - None
     - sparam at VCTRL 0.3 V
     - 3.66 dB at 0.3 V, ss_cold; listed in the design notes
   * - 6
     - Headroom and the step's common mode missed at corners outside CI's four
     - The corner sweep (`make corners`, doc/corners.md); the input common-mode replica's level shift at a twelfth of its density, which clears M29; five worst corners kept as CI corners
     - ota_headroom and the step rows at ff_v108_t85_wcs, ss_v108_tm40_bcs, ff_v108_t27, ff_v120_t85_wcs, ff_v132_t85_bcs and ff_v108_tm40_wcs
     - open: ota_headroom and five step rows miss at those corners and stand in signoff/pending with three attempts each in the design notes (step_settle_down has none aimed at it)
   * - 7
     - Gain range in mismatch near its limit at ss_cold
     - Mismatch rows at ss_cold
     - gain_range_mismatch_slow, gain_max_mismatch_slow
     - met: range 12.69 dB and maximum gain 16.96 dB in the worst samples (CI run on 156a014)
   * - 8
     - README, make sim and stale figures; duplicated reader and test harness; datasheet generator with its own parsers; surviving mutants
     - README figures from the CI run named in it; one table reader (tools/table.tcl) and one harness (tests/harness.tcl); tools/datasheet.tcl reads report.json; tests for the merge and the surviving mutants
     - README; make unit (163 passed in the CI run on d145ea2)
     - done; each listed mutant of p1db, layout_rules and merge_fingers was applied to a copy and failed make unit
   * - 9
     - Range 10.7 dB in mismatch sample 97 at ff_v132_t85_bcs; VMID sat low at 85 C and followed the floor cell
     - Strong-inversion reference diodes, so VMID rises with temperature
     - gain_range_mismatch_fast, 100 samples
     - met, 13.7 dB worst (signoff run on e2dd208)
