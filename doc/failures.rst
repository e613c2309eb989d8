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
