# Headroom attempt 2: X bias toward the centre of its span (not kept)

Change, on the first version of attempt 1 (M29 at 1 um): M43 8 um, M33 32 um, R3 63.4 um, and M26 160 um to lift SR.

| Where | First version of attempt 1 | Attempt 2 |
|---|---|---|
| Cascodes, worst | -0.002 V (ff, 1.08 V, 85 C, wcs, VCTRL 0.9 V) | 0.049 V |
| Input pair, worst | 0.044 V (ss, 1.08 V, -40 C, bcs) | 0.027 V (ss, 1.08 V, 85 C, bcs) |
| Worst device | -0.006 V (M25) | -0.004 V (M25) |
| Operating points under 0.05 V | 92 | 93 |

Runs: operating points of the power testbench's deck at all 135 corners and both control ends, extracted netlist edited as above. Not kept: the misses move from the cascodes to the input pair, because the span left for X at ff, 1.08 V, 85 C is 0.002 V wide.
