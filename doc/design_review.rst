Shurra design review
====================

The plan was reviewed before design work by readers who had no part in it,
working concrete cases by hand (R1 to R12). A second reading of the plan and
the specification added two cases (S1, S2). Each row gives the failing case,
its severity, the fix, and the test, bench or record that covers it. Figures
named here come from the schematic runs listed in doc/design_notes.md.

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
       estimate; the network presents about 55 ohm (hand calculation from the
       coil model).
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
     - not built yet: listed in signoff/pending (core_idle)
   * - R5
     - Interpolating compression in dB across 4 dB steps reads P1dB 0.6 to
       0.8 dB low; fixed levels cannot bracket P1dB at every corner.
     - serious
     - The deck places seven steps 2.5 dB apart around the corner's expected
       input P1dB (from its small-signal gain); the script interpolates the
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
     - not built yet: listed in signoff/pending (model, model_p1db)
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
     - not built yet: listed in signoff/pending (datasheet)
   * - S1
     - The RF rows run on the schematic with estimated wire loads even after
       the core is drawn: 10 fF more on an 80 fF collector moves its
       resonance by about 3.5 GHz unseen.
     - serious
     - Once pa_core is drawn, sparam, compression, idle and model simulate
       the pa_core netlist extracted in the same CI run, fail when it is
       missing, and the corners are closed on it.
     - not built yet: listed in signoff/pending (extracted-rf-rows)
   * - S2
     - With no stated reference or search direction, a stagger-tuned response
       with a 4 dB dip at 60 GHz can report edges at 52 and 70 GHz.
     - serious
     - The edges are the first crossings of peak abs(S21) less 3 dB, searched
       outward from 60 GHz; when 60 GHz already lies below that level both
       edges read 60 GHz, so both rows fail.
     - benches/sparam.sp; tests/sparam.test (edges-single-tank, edges-dip,
       edges-peak-out-of-band)
