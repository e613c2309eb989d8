Abnormal conditions
===================

Strix converts while its clock runs, rst_n is high and iref carries its 1 uA.
This section describes what the IP does when one of these does not hold, and
what you should do about it. Each condition has a testbench of its own, which
you run with::

   make abnormal

The target runs ``signoff sim signoff/strix.toml BENCH --corner tt --samples 0``
for clock_stop, reset_pulse and iref_absent and keeps each log in
build/abnormal/. Every figure below comes from these runs at the typical corner
(tt, 1.8 V, 27 C) with no mismatch samples, on the extracted first-integrator
core with every other block as a schematic. No other corner was run. The
benches carry no row, so ``signoff run`` does not run them.

Each bench converts a DC input of +2 uA, half of full scale, whose ideal ones
density is 0.75. Recovery is counted as in the step testbench. It is the larger
of the run of equal bits at the start and the first cycle after which every
window of m cycles, for m up to 64, holds 0.75 m ones within 1.75 + 0.02 m.
For comparison, the step testbench recovers in 17 cycles at tt, and the
virtual grounds sit within 9.6 mV of VDD/2 in normal conversion.

Clock stopped
-------------

When clk stops, the comparator's SR latch keeps its last decision. DAC1 and
DAC2 go on steering that bit, and bs keeps its last retimed value. The input
current does not stop, so the first integrator integrates the difference
between the input and the held DAC current until the clamp stops it near 1 V.
At +2 uA a held 0 leaves 6 uA into the integrator and a held 1 leaves -2 uA.
The clamp holds the virtual grounds while the clock is stopped, and the loop
recovers once the clock returns.

The clock_stop testbench stops the clock for 20.5 periods (20.0 us) after
cycle 26 and restarts it in phase with the free-running clock. It runs three
times. The clock is stopped low twice, holding a 1 and holding a 0, and then
stopped high holding a 0. In every run q and bs did not change while the clock
was stopped.

.. list-table:: clock_stop, tt
   :header-rows: 1

   * - clock held
     - bit held
     - v1p - v1n at restart
     - hold_mv
     - input common mode from VDD/2
     - stuck cycles
     - recovery cycles
   * - low
     - 1
     - -1060 mV
     - 6.67 mV
     - 20.1 mV
     - 6
     - 4
   * - low
     - 0
     - 1125 mV
     - 5.82 mV
     - 19.5 mV
     - 17
     - 17
   * - high
     - 0
     - 1124 mV
     - 5.83 mV
     - 19.4 mV
     - 17
     - 17

These figures come from ``signoff sim signoff/strix.toml clock_stop --corner tt
--samples 0`` on the design with the overload detectors, with the first
integrator's core and DAC1 extracted. Before the detectors the same bench gave
25 cycles with a 1 held and 18 with a 0 held. After the restart the first state
lies past VDD/3, so the detectors hold the second integrator and force the
bit until the first state returns.

vmid stayed within 9.7 mV of VDD/2 in every run. The first state's largest
excursion while converting before the stop was 312 mV.

Stop the clock low. A clock gate holds its output low, and with clk low the
StrongARM sits in precharge and draws no current. The first edge after the
restart is then a rising one that takes a fresh decision. A clock stopped high
leaves the comparator in evaluation for the whole stop. It gave the same
figures as a low stop with the same bit held, but bs then shows the decision
before last until the falling edge.

After a restart, discard the first 17 bits at tt. The bits that bs holds while
the clock is stopped are not samples of the input. Stops longer than 20 us were
not run.

Reset pulse
-----------

rst_n asserts the integrators' reset at once and clears bs. The reset switches
short both integrators, while the comparator and the DACs keep running. When
rst_n rises, the logic releases the integrators on the second rising clock
edge, and bs follows the comparator from the first falling edge after rst_n
rises. The bits decided at rising edges before the release are taken on the
reset states and carry no information about the input. The bit decided at the
release edge is the first valid one.

The reset_pulse testbench pulls rst_n low for one clock period, from a quarter
period after the rising edge of cycle 26. Both edges of rst_n lie a quarter
period clear of the clock edges.

.. list-table:: reset_pulse, tt
   :header-rows: 1

   * - figure
     - value
   * - delay from rst_n falling to the integrators' reset
     - 0.87 ns
   * - rising clock edges from rst_n rising to the release
     - 2 (cycle 29)
   * - integrators held in reset
     - 2.75 cycles
   * - abs(v1p - v1n) in the last quarter period of the reset
     - 8.6 mV
   * - abs(v2p - v2n) in the last quarter period of the reset
     - 11.0 mV
   * - bs while rst_n is low
     - 0
   * - hold_mv, from rst_n falling to the end of the run
     - 7.58 mV
   * - input common mode from VDD/2, from rst_n falling on
     - 80.1 mV
   * - vmid from VDD/2, from rst_n falling on
     - 51.8 mV
   * - stuck cycles after the release
     - 1
   * - recovery cycles after the release
     - 0

Each edge of the integrators' reset kicks vmid by about 50 mV, and every common
mode follows it. vmid is back within 5 mV of VDD/2 about 1.2 us after each edge,
and the input common mode within 20 mV after at most 0.8 us. The sense mirror
must tolerate this movement of its output voltage. The differential input
stays within 7.6 mV.

Conversion is correct from the first bit after the release. You can therefore
use a single rst_n pulse to restart the converter from zero states. Discard bs
from the fall of rst_n until the second rising clock edge after its rise.

Reference absent
----------------

With iref open, no current reaches the reference mirror, so nbias_ref and
every DAC1 unit are off. The constant-gm core, vmid and DAC2 do not depend on
iref and keep running, so both integrators and the comparator still operate.
With no DAC1 feedback, the first integrator integrates the input until the
clamp holds it, and bs stays at the level of the input's sign. The inputs are
held, because the input common-mode loop sinks the current that DAC1 no longer
takes.

The iref_absent testbench leaves the pin open from the start (the reference's
current source carries 0 A) and releases rst_n at 2 us as the other benches
do. After cycle 40 (39.1 us) the source ramps to 1 uA in 100 ns. The 1 GOhm
of the usual reference model is left out because it would feed about 1 nA
into the open pin.

.. list-table:: iref_absent, tt
   :header-rows: 1

   * - figure
     - iref open
     - after iref arrives
   * - iref pin voltage (mean)
     - 24.2 mV
     - 802.7 mV
   * - nbias of the constant-gm core (mean)
     - 646.4 mV
     - 646.4 mV
   * - supply current (mean)
     - 45.4 uA
     - 44.8 uA
   * - ones density of bs
     - 1.0 (35 of 35 cycles)
     - 
   * - largest abs(v1p - v1n)
     - 1065 mV
     - 
   * - hold_mv
     - 1.46 mV
     - 5.67 mV
   * - input common mode from VDD/2
     - 31.2 mV
     - 29.0 mV
   * - vmid from VDD/2
     - 2.9 mV
     - 2.1 mV
   * - stuck cycles after arrival
     - 
     - 17
   * - recovery cycles after arrival
     - 
     - 17

These figures come from ``signoff sim signoff/strix.toml iref_absent --corner
tt --samples 0`` on the design with the overload detectors, with the first
integrator's core and DAC1 extracted. While iref is open the first state runs
past VDD/3, so the detectors hold the second integrator in reset and the bit
at 1. When iref arrives the loop therefore resumes from a second state near
zero, and recovery fell from 24 cycles (before the detectors) to 17.

The open figures are over cycles 6 to 40. The after figures are the mean over
the last 64 cycles, or the largest value from the arrival to the end of the
run. At tt the open pin is a safe state. The inputs stay at their common mode
within 31.2 mV, the differential input within 1.5 mV, and the supply current
rises by only 0.6 uA.

bs gives no sign that the reference is missing. At +2 uA it reads as a
positive input beyond full scale. Only +2 uA was run. A negative input is
expected to read as all zeros. Bring iref up before you release rst_n, or discard the
first 17 bits after it arrives. Holding rst_n low until iref has settled was
not run together with a missing reference.

Open items
----------

- Recovery after a clock stop takes 17 cycles and after the reference arrives
  17 cycles at tt, within the 20 cycles that the specification allows after its
  load step. No row holds either case, and neither has been run at ss or ff.
- The edges of the integrators' reset move vmid by 52 mV, and the input
  common mode by up to 80 mV from VDD/2, for about 1.2 us (reset_pulse, tt,
  before the detectors; not rerun). Conversion is not affected, but the
  coupling path into vmid has not been traced.
