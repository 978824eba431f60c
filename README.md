# Shurra

Shurra is a single-ended 60 GHz transmit power amplifier IP on IHP SG13G2 for
a short-range gigabit radio. It drives a 50 ohm antenna port from a 50 ohm
source with three npn13G2 cascode stages, a double-stub input match, two
inter-stage networks and an output network set by load-pull. Each stage is
biased as a replica of a 100 uA reference current. The design ports the
three-stage CMOS amplifier of "A Wideband Millimeter-Wave Power Amplifier With
20 dB Linear Power Gain and +8 dBm Maximum Saturated Output Power" (Section II)
to HBTs; each cascode base is held by a decoupled low-impedance bias, so the
top device's swing is bounded by its common-base rating.

```
                   IREF (100 uA out)      VCC 2.3 to 2.7 V
                     |                     |
                ref_mirror (hv PMOS) -- QR replica and diode stack of each stage
                     |
RFIN -+- Cblock - Lseries -+- [stage 1] - inter 1 - [stage 2] - inter 2 - [stage 3] -+- Lseries - Cblock -+- RFOUT
      |                    |   7 mA                  10 mA                 22 mA    |                    |
   Lstub1               Lstub2                                                  Lchoke              50 ohm antenna
      |                    |                                                        |
     GND                 bias1                                                    vccd3
                           |<------------------------ pa_core ----------------------->|
```

Each stage is the cascode cell (cells/cascode.sch): Q1 and Q2 of 16 emitters
each, built as two Nx = 8 npn13G2, an 8 ohm base resistor per stage that sets
the stage gain and the input Q, and Q2's base held by a local 1 pF cap_cmim
behind a 30 ohm rppd from the two-Vbe stack. Coils are lumped models with
Q = 12 at 60 GHz (netlist/coil.spice) and sit outside the core.

## Results at typical

Schematic (pa_core from its xschem cells, 8 fF estimated wire loads at each RF
port), typical corner, 2.5 V, 27 C, made by `make sim` and, for the DC power,
`signoff sim signoff/shurra.toml idle --corner tt`, on 2026-12-22.

| row | specification | Shurra, schematic, typical |
|---|---|---|
| abs(S21) at 60 GHz | 15 dB at least | 28.54 dB |
| lowest abs(S21), 58 to 63 GHz | 15 dB at least | 28.40 dB |
| -3 dB band | covers 58 to 63 GHz | 46.5 to 80.1 GHz |
| highest abs(S11), 58 to 63 GHz | -7 dB at most | -12.96 dB |
| highest abs(S12), 30 to 70 GHz | -40 dB at most | -121.9 dB |
| lowest Rollett K, 1 to 110 GHz | above 1 | 1737 |
| highest abs(Delta), 1 to 110 GHz | below 1 | 0.9798 |
| gain from the lowest compression step | 15 dB at least | 28.54 dB |
| output P1dB at 60 GHz | +4 dBm at least | +10.98 dBm |
| saturated output power (stretch) | +9 dBm at least | +12.58 dBm |
| peak PAE (stretch) | 10 % at least | 14.6 % |
| DC power, no drive | 130 mW at most | 105.2 mW |

The other corners, the mismatch runs and the load-pull are in
doc/design_notes.md and doc/loadpull.md. No figure here comes from the drawn
core or from the behavioural model, neither of which is built yet; what is
still open stands in signoff/pending.

## Commands

    make sim      netlist the cells, run S-parameters and compression at typical, print the results table
    make check    what CI runs: the Tcl tests, then signoff run on every configuration in signoff/

`make loadpull` runs the stage 3 load-pull at slow_cold, and `make test` the
Tcl tests alone, whose last line is `N passed, N failed`.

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
| netlist/ | SPICE levels: coil model, pa_stage, pa_core, matching networks, top level |
| benches/ | ngspice decks: sparam, compression, idle, loadpull, stress |
| scripts/ | Tcl: rawfile reader, compression and load-pull measurement |
| tests/ | tcltest suites; their decks and stand-in circuits in tests/cases/ |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | design review table, design notes, load-pull record |
