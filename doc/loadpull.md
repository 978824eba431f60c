# Stage 3 load-pull at slow_cold

Made by `make loadpull` (benches/loadpull.sp with scripts/loadpull.tcl, run by
`signoff sim signoff/shurra.toml loadpull --corner slow_cold`), schematic,
2026-12-22, with the cascode cell that has the local 1 pF base capacitor and
stage 3 at 21.9 mA (idle, typical).

Stage 3 of pa_core is driven from an EMF behind 10 ohm through an ideal 40 pH
coil; its collector sees an ideal 135 pH coil to vccd3 in parallel with the
load resistor; stages 1 and 2 idle on ideal feeds. The figures are at Q2's
collector, before the output network's loss. Input steps as in the compression
bench, placed around each load's own expected input P1dB.

| load (ohm) | output P1dB (dBm) | saturated output (dBm) | small-signal gain (dB) |
|---|---|---|---|
| 30 | 9.845 | 11.965 | 14.534 |
| 38 | 10.772 | 12.656 | 15.422 |
| 46 | 11.316 | 13.006 | 16.115 |
| 54 | 11.590 | 13.126 | 16.676 |
| 62 | 11.652 | 13.123 | 17.143 |
| 70 | 11.570 | 13.049 | 17.538 |
| 80 | 11.338 | 12.893 | 17.956 |

P1dB peaks near 62 ohm and saturated power between 54 and 62 ohm. The output
network (300 pH choke, 133 pH series coil, 1 pF block, pad and 50 ohm) presents
about 55 ohm in parallel form at 60 GHz (hand calculation from the coil model,
not a simulation), 0.06 dB below the best P1dB with less
collector swing than 62 ohm would need. The hand estimate of 34 to 40 ohm
assumed a 0.7 V swing limit; the transistors reach further before they
compress, and the stage's current rises under drive.

The whole amplifier at slow_cold then gives an output P1dB of +9.67 dBm at the
pad (compression bench, schematic, `signoff sim signoff/shurra.toml
compression --corner slow_cold`).
