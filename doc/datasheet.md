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

IREF's law keeps the stage currents and gains close over temperature: with a
constant reference the stages lose current where the replica's Vbe falls.
Every bench draws IREF from the law above through benches/env.inc.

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

@@CORNERS@@

## Behavioural model

model/shurra.va is a Verilog-A model compiled by OpenVAF (`make model`) with
four pins, RFIN, RFOUT, VCC and GND. It has a 50 ohm input, a linear gain
through two equal resonators, a smooth compression of the carrier's envelope
between them (Rapp's curve, with a phase turn that grows with compression)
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
| psat_dbm | saturated output power at the centre (dBm) | 12.91 | 10.76 | 11.56 | 14.40 | 14.69 |
| knee | Rapp's smoothness | 1.74 | 1.50 | 1.55 | 1.76 | 1.96 |
| ampm_deg | phase turn at full saturation (degrees) | -58.3 | -26.9 | -40.8 | -81.9 | -86.4 |
| idc | supply current without drive (mA) | 45.5 | 35.0 | 54.8 | 37.0 | 60.0 |

The model leaves out the rise of the supply current under drive (see DC
power under drive below), the output match (its output is 50 ohm) and any
response outside the band beyond its two resonators. For S-parameters from 1
to 110 GHz, `make touchstone` writes the extracted core's files.

@@MODELRECORDS@@

## HBT stress at the rated input

@@STRESS@@

## DC power under drive

@@DCDRIVE@@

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
  outside the drawn core. Their values are in netlist/networks.spice and the
  coils must have a Q of 12 or more at 60 GHz. Wires from the core's ports to
  the coils were estimated at 2 fF each (20 um of TopMetal2).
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
| output stage | same device as the drivers | 32-emitter cascode with a harmonic short | more current for P1dB, and a lower harmonic voltage at Q2's collector for its Vcb rating |
| supply | 2 V | 2.3 to 2.7 V | headroom of two stacked HBTs |
| bias reference | a current | a current rising as absolute temperature to the 1.5 | keeps gain and P1dB within the limits at both temperature ends |

## Open items

One row of the specification's sign-off is not met and stays on the pending
list: the mean current per emitter at the rated input exceeds the kit's
ICMAX of 3.5 mA at the fast corners (extracted, 4.75 mA at fast_cold and
3.98 mA at fast_hot from the stress bench's 8 ns hold). The DC power over
mismatch is judged by an own check that stands in for the sign-off's, because
the sign-off's extracted netlist gives the joined HBTs one mismatch draw each.
