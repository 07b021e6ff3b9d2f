Design review
=============

The plan was reviewed twice before design work, by reading it against the
specification. Each finding below names the case that fails, how serious it
is, what was done about it and the run that covers it. Status is taken from
the runs named in the last column, on the schematic (no layout exists yet).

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
     - Output common mode 0.688 V at ss_cold, VCTRL 0.9 V (in the window). CM loop margin 66 deg or more at every corner. Open at ss_hot, VCTRL 0.3 V: 0.732 V, because M24 leaves saturation (listed)
   * - 2
     - Holding gm_in while beta falls at 85 C raises I_D, and the V_dsat of tail, input, cascode and load add up to more than 1.08 V
     - blocker
     - Input and cascode sized for gm/Id near 13, tail for a small V_dsat; the stack budgeted at both slow corners
     - `signoff sim signoff/vga.toml power --corner ss_hot`; rows gain_max and ota_headroom
     - Gain at ss_hot is 17.3 dB (met), but the stack does not fit: input pair +0.017 V, VCAS source M18 -0.077 V, CM amplifier input M24 -0.126 V at VCTRL 0.9 V. Open, listed; the plan's folded-stack fallback needs its own review
   * - 3
     - At ss_cold the cascode gate must reach about 1.04 V while a PMOS-fed VCAS replica tops out near 0.96 V, so the input pair enters triode
     - serious
     - Budget line V_tail + V_DS,in + V_GS,cas <= VDD - 0.06 V; folded stack as fallback
     - Power testbench margins at ss_cold; row ota_headroom
     - VCAS source M18 at -0.018 V and input pair at +0.028 V at ss_cold, VCTRL 0.9 V. Open, listed with finding 2
   * - 4
     - The combiner's CS gate hung 0.3 to 0.45 pF on OUTN, putting the OTA output pole near 1.2 GHz at ss_hot and gain_max near 10.3 dB
     - blocker
     - NMOS follower in front of the CS gate; OTA output node budget of 130 fF; Zf 750 ohm
     - `signoff sim signoff/vga.toml sparam --corner ss_hot`; rows gain_max and flatness
     - Gain 17.3 dB and flatness 2.3 dB at ss_hot (met). The combiner loads the OTA outputs with 19 and 40 fF; the whole output node is 166 to 194 fF, over its budget
   * - 5
     - The Zf resistor, the PMOS loads and the CG current sink were left out of the noise budget; at ss_hot F reaches 6.5 to 9.3
     - blocker
     - Seven terms budgeted at 85 C; rppd CG source resistor instead of a current sink; constant-gm bias of the balun
     - `signoff sim signoff/vga.toml noise --corner ss_hot`; row nf
     - NF 7.90 dB at ss_hot (met, 0.1 dB to spare) after the balun gain was raised (design notes)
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
     - 12.8 dB at ff_cold and at least 12.1 dB over 20 mismatch samples (met, thin)
   * - 8
     - At ss_cold an NMOS steering pair stays off below about 0.7 V, so the gain change crowds into the top third of the control span
     - serious
     - VCTRL divided towards a bias reference (10/11 after the second review) ahead of a degenerated pair
     - Rows monotonic and gain_range at ss_cold
     - Smallest step 0.001 dB and range 13.0 dB at ss_cold (met; the step is thin)
   * - 9
     - A follower at gm/Id 5 left the CS device in triode at ss_cold, and at -4 dBm the CS device cuts off near -6.5 dBm
     - serious
     - CD device at 1.6 mA, CS device at 7 mA with a PMOS top-up source
     - `signoff sim signoff/vga.toml sparam --corner ss_cold`; rows s22 and gain_max
     - S22 -10.4 dB and gain 18.8 dB at ss_cold (met); the CS device keeps 0.22 V above V_dsat in the combiner testbench. Compression is not measured yet (model row)
   * - 10
     - A 5 pF DC block gives S11 of -7.6 dB at 1 GHz when Rin is 85 ohm
     - minor
     - Input block 15.2 pF and output block 16.8 pF from several cmim plates
     - Rows s11 and s22 at both gain ends and every corner
     - S11 -10.0 dB or better and S22 -10.4 dB or better (met)
   * - 11
     - A 2 GHz transient takes 1 to 2 minutes, and a 25-point control sweep 25 to 50 s
     - minor
     - Function testbench settles and measures within 400 ns
     - CI duration printed by .ci/run
     - The spec check of signoff run took 154 s on 8 cores for 116 simulations in the last run here; .ci/run prints its total duration (met)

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
     - Within 0.00002% at every corner, both ramps and both control ends (met)
   * - 2
     - The plan's noise terms add up to NF 7.1 dB, not 6.7 dB, and grow to about 8.0 dB at ss_hot
     - blocker
     - Balun devices near 18 mS (first pass), then the CG load raised to 320 ohm and the CS device to 2.5 mA with a cascode
     - Row nf at every corner
     - NF 6.7 dB at tt and 7.9 dB at ss_hot (met, thin)
   * - 3
     - After a 3:1 divider the steering pair sees only +-100 mV, leaves 7.6% of the difference current at 85 C and loses 1.3 dB of range
     - serious
     - Divider of 10/11 towards a reference, giving about +-0.27 V at the pair, and 50 mV of degeneration
     - Bias testbench at every corner; rows gain_range and monotonic
     - At most 0.70% unsteered at 85 C; range 12.8 dB or more at every corner (met)
