# Shurra datasheet

Shurra is a single-ended 60 GHz transmit power amplifier IP on IHP SG13G2 for
a short-range gigabit radio. It takes a 50 ohm source at RFIN and drives a
50 ohm antenna port at RFOUT with about 27 dB of small-signal gain across 58
to 63 GHz and +8.3 dBm of output P1dB at typical. Three npn13G2 cascode stages
are biased as replicas of a reference current drawn out of IREF. The drawn
core holds the transistors, their bias and the decoupling; the matching
networks are lumped coils and cap_cmim capacitors placed around it.

Every figure below says where it comes from: **extracted**, **schematic** or
**model**. Extracted means pa_core as drawn, extracted by Magic with
coupling capacitance, which is a capacitance-only extraction, inside the
schematic networks and coils and the modelled die of the bench environment
below: the ground returns, the line inductance and the substrate's
spreading resistance are modelled, not extracted. Model means the
behavioural model, model/shurra.va, with the parameters of
model/corners.spice.

## Block diagram

```
                    IREF (100 uA drawn out at 27 C)          VCC 2.3 to 2.7 V
                      |                                         |
                 reference mirror (hv PMOS) --> replica bias and cascode bias of each stage
                      |                                    VCC decoupling 15 pF, damper 30 pF + 4 ohm
                      |
RFIN -+- Cblock - Lseries -+- stage 1 - 5 ohm - inter-stage 1 - stage 2 - inter-stage 2 - stage 3 -+- Lseries - Cblock -+- RFOUT
      |                    |  7 mA                                10 mA                     22 mA    |                    |
   Lstub1               Lstub2                                                         Lchoke, Cshunt              50 ohm
      |                    |                                                                 |
 input pad ground        bias1                                                             vccd3
                           |<--------------------------- pa_core (the damper outside) -------->|
```

Each stage is a cascode: Q1 of 16 emitters (eight Nx = 2 npn13G2, each on
its own 64 ohm base resistor) with its base fed from a two-emitter replica,
and Q2 of 16 emitters (two Nx = 8) whose base is held by two stacked Vbe
multipliers behind 30 ohm and a local 2 pF cap_cmim. Stage 3's collector
carries a 90 fF shunt that shorts the harmonics, and stage 1's collector
reaches its network through a 5 ohm rppd that damps a resonance near
145 GHz (see Stability beyond the band). Each stage has a device
ground and a decoupling ground of its own, and each bias and vccd decap
sits at its pin, where its coil returns.

## Functions

- Amplifies a 60 GHz carrier from RFIN to RFOUT, both matched to 50 ohm.
- Biases each stage from IREF: the reference mirror scales the current into
  each stage's replica, so every stage current follows IREF and tracks the
  replica's temperature.
- Holds each Q2 base at low impedance, so Q2's swing is bounded by its
  collector-base rating instead of its open-base breakdown; each multiplier
  that holds it stays under BVCEO.
- Filters VCC on chip: 10 ohm into 3 pF for each driver, 1.6 ohm into 30 pF
  for stage 3, 15 pF on VCC and a 30 pF, 4 ohm damper for the bond wire.

There is no enable, trim or digital control.

## Pins

| pin | direction | range |
|---|---|---|
| RFIN | input | 50 ohm; DC grounded through Lstub1; rated maximum input -5 dBm available from 50 ohm |
| RFOUT | output | into a 50 ohm load; DC blocked on chip |
| VCC | supply | 2.3 to 2.7 V, fed through a bond wire of up to 1 nH with no closer decoupling off chip |
| IREF | bias, current drawn out | 100 uA at 27 C drawn out of the pin, rising as absolute temperature to the power 1.5: I = 100 uA x ((T + 273.15) / 300.15)^1.5, so 77 uA at -20 C and 130 uA at 85 C |
| VSS1, VSS2, VSS3 | ground | each stage's device ground: emitters, held base, replica, held-base generator and bias decap; a Metal5 band along the stage's top edge, 144 um long, that the die's plane meets along its length; the stage's device current at the rated input (up to 53 mA for VSS3) returns through it |
| VSSDEC1, VSSDEC2, VSSDEC3 | ground | each stage's decoupling ground, the vccd decap's plate, where the stage's collector coil returns; its own vias to the plane |
| VSSB | ground | the VCC decoupling and the damper; its own vias to the plane |
| VSUB | substrate | the substrate, which alone carries the ptaps; its own vias to the plane |
| GIN | ground | the input pad's ground, where Lstub1 returns; the RF ports keep their own pad grounds (integration rules below) |

The reference rises with temperature so that the stages' current rises
too and holds their gain, which would otherwise fall as the HBTs' gm and
current gain fall when hot. With this law S21 at 60 GHz moves 1.1 dB from
-20 to 85 C at typical process (schematic, doc/design_notes.md, Gain
spread). Every bench draws IREF by this law through benches/env.inc.

## Operating conditions and bench environment

| quantity | value |
|---|---|
| supply | 2.3 to 2.7 V |
| temperature | -20 to 85 C |
| rated maximum input | -5 dBm available from 50 ohm at 60 GHz, 13.3 dB above the typical input P1dB of -18.3 dBm (extracted) |
| source and load | 50 ohm, each with a 30 fF pad (the kit's cparasitic) |

Every RF figure was judged in the bench environment of benches/env.inc, never
against an ideal supply or ground:

| element | model |
|---|---|
| VCC feed | 1 nH and 0.2 ohm of bond wire from an ideal source |
| RF pad grounds | each port's own, 10 pH and 20 mohm to the die's plane |
| core grounds | each of the eight (VSS1 to VSS3, VSSDEC1 to VSSDEC3, VSSB, VSUB) on its own return: the run drawn from its devices to its pin, computed by layout/pa_core.tcl (2.95 pH for each VSS, 2.12, 2.12 and 1.86 pH for VSSDEC1 to VSSDEC3, 586 pH for VSUB's 2 um line to stage 3's ties, none for VSSB, whose pin sits on its plate), then the pin's joint to the plane (nothing added along a VSS pin's band, 5 pH at the other pins), and 20 mohm |
| lines inside the core | a series inductance at each pin, computed by layout/pa_core.tcl from the drawn runs by the strap formula of the kit notes, mutual terms left out: 46.1 pH at each b (its strap and a third of the bar along the base resistors), 2.8 pH at each c, 0.8 pH at each bias pin, 1.9 pH at each vccd pin, 1.8 pH at VCC |
| substrate | each net's capacitance to the substrate on its own node, joined to VSUB by the spreading resistance of a disc on a half-space, R = rho / (4 a), whose area is the capacitance over Metal5's 7.7 aF/um2, at 20 ohm cm (0.60 kohm under the largest plates to 23 kohm under the smallest nets). The silicon's own capacitance is left out. |
| coils | the project's model (netlist/coil.spice): an inductance with a parallel resistance for Q = 12 at 60 GHz and 1 mohm of DC resistance per pH |
| IREF | drawn by the law of the pin table, ramped with VCC where a bench starts from zero |

## Electrical characteristics

Every row of the specification's sign-off and of the project's own, from one
`signoff run signoff/shurra.toml` on 2026-12-24, every row met, with the
psat and PAE figures of its compression runs at the corners where no row
reads them and the K and mu that its S-parameter runs print above 110 GHz:
the extracted core of the drawing for its currents inside the schematic
networks and coils, in the bench environment above, at each corner. The
last row compares the model with the transistors.

| corner | process | res, cap, hbt | VCC | temperature |
|---|---|---|---|---|
| tt | tt | typical | 2.5 V | 27 C |
| slow_cold | ss | wcs | 2.3 V | -20 C |
| slow_hot | ss | wcs | 2.3 V | 85 C |
| fast_cold | ff | bcs | 2.7 V | -20 C |
| fast_hot | ff | bcs | 2.7 V | 85 C |

| figure (extracted) | unit | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| abs(S21) at 60 GHz | dB | 15 at least (20, the project's floor) | 27.68 | 23.07 | 21.75 | 31.44 | 31.06 |
| lowest abs(S21), 58 to 63 GHz | dB | 15 at least | 26.61 | 21.35 | 19.74 | 30.31 | 29.76 |
| lower -3 dB edge | GHz | 58 or below | 53.8 | 51.4 | 51.1 | 56.2 | 56.6 |
| upper -3 dB edge | GHz | 63 or above | 65.8 | 64.0 | 63.3 | 68.5 | 67.7 |
| highest abs(S11), 58 to 63 GHz | dB | -7 at most | -14.05 | -10.90 | -10.10 | -10.71 | -11.64 |
| highest abs(S12), 30 to 70 GHz | dB | -40 at most | -50.91 | -50.97 | -51.00 | -51.04 | -50.41 |
| lowest Rollett K, 1 to 110 GHz |  | above 1 | 4.08 | 8.05 | 9.04 | 2.26 | 1.69 |
| frequency of the lowest K | GHz |  | 58.5 | 56.75 | 57 | 60 | 60.5 |
| lowest mu, 1 to 110 GHz |  | above 1 | 1.0069 | 1.0075 | 1.0078 | 1.0059 | 1.0062 |
| highest abs(Delta), 1 to 110 GHz |  | below 1 | 0.9905 | 0.9899 | 0.9896 | 0.9915 | 0.9911 |
| lowest Rollett K, 110 to 300 GHz |  | printed, no row | 64.0 | 132 | 157 | 25.6 | 23.8 |
| frequency of that K | GHz |  | 110 | 110 | 110 | 146.5 | 145 |
| lowest mu, 110 to 300 GHz |  | printed, no row | 1.025 | 1.021 | 1.021 | 1.031 | 1.031 |
| ring-down: output 2 to 3 ns after a 1 ps pulse at RFIN, no drive, over its first response |  | 0.001 at most | 4.4e-6 | 3.9e-6 | 1.9e-6 | 8.7e-6 | 4.9e-6 |
| gain from the lowest compression step | dB | 15 at least | 27.61 | 22.94 | 21.60 | 31.46 | 31.09 |
| output P1dB at 60 GHz | dBm | +4 at least | +8.31 | +5.75 | +8.39 | +6.34 | +10.13 |
| saturated output power | dBm | +9 at least at tt (stretch) | +12.68 | +10.54 | +11.34 | +13.21 | +14.48 |
| peak PAE | % | 10 at least at tt (stretch) | 11.9 | 9.6 | 8.9 | 13.6 | 13.5 |
| DC power without drive | mW | 130 at most at tt | 112.2 | 79.4 | 125.5 | 97.7 | 159.4 |
| rated input above the input P1dB | dB | 10 at least at tt | 13.30 |  |  |  | |
| lowest Q1 collector-base voltage at idle | V | 0 at least | 0.155 | 0.170 | 0.081 | 0.204 | 0.139 |
| highest Vcb of any HBT at -5 dBm in, 8 ns hold | V | 3.8 at most | 2.23 | 1.48 | 1.66 | 2.80 | 3.04 |
| highest current per emitter at -5 dBm in, 8 ns hold | mA | 3.5 at most | 2.56 | 1.92 | 1.97 | 2.92 | 3.04 |
| highest Vce of a resistively biased HBT, idle to the end of the hold | V | 1.4 at most | 0.99 | 1.03 | 0.94 | 1.03 | 0.94 |
| turn-on time after the supply and IREF ramps | ns |  | 64.8 | 103.9 | 51.9 | 81.4 | 43.3 |
| model's output P1dB against the transistors' (model) | dB | 1 at most | 0.02 | 0.06 | 0.07 | 0.03 | 0.04 |

The rows at tt alone are the specification's or the project's, and the other
corners' figures there are printed for reference. Over 20 fixed mismatch
seeds at typical, on the sign-off's own netlist, abs(S21) at 60 GHz stays
between 26.14 and 28.65 dB and the DC power between 103.2 and 125.7 mW;
`make mismatch` over 200 seeds, run before the collector damper went in,
gave a mean of 112.4 mW and a sigma of 4.9 mW, with no seed over 130 mW
(127.8 mW the highest). The turn-on time
runs from the end of the 100 ns ramps of VCC and IREF to the last time a
stage current lies more than 2 % from its settled value, which moves the
gain by about 0.5 dB (idle bench). S21 at 60 GHz spreads 9.7 dB over the
corners, from 21.75 dB at slow_hot to 31.44 dB at fast_cold.

![abs(S21) of the extracted core at the five corners](s21.png)

The plot is drawn by `make plots` from the Touchstone files of
`make touchstone`, which writes build/touchstone/shurra_CORNER.s2p for each
corner from 1 to 110 GHz in 0.25 GHz steps (real and imaginary parts,
50 ohm) for system simulators.

## Stability beyond the band

npn13G2 keeps its gain far above the band, so Shurra is checked above the
specification's 1 to 110 GHz too. The S-parameter bench prints K and mu
from 110 to 300 GHz, and the ring-down bench kicks the undriven amplifier
with a 1 ps pulse at RFIN and runs for 3 ns with trapezoidal steps of
0.1 ps, which neither hide nor damp a mode up to 300 GHz. Its row holds the
output 2 to 3 ns after the pulse to 0.001 of its first response at every
corner; the worst is 8.7e-6 at fast_cold (table above).

Stage 1's collector reaches inter-stage 1 through a 5 ohm rppd (40 um by
0.5 um; 4.6 ohm at bcs, 5.3 ohm at wcs). Without it, stage 1's 52 pH
collector coil resonates with Q2's collector capacitance near 145 GHz,
where Q2 shows a negative output resistance, and the substrate node, which
holds every HBT's collector junction capacitance, closes a loop around it:
the amplifier oscillated near 145 GHz with no drive at fast_cold and
fast_hot. The damper costs 0.23 dB of S21 at 60 GHz at typical. With it the
ring-down also decays with VSUB tied straight to the plane or left
floating, and with coils whose Q rises with frequency (scratch copies of
the ringdown decks at tt and the fast corners, doc/design_notes.md, The
core rang at 145 GHz with no drive).

The damper's substrate terminal is on the plane (node 0), as the benches
model the die outside the core. With it on VSUB instead, the lowest K from 1 to 110 GHz falls
to 1.05 at fast_hot (1.69 on the plane) and 1.63 at fast_cold, S21 at
60 GHz rises by 0.23 dB at typical, and the ring-down still holds, 8.9e-6
at worst (scratch copies of the sparam and ringdown runs at every corner,
extracted). The damper must therefore be drawn with substrate taps tied
to the plane beside it.

## Behavioural model

model/shurra.va is a Verilog-A model compiled by OpenVAF (`make model`) with
four pins, RFIN, RFOUT, VCC and REF (its reference, named so that no
netlist ties it to node 0 behind the user's back), and every parameter is an instance
parameter. It has a 50 ohm input, a linear gain
through two equal resonators, a smooth compression of the envelope of a
carrier at fcarrier (60 GHz by default) between them, with a phase turn that grows with the compression
and a 50 ohm output. It draws from VCC a supply current that grows with
drive, and has no events. Its parameters at each corner come from the model bench
(`signoff sim signoff/shurra.toml model --corner CORNER`), which fits them
to that corner's extracted core. `make fit` gathers them into
model/corners.spice, one subcircuit a corner:

```
.control
pre_osdi build/model/shurra.osdi
.endc
.include model/corners.spice
X1 rfin rfout vcc 0 shurra_tt
```

| parameter | meaning | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| gain_db | peak small-signal gain of the band shape (dB) | 27.71 | 23.65 | 22.62 | 31.83 | 31.48 |
| fc | centre (GHz) | 59.45 | 57.35 | 56.86 | 62.04 | 61.91 |
| bw | -3 dB bandwidth (GHz) | 11.99 | 12.64 | 12.14 | 12.37 | 11.16 |
| psat_dbm | saturated output power at the centre (dBm) | 13.37 | 11.80 | 12.10 | 15.13 | 15.29 |
| knee | bend of the compression, 0 the sharpest | 1.046 | 1.437 | 0.922 | 3.020 | 0.987 |
| expansion | gain lift at full drive, 0 for none | 0.052 | 0.000 | 0.343 | 0.038 | 0.120 |
| fcarrier | the carrier whose envelope the compression reads (GHz) | 60 | 60 | 60 | 60 | 60 |
| ampm_deg | phase turn at full saturation (degrees) | -27.4 | -16.0 | -25.4 | -10.2 | -37.6 |
| idc | supply current without drive (mA) | 44.9 | 34.5 | 54.6 | 36.2 | 59.1 |
| idrive | supply current added at full drive (mA) | 4.69 | 5.09 | 1.62 | 8.64 | 4.38 |
| drive_shape | how soon the added current levels off, 0 as the drive power | 0.017 | 0.004 | 0.004 | 0.121 | 0.023 |

The model's supply current rises with drive by a fitted law (see DC power
under drive below); it leaves out the output match (its output is 50 ohm) and any
response outside the band beyond its two resonators. For S-parameters from 1
to 110 GHz, `make touchstone` writes the extracted core's files.

The envelope's gain is (1 + expansion r^2/(1 + r^2)) (1 + knee r + r^2)^(-1/4),
with r the envelope's square over the saturated one's: the second factor
compresses, and the first lifts the gain as a class-AB output's does, up to
1 + expansion at full drive. The output saturates at psat_dbm and the
third-order products rise 3 dB per dB at low drive. The supply current is
idc + idrive (1 + drive_shape) r/(1 + drive_shape r), so a system simulation
reads DC power and PAE from the model. The fit takes psat_dbm, knee and
expansion by least squares over the compression steps' output power,
holding the model's output P1dB to the transistors', and the current law
from each step's DC power. Its output P1dB agrees with the transistors'
within 0.07 dB at every corner for the base variant and 0.33 dB for the
high-power variant (model bench, row
model_p1db; doc/model_records.md has the fits and the high-power variant's
parameters, model/corners_hp.spice):

| corner | transistors' output P1dB (extracted) | model's output P1dB (model) | difference |
|---|---|---|---|
| tt | +8.31 dBm | +8.29 dBm | 0.02 dB |
| slow_cold | +5.75 dBm | +5.69 dBm | 0.06 dB |
| slow_hot | +8.39 dBm | +8.33 dBm | 0.07 dB |
| fast_cold | +6.34 dBm | +6.38 dBm | 0.03 dB |
| fast_hot | +10.13 dBm | +10.16 dBm | 0.04 dB |

AM-AM and AM-PM of the model from `make amam`, and its two-tone figures from
`make twotone` (two tones 100 MHz apart at 60 GHz), all model figures; the
full curves and their method are in doc/model_records.md.

| corner | output at -5 dBm in | compression at -5 dBm in | AM-PM at P1dB | AM-PM at -5 dBm in | OIP3 (lowest step) |
|---|---|---|---|---|---|
| tt | +13.10 dBm | 9.58 dB | -3.2 deg | -18.7 deg | +18.3 dBm |
| slow_cold | +10.82 dBm | 7.23 dB | -1.7 deg | -9.0 deg | +15.8 dBm |
| slow_hot | +11.22 dBm | 5.51 dB | -6.2 deg | -15.3 deg | +15.1 dBm |
| fast_cold | +14.55 dBm | 11.91 dB | -1.1 deg | -7.7 deg | +15.8 dBm |
| fast_hot | +14.95 dBm | 11.13 dB | -4.9 deg | -28.3 deg | +19.4 dBm |

![AM-AM of the model at five corners](amam.png)

The intercepts are not checked against the transistors, which were not run
through two tones.

## HBT stress at the rated input

The stress bench (benches/stress.sp) switches the rated input of -5 dBm on
within two carrier cycles, with the supply feed and the modelled grounds in
place, and `make stress` holds it for 30 ns at every corner, six thermal time
constants, on the extracted core. Each cell gives the peak collector-emitter
and the peak collector-base voltage in volts, over the whole run from the
switch-on. Each emitter's voltage is taken at its stage's device ground.
Q1's eight devices per stage sit on the same collector and emitter nets, so
Q1's line stands for all of them.

| HBT | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| stage 1 Q1 | 1.12 / 0.38 | 1.17 / 0.37 | 1.06 / 0.33 | 1.17 / 0.42 | 1.06 / 0.39 |
| stage 1 Q2 | 1.48 / 0.64 | 1.22 / 0.33 | 1.21 / 0.41 | 1.84 / 1.00 | 1.78 / 0.99 |
| stage 1 QR (replica) | 0.93 / 0.03 | 0.95 / 0.02 | 0.87 / 0.02 | 1.02 / 0.06 | 0.93 / 0.05 |
| stage 1 QMa (upper multiplier) | 0.95 / 0.16 | 0.99 / 0.16 | 0.90 / 0.14 | 0.99 / 0.18 | 0.90 / 0.16 |
| stage 1 QMb (lower multiplier) | 0.94 / 0.17 | 0.99 / 0.17 | 0.90 / 0.15 | 0.97 / 0.20 | 0.88 / 0.17 |
| stage 2 Q1 | 1.16 / 0.53 | 1.19 / 0.47 | 1.08 / 0.38 | 1.34 / 0.77 | 1.13 / 0.57 |
| stage 2 Q2 | 2.11 / 1.30 | 1.56 / 0.71 | 1.51 / 0.76 | 3.54 / 2.80 | 3.10 / 2.39 |
| stage 2 QR (replica) | 0.95 / 0.04 | 0.97 / 0.03 | 0.90 / 0.03 | 1.07 / 0.06 | 0.97 / 0.05 |
| stage 2 QMa | 0.96 / 0.16 | 1.00 / 0.16 | 0.91 / 0.14 | 1.00 / 0.20 | 0.91 / 0.17 |
| stage 2 QMb | 0.95 / 0.18 | 1.00 / 0.17 | 0.91 / 0.15 | 0.98 / 0.23 | 0.89 / 0.20 |
| stage 3 Q1 | 1.43 / 0.84 | 1.40 / 0.69 | 1.25 / 0.56 | 1.57 / 1.02 | 1.47 / 0.95 |
| stage 3 Q2 | 2.83 / 2.23 | 2.19 / 1.50 | 2.30 / 1.67 | 3.37 / 2.79 | 3.53 / 3.04 |
| stage 3 QR (replica) | 1.11 / 0.09 | 1.09 / 0.06 | 1.02 / 0.05 | 1.21 / 0.14 | 1.14 / 0.13 |
| stage 3 QMa | 0.99 / 0.17 | 1.03 / 0.17 | 0.94 / 0.16 | 1.03 / 0.19 | 0.94 / 0.17 |
| stage 3 QMb | 0.97 / 0.19 | 1.01 / 0.18 | 0.93 / 0.16 | 1.00 / 0.21 | 0.91 / 0.18 |
| highest mean current per emitter (stage 3 Q1) | 2.56 mA | 1.92 mA | 1.97 mA | 2.93 mA | 3.05 mA |

The kit rates npn13G2 at a BVCEO (open base) of 1.4 V minimum and 1.6 V
typical, a BVCBO of 3.8 V minimum and 4.8 V typical, and an ICMAX of 3.5 mA
an emitter.

- **Collector-base.** Every peak Vcb stays under BVCBO's 3.8 V minimum, the
  highest being 3.04 V at stage 3's Q2 at fast_hot (row hbt_vcb, judged at
  every corner on the bench's 8 ns hold).
- **Collector-emitter.** An HBT whose base sees more than 1 kohm at DC is
  judged on its Vce against BVCEO's minimum. Only the held-base multipliers
  (QMa and QMb, bases on 2.3 kohm dividers) are such, and they peak at
  1.03 V (row hbt_vce_bias, from idle through the hold). Q2's base is held by
  2 pF and the multipliers, Q1's through its 64 ohm resistor and the
  replica, and the replica's through 128 ohm, so these are judged on Vcb.
  Stage 3's Q2 reaches 3.53 V collector-emitter at fast_hot and stage 2's
  3.54 V at fast_cold while their Vcb stays at or under 3.04 V, and stage
  3's Q1 reaches 1.57 V at fast_cold.
- **Current.** The mean current per emitter over the last 60 cycles stays
  under ICMAX at every corner, the highest 3.05 mA at stage 3's Q1 at
  fast_hot (row hbt_current). A Q1 device whose emitter is drawn 10%
  smaller than its neighbours runs about 2.2% denser (scratch, schematic,
  on the first drawn core), so three sigma of the kit's area mismatch
  reaches about 3.3 mA there.

### Into a mismatched load

`make rugged` drives the rated input into a 3:1 load (a reflection of 0.5,
single-frequency equivalents at 60 GHz) at eight phases at the fast
corners, with the stress bench's 8 ns hold (extracted). The specification
asks for no ruggedness, and no row holds it; the record is:

| corner | highest Vcb | highest Vce | highest current per emitter | DC power |
|---|---|---|---|---|
| fast_cold | 3.56 V (stage 3 Q2, 135 deg) | 4.14 V (stage 3 Q2, 135 deg) | 3.45 mA (stage 3 Q1, 270 deg) | 197 to 262 mW |
| fast_hot | 3.73 V (stage 3 Q2, 135 deg) | 4.25 V (stage 3 Q2, 135 deg) | 3.51 mA (stage 3 Q1, 270 deg) | 215 to 278 mW |

Every Vcb stays within BVCBO's 3.8 V minimum, by 0.07 V at fast_hot and
135 degrees. At fast_hot and 270 degrees stage 3's Q1 averages 3.51 mA an
emitter, 0.3 % over ICMAX; into 3:1 at that phase the rated input is over
the device's rating. The ground revision's drawing read 3.38 V and 3.31 mA
here: with the drawn 2.95 pH return stage 3 is degenerated less than on the
5 pH estimate.

## DC power under drive

At the rated input the supply current rises with the drivers and stage 3
in class-AB, so the DC power from VCC (reference included) is well above its
idle figure. From `make stress` at the end of the 30 ns hold (extracted):

| corner | no drive | at -5 dBm in |
|---|---|---|
| tt | 112.2 mW | 188.5 mW |
| slow_cold | 79.4 mW | 130.5 mW |
| slow_hot | 125.5 mW | 146.6 mW |
| fast_cold | 97.7 mW | 229.1 mW |
| fast_hot | 159.4 mW | 250.1 mW |

The idle figures are the idle bench's (`signoff sim signoff/shurra.toml idle`).
A supply for Shurra must deliver 93 mA at 2.7 V (fast_hot at the rated
input, 92.6 mA in the stress record).

## Drawn for its currents

The drawn core, pa_core, measures 723.3 by 210 um, an area of 151,895 um2
(0.152 mm2, `signoff run signoff/pa_core.toml`, figure pa_core.area_um2).

layout/pa_core.tcl takes the width or cut count of every strap, contact row
and via array on a supply, ground, collector or emitter path from the
current table, layout/currents.tcl, which gives each one's current as the
mean at the rated input at the corner where it is highest. The currents come
from `make stress` (30 ns hold, extracted), recorded in
layout/stress_currents.txt; the limits are the kit's for 11 years at 105 C
(process specification, section 2.15). tests/current.test holds all 82 rows
within their limits. The eight nearest their limits:

| row | what | current (mA), corner | limit (mA) | share of the limit |
|---|---|---|---|---|
| vss_centre | device ground up between Q2's halves, 5 um of Metal5 | 9.05, fast_hot | 10.0 | 0.90 |
| q2_collector_v1 | one Q2 half's collector pad to Metal2, 70 Via1 cuts | 24.27, fast_hot | 28.0 | 0.87 |
| q2_collector_m2 | one Q2 half's collector, 14.2 um of Metal2 | 24.27, fast_hot | 28.4 | 0.85 |
| mirror_track | a mirror output's track along half a row, 0.38 um of Metal2 | 0.63, fast_hot | 0.76 | 0.83 |
| q1_collector_m1 | Q1's collector pad, 5 um of Metal1, two thirds of the device's current | 4.07, fast_hot | 5.0 | 0.81 |
| q2_emitter_m2 | one Q2 half's emitter strip, 15.35 um of Metal2 | 24.40, fast_hot | 30.7 | 0.79 |
| q2_collector_m1 | one Q2 half's collector pad, 15.35 um of Metal1, half its current | 12.13, fast_hot | 15.35 | 0.79 |
| s3_feed_cont | stage 3's rsil feed, each head's 211 contacts | 48.53, fast_hot | 63.3 | 0.77 |

Stage 3's rsil feed is 72 um wide (211 contacts a head, 0.77 of their
limit at 48.5 mA), stages 1's and 2's 20 and 36 um. The three cascodes are
drawn alike, each sized for stage 3's current. Two figures are the
project's assumptions, stated in the table: the device ground's three
risers share the stage's current by their width-to-length ratios, and the
kit's rsil PCell's contact bar counts as the 0.16 um contacts at 0.18 um
spacing its length holds. Via cut counts are those of Magic's cifoutput
rules for each box, which matched the GDS on eight boxes of each kind of
via.

The same script writes the inductance of each line from a pin to what it
feeds and of each return, from the drawn runs by the kit notes' closed form
(partial self-inductance, mutual terms left out), into
build/layout/pa_core.wires.spice, which every bench takes:

| line or return | as drawn | inductance |
|---|---|---|
| b, each stage | 36 um strap of 4.5 um TopMetal2, then a third of the 100 um Metal2 and Metal3 bar along the base resistors | 46.1 pH |
| c, each stage | 7 um strap of 8 um TopMetal2, then half the 5 um bar over Q2 to each half's stack | 2.8 pH |
| bias, each stage | the pin's 4 um of TopMetal2 to the bias decap's plate | 0.8 pH |
| vccd, each stage | the pin's 8 um of TopMetal2 to the decap's plate | 1.9 pH |
| VCC | 8 um of the 9 um trunk to Cvcc's tab | 1.8 pH |
| device return, each stage | along the Q1 row, then three Metal5 risers side by side to the pin band | 2.95 pH |
| decoupling return | the decap's plate to its VSSDEC pin | 2.12, 2.12, 1.86 pH |
| substrate | VSUB's 2 um Metal2 line to stage 3's ties | 586 pH |

## High-power variant

The high-power variant replaces stage 3 by a pair of the same cascode cell.
Stage 2's collector drives both bases through a splitter, and the two
collectors meet at a summing node before the DC block and RFOUT. An rppd of
about 50 ohm sits across the two bases and across the two collectors, so
the pair's odd mode is loaded while the signal, which swings both halves
alike, sees neither. Each half has its own replica, held base and
decoupling, and its own 8 ohm supply feed, whose drop grows with the half's
current under drive and so holds the pair within ICMAX at the rated input.
Stage 2 has a 20 ohm feed. The halves share the output pair's device and
decoupling grounds (VSS3, VSSDEC3), and the pins are those of the base
variant.

```
                                              +-- Cseries --[ stage 3 ]-- Lbranch --+
RFIN --[ input match ]--[ stage 1 ]--[ inter 1 ]--[ stage 2 ]--+     rppd              rppd      +-- Cblock -- RFOUT
                                              +-- Cseries --[ stage 4 ]-- Lbranch --+
```

It is chosen by the sign-off configuration's variable (`signoff run
signoff/shurra.toml -D variant=hp`). Its core, pa_core_hp, is not drawn
yet, so every figure below is **schematic**, with the lines estimated in
netlist/wires_hp.spice from the base variant's drawing. The figures come
from `signoff run signoff/shurra.toml -D variant=hp` on 2026-12-23, which
ends SIGNOFF PASS.

| figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| abs(S21) at 60 GHz (dB) | 28.08 | 24.39 | 23.08 | 32.40 | 31.29 |
| lowest abs(S21), 58 to 63 GHz (dB) | 27.96 | 24.10 | 22.73 | 32.27 | 31.02 |
| -3 dB band (GHz) | 39.1 to 72.8 | 37.2 to 70.3 | 37.5 to 69.3 | 40.7 to 76.3 | 43.6 to 75.4 |
| highest abs(S11), 58 to 63 GHz (dB) | -16.50 | -13.19 | -11.72 | -12.11 | -13.93 |
| highest abs(S12), 30 to 70 GHz (dB) | -57.00 | -56.69 | -57.41 | -56.38 | -56.87 |
| lowest Rollett K, 1 to 110 GHz | 3.65 | 6.54 | 8.72 | 1.91 | 1.77 |
| lowest mu | 1.0008 | 1.0009 | 1.0008 | 1.0008 | 1.0007 |
| output P1dB (dBm) | +9.73 | +5.00 | +7.98 | +13.18 | +13.76 |
| saturated output (dBm) | +14.91 | +12.84 | +12.53 | +13.95 | +16.64 |
| peak PAE (%) | 12.7 | 11.2 | 9.0 | 11.8 | 14.9 |
| DC power, lowest compression step (mW) | 114.5 | 80.9 | 129.7 | 99.2 | 162.8 |
| DC power at the rated -5 dBm (mW) | 293 | 205 | 206 | 418 | 395 |

The specification's DC power row is judged at typical alone; there the
idle bench gives 114.3 mW (stages 6.98, 16.1, 8.15 and 8.15 mA), and over
20 mismatch seeds the highest is 122.5 mW. The odd-mode kick bench leaves
at most 0.67 % of a 100 mV kick between the collectors after 2.5 ns
(slow_hot). At fast_cold the saturated output is lower than at typical,
because the output falls at the compression bench's top step there.

HBT stress at the rated -5 dBm, the stress bench's 8 ns hold into 50 ohm
(schematic). The pair's Q2 sees the highest collector-base voltage, and its
Q1 the highest current.

| corner | highest Vcb (V) | highest current per emitter (mA) | Q1's highest Vce (V) | resistively biased HBTs' highest Vce (V) |
|---|---|---|---|---|
| tt | 1.88 | 2.10 | 1.40 | 0.98 |
| slow_cold | 1.12 | 1.57 | 1.37 | 1.02 |
| slow_hot | 1.12 | 1.53 | 1.28 | 0.94 |
| fast_cold | 2.88 | 2.97 | 1.55 | 1.00 |
| fast_hot | 2.63 | 2.65 | 1.43 | 0.92 |

Into a 3:1 load (reflection 0.5) at the rated input, held as above, every
HBT stays within BVCBO and ICMAX at both fast corners (rows rugged_vcb and
rugged_current):

| load phase (degrees) | 0 | 45 | 90 | 135 | 180 | 225 | 270 | 315 |
|---|---|---|---|---|---|---|---|---|
| fast_cold, highest Vcb (V) | 2.88 | 3.47 | 3.71 | 3.62 | 3.43 | 2.88 | 2.88 | 2.88 |
| fast_cold, current per emitter (mA) | 3.11 | 3.13 | 3.12 | 2.98 | 2.76 | 2.79 | 3.03 | 3.10 |
| fast_hot, highest Vcb (V) | 2.44 | 3.18 | 3.68 | 3.65 | 3.51 | 2.80 | 2.47 | 2.45 |
| fast_hot, current per emitter (mA) | 2.76 | 2.80 | 2.79 | 2.61 | 2.47 | 2.58 | 2.73 | 2.75 |

Saturated output at typical against the supply (`make supply
VARIANT=hp`, schematic): +13.77 dBm at 2.3 V, +14.91 dBm at 2.5 V and
+15.86 dBm at 2.7 V, a spread of 2.09 dB, with peak PAE 11.5, 12.7 and
13.8 %.

The two variants side by side at typical, each figure as its column says:

| figure | base (extracted) | high-power (schematic) |
|---|---|---|
| abs(S21) at 60 GHz | 27.68 dB | 28.08 dB |
| output P1dB | +8.31 dBm | +9.73 dBm |
| saturated output | +12.68 dBm | +14.91 dBm |
| peak PAE | 11.9 % | 12.7 % |
| DC power, no drive | 112.2 mW | 114.3 mW |
| DC power at the rated -5 dBm | 188.5 mW (30 ns hold) | 293 mW (8 ns hold) |
| worst output P1dB (slow_cold) | +5.75 dBm | +5.00 dBm |
| worst Vcb and current at the rated input | 3.04 V, 3.05 mA (fast_hot) | 2.88 V, 2.97 mA (fast_cold) |
| worst Vcb and current into 3:1 | 3.73 V, 3.51 mA (fast_hot) | 3.71 V, 3.13 mA (fast_cold) |
| lowest K, 110 to 300 GHz | 23.8 (fast_hot) | 51.0 (fast_cold) |
| drawn | yes | no |

Choose the high-power variant for 2.2 dB more saturated output at the same
idle power and ratings held into 3:1, and the base variant where a drawn,
extracted core is needed now. The behavioural model is fitted to both
(model/corners.spice and model/corners_hp.spice, `make fit VARIANT=hp`),
and draws a supply current that grows with drive (doc/model_records.md).

## Integration rules

- **Grounds.** Every ground pin reaches the die's plane through its own
  vias. Each stage's VSS pin is a Metal5 band along the stage's top edge,
  144 um long. The benches join the plane to it along its length and add
  nothing to the drawn 2.95 pH return. `make ground` (extracted) adds a
  joint to all three bands at once, with the other grounds on the benches'
  joints, and finds K first at or under 1 with 2 pH at fast_hot (0.84,
  against 1.23 at 1 pH), 4 pH at fast_cold, 5 pH at typical and 6 pH at both
  slow corners. S12 first passes -40 dB with 4 pH (5 pH at slow_hot). The
  plane must therefore meet each band with no more than 1 pH of its own.
- **Decoupling grounds.** The benches join the decoupling grounds, VSSB and
  VSUB through 5 pH each. The decoupling ground's joint lies in series with
  the collector choke's return through its decap and is part of the output
  network, so it has a floor as well as a ceiling. With the same joint at
  all three VSSDEC pins, K stays above 1 from 4 pH to 20 pH at every corner
  with no joint at the bands, and falls under 1 below 4 pH at fast_hot (0.91
  at 3 pH, 0.83 at none) and below 3 pH at fast_cold (0.21 at none, at 68.5
  GHz).
  Each VSSDEC pin must therefore meet the plane through 4 to 20 pH.
  `make ground` does not sweep VSSB's and VSUB's joints, so the S-parameter
  rows are shown with them at 5 pH only. Do not join ground pins on chip, and tie
  no ground but VSUB to the substrate.
- **Shared ground.** The two RF ports' pad grounds may share at most 0.4 pH
  of return: `make ground` found K reaching 1 at 0.5 pH at fast_hot and S12
  passing -40 dB at 0.7 pH. In practice the input and the output need their
  own ground pads and bond wires, joined only on the board's plane.
- **Together.** Each tolerance above was found with every other joint at
  the benches' value, and they do not add: at fast_hot two of them at their
  limits together take K below 1. With 1 pH at each band and 4 pH at each
  VSSDEC pin K falls to 0.86 at 62.5 GHz (mu 0.98); that pair holds K above
  1 at the other four corners, fast_cold lowest at 1.40. With 0.4 pH shared
  by the pad grounds, K falls to 0.93 beside 1 pH at the bands, and to 0.78
  beside 4 pH at the VSSDEC pins, where the lower -3 dB edge also rises to
  59.1 GHz, past the 58 GHz limit. These K and mu are the lowest from 1 to
  110 GHz; from 110 to 300 GHz K stayed above 5 and mu above 1 in each of
  these runs. They are scratch runs of the sparam bench on the extracted
  core, two joints set at once, with no kick or drive run at those joints;
  the joints have not been swept together, so no combined tolerance is
  given.
- **Substrate.** Every figure rests on the resistive substrate model of the
  bench environment. Silicon of 20 ohm cm relaxes near 7.6 GHz (its
  resistivity times its permittivity is about 21 ps), so at 60 GHz most of
  the substrate's current is displacement current, which that model leaves
  out. With the silicon's capacitance put across each spreading resistance
  (C = 21 ps / R), K falls below 1 in the band at typical and at both fast
  corners, down to -0.68 at fast_hot, and the upper -3 dB edge falls to
  61.6 GHz at slow_cold and 61.0 GHz at slow_hot. With that capacitance and
  VSUB's run and joint both at 0 pH, every S-parameter row held at every
  corner (K of 2.85 or more, S21 at 60 GHz down to 21.7 dB at slow_hot).
  These are scratch runs of the sparam bench on the extracted core. The
  amplifier is not yet shown stable on a substrate with its own capacitance.
- **Coils and networks.** The matching networks are part of the IP but lie
  outside the drawn core. Stage 1's 5 ohm collector damper belongs to
  inter-stage 1 and sits at the c1 pin, ahead of the collector coil. Their
  values are in netlist/networks.spice (the damper's in netlist/shurra.spice), and
  every figure here is for coils of Q = 12 at 60 GHz (netlist/coil.spice);
  coils of another Q, which move both gain and stability, must be run
  through the benches again. Wires from the core's ports to the coils were
  estimated at 2 fF each (20 um of TopMetal2).
- **Supply.** The figures hold with VCC through 1 nH of bond wire and no
  decoupling off chip; the on-chip damper keeps the wire's ring down.
- **Reference.** IREF must be drawn out at the law above, ramped with VCC.
  The amplifier settles within 104 ns of the ramps' end at every corner.

## What changed from the CMOS original

Shurra ports the three-stage cascode amplifier of "A Wideband
Millimeter-Wave Power Amplifier With 20 dB Linear Power Gain and +8 dBm
Maximum Saturated Output Power" (Section II), which was built in 90 nm CMOS
with coplanar-waveguide lines and metal-metal capacitors. The topology is
kept: three identical cascode stages with resonant loads, a double-stub input
match, two inter-stage networks, an output network set by load-pull, and a
scaled replica bias for each stage.

| what | CMOS original | Shurra | why |
|---|---|---|---|
| transistors | 90 nm nMOS cascodes | npn13G2 cascodes | the kit's MOS has too little gain at 60 GHz ("RF Power Potential of 45 nm CMOS Technology", Sections III and IV) |
| cascode base (gate) | decoupled with 5 pF | held by two stacked Vbe multipliers behind 30 ohm, with a local 2 pF cap_cmim at each Q2 base | Q2's swing is then bounded by BVCBO (3.8 V minimum) rather than BVCEO (1.4 V minimum); a resistive base alone made every stage oscillate, and one multiplier of the full height sat over BVCEO |
| lines and stubs | coplanar waveguides | lumped coils with Q = 12, outside the core | the kit has no line or inductor model; the coils are the project's own model |
| capacitors | metal-metal fingers | cap_cmim | the kit's MIM capacitor |
| stage bias | three identical stages | three identical cascode cells at 7, 10 and 22 mA, and a 90 fF harmonic short at stage 3's collector | stage 3 carries the current the output P1dB needs, and the short lowers the harmonic voltage at its Q2's collector for the Vcb rating |
| supply | 2 V | 2.3 to 2.7 V | the specification's range; Q2's base is held by two multipliers of 0.88 to 1.04 V each (the stress table's QMa and QMb) |
| grounds | one ground | a device and a decoupling ground per stage, one for the VCC decoupling, and the substrate, each on its own vias | a ground shared by a stage's input and output loops, or by several stages, made the amplifier oscillate once its vias' inductance was put back |
| bias reference | a current | a current rising as absolute temperature to the 1.5 | keeps gain and P1dB within the limits at both temperature ends |

## Open items

Every row of the specification's sign-off and of the project's own is met
on the extracted core at every corner for the base variant, and on the
schematic for the high-power variant. The pending list (signoff/pending)
holds the high-power variant's drawing and the substrate's own capacitance,
under which the base variant's K falls below 1 in the band (Integration
rules, Substrate). K and mu from 110 to 300 GHz are
printed and held by no row, and the stability envelope around the bench
environment's estimated returns has not been run. The ring-down row covers
the base variant; the high-power variant's schematic keeps K above 50 from
110 to 300 GHz (its S-parameter bench, 2026-12-24) but has not been kicked.
`make mismatch` (200 seeds), `make loadpull`, `make factors` and `make
crossings` were not run again after the collector damper, so their figures
here (the mismatch statistics, the load-pull) are of the core before it. The
base variant's 3:1 ruggedness record is not held by a row. The current
table's shares of the device ground among its three risers, and the count
of a contact bar as contacts, are the project's assumptions, stated with
the table.
