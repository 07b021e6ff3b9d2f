# Gain-step common mode attempt 3: complement pedestal alone (not kept)

Change: MF12 at L = 1 um, nothing else.

| Corner | Swing up, swing down, lowest (V) | Settling after the down step |
|---|---|---|
| ss, 1.08 V, -40 C, bcs | 0.046, 0.0616, 0.5987 | |
| tt | met | 78.5 ns |
| ss_hot | met | 91.8 ns |

Runs: `signoff sim` function at each corner. Not kept: both ss, -40 C rows still miss.
