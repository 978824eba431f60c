# Behavioural model records

Every figure here comes from the behavioural model alone (model/shurra.va
with the parameters that `make fit` wrote into model/corners.spice from the
extracted core), not from transistors. The records were run on 2026-12-22,
one ngspice thread each, after the compression law became analytic in the
envelope's square (doc/design_notes.md, Building the behavioural model).

`make amam` (6 s) drives each corner from a 50 ohm EMF into 50 ohm at 60 GHz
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
| tt | 28.48 | -17.33 | 10.15 | 12.88 | 10.60 | -6.41 | -41.16 |
| slow_cold | 23.42 | -15.22 | 7.20 | 10.53 | 7.88 | -2.82 | -15.80 |
| slow_hot | 21.63 | -12.46 | 8.17 | 11.06 | 5.57 | -4.10 | -18.47 |
| fast_cold | 34.32 | -21.82 | 11.50 | 14.37 | 14.94 | -9.96 | -67.93 |
| fast_hot | 33.20 | -19.83 | 12.37 | 14.72 | 13.48 | -10.06 | -68.60 |

`make twotone` (174 s) drives two equal tones at 59.95 and 60.05 GHz in 2 dB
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
| tt | -49 | 3.01 | 23.97 | -37 | -70.39 | 3.15 | 23.66 | 21.47 |
| slow_cold | -47 | 3.00 | 19.34 | -35 | -67.66 | 3.05 | 19.23 | 18.34 |
| slow_hot | -43 | 3.01 | 20.47 | -33 | -69.45 | 3.05 | 20.36 | 19.42 |
| fast_cold | -52 | 3.02 | 24.15 | -42 | -69.12 | 3.14 | 23.87 | 21.80 |
| fast_hot | -50 | 3.09 | 30.98 | -40 | -79.12 | 3.56 | 29.74 | 24.36 |

The products rise 3 dB per dB at the lowest steps, so OIP3 is about +24 dBm
at tt and +19 to +24 dBm at the other corners, 12 to 14 dB above the output
P1dB. fast_hot is the exception: its fitted knee of 0.048 leaves the
third-order term so small that the fifth-order one already adds half a
dB per dB 20 dB below P1dB, and its OIP3 is not settled even at the lowest
step. The transistors were not run through two tones, so these intercepts
are not checked against them; only the model's output P1dB is (the model
bench, row model_p1db).

Off centre the envelope form leaves the model's transient a little away
from its closed form. With the earlier Rapp law at fast_cold (centre
62.6 GHz) the compressed output was up to 0.08 dB higher and the phase up to
1.8 degrees off, and the output carried a third harmonic of up to -53 dBc in
compression, against 0.001 dB, 0.02 degrees and -93 dBc at tt; these were
not measured again after the change of law. Both sweep decks run with
`reltol=1e-6`, because the default left the compressed output 0.04 dB high
at tt and a variable time step put a false floor near -87 dBc under the
products.
