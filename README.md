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

Schematic (pa_core from its xschem cells, 8 fF estimated wire loads at each RF
port) in the bench environment (benches/env.inc: VCC through 1 nH and
0.2 ohm, each port on its own pad ground), typical corner, 2.5 V, 27 C, made
by `make sim` on 2026-12-22, with the DC power from `signoff sim
signoff/shurra.toml idle --corner tt` and the stress figures from `signoff sim
signoff/shurra.toml stress --corner tt`.

| row | specification | Shurra, schematic, typical |
|---|---|---|
| abs(S21) at 60 GHz | 15 dB at least | 27.84 dB |
| lowest abs(S21), 58 to 63 GHz | 15 dB at least | 27.57 dB |
| -3 dB band | covers 58 to 63 GHz | 50.5 to 70.4 GHz |
| highest abs(S11), 58 to 63 GHz | -7 dB at most | -14.96 dB |
| highest abs(S12), 30 to 70 GHz | -40 dB at most | -91.7 dB |
| lowest Rollett K, 1 to 110 GHz | above 1 | 141.9 |
| highest abs(Delta), 1 to 110 GHz | below 1 | 0.9801 |
| gain from the lowest compression step | 15 dB at least | 27.81 dB |
| output P1dB at 60 GHz | +4 dBm at least | +9.85 dBm |
| saturated output power (stretch) | +9 dBm at least | +12.43 dBm |
| peak PAE (stretch) | 10 % at least | 10.8 % |
| DC power, no drive | 130 mW at most | 112.1 mW |
| peak Vcb of any HBT at -5 dBm in | 3.8 V at most (BVCBO) | 2.50 V |
| current per emitter at -5 dBm in | 3.5 mA at most (ICMAX) | 3.02 mA |

Every row holds at all five corners except the current per emitter at the
rated input, which reaches 5.13 mA at fast_cold and 4.46 mA at fast_hot and is
listed in signoff/pending. The corner figures, the gain spread, the mismatch,
the shared-return sweep and the stress records are in doc/design_notes.md;
the load-pull is in doc/loadpull.md. No figure here comes from the drawn core
or from the behavioural model, neither of which is built yet.

## Commands

    make sim      netlist the cells, run S-parameters and compression at typical, print the results table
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
| `make test` | the Tcl tests alone; the last line is `N passed, N failed` |

## Tools

The project needs the IHP SG13G2 kit under PDK_ROOT, ngspice, xschem, tclsh
with tcltest, make, and `signoff`, the sign-off command that judges every
row of the specification at every corner. Only a last line of SIGNOFF PASS
from `signoff run` is signed off; SIGNOFF OPEN means that all that failed is on
the pending list, which is not a sign-off.

## Layout of the project

| folder | holds |
|---|---|
| cells/ | xschem leaf cells: cascode, bias_mirror, cascode_bias, ref_mirror |
| netlist/ | SPICE levels: coil model, pa_stage, pa_core, matching networks, top level, network values |
| benches/ | ngspice decks: sparam, compression, idle, stress, kick, loadpull, and the bench environment |
| scripts/ | Tcl: rawfile reader, compression, load-pull, network search, mismatch and shared-return records |
| sweeps/ | corners outside the sign-off: crossings and one-factor runs |
| tests/ | tcltest suites; their decks and stand-ins in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | design review table, design notes, load-pull record |
