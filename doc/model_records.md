# Behavioural model records

Every figure here comes from the behavioural model alone (model/shurra.va
with the parameters of model/corners.spice), not from transistors. The records
were run on 2026-12-22, one ngspice thread each. `make amam` (6 s) drives each
corner from a 50 ohm EMF into 50 ohm at 60 GHz in 1 dB steps of available
power. The steps run from the first whole dBm at least 30 dB below the input
P1dB up to the rated -5 dBm, and that P1dB is taken from the closed form
(model::response). Each step lasts 20 cycles and the DFT of
scripts/compression.tcl reads the last 10. Reading only the last 5, or
running 40 cycles and reading 20, moves no figure by more than 0.001 dB or
0.001 degrees. `make twotone` (183 s) drives two equal tones at 59.95 and
60.05 GHz in 2 dB steps of total available power. These run from at least
30 dB below the one-tone input P1dB up to 2 dB above its nearest whole dBm.
Each step settles for 1 ns before a 20 ns DFT window, which holds whole
cycles of both tones and of the products at 59.85 and 60.15 GHz. The curves
of every step are in build/amam/CORNER.txt and build/twotone/CORNER.txt.
AM-PM is the output's phase against the EMF, taken from the lowest step, so a
negative figure means the output lags more as it compresses. Nothing failed.

| corner | small-signal gain (dB) | input P1dB (dBm) | output P1dB (dBm) | output at -5 dBm in (dBm) | compression at -5 dBm in (dB) | AM-PM at P1dB (deg) | AM-PM at -5 dBm in (deg) |
|---|---|---|---|---|---|---|---|
| tt | 28.48 | -17.33 | 10.15 | 12.87 | 10.61 | -6.41 | -41.14 |
| slow_cold | 23.42 | -15.23 | 7.19 | 10.55 | 7.86 | -2.81 | -15.74 |
| slow_hot | 21.64 | -12.47 | 8.16 | 11.08 | 5.56 | -4.09 | -18.42 |
| fast_cold | 34.32 | -21.79 | 11.53 | 14.34 | 14.98 | -9.99 | -68.03 |
| fast_hot | 33.20 | -19.80 | 12.40 | 14.70 | 13.50 | -10.07 | -68.62 |

The two-tone figures are read at the step nearest 20 dB below the input P1dB
(input given for both tones together). IM3 is the larger product against the
tone beside it, and OIP3 is that tone's output plus half the distance down to
the product.

| corner | input (dBm) | output per tone (dBm) | IM3 (dBc) | IM3 slope (dB/dB) | 1 + 2 knee | OIP3 (dBm) | OIP3 10 dB below P1dB (dBm) |
|---|---|---|---|---|---|---|---|
| tt | -37 | -11.53 | -82.29 | 4.48 | 4.48 | 29.61 | 22.23 |
| slow_cold | -35 | -14.59 | -77.36 | 3.99 | 3.99 | 24.09 | 19.15 |
| slow_hot | -33 | -14.36 | -80.77 | 4.10 | 4.11 | 26.02 | 20.50 |
| fast_cold | -42 | -10.69 | -82.06 | 4.52 | 4.52 | 30.34 | 22.79 |
| fast_hot | -40 | -9.82 | -88.50 | 4.91 | 4.92 | 34.43 | 24.88 |

Note that the model has no region where the products rise 3 dB per dB.
Rapp's compression starts with the envelope to the power 2 knee, so at low
drive the products rise at 1 + 2 knee dB per dB, which the slope column
matches. The OIP3 formula then grows by (knee - 1) dB for every dB the level
falls, as the last two columns show, so we compare IM3 at a stated level
rather than OIP3 against the transistors. Off centre the envelope form leaves
the model's transient a little away from its closed form. At fast_cold
(centre 62.6 GHz) the compressed output is up to 0.08 dB higher and the phase
up to 1.8 degrees off, and the output carries a third harmonic of up to
-53 dBc in compression. At tt these are 0.001 dB, 0.02 degrees and -93 dBc.
