# Gain-step common mode attempt 1: faster pedestals (not kept)

Change in the bias cell: MF8 (tail pedestal) at L = 4 um against 16 um, MF12 (complement pedestal) at L = 1 or 2 um against 8 um.

| Corner | Figure | Before | MF8 4 um, MF12 1 um | MF8 4 um, MF12 2 um |
|---|---|---|---|---|
| ss, 1.08 V, -40 C, bcs | swing up, swing down, lowest (V) | 0.046, 0.079, 0.582 | 0.035, 0.058, 0.602 | 0.036, 0.064, 0.596 |
| ff, 1.32 V, 85 C, bcs | swing up, swing down (V) | 0.078, 0.044 | 0.054, 0.023 | 0.057, 0.029 |
| ff, 1.08 V, 27 C | swing up, swing down, highest (V) | 0.048, 0.033, 0.722 | not run | 0.032, 0.020, 0.705 |
| ff, 1.2 V, 85 C, wcs | swing up, swing down (V) | 0.057, 0.025 | 0.038, 0.014 | 0.039, 0.017 |

Runs: the function testbench's deck at each corner without the RF tone, which agrees with the full testbench within 2 mV. Not kept: the larger tail pedestal lowers the gain range at ff, 85 C, and MF12 at 1 um triples the X-node sink current at maximum gain.
