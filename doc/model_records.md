# Behavioural model records

Every figure here comes from the behavioural model alone (model/shurra.va
with the parameters that `make fit` wrote into model/corners.spice from the
extracted core), not from transistors. The records were run on 2026-12-23,
one ngspice thread each, on the parameters fitted to the core drawn for its
currents and inductance, the fit held to the transistors' output P1dB,
with the model reading the envelope of a 60 GHz carrier (fcarrier)
wherever its fitted centre lies (doc/design_notes.md, Records of the core
drawn for its currents).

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
| tt | 27.90 | -18.57 | 8.34 | 13.13 | 9.78 | -3.55 | -21.87 |
| slow_cold | 23.36 | -16.77 | 5.59 | 10.71 | 7.66 | -2.02 | -10.83 |
| slow_hot | 22.01 | -12.75 | 8.26 | 11.26 | 5.75 | -4.33 | -19.18 |
| fast_cold | 31.53 | -24.07 | 6.46 | 14.69 | 11.84 | -1.76 | -12.06 |
| fast_hot | 31.14 | -19.95 | 10.19 | 14.65 | 11.48 | -4.38 | -29.63 |

The fitted AM-PM coefficients are all negative on this drawing (-16.2 to
-40.5 degrees), so the output lags more as it compresses at every corner;
on the ground revision's fit two corners came out slightly positive.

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
| tt | -49 | 3.00 | 18.39 | -39 | -64.96 | 3.00 | 18.37 | 18.15 |
| slow_cold | -47 | 3.00 | 15.69 | -37 | -64.61 | 3.00 | 15.68 | 15.54 |
| slow_hot | -43 | 3.01 | 20.30 | -33 | -68.32 | 3.05 | 20.19 | 19.25 |
| fast_cold | -56 | 3.00 | 15.86 | -44 | -62.71 | 2.98 | 15.87 | 15.91 |
| fast_hot | -50 | 3.00 | 20.35 | -40 | -64.39 | 3.01 | 20.32 | 19.97 |

The products rise 3 dB per dB at the lowest steps at every corner, so OIP3
is about +18.4 dBm at tt and +15.7 to +20.3 dBm at the other corners, 9 to
12 dB above the output P1dB. Held to the transistors' P1dB, the fitted knees
run from 0.46 (slow_hot) to 3.29 (fast_cold), the softest law and the
lowest intercept above its P1dB being fast_cold's. The transistors were not
run through two tones, so these intercepts are not checked against them;
only the model's output P1dB is (the model bench, row model_p1db).

The model now reads the envelope of a carrier at fcarrier (60 GHz) rather
than at its resonators' centre, which the fits put 0.4 to 3.0 GHz away
(doc/design_notes.md, The model's transient left its closed form). Before
that, off centre the envelope form left the model's transient a little away
from its closed form. With the earlier Rapp law at fast_cold (centre
62.6 GHz) the compressed output was up to 0.08 dB higher and the phase up to
1.8 degrees off, and the output carried a third harmonic of up to -53 dBc in
compression, against 0.001 dB, 0.02 degrees and -93 dBc at tt; these were
not measured again after the change of law. Both sweep decks run with
`reltol=1e-6`, because the default left the compressed output 0.04 dB high
at tt and a variable time step put a false floor near -87 dBc under the
products.
