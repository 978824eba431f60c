# Stage 3 load-pull at slow_cold

Made by `make loadpull` (benches/loadpull.sp with scripts/loadpull.tcl, run by
`signoff sim signoff/shurra.toml loadpull --corner slow_cold`) on the
extracted core, 2026-12-22, with IREF at its slow_cold value of 77 uA, so
stage 3 idles near 17 mA.

Stage 3 of pa_core is driven from an EMF behind 10 ohm through an ideal 40 pH
coil. Its collector sees an ideal 118 pH coil to vccd3 in parallel with the
load resistor, which resonates the extracted collector node (57.8 fF at idle
and typical, Q2's output capacitance and the drawn wiring, from a scratch AC
deck on the extracted core) with the 2 fF wire to the coil. Stages 1 and 2 idle on ideal feeds. The figures are at Q2's
collector, before the output network's loss, with the input steps placed as in
the compression bench around each load's own probed input P1dB.

| load (ohm) | output P1dB (dBm) | saturated output (dBm) | small-signal gain (dB) |
|---|---|---|---|
| 30 | 9.466 | 13.084 | 13.830 |
| 38 | 9.785 | 12.881 | 14.794 |
| 46 | 9.776 | 12.567 | 15.555 |
| 54 | 9.593 | 12.187 | 16.182 |
| 62 | 9.317 | 11.797 | 16.708 |
| 70 | 8.987 | 11.408 | 17.161 |
| 80 | 8.544 | 10.954 | 17.643 |

P1dB is flat between 38 and 46 ohm and falls on either side, and saturated
power falls as the load rises. On the schematic the peak sat at 46 ohm
(9.77 dBm); the drawn core moves it little. The output network (50 pH choke,
90 fF collector shunt, 127 pH series coil, 1 pF block, pad and 50 ohm)
presents 47.05 ohm in parallel form at 60 GHz at typical (the load deck of
`make tune` on the extracted core), 0.01 dB from the best P1dB.

The whole amplifier at slow_cold gives an output P1dB of +7.51 dBm at the pad
on the extracted core (compression bench, `signoff sim signoff/shurra.toml
compression --corner slow_cold`).
