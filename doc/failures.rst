Design failures
===============

Each entry is a failure met while designing, with its cause and its fix.
Figures are from schematic runs of the named bench through ``signoff sim``.

OTA1 and the first integrator
-----------------------------

Output common mode 137 mV low (ota1_ac, tt)
   The output CMFB's half-width tail sources carried 0.4 uA instead of
   0.25 uA, so the control net did not sit at the replica's current density
   at balance. The tails are now shared unit sources with a resistor in each
   source leg, and the control net is taken from one finger of the output
   NMOS less half the sense-side current.

Operating point latched with inputs and outputs at 0.13 V (ota1_ac)
   With fixed folding sources, an input device that turns off dumps 4 uA
   into a 1 uA branch, and the common-mode path through the 1 GH feedback
   inductors latches; a supply-ramped operating point latched too. The
   first-stage CMFB now sets the folding sources through an 8:1 mirror, so
   it can starve the branch.

First-stage CMFB offset of 13 mV (ota1_ac)
   The CMFB controlled only half of the branch sinks, 1:1. Controlling the
   folding sources (above) removed it; the offset is now 0.6 mV.

Hold peak of 66 mV in the step case (ota1_hold, tt)
   With 1 pF of Miller capacitance the class-AB gates must move about 40 mV
   through it while the 2.3 pF input node integrates 8 uA. Cutting the Miller
   capacitance alone reached 49 mV at 28 degrees of margin. A 10.8 pF MIM
   capacitor between vgp and vgn, 0.5 pF of split Miller capacitance and
   0.2 MOhm nulling resistors give 14.7 mV at 56 degrees.

Common-mode loop read at about -95 dB (cmfb1_loop)
   The bench broke the loop at the OTA's output pins, but both common-mode
   loops close inside the OTA. The OTA is now a core subcircuit that brings
   out both ends of its two CMFB nets and a wrapper that closes them, so the
   bench can break each loop at one point.

Phase margin of 413 degrees at ss (int1_loop)
   The unwrapped phase had turned a whole cycle. The phase is now wrapped
   relative to its value at 10 kHz.

Clamp, input common-mode loop and DAC
-------------------------------------

Clamp mirror leaked through its output (clamp_leak, tt)
   An lvt PMOS mirror still passed about 0.24 nA with Ma off, because its
   diode cannot turn the 8-times output fully off at zero gate drive. The
   mirror now uses regular-threshold pfet_01v8.

Knee reference railed
   A narrow W=0.42 L=2 PMOS source gave 0.3 uA instead of about 0.1 uA, so
   the knee sat at 0 V. The knee current now comes from a stack of four
   full-size unit sources (0.125 uA) with a resistor sized for it.

Tian's method failed at the ICMFB port (icmfb_loop)
   The sense input and the sink output share one wire, so the two Tian
   ratios are reciprocal and the formula gave -143 dB. The bench uses the
   voltage-injection ratio, which is the return ratio of a one-port loop.

Inductive DC hold fought the ICMFB (icmfb_loop)
   1 GH inductors across C1 let OTA1's output CMFB supply common-mode
   current, so the sink read 7.56 uA instead of 6 uA. The bench holds the
   DC point with 100 MOhm resistors instead.

ICMFB phase margin of 45 degrees at ff (icmfb_loop)
   The sink-gate pole, about 3.4 pF driven by a 0.6 uA diode, sat near the
   unity-gain frequency. A lower-gm/ID sense pair (L=8), a 1:7.5 sink mirror
   with 0.8 uA in the diode and a 5:14 PMOS ratio moved it out.

Clamp leak spread across mismatch samples (clamp_leak, ff)
   The knee drop is the core's current times a poly resistor, about seven
   times the core's VGS error, so core mismatch moves the knee by about
   +-20 mV. The clamp's own error amplifier and sources were enlarged; the
   larger part comes from the bias core's small devices and stays open.

Bias, second integrator and comparator
--------------------------------------

Common-mode sense loaded the second integrator (cmfb2_loop)
   Triode sense devices in the output sinks left about 17 MOhm per side at
   the outputs, 25 dB of common-mode loop gain and a leaky integrator. The
   sense now sits in its own branch, mirrored into cascoded sinks: about
   477 MOhm and 51 dB.

Second OTA's output common mode 124 mV low at ff (cmfb2_loop)
   The replica's folding source ran at another drain voltage than the real
   one, and its DAC2 copy was 8% low. The replica is now a true half copy
   with cascode, input device and tail, and its DAC2 copy is made as the
   bias block makes ndac2. The error is now -20 mV at ff.

Second OTA's Gm rose 20% at 0.25 V per side at ss (ota2_dc)
   The low side's source fell to about 0.11 V and pushed its tail towards
   triode. A wider lvt pair lowered VGS; the rise is now 7%.

Comparator decisions reversed or lost near zero (comp_dc)
   With minimum latch devices regeneration outran the simulator's steps:
   trapezoidal integration reversed decisions and Gear left the latch at its
   midpoint. The latch devices are larger and the bench steps at 1 ns.

Comparator hysteresis of 7 mV (comp_dc)
   The NAND latch loaded the StrongARM nodes by its state. Equal buffers,
   reset every cycle, now sit between them.

Comparator tail emptied the drains in 0.1 ns (comp_dc)
   The W=1 L=0.15 tail was too strong; it is now W=0.42 L=1.

No model bin for a pfet at L=50 (bias_op)
   The start-up pull-up is two L=20 devices in series, drawing 24 nA at tt.

Whole modulator
---------------

DAC1 full scale 4.5% low (density, transfer; tt, attempt 1)
   The iref diode sat at 0.64 V while each DAC cell's sink sits under a
   cascode at about 0.26 V, so the cells carried 0.477 uA instead of
   0.5 uA. The reference diode is now cascoded like the cells; eight cells
   toggled at 1 MHz carry 4.006 uA in all (scratch run, tt).

Reference source impedance took 3% of full scale (density, tt)
   With 20 MOhm to ground across the 1 uA reference, the 0.64 V at iref took
   32 nA from it. The benches now feed iref from a cascoded source (1 GOhm),
   and the datasheet states that requirement.

Loop coefficients
-----------------

DAC1 current hidden by trapezoidal ringing (loop_coeff)
   The current read through the sense sources alternated by +-1.5 uA at
   every time step. The bench integrates with Gear.

First state far from zero at the end of reset (loop_coeff, ss)
   The reset switches of the first integrator carry DAC1's differential
   current, so the state rested at 1.5 units at tt and 4.3 units at ss,
   past L. The bench holds q and qb low during reset, and the reset
   switches of strix_int1 are now lvt devices with W=2 for a few kOhm at ss.

Excess delay moved by 0.8 ns with the time step (loop_coeff)
   The bench runs with reltol=1e-4 and trtol=1, which agrees within 0.01 ns
   with a run at 0.1 ns steps.

Step recovery
-------------

Each attempt is a run of the step bench at tt on the schematic, except where
a scratch copy is named.

Attempt 1: 35 cycles (stuck 29, hold 16.9 mV)
   With v1n clamped, v1p ran to the rail: the output CMFB's sense pairs
   cannot follow an output above about VDD - VSG - Vdsat. The first state
   reached about 10 units instead of 7. The second integrator wound up to
   the rails (v2p 1.74 V, v2n 0 V), and unwound only after the first state
   crossed zero.

Attempt 2: 25 cycles (stuck 24, hold 16.9 mV)
   OTA1's output CMFB senses the outputs' mean through two 2 MOhm
   res_high_po resistors, each bridged by about 0.5 pF, and the sense pairs'
   degeneration was removed for loop gain (32.7 dB). v1p now rests at 1.51 V
   against v1n at 0.39 V in clamp_loop at tt. The first-stage CMFB's margin
   at ss fell from 79 to 48.5 degrees.

Attempt 3: 19 cycles in a scratch copy (stuck 18)
   Once the burst kicked it, the loop that holds the clamp's knee oscillated
   near 0.5 MHz and the replica diode rectified it, dragging the clamp gate
   from 1.00 to 0.67 V and v1n from 0.39 to 0.28 V. Its dominant-pole
   capacitor went from 0.2 pF to 1.8 pF. No block bench saw this, because
   clamp_loop and clamp_leak run operating-point and AC analyses only.

Attempt 4: 17 cycles (stuck 16, hold 17.4 mV)
   A second strix_clamp across v2p and v2n stops the second integrator at
   1.18 V differential. Its leakage at 6 units is 10.4 nA at tt and 1.8 nA
   at ff (4.5% and 0.8% of Gm2 times one unit of v1), and it pushes
   common-mode current that OTA2's CMFB absorbs only partly. At 100 C the
   recovery is 18 cycles. One of three mismatch samples held the inputs
   to 21.9 mV.

Step landings missed in mismatch samples (step)
   The two steps landed in fixed cycles 26 and 27, and in some samples both
   cycles carried a 0. The second step now lands in the latest cycle before
   26 whose bit differs from cycle 26's, read from the first run.

Start-up aborted with a time step too small (startup, tt, ss, ff)
   While the supply ramped, the bias core was not yet up and the cascode
   of the reference mirror was off, so the bench's ideal 1 uA reference
   drove the iref pin through 1 GOhm towards hundreds of volts. The
   bench's reference source now carries the drain junction of its output
   device, which bounds the pin a diode above the source's supply, as a
   real mirror does.

Input common mode 68 mV low at ff (startup, ff)
   The start-up bench holds every common mode within 50 mV of vmid. At ff
   the constant-gm tail of the input common-mode loop is 35% above its tt
   value, so the sinks took about 7.1 uA at balance against the 6 uA
   needed, and the loop's DC gain left the virtual grounds 68 mV low. The
   sense pair now runs in weak inversion (lvt W=2 L=4) and carries a fifth
   of the tail at balance against eight reference units, and the PMOS
   mirror is 3:16 at L=1. icmfb_loop gives -21.7 mV and 48.1 degrees at ff
   (4.2 mV and 53.1 degrees at tt), and start-up settles at ff.

More ICMFB loop gain cost phase margin (icmfb_loop, ff)
   Raising the gain alone gave -23.8 mV but 40.4 degrees: the pole of the
   sinks' gate node, about 4 pF on the 0.8 uA diode, sat near the new
   crossover. The shorter PMOS mirror moved its own pole up, and a slightly
   lower mirror ratio gave back about a degree. A 1:5 diode at 1.2 uA gave
   55.5 degrees but drew 1.63 uA, over the cell's budget.
