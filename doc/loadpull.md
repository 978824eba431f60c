# Stage 3 load-pull at slow_cold

Made by `make loadpull` (benches/loadpull.sp with scripts/loadpull.tcl, run by
`signoff sim signoff/shurra.toml loadpull --corner slow_cold`) on the
extracted core drawn for its currents, 2026-12-23, with IREF at its slow_cold value of 77 uA, so
stage 3 idles near 17 mA. The core sits in the modelled die as in every
bench: its eight grounds on their returns and the lines at its pins.

Stage 3 of pa_core is driven from an EMF behind 10 ohm through an ideal 40 pH
coil. Its collector sees an ideal 118 pH coil to vccd3 in parallel with the
load resistor, which resonates the extracted collector node (57.8 fF at idle
and typical, Q2's output capacitance and the drawn wiring, from a scratch AC
deck on the extracted core) with the 2 fF wire to the coil. Stages 1 and 2 idle on ideal feeds. The figures are at Q2's
collector, before the output network's loss, with the input steps placed as in
the compression bench around each load's own probed input P1dB.

| load (ohm) | output P1dB (dBm) | saturated output (dBm) | small-signal gain (dB) |
|---|---|---|---|
| 30 | 9.727 | 13.072 | 11.492 |
| 38 | 9.852 | 12.787 | 12.546 |
| 46 | 9.744 | 12.400 | 13.400 |
| 54 | 9.503 | 11.953 | 14.120 |
| 62 | 9.191 | 11.492 | 14.741 |
| 70 | 8.837 | 11.059 | 15.285 |
| 80 | 8.369 | 10.557 | 15.882 |

This is the core drawn for its currents, with its lines and returns
computed from the drawing. P1dB peaks at 38 ohm and stays within 0.13 dB of
it from 30 to 46 ohm, and saturated power falls as the load rises. On the
ground revision's drawing the best P1dB was 10.47 dBm at 38 ohm and the
saturated power 13.14 dBm there; the drawn core's collector carries more
wiring (35.7 fF summed over the extraction's capacitors on c3, against
24.1 fF), and the 118 pH tank, set for the first drawn core's collector
node, was not re-tuned. The search's load target follows this load-pull:
the output network (45 pH choke, 90 fF collector shunt, 97 pH series coil,
1 pF block, pad and 50 ohm) presents 38.25 ohm in parallel form at 60 GHz
at typical (the load deck of `make tune` on the extracted core), the best
P1dB here.

The whole amplifier at slow_cold gives an output P1dB of +5.61 dBm at the
pad on the extracted core (compression bench, `signoff sim
signoff/shurra.toml compression --corner slow_cold`). The 4.2 dB between
the collector's P1dB here and the pad's is the output network's loss and
the drivers' share of the compression.
