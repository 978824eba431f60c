# Shurra

Shurra is a single-ended 60 GHz transmit power amplifier IP on IHP SG13G2 for
a short-range gigabit radio. It drives a 50 ohm antenna port from a 50 ohm
source with three npn13G2 cascode stages, a double-stub input match, two
inter-stage networks and a low-pass output network set by load-pull. Each
stage is biased as a replica of a reference current drawn out of IREF. The
design ports the three-stage CMOS amplifier of "A Wideband Millimeter-Wave
Power Amplifier With 20 dB Linear Power Gain and +8 dBm Maximum Saturated
Output Power" (Section II) to HBTs; each cascode base is held by a decoupled
low-impedance bias, so the top device's swing is bounded by its common-base
rating.

```
                   IREF (100 uA out at 27 C)      VCC 2.3 to 2.7 V
                     |                              |
                ref_mirror (hv PMOS) -- replica and Vbe multiplier of each stage, VCC decoupling and damper
                     |
RFIN -+- Cblock - Lseries -+- [stage 1] - inter 1 - [stage 2] - inter 2 - [stage 3] -+- Lseries - Cblock -+- RFOUT
      |                    |   7 mA                  10 mA                 22 mA    |                    |
   Lstub1               Lstub2                                                 Lchoke, Cshunt      50 ohm antenna
      |                    |                                                        |
  input pad ground       bias1                                                    vccd3
                           |<------------------------ pa_core ----------------------->|
```

Each stage is the cascode cell (cells/cascode.sch): Q1 of 16 emitters as eight
Nx = 2 npn13G2 against a replica of two emitters, Q2 of 16 emitters as two
Nx = 8, an 8 ohm base resistor per stage that sets the stage gain and the
input Q, and Q2's base held by a local 2 pF cap_cmim behind a 30 ohm rppd from
a Vbe multiplier. The drivers are fed from VCC through 10 ohm into 3 pF and
stage 3 through 1.6 ohm into 30 pF; the core's VCC carries 15 pF and a 30 pF,
4 ohm damper. A 90 fF shunt at stage 3's collector shorts the harmonics. Coils
are lumped models with Q = 12 at 60 GHz (netlist/coil.spice) and sit outside
the core.

## Pins

| pin | direction | range |
|---|---|---|
| RFIN | input | 50 ohm, DC grounded through Lstub1; rated maximum -5 dBm available |
| RFOUT | output | 50 ohm load, DC grounded through the load |
| VCC | supply | 2.3 to 2.7 V, fed through a bond wire of up to 1 nH |
| IREF | bias, current drawn out | 100 uA at 27 C, rising as absolute temperature to the 1.5 (77 uA at -20 C, 130 uA at 85 C) |
| GND | ground | core plane; the input and output pads keep their own grounds, which may share at most 0.4 pH |

## Results at typical

Extracted core (pa_core drawn in layout/pa_core.tcl, extracted by Magic through
signoff with coupling capacitance, parallel MOS fingers merged by `make
extract`; the matching networks, coils and the 2 fF port-to-coil wires stay
schematic) in the bench environment (benches/env.inc: VCC through 1 nH and
0.2 ohm, each port on its own pad ground), typical corner, 2.5 V, 27 C, from
`signoff sim signoff/shurra.toml BENCH --corner tt` for the sparam,
compression, idle and stress benches on 2026-12-22.

| row | specification | Shurra, extracted, typical |
|---|---|---|
| abs(S21) at 60 GHz | 15 dB at least | 28.48 dB |
| lowest abs(S21), 58 to 63 GHz | 15 dB at least | 28.24 dB |
| -3 dB band | covers 58 to 63 GHz | 51.4 to 70.2 GHz |
| highest abs(S11), 58 to 63 GHz | -7 dB at most | -12.29 dB |
| highest abs(S12), 30 to 70 GHz | -40 dB at most | -87.8 dB |
| lowest Rollett K, 1 to 110 GHz | above 1 | 93.8 |
| highest abs(Delta), 1 to 110 GHz | below 1 | 0.9795 |
| gain from the lowest compression step | 15 dB at least | 28.44 dB |
| output P1dB at 60 GHz | +4 dBm at least | +10.35 dBm |
| saturated output power (stretch) | +9 dBm at least | +12.69 dBm |
| peak PAE (stretch) | 10 % at least | 11.6 % |
| DC power, no drive | 130 mW at most | 113.7 mW |
| peak Vcb of any HBT at -5 dBm in | 3.8 V at most (BVCBO) | 2.50 V |
| current per emitter at -5 dBm in | 3.5 mA at most (ICMAX) | 2.82 mA |

Every row holds at all five corners on the extracted core except the current
per emitter at the rated input, which reaches 4.75 mA at fast_cold and
3.98 mA at fast_hot and is listed in signoff/pending. The corner figures,
schematic beside extracted, the gain spread, the mismatch, the shared-return
sweep and the stress records are in doc/design_notes.md, and the load-pull is
in doc/loadpull.md. No figure here comes from the behavioural model, which is
not built yet.

![S21 of the extracted layout at five corners](doc/s21.png)

## Drawn core

![pa_core layout](doc/layout.png)

pa_core is drawn by layout/pa_core.tcl (`make layout`) from KLayout PCells of
the kit, and signed off alone by signoff/pa_core.toml (DRC, LVS and the idle
power of the core with its coils). The three stages sit along the top edge in
signal order, each with its bias, b, c and vccd lines leaving on TopMetal2 at
that edge toward the coils. Stage 1 is nearest the input's ground pads and
stage 3 nearest the output's. The tiled decoupling (Cdamp, Cvcc and stage 3's
vccd caps) fills the middle, and the reference mirror runs along the bottom
edge with the VCC and IREF pins.

| figure | value | run |
|---|---|---|
| core area (pa_core.area_um2) | 134,248 um2 (0.134 mm2) | `signoff run signoff/pa_core.toml` |
| wiring capacitance (pa_core.wiring_fF) | 2,636 fF | same |
| core DC power at typical (core_pdc) | 113.69 mW | same, benches/core_idle.sp |

## Commands

    make sim      netlist the cells, draw and extract the core, run S-parameters and compression at typical, print the results table
    make check    what CI runs: the Tcl tests, then signoff run on every configuration in signoff/

Longer records, run outside CI:

| target | what it runs |
|---|---|
| `make tune` | Nelder-Mead search of the matching networks at typical, into netlist/networks.spice |
| `make ground` | S-parameters with a return shared by both ports, 0 to 50 pH, at every corner |
| `make mismatch` | idle bench over 200 fixed seeds at typical, mean and sigma of the DC power |
| `make factors` | S-parameters one corner factor at a time (sweeps/corners.toml) |
| `make crossings` | sparam and idle at the crossings of the ranges (sweeps/corners.toml) |
| `make kick` | a 40 mA step drawn from VCC at fast_cold |
| `make loadpull` | stage 3 load-pull at slow_cold |
| `make amam` | AM-AM and AM-PM of the behavioural model at every corner, 1 dB steps up to -5 dBm (doc/model_records.md) |
| `make twotone` | two tones 100 MHz apart through the behavioural model at every corner, IM3 and OIP3 (doc/model_records.md) |
| `make layout` | draw pa_core into build/layout/pa_core.gds |
| `make extract` | Magic's extraction of pa_core through signoff, with its parallel MOS fingers merged |
| `make stress` | the stress bench held 30 ns at every corner, five runs side by side, into the per-HBT table build/stress.txt |
| `make touchstone` | S-parameters at every corner as build/touchstone/shurra_CORNER.s2p |
| `make plots` | redraw doc/layout.png from the drawn core, doc/s21.png from the Touchstone files and doc/amam.png from build/amam |
| `make test` | the Tcl tests alone; the last line is `N passed, N failed` |

## Tools

The project needs the IHP SG13G2 kit under PDK_ROOT, ngspice, xschem, Magic,
KLayout, tclsh with tcltest, gnuplot (Debian's gnuplot-nox), make, and
`signoff`, the sign-off command that judges every row of the specification at
every corner. Only a last line of SIGNOFF PASS
from `signoff run` is signed off; SIGNOFF OPEN means that all that failed is on
the pending list, which is not a sign-off.

## Layout of the project

| folder | holds |
|---|---|
| cells/ | xschem leaf cells: cascode, bias_mirror, cascode_bias, ref_mirror |
| layout/ | Magic Tcl floorplan of pa_core, the KLayout device generator and the layout plot |
| netlist/ | SPICE levels: coil model, pa_stage, pa_core, matching networks, top level, network values |
| benches/ | ngspice decks: sparam, compression, idle, stress, kick, loadpull, core_idle, and the bench environment |
| scripts/ | Tcl: rawfile reader, compression, load-pull, network search, mismatch, shared-return and stress records, MOS finger merge, and gnuplot scripts for the S21 and AM-AM plots |
| sweeps/ | corners outside the sign-off: crossings and one-factor runs |
| tests/ | tcltest suites; their decks and stand-ins in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | design review table, design notes, load-pull record |
