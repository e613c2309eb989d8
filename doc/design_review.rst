Design review
=============

The plan was reviewed twice before design work by readers who had no part in
it, working from the requirements and the plan alone. The first review found
R1 to R10 and the plan was fixed before any circuit was drawn. The second
review found S1 to S4 against the fixed plan; each was checked here with the
shortest run that shows it. The table gives each failing case, its severity,
the fix, and the test or run that covers it. A test marked *not built* does
not exist yet and stands on ``signoff/pending``.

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
     - crossing runs of ``step`` and ``clamp_loop`` (*not built*: crossing
       record)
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
     - model tests (*not built*)
   * - R5
     - No figure measured the loop coefficients; a Gm defined per side in
       one block and differentially in another doubles k2 unseen.
     - blocks sndr_peak
     - Every Gm is i_side / v_id; Gm2 and DAC2 both come from the
       constant-gm core; the model reads measured coefficients.
     - ``loop_coeff`` block bench (``make blocks``), which prints k3_ratio
       at each corner; it carries no locked row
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
     - ``ota2_dc`` gm_ratio at ss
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
     - ``signoff/pending`` (int1 layout *not built*)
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
     - model tests (*not built*; the rule stands on ``signoff/pending``)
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
     - ``signoff/strix_int1.toml`` (*not built*; on ``signoff/pending``)
