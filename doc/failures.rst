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
