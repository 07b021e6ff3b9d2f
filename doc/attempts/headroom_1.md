# Headroom attempt 1: input common-mode replica level shift (kept)

Change: M28 at 128 um and L = 0.13 um, M30 at L = 0.13 um, M31 at 48 um. M28 runs at about 0.05 A/m with M29's 6 uA, and M30 at about twice that density, which places S between the needs of ss, -40 C and ss, 85 C.

| Where | Before | After |
|---|---|---|
| M29, worst over the 270 operating points of the sweep | -0.066 V (fs, 1.32 V, 85 C, wcs, VCTRL 0.3 V) | 0.024 V (same point) |
| Worst device over the 270 operating points | -0.066 V (M29) | -0.009 V (M25, ff, 1.08 V, 85 C, wcs, VCTRL 0.3 V) |
| Operating points under 0.05 V | 103 | 88 |
| Worst of CI's tt, ss_hot, ss_cold, ff_cold | 0.0513 V (ss_cold) | 0.0517 V (ss_hot) |

Runs: operating points of the power testbench's deck at every corner with the extracted netlist edited as above, then `signoff sim signoff/vga.toml power --samples 0` on the built design for the CI corners. Kept.

A first version ran M29 at 1 um (3 uA), M28 at 64 um and M31 at 32 um. It held M29 at 0.052 V or more everywhere, but ngspice reached the operating point at ss, -40 C only through its transient fallback (ctrl, loop and sparam in the CI run on commit 52f0262, 14 runs), and the VINCM offset lowered S, so the crossing ss, 1.08 V, 85 C, bcs fell to 0.041 V (M10). The misses left are the cascodes at 1.08 V and 85 C and the L = 2 um floor diodes at 85 C.
