# Gain-step common mode attempt 2: pedestals and a slower control divider (not kept)

Change: MF8 at L = 4 um, MF12 at L = 1 um, and XCVA on the control divider from 30 to 63 fF.

| Corner | Result |
|---|---|
| ss, 1.08 V, -40 C, bcs | every step row met: swing 0.034 and 0.051 V, lowest 0.609 V |
| ff, 1.32 V, 85 C, bcs | swing up 0.048 V, gain range 11.34 dB against 12 dB |
| ff, 1.08 V, 27 C | highest 0.696 V (deck without the tone) |
| ff, 1.2 V, 85 C, wcs | settling after the down step 109.7 ns against 100 ns, range 12.22 dB |

Runs: `signoff sim` function at each corner (a scratch configuration with these corners), the ff, 1.08 V, 27 C figure from the deck without the RF tone. Not kept: it breaks the function row at ff, 1.32 V, 85 C and the settling row at ff, 1.2 V, 85 C.
