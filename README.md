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
RFIN --[ input match ]--[ stage 1 ]--[ inter 1 ]--[ stage 2 ]--[ inter 2 ]--[ stage 3 ]--[ output match ]-- RFOUT
                            |                         |                         |
                            +------------ replica and cascode bias <-- IREF ----+      VCC 2.3 to 2.7 V
                            |<----------------- pa_core (drawn) ------------------>|
```

The stages, their bias and the decoupling form the drawn core, pa_core; the
matching networks are lumped coils (Q = 12) and cap_cmim capacitors around it.
Stage 1's collector reaches its network through a 5 ohm rppd, which damps a
resonance near 145 GHz where the amplifier would otherwise oscillate with no
drive at the fast corners.

A high-power variant replaces stage 3 by two cascodes of the same cell,
split from stage 2 and combined into RFOUT, for about 2.2 dB more saturated
output at the same idle power. The sign-off configuration's variable
chooses it (`signoff run signoff/shurra.toml -D variant=hp`, or
`VARIANT=hp` for the make targets); its core, pa_core_hp, is not drawn yet,
so it is judged on its schematic with estimated lines.
The datasheet, doc/datasheet.md, gives the full block diagram, the pins and
IREF's law, the corner table, the HBT stress at the rated input, the model's
parameters and the integration rules.

## Results at typical

From `signoff run signoff/shurra.toml` on 2026-12-24 and `signoff run
signoff/shurra.toml -D variant=hp` on 2026-12-23 (the sparam, compression,
idle and model benches at typical, 2.5 V and 27 C, are what `make sim` and
`make sim VARIANT=hp` run). The high-power variant's figures are
**schematic**, with the lines of netlist/wires_hp.spice. Every figure of
the base variant but the last is **extracted**: pa_core
drawn in layout/pa_core.tcl and extracted by Magic through signoff with
coupling capacitance, which is a capacitance-only extraction, inside the
schematic networks and coils and the modelled die around it
(benches/env.inc): VCC through 1 nH and 0.2 ohm, each RF port on its own
pad ground, each of the core's eight grounds on its own return, each line
from a core pin to what it feeds as a series inductance, both computed by
the layout script from the drawn runs (build/layout/pa_core.wires.spice,
mutual terms left out), and the substrate's spreading resistance under
every net's substrate capacitance (scripts/substrate.tcl). The last row
compares the behavioural model with the transistors.

| row | specification | base variant at typical (extracted) | high-power variant at typical (schematic) |
|---|---|---|---|
| abs(S21) at 60 GHz | 15 dB at least | 27.68 dB | 28.08 dB |
| lowest abs(S21), 58 to 63 GHz | 15 dB at least | 26.61 dB | 27.96 dB |
| -3 dB band | covers 58 to 63 GHz | 53.8 to 65.8 GHz | 39.1 to 72.8 GHz |
| highest abs(S11), 58 to 63 GHz | -7 dB at most | -14.05 dB | -16.50 dB |
| highest abs(S12), 30 to 70 GHz | -40 dB at most | -50.91 dB | -57.00 dB |
| lowest Rollett K, 1 to 110 GHz | above 1 | 4.08 | 3.65 |
| highest abs(Delta), 1 to 110 GHz | below 1 | 0.9905 | 0.9963 |
| gain from the lowest compression step | 15 dB at least | 27.61 dB | 28.05 dB |
| output P1dB at 60 GHz | +4 dBm at least | +8.31 dBm | +9.73 dBm |
| saturated output power (stretch) | +9 dBm at least | +12.68 dBm | +14.91 dBm |
| peak PAE (stretch) | 10 % at least | 11.9 % | 12.7 % |
| DC power, no drive | 130 mW at most | 112.2 mW | 114.3 mW |
| ring-down 2 to 3 ns after a 1 ps pulse, no drive (the project's row) | 0.001 of the first response at most | 4.4e-6 | not run |
| model's output P1dB against the transistors' | within 1 dB | 0.02 dB | 0.01 dB |

Every row of the specification and every row of the project's own holds at
all five corners on the extracted core. With no drive the base variant
rings down at every corner, and its K and mu stay above 1 from 110 to
300 GHz, where no row reads them; the high-power variant has not been
kicked. The drawing takes every supply,
ground, collector and emitter strap's width and via count from a table of
its current at the rated input (layout/currents.tcl), which
tests/current.test holds within the kit's current-density limits.
The high-power variant holds every row of the specification and of the
project's own at every corner on its schematic, and its HBTs stay within
their ratings into a 3:1 load at any phase at the fast corners; its
sign-off ends SIGNOFF PASS. signoff/pending lists the parts not built yet:
the variant's drawing, and stability on a substrate model that holds the
silicon's own capacitance (datasheet, Integration rules). The datasheet has
both variants' tables at every corner.

![S21 of the extracted layout at five corners](doc/s21.png)

## Documents

| document | what it holds |
|---|---|
| doc/datasheet.md | the IP for an integrator: block diagram, functions, pins, bench environment, corner table, behavioural model, HBT stress, area, integration rules, what changed from the CMOS original |
| doc/design_notes.md | design failures with their causes and fixes, and the records of every run |
| doc/design_review.rst | the review's findings and what covers each |
| doc/model_records.md | AM-AM, AM-PM and two-tone records of the behavioural model |
| doc/loadpull.md | stage 3's load-pull |

The PNG plots in doc/ are drawn by `make plots` (layout/plot.py, scripts/s21.gp,
scripts/amam.gp), and model/corners.spice is written by `make fit`.

## Commands

    make sim      netlist the cells, compile the model, draw and extract the core, run the sparam, compression, idle and model benches at typical, print the results table
    make check    what CI runs (.ci/run): the Tcl tests, then signoff run on every configuration in signoff/ and on the high-power variant

The targets below take `VARIANT=hp` for the high-power variant, whose
records carry the suffix _hp (build/rugged_hp.txt, for example); `make
tune`, `make layout` and `make extract` serve the base variant alone.

Longer records, run outside CI:

| target | what it runs |
|---|---|
| `make fit` | the model bench at every corner, gathered into model/corners.spice (model/corners_hp.spice with VARIANT=hp) |
| `make supply` | saturated output and peak PAE at typical at 2.3, 2.5 and 2.7 V, into build/supply.txt |
| `make model` | compile model/shurra.va with OpenVAF into build/model/shurra.osdi |
| `make tune` | Nelder-Mead search of the matching networks at typical, into netlist/networks.spice |
| `make ground` | S-parameters at every corner with a return shared by both ports swept from 0 to 50 pH, and with 0 to 20 pH added to each stage's device and then decoupling joints, one sweep at a time with the other joints at the benches' values |
| `make mismatch` | idle bench over 200 fixed seeds at typical on the sign-off's netlist, mean and sigma of the DC power |
| `make factors` | S-parameters one corner factor at a time (sweeps/corners.toml) |
| `make crossings` | sparam and idle at the crossings of the ranges (sweeps/corners.toml) |
| `make kick` | a 40 mA step drawn from VCC at fast_cold |
| `make loadpull` | stage 3 load-pull at slow_cold (each half of the pair with VARIANT=hp) |
| `make amam` | AM-AM and AM-PM of the behavioural model at every corner, 1 dB steps up to -5 dBm (doc/model_records.md) |
| `make twotone` | two tones 100 MHz apart through the behavioural model at every corner, IM3 and OIP3 (doc/model_records.md) |
| `make layout` | draw pa_core into build/layout/pa_core.gds from the current table, with its line and return inductances in build/layout/pa_core.wires.spice |
| `make extract` | Magic's extraction of pa_core through signoff, with its parallel MOS fingers merged and the substrate's spreading resistance added |
| `make rugged` | the rated input into a 3:1 load at eight phases at fast_cold and fast_hot, the stress bench's 8 ns hold, into build/rugged.txt |
| `make stress` | the stress bench held 30 ns at every corner, five runs side by side, into the per-HBT table build/stress.txt, the path-current record layout/stress_currents.txt and the current table's check build/currents.txt |
| `make touchstone` | S-parameters at every corner as build/touchstone/shurra_CORNER.s2p |
| `make plots` | redraw doc/layout.png from the drawn core, doc/s21.png from the Touchstone files and doc/amam.png from build/amam |
| `make test` | the Tcl tests alone; the last line is `N passed, N failed` |

## Tools

The project needs the IHP SG13G2 kit under PDK_ROOT, ngspice, OpenVAF,
xschem, Magic, KLayout, tclsh with tcltest, make, gnuplot (Debian's
gnuplot-nox, for `make plots` alone), and
`signoff`, the sign-off command that judges every row of the specification at
every corner. Only a last line of SIGNOFF PASS
from `signoff run` is signed off; SIGNOFF OPEN means that all that failed is on
the pending list, which is not a sign-off.

## Layout of the project

| folder | holds |
|---|---|
| cells/ | xschem leaf cells: cascode, bias_mirror, cascode_bias, ref_mirror, and ref_mirror_hp for the high-power variant |
| layout/ | Magic Tcl floorplan of pa_core, its current table and the stress record it is held to, the KLayout device generator and the layout plot |
| netlist/ | SPICE levels: coil model, pa_stage, pa_core and pa_core_hp, matching networks with the splitter and combiner, both top levels, each variant's network values and its file of values and lines (variant_base.spice, variant_hp.spice) |
| model/ | the behavioural model (Verilog-A) and its fitted parameters at every corner |
| benches/ | ngspice decks, each amplifier bench with a short deck per variant in base/ and hp/ that includes its top level, and the per-stage probes (stages.inc): sparam, compression, idle, stress (and the 3:1 loads of make rugged), ringdown (base only), kick, loadpull, core_idle, grounds, the model's steps, AM-AM and two-tone decks, and the bench environment (supply feed, pad grounds, the core's ground returns, line inductance, rated input) |
| scripts/ | Tcl: rawfile reader, compression, the model bench and its fit, AM-AM and two-tone sweeps, load-pull, network search, mismatch, ground-return, stress and ruggedness records, the current table's check, MOS finger merge, substrate resistance, and gnuplot scripts for the S21 and AM-AM plots |
| sweeps/ | corners outside the sign-off: crossings and one-factor runs |
| tests/ | tcltest suites; their decks and stand-ins in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configuration, locked limits, each variant's own rows and benches (rows/), pending list |
| doc/ | datasheet, design review table, design notes, model records, load-pull record, plots |
