Design review
=============

The plan was reviewed twice before design work by readers who had no part in
it, working from the requirements and the plan alone, and the first cut was
reviewed once more as a whole circuit. The first review found
R1 to R10 and the plan was fixed before any circuit was drawn. The second
review found S1 to S4 against the fixed plan; each was checked here with the
shortest run that shows it. The table gives each failing case, its severity,
the fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A step to +12 uA in a 0-bit cycle puts 8 uA on each side of OTA1 for
       up to a period. A single-stage folded cascode then lets the inputs
       part by 30 to 36 mV, and holding 18 mV would cost 57 to 66 uA.
     - blocks step_hold and supply_current
     - OTA1 is two-stage: folded-cascode first stage and a class-AB output
       stage that sources and sinks at least 12 uA per side.
     - ``step`` (both landings, worse hold_mv), ``ota1_hold``
   * - R2
     - At ff, 1.62 V, 100 C the clamp needs four decades below L at 74 mV
       per decade, which puts full clamp under a single-stage OTA's floor.
     - blocks step_hold at a crossing
     - The class-AB stage reaches 0.15 V; the headroom table has this column.
     - ``clamp_loop`` in doc/crossings.rst (``make crossings``); the step
       is not run at the crossings
   * - R3
     - clamp_leak at +-0.20 V missed the first state's real swing of up to
       0.27 V at ff, where the clamp leaks 3 to 5 times more.
     - bench could pass a failing design
     - L = +-0.25 V, C1 = 27 pF; clamp_leak is taken at L.
     - ``clamp_leak`` at ff with 5 samples; ``transfer`` prints v1_peak_mv
   * - R4
     - burst_loss as a plain SNDR cannot be met: the bursts' own excess
       dominates the band.
     - blocks burst_loss
     - Reference is the input clipped to full scale; loss is the SNDR
       difference with and without bursts.
     - ``tests/test_model.py``: a burst-free stream and a perfect clipped
       converter lose 0 +- 0.3 dB, 40 forced ones after each burst lose
       over 3 dB, a garbled or missing stream fails; row ``burst_loss``
       through the ``model`` bench
   * - R5
     - No figure measured the loop coefficients; a Gm defined per side in
       one block and differentially in another doubles k2 unseen.
     - blocks sndr_peak
     - Every Gm is i_side / v_id; Gm2 and DAC2 both come from the
       constant-gm core; the model reads measured coefficients.
     - ``loop_coeff`` block bench, which prints k3_ratio at each corner; the
       ``model`` bench runs it at every corner and takes k1, k2, k3, the
       excess delay and DAC1's levels from it; the planted fault
       ``ota2_resistor_wide`` raises Gm2 and is caught by ``sndr_peak``
   * - R6
     - A running count within +-1.5 reported recovery while the stream was
       still stuck; 26 stuck cycles would read as 20.
     - step_recovery could pass falsely
     - recovery_cycles is the larger of the stuck run and the first n after
       which every window of m <= 64 cycles is within an allowance.
     - ``tests/test_bitstream.py`` (26 stuck ones, clean pattern, wrong
       density, missing record)
   * - R7
     - A regular-threshold OTA2 pair at ss puts its low source near 0 V at
       the first state's peak and Gm2 clips.
     - degrades sndr_peak at ss
     - nfet_01v8_lvt pair, degeneration resistor between the sources, two
       tail sinks.
     - ``ota2_dc`` gm_ratio at ss; the ``model`` bench reads OTA2's whole
       measured curve from it
   * - R8
     - The constant-gm core's current falls 12% at ss with res_high_po.
     - degrades margin
     - Budgets are closed at ss.
     - ``ota1_ac`` prints gm1_us at each corner
   * - R9
     - Rows judged on the extracted int1 wait on OTA1; a full run takes 15
       to 35 minutes.
     - release at risk
     - The whole int1 schematic is settled before it is drawn; OTA2 and
       DAC2 reuse cells.
     - ``signoff/strix_int1.toml`` judges the drawn core (drc, lvs, pex,
       clamp_pm, ota1_gain)
   * - R10
     - A locked row with samples and no corners is judged at tt alone.
     - two binding rows unchecked at two corners
     - density_quarter and step_hold are split into a row at every corner
       and a mismatch row at tt.
     - the locked rows themselves
   * - S1
     - burst_loss against an undelayed reference caps the quiet SNDR near
       31 dB for a 3 kHz tone, so real burst damage reads as about 1 dB;
       the surplus ones after a burst should alone cost far more than 3 dB.
     - burst_loss could pass falsely
     - Gain and delay are fitted out of both runs, and SNDR comes from
       decimated words whose window excludes each burst and the 20 cycles
       allowed for recovery, the same words in both runs.
     - ``tests/test_model.py`` (a stream delayed by two cycles is fitted;
       20 forced ones after each burst are forgiven, 40 lose over 3 dB);
       row ``burst_loss`` through the ``model`` bench
   * - S2
     - At 100 C with high capacitance the first state at full clamp
       reaches about 8.8 units, past the 7.5 that recovery in 20 cycles
       allows; no locked corner pairs 100 C with high capacitance.
     - step_recovery unchecked where it is worst
     - A project row runs ``step`` at the ss corner (high R and C) at
       100 C. OTA1's output common mode now holds while one side is clamped,
       and the second integrator is limited; the row gives 21 cycles and
       stays on ``signoff/pending``.
     - row ``step_recovery_hot_high_cap`` in ``signoff/strix.toml``
   * - S3
     - With an allowance of 1 the recovery measure rejects correct
       bitstreams: the ideal loop's own steady patterns at half scale
       exceed it by up to 0.61 of a cycle.
     - step_recovery could fail a working clamp
     - The allowance and the longest steady run are derived from the ideal
       loop's steady patterns over 64 starting states (1.75 and 7 at the
       plan's coefficients). The 0.02 m term and the stuck run stay.
     - ``tests/test_bitstream.py`` (steady patterns recover at 0; an
       allowance of 1 rejects them)
   * - S4
     - clamp_pm and ota1_gain must be judged on the extracted int1, but a
       configuration of kind models judges schematics.
     - two binding rows judged on the wrong netlist
     - A configuration of kind analog for strix_int1 runs clamp_loop and
       ota1_ac on the extracted netlist at every locked corner, with DRC
       and LVS.
     - ``signoff/strix_int1.toml``, which ends SIGNOFF PASS

Review of the first cut
-----------------------

The first cut was read cell by cell and checked with runs that no bench made
then: a .noise of the front end, a static operating point of the converting
core at the corners and crossings, the kit's mismatch scaling, and the whole
modulator near full scale. F1 to F8 are its findings. Figures in the failing
cases are from the first cut's schematic. Figures in the fixes name the bench
that gave them. Unless a fix says otherwise, they come from the signoff run
inside .ci/run on a clean clone of commit 6706acb, whose benches simulate the
extracted first integrator.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - DAC1's unit sinks and the reference diode made about 2.4 nA rms of 1/f
       current in band. A 1-bit DAC multiplies it by the bitstream, so it
       acts as gain noise and caps the SNR near 64.5 dB at any amplitude.
     - blocks sndr_peak and the 80 dB stretch
     - Each DAC1 unit and each reference copy sinks through 440 kOhm of
       res_high_po under a 48 um2 device; the ICMFB sinks sit over 65 kOhm.
       The noise bench gives i_dac 0.128 nA and i_floor 0.076 nA at tt, and
       86.1, 86.9 and 84.9 dB at tt, ss and ff. iref may carry 0.148 nA rms
       in band for 76 dB and 43 pA for 83 dB (noise bench at ff, schematic).
     - ``noise`` at every corner, row ``noise_snr`` (76 dB) and the stretch
       row ``noise_snr_stretch`` (83 dB)
   * - F2
     - OTA1's PMOS cascodes were in triode at ff and at the hot crossings,
       and OTA1's DC gain fell from 106 dB (tt) to 70 dB (ff).
     - ota1_gain margin; hold and leak at ff
     - OTA1's PMOS cascodes are removed, since the lvt output PMOS's
       VSG at ff and 100 C cannot hold two saturated devices, and the output
       stage is 1.5 times wider. The least margin is 130, 75 and 123 mV at
       tt, ss and ff, and OTA1's DC gain 68.7 to 73.1 dB at every corner.
     - ``headroom`` at every corner, row ``headroom`` (50 mV), and its
       crossing runs in doc/crossings.rst, where slow transistors with low R
       and C leave 15 mV on OTA1's CMFB tails (*open*)
   * - F3
     - With strix_int2 as OTA1's load, the output common-mode loop gained a
       resonance near 0.8 to 1 MHz that circles -1 (cmfb1_loop, tt and ff).
       The bench read the first unity crossing only.
     - a ringing or unstable loop could pass
     - Every int1 bench loads OTA1 with strix_int2. The resonance is the
       input common-mode loop's, left closed with v1's common mode free when
       the output loop is opened. A lower-gm first-stage CMFB pair moves the
       resonance's phase through 0 degrees, so no crossing nears -1; the
       resonance itself is still in the return ratio.
     - every int1 bench loads OTA1 with strix_int2 (benches/lib/int1_bench.sp);
       ``benches/lib/loop_margin.sp`` judges every crossing; ``cmfb1_loop``
       reads 53.0 to 61.1 degrees at the locked corners and 49.4 to 91.6 at
       the crossings (doc/crossings.rst), all on the extracted core
   * - F4
     - The loop benches built an integrator without XCD, and the clamp's
       knee reference loop had no bench. Its margin was 26 to 33 degrees.
     - clamp_pm on the wrong circuit; a loop unshown
     - The loop benches instantiate strix_int1_core, whose ports open each
       loop (C1's driven plates, the clamp's sources, the input common-mode
       connection, both CMFB nets, the knee loop), and strix_int1 ties them.
       A zero resistor in the knee loop gives 68.6 to 70.9 degrees.
     - ``clamp_loop``, ``int1_loop``, ``cmfb1_loop``, ``icmfb_loop``,
       ``knee_loop`` (row ``knee_pm``, 45 degrees); the planted fault
       ``knee_inputs_swapped``, a patch to the schematic and the layout
       script
   * - F5
     - Kit devices written with m=N drew one finger's mismatch for the
       whole array, and step_hold_mismatch read 19.98 mV against 20.
     - mismatch rows misread; no hold margin for layout
     - Every kit device with m=N carries mult=N. XCD went from 10.8 to 32.4 pF, the output stage 1.5 times wider and the
       input pair four times larger; the input offset sigma is 1.1 mV
       (schematic, a design run before the core was drawn).
     - ``density_quarter_mismatch``, ``step_hold_mismatch``, ``clamp_leak``
       re-run in the signoff run; ``ota1_hold`` prints offset_mv
   * - F6
     - Recovery at 100 C with high R and C took 21 cycles.
     - blocks step_recovery where it is worst
     - Three further attempts are recorded in doc/failures.rst. They gave
       21, 22 and 22 cycles at ss and 100 C on the schematic, and the
       extracted core gives 24. The loop model
       shows that the second state's limit in units, which grows with R and
       C, keeps it above 20.
     - row ``step_recovery_hot_high_cap``; *open*, on ``signoff/pending``
   * - F7
     - clamp_pm and ota1_gain were judged in a configuration of kind models.
     - two binding rows on the wrong netlist
     - ``signoff/strix_int1.toml`` of kind analog includes the locked
       strix_int1 limits, with DRC, LVS and extraction of the drawn core.
       The whole core is drawn, and strix.toml gives it its layout key, so
       every bench of both configurations runs its extraction. On it
       clamp_pm reads 75.2 to 86.2 degrees and ota1_gain 68.7 to 73.1 dB at
       tt, ss and ff.
     - ``signoff/strix_int1.toml`` (drc, lvs, pex, clamp_pm, ota1_gain); the
       planted layout fault ``input_vias_missing``, caught by lvs
   * - F8
     - The second integrator's limiter conducted inside the normal range and
       pushed OTA2's common mode up 180 to 200 mV while it limited. Every
       DAC1 edge moved the virtual ground by 8 to 10 mV.
     - distortion near full scale; v2 near the rail; hold margin
     - The limiter is a cell of its own, two source-coupled devices that
       add no common-mode current, with a knee 0.375 VDD below vmid that
       holds it to 2 nA at 3.5 uA DC (0.875 of full scale). It acts only
       past that swing, where the second state heads for the overload edge.
       OTA2 senses its common mode with complementary degenerated
       followers, odd about vmid, so a large second state moves its common
       mode little. The DAC edge moves the virtual ground 4.9 mV
       at tt (ota1_hold, extracted core, signoff sim) and 2.7 to 4.9 mV over
       the corners on the schematic before the core was drawn.
     - ``limiter_leak`` at every corner (row ``limiter_leak``, 2 nA at
       3.5 uA); ``step`` prints v2_cm_mv and v2_peak_mv; ``cmfb2_loop``
       prints cm_swing_mv at +-0.6 V a side; ``ota1_hold`` prints
       dac_edge_mv; ``limiter_knee_loop`` (row ``limiter_knee_pm``)

Review of the built design
--------------------------

Once every row of the specification stood, the built design was reviewed
again, with runs of its own: each figure measured as the plan defines it at
every corner and at 0 and 100 C, the model recomputed from block results, a
downward step, and a -3 dBFS tone through the whole transistor modulator.
G1 to G9 are its findings, and H1 on were found after their repairs. Figures in the fixes name their runs; "schematic"
means the first integrator's core simulated as its schematic, "extracted"
its Magic extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - clamp_leak printed the larger terminal current, half the injection as
       I_d. As I_d the clamp injected 0.74 nA at ff and 100 C, but up to
       4.3 nA over twenty samples there, and 5.2 to 8.3 nA at 0 C, because
       the knee's PTAT drop shrank against the fixed swing limit when cold.
     - the binding leak row held only where its bench looked
     - clamp_leak prints the injection as I_d. The knee's error amplifier
       holds the chain's top at knee_ref, a VDD/3 tap in the bias generator,
       and the chain is two segments, so the knee sits VDD/6 plus a PTAT
       part below vmid. The core and the divider are four repeated units.
       The leak is 0.08 to 0.87 nA at every corner at 0 and 100 C, and twenty
       samples reach 0.31 nA at ff and 100 C and 1.74 nA at ss and 0 C
       (clamp_leak, schematic clamp cells, signoff sim).
     - row ``clamp_leak`` (ff, 100 C, 5 samples) and project row
       ``clamp_leak_temp`` (tt, ss, ff at 0 and 100 C); the twenty-sample
       runs are recorded here
   * - G2
     - The model divided the limiter's current by the first state's unit a
       second time, six to eight times too strong.
     - a model figure that did not follow from the circuit
     - The limiter's term is k2 i_limit / slope.
     - ``tests/test_model.py``: a limiter equal to OTA2's curve cancels its
       term, a doubled limiter doubles it, a pushing limiter is refused
   * - G3
     - Recovery took 24 cycles at ss and 100 C (extracted), and the cold knee
       of G1 lengthened it to 25 at ss. The second state winds up to 23.5
       units there.
     - the binding recovery row failed at a legal corner
     - The model reproduces 25 cycles at ss and 100 C and tried remedies
       first (doc/failures.rst, attempt 7). Two more comparators flag a first
       state past VDD/3 (3.7 to 4.5 units, against 3 in normal operation);
       while one is set, the second integrator is reset and both DACs take
       the clamp's side. Recovery is 18 cycles at ss and 17 at ss and 100 C
       (step, schematic core).
     - rows ``step_recovery``, ``step_recovery_hot_high_cap`` and
       ``step_recovery_mismatch`` (5 samples at tt); the model test of the
       step record at ss and 100 C; ``clock_stop`` and ``iref_absent`` in
       doc/abnormal.rst
   * - G4
     - The step bench stepped only upward and clamp_loop opened only the
       v1n side.
     - half of the clamp unverified
     - The step bench runs both polarities, each landing in a 0-bit and a
       1-bit cycle, and prints the worst. clamp_loop opens each side in turn
       and prints the worse.
     - ``step`` (hold_up_mv, hold_down_mv, recovery_up_cycles,
       recovery_down_cycles), ``clamp_loop`` (pm_v1n_deg, pm_v1p_deg)
   * - G5
     - The model took one comparator delay, measured at 10 mV.
     - a model figure could be optimistic
     - comp_dc prints the delay at 10, 1 and 0.1 mV (3.3, 4.2 and 4.9 ns at
       tt, 5.5, 6.7 and 11.5 ns at ss), and the model applies the delay against
       the second state's overdrive. The model's peak SNDR at ss falls from
       81.1 to 78.5 dB with it.
     - ``comp_dc``; ``tests/test_model.py``; row ``sndr_peak``
   * - G6
     - noise.sp counted all of DAC1's noise as gain noise.
     - noise_snr slightly optimistic
     - DAC1's white part adds in full and its 1/f part is gain noise.
     - ``noise``, rows ``noise_snr`` and ``noise_snr_stretch``
   * - G7
     - A -3 dBFS tone through the transistor modulator gave 77.3 dB at ss,
       below anything the noiseless model gave on the same record.
     - sndr_peak judged on a model that may be optimistic
     - benches/tone.sp runs the record (4,096 cycles after 64), and the model
       runs the same record from eight starts. doc/tone.rst gives both: 78.5,
       70.3 and 85.2 dB on transistors at tt, ss and ff, against 82.3 to 88.6,
       76.9 to 86.7 and 82.1 to 90.1 dB in the model. The transistors' spectra
       carry a second harmonic, -84 dBc at tt and -74 dBc at ss (Hann window,
       bins 13 to 15), that the model cannot make: its only even-order terms
       are DAC1's two levels and the two edge delays. The source of the
       even-order error is not traced, and the row stays open.
     - ``make tone`` and ``scripts/tone_report.py``, outside CI
   * - G8
     - CI took 63 minutes.
     - CI near its limit
     - KLU solves the whole-modulator and loop-coefficient transients, and
       the drawn blocks' configurations run beside the whole modulator's.
       .ci/run prints its elapsed time.
     - ``.ci/run``
   * - G9
     - layout/strix_int1.py was 1,682 lines.
     - the layout stops being a short script a block
     - layout/kit.py holds the kit's layers, rules and primitives;
       strix_int1.py, strix_ota1.py (OTA1, placed by strix_int1.py) and
       strix_dac1.py are one script a block. The core's
       geometry was compared polygon by polygon before and after the split
       and found identical.
     - ``tests/test_layout.py`` (fingerprints of both drawn blocks)
   * - H1
     - The startup row was quoted as a ready time, but the clamp's knee
       reference settles later; a step soon after power-up fails the step rows.
     - a claim that did not hold
     - The datasheet says what startup counts and when the clamp is ready.
     - doc/datasheet.md
   * - H2
     - Under mismatch OTA1's common-mode loops fell to 19 to 29 degrees.
     - blocks cmfb1_pm
     - Target's load is a triode resistor and a diode of two XM19 fingers
       at a fixed bias. Open: over thirty samples one (seed 26) reads 30.8
       degrees at tt and 28.6 at ff, where the triode device's range runs
       out (doc/failures.rst).
     - ``cmfb1_loop`` with a DC path; row cmfb1_pm_mismatch
   * - H3
     - A clean-clone CI run took 216 minutes; another was stopped at its
       120-minute limit. The whole-modulator transients (step, density,
       transfer, limiter_leak, startup and the model's own runs) took nearly
       all of it.
     - CI does not finish
     - The whole-modulator benches simulate Magic's extraction of the core
       with its parallel fingers merged and its shorted dummies dropped
       (scripts/merge_parallel.py; 284 transistors to 76), and run at
       reltol=1e-3 with a 50 ns step limit, trtol=1 kept. A 20 us
       quarter-scale run at tt took 182 s before and 45 s after. The model
       bench runs four decks at a time. Open: the 45-minute target; the
       clean-clone runs of 5161c91 and 196bae7 took 92 and 98 minutes (doc/failures.rst).
     - ``.ci/run`` prints its elapsed time; tests/test_merge_parallel.py

The second integrator is not drawn yet (strix_int2_core). Every whole-circuit
row runs the first integrator's core and DAC1 extracted, and the rest as
schematics.

Risks found while fixing
------------------------

These are not findings of a review, and none of them fails a row. They are
the places where a margin is smallest.

- The error amplifier of the clamp's knee, inside the drawn core, now sets
  most of the knee's spread over samples (9.5 mV at ss and 0 C, twenty
  samples, schematic). Twenty samples at ss and 0 C reach 1.74 nA against
  the 2 nA of the leak rows.
- The overload detectors' threshold is knee_ref, VDD/3, so it moves with the
  supply: 3.7 units of the first state at 1.62 V and 4.5 at 1.98 V, against
  2.97 units at 0.95 of full scale in the model. An input held near full
  scale at the low supply and the high-capacitance corner would come closest.
- OTA2's sense followers have their bodies on their sources, so the nmos
  followers need a deep n-well when the second integrator is drawn.
- OTA1's loop-break ports (cmfb1_top, cmfb1_gate, target, target_gate) are
  labelled inside the core, where the nets leave OTA1's devices, because a
  route to the core's edge loaded both common-mode loops with some 50 fF a
  net. The level above must join each pair there with a short strap.
- The limiter's knee is a share of the supply while the second state's swing
  is fixed in volts, so at the crossing of ff, 100 C and 1.62 V the knee
  (about 0.2 V) lies close to that swing at 0.875 of full scale. That
  crossing has not been run with this knee.
- cmfb1_pm has not been run at the crossings since target's load became a
  triode resistor and a biased diode. The resistor's value moves with the
  supply, so its lowest margin is expected at 1.62 V.
