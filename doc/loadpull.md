# Stage 3 load-pull at slow_cold

Made by `make loadpull` (benches/loadpull.sp with scripts/loadpull.tcl, run by
`signoff sim signoff/shurra.toml loadpull --corner slow_cold`), schematic,
2026-12-22, with the cascode cell that has the local 1 pF base capacitor.

Stage 3 of pa_core is driven from an EMF behind 10 ohm through an ideal 40 pH
coil; its collector sees an ideal 135 pH coil to vccd3 in parallel with the
load resistor; stages 1 and 2 idle on ideal feeds. The figures are at Q2's
collector, before the output network's loss. Input steps as in the compression
bench, placed around each load's own expected input P1dB.

| load (ohm) | output P1dB (dBm) | saturated output (dBm) | small-signal gain (dB) |
|---|---|---|---|
| 30 | 9.685 | 11.981 | 14.457 |
| 38 | 10.599 | 12.660 | 15.346 |
| 46 | 11.160 | 12.995 | 16.041 |
| 54 | 11.462 | 13.111 | 16.603 |
| 62 | 11.554 | 13.105 | 17.071 |
| 70 | 11.500 | 13.033 | 17.467 |
| 80 | 11.302 | 12.883 | 17.887 |

P1dB peaks near 62 ohm and saturated power between 54 and 62 ohm. The output
network (300 pH choke, 133 pH series coil, 1 pF block, pad and 50 ohm) presents
about 55 ohm in parallel form at 60 GHz, 0.1 dB below the best P1dB with less
collector swing than 62 ohm would need. The hand estimate of 34 to 40 ohm
assumed a 0.7 V swing limit; the transistors reach further before they
compress, and the stage's current rises under drive.

The whole amplifier at slow_cold then gives an output P1dB of +9.34 dBm at the
pad (compression bench, schematic, `signoff sim signoff/shurra.toml
compression --corner slow_cold`).
