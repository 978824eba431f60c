# Stage 3 load-pull at slow_cold

Made by `make loadpull` (benches/loadpull.sp with scripts/loadpull.tcl, run by
`signoff sim signoff/shurra.toml loadpull --corner slow_cold`), schematic,
2026-12-22, with the revised stage (Vbe multiplier on Q2's base, 2 pF local
base capacitor, eight Nx = 2 Q1 instances) and IREF at its slow_cold value of
77 uA, so stage 3 idles near 17 mA.

Stage 3 of pa_core is driven from an EMF behind 10 ohm through an ideal 40 pH
coil; its collector sees an ideal 135 pH coil to vccd3 in parallel with the
load resistor; stages 1 and 2 idle on ideal feeds. The figures are at Q2's
collector, before the output network's loss. Input steps as in the compression
bench, placed around each load's own probed input P1dB.

| load (ohm) | output P1dB (dBm) | saturated output (dBm) | small-signal gain (dB) |
|---|---|---|---|
| 30 | 9.177 | 13.170 | 14.697 |
| 38 | 9.665 | 13.056 | 15.643 |
| 46 | 9.772 | 12.819 | 16.393 |
| 54 | 9.695 | 12.526 | 17.009 |
| 62 | 9.509 | 12.194 | 17.529 |
| 70 | 9.258 | 11.857 | 17.978 |
| 80 | 8.899 | 11.445 | 18.461 |

P1dB peaks near 46 ohm and saturated power falls as the load rises. The first
design peaked near 62 ohm; the raised held base leaves Q2 about 0.35 V less
headroom at slow_cold, which moves the optimum down. The output network (65 pH
choke, 90 fF collector shunt, 130 pH series coil, 1 pF block, pad and 50 ohm)
presents 47.2 ohm in parallel form at 60 GHz (an AC run of netlist/match_out.spice
alone at typical, outside the project's benches), within 0.1 dB of the best
P1dB.

The whole amplifier at slow_cold gives an output P1dB of +6.55 dBm at the pad
(compression bench, `signoff sim signoff/shurra.toml compression --corner
slow_cold`).
