# Headroom attempt 3: less full-scale current at 85 C (not kept)

Change, on attempt 2: a third of the full-scale cell's resistor RH in rsil (+3100 ppm/K), which lowers the full-scale current by about 6% at 85 C (input-pair current 883 against 935 uA at ff, 1.08 V, 85 C).

| Where | Attempt 2 | Attempt 3 |
|---|---|---|
| Worst device | -0.004 V (M25) | -0.004 V (M25) |
| Input pair, worst | 0.027 V | 0.026 V (ss, 1.08 V, -40 C, bcs) |
| Operating points under 0.05 V | 93 | 94 |

Runs: as attempt 2. Not kept: X's placement, not the V_dsat sum, sets the cascode margin, and the floor diodes do not depend on the full-scale current.
