# Behavioural model records

Two libraries of fitted parameters hold the behavioural model
(model/shurra.va) at the five sign-off corners, one subcircuit a corner:
model/corners.spice for the base variant, fitted to the extracted core, and
model/corners_hp.spice for the high-power variant (hp), fitted to the
schematic of its output pair, which is not drawn yet. The base variant's
records were run on 2026-12-24, after the collector damper of stage 1 went
in, and the high-power variant's on 2026-12-23, one ngspice thread each. A figure marked "model" comes
from the model alone; a figure marked "transistors" comes from the
transistor circuit the model bench ran beside it, the extracted core (base)
or the schematic (hp). No figure here comes from a drawn layout of hp.

## The law

The envelope's gain against its small-signal gain is
(1 + expansion r2^2 / (1 + r2^2)) (1 + knee r2 + r2^2)^(-1/4), with r2 the
envelope's square over asat^2. The second factor is the compression the
model had before; the first lifts the gain as the envelope nears
saturation, as a class-AB output's gain rises with drive, up to
1 + expansion at full drive. asat is the saturated envelope over
1 + expansion, so the output still saturates at psat_dbm, and the output
rises with the drive at any expansion. With expansion = 0 the model is the
one without the lift. The phase turns with the compression factor alone.

The supply current, drawn from vcc at any voltage, is
idc + idrive (1 + drive_shape) r2 / (1 + drive_shape r2): idc without drive,
idc + idrive where the envelope reaches asat. It grows as the drive's power
for drive_shape = 0 and levels off sooner the larger drive_shape is. Each
corner's card gives the supply its current was fitted at (2.5 V at tt,
2.3 V at the slow corners, 2.7 V at the fast ones); the DC power below is
that supply times the model's current.

## Fit (the model bench at every corner)

Run with make fit's commands, `signoff sim signoff/shurra.toml -D
variant=base model` (and `variant=hp`) at the five corners, two at a time,
then scripts/corners.tcl; the bench is scripts/model_bench.tcl. The fit
takes saturation, knee and expansion by least squares over the compression
bench's eight steps in dB, holding the model's output P1dB, read between the
steps as the row reads the transistors', to theirs; it starts from no
expansion and from two lifted points and keeps the best. Steps above the
one of highest output are left out, since the law's output only rises with
the drive. The drive law takes idc from the lowest step's DC power, idrive
by linear least squares over the steps' DC power, and drive_shape by a grid
and golden sections. op1db_error_db is |model - transistors| of the output
P1dB through the same steps, the figure the row model_p1db holds to 1 dB.

Base variant, extracted core:

| corner | expansion (model) | steps fitted | fit rms (dB) | transistors' output P1dB (dBm) | model's output P1dB (dBm) | op1db_error_db | idrive (mA, model) | drive_shape (model) | current rms (mA) | DC power at top step, transistors (mW) | same, model (mW) | peak PAE, transistors (%) | same, model (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.052 | 8 | 0.043 | 8.31 | 8.29 | 0.024 | 4.69 | 0.017 | 0.12 | 154.0 | 153.6 | 11.95 | 11.89 |
| slow_cold | 0 | 8 | 0.084 | 5.75 | 5.69 | 0.059 | 5.09 | 0.004 | 0.11 | 116.0 | 115.4 | 9.58 | 9.49 |
| slow_hot | 0.343 | 8 | 0.078 | 8.39 | 8.33 | 0.066 | 1.62 | 0.004 | 0.10 | 149.5 | 149.0 | 8.86 | 8.66 |
| fast_cold | 0.038 | 8 | 0.036 | 6.34 | 6.38 | 0.033 | 8.64 | 0.121 | 0.13 | 153.3 | 153.4 | 13.63 | 13.73 |
| fast_hot | 0.120 | 8 | 0.038 | 10.13 | 10.16 | 0.037 | 4.38 | 0.023 | 0.18 | 206.8 | 206.9 | 13.54 | 13.65 |

The worst op1db_error_db is 0.066 dB (slow_hot). The lift is small or
none at four corners; at slow_hot it takes 0.34 with a softer knee (0.92
against 0.46 without it), which lowered the fit's rms from 0.12 to 0.08 dB
when the lift came in. The base core's DC power grows almost as the input
power (drive shapes of 0.004 to 0.12), 42 mW over its idle at the top step
at tt. Before the damper, one of fast_hot's steps sat 1 dB off the curve
(fit rms 0.38 dB), where the oscillation of doc/design_notes.md (The core
rang at 145 GHz with no drive) took hold between steps; with the damper its
steps lie within 0.04 dB rms of the law.

High-power variant, schematic, refitted with `make fit VARIANT=hp` after
the pair's feeds were raised to 8 ohm and the networks searched again:

| corner | expansion (model) | steps fitted | fit rms (dB) | transistors' output P1dB (dBm) | model's output P1dB (dBm) | op1db_error_db | idrive (mA, model) | drive_shape (model) | current rms (mA) | DC power at top step, transistors (mW) | same, model (mW) | peak PAE, transistors (%) | same, model (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.381 | 8 | 0.049 | 9.73 | 9.71 | 0.015 | 17.1 | 0.296 | 2.07 | 242.0 | 238.9 | 12.71 | 12.65 |
| slow_cold | 0.239 | 8 | 0.067 | 5.00 | 4.98 | 0.019 | 15.7 | 0.361 | 1.59 | 168.7 | 167.3 | 11.22 | 11.24 |
| slow_hot | 0.278 | 8 | 0.026 | 7.98 | 7.96 | 0.020 | 10.4 | 0.323 | 1.04 | 194.2 | 192.9 | 9.03 | 9.07 |
| fast_cold | 0.467 | 8 | 1.010 | 13.18 | 12.85 | 0.329 | 13.8 | 0.095 | 2.44 | 338.6 | 335.0 | 11.84 | 11.14 |
| fast_hot | 0.418 | 8 | 0.030 | 13.76 | 13.75 | 0.007 | 20.3 | 0.270 | 2.32 | 336.2 | 332.4 | 14.93 | 14.14 |

The worst op1db_error_db is 0.33 dB (fast_cold), where the transistors'
gain rises 0.29 dB before it falls and the steps sit 1.0 dB (rms) from the
law; at the other corners the fit stays within 0.07 dB rms and 0.02 dB of
the output P1dB. The output pair's DC power grows about as the input power
at first and levels off with drive shapes near 0.3 at four corners.

## AM-AM, AM-PM and DC power (model)

`make amam` (base, model/corners.spice, 6 s) and
`tclsh scripts/amam.tcl -variant hp` (model/corners_hp.spice, records in
build/amam_hp, 6 s) drive each corner from a 50 ohm EMF into 50 ohm at
60 GHz in 1 dB steps of available power, at the corner's own supply. The
steps run from the first whole dBm at least 30 dB below the input P1dB up to
the rated -5 dBm, and that P1dB is taken from the closed form
(model::response). Each step lasts 20 cycles and the DFT of
scripts/compression.tcl reads the last 10; the last half of each window
stayed within 0.0012 dB and 0.020 degrees of the whole (base) and within
0.0001 dB and 0.0001 degrees (hp, whose wider band settles sooner). AM-PM is the
output's phase against the EMF, taken from the lowest step, so a negative
figure means the output lags more as it compresses. The gain's rise is the
largest rise from one step to a higher one. Nothing failed.

Base variant, model:

| corner | small-signal gain (dB) | input P1dB (dBm) | output P1dB (dBm) | output at -5 dBm in (dBm) | compression at -5 dBm in (dB) | AM-PM at P1dB (deg) | AM-PM at -5 dBm in (deg) | gain's rise (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 27.68 | -18.40 | 8.28 | 13.10 | 9.58 | -3.20 | -18.74 | 0.00 |
| slow_cold | 23.05 | -16.35 | 5.70 | 10.82 | 7.23 | -1.74 | -9.02 | 0.00 |
| slow_hot | 21.72 | -12.42 | 8.30 | 11.22 | 5.51 | -6.21 | -15.30 | 0.00 |
| fast_cold | 31.45 | -24.15 | 6.31 | 14.55 | 11.91 | -1.11 | -7.68 | 0.00 |
| fast_hot | 31.07 | -19.97 | 10.10 | 14.95 | 11.13 | -4.86 | -28.25 | 0.00 |

| corner | supply (V) | DC power, lowest step (mW) | DC power at -5 dBm in (mW) | PAE at -5 dBm in (%) | peak PAE (%) |
|---|---|---|---|---|---|
| tt | 2.5 | 112.23 | 209.32 | 9.60 | 12.06 |
| slow_cold | 2.3 | 79.44 | 131.66 | 8.93 | 9.71 |
| slow_hot | 2.3 | 125.55 | 146.75 | 8.80 | 8.82 |
| fast_cold | 2.7 | 97.71 | 237.65 | 11.85 | 13.69 |
| fast_hot | 2.7 | 159.45 | 299.82 | 10.31 | 13.64 |

High-power variant, model (model/corners_hp.spice as refitted above):

| corner | small-signal gain (dB) | input P1dB (dBm) | output P1dB (dBm) | output at -5 dBm in (dBm) | compression at -5 dBm in (dB) | AM-PM at P1dB (deg) | AM-PM at -5 dBm in (deg) | gain's rise (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 28.07 | -17.49 | 9.58 | 15.07 | 8.00 | -5.99 | -21.73 | 0.00 |
| slow_cold | 24.38 | -18.44 | 4.95 | 12.93 | 6.45 | -3.70 | -18.66 | 0.00 |
| slow_hot | 23.07 | -14.18 | 7.89 | 12.47 | 5.60 | -6.87 | -23.19 | 0.00 |
| fast_cold | 32.40 | -18.53 | 12.87 | 13.73 | 13.67 | -6.76 | -16.20 | 0.38 |
| fast_hot | 31.28 | -16.60 | 13.68 | 16.93 | 9.35 | -8.71 | -23.62 | 0.00 |

| corner | supply (V) | DC power, lowest step (mW) | DC power at -5 dBm in (mW) | PAE at -5 dBm in (%) | peak PAE (%) |
|---|---|---|---|---|---|
| tt | 2.5 | 114.23 | 258.00 | 12.33 | 12.82 |
| slow_cold | 2.3 | 80.78 | 171.21 | 11.29 | 11.29 |
| slow_hot | 2.3 | 129.55 | 190.89 | 9.09 | 9.09 |
| fast_cold | 2.7 | 98.46 | 452.70 | 5.15 | 11.10 |
| fast_hot | 2.7 | 162.22 | 373.33 | 13.12 | 14.28 |

The rated -5 dBm lies above the compression bench's top step at most
corners, so the DC power
there is the drive law carried past the steps it was fitted to: 4.1 dB past
them at base's tt, where the law grows almost as the input power. At the
fast corners of hp it also lies above the step where the transistors'
output fell, which the model does not follow. The base's AM-PM
coefficients are all negative (-10.2 to -37.6 degrees); hp's come out
positive at fast_cold (+4.6) and near zero at fast_hot (-4.1).

## Two tones (model)

`make twotone` (base, 181 s) and `tclsh scripts/twotone.tcl -variant hp`
(records in build/twotone_hp, 194 s) drive two equal tones at 59.95 and
60.05 GHz in 2 dB steps of total available power, from at least 30 dB below
the one-tone input P1dB up to 2 dB above its nearest whole dBm. Each step
settles for 1 ns before a 20 ns DFT window, which holds whole cycles of
both tones and of the products at 59.85 and 60.15 GHz. IM3 is the larger
product against the tone beside it, its slope is taken from the steps on
either side, and OIP3 is the tone's output plus half the distance down to
the product. The table gives them at the lowest step, and at the steps
nearest 20 and 10 dB below the input P1dB (input given for both tones
together). The supply is 2.5 V at every corner; no figure here reads it.

Base variant, model:

| corner | lowest step (dBm) | slope there | OIP3 there (dBm) | 20 dB below P1dB (dBm) | IM3 there (dBc) | slope there | OIP3 there (dBm) | OIP3 10 dB below P1dB (dBm) |
|---|---|---|---|---|---|---|---|---|
| tt | -50 | 3.00 | 18.31 | -38 | -63.21 | 3.00 | 18.27 | 18.03 |
| slow_cold | -48 | 3.00 | 15.81 | -36 | -63.44 | 2.99 | 15.78 | 15.64 |
| slow_hot | -44 | 3.00 | 15.11 | -32 | -56.83 | 2.95 | 15.14 | 15.75 |
| fast_cold | -56 | 3.00 | 15.79 | -44 | -62.70 | 2.98 | 15.78 | 15.83 |
| fast_hot | -50 | 3.00 | 19.42 | -40 | -62.65 | 3.00 | 19.38 | 19.20 |

High-power variant, model (build/twotone_hp.txt after the refit):

| corner | 20 dB below P1dB, both tones (dBm) | tone out (dBm) | IM3 (dBc) | slope | OIP3 (dBm) | 10 dB below P1dB (dBm) | OIP3 there (dBm) |
|---|---|---|---|---|---|---|---|
| tt | -38.00 | -12.95 | -58.12 | 2.97 | 16.11 | -28.00 | 16.42 |
| slow_cold | -38.00 | -16.63 | -60.35 | 2.98 | 13.54 | -28.00 | 13.66 |
| slow_hot | -34.00 | -13.95 | -58.53 | 2.98 | 15.32 | -24.00 | 15.42 |
| fast_cold | -39.00 | -9.60 | -78.81 | 4.99 | 29.81 | -29.00 | 21.24 |
| fast_hot | -37.00 | -8.76 | -55.04 | 2.94 | 18.76 | -27.00 | 19.49 |

The products rise 3 dB per dB at the lowest steps at every corner of both
variants. The lift is of fourth order in the envelope, so its own products
are of fifth order, but it sets the third-order ones through asat: their
coefficient is knee / 4 over asat^2, and asat is the saturated envelope
over 1 + expansion. The base's slow_hot intercept is 15.1 dBm against
20.3 dBm on the fit without the lift, because its knee doubled (0.46 to
0.92) and asat fell by 1 / 1.34, which together raise the third-order
products about 8.6 dB. At hp's fast_cold the slope read 20 dB below the P1dB is 5.0, where the
lift's fifth-order products already dominate, so its intercept there
(29.8 dBm) is not a third-order figure; 10 dB below it reads 21.2 dBm.
The transistors were not run through two tones, so these intercepts are not
checked against them; only the model's output P1dB is (the model bench, row
model_p1db).

## Notes

The model reads the envelope of a carrier at fcarrier (60 GHz) rather than
at its resonators' centre, which the fits put up to 3.0 GHz (base) and
6.3 GHz (hp's slow_hot) away (doc/design_notes.md, The model's transient
left its closed form). Before that change, off centre the envelope form
left the model's transient a little away from its closed form. With the
earlier Rapp law at fast_cold (centre 62.6 GHz) the compressed output was
up to 0.08 dB higher and the phase up to 1.8 degrees off, and the output
carried a third harmonic of up to -53 dBc in compression, against
0.001 dB, 0.02 degrees and -93 dBc at tt; these were not measured again
after the change of law. Both sweep decks run with `reltol=1e-6`, because
the default left the compressed output 0.04 dB high at tt and a variable
time step put a false floor near -87 dBc under the products.
