# Gain-step common mode attempt 4: cascode on the tail mirror input (not kept)

Change: a 6 um NMOS cascode on M13 with its gate at VINCM, which holds M13's drain near V(S), and MC2 from 30 to 40 um to rebalance the complement.

| Corner | Swing up, swing down, lowest, highest (V) |
|---|---|
| ss, 1.08 V, -40 C, bcs | 0.057, 0.057, 0.601, 0.711 |
| ff, 1.32 V, 85 C, bcs | 0.122, 0.062 |
| ff, 1.08 V, 27 C | 0.084, 0.037, 0.586, 0.7218 |
| ff, 1.2 V, 85 C, wcs | 0.090, 0.033 |

Runs: the function testbench's deck at each corner without the RF tone, extracted netlist edited as above. Not kept: the ss corner improves, but the complement mirror's own error still changes with the corner and the up step grows at ff.
