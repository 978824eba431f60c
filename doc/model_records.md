# Behavioural model records

Every figure here comes from the behavioural model alone (model/shurra.va
with the parameters that `make fit` wrote into model/corners.spice from the
extracted core), not from transistors. The records were run on 2026-12-23,
one ngspice thread each, on the parameters fitted to the core of the ground
revision (doc/design_notes.md, Records on the extracted core).

`make amam` (10 s) drives each corner from a 50 ohm EMF into 50 ohm at 60 GHz
in 1 dB steps of available power. The steps run from the first whole dBm at
least 30 dB below the input P1dB up to the rated -5 dBm, and that P1dB is
taken from the closed form (model::response). Each step lasts 20 cycles and
the DFT of scripts/compression.tcl reads the last 10. Reading only the last
5, or running 40 cycles and reading 20, moved no figure by more than
0.001 dB or 0.001 degrees. AM-PM is the output's phase against the EMF,
taken from the lowest step, so a negative figure means the output lags more
as it compresses. Nothing failed.

| corner | small-signal gain (dB) | input P1dB (dBm) | output P1dB (dBm) | output at -5 dBm in (dBm) | compression at -5 dBm in (dB) | AM-PM at P1dB (deg) | AM-PM at -5 dBm in (deg) |
|---|---|---|---|---|---|---|---|
| tt | 28.06 | -17.61 | 9.45 | 12.66 | 10.40 | -1.26 | -8.09 |
| slow_cold | 24.12 | -17.21 | 5.90 | 10.85 | 8.27 | 0.63 | 3.69 |
| slow_hot | 22.72 | -13.62 | 8.10 | 11.06 | 6.67 | -2.35 | -12.34 |
| fast_cold | 32.17 | -21.60 | 9.57 | 13.54 | 13.63 | 0.20 | 1.33 |
| fast_hot | 31.33 | -18.75 | 11.58 | 14.21 | 12.12 | -3.25 | -21.08 |

At slow_cold and fast_cold the fitted AM-PM coefficient came out positive
(+6.2 and +1.6 degrees), so the output there leads slightly as it
compresses. The linear fit of the transistors' step phases gives small
coefficients at those corners, and their sign was not examined further.

`make twotone` (186 s) drives two equal tones at 59.95 and 60.05 GHz in 2 dB
steps of total available power, from at least 30 dB below the one-tone input
P1dB up to 2 dB above its nearest whole dBm. Each step settles for 1 ns
before a 20 ns DFT window, which holds whole cycles of both tones and of the
products at 59.85 and 60.15 GHz. IM3 is the larger product against the tone
beside it, its slope is taken against the step below, and OIP3 is the tone's
output plus half the distance down to the product. The table gives them at
the lowest step, and at the steps nearest 20 and 10 dB below the input P1dB
(input given for both tones together).

| corner | lowest step (dBm) | slope there | OIP3 there (dBm) | 20 dB below P1dB (dBm) | IM3 there (dBc) | slope there | OIP3 there (dBm) | OIP3 10 dB below P1dB (dBm) |
|---|---|---|---|---|---|---|---|---|
| tt | -48 | 3.01 | 22.56 | -38 | -70.78 | 3.06 | 22.44 | 21.40 |
| slow_cold | -49 | 3.00 | 16.34 | -37 | -64.43 | 3.00 | 16.32 | 16.12 |
| slow_hot | -44 | 3.01 | 21.18 | -34 | -70.64 | 3.06 | 21.05 | 19.96 |
| fast_cold | -53 | 3.00 | 21.29 | -41 | -66.13 | 3.03 | 21.22 | 20.56 |
| fast_hot | -49 | 3.02 | 27.46 | -39 | -75.56 | 3.18 | 27.10 | 24.59 |

The products rise 3 dB per dB at the lowest steps at every corner, so OIP3
is about +22.6 dBm at tt and +16.3 to +27.5 dBm at the other corners, 10 to
16 dB above the output P1dB. fast_hot has the sharpest fitted knee (0.167),
whose small third-order term lets the fifth-order one add 0.18 dB per dB
20 dB below P1dB, and slow_cold the softest (1.25), whose intercept sits
only 10.4 dB above its P1dB. The transistors were not run through two
tones, so these intercepts are not checked against them; only the model's
output P1dB is (the model bench, row model_p1db).

Off centre the envelope form leaves the model's transient a little away
from its closed form. With the earlier Rapp law at fast_cold (centre
62.6 GHz) the compressed output was up to 0.08 dB higher and the phase up to
1.8 degrees off, and the output carried a third harmonic of up to -53 dBc in
compression, against 0.001 dB, 0.02 degrees and -93 dBc at tt; these were
not measured again after the change of law. Both sweep decks run with
`reltol=1e-6`, because the default left the compressed output 0.04 dB high
at tt and a variable time step put a false floor near -87 dBc under the
products.
