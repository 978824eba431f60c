Shurra design review
====================

The plan was reviewed before design work by readers who had no part in it,
working concrete cases by hand (R1 to R12). A second reading of the plan and
the specification added two cases (S1, S2). Each row gives the failing case,
its severity, the fix, and the test, bench or record that covers it. Figures
named here come from the runs listed in doc/design_notes.md, schematic unless
a row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A shunt choke and a series cap cannot bring 50 ohm behind the 30 fF
       pad down to the load stage 3 needs; at slow_cold the output P1dB would
       sit near +4.2 dBm, 0.2 dB from the limit.
     - serious
     - Low-pass output section (collector choke, series coil, DC block, pad).
       The load was then set by a load-pull of stage 3 at slow_cold, which put
       the best P1dB near 58 to 62 ohm rather than the 34 to 40 ohm of the hand
       estimate. On the revised stage the best P1dB moved to about 46 ohm,
       and on the core drawn for its currents to 38 ohm, which the network
       with its collector shunt now presents (an AC run of the output
       network alone, doc/loadpull.md).
     - ``make loadpull`` (doc/loadpull.md); op1db row at every corner
   * - R2
     - A coil model with its 60 GHz loss in the DC path drops 56 to 68 mV in
       stage 3's choke, and its Q of about 0.2 at 1 GHz props up the
       stability rows with loss that is not there.
     - serious
     - Coil = L with a parallel R for Q = 12 at 60 GHz and a series DC
       resistance of 1 mohm per pH.
     - tests/coil.test (Q at 60 GHz, DC resistance); rollett_k and delta rows
   * - R3
     - A DC block at the pad ties bias1 to ground through the stubs: stage 1
       is off and every gain row fails.
     - serious
     - DC block after the first stub; the second stub carries the base bias.
     - idle bench (stage currents); function_tt
   * - R4
     - core_idle on pa_core alone leaves every base and collector open and
       reads 7 to 9 mW whatever the extracted currents are.
     - serious
     - core_idle closes each b to bias and each c to vccd with its coil and
       prints each stage's current.
     - benches/core_idle.sp, row core_pdc on the extracted core
       (``signoff run signoff/pa_core.toml``)
   * - R5
     - Interpolating compression in dB across 4 dB steps reads P1dB 0.6 to
       0.8 dB low; fixed levels cannot bracket P1dB at every corner.
     - serious
     - The deck probes the corner's own input P1dB and places four steps
       1 dB apart around it, with the lowest 20 dB below and the top 5 dB or
       more into compression (benches/place.inc); the script interpolates the
       linear gain ratio against input power in mW.
     - tests/compression.test, tests/rawfile.test; compression bench
   * - R6
     - Gain budget without gm(T): 24 dB at typical leaves 14 to 18 dB at
       slow_hot, and fast_cold gains 6 to 10 dB, which squeezes K.
     - serious
     - Aim near 28 dB at typical; check S21 at slow_hot and K at fast_cold.
     - sparam at slow_hot and fast_cold, recorded in doc/design_notes.md;
       s21 rows and rollett_k at every corner
   * - R7
     - A model knee fitted once at typical misses P1dB by more than 1 dB at a
       voltage-limited corner.
     - serious
     - Gain, centre and bandwidth from each corner's S-parameters, saturation
       and knee from a fit over that corner's eight transistor steps.
     - model bench (scripts/model_bench.tcl), row model_p1db at every
       corner on the extracted core (0.19 to 0.38 dB); tests/model.test
   * - R8
     - Stage 2 at 7 mA tops out near 2.4 mW and compresses before stage 3.
     - minor
     - Stage 2 at 10 mA.
     - idle bench (stage 2 current); op1db at slow_cold
   * - R9
     - Peak PAE of 10% is out of reach with 100 mW of DC.
     - minor
     - Printed as a stretch row that gates nothing.
     - pae stretch row
   * - R10
     - CI time was counted per corner, not per run.
     - minor
     - Transistor transient budgeted at 45 s of CPU a run; circuit faults aim
       at the short benches.
     - compression CPU time, recorded in doc/design_notes.md
   * - R11
     - 16-emitter devices as one instance fall outside the model's Nx range.
     - minor
     - Two repeated Nx = 8 instances per device, no m=.
     - build/netlist/cascode.spice, read when the cell changed
   * - R12
     - A 40-cycle step is far shorter than the 5 ns thermal time constant, so
       the top step's peak Vcb is not a steady-state value.
     - minor
     - Datasheet stress figures from a hold of 30 ns or more at the top level.
     - ``make stress`` (30 ns hold at every corner, extracted core), in
       doc/datasheet.md; tests/stress.test
   * - S1
     - The RF rows run on the schematic with estimated wire loads even after
       the core is drawn: 10 fF more on an 80 fF collector moves its
       resonance by about 3.5 GHz unseen.
     - serious
     - Once pa_core is drawn, sparam, compression, idle and model simulate
       the pa_core netlist extracted in the same CI run, fail when it is
       missing, and the corners are closed on it.
     - signoff/shurra.toml (layout and extracted keys), every row at every
       corner on the extracted core
   * - S2
     - With no stated reference or search direction, a stagger-tuned response
       with a 4 dB dip at 60 GHz can report edges at 52 and 70 GHz.
     - serious
     - The edges are the first crossings of peak abs(S21) less 3 dB, searched
       outward from 60 GHz; when 60 GHz already lies below that level both
       edges read 60 GHz, so both rows fail.
     - benches/sparam.sp; tests/sparam.test (edges-single-tank, edges-dip,
       edges-peak-out-of-band)

Review of the first transistor-level design
-------------------------------------------

The first design was measured against the plan by independent decks (an AC
two-port, long CW transients, operating points, 200 fixed mismatch seeds),
which reproduced the project's S21, S11 and output P1dB within 0.1 dB. The
faults below lie outside what the benches of that design exercised.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - With VCC fed through a bond wire instead of an ideal source at the
       pin, fast_cold showed abs(S22) of +18.5 dB near 28.5 GHz and K of -88.
     - serious
     - Every bench runs in benches/env.inc (1 nH and 0.2 ohm VCC feed, each
       port on its own pad ground). The drivers' feeds are 10 ohm into 3 pF,
       stage 3 holds its choke return on 30 pF, and the core's VCC carries
       15 pF with a 30 pF, 4 ohm damper.
     - rollett_k, delta and s12 at every corner in the environment
   * - T2
     - An ideal ground hid the ports' coupling: a return shared by both ports
       of a few pH drives K below 1.
     - serious
     - Each port returns to its own pad ground; the shared-return tolerance
       is recorded as an integration rule rather than budgeted.
     - ``make ground`` on the extracted core (record in doc/design_notes.md);
       the floorplan puts stage 1 by the input's ground pads and stage 3 by
       the output's
   * - T3
     - S21 at 60 GHz spread 20 dB over the corners (17.7 dB at slow_hot).
     - serious
     - IREF rises as absolute temperature to the 1.5; Q1 no longer
       saturates at idle, which also lifted slow_hot.
     - s21 rows at every corner; ``make factors`` (record in
       doc/design_notes.md)
   * - T4
     - Well past compression stage 3's Q2 reached 4.4 to 5.0 V
       collector-base and 4.6 mA an emitter at the fast corners.
     - serious
     - A rated maximum input of -5 dBm and a stress bench at it; a 90 fF
       shunt cap at stage 3's collector shorts the harmonics that set the
       peak. The current per emitter is still over its rating at the fast
       corners.
     - benches/stress.sp with rows hbt_vcb and hbt_current; the current is
       listed in signoff/pending
   * - T5
     - Steps placed from a fixed +6 dBm left the top step 1.1 to 1.9 dB
       compressed, so psat and the stress peaks came from it.
     - serious
     - Steps placed from each corner's own probed P1dB, top step 5 dB or more
       into compression; the post script reads the deck's schedule and
       refuses a psat below 3 dB of compression.
     - tests/compression.test (schedule mismatch, shallow top step, PAE in
       both orders); compression at every corner
   * - T6
     - DC power sigma of 7.5 mW over 200 seeds.
     - moderate
     - Q1 as eight Nx = 2 instances against two replica emitters.
     - pdc_mismatch; ``make mismatch`` (record in doc/design_notes.md)
   * - T7
     - Q1 idled at a collector-base voltage of -0.17 to -0.26 V in stage 3.
     - moderate
     - The held base comes from a Vbe multiplier fed with enough current to
       carry Q2's base current.
     - row q1_vcb_idle at every corner
   * - T8
     - At slow_hot the drivers took half the compression at the 1 dB point.
     - moderate
     - The steeper reference gives the drivers 30% more current when hot;
       slow_hot output P1dB rose from +7.05 to +7.73 dBm.
     - op1db at slow_hot
   * - T9
     - The network search was not in the project, and inner nets were probed
       by hierarchical name.
     - moderate
     - ``make tune`` (scripts/tune.tcl) runs the search as a command bench on
       the core netlist that signoff hands it, and re-centred the networks on
       the extracted core. The probed nets (each Q1 collector, base group and
       held Q2 base) are labelled in the drawn core's top cell, and only the
       wires from the core's ports to the coils stay estimated.
     - tests/tune.test; every bench of the whole amplifier on the extracted
       core

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - Six replica instances would be needed against two Q1 instances, and
       would break the 130 mW row.
     - serious
     - Averaging on both sides (eight against two); the replica current is
       counted in the DC power.
     - pdc, pdc_mismatch, ``make mismatch``
   * - P2
     - 9 pF of decoupling behind 1.6 ohm rang near 1.7 GHz with Q 14 and
       would lift vccd3 by 0.3 to 0.7 V when the drive switches on.
     - serious
     - Damped feeds and the VCC damper; the stress bench switches the rated
       input on within two cycles and takes its peaks from then on.
     - stress rows; the VCC kick record in doc/design_notes.md
   * - P3
     - A fixed shared-return target of 5 pH cannot be met at 20 dB or more
       of gain.
     - serious
     - No target; the sweep is recorded and becomes an integration rule.
     - ``make ground``
   * - P4
     - A proportional reference alone cannot bring the spread to 10 dB.
     - serious
     - Spread of 15 dB or less with 18 dB or more at slow_hot.
     - s21 rows; ``make factors``
   * - P5
     - A held base that follows the swing repeats the first cut's
       instability; a kilo-ohm resistor in the stack lifts Q1's Vce with
       every reversed base current.
     - serious
     - The Vbe multiplier holds the base at 310 to 580 ohm at DC and sinks a
       reversed base current.
     - idle bench (q1_vcb_idle, Q2 base currents); stress bench

Review of the circuit revision
------------------------------

The circuit revision (mirror averaging, Vbe multiplier, supply filters and
VCC decoupling, the reference law, the re-centred networks, the rated input)
was given with the specification and the plan to one reviewer who had no
part in it and read no project file. The reviewer worked single-stage decks
on the kit's models; the whole amplifier was not simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - At -5 dBm the drivers are saturated and stage 3 sees about +9 dBm;
       its Q2 passes 3.8 V collector-base from +3 dBm and 3.5 mA an emitter
       from +6 dBm at the fast corners.
     - serious
     - The collector shunt cap brings the peak Vcb under 3.8 V. Current per
       emitter: three attempts are recorded in doc/design_notes.md (drivers
       shrunk, ballast in the base feed, stage 3 doubled); none met it.
     - stress rows; hbt_current listed in signoff/pending
   * - V2
     - DC power at typical is 112 mW against the plan's 105 mW, and the
       4.5-sigma figure passes 130 mW.
     - moderate
     - Not taken: the row holds 18 mW of margin at typical and every one of
       200 seeds stays under 127 mW; the 4.5-sigma figure is recorded.
     - pdc, pdc_mismatch, ``make mismatch``
   * - V3
     - The cap_cmim total is about 64,000 um2, not 55,000 um2.
     - minor
     - Counted again with the 2 pF base caps that came later: about 99 pF,
       66,000 um2, which the drawn core must floorplan.
     - the drawn core, 134,248 um2 in all (pa_core.area_um2,
       ``signoff run signoff/pa_core.toml``)

Review of the drawn core
------------------------

The drawn core, with every row then met on its extraction but two, was
measured by independent decks and read as a tape-out review would read it.
The faults below lay in what one ideal ground node and a capacitance-only
extraction cannot show, and in conditions the benches did not exercise.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - ngspice joins every node named gnd to node 0, a subcircuit pin
       included, so the input's first stub returned to the core's plane
       and no bench could lift a stage's ground.
     - serious
     - No net, pin or node is named gnd anywhere; the input stub returns to
       the input pad's ground (match_in's ret pin on gin).
     - tests/netlist.test (every netlist, bench and cell netlist);
       grounds_off_plane on the extracted core
   * - D2
     - Each stage's ground on its own 2 pH return gave K of -503 at
       fast_cold: the extraction joined the stages through metal it counts
       as zero.
     - serious
     - Eight ground pins and nets (device and decoupling ground of each
       stage, VSSB, VSUB), each on its own return in benches/env.inc in
       every bench of the whole amplifier: the run drawn from the devices
       to the pin, computed by layout/pa_core.tcl (2.95 pH for each device
       ground), and the pin's joint to the plane (none added along a device
       ground's pin band, 5 pH at the narrower pins), with 20 mohm.
     - rollett_k and mu at every corner; ``make ground`` (device and
       decoupling returns swept to 20 pH, doc/design_notes.md)
   * - D3
     - 80 to 100 pH of line from the vccd pins and 40 pH from the bias pins
       to their far decoupling took K to 0.10 at typical.
     - serious
     - Each bias and vccd decap sits at its pin, its plate 4.1 and 8.1 um
       from the pin's edge; every line from a core pin to what it feeds is
       in series with that pin in the benches (pa_core_wired in
       benches/env.inc), computed from the drawn runs (0.8 to 46.1 pH).
     - rollett_k, mu, s11 and the band rows at every corner
   * - D4
     - S21 at 60 GHz ran from 21.6 to 34.3 dB, and stage 3 averaged
       4.75 mA an emitter at fast_cold at the rated input.
     - serious
     - The returns and the re-centred networks bring fast_cold to
       32.16 dB; stage 3 reaches 2.60 mA an emitter at the rated -5 dBm
       (fast_hot, extracted). A floor row at 20 dB; no ceiling (E3).
     - hbt_current at every corner (extracted); s21_60g_floor
   * - D5
     - The cascode bias's Vbe multiplier idled at 1.84 to 2.06 V
       collector-emitter with 9.1 kohm at its base.
     - serious
     - Two stacked multipliers of about 1.15 Vbe each (E4), with a 1 pF
       decap at their middle node.
     - hbt_vce_bias, from idle through the hold at the rated input, every
       corner
   * - D6
     - DC power over 20 seeds read 138.0 mW on the sign-off's netlist,
       which joined Q1's devices and the replica pair into one draw each.
     - serious
     - Each Q1 device and each replica device has its own base resistor,
       so the extraction keeps them apart.
     - pdc_mismatch on the sign-off's netlist (123.0 mW, 20 seeds);
       ``make mismatch``
   * - D7
     - The README and datasheet named one open row of two, and did not say
       what "extracted" holds.
     - moderate
     - Both list every open item of signoff/pending and define extracted
       as a capacitance-only extraction inside the modelled returns, line
       inductance and substrate resistance.
     - read at review
   * - D8
     - Stage 3's wiring carries up to 7.7 times the kit's current density
       at the rated input.
     - serious
     - layout/currents.tcl holds the current of every strap, contact row
       and via array on a supply, ground, collector or emitter path, and
       layout/pa_core.tcl draws each from its row; stage 3's rsil feed is
       60 um wide, its Q1 collectors have three via rows each and the mid
       bus three layers.
     - tests/current.test with the stress record of every corner
       (layout/stress_currents.txt, ``make stress``)
   * - D9
     - Stage 3's Q1 row returned to its plane through via rows at its ends
       only, about 14 pH the extraction does not see.
     - serious
     - The cascode is lifted 18 um under the top edge, with its base caps
       over the row's ends and a third riser between Q2's halves: each
       device ground's computed return is 2.95 pH, against the 10 pH at
       which ``make ground`` had found K reaching 1 at fast_cold.
     - the computed returns in every bench (build/layout/pa_core.wires.spice);
       rollett_k and mu; ``make ground``
   * - D10
     - Into a 3:1 load at fast_hot stage 3's Q2 reached 3.88 V
       collector-base.
     - serious
     - Recorded, as the specification asks for no ruggedness: ``make
       rugged`` drives the rated input into 3:1 at eight phases at the fast
       corners.
     - ``make rugged`` (doc/design_notes.md, datasheet)
   * - D11
     - After a supply ramp the bias lagged the supply by tens of ns at
       fast_cold.
     - moderate
     - The idle bench prints the turn-on time, from the end of the ramps
       to every stage current within 2 % of its settled value; the
       datasheet states it.
     - idle bench (turnon_ns) at every corner

Review of the plan revised for the drawn core
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - One ground per stage holding both its emitters and its decoupling
       repeats D2's loop at 5 pH.
     - serious
     - A device and a decoupling ground per stage, each on its own return.
       The bias decap was moved from the decoupling ground to the device
       ground (G1 below).
     - rollett_k and mu at every corner; ``make ground``
   * - E2
     - The extraction counts every ptap as the substrate, so grounds that
       each carry ptaps become one node while LVS stays clean.
     - serious
     - VSUB alone carries ptaps and every HBT's, rppd's and rsil's
       substrate terminal.
     - grounds_apart, grounds_off_plane and grounds_connected
       (benches/grounds.sp on the extracted core, ``signoff run
       signoff/pa_core.toml``)
   * - E3
     - A 20 to 30 dB gain window cannot be met.
     - serious
     - A floor row alone; the spread is recorded.
     - s21_60g_floor; doc/design_notes.md
   * - E4
     - A follower cannot hold Q2's base within 2.3 V or sink its reversed
       base current.
     - serious
     - Two stacked Vbe multipliers.
     - hbt_vce_bias; q1_vcb_idle
   * - E5
     - The high-power variant's budget and its model's gain expansion.
     - serious
     - Not in this revision; listed in signoff/pending (variant_hp).
     - the pending list

Review of the ground revision
-----------------------------

Before the ground revision was built, its changes to the plan (the bias
decap on the device ground, the stage-3 current held by the rated input
rather than a base feed, the stacked multipliers with their middle decap,
each device on its own base resistor, the new rows) were given with the
specification and the plan to one reviewer who had no part in them and read
no project file. The reviewer built a stage-3 model of their own on the
kit's models; the whole amplifier was not simulated. The substrate's
spreading resistance, added to the bench netlist after the core was drawn
(doc/design_notes.md, A substrate of metal), and the top decap of the
held-base stack were not part of what the reviewer read.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - (raised in the change itself) With the bias decap on the decoupling
       ground, the stage's input and output loops shared its 5 pH: K of
       -183 at 18.5 GHz at typical (schematic).
     - serious
     - Bias decap on the device ground. The reviewer found the change
       sound and asked for the returns to be swept below 5 pH too.
     - rollett_k and mu; ``make ground`` from 0 pH
   * - F1
     - With each Q1 device on its own 10% area draw, the reviewer's model
       put the hottest device 12% over the stage mean, past 3.5 mA at the
       fast corners.
     - serious
     - Not taken: the rating is a density, and in the amplifier a Q1 device
       of stage 3 drawn 10% smaller ran 2.2% denser at fast_cold (one
       device's Nx set to 1.8, scratch, schematic). At -5 dBm the worst
       stage mean is 2.60 mA (fast_hot, extracted), so three sigma reaches
       about 2.8 mA. No bench runs the stress rows over mismatch.
     - hbt_current; doc/design_notes.md
   * - F2
     - The trial that closed the base-feed route lacked the feed's current
       and the bias pin's voltage.
     - moderate
     - The trial is recorded with the bias pin's mean voltage (feed of
       900 ohm: 0.784 V against 0.810 V, current 3.37 against 3.36 mA an
       emitter at fast_cold, schematic); the route stays closed because the
       returns alone brought the current within the rating.
     - doc/design_notes.md
   * - F3
     - A lower rated input would not by itself keep Q2 within BVCBO into a
       3:1 load at fast_hot.
     - moderate
     - The rated input stays -5 dBm; the 3:1 case is recorded.
     - ``make rugged``
   * - F4
     - The stacked multipliers leave about 0.26 V for the PMOS feeds at
       slow_cold.
     - minor
     - Checked: stage 3's feed gives 1.97 times stage 1's at slow_cold
       against 2.00 (schematic), so the feeds stay in saturation.
     - idle bench at slow_cold (q1_vcb_idle)

The drawing for current and inductance
--------------------------------------

The redraw of the core for its currents and inductance (D8 and D9) follows
the plan as it stands (Ground and wiring; Layout) and changed no block, pin
or budget of it, so it was not given to a fresh reviewer. What it found on
the way is in doc/design_notes.md (Drawing for current and inductance).

Review of the high-power variant
--------------------------------

Before the variant was designed, the specification and the plan's
High-power variant section were given to one reviewer who had no part in
them and read no project file. The reviewer worked small ngspice runs of
npn13G2 in the kit (h21 at 60 GHz against current at three temperatures and
both process ends), a Python sum of the combiner's losses with Q = 12 coils
and a deck of the VCC feed alone; the pair itself was not simulated. The
figures in the fix column come from the variant's schematic runs of
2026-12-23 (doc/design_notes.md, The high-power variant).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - +16 dBm needs 5.5 to 8 dB more drive than the base variant's stage 3
       takes, which a class-A stage 2 could give only at 56 mA or more.
     - serious
     - Not seen: stage 2 at 16 mA drove the pair to +16.4 dBm on the first
       cut. The kept design gives +14.9 dBm at typical, held back by the
       halves' 8 ohm feeds (H4), not by the drive.
     - psat_hp (stretch)
   * - H2
     - At the idle the budget leaves, S21 at 60 GHz at slow_hot would be 15
       to 19.6 dB, under the 20 dB floor.
     - serious
     - The first cut gave 19.4 dB; the network searches at all five
       corners bring it to 23.1 dB with the pair at 8 mA a half.
     - s21_60g_floor at slow_hot
   * - H3
     - A swing-limited pair moves psat by 2.3 to 3 dB from 2.3 to 2.7 V.
     - serious
     - Seen: 2.09 dB (+13.77 to +15.86 dBm at typical, schematic). The 2 dB
       the plan asks is missed by 0.09 dB; it is not a row.
     - ``make supply VARIANT=hp``
   * - H4
     - At 2.7 V the pair carries 2.9 to 5.2 mA an emitter at the rated
       input; a resistive base feed cannot hold fast_cold without starving
       slow_hot, because beta spreads from 138 to 1244.
     - serious
     - Seen: 3.82 mA at fast_cold, and two base feeds made the amplifier
       unstable. An 8 ohm collector feed for each half, whose drop grows
       with the half's current whatever beta is, holds it at 2.97 mA
       (3.13 mA into 3:1).
     - hbt_current, rugged_current
   * - H5
     - K and mu cannot see the pair's odd mode, and a current combiner
       does not damp it.
     - serious
     - An rppd of about 50 ohm across each pair of ports (splitter and
       combiner) and an odd-mode kick bench; at most 0.67 % of the kick is
       left after 2.5 ns (slow_hot). Without the rppds the kick still
       decayed on the first cut at fast_cold.
     - odd_mode at every corner
   * - H6
     - The Wilkinson path loses 1.3 dB; 15 % PAE would need 80 % of ideal
       class B.
     - moderate
     - The combiner is a low-pass pair of arms with the rppd across the
       collectors; PAE is 12.7 % at typical, under the 15 % goal.
     - pae_hp (stretch)
   * - H7
     - Under class AB the vccd nodes droop 60 mV at the end of each
       40-cycle step, reading the top step low.
     - moderate
     - Not addressed: the compression bench is unchanged and psat is read
       from its steps.
     - none
   * - H8
     - The eight-phase 3:1 sweep at two corners costs 16 runs, half of
       CI's time.
     - minor
     - The ruggedness rows run in the sign-off on the stress bench's
       eight phases at the two fast corners, side by side with the other
       runs; CI took 22.7 minutes with both variants before the last
       design change.
     - CI time

Oscillation above the band
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - Undriven, the extracted core rang near 145 GHz at both fast
       corners, 0.57 and 0.83 of its first response 2 ns later.
     - serious
     - 5 ohm rppd at stage 1's collector.
     - ringdown row

Integration rules
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - At fast_hot, 2 pH at the bands gives K 0.84 and 3 pH at VSSDEC
       0.91, inside the stated rules. The substrate model omits silicon
       capacitance.
     - moderate
     - Joints swept at every corner, rules narrowed, substrate law stated,
       capacitance left open.
     - ``make ground``
   * - L2
     - The ground tolerances were each found alone; at fast_hot any two
       at their limits together take K below 1.
     - moderate
     - Datasheet says the tolerances do not add, with the paired figures.
     - no gate; scratch sparam runs only
