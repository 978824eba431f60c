# Shurra datasheet

Shurra is a single-ended 60 GHz transmit power amplifier IP on IHP SG13G2 for
a short-range gigabit radio. It takes a 50 ohm source at RFIN and drives a
50 ohm antenna port at RFOUT with about 28 dB of small-signal gain across 58
to 63 GHz and +10 dBm of output P1dB at typical. Three npn13G2 cascode stages
are biased as replicas of a reference current drawn out of IREF. The drawn
core holds the transistors, their bias and the decoupling; the matching
networks are lumped coils and cap_cmim capacitors placed around it.

Every figure below says where it comes from: **extracted** (pa_core as drawn
and extracted with coupling capacitance, inside the schematic networks and
coils, in the bench environment), **schematic** or **model** (the behavioural
model, model/shurra.va, with the parameters of model/corners.spice).

## Block diagram

```
                    IREF (100 uA drawn out at 27 C)          VCC 2.3 to 2.7 V
                      |                                         |
                 reference mirror (hv PMOS) --> replica bias and cascode bias of each stage
                      |                                    VCC decoupling 15 pF, damper 30 pF + 4 ohm
                      |
RFIN -+- Cblock - Lseries -+- stage 1 - inter-stage 1 - stage 2 - inter-stage 2 - stage 3 -+- Lseries - Cblock -+- RFOUT
      |                    |  7 mA                       10 mA                     22 mA    |                    |
   Lstub1               Lstub2                                                Lchoke, Cshunt              50 ohm
      |                    |                                                        |
 input pad ground        bias1                                                    vccd3
                           |<--------------------------- pa_core --------------------------->|
```

Each stage is a cascode: Q1 of 16 emitters (eight Nx = 2 npn13G2) with its
base fed from a two-emitter replica, and Q2 of 16 emitters (two Nx = 8) whose
base is held by a Vbe multiplier behind 30 ohm and a local 2 pF cap_cmim.
Stage 3's collector carries a 90 fF shunt that shorts the harmonics.

## Functions

- Amplifies a 60 GHz carrier from RFIN to RFOUT, both matched to 50 ohm.
- Biases each stage from IREF: the reference mirror scales the current into
  each stage's replica, so every stage current follows IREF and tracks the
  replica's temperature.
- Holds each Q2 base at low impedance, so Q2's swing is bounded by its
  collector-base rating instead of its open-base breakdown.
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
| GND | ground | the core's plane; the RF ports keep their own pad grounds (integration rules below) |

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
| rated maximum input | -5 dBm available from 50 ohm at 60 GHz, 12 dB above the typical input P1dB |
| source and load | 50 ohm, each with a 30 fF pad (the kit's cparasitic) |

Every RF figure was judged in the bench environment of benches/env.inc, never
against an ideal supply or ground. VCC comes through 1 nH and 0.2 ohm of bond
wire from an ideal source. Each RF port returns through its own pad ground,
joined to the core's plane by 10 pH and 20 mohm. The coils are the project's
model (netlist/coil.spice): an inductance with a parallel resistance for
Q = 12 at 60 GHz and 1 mohm of DC resistance per pH.

## Electrical characteristics

Every row of the specification's sign-off, from one
`signoff run signoff/shurra.toml --only spec` on 2026-12-22: the extracted
core inside the schematic networks and coils, in the bench environment
above, at each corner. The last row compares the model with the
transistors.

| corner | process | res, cap, hbt | VCC | temperature |
|---|---|---|---|---|
| tt | tt | typical | 2.5 V | 27 C |
| slow_cold | ss | wcs | 2.3 V | -20 C |
| slow_hot | ss | wcs | 2.3 V | 85 C |
| fast_cold | ff | bcs | 2.7 V | -20 C |
| fast_hot | ff | bcs | 2.7 V | 85 C |

| figure (extracted) | unit | specification | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| abs(S21) at 60 GHz | dB | 15 at least | 28.48 | 23.42 | 21.64 | 34.31 | 33.20 |
| lowest abs(S21), 58 to 63 GHz | dB | 15 at least | 28.24 | 22.82 | 20.93 | 33.79 | 32.88 |
| lower -3 dB edge | GHz | 58 or below | 51.4 | 50.5 | 49.0 | 53.7 | 51.9 |
| upper -3 dB edge | GHz | 63 or above | 70.2 | 68.2 | 67.7 | 73.0 | 72.6 |
| highest abs(S11), 58 to 63 GHz | dB | -7 at most | -12.28 | -12.07 | -10.81 | -13.89 | -12.25 |
| highest abs(S12), 30 to 70 GHz | dB | -40 at most | -87.8 | -89.1 | -91.5 | -84.2 | -86.5 |
| lowest Rollett K, 1 to 110 GHz | | above 1 | 93.8 | 165.0 | 190.2 | 50.8 | 52.5 |
| highest abs(Delta), 1 to 110 GHz | | below 1 | 0.9795 | 0.9789 | 0.9786 | 0.9806 | 0.9801 |
| gain from the lowest compression step | dB | 15 at least | 28.44 | 23.36 | 21.57 | 34.31 | 33.17 |
| output P1dB at 60 GHz | dBm | +4 at least | +10.35 | +7.51 | +8.36 | +11.89 | +12.57 |
| saturated output power | dBm | +9 at least at tt (stretch) | +12.69 | | | | |
| peak PAE | % | 10 at least at tt (stretch) | 11.6 | | | | |
| DC power without drive | mW | 130 at most at tt | 113.7 | | | | |
| lowest Q1 collector-base voltage at idle | V | 0 at least | 0.167 | 0.189 | 0.102 | 0.218 | 0.144 |
| highest Vcb of any HBT at -5 dBm in, 8 ns hold | V | 3.8 at most | 2.50 | 1.72 | 1.84 | 3.12 | 3.39 |
| highest current per emitter at -5 dBm in, 8 ns hold | mA | 3.5 at most | 2.82 | 2.05 | 1.98 | **4.75** | **3.98** |
| model's output P1dB against the transistors' (model) | dB | 1 at most | 0.20 | 0.31 | 0.19 | 0.38 | 0.19 |

Over 20 fixed mismatch seeds at typical, abs(S21) at 60 GHz stays between
27.04 and 29.66 dB. The DC power over the same seeds reads 108.3 to
138.0 mW in the sign-off's netlist, whose joined HBTs get one mismatch draw
each; with the HBTs split as drawn, 200 seeds of `make mismatch` give a mean
of 112.6 mW and a sigma of 4.3 mW, and 20 seeds read 103.5 to 121.2 mW
(doc/design_notes.md, DC power over mismatch).

![abs(S21) of the extracted core at the five corners](s21.png)

The plot is drawn by `make plots` from the Touchstone files of
`make touchstone`, which writes build/touchstone/shurra_CORNER.s2p for each
corner from 1 to 110 GHz in 0.25 GHz steps (real and imaginary parts,
50 ohm) for system simulators.

## Behavioural model

model/shurra.va is a Verilog-A model compiled by OpenVAF (`make model`) with
four pins, RFIN, RFOUT, VCC and GND, and every parameter is an instance
parameter. It has a 50 ohm input, a linear gain
through two equal resonators, a smooth compression of the carrier's envelope
between them, with a phase turn that grows with the compression
and a 50 ohm output. It draws the small-signal supply current from VCC and
has no events. Its parameters at each corner come from the model bench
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
| gain_db | peak small-signal gain of the band shape (dB) | 28.48 | 23.49 | 21.86 | 34.58 | 33.26 |
| fc | centre (GHz) | 60.08 | 58.73 | 57.62 | 62.62 | 61.41 |
| bw | -3 dB bandwidth (GHz) | 18.81 | 17.71 | 18.70 | 19.22 | 20.70 |
| psat_dbm | saturated output power at the centre (dBm) | 12.93 | 10.78 | 11.58 | 14.44 | 14.71 |
| knee | bend of the compression, 0 the sharpest | 0.220 | 0.509 | 0.429 | 0.219 | 0.048 |
| ampm_deg | phase turn at full saturation (degrees) | -58.4 | -27.0 | -40.8 | -81.8 | -86.5 |
| idc | supply current without drive (mA) | 45.5 | 35.0 | 54.8 | 37.0 | 60.0 |

The model leaves out the rise of the supply current under drive (see DC
power under drive below), the output match (its output is 50 ohm) and any
response outside the band beyond its two resonators. For S-parameters from 1
to 110 GHz, `make touchstone` writes the extracted core's files.

The envelope is compressed by (1 + knee r + r^2)^(-1/4), with r the
envelope's square over the saturated one's, so the output saturates at
psat_dbm and the third-order products rise 3 dB per dB at low drive. Its
output P1dB agrees with the transistors' within 0.38 dB at every corner
(model bench, row model_p1db, against the extracted core):

| corner | transistors' output P1dB (extracted) | model's output P1dB (model) | difference |
|---|---|---|---|
| tt | +10.35 dBm | +10.15 dBm | 0.20 dB |
| slow_cold | +7.51 dBm | +7.20 dBm | 0.31 dB |
| slow_hot | +8.36 dBm | +8.17 dBm | 0.19 dB |
| fast_cold | +11.89 dBm | +11.52 dBm | 0.38 dB |
| fast_hot | +12.57 dBm | +12.37 dBm | 0.19 dB |

AM-AM and AM-PM of the model from `make amam`, and its two-tone figures from
`make twotone` (two tones 100 MHz apart at 60 GHz), all model figures; the
full curves and their method are in doc/model_records.md.

| corner | output at -5 dBm in | compression at -5 dBm in | AM-PM at P1dB | AM-PM at -5 dBm in | OIP3 (lowest step) |
|---|---|---|---|---|---|
| tt | +12.88 dBm | 10.60 dB | -6.4 deg | -41.2 deg | +24.0 dBm |
| slow_cold | +10.53 dBm | 7.88 dB | -2.8 deg | -15.8 deg | +19.3 dBm |
| slow_hot | +11.06 dBm | 5.57 dB | -4.1 deg | -18.5 deg | +20.5 dBm |
| fast_cold | +14.37 dBm | 14.94 dB | -10.0 deg | -67.9 deg | +24.1 dBm |
| fast_hot | +14.72 dBm | 13.48 dB | -10.1 deg | -68.6 deg | +31.0 dBm, not settled |

![AM-AM of the model at five corners](amam.png)

The intercepts are not checked against the transistors, which were not run
through two tones. At fast_hot the fitted knee is so sharp that the
fifth-order products still add half a dB per dB 20 dB below P1dB, so its
intercept is not settled at the lowest step.

## HBT stress at the rated input

The stress bench (benches/stress.sp) switches the rated input of -5 dBm on
within two carrier cycles, with the supply feed in place, and `make stress`
holds it for 30 ns at every corner, six thermal time constants, on the
extracted core. Each cell gives the peak collector-emitter and the peak
collector-base voltage in volts, over the whole run from the switch-on. The
extracted core joins Q1's eight devices per stage into two halves on the
same nets, so one line stands for all of them.

| HBT | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| stage 1 Q1 | 1.15 / 0.41 | 1.20 / 0.41 | 1.09 / 0.36 | 1.19 / 0.44 | 1.09 / 0.40 |
| stage 1 Q2 | 1.50 / 0.68 | 1.23 / 0.37 | 1.25 / 0.47 | 1.79 / 0.94 | 1.78 / 1.01 |
| stage 1 QR (replica, diode) | 0.84 / 0.00 | 0.88 / 0.00 | 0.81 / 0.00 | 0.86 / 0.00 | 0.79 / 0.00 |
| stage 1 QM (cascode bias) | 1.91 / 1.11 | 2.00 / 1.17 | 1.82 / 1.06 | 1.97 / 1.15 | 1.78 / 1.03 |
| stage 2 Q1 | 1.18 / 0.47 | 1.22 / 0.43 | 1.11 / 0.37 | 1.24 / 0.55 | 1.14 / 0.51 |
| stage 2 Q2 | 1.66 / 0.87 | 1.34 / 0.49 | 1.28 / 0.53 | 2.15 / 1.35 | 2.03 / 1.30 |
| stage 2 QR (replica, diode) | 0.86 / 0.00 | 0.90 / 0.00 | 0.83 / 0.00 | 0.88 / 0.00 | 0.81 / 0.00 |
| stage 2 QM (cascode bias) | 1.92 / 1.11 | 2.02 / 1.17 | 1.84 / 1.07 | 1.99 / 1.16 | 1.80 / 1.04 |
| stage 3 Q1 | 1.46 / 0.91 | 1.41 / 0.73 | 1.26 / 0.57 | 1.75 / 1.37 | 1.50 / 1.09 |
| stage 3 Q2 | 3.09 / 2.52 | 2.43 / 1.75 | 2.49 / 1.84 | 4.03 / 3.12 | 3.85 / 3.39 |
| stage 3 QR (replica, diode) | 0.90 / 0.00 | 0.93 / 0.00 | 0.89 / 0.00 | 0.91 / 0.00 | 0.85 / 0.00 |
| stage 3 QM (cascode bias) | 1.95 / 1.13 | 2.05 / 1.19 | 1.87 / 1.09 | 2.02 / 1.17 | 1.83 / 1.06 |
| highest mean current per emitter | 2.81 mA | 2.05 mA | 1.98 mA | 4.85 mA | 4.02 mA |

The kit rates npn13G2 at a BVCEO (open base) of 1.4 V minimum and 1.6 V
typical, a BVCBO of 3.8 V minimum and 4.8 V typical, and an ICMAX of 3.5 mA
an emitter.

- **Collector-base.** Every peak Vcb stays under BVCBO's 3.8 V minimum, the
  highest being 3.39 V at stage 3's Q2 at fast_hot (row hbt_vcb, judged at
  every corner on the bench's 8 ns hold).
- **Collector-emitter.** No HBT here has an open base. Q2's base is held by
  2 pF and the cascode bias, so its swing is bounded by the collector-base
  junction, and its Vce passes BVCEO at every corner by design. Stage 3's Q2
  also passes 3.8 V collector-emitter at fast_cold (4.03 V) and fast_hot
  (3.85 V), while its Vcb stays at 3.12 and 3.39 V. Q1's base is fed from the
  replica through its base coil; stage 3's Q1 reaches 1.41 to 1.75 V, above
  BVCEO's 1.4 V minimum at every corner but slow_hot and above its 1.6 V
  typical at fast_cold. QM sits at 1.78 to 2.05 V, the DC level of its Vbe
  multiplier, above BVCEO at every corner, with its base fed through
  9.1 kohm from its divider (cells/cascode_bias.sch).
- **Current.** The mean current per emitter over the last 60 cycles passes
  ICMAX at fast_cold (4.85 mA, stage 3's Q2) and fast_hot (4.02 mA, stage 3's
  Q1). This row (hbt_current) is unmet and stays on the pending list.

## DC power under drive

At the rated input the supply current rises with the drivers and stage 3
in class-AB, so the DC power from VCC (reference included) is well above its
idle figure. From `make stress` at the end of the 30 ns hold (extracted):

| corner | no drive | at -5 dBm in |
|---|---|---|
| tt | 113.7 mW | 204.0 mW |
| slow_cold | 80.4 mW | 137.0 mW |
| slow_hot | 126.0 mW | 149.7 mW |
| fast_cold | 99.8 mW | 350.6 mW |
| fast_hot | 161.8 mW | 312.8 mW |

The idle figures are the idle bench's (`signoff sim signoff/shurra.toml idle`).
A supply for Shurra must deliver 130 mA at 2.7 V (fast_cold at the rated input).

## Area

The drawn core is 390 by 346 um, 134,248 um2 (0.134 mm2), from
`signoff run signoff/pa_core.toml` (pa_core.area_um2), with 2,636 fF of
extracted wiring capacitance. The coils, the two DC blocks and the output
shunt sit outside it.

![pa_core layout](layout.png)

## Integration rules

- **Shared ground.** The two RF ports' pad grounds may share at most 0.4 pH
  of return. `make ground` on the extracted core found K reaching 1 at
  0.5 pH at the fast corners and S12 passing -40 dB at 1 pH at typical.
  Keep stage 3's emitters and the output network's shunt returns beside the
  output's ground pads, as the core does, and the input's beside its own.
- **Coils and networks.** The matching networks are part of the IP but lie
  outside the drawn core. Their values are in netlist/networks.spice, and
  every figure here is for coils of Q = 12 at 60 GHz (netlist/coil.spice);
  coils of another Q, which move both gain and stability, must be run
  through the benches again. Wires from the core's ports to the coils were
  estimated at 2 fF each (20 um of TopMetal2).
- **Supply.** The figures hold with VCC through 1 nH of bond wire and no
  decoupling off chip; the on-chip damper keeps the wire's ring down.
- **Reference.** IREF must be drawn out at the law above, ramped with VCC.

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
| cascode base (gate) | decoupled with 5 pF | held by a Vbe multiplier behind 30 ohm, with a local 2 pF cap_cmim at each Q2 base | Q2's swing is then bounded by BVCBO (3.8 V minimum) rather than BVCEO (1.4 V minimum); a resistive base alone made every stage oscillate |
| lines and stubs | coplanar waveguides | lumped coils with Q = 12, outside the core | the kit has no line or inductor model; the coils are the project's own model |
| capacitors | metal-metal fingers | cap_cmim | the kit's MIM capacitor |
| stage bias | three identical stages | three identical cascode cells at 7, 10 and 22 mA, and a 90 fF harmonic short at stage 3's collector | stage 3 carries the current the output P1dB needs, and the short lowers the harmonic voltage at its Q2's collector for the Vcb rating |
| supply | 2 V | 2.3 to 2.7 V | the specification's range; Q2's base is held at 1.8 to 2.05 V (the stress table's QM) |
| bias reference | a current | a current rising as absolute temperature to the 1.5 | keeps gain and P1dB within the limits at both temperature ends |

## Open items

One row of the specification's sign-off is not met and stays on the pending
list: the mean current per emitter at the rated input exceeds the kit's
ICMAX of 3.5 mA at the fast corners (extracted, 4.75 mA at fast_cold and
3.98 mA at fast_hot from the stress bench's 8 ns hold). The DC power over
mismatch is judged by an own check that stands in for the sign-off's, because
the sign-off's extracted netlist gives the joined HBTs one mismatch draw each.
