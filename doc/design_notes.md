# Shurra design notes

Design failures met on the way, each with its cause and fix, and the records
that the review asked for. The current figures are from the extracted core
drawn for its currents and inductance (pa_core as drawn by layout/pa_core.tcl and extracted by
Magic through signoff with coupling capacitance, a capacitance-only
extraction, with the substrate's spreading resistance added by `make
extract`), inside the schematic networks and coils and the modelled die of
benches/env.inc, run with `signoff run` or `signoff sim
signoff/shurra.toml BENCH --corner CORNER` unless a section says otherwise:
on 2026-12-24 for Oscillation above the band, after stage 1's collector
damper went in, and on 2026-12-23 before it for the sections above that.
The records of the ground revision's drawing, of the first drawn core (one
ideal ground node) and of the schematic stage are kept below them, marked as
such. Figures marked
"scratch" come from ngspice decks kept outside the project while designing,
on the same netlists and kit models; those decks are not committed, so those
figures cannot be rerun from the project as it stands. Figures of the
behavioural model (model/shurra.va) are marked as model figures where they
appear.

## Failures of the first design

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
band by about 15 GHz (scratch: gain peak at 46 GHz). The first design's values
then came from a Nelder-Mead search run outside the project. That search is
now scripts/tune.tcl, run by `make tune` on the core netlist that signoff
hands it, with its goals and bounds at the top of the script; it writes
netlist/networks.spice.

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

## Failures in the bench environment

### The supply loop near 25 GHz
With VCC fed through 1 nH and 0.2 ohm and each port on its own pad ground,
the first design (and the revised stages before their supply was mended) was
unstable at every corner: K down to -146 near 22.75 GHz at tt and -70 near
24 GHz at fast_cold, with abs(S22) up to +14 dB (sparam bench). Scratch decks
that stiffened one node at a time with 1 nF showed the loop: stage 3's choke
returns to vccd3, vccd3 reaches the shared VCC node through 1.6 ohm, and VCC
feeds the drivers' vccd nodes, whose collectors drive stage 3 again.
Stiffening vccd3 or VCC alone stabilised it, stiffening vccd1 or vccd2 alone
did not. A resistor of 2 to 20 ohm in series with the vccd decaps made it
worse (scratch), and 10 to 25 pF more at vccd3 alone moved the peak without
removing it. The fix is resistive isolation in the drivers' feeds (10 ohm into
3 pF) together with stiff capacitance where stage 3's current returns: 30 pF
at vccd3 behind the 1.6 ohm feed and 15 pF on the core's VCC. K is now 70 or
more at every corner. A 30 pF, 4 ohm damper beside the 15 pF takes the
feed's ring (see the kick record).

### Q1 saturated at idle
The two-diode stack held Q2's base about 60 mV per diode below the base that
Q1 at its density needs, so Q1 idled at -0.17 to -0.26 V collector-base. The
stack is now a Vbe multiplier (QM with 22 k over 15.7 k), fed with 200, 250 and
400 uA at 27 C. A first feed of 150 uA starved at slow_hot, where stage 3's
two Q2 draw 134 uA of base current, and left Q1 at -0.18 V there (scratch).

### Negative output conductance at 16 GHz after a re-centring
With a 120 fF collector shunt and the networks re-centred by make tune, K fell
to -28.7 at 16.25 GHz at fast_cold with abs(S22) just above 1. The held
base's 1 pF cap became too small a short at 16 GHz once the choke was small.
A 2 pF local cap at Q2's base (scratch: K of 12.8, then 70 on the sparam
bench) fixed it in every stage.

### The search bought flat gain with driver compression
The first make tune run after the collector shunt went in moved the
inter-stage networks far from the earlier solution (cseries2 217 fF, lbase3
at its 300 pH bound). Small-signal figures were good, but the output P1dB fell
to +7.2 dBm at tt and +2.96 dBm at slow_cold (compression bench), under the
+4 dBm row: the drivers compressed first. The search scores small-signal
figures only, so the inter-stage values were taken back from the previous
search result and only the output match (lchoke, lseries_out) was re-centred
by hand around the shunt, with `signoff sim ... sparam --at` sweeps. A
compression figure in the search's goals would need a transient per
evaluation and is left out for CPU time.

### make ground stopped after one corner
signoff sim exits non-zero once a swept row fails, which the shared-return
sweep is meant to provoke. The target now removes values.csv before each
corner and lets scripts/ground.tcl insist on every step of that corner.

## Drawing the core

The floorplan in layout/pa_core.tcl places the three stages along the top edge
in signal order, so that each stage's bias, b, c and vccd lines leave on
TopMetal2 at that edge toward their coils, with stage 1 nearest the input's
ground pads and stage 3 nearest the output's. In each stage the replica pair
sits in the middle of Q1's row with the two Q1 halves mirrored about it, Q2's
halves are mirrored above, and each half of Q2's 2 pF base capacitor sits
4.5 um from the end of its base strip, beside it. Metal3 over each Q1 row and
Metal5 under every capacitor form the ground plane, joined between stages by
Metal5 bridges over a substrate via wall. The tiled 7.5 pF capacitors (Cdamp,
Cvcc and stage 3's vccd) fill the middle and the hv PMOS mirror runs along the
bottom edge in three mirrored rows with dummies, its outputs climbing to the
stages on Metal4.

### Unconnected top vias
The first stage passed DRC but not LVS: vccd and vcc ended on TopMetal2 with
nothing under them. Magic cuts a TopVia2 only in a box of 1.9 um or more on
each side, and the stacks at the supply feed were 1.5 um tall. Fix: every
stack that reaches TopMetal2 is 2 um or more on each side.

### Via enclosures at the Nx = 1 collector
A via placed on QM's collector strip failed V1.c: the Nx = 1 device's strip is
0.24 um tall, not the 0.44 um of the Nx = 2 device. Fix: the collector is
carried up on Metal1 and the via sits above the device. Narrow 0.2 um via
pads at the replica feed failed the endcap rules (V1.c1, V2.c1) in the same
way and were widened.

### TopMetal1 spacing around the decoupling
The cas line up the stage's right side and stage 3's vccd strap came 1.48
and 1.50 um from a capacitor plate and a via stack on TopMetal1, under the
1.64 um of TM1.b. Fix: both moved out by 0.5 to 1 um.

### Every PMOS finger a model instance
The first compression run on the extracted core took 351 s of CPU, and the
same deck with the mirror written as the schematic's seven multi-finger
devices took 19 s (scratch reruns of signoff's run deck at typical). Magic
extracts the reference mirror's 477 fingers as 477 PSP instances, at about
0.7 s each in that run. The dummies' shared source area played no part (the
run without them took 345 s, scratch). Fix: `make extract` merges each set of
parallel fingers (same gate, bulk and pair of diffusion nets) into one device
with ng fingers, summing width and junction areas, and the whole amplifier's
benches simulate that netlist (signoff's `extracted` key, which signoff
compares with the schematic). At typical the merged netlist gave an output
P1dB of +9.6644 dBm against +9.6633 dBm finger by finger, and psat of 12.036
against 12.037 dBm (compression bench, same networks).

### The ports' wiring is three times the estimate
The extraction puts 24 fF on each c port and 25 to 26 fF on each b port,
against the 8 fF estimated on the schematic: each b collects the bar under its
two base resistors and 54 um of line under the ground plane, and each c its
collector bus and stacks. On the first extracted run at typical S21 fell to
26.67 dB, the band to 47.4 to 65.0 GHz and S11 to -9.75 dB. Fix: `make tune`
re-centred every network on the extracted core (below), and only the wire from
each port at the core's edge to its coil stays estimated, at 2 fF
(netlist/shurra.spice).

### Device currents in the stress bench
The extracted netlist joins each Q1 half into one nx = 8 device and each
replica pair into one nx = 2, and names them by number, so the stress bench
can no longer read each HBT's current by its schematic name. Fix: Q2's
current comes from its collector coil, Q1's from that plus Q2's base current
(read across Rdamp, whose resistance at the corner a twin resistor in the
bench gives), and the replica's and QM's from the mirror's share of the
supply current. The idle bench reads Q2's base current the same way.

### Mismatch of the joined HBTs
Because each joined device gets one mismatch draw, where the drawn layout has
four Nx = 2 devices in each Q1 half and two replica devices, the DC power
spreads more on signoff's extracted netlist than on the layout it stands for:
20 seeds at typical gave 108.33 to 138.00 mW (sigma 6.83 mW) and the
pdc_mismatch row fails. With the same extraction and seeds and the joined
devices split back as drawn (`make extract` writes that netlist too, and
`-D extraction=drawn` selects it), the 20 seeds gave 103.54 to 121.20 mW
(sigma 4.31 mW). The row stays open in signoff/pending with a 'tool:' reason,
and `make mismatch` on the drawn netlist stands in (record below). The joined
devices also move the nominal point a little: 113.69 mW at typical against
112.14 mW split as drawn, because the device model does not scale exactly
with Nx.
The ground revision removed the cause: each Q1 device and each replica
device now has its own base resistor, so no two share all four terminals
and the extraction keeps every drawn device (DC power over mismatch in the
records below), and the drawn-split netlist and its `-D extraction=drawn`
selection are gone.

## Building the behavioural model

### AM-PM of the transistors
The first plan of the model had a compression of the instantaneous waveform,
which gives AM-AM alone. The compression steps of the extracted core at fast_hot
turn the output's phase by about 13 degrees at the 1 dB point and by 38
degrees at 5.9 dB of compression, so the model compresses the carrier's
envelope instead. The first resonator's two states are in quadrature at the
centre, their root sum of squares is the envelope, and the phase turns with
the compression (ampm_deg times one less the compression ratio). The AM-PM
coefficient is fitted by linear least squares over the steps' phase.

### Envelope ripple off centre
Off the resonator's centre the quadrature state is larger than the tank
voltage by fc/f, so a steady carrier's envelope ripples at twice its
frequency. The test that runs the compiled model through its own steps with
a centre 1.5 GHz above the carrier fitted an AM-PM 1.4 degrees larger than
the 40 degrees it was given, while saturation and knee came back within
0.05 dB and 5 %. The fitted centres lie 0.1 to 2.6 GHz from 60 GHz, and the
model's P1dB, the figure it is held to, stays within 0.38 dB of the
transistors', so the form was kept and the test holds AM-PM to 2 degrees.

### Third-order products of Rapp's curve
The first model compressed the envelope by Rapp's curve,
1/(1 + r^p)^(1/2p) with r the envelope's square over the saturated one's,
and its fitted p of 1.50 to 1.96 gave P1dB within 0.14 to 0.33 dB. But
`make twotone` showed its third-order products rising 4.0 to 4.9 dB per dB
at low drive (1 + 2p), because the curve is not analytic in r, so its
third-order intercept grew by p - 1 dB for each dB the level fell and had no
meaning. The law is now (1 + knee r + r^2)^(-1/4), analytic in r, with the
same saturation and a knee from 0 (the sharpest) up. It fits the same steps
slightly better (rms 0.050 to 0.141 dB against 0.054 to 0.151 dB), moves no
model P1dB by more than 0.03 dB, and its products rise 3 dB per dB at low
drive.

### Fault builds side by side
One `signoff run signoff/shurra.toml` with both circuit faults built side by
side failed the build of no_q2_base_cap: its LVS found Q2's base
capacitors in the layout but not in the patched schematic. The layout rule
left the previous GDS in place and only tested that a GDS existed, so a
Magic run that stopped before `gds write` passed the old, unpatched layout
on. With the rule changed to remove the GDS before Magic runs and to fail
when none is written, a later CI run showed the cause: the kit's KLayout
PCell library writes each preprocessed module to a fixed name in the temp
folder (via_stack_code_pre.py) and removes it after use, so the device
generation of two builds at once read and removed each other's file. Fix:
layout/pa_core.tcl gives its KLayout runs their own temp folder under the
build folder, and the device generator ignores KLayout's stderr but fails
when KLayout writes no device.

## The die's grounds, lines and substrate

The core was first judged on one ideal ground node. It now has eight ground
nets, each a pin of pa_core joined to the plane by its own 5 pH and 20 mohm
in benches/env.inc: a device ground (vss1 to vss3: emitters, held bases,
replica, held-base generator, bias decap) and a decoupling ground (vssdec1
to vssdec3: the vccd decap) for each stage, vssb for the VCC decoupling and
damper, and vsub, the substrate, which alone carries ptaps. The lines from
each core pin to what it feeds are in series with the pin (pa_core_wired),
and the bias and vccd decaps sit at their pins. No node anywhere is named
gnd, because ngspice ties every such node to node 0, a subcircuit pin
included (tests/netlist.test looks for one in every netlist and bench).

### The bias decap on the decoupling ground
With the bias decap on the decoupling ground, as the plan first had it, the
amplifier was unstable at every corner: K of -183 at 18.5 GHz at tt, -117 at
19.5 GHz at fast_cold and -280 at 17.5 GHz at slow_hot, with abs(S22) up to
3.7 in band at fast_cold (scratch decks of the schematic in the bench
environment, networks not re-tuned). Stage 3's decoupling return alone at
0 pH removed the low-frequency mode, and RC dampers from vccd3 to the same
ground did not help. The base coil returns to the bias decap and the choke
to the vccd decap, so both loops of the stage shared the decoupling ground's
5 pH. Fix: the bias decap is on the stage's device ground, where the base
loop closes on the emitters; the decoupling ground holds the vccd decap
alone. Scratch runs then gave K of 1.18 to 14.2 at the five corners before
the networks were re-centred.

### A substrate of metal
The first extraction of the new drawing gave K of -2.09 at 59.75 GHz and S12
of -34.6 dB at tt (sparam bench). Magic puts every net's capacitance to the
substrate on one node, vsub, 1.49 pF in all (167 fF from vssdec3's plates,
94 fF from each stage's device ground, 17 to 18 fF from each b and c line),
and with vsub on its own 5 pH that node became a ground shared by every
stage. vsub at 0 pH gave K of 4.52 and at 1 pH 6.17, and at 2 pH K fell to
-0.83; removing the capacitances of either the ground nets or the signal
nets alone did not help. The die's p- substrate is resistive, and taps
hundreds of um apart are kilo-ohms apart. Fix: `make extract` puts each
net's substrate capacitance on a node of its own, joined to vsub by the
spreading resistance of a disc of the same area, R = rho / (4 a), with the
area taken as the capacitance over Metal5's 0.0077 fF/um2 (the largest
area a metal above the field could give, so the lowest resistance) and rho
of 20 ohm cm (scripts/substrate.tcl). Those resistances run from 0.59 kohm
under vdamp's plates to 23 kohm under the smallest nets (0.77 kohm under
each device ground, 1.9 kohm under b1). The same netlist (the first extraction of this drawing, with
networks from the schematic's search) at 50, 10, 2 and 0.5 ohm cm gave K of
5.32, 6.07, 2.96 and -1.24 at tt (scratch, one run each): the
amplifier needs the substrate to be no better a conductor than about
2 ohm cm under its nets.

### The silicon's own capacitance
Not fixed. The substrate model of `make extract` is resistive, but silicon
of 20 ohm cm relaxes near 7.6 GHz (rho times its permittivity, 11.9 times
that of free space, is 21 ps), so at 60 GHz most of the current under each
net is displacement current. A disc on a half-space has the same geometry
for both, so the silicon's capacitance under each net is 21 ps over its
spreading resistance, 14.5 fF under b1's 1.46 kohm. With that capacitance
across each of the 131 spreading resistances of the extracted core (a
scratch copy of build/extracted/pa_core.bench.spice, sparam bench, every
corner, 2026-12-24), K fell to 0.008 at 57.75 GHz at tt, -0.20 at fast_cold
and -0.68 at 60 GHz at fast_hot, mu to 0.57, and the upper -3 dB edge to
61.6 GHz at slow_cold and 61.0 GHz at slow_hot. The substrate node couples
every stage through VSUB's 586 pH run: with VSUB's run and joint both at
0 pH every S-parameter row held at every corner (K of 2.85 or more at
fast_cold, S21 at 60 GHz 21.7 dB at slow_hot and 26.1 dB at tt), while
the run at 0 pH with the 5 pH joint left gave K of -1.87, -0.84, -1.03 and
-3.32 at tt, fast_cold, fast_hot and slow_hot. A stiff substrate tie near
the devices is the direction these runs point to; it is not drawn, and the
item stays open in signoff/pending.

### The held-base stack swung at the switch-on
Two stacked Vbe multipliers replace the single one (QM idled at 1.8 to
2.05 V collector-emitter with 9.1 kohm at its base). Without decoupling at
their middle node the RF on cas swung the upper one to 1.48 V collector-
emitter at the rated input at fast_cold (scratch). A 1 pF cap_cmim at the
middle node brought that to 0.97 V on the schematic, but the extracted core
still reached 1.31 V at fast_cold, a spike at the switch-on, when cas moves
and the top of the stack follows it through Riso's 50 ohm. Fix: a second
1 pF at the top of the stack; on a copy of the extracted netlist it held the
upper multiplier to 1.03 V (stress bench at fast_cold, -6 dBm).

### A base feed that did not limit stage 3
The plan's first means against stage 3's current at the rated input was a
DC resistor in its base feed behind the bias decap, with the replica's base
resistors scaled so the idle current holds. At fast_cold, -5 dBm, 20 ns hold
(scratch, the networks of the first drawn core), a 900 ohm feed left stage 3
at 3.38 mA an emitter against 3.36 mA with the 50 ohm feed; the bias pin's
mean voltage fell only from 0.810 to 0.784 V, because at the fast corners
Q1's current gain is high and its mean base current grows by about 30 uA
under drive. A feed over 1 kohm would also put Q1, whose collector-emitter
voltage peaks at 1.71 V there, under the 1.4 V rule for a resistively fed
base. The feed stays 50 ohm. What brought the current within ICMAX was the
circuit as a whole in its real surroundings: the device grounds' 5 pH
degenerate every stage, the bias decap moved, and the re-centred networks
present stage 3 with a different drive. On the extracted core stage 3 now
reaches 2.60 mA an emitter at fast_hot and 2.21 mA at fast_cold at -5 dBm
(with the top decap of the held-base stack, added later; before it the
same core read 2.94 and 2.41 mA).

### Stage 3's current had two states
On the schematic with the networks of the first drawn core, stage 3 at
fast_cold and -5 dBm settled in one of two states depending on small
changes: 3.36 to 3.40 mA an emitter with the held base near 1.75 V, or 4.3
to 4.7 mA with it near 1.96 V and Q2's base current reversed by 240 to
300 uA (20 ns holds, scratch). A decap on the replica's node or a larger
cascode-bias feed sent it to the high state. The replica behind 50 ohm sees
part of the base's RF, and its rectified mean voltage falls with drive,
which holds the bias down; an RF-clean replica does not. Neither state was
kept as a design figure. The extracted core with the re-centred networks
reads 2.60 mA at -5 dBm, and the switch-on, the 30 ns hold of `make stress`
and the 3:1 loads of `make rugged` are recorded below.

### The search stuck at its bounds
The first `make tune` runs with the returns and lines in place left S11 at
-7.2 to -8.2 dB, with lstub1 at its 300 pH bound and the input DC block held
at 2 pF. Stage 1's input, about 20 ohm at 60 GHz with the returns, wants a
series capacitor near 80 fF and a first stub near 75 pH, so the DC block is
now a searched value and the caps' lower bound is 50 fF. From there the
search reached S11 of -16.3 dB on the schematic and -14.9 dB on the
extraction.

### A floating pad in the stress bench
The stress bench's load became a single-frequency equivalent (a resistor
with a series coil or capacitor) for the 3:1 records. With a series
capacitor the output pad, DC blocked inside the amplifier, had no DC path,
and the operating point failed at fast_hot. A 1 Mohm across the load gives
it one.

### Transient CPU time
The compression run on the new extraction took 113 s of CPU at tt against
the 45 s budget: the extraction now holds 42 npn13G2, 52 rppd and 586
coupling capacitors. KLU, now in every run's options, took it to 50 s with
the same figures to 1e-4 dB (op1db, psat and PAE at tt). The run is still
over the 45 s budget; CI's time, which the budget serves, is recorded
below.

## Drawing for current and inductance

The ground revision's drawing passed DRC and LVS, but the extraction sees
capacitance only, so neither the kit's current-density limits nor the
inductance of the drawn runs reached a row. layout/currents.tcl now holds a
row for every strap, contact row and via array on a supply, ground,
collector or emitter path: the current it carries as an expression of the
stress record's path currents (layout/stress_currents.txt, written by `make
stress`), its layers and its width or cut count. layout/pa_core.tcl draws
those parts from their rows and stops if a row is not drawn or a via box
holds fewer cuts than its row counts; tests/current.test holds every row to
the kit's limits at 105 C (process specification, section 2.15) with the
record's five corners. The drawing also writes build/layout/pa_core.wires.spice:
the inductance of each line from a pin to what it feeds and of each stage's
return to its device ground pin, by the kit notes' closed form from the
drawn runs, mutual terms left out; benches/env.inc takes it in place of the
estimates.

Via counts are those Magic's cifoutput rules give a box (the layout script's
cuts_in): on eight boxes of contact, Via1, Via2, TopVia1 and TopVia2 drawn in
a scratch Magic run, the GDS held exactly that many cuts. The kit's rsil
PCell draws each head's contact as one bar across the width; the table
counts a bar as the 0.16 um contacts at 0.18 um spacing that its length
holds, which is an assumption, not a kit figure.

### The old drawing against the table
Worked by hand from the ground revision's dimensions and the first stress
record of this revision (fast_hot, the rated -5 dBm, 30 ns hold, on the
ground revision's extraction), the old drawing broke its limits in these
places, the worst first:

| where | drawn | current | times its limit |
|---|---|---|---|
| the via3 from each mirror output's track to its lane | one cut | 3.66 mA (ob3) | 9.2 |
| the iin bar to stage 3's replicas | 0.7 um of Metal1 | 3.66 mA | 5.2 |
| stage 3's rsil feed, each head's contact bar | 9.86 um, 29 contacts | 41.4 mA | 4.8 |
| each replica's collector jumper | 0.4 um of Metal1 | 1.83 mA | 4.6 |
| stage 3's rsil feed, each head's Metal1 | 9.96 um | 41.4 mA | 4.2 |
| the mirror's vcc, its two Metal1 end columns | 1 um each | 3.85 mA each | 3.9 |
| the mid bus from Q2 to the outer Q1 devices | 2.5 um of Metal2 | 15.6 mA | 3.1 |
| each mirror output's Metal3 track | 0.6 um | 3.66 mA | 3.1 |
| stage 2's rsil feed, each head's contact bar | 29 contacts | 24.7 mA | 2.8 |
| each output's Metal4 lane and its drop to the iin bar | 0.8 um; four cuts | 3.66 mA | 2.3 |
| Q1's collector via1 | 7 cuts | 5.19 mA | 1.9 |
| Q2's collector Metal1 up to its via rows | 14.2 um | 20.7 mA | 1.5 |
| stage 1's rsil feed, each head's contact bar | 29 contacts | 11.2 mA | 1.3 |

Fix: each part drawn from its table row. The rsil feeds are 20, 36 and
60 um wide (27.3, 50.1 and 12.4 um long for the same 10, 10 and 1.6 ohm;
netlist/pa_core.spice), each head's Metal1 drawn out over the full width to
a stack; Q1's collector has a 5 um pad over its strip with three via1 rows
and a 5 um riser; the mid bus is Metal2, Metal3 and Metal4 side by side;
Q2's collector pad has a second via row; the replicas' collectors climb to
a Metal2 pad and a 2.5 um jumper; the iin bar is 3.9 um of Metal2; the
mirror's outputs have 3 um columns and risers, 2.4 um tracks and lanes for
the replica feeds; the mirror's sources are fed by eleven Metal3 straps
across its rows.

### The return under Q2 was longer than the row
By the closed form, the old floorplan's device return, from the Q1 row up
two 27 um Metal5 risers 41 um long to the pin band, with the run along the
row, came to about 10 pH (worked by hand), against the 10 pH at which
`make ground` had found K reaching 1 at fast_cold. Cause: the base caps and
Rdamp sat above Q2, so the row lay 43 um under the top edge. Fix: the caps
now lie over the row's ends with their plates on the device ground, Rdamp
under the right cap, and the cascode is lifted 18 um, so the row lies 25 um
under the edge; a third riser climbs between Q2's halves and the pin band
runs the stage's width. The computed return is 2.95 pH.

### The lifted cascode's Metal5 needed slits
The first draw of the lifted cascode failed the kit's DRC: Slt.c.M5, Metal5
wider than 30 um with no slit, where the plane under the row joined the
straps from the bias below, and M5.f, 0.5 um beside Q2's collector stacks
where 0.6 um is needed beside lines over 5 um wide. Fix: the straps are
strips under 30 um wide and 1 um apart, and the plane keeps 0.7 um from the
stacks.

### Stage 3's feed shorted VCC to the substrate
LVS then found vccd3, vcc and vsub one net: the Metal4 line from stage 3's
right substrate tie down to the vsub line crossed the new 60 um feed's via
stacks. Fix: each stage's right tie runs on Metal4 under the row to its left
tie, and only the left one drops.

### A notch at the mirrored replica
M2.b found a 0.025 um notch at each stage's right replica: its Metal2 pad
ran from the wrong side of the device in the mirrored copy. Fix: the pad
runs from the side away from its jumper for either orientation.

### The drawn lines and returns unsettled the networks
With the computed inductances in the benches and the networks of the
ground revision, K was 0.42 at 61.75 GHz at typical, with abs(Delta) at
0.99. The b line is longer than the estimate (46.1 pH: the 36 um strap and
a third of the 100 um bar that feeds the base resistors, which the
estimate left out), the c line shorter (2.8 pH against 11.2 pH). A first
search with each device return at its computed 2.95 pH plus the 5 pH joint
of the ground revision ended at K of 0.89 at 110 GHz and S12 of -38.2 dB
at typical; with the joint at 0 the same networks gave K of 1.75. The
computed return takes the place of the 5 pH estimate: each device ground's
pin is a band along its stage's 144 um top edge that the plane meets along
its length, so nothing is added there, while the narrower decoupling, VSSB
and VSUB pins keep their 5 pH joints. The search, rerun in that
environment, centred the networks with K of 5.83 at typical.

The substrate's line matters too: with VSUB's return at 5 pH instead of
the drawn 586 pH of its 2 um Metal2 line to stage 3's ties, K was -2.37 at
typical (the ground revision's networks), as when the substrate was one
node on 5 pH.

### The search drove the drivers harder
Searched again with every network free, on the drawn lines and returns
(`make tune`, 600 evaluations, typical), the networks met every small-signal
goal (K of 3.68 and S21 of 28.35 dB at typical), but moved the first
inter-stage network far from the ground revision's (158 to 192 pH at stage
1's collector instead of 52 pH, 249 to 300 pH at stage 2's base instead of
45 pH). At the rated input at fast_cold stage 2 then drew 49.5 mA and stage
3 3.69 mA an emitter, over ICMAX, with the supply at 124.5 mA (stress
bench, 30 ns hold). With the ground revision's inter-stage networks and the
same input and output networks, stage 2 drew 23.3 mA and stage 3 3.19 mA an
emitter (8 ns hold). Stage 3's current also follows its return: with each
device return at 5 pH instead of the drawn 2.95 pH it read 2.57 mA, but
more than 2 pH added to the drawn return took K under 1 near 110 GHz at
fast_hot. A rated input of -7 or -8 dBm would have read 3.33 or 3.11 mA and
was not taken. Fix: the inter-stage networks are held at the ground
revision's values (scripts/tune.tcl marks them fixed), and the search moves
the input and output networks alone. It ends with K of 3.80 and S21 of
27.86 dB at typical, a -3 dB band of 54.0 to 66.0 GHz: the search's own
band goals of 52 and 70 GHz are missed, the rows' 58 and 63 GHz are met at
every corner.

### Stage 3's output fell with the first search
After the first searches psat read +11.68 dBm and peak PAE 9.7 % at typical
(stretch row at 10 %), against +12.39 dBm and 10.8 % on the ground
revision. The load-pull of the new drawing (doc/loadpull.md) put stage 3's
best P1dB at 38 ohm, not 46 ohm, with its saturated power rising further as
the load falls. Fix: the search's load target is 38 ohm (scripts/tune.tcl);
psat reads +12.62 dBm and PAE 11.9 % at typical.

### The planted faults' copies did not build
The first full `signoff run` of this drawing failed its faults check, both
fault copies failing to build. In ob3_stage2_size the mirror, narrower
with Mob3 at 99 fingers, held 9 vcc straps where the current table shares
the sources' current among 11, and the layout script stopped. In
no_q2_base_cap, with the base caps gone, Rdamp's top reached Q2's base only
through the right cap's plate, and LVS failed on the copy's extraction.
Fix: the straps are placed by count, spread over the mirror's halves
whatever its width, and Rdamp's TopMetal1 runs on to the strap that joins
Q2's bases; both copies build, and both faults are caught.

### The model drifted to its limit at fast_hot
On this drawing the model's output P1dB fell 0.94 dB under the
transistors' at fast_hot (`make fit`), and 1.01 dB, over the row's 1 dB,
after the last small change to the drawing. Cause: the fit took psat_dbm
and knee by least squares over all the compression steps, and at fast_hot
the transistors hold their gain longer and then fall faster than the law
bends, so the best fit over the steps moved the P1dB. Fix: the fit also
holds the model's output P1dB, from the law's closed form, to the
transistors', weighted as all the steps together; the difference is 0.02 to
0.06 dB at every corner by the closed form (0.017 to 0.099 dB through the
model's transient after the fix below), and the steps' RMS distance at
fast_hot rose from 0.31 to 0.38 dB.

### The model's transient left its closed form
With the fit of this drawing the AM-AM test at tt (tests/amam.test,
model-tt) failed: the compiled model's input P1dB lay 0.032 dB from the
closed form's (0.02 dB allowed) and its AM-PM at the rated input 0.12
degrees away (0.1 allowed). Cause: the fitted centre moved to 59.62 GHz with
a 11.9 GHz band, and the model read its envelope from the resonator's
quadrature state, whose amplitude off the centre is the tank's times fc/f
(Envelope ripple off centre, above). Fix: the model scales that state by
fcarrier/fc, a new instance parameter of 60 GHz, so it reads a 60 GHz
carrier's envelope exactly wherever the centre lies; the test passes
unchanged, and the model bench's P1dB differences are 0.017 to 0.099 dB.

## The high-power variant

The high-power variant (`-D variant=hp`) keeps stages 1 and 2 and replaces
stage 3 by two cascodes of the same cell, stages 3 and 4 of pa_core_hp,
each with its own replica, held base, feed and decoupling. Stage 2's
collector drives both bases through a splitter (netlist/match_split.spice),
and the two collectors meet at a summing node through a combiner
(netlist/match_combine.spice), each with an rppd of about 50 ohm between
its two ports. The variant shares the cells, the network files, the benches
and the bench environment; its top level is netlist/shurra_hp.spice, its
lines are estimates (netlist/wires_hp.spice) until it is drawn, and it is
judged on its schematic.

### Line-up

We set the line-up before sizing anything, inside the 130 mW at typical with
the base variant's mismatch spread (its 20-seed maximum lies 9 mW above its
nominal) kept in hand. Every stage keeps the cell's 16 emitters, so the
pair's idle sets its density, and each replica costs an eighth of its
stage. The pair's idle is as low as its gain at slow_hot allows, because
its current grows with drive in class AB.

| | estimate before sizing | first schematic run (tt) |
|---|---|---|
| stage 1 idle | 7 mA, as the base variant | 6.98 mA |
| stage 2 idle | 16 mA (E5 asks 16 to 22 mA), 1.0 mA an emitter | 16.1 mA |
| each half's idle | 8 mA, 0.5 mA an emitter | 8.15 mA |
| replicas, multiplier feeds and IREF | 6.2 mA | |
| DC power, no drive | 113 mW | 114.3 mW |
| each half's load | 26 ohm, from stage 3's load-pull (13.1 dBm at 30 ohm at slow_cold) | |
| each half's mean current at +16 dBm | 28 mA (class B: 2/pi of the 45 mA fundamental into 26 ohm, after 1.1 dB of network loss) | |
| drive stage 2 must deliver | about +8 dBm into the splitter (the pair's saturated gain near 8 dB) | |
| psat at 2.3 and 2.7 V | -2.3 and +1.9 dB from typical if the swing alone limits it (VCC less 1.5 V of knee), so a spread up to 4 dB | |

Stage 2 at 16 mA can deliver the drive: the base variant's stage 3 gives
+12.6 dBm at 22 mA. The estimate left +16 dBm within reach at typical and
named the supply spread as the risk.

### Benches did not reach the variant's core

The first configuration chose the top level through an include of
[spice], which held both top levels' network values, and every deck named
`shurra`. Signoff supplies only the cells that a deck's own instances reach,
so the runs found no core at all. Each bench of the amplifier is now a
short deck per variant (benches/base/, benches/hp/) that includes its top
level and then the shared bench, and the configuration names it through
the variable (`deck = "benches/$variant/sparam.sp"`). ngspice also
evaluates the parameters of subcircuits that nothing instantiates, so both
top levels cannot sit in one deck behind an `.if`.

The control sections probe each stage through benches/stages.inc: its nets
by their extracted or schematic names, its coils, its device ground and its
mirror fingers, chosen by the `stages` and `drawn` parameters of the
variant's file.

### First cut: band centred low, K under 1 at fast_cold

With stage 3's networks of the base variant on both halves and a combiner
set by hand for 26 ohm, the first schematic run gave +16.4 dBm and 13.3 %
at typical, but the band ran from 48.3 to 63.6 GHz at typical (61.7 GHz at
slow_cold), S21 at slow_hot was 19.4 dB and K fell to 0.87 at 65.5 GHz at
fast_cold. A Nelder-Mead search of all fourteen network values against the
S-parameter bench at all five corners at once (flat gain from 57 to 64 GHz,
S11, K and mu, the -3 dB edges, S21 at slow_hot) fixed all of them in 300
evaluations. It moved the combiner to about 33 ohm at each collector, which
cost 0.65 dB of saturated output (+15.75 dBm at typical), and left the
pair over ICMAX at fast_cold (next section). The search ran
outside the project (a scratch script on the S-parameter bench's decks), so
make tune still searches the base variant alone.

### The pair passed ICMAX at the rated input at fast_cold

On the searched networks each half carried 61 mA at the rated -5 dBm at
fast_cold, 3.82 mA an emitter, over the 3.5 mA of hbt_current; the supply
drew 185 mA (499 mW). The rated input lies 10 dB over the input P1dB, so
the pair is driven far into class AB and its current is set by how far its
bases are driven, not by its idle. Each attempt ran `signoff sim` at fast_cold on the schematic,
in a scratch copy of the project with the change in place, so the undone
ones cannot be rerun from the project as it stands:

1. Stage 2 at 12 mA instead of 16 mA, for less drive: 3.81 mA an emitter,
   while output P1dB at slow_cold fell to +4.10 dBm. Undone.
2. An rppd of 360 ohm in each half's base feed, outside the cell, with a
   second 2 pF decap at the bias pin where the base coil returns: K fell to
   -68 near 28 GHz at slow_hot. Undone.
3. The same with 150 ohm: K of -70 at slow_hot, -27 at fast_cold and -43
   at typical, near 30 GHz. Undone.
4. A higher load for each half (about 40 ohm at the collector against 33):
   3.92 mA, so the load does not set the current. Undone.
5. Stage 2's feed raised from 3 to 20 ohm (3.77 mA), then each half's feed
   from 1.6 ohm to 4 ohm (3.67 mA) and to 8 ohm (3.18 mA). Kept at 20 and
   8 ohm. The half's feed drops 0.06 V at idle and about 0.4 V at the rated
   input at fast_cold, so its collector and Q2's held base sit lower while
   the pair is overdriven, whatever beta is. It cost 0.8 dB of saturated
   output at typical and raised output P1dB at slow_cold by 1.1 dB.

The higher feeds left K at 0.89 and 0.82 at the fast corners, and a second
search that moved the combiner too lost 1.2 dB of saturated output and
could not converge at slow_hot's top compression step. The kept networks
come from a third search with the combiner held at the first search's
values (about 33 ohm at each collector), which brought K to 1.77 or more.
On them the pair carries 2.97 mA an emitter at fast_cold.

### Into 3:1 the pair passed BVCBO

On the first searched networks, into a 3:1 load at the rated input, the
pair's Q2 reached 5.08 V collector-base at fast_cold and 225 degrees and
3.90 mA an emitter at 180 degrees. Three times the VCC damper (90 pF behind
2 ohm, a scratch copy as above) left 5.02 V, so the supply's ring is not
what sets the peak. The 8
ohm feeds of the section above brought the worst to 3.71 V and 3.13 mA at
fast_cold, and both rugged rows are met at every phase at both fast
corners.

One run of the sixteen (fast_cold, 180 degrees) stopped at the end of the
hold with ngspice's "timestep too small" at the source's last corner,
which sat exactly at tstop. The stress bench now runs, and holds its
source, half a cycle past tstop, with every window still ending at tstop.

### The behavioural model on the class-AB output

The model's compression-only law missed the variant's output P1dB by 0.59
and 0.50 dB at fast_cold and fast_hot on the first searched networks. It
now multiplies the compression by a gain lift in the envelope's square, and
draws a supply current that grows with the envelope (model/shurra.va); with
both at zero it is the earlier law. On the kept design the fit holds the
variant within 0.33 dB (fast_cold) and the base within 0.07 dB
(doc/model_records.md).

### Records of the high-power variant

From `signoff run signoff/shurra.toml -D variant=hp` on 2026-12-23, on the
schematic core with the lines of netlist/wires_hp.spice, every row met, SIGNOFF PASS.

| figure (schematic) | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| abs(S21) at 60 GHz (dB) | 28.08 | 24.39 | 23.08 | 32.40 | 31.29 |
| lowest Rollett K | 3.65 | 6.54 | 8.72 | 1.91 | 1.77 |
| output P1dB (dBm) | +9.73 | +5.00 | +7.98 | +13.18 | +13.76 |
| saturated output (dBm) | +14.91 | +12.84 | +12.53 | +13.95 | +16.64 |
| peak PAE (%) | 12.7 | 11.2 | 9.0 | 11.8 | 14.9 |
| DC power at the rated input (mW) | 293 | 205 | 206 | 418 | 395 |
| highest Vcb at the rated input (V) | 1.88 | 1.12 | 1.12 | 2.88 | 2.63 |
| highest current per emitter at the rated input (mA) | 2.10 | 1.57 | 1.53 | 2.97 | 2.65 |
| model's output P1dB error (dB, model) | 0.01 | 0.02 | 0.02 | 0.33 | 0.01 |

DC power at typical with no drive is 114.3 mW (idle bench), and 122.5 mW
at most over 20 mismatch seeds. Into 3:1 the worst is 3.71 V at fast_cold
and 90 degrees and 3.13 mA an emitter at fast_cold and 45 degrees. The
odd-mode kick leaves at most 0.67 % after 2.5 ns (slow_hot). Both planted
faults of the variant are caught. Saturated output at typical, +14.91 dBm,
and peak PAE, 12.7 %, miss the variant's stretch goals of +16 dBm and 15 %.

`make supply VARIANT=hp` (the compression bench at typical with VCC at 2.3,
2.5 and 2.7 V, schematic): saturated output +13.77, +14.91 and +15.86 dBm,
peak PAE 11.5, 12.7 and 13.8 %. The saturated output moves 2.09 dB from
2.3 to 2.7 V, just over the 2 dB the plan asks; the swing, set by VCC less
the held base's knee, limits it as review H3 expected.

`make loadpull VARIANT=hp` (each half at slow_cold with its 8 ohm feed,
driven and loaded alike, an ideal 191 pH coil resonating the schematic
collector node of 34.8 fF at tt): both halves give the same table, since
the schematic holds them alike.

| load (ohm) | output P1dB (dBm) | saturated output (dBm) | small-signal gain (dB) |
|---|---|---|---|
| 22 | 10.97 | 12.05 | 8.36 |
| 26 | 10.78 | 12.12 | 9.06 |
| 30 | 10.52 | 12.13 | 9.65 |
| 34 | 10.22 | 12.08 | 10.17 |
| 38 | 9.91 | 12.01 | 10.62 |
| 46 | 9.27 | 11.79 | 11.37 |
| 54 | 8.69 | 11.53 | 11.99 |

Saturated output peaks between 26 and 34 ohm, where the combiner sits
(about 33 ohm at each collector by the networks' own parallel form, a
scratch calculation with the coil model of netlist/coil.spice), and P1dB
still rises towards lower loads. The combiner was set from the base
variant's load-pull and the searches before this record existed; the
record agrees with it for saturated output.

## Oscillation above the band

### The core rang at 145 GHz with no drive
With no drive, a 1 ps pulse at RFIN left the extracted core ringing near
145 GHz at both fast corners. Two to three ns after the pulse the output
still swung 0.57 of its first response at fast_cold and 0.83 at fast_hot,
while tt, slow_cold and slow_hot fell under 6e-6 (ringdown bench,
trapezoidal steps of 0.1 ps). From 110 to 300 GHz K read -4.28 at tt
(141 GHz), -0.43 at fast_cold (149 GHz) and -0.25 at fast_hot (147 GHz),
with mu down to -1.12 at tt (sparam bench). No bench saw it before. The
S-parameter rows stop at 110 GHz, the compression bench switches its
carrier on within two cycles and its 40-cycle steps end before the mode
grows, and `make kick` saves 10 ps points. The ringdown row now holds the
late response at 0.001 of the first at every corner, and the sparam bench
prints K and mu from 110 to 300 GHz.

We took the loop apart with scratch copies of the sign-off's ringdown deck
at fast_hot, each changing one thing:

| change | late over first response |
|---|---|
| none (VSUB on its 586 pH line and 5 pH joint) | 0.83 |
| VSUB tied straight to the plane | 7.9e-6 |
| VSUB on 1 pH alone | 4.8e-6 |
| VSUB on 2 pH alone | 0.47 |
| VSUB on its 5 pH joint alone | 0.81 |
| no metal capacitance to the substrate | 0.80 |
| every HBT's substrate pin on the plane | 0.59 |
| stage 1's and 2's HBT and resistor substrate pins on the plane | 2.7e-4 |
| stage 3's alone on the plane | 0.88 |
| 2 ohm in series at c1 | 5.3e-6 |
| 2 ohm in series at c2 | 6.7e-4 |

Driven by a current at VSUB in an AC run, the core shows a negative real
part there near 147 GHz, so any return of more than about 1 pH lets it
ring. Looking into stage 1's c1 pin with its network lifted off, Q2 shows a
negative output resistance from 16 to 168 GHz at fast_hot, and stage 1's
52 pH collector coil resonates with Q2's collector capacitance near
145 GHz. The coils of netlist/coil.spice lose Q as
12 x 60 GHz / f, which damps that resonance. With a coil whose loss is a
series resistance set at 60 GHz, so that its Q rises with frequency, the
amplifier oscillated at tt, fast_cold and fast_hot (0.73, 0.66 and 0.69)
even with VSUB tied to the plane. So the gain behind the mode is stage 1's
collector resonance, and the substrate node, which holds every HBT's
collector junction capacitance, closes the loop around it at the fast
corners.

Attempts that were not kept (scratch, ringdown and sparam decks):

1. A stiffer substrate return. It takes 1 pH or less from VSUB to the
   plane, which no pin's joint gives.
2. VSUB tied at RF to each stage's device ground through 1 pF and 1 ohm,
   beside the ptaps. The ring died, but VSUB then carried stage 3's output
   into the stage grounds: S12 rose to -44.2 dB, S21 at tt fell 1.9 dB and
   K at fast_hot fell to 0.87. Tied to VSS1 alone, S12 was -35.9 dB and K
   0.25.
3. 10 ohm in series with Q2's base caps. The ring died, but S21 rose
   1.5 dB at tt, K at fast_hot fell to 0.24 and the upper band edge at
   slow_hot to 61.6 GHz.
4. 2 or 4 ohm in series with the vccd decaps of stages 1 and 2. The ring
   held (0.84 and 0.05).
5. 4 ohm at each Q2 half's collector in the cascode cell. The ring died,
   but the same resistance in stage 3, which does nothing for the mode,
   cost 0.67 dB of saturated output and 1.5 points of PAE at tt.

Fix: a 5 ohm rppd (40 um by 0.5 um, 4.6 ohm at bcs) between the core's c1
pin and stage 1's collector coil, in the top level (netlist/shurra.spice).
With the rising-Q coil, 3 ohm at c1 still rang at fast_cold (0.23) and
4 ohm did not (9.6e-6), so the damper is 5 ohm at typical. On the
sign-off's own decks (`signoff run signoff/shurra.toml`, 2026-12-24,
extracted) the ring-down reads 1.9e-6 to 8.7e-6 at the five corners, K
from 110 to 300 GHz is 23.8 or more and mu 1.021 or more, and every row is
met. The cost is 0.23 dB of S21 at 60 GHz at tt (27.68 dB), 0.05 GHz of
upper band edge at slow_hot (63.25 GHz); output P1dB at slow_cold rose from
+5.61 to +5.75 dBm and saturated output at tt from +12.62 to +12.68 dBm.
Scratch copies of the sign-off's ringdown decks with the damper in place
also decay with VSUB tied to the plane, on 2 pH alone or floating on 1 uH
(7.7e-6 to 8.4e-6 at fast_cold, 4.4e-6 to 4.6e-6 at fast_hot), and with
the rising-Q coil (4.3e-6 at tt, 8.7e-6 at fast_cold and 5.1e-6 at
fast_hot). The
damper's own mismatch draw comes ahead of the core's in the netlist, so the
20 fixed seeds now draw other values for the core: DC power over them reads
103.2 to 125.7 mW (104.1 to 121.1 mW before), with the nominal unchanged
at 112.21 mW.

### The damper's substrate terminal
The damper's rppd has its substrate terminal on node 0, the plane, as the
networks around the core are modelled, while every rppd inside the core has
it on VSUB. A scratch copy with the terminal on VSUB (sparam and ringdown
benches, every corner, extracted, 2026-12-24) gave a lowest K from 1 to
110 GHz of 3.37, 1.63 and 1.05 at tt, fast_cold and fast_hot (4.08, 2.26
and 1.69 on the plane), S21 at 60 GHz of 27.91 dB at tt (27.68), and a
ring-down of 8.9e-6 at worst. Both hold every row, but on VSUB the margin
at fast_hot is thin, so the damper must be drawn with substrate taps tied
to the plane beside it, or the benches run again with its drawn tie.

### Output P1dB at the fast corners with long steps
The compression bench at fast_cold and fast_hot with each step held 360
carrier cycles (6 ns) instead of 40, outside CI, on the extracted core with
the damper: `signoff sim signoff/shurra.toml compression --corner
fast_cold,fast_hot --at cycles=360`, and the same decks again by hand with
the sign-off's gear replaced by the trapezoidal method, which does not damp
a 145 GHz mode. The gain is read over the last 20 cycles of each step.

| corner | output P1dB, 40-cycle steps (gear) | 6 ns steps, gear | 6 ns steps, trapezoidal | saturated output, 6 ns trapezoidal |
|---|---|---|---|---|
| fast_cold | +6.34 dBm | +6.27 dBm | +6.30 dBm | +13.28 dBm |
| fast_hot | +10.13 dBm | +10.03 dBm | +10.05 dBm | +14.62 dBm |

The gain falls smoothly through every step and no step collapses. A scratch
script took the spectrum of the trapezoidal runs' output over the last 180
cycles of each step (Hann window): the largest line that is not a multiple
of 60 GHz is -83 dBc or lower at every step of both corners, and none lies
near 145 GHz.

### Records after the damper
`make stress` (30 ns hold, every corner, extracted) after the damper:
highest Vcb 3.04 V (stage 3 Q2, fast_hot), highest current per emitter
3.05 mA (stage 3 Q1, fast_hot), multipliers' Vce at most 1.03 V, DC power
at the rated input 188.5, 130.5, 146.6, 229.1 and 250.1 mW at tt,
slow_cold, slow_hot, fast_cold and fast_hot. It rewrote
layout/stress_currents.txt, and the current table's check keeps every row
within its limit, the nearest the riser between Q2's halves at 0.905. Stage
1's Q2 now peaks at 1.84 V collector-emitter at fast_cold (1.83 V before),
read at the c1 pin on the core's side of the damper. `make fit` refitted
model/corners.spice (model_p1db 0.024 to 0.066 dB), and `make amam`,
`make twotone` and `make touchstone` were run again (doc/model_records.md,
doc/s21.png, doc/amam.png).

`make rugged` (3:1, eight phases, 8 ns hold): highest Vcb 3.56 V at
fast_cold and 3.73 V at fast_hot (stage 3 Q2, 135 degrees), highest current
3.45 mA at fast_cold and 3.51 mA at fast_hot (stage 3 Q1, 270 degrees), the
latter 0.3 % over ICMAX as before.

`make ground`, which now sweeps the device and decoupling joints at every
corner (3 min 43 s on 8 cores): K first at or under 1 with 2 pH at the
device bands at fast_hot (0.84, and 1.23 at 1 pH), 4 pH at fast_cold, 5 pH
at typical and 6 pH at slow_cold and slow_hot; before the damper typical
and fast_cold read 4 and 3 pH, and fast_hot had not been swept. S12 passes
-40 dB with 4 pH at the bands at every corner but slow_hot, which holds it
to 5 pH. With no joint at the bands, the decoupling joints hold K above 1
from 4 to 20 pH at every corner; under that K falls to 0.91 at 3 pH and
0.83 at none at fast_hot, and at fast_cold to 0.21 at none (68.5 GHz,
against -0.30 before), holding again from 3 pH. The return both ports share reaches K of 1 at 0.5 pH at
fast_hot and S12 of -40 dB at 0.7 pH at tt and the slow corners, as
before.

`make mismatch`, `make loadpull`, `make factors` and `make crossings` were
not run again; their records below are from the core before the damper.

`.ci/run` in a fresh clone with an empty HOME, on the commit that put the
damper in: exit 0 in 28 min 47 s on 8 cores with 123 min of CPU, `make
test` 210 passed and 0 failed, SIGNOFF PASS for pa_core, shurra-base (23
rows, three planted faults caught, the damper's among them) and shurra-hp.
The last CI run before the ring-down bench and its fault took 24 min 59 s.
`make sim` in the
same clone took 3 min 5 s.

## Records of the core drawn for its currents

These figures are from the core drawn for its currents and inductance
(layout/pa_core.tcl with layout/currents.tcl), extracted by Magic through
signoff with coupling capacitance and the substrate's spreading resistance
added by `make extract`, with the line and return inductances the drawing
computes (build/layout/pa_core.wires.spice) in every bench, inside the
schematic networks and coils. They were run on 2026-12-23, before stage 1's
collector damper went in (Oscillation above the band, which gives the
figures after it): the rows from
`signoff run signoff/shurra.toml --only spec` after the last change to the
drawing (the model_p1db figures from `make fit`, the same model bench, after
the model's last change), the drawn core's checks from `signoff run signoff/pa_core.toml`
before the last two changes (the mirror's straps placed by count and Rdamp's
TopMetal1 run on to Q2's bases, after which DRC, LVS and the faults were run
again with `--only`), and the longer records from the make targets named.

### The drawn core
`signoff run signoff/pa_core.toml`: DRC clean in the kit's deck, LVS matched
(127 devices, 22 ports), area 151,895 um2 (723.3 by 210 um, against 149,058
um2 before the redraw), core_pdc 112.22 mW at typical, and the three ground
rows met: the highest share of one ground's rise on another 1.2e-7, the
lowest rise of a driven ground 0.99999 of its probe's, the highest 10 GHz
impedance of a ground 0.0077 of its 1 kohm probe. After the last two
changes `--only drc,lvs` passed again, and `--only faults` caught the
layout fault.

### The current table
`make stress` wrote layout/stress_currents.txt; `tclsh scripts/currents.tcl`
(run by `make stress`) put all 82 rows of the table within their limits at
every corner. The highest shares of their limits, all at fast_hot: the
device ground's riser between Q2's halves 0.91 (9.08 mA on 5 um of Metal5,
by the assumed share of 0.17 of the stage's device current), one Q2 half's
collector Via1 0.87 (24.36 mA on 70 cuts), its collector Metal2 0.86, a
mirror output's half-row track 0.83, Q1's collector pad 0.82, stage 2's
rsil contacts 0.78, stage 3's 0.77 (48.7 mA on 211 contacts a head). The
supply draws 93.7 mA at fast_hot at the rated input.

### Lines and returns
From the drawn runs, mutual terms left out: b 46.1 pH, c 2.8 pH, bias
0.8 pH, vccd 1.9 pH at each stage, VCC 1.8 pH; each stage's device return
2.95 pH, the decoupling returns 2.12, 2.12 and 1.86 pH, VSUB's line to stage
3's ties 586 pH. The estimates they replace were 34.5, 11.2, 3.2, 6.6 and
1.5 pH for the lines and 5 pH for every return.

### Each row at its worst corner, before and after the redraw
Before: the ground revision's last `signoff run signoff/shurra.toml` (its
CI run). After: `signoff run signoff/shurra.toml --only spec` on this
drawing. Both extracted.

| row | limit | before (corner) | after (corner) |
|---|---|---|---|
| s21_60g | 15 dB at least | 22.74 dB (slow_hot) | 22.03 dB (slow_hot) |
| s21_band | 15 dB at least | 21.91 dB (slow_hot) | 20.00 dB (slow_hot) |
| bw_low | 58 GHz at most | 53.55 GHz (fast_cold) | 56.82 GHz (fast_hot) |
| bw_high | 63 GHz at least | 66.70 GHz (slow_hot) | 63.30 GHz (slow_hot) |
| s11 | -7 dB at most | -11.00 dB (slow_hot) | -10.29 dB (slow_hot) |
| s12 | -40 dB at most | -50.47 dB (fast_hot) | -50.16 dB (fast_hot) |
| rollett_k | above 1 | 2.21 (fast_hot) | 1.55 (fast_hot) |
| delta | below 1 | 0.9910 (fast_cold) | 0.9915 (fast_cold) |
| op1db | +4 dBm at least | +6.03 dBm (slow_cold) | +5.61 dBm (slow_cold) |
| function (every corner) | 15 dB at least | 22.66 dB (slow_hot) | 21.88 dB (slow_hot) |
| psat (stretch, tt) | +9 dBm at least | +12.39 dBm | +12.62 dBm |
| pae (stretch, tt) | 10 % at least | 10.8 % | 11.9 % |
| pdc (tt) | 130 mW at most | 112.22 mW | 112.22 mW |
| s21 over 20 mismatch seeds | 15 dB at least | 27.36 dB | 26.43 dB |
| pdc over 20 mismatch seeds | 130 mW at most | 122.67 mW | 121.14 mW |
| model_p1db | 1 dB at most | 0.18 dB (tt) | 0.10 dB (fast_cold) |
| s21_60g_floor | 20 dB at least | 22.74 dB (slow_hot) | 22.03 dB (slow_hot) |
| mu | above 1 | 1.0061 (fast_cold) | 1.0059 (fast_cold) |
| q1_vcb_idle | 0 V at least | 0.081 V (slow_hot) | 0.081 V (slow_hot) |
| hbt_vcb | 3.8 V at most | 3.16 V (fast_cold) | 3.05 V (fast_hot) |
| hbt_current | 3.5 mA at most | 2.60 mA (fast_hot) | 3.05 mA (fast_hot) |
| hbt_vce_bias | 1.4 V at most | 1.04 V (fast_cold) | 1.03 V (fast_cold) |
| rated_margin (tt) | 10 dB at least | 12.4 dB | 13.5 dB |

The upper band edge keeps 0.3 GHz at slow_hot and K 0.55 above 1 at
fast_hot; stage 3's current per emitter rose by 0.45 mA with its return
down from 5 pH to the drawn 2.95 pH (The search drove the drivers harder,
above). The datasheet holds the figures at every corner.

### HBT stress, ruggedness, returns and mismatch
- `make stress` (30 ns hold): highest Vcb 3.05 V (stage 3 Q2, fast_hot),
  highest current per emitter 3.06 mA (stage 3 Q1, fast_hot), multipliers'
  Vce at most 1.03 V, DC power at the rated input 189.9, 130.5, 147.0,
  232.4 and 252.9 mW at tt, slow_cold, slow_hot, fast_cold and fast_hot.
- `make rugged` (3:1, eight phases, 8 ns hold): highest Vcb 3.58 V at
  fast_cold and 3.73 V at fast_hot (stage 3 Q2, 135 degrees), within
  BVCBO; highest current 3.44 mA at fast_cold and 3.52 mA at fast_hot
  (stage 3 Q1, 270 degrees), the latter 0.5 % over ICMAX. No row holds it.
- `make ground`: K first at 1 with 4 pH added to each device return at
  typical and 3 pH at fast_cold (the drawn 2.95 pH in place); the
  decoupling returns at typical from 0 to 20 pH keep K above 1, while at
  fast_cold K is under 1 from 0 to 2 pH added and above it from 3 to 20 pH
  (2.16 at the benches' 5 pH); the return both ports share reaches K of 1
  at 0.5 pH at fast_hot and S12 of -40 dB at 0.7 pH.
- `make mismatch` (200 seeds, tt, the idle bench): DC power mean 112.4 mW,
  sigma 4.93 mW, 99.9 to 127.8 mW; the mean plus 4.5 sigma is 134.6 mW.
- `make loadpull` (slow_cold): best P1dB at the collector 9.85 dBm at
  38 ohm (doc/loadpull.md).
- `make fit`: the model within 0.017 to 0.099 dB of the transistors'
  output P1dB at every corner.

### Network search
The last `make tune` (600 evaluations, typical, inter-stage networks held)
ended at S21 of 27.86 dB at 60 GHz, 26.32 to 27.86 dB from 57 to 64 GHz,
a band of 54.0 to 66.0 GHz, S11 of -14.12 dB, K of 3.80 and 38.25 ohm at
stage 3's collector (netlist/networks.spice).

## Records of the ground revision

These figures are from the drawn core of the ground revision, before it was
redrawn for its currents and inductance; they are kept as they were run.
They are from the drawn core of the ground revision (eight ground
nets, decaps at their pins, per-device base resistors, stacked Vbe
multipliers with decaps at their middle and top) extracted by Magic through
signoff with coupling capacitance, with the substrate's spreading
resistance added by `make extract`, inside the schematic networks and coils
and the bench environment of benches/env.inc. They were run on 2026-12-23;
the corner figures come from one `signoff run signoff/shurra.toml`.

### The drawn core
`signoff run signoff/pa_core.toml`: DRC clean in the kit's deck, LVS matched
(127 devices, 22 ports), area 149,058 um2 (709.8 by 210 um, pa_core.area_um2,
against 0.2 mm2 in the budget), core_pdc 112.22 mW at typical, and the three
ground rows met at every corner: the highest share of one ground's rise on
another is 1.2e-7 (grounds_apart), the lowest rise of a driven ground
0.99999 of its probe's (grounds_off_plane), and the highest 10 GHz
impedance of a ground 0.0101 of its 1 kohm probe (grounds_connected). The
stages run left to right along the top edge, each with its bias decap left
of its b line and its vccd decap right of its c line, directly under their
pins. The lines as drawn, which benches/env.inc takes as TopMetal2 straps:

| line | drawn | inductance in the benches |
|---|---|---|
| b to the resistor bar | 54 um, 4.5 um wide | 34.5 pH |
| c to Q2's collector strap | 25.5 um, 8 um wide | 11.2 pH |
| bias pin to its decap's plate | 4 um of TopMetal2 and 5.1 um of TopMetal1, 5 um wide (taken as 10 um) | 3.2 pH |
| vccd pin to its decap's plate | 8 um of TopMetal2 and 9.1 to 9.4 um of TopMetal1, 8 um wide (taken as 18 um) | 6.6 pH |
| vcc pin to Cvcc | about 6.5 um, 9 um wide (taken as 7 um) | 1.5 pH |

### Every corner

| corner | S21 at 60 GHz | lowest S21, 58 to 63 GHz | -3 dB band | S11 max | S12 max | lowest K (at) | lowest mu | abs(Delta) max | output P1dB | psat | PAE | DC power |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 28.07 dB | 27.82 dB | 50.7 to 70.4 GHz | -14.59 dB | -51.75 dB | 3.85 (66.25 GHz) | 1.0072 | 0.9900 | +9.64 dBm | +12.39 dBm | 10.8 % | 112.2 mW |
| slow_cold | 24.13 dB | 23.59 dB | 48.8 to 68.1 GHz | -11.97 dB | -52.79 dB | 6.69 (63.5 GHz) | 1.0078 | 0.9894 | +6.03 dBm | +10.37 dBm | 8.7 % | 79.4 mW |
| slow_hot | 22.73 dB | 21.91 dB | 47.7 to 66.7 GHz | -11.00 dB | -53.02 dB | 7.44 (62.5 GHz) | 1.0081 | 0.9891 | +8.24 dBm | +10.85 dBm | 7.6 % | 125.5 mW |
| fast_cold | 32.16 dB | 31.59 dB | 53.5 to 74.1 GHz | -11.38 dB | -50.81 dB | 2.40 (69.25 GHz) | 1.0061 | 0.9910 | +9.67 dBm | +13.18 dBm | 13.5 % | 97.7 mW |
| fast_hot | 31.33 dB | 30.81 dB | 52.9 to 73.2 GHz | -13.14 dB | -50.47 dB | 2.21 (69.0 GHz) | 1.0065 | 0.9907 | +11.73 dBm | +14.08 dBm | 12.3 % | 159.4 mW |

S21 at 60 GHz spreads 9.43 dB, from 22.73 dB at slow_hot to 32.16 dB at
fast_cold, against 12.67 dB on the first drawn core: the device grounds'
5 pH degenerate every stage, most where the current is highest. The lowest
mu lies at 1 GHz at every corner, where the DC-blocked ports reflect almost
fully. The compression runs' top steps are 5.85 to 5.94 dB into
compression, and the input P1dB at typical is -17.40 dBm, 12.40 dB under
the rated -5 dBm (row rated_margin). Over 20 fixed seeds at typical S21 at
60 GHz stays between 27.36 and 29.57 dB and the DC power between 107.1 and
122.7 mW, on the sign-off's own netlist.

### Idle at every corner

| corner | stage currents | Q1 Vcb (stage 1, 2, 3) | Q2 base current (stage 1, 2, 3) | turn-on |
|---|---|---|---|---|
| tt | 6.98, 10.01, 22.05 mA | 0.204, 0.195, 0.155 V | 9.1, 14.4, 42.5 uA | 63.5 ns |
| slow_cold | 5.36, 7.69, 16.97 mA | 0.219, 0.211, 0.170 V | 8.4, 12.6, 34.3 uA | 103.6 ns |
| slow_hot | 8.64, 12.27, 26.08 mA | 0.172, 0.154, 0.081 V | 31.2, 47.8, 136.2 uA | 51.5 ns |
| fast_cold | 5.55, 8.01, 18.08 mA | 0.226, 0.224, 0.204 V | 0.7, 2.1, 9.0 uA | 80.6 ns |
| fast_hot | 9.18, 13.18, 29.05 mA | 0.188, 0.177, 0.139 V | 2.2, 10.0, 42.4 uA | 43.6 ns |

The turn-on time runs from the end of the 100 ns ramps of VCC and IREF to
the last time a stage current lies more than 2 % from its settled value
(idle bench, turnon_ns); three stages each 2 % off move the gain by about
0.5 dB. slow_cold is the slowest, 104 ns, as the cold replicas and
multipliers charge their decaps from the smallest currents.

### HBT stress at the rated input
The stress bench at -5 dBm, 8 ns hold (rows of the sign-off):

| corner | peak Vcb | current per emitter | Q1 peak Vce | multipliers' peak Vce | DC power |
|---|---|---|---|---|---|
| tt | 2.19 V (stage 3 Q2) | 2.41 mA (stage 3 Q1) | 1.47 V | 0.99 V | 186.9 mW |
| slow_cold | 1.50 V (stage 3 Q2) | 2.08 mA | 1.42 V | 1.03 V | 142.4 mW |
| slow_hot | 1.67 V (stage 3 Q2) | 2.18 mA | 1.29 V | 0.94 V | 159.8 mW |
| fast_cold | 3.16 V (stage 2 Q2) | 2.21 mA | 1.68 V | 1.04 V | 182.4 mW |
| fast_hot | 3.09 V (stage 2 Q2) | 2.60 mA (stage 3 Q1) | 1.54 V | 0.94 V | 229.6 mW |

`make stress` holds the same input 30 ns at every corner (the per-HBT table
is in the datasheet): the current per emitter reads 2.42, 2.08, 2.18, 2.21
and 2.60 mA, the highest Vcb 3.16 V (stage 2's Q2 at fast_cold) and the DC
power 187.1, 142.7, 159.8, 182.8 and 229.7 mW, within 0.01 mA and 0.5 mW of
the 8 ns hold. On the first drawn core the current reached 4.75 mA at
fast_cold; with the grounds' returns, the lines and the re-centred networks
stage 3 is driven less deeply there and stage 2 sets the highest Vcb.

### Ruggedness into 3:1
`make rugged` (stress bench, -5 dBm into a reflection of 0.5 at eight
phases, single-frequency equivalents, 8 ns hold):

| corner | highest Vcb (phase) | highest Vce (phase) | highest current per emitter (phase) | DC power |
|---|---|---|---|---|
| fast_cold | 3.21 V, stage 2 Q2 (45 deg) | 4.09 V, stage 3 Q2 (45 deg) | 2.67 mA, stage 3 Q1 (315 deg) | 158.7 to 206.0 mW |
| fast_hot | 3.38 V, stage 3 Q2 (180 deg) | 4.13 V, stage 3 Q2 (180 deg) | 3.31 mA, stage 3 Q2 (45 deg) | 204.3 to 266.3 mW |

Every HBT stays within BVCBO and ICMAX at all sixteen loads; the first drawn
core reached 3.88 V at fast_hot and 180 degrees. Q2's collector-emitter
voltage passes 4 V, with its base held. The same run before the top decap
of the held-base stack was added put the multipliers at up to 1.45 V and
stage 3 at up to 3.66 mA an emitter (fast_hot, 45 degrees), over 1.4 V and
3.5 mA. No row holds the base design into 3:1.

### Ground returns
`make ground`:

| return swept | corner | K first at or below 1 | S12 first above -40 dB |
|---|---|---|---|
| device grounds (ldevice, decoupling grounds at 5 pH) | tt | 12 pH (held at 10 pH) | 15 pH (held at 12 pH) |
| device grounds | fast_cold | 10 pH (held at 8 pH) | 15 pH (held at 12 pH) |
| decoupling grounds (ldecap, device grounds at 5 pH) | tt | none up to 20 pH | none up to 20 pH |
| decoupling grounds | fast_cold | none up to 20 pH | none up to 20 pH |
| shared by both ports' pad grounds (lshared) | tt | 0.3 pH (held at 0.2 pH) | 0.7 pH (held at 0.5 pH) |
| shared | slow_cold, slow_hot | 0.7 pH (held at 0.5 pH) | 0.7 pH (held at 0.5 pH) |
| shared | fast_cold, fast_hot | 0.2 pH (held at 0.1 pH) | 0.5 pH (held at 0.4 pH) |

Each stage's device ground holds up to 8 pH at fast_cold, so the drawn
returns must stay under that, with margin on the 5 pH the benches assume;
the decoupling grounds are not critical. The ports' shared return is
tighter than on the first drawn core (0.4 pH), so the input's and the
output's grounds must reach the plane through their own pads and vias,
sharing 0.1 pH at most.

### DC power over mismatch
`make mismatch` (idle bench, 200 fixed seeds at typical, on the sign-off's
own netlist): mean 113.73 mW, sigma 4.88 mW, lowest 101.24 mW, highest
128.49 mW, mean plus 4.5 sigma 135.69 mW. No seed passes the 130 mW row,
and the 4.5-sigma figure does. With every Q1 and replica device on its own
base resistor the extraction keeps each drawn device as an instance, so
this netlist and the drawn layout have the same number of mismatch draws.

### Network search
`make tune` on the extracted core, 600 evaluations from the schematic's
search result: S21 of 28.23 dB at 60 GHz, 27.88 to 28.24 dB from 57 to
64 GHz, a -3 dB band of 50.4 to 70.6 GHz, S11 of -14.9 dB, K of 5.02 and
46.94 ohm at stage 3's collector. The networks are in
netlist/networks.spice. (The sign-off figures at tt above are from the
networks as written, with the top decap of the held-base stack added after
the search.)

### Load-pull
`make loadpull` at slow_cold (doc/loadpull.md): the best output P1dB at
Q2's collector is +10.47 dBm at 38 ohm, within 0.1 dB from 30 to 46 ohm,
and the output network presents 46.94 ohm.

### Behavioural model against the transistors
`make fit` (model bench at the five corners on the extracted core):

| corner | gain | centre | bandwidth | psat | knee | AM-PM | fit rms | transistor P1dB | model P1dB | error |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 28.07 dB | 59.73 GHz | 19.79 GHz | +12.75 dBm | 0.410 | -11.6 deg | 0.055 dB | +9.64 dBm | +9.46 dBm | 0.18 dB |
| slow_cold | 24.33 dB | 57.63 GHz | 19.33 GHz | +11.33 dBm | 1.254 | +6.2 deg | 0.030 dB | +6.03 dBm | +5.92 dBm | 0.11 dB |
| slow_hot | 23.21 dB | 56.41 GHz | 18.99 GHz | +11.48 dBm | 0.392 | -24.4 deg | 0.053 dB | +8.24 dBm | +8.09 dBm | 0.15 dB |
| fast_cold | 32.48 dB | 63.01 GHz | 20.59 GHz | +13.87 dBm | 0.681 | +1.6 deg | 0.054 dB | +9.67 dBm | +9.60 dBm | 0.07 dB |
| fast_hot | 31.50 dB | 62.20 GHz | 20.32 GHz | +14.38 dBm | 0.167 | -27.4 deg | 0.043 dB | +11.73 dBm | +11.60 dBm | 0.14 dB |

These parameters are in model/corners.spice.

### Crossings and supply kick
`make crossings` (sparam and idle once each): every row held at ss with
-20 C and 2.7 V (S21 24.04 dB, K 6.97, Q1 Vcb 0.177 V, 93.7 mW), ff with
85 C and 2.3 V (31.47 dB, K 2.10, 0.128 V, 135.1 mW), fast HBTs with wcs
resistors and caps (32.16 dB, K 2.45, 0.172 V, 114.8 mW) and slow HBTs with
bcs resistors and caps (23.74 dB, K 6.13, 0.135 V, 109.3 mW). `make kick`
at fast_cold: a 40 mA step from VCC dips it by 115 mV and swings vccd3 by
156 mV within 5 ns; from 5 ns on VCC moves by 4.4 mV peak to peak, and it
settles 8.0 mV low.

### CI
`.ci/run` in a fresh clone with an empty HOME (2026-12-23): exit 0 in
15 min 56 s of wall time and 46 min of CPU, `make test` 160 passed and 0
failed, and SIGNOFF PASS on both configurations. The spec check of
signoff/shurra.toml took 254 s and its faults 179 s; signoff/pa_core.toml's
spec 326 s (the grounds deck and core_idle at five corners) and its fault
82 s. `make sim` in the same clone took 2 min 26 s.

### Planted faults
`signoff run signoff/shurra.toml` caught both circuit faults:
no_q2_base_cap on rollett_k at all five corners (K of -161,398 at fast_hot),
and ob3_stage2_size on op1db at slow_cold (+1.52 dBm against +4 dBm, a
clearer catch than the 0.16 dB of the first drawn core). `signoff run
signoff/pa_core.toml` caught the layout fault no_base_cap_via on LVS, with
Cba's top plate cut off in all three stages.

## Records of the first drawn core

These are the closing records of the first drawn core, judged on one ideal
ground node with no line inductance and the substrate on that node, with
the networks of that time; every figure below is superseded by the records
above.


### The drawn core
`signoff run signoff/pa_core.toml`: DRC clean in the kit's deck, LVS matched,
an area of 134,248 um2 (pa_core.area_um2, 0.134 mm2 against the 0.15 mm2
budget), 2,636 fF of extracted wiring capacitance (pa_core.wiring_fF, every
capacitor of the extraction, coupling included), and 113.69 mW of DC power at
typical for the core alone with its coils (benches/core_idle.sp, row
core_pdc). `.ci/run` in a fresh clone with an empty HOME, which draws and
extracts the core, runs the 148 Tcl tests and both configurations with
their three faults and the model bench at every corner, took 377 s of wall
time on this machine (8 cores) on 2026-12-22.

### Every corner
| corner | S21 at 60 GHz | -3 dB band | S11 max | K min | output P1dB | psat | PAE | DC power |
|---|---|---|---|---|---|---|---|---|
| tt | 28.48 dB | 51.4 to 70.2 GHz | -12.28 dB | 93.8 | +10.35 dBm | +12.69 dBm | 11.6 % | 113.7 mW |
| slow_cold | 23.42 dB | 50.5 to 68.2 GHz | -12.07 dB | 165.0 | +7.51 dBm | +10.34 dBm | 9.2 % | 80.4 mW |
| slow_hot | 21.64 dB | 49.0 to 67.7 GHz | -10.81 dB | 190.2 | +8.36 dBm | +11.12 dBm | 8.4 % | 126.0 mW |
| fast_cold | 34.31 dB | 53.7 to 73.0 GHz | -13.89 dB | 50.8 | +11.89 dBm | +13.96 dBm | 14.9 % | 99.8 mW |
| fast_hot | 33.20 dB | 51.9 to 72.6 GHz | -12.25 dB | 52.5 | +12.57 dBm | +14.50 dBm | 13.0 % | 161.8 mW |

S-parameters from the sparam bench, P1dB, psat and PAE from the compression
bench (top step 5.81 to 5.90 dB into compression), DC power from the idle
bench. S12 stays at -84.2 dB or below from 30 to 70 GHz and abs(Delta) at
0.9806 or below. The lowest S21 from 58 to 63 GHz is 20.93 dB, at slow_hot,
and S21 at 60 GHz spreads 12.67 dB. The compression run, probe included, took
22.7 to 30.6 s of user time a corner on the extracted core (26.4 s at tt,
30.6 s at fast_hot), with four benches running at once (`/usr/bin/time` around
signoff sim), against the 45 s budget.

### Each row at its worst corner, schematic beside extracted
The schematic column is the schematic stage's closing record (below, with the
networks of that time and 8 fF port estimates); the extracted column is this
one, with the networks re-centred on the extraction.

| row | limit | worst corner | schematic | extracted |
|---|---|---|---|---|
| s21_60g | 15 dB at least | slow_hot | 20.49 dB | 21.64 dB |
| s21_band | 15 dB at least | slow_hot | 19.60 dB | 20.93 dB |
| bw_low | 58 GHz at most | fast_cold | 54.7 GHz | 53.7 GHz |
| bw_high | 63 GHz at least | slow_hot | 66.9 GHz | 67.7 GHz |
| s11 | -7 dB at most | slow_hot | -12.70 dB | -10.81 dB |
| s12 | -40 dB at most | fast_cold | -88 dB or below | -84.2 dB |
| rollett_k | above 1 | fast_cold | 70.0 | 50.8 |
| delta | below 1 | fast_cold | 0.981 | 0.9806 |
| op1db | +4 dBm at least | slow_cold | +6.55 dBm | +7.51 dBm |
| function_tt | 15 dB at least | tt | 27.81 dB | 28.44 dB |
| psat (stretch) | +9 dBm at least | tt | +12.43 dBm | +12.69 dBm |
| pae (stretch) | 10 % at least | tt | 10.8 % | 11.6 % |
| pdc | 130 mW at most | tt | 112.14 mW | 113.69 mW |
| pdc_mismatch, 20 seeds | 130 mW at most | tt | 126.49 mW (highest of 200 seeds) | 138.00 mW (joined HBTs), 121.20 mW (as drawn) |
| q1_vcb_idle | 0 V at least | slow_hot | 0.103 V | 0.102 V |
| hbt_vcb | 3.8 V at most | fast_hot | 3.50 V | 3.39 V |
| hbt_current | 3.5 mA at most | fast_cold | 5.13 mA | 4.75 mA |
| core_pdc | 130 mW at most | tt | not run | 113.69 mW |

### Idle at every corner
| corner | DC power | stage currents | Q1 Vcb (stage 1, 2, 3) | Q2 base current (stage 1, 2, 3) |
|---|---|---|---|---|
| tt | 113.69 mW | 7.07, 10.16, 22.41 mA | 0.230, 0.217, 0.167 V | 9.3, 14.8, 43.5 uA |
| slow_cold | 80.36 mW | 5.43, 7.80, 17.21 mA | 0.250, 0.239, 0.189 V | 8.5, 12.8, 34.9 uA |
| slow_hot | 125.97 mW | 8.71, 12.36, 26.13 mA | 0.199, 0.179, 0.102 V | 31.4, 48.2, 136.3 uA |
| fast_cold | 99.83 mW | 5.64, 8.18, 18.60 mA | 0.253, 0.248, 0.218 V | 1.1, 2.6, 9.8 uA |
| fast_hot | 161.78 mW | 9.31, 13.39, 29.58 mA | 0.206, 0.192, 0.144 V | 3.4, 11.1, 44.1 uA |

### HBT stress at the rated input
The stress bench at -5 dBm in, held 8.07 ns:

| corner | peak Vcb | current per emitter | Q1 peak Vce | DC power | CPU |
|---|---|---|---|---|---|
| tt | 2.50 V (stage 3 Q2) | 2.82 mA (stage 3 Q1) | 1.46 V | 203.3 mW | 23.9 s |
| slow_cold | 1.72 V | 2.05 mA | 1.41 V | 136.6 mW | 20.9 s |
| slow_hot | 1.84 V | 1.98 mA | 1.26 V | 149.5 mW | 18.3 s |
| fast_cold | 3.12 V | 4.75 mA (stage 3 Q2) | 1.73 V | 341.7 mW | 29.0 s |
| fast_hot | 3.39 V | 3.98 mA (stage 3 Q1) | 1.49 V | 308.9 mW | 24.2 s |

Every peak Vcb is under BVCBO's 3.8 V minimum. The current per emitter stays
over 3.5 mA at the fast corners, lower than on the schematic (5.13 and
4.46 mA) but still over; the three attempts of the schematic stage are
recorded below, and the row stays in signoff/pending with these figures.

`make stress` holds the same input for 30 ns at every corner (extracted, the
per-HBT table is in the datasheet). Vcb moves by at most 0.03 V against the
8 ns hold, the current per emitter rises to 4.85 mA at fast_cold and
4.02 mA at fast_hot, and the DC power to 350.6 and 312.8 mW. The long hold
also prints every HBT's Vce, which no row holds. Stage 3's Q2 reaches 4.03 V
collector-emitter at fast_cold and 3.85 V at fast_hot while its Vcb stays at
3.12 and 3.39 V, stage 3's Q1 passes BVCEO's 1.4 V minimum at four corners
(1.75 V at fast_cold), and QM, whose base sees 9.1 kohm from its divider,
sits at 1.78 to 2.05 V at every corner. None of these bases is open, so we
judge them on Vcb against BVCBO, as the rows do; the datasheet prints each
against both ratings and says so. A lower QM voltage would need a second
diode in the cascode bias and a new drawing of the core, which was not
attempted.

### DC power over mismatch
`make mismatch` (idle bench, 200 fixed seeds at typical, on the extracted core
with the joined HBTs split as drawn, `-D extraction=drawn`): mean 112.63 mW,
sigma 4.33 mW, lowest 101.57 mW, highest 124.91 mW, mean plus 4.5 sigma
132.13 mW. No seed is over the 130 mW row, and the 4.5-sigma figure is. On
signoff's netlist with the joined devices, 20 seeds gave a sigma of 6.83 mW
(see Mismatch of the joined HBTs above).

### Shared ground return
`make ground` on the extracted core:

| corner | K first at or below 1 | S12 first above -40 dB |
|---|---|---|
| tt | 1 pH (held at 0.7 pH) | 1 pH (held at 0.7 pH) |
| slow_cold | 1.5 pH (held at 1 pH) | 1 pH (held at 0.7 pH) |
| slow_hot | 1.5 pH (held at 1 pH) | 1 pH (held at 0.7 pH) |
| fast_cold | 0.5 pH (held at 0.4 pH) | 1.5 pH (held at 1 pH) |
| fast_hot | 0.5 pH (held at 0.4 pH) | 1.5 pH (held at 1 pH) |

The integration rule stays at 0.4 pH shared between the two ports' grounds.

### Network search
`make tune` on the extracted core, 600 evaluations: S21 of 28.48 dB at
60 GHz, 28.03 to 28.48 dB from 57 to 64 GHz, a -3 dB band of 51.4 to
70.2 GHz, S11 of -12.28 dB (the search's -14 dB goal was not reached), K of
93.8 and 47.05 ohm at stage 3's collector. This time the search also set the
output match (50 pH choke, 127 pH series coil, the 90 fF shunt fixed). The
compression bench at every corner then showed no driver compressing first:
the output P1dB at slow_cold rose to +7.51 dBm from +6.55 dBm on the
schematic.

### Behavioural model against the transistors
`make fit` runs the model bench (`signoff sim signoff/shurra.toml model
--corner CORNER --samples 0`) at the five corners at once. The bench fits
model/shurra.va to the corner's extracted core and runs it through the
transistor run's own steps:

| corner | gain | centre | bandwidth | psat | knee | AM-PM | fit rms | transistor P1dB | model P1dB | error |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 28.48 dB | 60.08 GHz | 18.81 GHz | +12.93 dBm | 0.220 | -58.4 deg | 0.066 dB | +10.35 dBm | +10.15 dBm | 0.20 dB |
| slow_cold | 23.49 dB | 58.73 GHz | 17.71 GHz | +10.78 dBm | 0.509 | -27.0 deg | 0.074 dB | +7.51 dBm | +7.20 dBm | 0.31 dB |
| slow_hot | 21.86 dB | 57.62 GHz | 18.70 GHz | +11.58 dBm | 0.429 | -40.8 deg | 0.050 dB | +8.36 dBm | +8.17 dBm | 0.19 dB |
| fast_cold | 34.58 dB | 62.62 GHz | 19.22 GHz | +14.44 dBm | 0.219 | -81.8 deg | 0.141 dB | +11.89 dBm | +11.52 dBm | 0.38 dB |
| fast_hot | 33.26 dB | 61.41 GHz | 20.70 GHz | +14.71 dBm | 0.048 | -86.5 deg | 0.085 dB | +12.57 dBm | +12.37 dBm | 0.19 dB |

Gain is the peak of the model's band shape, set so that its |S21| at 60 GHz
is the transistors'. Transistor P1dB is the extracted core's, model P1dB the
model's, both read by scripts/compression.tcl from the same eight steps. The
model reads 0.19 to 0.38 dB low at every corner, because the transistors
compress more gradually below their 1 dB point (0.36 dB at 4 dB below it at
typical, against 0.25 dB for the model) than a curve whose knee also fits
the top steps. `make fit` took 33 s of wall time, most of it the transistor
transients. These parameters are the ones in model/corners.spice.

### Planted faults
`signoff run signoff/shurra.toml --only faults` caught both circuit faults:
no_q2_base_cap on rollett_k, and ob3_stage2_size on op1db at slow_cold
(+3.84 dBm against +4 dBm). `signoff run signoff/pa_core.toml` catches the
layout fault no_base_cap_via on LVS. The second circuit fault had to move a
figure the model is fitted to, so it sits in stage 3's bias. Halving Mob3,
stage 3's feed in the reference mirror (111 of 221 fingers, schematic and
layout alike), failed no row: stage 3 idled at 11.45 mA, and the output P1dB
read +4.20, +6.94, +9.61, +13.02 and +12.77 dBm at slow_cold, slow_hot, tt,
fast_cold and fast_hot, higher than unfaulted at the fast corners. The
planted slip gives Mob3 the 99 fingers of Mob2 beside it, a copy-paste
slip; stage 3 then idles at 10.22 mA and op1db fails at slow_cold by
0.16 dB, a narrow catch. Stage 1's 69 fingers gave +5.40 dBm at slow_cold
and were not caught, and edits of the built netlist alone at slow_cold (170,
140 and 85 fingers: +6.29, +5.26 and +3.92 dBm) put the bottom of the curve
near 85 to 99 fingers. Each fault's build takes about 70 s, and the op1db
rerun at five corners about 127 s.

## Records on the schematic

These are the closing records of the schematic stage, before the core was
drawn: pa_core from its xschem cells with 8 fF estimated at each RF port, and
the networks of that time.

### Every corner
| corner | S21 at 60 GHz | -3 dB band | S11 max | K min | output P1dB | psat | PAE | DC power |
|---|---|---|---|---|---|---|---|---|
| tt | 27.84 dB | 50.5 to 70.4 GHz | -14.96 dB | 141.9 | +9.85 dBm | +12.43 dBm | 10.8 % | 112.1 mW |
| slow_cold | 22.19 dB | 48.8 to 68.6 GHz | -15.02 dB | 247.4 | +6.55 dBm | +9.92 dBm | 8.1 % | 79.4 mW |
| slow_hot | 20.49 dB | 46.5 to 66.9 GHz | -12.70 dB | 317.4 | +7.73 dBm | +10.70 dBm | 7.4 % | 124.9 mW |
| fast_cold | 33.70 dB | 54.7 to 74.0 GHz | -20.43 dB | 70.0 | +10.89 dBm | +13.85 dBm | 14.5 % | 97.9 mW |
| fast_hot | 33.17 dB | 52.1 to 72.4 GHz | -15.12 dB | 80.5 | +12.14 dBm | +14.31 dBm | 12.6 % | 159.2 mW |

S-parameters from the sparam bench, P1dB, psat and PAE from the compression
bench (top step 5.83 to 5.90 dB into compression at every corner), DC power
from the idle bench. S12 stays at -88 dB or below from 30 to 70 GHz and
abs(Delta) at 0.981 or below. The lowest S21 from 58 to 63 GHz is 19.60 dB,
at slow_hot. The compression run, probe included, took 24 to 46 s of user time a
corner with three benches running at once on this machine (`/usr/bin/time`
around signoff sim); fast_cold, the longest, took 43.1 s run alone, against
the 45 s budget.

### Gain spread
S21 at 60 GHz spreads 13.21 dB, from 20.49 dB at slow_hot to 33.70 dB at
fast_cold. One factor at a time from typical (`make factors`, corners in
sweeps/corners.toml):

| factor | S21 at 60 GHz | change from tt |
|---|---|---|
| tt | 27.84 dB | |
| HBT wcs / bcs | 22.56 / 33.21 dB | -5.28 / +5.37 dB |
| resistors wcs / bcs | 27.16 / 28.54 dB | -0.68 / +0.70 dB |
| caps wcs / bcs | 27.71 / 27.77 dB | -0.13 / -0.07 dB |
| MOS ss / ff | 27.83 / 27.85 dB | under 0.02 dB |
| VCC 2.3 / 2.7 V | 27.84 / 27.83 dB | under 0.02 dB |
| -20 / 85 C | 28.09 / 27.00 dB | +0.25 / -0.84 dB |

The HBT corner carries 10.6 dB of the spread. The reference on IREF rises as
absolute temperature to the 1.5 (77 uA at -20 C, 130 uA at 85 C), which leaves
1.1 dB to temperature. With a law proportional to absolute temperature the
spread at the same stage was 15.1 dB, and with the square 11.2 dB (scratch).
The steeper law was not taken further because every current rises with it at
fast_hot, where the stress rows are tightest.

### Idle at every corner
| corner | DC power | stage currents | Q1 Vcb (stage 1, 2, 3) | Q2 base current (stage 1, 2, 3) |
|---|---|---|---|---|
| tt | 112.14 mW | 6.98, 10.02, 22.01 mA | 0.230, 0.218, 0.168 V | 9.2, 14.5, 42.4 uA |
| slow_cold | 79.40 mW | 5.37, 7.70, 16.95 mA | 0.250, 0.239, 0.190 V | 8.4, 12.6, 34.2 uA |
| slow_hot | 124.92 mW | 8.63, 12.23, 25.88 mA | 0.200, 0.180, 0.103 V | 31.1, 47.6, 134.3 uA |
| fast_cold | 97.90 mW | 5.56, 8.04, 18.11 mA | 0.254, 0.248, 0.218 V | 1.1, 2.5, 9.3 uA |
| fast_hot | 159.21 mW | 9.19, 13.18, 28.96 mA | 0.207, 0.192, 0.144 V | 3.2, 10.7, 42.3 uA |

Q1's collector-base voltage is 0.10 V or more everywhere (row q1_vcb_idle).
No Q2 base current is reversed at idle. The slow_cold headroom is Q2's
collector-emitter voltage of 1.15 V in stage 3 (scratch, same circuit).

### DC power over mismatch
`make mismatch` (idle bench, 200 fixed seeds at typical): mean 112.45 mW,
sigma 4.98 mW, lowest 98.98 mW, highest 126.49 mW, mean plus 4.5 sigma
134.84 mW. The 4.5-sigma figure is over the 130 mW row, and no seed is.

### Shared ground return
`make ground` sweeps a return shared by both ports' pad grounds from 0 to 50
pH (sparam bench, `--at lshared=...`):

| corner | K first at or below 1 | S12 first above -40 dB |
|---|---|---|
| tt | 1 pH (held at 0.7 pH) | 1 pH (held at 0.7 pH) |
| slow_cold | 1.5 pH (held at 1 pH) | 1 pH (held at 0.7 pH) |
| slow_hot | 2 pH (held at 1.5 pH) | 1 pH (held at 0.7 pH) |
| fast_cold | 0.5 pH (held at 0.4 pH) | 1.5 pH (held at 1 pH) |
| fast_hot | 0.5 pH (held at 0.4 pH) | 1.5 pH (held at 1 pH) |

The integration rule is therefore that the two ports' grounds may share at
most 0.4 pH, which in practice means separate ground pads and bond wires for
the input and the output, joined only on the board's plane.

### Network search
`make tune` ran 600 evaluations (about 5 minutes of CPU) each time. On the
revised stages before the collector shunt it reached S21 of 28.32 dB at
60 GHz, flat to 0.06 dB RMS from 57 to 64 GHz, a -3 dB band of 46.2 to
78.5 GHz, S11 of -14.72 dB, K of 98.4 and 55.1 ohm at stage 3's collector;
those values were kept for the input and inter-stage networks. With the
shunt in place it reached 28.50 dB, 47.3 to 72.8 GHz, -14.44 dB, K of 267.7
and 54.8 ohm, but with the drivers compressing first (see the failures
above), so its output match was replaced by the hand-set one. The search's
load target now follows the revised load-pull, 47 ohm instead of 55 ohm; it has
not been run with that target.

### Supply kick
`make kick` (benches/kick.sp at fast_cold): a 40 mA step drawn from VCC at
idle dips VCC by 113 mV and swings vccd3 by 149 mV within 5 ns; from 5 ns on
VCC moves by 4.0 mV peak to peak, and it settles 8.0 mV low, the step times
the feed's 0.2 ohm.

### Crossings
`make crossings` ran sparam and idle once at ss with -20 C and 2.7 V, ff with
85 C and 2.3 V, fast HBTs with wcs resistors and caps, and slow HBTs with bcs
resistors and caps (all 2.5 V and 27 C for the last two). Every row held.

| crossing | S21 at 60 GHz | -3 dB band | S11 max | K min | DC power | Q1 Vcb min |
|---|---|---|---|---|---|---|
| ss, -20 C, 2.7 V | 22.24 dB | 48.9 to 68.9 GHz | -15.00 dB | 249.1 | 93.68 mW | 0.197 V |
| ff, 85 C, 2.3 V | 33.26 dB | 52.0 to 72.1 GHz | -15.16 dB | 78.8 | 134.93 mW | 0.134 V |
| HBT bcs, R and C wcs | 32.49 dB | 50.8 to 70.4 GHz | -17.42 dB | 109.2 | 114.78 mW | 0.180 V |
| HBT wcs, R and C bcs | 23.26 dB | 50.2 to 70.5 GHz | -12.96 dB | 182.5 | 109.08 mW | 0.154 V |

### HBT stress at the rated input
The rated maximum input is -5 dBm available from 50 ohm, 12 dB above the
typical input P1dB of -16.96 dBm. benches/stress.sp switches it on within two
cycles and holds it 8.07 ns:

| corner | peak Vcb | current per emitter | Q1 peak Vce | DC power | CPU |
|---|---|---|---|---|---|
| tt | 2.50 V (stage 3 Q2) | 3.02 mA (stage 3 Q1) | 1.41 V | 210.6 mW | 29.6 s |
| slow_cold | 1.60 V | 1.98 mA | 1.36 V | 134.7 mW | 25.2 s |
| slow_hot | 1.73 V | 1.97 mA | 1.23 V | 149.4 mW | 21.5 s |
| fast_cold | 3.31 V | 5.13 mA (stage 3 Q2) | 1.80 V | 353.0 mW | 34.0 s |
| fast_hot | 3.50 V | 4.46 mA (stage 3 Q2) | 1.60 V | 325.5 mW | 25.6 s |

Every peak Vcb is under the 3.8 V BVCBO minimum. Before the shunt the revised
circuit reached 5.00 V at fast_cold and 4.90 V at fast_hot (stress bench, with
the networks of that time). The
collector peak of 7.2 V at fast_cold was mostly harmonics (Fourier of the last cycle
at fast_cold: 1.67 V at 60 GHz, 1.22 V at 120 GHz, 0.81 V at 180 GHz, all
near in phase). A shunt cap_cmim of 90 fF at stage 3's collector, inside the
output match, brings the fast_cold peak to 3.31 V; 120 fF gave 2.47 V but
cost 1.3 dB of output P1dB, and 70 fF left fast_hot at 3.67 V.

Q1's collector-emitter peak passes the BVCEO minimum of 1.4 V at tt (1.41 V),
fast_cold (1.80 V) and fast_hot (1.60 V). Q1's base also sits at a low
impedance, so its limit lies between BVCEO and BVCBO; no row binds it, and the
datasheet will print it.

The average current per emitter stays over the 3.5 mA rating at the fast
corners. Three attempts, each run on the stress bench at fast_cold (scratch
copies of the bench deck and cells, 4.2 ns hold unless stated):

1. Smaller drivers, to limit the drive that reaches stage 3: stage 2 at 7 mA
   and at 5 mA left stage 3 at 79.5 and 78.6 mA (4.97 and 4.91 mA an
   emitter) against 80 mA, so stage 3's drive hardly falls with the drivers'
   current.
2. A ballast resistance in each stage's replica-biased base feed, with 8 times
   it in the replica's base so the idle current holds: 1 kohm gave 70.5 mA
   (4.4 mA an emitter), 2 kohm 59.7 mA (3.73 mA) and 5 kohm 42.7 mA (2.67 mA)
   over a 12 ns hold. The 5 kohm feed drops 0.64 V at slow_hot idle, where
   Q1's base current is 128 uA, so the idle current then rests on the match of
   the replica's and Q1's current gain rather than on their areas. None was
   kept.
3. Stage 3 as two cascode cells in parallel (32 emitters, one replica pair at
   a sixteenth): stage 3 then drew 138 mA, 4.3 mA an emitter. Under this
   overdrive the current grows with the device.

The current falls with the input: at fast_cold 2.58 mA an emitter at -15 dBm
and 4.0 mA at -10 dBm (scratch, 150 fF shunt). The rated input must stay at
least 10 dB above the typical input P1dB, so it cannot come down to where the
fast corners meet the rating. A gain that rests less on the HBT corner (a
stage gain set by a resistor ratio) is the change left. The row stays open
in signoff/pending with these best figures.

