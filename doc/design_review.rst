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
       estimate. On the revised stage the best P1dB moved to about 46 ohm, and
       the network with its collector shunt presents 47.2 ohm (an AC run of
       the output network alone, doc/loadpull.md).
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
