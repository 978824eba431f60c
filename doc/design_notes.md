# Shurra design notes

Design failures met on the way, each with its cause and fix, and the records
that the review asked for. Every figure is from the schematic (pa_core from
its xschem cells, estimated 8 fF wire loads), run with `signoff sim
signoff/shurra.toml BENCH --corner CORNER` on 2026-12-22 unless it says
otherwise. Figures marked "scratch" come from ngspice decks kept outside the
project while designing (a single stage extracted as a two-port, or the whole
amplifier with trial network values), on the same schematic netlists and kit
models; those decks are not committed, so those figures cannot be rerun from
the project as it stands.

## Failures

### Every stage oscillated on its own: negative output conductance
The first cut had a 30 ohm rppd between the stack's 2 pF decap and Q2's base,
and nothing else at the base. Each stage, extracted alone as a two-port at
typical (scratch), showed a negative output conductance from 19 to 75 GHz (down to
-1.0 mS at 60 GHz for stage 3). With the first network values the amplifier
had 60 dB of gain near 40 GHz (scratch), |S22| above 0 dB at 22 and 37 GHz, K down to
0.003 and |Delta| up to 1.53. Cause: a resistive base impedance on a common-base
HBT feeds Cbc back with the wrong phase. A first fix, cutting the rppd to 4 ohm,
held at typical but left -0.17 mS at fast_cold (scratch), where the output
port showed |S22| of +0.36 dB and K of -161 from 49 to 64 GHz (sparam bench at
fast_cold on that design). Fix: a local 1 pF cap_cmim
at Q2's base inside the cascode cell, with the 30 ohm rppd kept between it and
the stack decap as the damping the plan wanted. Stage 3's output conductance is
then +0.8 mS at 60 GHz at fast_cold and positive from 1 to 110 GHz (scratch).

### Too much gain, too narrow a band
Q1's input is about 2.3 - j13 ohm at 60 GHz, a Q near 6, and each stage alone
had a maximum stable gain of 17 to 27 dB (scratch, typical). Matching that input from a
kilo-ohm collector gave a narrow peak of about 50 dB (scratch) that moved with
every value.
Fix: a 16 ohm rppd in each Q1 half's base (8 ohm per stage), which makes the
input about 12 - j15 ohm (scratch), cuts each stage to about 9 dB in the amplifier and
lets the networks cover 47 to 80 GHz at typical.

### Hand-set network values
The first values were set by hand from single-stage estimates and missed the
band by about 15 GHz (scratch: gain peak at 46 GHz). The values in netlist/shurra.spice come from a Nelder-Mead
search over the twelve coils and caps on the whole amplifier's S-parameters at
typical (goal: 27 to 29.5 dB from 57 to 64 GHz, S11 below -13 dB, K above 1.5,
the gain peak within 2 dB of 61.5 GHz, coils of 20 to 300 pH, stage 3's
collector load within 1.5 ohm of the load-pull choice). The search script ran
outside the project on ngspice and is not committed; its result was then run
through every bench at every corner with signoff sim.

### The load in the plan was too low
The plan put stage 3's load at 34 to 40 ohm from a 0.7 V swing estimate. The
load-pull at slow_cold (doc/loadpull.md) puts the best P1dB near 62 ohm and
the best saturated power at 54 to 62 ohm. Fix: the output network was re-tuned
for about 55 ohm; the output P1dB at slow_cold rose from +8.2 dBm (38 ohm,
first network, compression bench at commit 0df800b) to +9.7 dBm.

### Bench errors seen in the first CI run
- compression.sp read a .param from the control block, so the step level came
  out empty and ngspice stopped at 'alterparam pref='. Fix: the expected
  output P1dB is a vector in the control block.
- idle.sp measured par('-v(vcc)*i(vcc)*1000'), which control-mode meas does
  not take. Fix: the power is a let vector first.
- loadpull.sp wrote loadpull_$rl.raw, which ngspice reads as the variable
  'rl.raw'. Fix: no extension on those rawfiles.

### Edge test tilted by the pads
The first tank test of the -3 dB edges read both edges 0.25 GHz low: the 30 fF
pads at both ports tilt a 50 ohm response by about 0.2 dB across the band.
Fix: the test removes the pads along with the amplifier, since it checks the
edge search and not the pads.

## Records

### R6: S-parameters at slow_hot and fast_cold
| corner | S21 at 60 GHz | lowest S21, 58 to 63 GHz | -3 dB band | S11 max | K min | abs(Delta) max |
|---|---|---|---|---|---|---|
| tt | 28.54 dB | 28.40 dB | 46.5 to 80.1 GHz | -12.96 dB | 1737 | 0.9798 |
| slow_hot | 17.73 dB | 17.50 dB | 41.2 to 77.1 GHz | -11.67 dB | 5638 | 0.9766 |
| fast_cold | 38.11 dB | 37.77 dB | 50.4 to 82.3 GHz | -15.34 dB | 560 | 0.9821 |

The lowest K lies at fast_cold as the review expected. |Delta| peaks at 1 GHz,
where both DC-blocked ports reflect almost fully. slow_hot keeps 2.7 dB over
the 15 dB row, less than the 5 dB the plan budgeted (20 dB at slow_hot); the
typical gain sits at the plan's 28 dB, and the spread from slow_hot to
fast_cold is 20 dB instead of 16 dB. Over the 20 mismatch samples at typical,
S21 at 60 GHz runs from 26.24 to 30.13 dB and S11 reaches -9.06 dB.
S12 near -122 dB is a schematic figure: no ground, supply or substrate
coupling is modelled, so the drawn core will set the real isolation.

### Compression at every corner, and its CPU time
| corner | gain | output P1dB | saturated | PAE | peak Vce Q1 | peak Vcb Q2 | CPU |
|---|---|---|---|---|---|---|---|
| tt | 28.54 dB | 10.98 dBm | 12.58 dBm | 14.6 % | 0.92 V | 2.37 V | 9.9 s |
| slow_cold | 25.78 dB | 9.67 dBm | 11.86 dBm | 13.7 % | 0.95 V | 1.99 V | 11.5 s |
| slow_hot | 17.71 dB | 7.05 dBm | 10.49 dBm | 9.2 % | 0.83 V | 1.99 V | 11.8 s |
| fast_cold | 38.13 dB | 13.14 dBm | 13.40 dBm | 16.0 % | 0.98 V | 2.68 V | 14.5 s |
| fast_hot | 30.80 dB | 12.77 dBm | 13.27 dBm | 15.1 % | 0.93 V | 2.76 V | 12.7 s |

CPU is the user time of `signoff sim ... compression` (one ngspice run and its
post script) on this machine; the budget is 45 s a run. The peaks come from
the 40-cycle top step, not from a thermal steady state (review R12). Q2's
collector-emitter peak reaches 3.48 V at fast_cold, above BVCEO, as the held
base allows; its collector-base peak stays under the 3.0 V budget.

### Idle at typical
pdc 105.15 mW; stage currents 7.06, 9.93 and 21.94 mA (idle bench). The
mirror copies ob1 to ob3 sit 2 to 6% above a sixteenth of the target currents,
because each QR feed also carries its Q1 pair's base current; with exact
ratios the stages ran at 6.87, 9.74 and 20.71 mA.

Over the 20 mismatch samples pdc runs from 92.9 to 123.6 mW and stage 3 from
17.5 to 29.0 mA (sigma 2.9 mA). The spread comes with QR being one emitter
against Q1's sixteen; it leaves 6.4 mW on the pdc_mismatch row and is the
first thing to look at when the corners and mismatch are closed.
