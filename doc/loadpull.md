# Stage 3 load-pull at slow_cold

Made by `make loadpull` (benches/loadpull.sp with scripts/loadpull.tcl, run by
`signoff sim signoff/shurra.toml loadpull --corner slow_cold`) on the
extracted core, 2026-12-23, with IREF at its slow_cold value of 77 uA, so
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
| 30 | 10.365 | 13.412 | 12.325 |
| 38 | 10.471 | 13.137 | 13.381 |
| 46 | 10.402 | 12.778 | 14.235 |
| 54 | 10.234 | 12.388 | 14.951 |
| 62 | 10.010 | 12.017 | 15.565 |
| 70 | 9.750 | 11.650 | 16.101 |
| 80 | 9.399 | 11.199 | 16.685 |

P1dB peaks at 38 ohm and stays within 0.1 dB of it from 30 to 46 ohm, and
saturated power falls as the load rises. On the first drawn core, judged on
one ground node, the best P1dB was 9.78 dBm at 38 to 46 ohm; stage 3's
device ground now degenerates it, which lowers its gain by about 1.4 dB and
raises its P1dB at the collector by about 0.7 dB. The 118 pH tank was set
for the first drawn core's collector node and was not re-tuned. The output
network (91 pH choke, 90 fF collector shunt, 113 pH series coil, 1 pF
block, pad and 50 ohm) presents 46.94 ohm in parallel form at 60 GHz at
typical (the load deck of `make tune` on the extracted core), within the
flat region.

The whole amplifier at slow_cold gives an output P1dB of +6.03 dBm at the
pad on the extracted core (compression bench, `signoff run
signoff/shurra.toml`). The 4.4 dB between the collector's P1dB here and the
pad's is the output network's loss and the drivers' share of the
compression.
