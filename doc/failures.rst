Design failures
===============

Each entry is a failure met while designing, with its cause and its fix.
Figures are from schematic runs of the named bench through ``signoff sim``.

OTA1 and the first integrator
-----------------------------

PMOS cascodes in triode at ff (headroom, ff: -150 mV)
   The cascode sat between the folding source's 0.24 V and the gate of the
   lvt output PMOS, whose VSG falls from 0.47 V at tt to 0.28 V at ff and
   100 C, less than two vdsat with margin, so no cascode bias could mend
   it. A strong-inversion output PMOS (VSG 0.50 to 0.82 V) gave the room but
   raised the hold from 17 to 26 mV (ota1_hold, tt). The cascode is removed.
   OTA1's least margin is 111 mV at ff and 1.62 V, and its DC gain 70 to
   73 dB at every corner.

Output common-mode loop read -27 to -29 degrees near 1.1 MHz (cmfb1_loop, tt and ff)
   Opening the output loop at target leaves the input common-mode loop
   closed with v1's common mode free. That loop's gain assumes C1 as its
   load, so it resonates near 1.1 MHz with the few pF left at the
   common-mode node, and the return ratio crossed -180 degrees at 27 dB.
   With every loop closed, the common-mode impedance at v1 stays within 2 dB
   of its DC value from 1 kHz to 10 MHz. A lower-gm first-stage CMFB pair
   (lvt W=0.5 L=2) gives 58 to 59 degrees at every corner, and the
   resonance now sweeps through 0 degrees, not 180.

Hold 17 mV when a DAC edge precedes the step by 20 ns (ota1_hold, tt)
   With DAC1 toggling, the step into a 0-bit cycle follows a 4 uA-a-side
   edge. XCD went from 10.8 to 32.4 pF, the output stage 1.5 times wider
   and the input pair four times larger. The hold is 10.4 mV at tt and
   13.3 mV at ss, with DAC edges of 3.6 and 4.9 mV and an input offset
   sigma of 1.1 mV.

int1_loop read -66 to -87 degrees with the first OTA (int1_loop, tt and ss)
   The loop through C1 is blocked at DC, so its gain rises through one near
   1 kHz, and the margin script judged that rising crossing first. With the
   final OTA the first crossing is the falling one; the bench reads 57, 54
   and 59 degrees.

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

Output common-mode loop unstable with the second integrator as load (cmfb1_loop, ff)
   With strix_int2 itself on OTA1's outputs, the output CMFB's return ratio
   rises again from 2 dB near 316 kHz to 30 dB near 800 kHz and crosses the
   negative real axis near -15, which circles -1. The bench read only the
   first unity crossing and printed 57 degrees. Every loop bench now takes
   its margin from benches/lib/loop_margin.sp, which judges every unity
   crossing and turns a crossing of the negative real axis outside -1 into
   a negative margin.

Loop benches measured another integrator (clamp_loop, int1_loop, icmfb_loop)
   The loop benches built the integrator from its blocks without XCD, with
   one square capacitor a side, and loaded OTA1 with two small devices. The
   benches now instantiate strix_int1_core, the cell that converts and that
   is drawn, with each loop opened at its own ports, and strix_int2 with
   DAC2 and the comparator as the load (benches/lib/int1_bench.sp).

Phase margin of 413 degrees at ss (int1_loop)
   The unwrapped phase had turned a whole cycle. The phase is now wrapped
   relative to its value at 10 kHz.

Common-mode loops at 19 to 29 degrees over mismatch (cmfb1_loop, tt and ss, extracted core)
   cmfb1_loop had no DC path round the integrator, so a mismatch sample ran
   it into the clamp and its loops were read there. With 10 MOhm beside
   each C1 the bench holds the outputs near rest, and ten samples read
   29.3 degrees at tt and 19.4 at ss (nominal 60.5 and 54.6). Across samples
   both loops' gain moved together over some 15 dB: the output loop's load
   was a weak-inversion diode at target (0.72/0.5) carrying the difference of
   the output cmfb pair's current and a mirrored half of its dump side, so
   any offset that target had to absorb, from the first-stage mirrors
   (XM34, XM16, XM17 to XM4 and XM5), the cmfb pair or the class-AB
   replicas, changed that diode's current, its gm and the loop gain; where
   the shift exceeded the diode's range the output loop stopped regulating.
   Attempts, each over fixed-seed samples: (1) target's diode and mirror at
   L=4 (2/4 and 1.6/4): extracted nominal 54.3/48.4 degrees, worst 19.8 at
   tt; (2) half of each folding source on pbias and half on the cmfb:
   extracted worst 50.6 over ten samples and 32.1 over thirty, and the
   operating point of a variant latched with both inputs at 0.2 V and the
   outputs at 0.08 V, as the fixed sources of the first cut did, so it was
   dropped; (3) a capacitor from the output sense node to vss to slow the
   output loop: the first-stage loop lost the output loop's help above 1 MHz
   and fell to 25 to 52 degrees nominal (schematic). Fix: target takes only
   the cmfb pair's difference current (one pair, a fixed sink of half its
   tail), through a triode nfet into a diode biased by a fixed unit source,
   so the output loop's gain is set by that resistance and no longer by the
   diode's leftover current; the sense diode and mirror XM34/XM16 are two
   units each. At L/W = 19 the triode device left 46.5 degrees at ss over
   thirty samples; at L/W = 14, with target's diode a 2.4/4 device (commit
   6305d5b), thirty samples at each of tt, ss and ff read at least 58.8,
   56.6 and 61.6 degrees (extracted core, scratch run of cmfb1_loop with
   --samples 30). With the diode two fingers of XM19 (next entry), the same
   thirty samples read at least 63.9 at tt and 55.4 at ss over samples 1 to
   10, but sample 26 reads 30.8 at tt and 28.6 at ff: the output loop's
   range is bounded by the triode device's resistance, and in that sample
   the offset it must absorb runs it out of range. That weakness is open
   (doc/design_review.rst, H2).

Startup missed at ff after target's new load (startup, ff)
   The clean-clone run of 6305d5b gave startup 108.5 us at ff (extracted).
   target's diode had become a 2.4/4 device at a fixed 0.5 uA, which no
   longer tracks the output nmos gates over corners, and the output common
   mode sat 34 mV below vmid at ff (schematic operating point of
   cmfb1_loop) where the replica finger of the first cut left it 27 mV
   above. The diode is now two fingers of XM19 again, at 0.25 uA each, so
   target follows those gates; the common mode sits 29 mV above vmid at ff
   and startup at ff read 2.21 us (scratch runs, schematic operating point
   and extracted core).

Limiter conducting at ff after OTA1's target load changed (limiter_leak, ff)
   The same run gave limiter_leak 6.50 nA at ff, against 0.037 nA before
   the change, and with the diode two fingers of XM19 it read 10.13 nA
   (core extracted with fingers merged). At ff and 100 C the peak lies in
   cycle 23, in the second state's first wide swing after reset (1.13 V
   differential; the next one, near cycle 55, reaches 0.87 V), and which
   swings a run meets moves with small changes in the first integrator.
   At ff and 0 C the limiter carried 5.84 nA at a swing of only 0.86 V
   (signoff sim limiter_leak --at temp=0,100). The knee was a drop of
   eleven poly segments at the core's current, 0.486 V below vmid at ff
   and 0 C and 0.620 V at 100 C (operating point of the whole modulator;
   tt and ss alike within 24 mV), while the second state's swing in volts
   grows far less with temperature. A longer string could not clear ff's
   swing when cold without taking the knee to the rail at ss and 100 C:
   scaled from the same operating points, fifteen segments would put it
   0.81 V below vmid there, at 1.62 V.
   Fix: the string hangs from VDD through eight segments and six more set
   the knee, so the knee sits 0.375 VDD below vmid, 0.205 V at ss, 0.228 V
   at tt and 0.251 V at ff, within 1 mV from 0 to 100 C. limiter_leak
   reads 0.437 nA at ff and 100 C (peak swing 1.14 V) and 4e-4 nA at ff and
   0 C (signoff sim, core extracted with fingers merged). In the nominal
   step runs the second state peaks at 0.75 V or less, since the overload
   release holds it, and the recovery is unchanged: 16 cycles at tt and at
   tt and 100 C, 17 at ss and at ff, 16 at ss and 100 C (signoff sim step,
   three or four transients each). In mismatch sample 2 at tt the second
   state winds up to the knee after the release, 1.38 V against 1.17 V
   with the former string, and that sample recovers in 23 cycles in its
   first two transients, against 22 (step_recovery_mismatch, on
   signoff/pending). The knee loop now has a row of its own
   (limiter_knee_pm): 86.3 degrees at ss, against 67.7 for the former
   string.
   Over mismatch samples the knee is still too close at ff and 100 C:
   five of twenty samples exceed 2 nA, the worst 24.05 nA in sample 9,
   and sample 6 reads 4.16 nA at a peak swing of 1.25 V (signoff sim
   limiter_leak --corner ff --samples 20 on commit a9f4dcb). Not fixed; on signoff/pending
   (limiter_leak_mismatch).

Startup at ff and 0 C past 100 us (startup, ff, 0 C)
   Run at 0 and 100 C at each corner (signoff sim startup, core extracted
   with fingers merged), startup read 106.5 us at ff and 0 C, against
   2.21 us at ff and 100 C, the row's own corner, and at most 6.5 us at tt
   and ss. The bits were right from the first 16-cycle window. The first
   integrator's output common mode sits 34 mV above VDD/2 there, and its
   ripple at the clock edges touched the bench's 50 mV bound until
   116.5 us. The first cut's OTA1 left 27 mV at ff and 100 C (schematic
   operating point); the source of the offset was not traced. With the
   limiter's knee at 0.375 VDD it reads 108.5 us (signoff sim, commit
   5161c91). Not fixed; on signoff/pending (startup_ff_0c).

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

Gain noise of 2.48 nA referred to I_d (noise, tt)
   DAC1's W=1 L=2 unit sinks and the 2 um2 reference diode carried 1/f
   noise, which the bitstream turns into gain noise, capping the SNR near
   64.5 dB. Each unit and each reference copy now sink through 440 kOhm of
   res_high_po with a 48 um2 device, and an lvt cascode on ncas lifts the
   tail above the drop. i_dac is 0.128 nA at tt.

Input floor of 0.29 nA from the ICMFB sinks (noise, tt)
   The W=15 L=20 sinks ran undegenerated at gm/ID near 7. They now sit over
   65 kOhm with no cascode, so their drains are at the virtual grounds, and
   the diode is one finger over four times the resistor. The floor is
   0.076 nA at tt.

Input common mode 48 mV high at ss (noise, mid-scale)
   With the PMOS mirror at 3:30, the degenerated mirror chain's gain fell
   and the sense pair carried 0.17 uA against 0.1 uA at balance. 3:36 gives
   7, 28 and -24 mV at tt, ss and ff (icmfb_loop).

DAC1 sink at 67 mV of headroom at ss (headroom)
   The W=2 lvt cascode left the tail at 0.357 V at ss and 0 C. W=4 gives
   98 mV.

First state clamped at the noise bench's DC point (noise, tt)
   With 10 GOhm holds across C1, DAC1's 6 nA excess put v1 at -0.56 V, in
   the clamp. The deck trims the input while it tightens the holds from
   1 MOhm to 10 GOhm, and prints no figure unless v1 is within 10 mV.

Resistor noise read 3.3 times low (noise)
   Scaling output-referred shares by the ratio of input- to output-referred
   totals misweights white sources, because the integrator's output noise
   is mostly 1/f. The bench sums ngspice's per-device input-referred noise,
   whose squares add up to the total.

bias_op stopped with a time step too small (bias_op, tt)
   The bench's ideal 1 uA reference drove the iref pin to 166 V while the
   supply ramped, and its bare reference unit no longer matched the
   degenerated DAC1 unit. The bench now feeds iref from the benches'
   reference source and measures a strix_dac1 cell.

Knee reference loop at 26 to 33 degrees (knee_loop, tt, ss, ff)
   The knee and top nodes are fed by current sources, so with the error
   amplifier's output node they make two low poles, and the margin was 30
   degrees at tt and 26 at ss. Attempt 3 of the step recovery had already
   seen this loop ring once the burst kicked it. A 0.8 MOhm res_high_po in
   series with XCE puts a zero near 110 kHz, which gives 77 to 79 degrees
   at the three corners (79 degrees and 115 to 150 kHz of crossover).

Clamp leak spread across mismatch samples (clamp_leak, ff)
   The knee drop is the core's current times a poly resistor, about seven
   times the core's VGS error, so core mismatch moves the knee by about
   +-20 mV. The clamp's own error amplifier and sources were enlarged; the
   larger part comes from the bias core's small devices and stays open.

Clamp injection of 5.2 to 8.3 nA at 0 C (clamp_leak as I_d, tt, ss, ff)
   clamp_leak printed the larger terminal current, half the injection as I_d.
   As I_d the clamp injected 0.74 nA at ff and 100 C but 6.6 nA at tt and
   8.3 nA at ss at 0 C, because the knee's drop below vmid was the core's
   PTAT current across seven poly segments while the swing limit is fixed.
   The error amplifier now holds the chain's top at knee_ref, a VDD/3 tap of
   three stacked lvt diodes in the bias generator, and the chain has two
   segments, so the knee sits a supply-ratiometric VDD/6 plus 85 to 110 mV of
   PTAT drop below vmid. The leak is 0.08 to 0.87 nA at every corner at 0 and
   100 C (clamp_leak, schematic).

Knee spread of 12.5 mV over twenty samples (clamp_leak, ss, 0 C, 20 samples)
   With the VDD/3 tap and two segments alone, twenty samples reached
   1.99 nA. The constant-gm core's devices were W=1 L=2 each, and the
   chain's current carried their mismatch. The core and the divider are now
   four repeated units each (m=4 mult=4, the same W and L, so every mirror
   keeps its ratio), which cut the spread to 9.5 mV and the worst sample to
   1.74 nA, at a cost of 3.2 uA of bias current. The error amplifier's offset,
   inside the drawn core, is the largest part left.

Recovery of 25 cycles at ss once the knee moved out (step, ss, 0 C, schematic)
   The deeper cold knee put the full clamp about 0.12 V further out at ss and
   0 C, and recovery went from 18 to 25 cycles. A knee 24 mV shallower there
   gave 19 cycles but 2.18 nA of leak (scratch copy). In weak inversion the
   full clamp sits at L + U_T ln(8 uA / I_leak) whatever the replica's
   current, so a lower leak always means a deeper clamp. Recovery was mended
   on the second integrator's side instead (see Step recovery, attempt 7).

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

Second integrator's limiter pushed its common mode up (step, tt)
   The limiter was a copy of the first integrator's clamp, whose mirror
   sources (1 + k) times the Ma current into the low output, so OTA2's
   common-mode loop saw 180 to 200 mV of excursion while it limited. The
   limiter is now its own cell, two source-coupled devices across v2p and
   v2n that pass current from the high output to the low one, with a knee
   of eleven poly segments against the clamp's seven.

Limiter conducting in normal operation (limiter_leak, ff)
   At 3.75 uA DC (0.94 of full scale) the second state is near the loop's
   overload edge: without a limiter it swings 0.42 V differential at 3.2 uA,
   0.66 V at 3.5 uA and 1.01 V at 3.75 uA (tt), and 1.36 V at 3.75 uA at ff.
   No knee fits below the rails there and above that swing, so the limiter
   is held to 2 nA at 3.5 uA (0.875 of full scale). With ten segments it
   passed 5.6 nA at ff; eleven give 1.3 nA.

Second OTA's common mode 115 to 125 mV off while limited (step, tt and ss)
   The triode sense left triode once an output fell below about 0.65 V and
   gave only 1.7 uS a side. At the first state's clamp, one tail of OTA2's
   pair starved and one fold emptied, which added about 0.45 uA a side of
   common-mode current. The sense is now a pair of complementary degenerated
   followers whose difference stays odd about vmid, with gain-three mirrors,
   and the replica is a quarter-scale copy of both branches driven by the
   real inputs. v2_cm_mv is 8 mV at tt and ss.

Sense halves unequal by 7% (cmfb2_loop sense curves, tt)
   The nmos and pmos followers had different body effects, and the
   four-device tail stacks missed a quarter unit by 6%. The follower bodies
   now follow their sources, and both quarter units come from one mirror
   chain.

Replica half unit 7% low (cmfb2_loop, tt)
   A pfet_01v8 W=2 L=4 carried 0.464 of a unit, which left a 13 mV rest
   offset. Two units in series carry 0.489.

DAC1 built from the second DAC's cell (loop_coeff, tt)
   The bench still built DAC1 from strix_dac on nbias_ref, which now biases
   the degenerated DAC1 unit, so its cells carried about 21 uA and no slope
   had its expected sign. The bench now uses strix_dac1 and the benches'
   reference source.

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

CI out of time (.ci/run, clean clone of 6305d5b)
   The run took 216 minutes here, and on the CI machine it was stopped at
   its 120-minute limit before strix.toml's spec check ended. The
   whole-modulator transients took nearly all of it: nine step runs of four
   146.5 us transients, eight density and five transfer runs, three each of
   limiter_leak and startup, and the model bench's own runs. The extracted
   core alone held 284 of the modulator's 680 transistors, one device a
   finger, 26 of them dummies with all four terminals on one net. Fix: the whole-modulator benches simulate the
   extraction with parallel fingers merged into one device of m=N mult=N
   and those dummies dropped (scripts/merge_parallel.py, 76 transistors;
   OTA1's gain and output offset at tt agree to the printed digit with the
   unmerged extraction), and run at reltol=1e-3 with a 50 ns step limit,
   keeping trtol=1. A 20 us quarter-scale run at tt took 182 s before,
   120 s merged and 45 s with both. At ff and 100 C limiter_leak read
   10.133 nA with both settings. The step at tt and at tt and 100 C read
   16 cycles in every transient with both settings, and the largest hold
   11.6 and 13.5 mV before (three of the four transients, as the fourth ran
   past the bench's 75 minutes on the loaded machine) against 11.8 and
   13.8 mV after (signoff sim step, merged core). The power-up state at
   reset release came out the other way at reltol=1e-3, so the bit
   patterns are complements before the step. Two more savings were tried
   and dropped: the default trtol=7 on top of these took the step's
   recovery at tt to 27 cycles and at tt and 100 C to 103 (one polarity
   stuck), against 16 with trtol=1, which confirms that the StrongARM's
   regeneration needs the tight truncation error; and a 10 ns step limit in
   comp_dc moved the comparator's offset at tt from -0.487 to -0.319 mV and
   its hysteresis from -0.878 to -0.545 mV (signoff sim, tt), so comp_dc
   keeps 1 ns. The clean-clone run of 887a3a4, with these changes, spent
   78 minutes in strix.toml's spec check on a machine that also ran up to
   five other simulations, and then some 28 minutes on the planted OTA2
   fault alone, which reruns the model bench at three corners while the
   other cores stand idle. The model bench now runs four of its decks at a
   time, longest first, so a corner takes about as long as loop_coeff.
   The same run lost a planted fault: knee_inputs_swapped, a drawing with
   the knee amplifier's inputs exchanged, rebuilt only the GDS, so the
   benches simulated the merged netlist of the clean drawing and knee_pm
   passed. Its build is now make extracted, but signoff extract writes no
   netlist for a drawing that does not match its schematic, so the fault's
   build stopped there. The patch now exchanges the inputs in the schematic
   and the layout script alike, as a designer's slip in the schematic
   would be drawn, so the drawing passes LVS, and knee_pm reads -999
   degrees at tt, ss and ff (no unity crossing, as the loop latches at a
   rail; signoff sim knee_loop on the patched copy).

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

Each attempt is a run of the step bench on the schematic, at tt unless a
corner is named, except where a scratch copy is named.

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

Attempt 5: 22 cycles at ss and 100 C (stuck 21, hold 14.4 mV)
   The second integrator's limiter became two source-coupled devices with a
   knee of eleven poly segments, so it adds no common-mode current and stays
   under 2 nA at 3.5 uA DC, and the knee loop got its zero resistor. At tt
   and at ss the recovery is 17 cycles, at tt and 100 C 20, and at ss and
   100 C 22, where the second state stops at 1.45 V differential.

Attempt 6: 22 cycles at ss and 100 C (stuck 21), limiter leak 5.6 nA at ff
   Ten segments instead of eleven lowered the second state's limit to
   1.40 V differential at ss and 100 C without moving the recovery, and
   broke the limiter's leak row at ff. Eleven segments are kept.

Where the recovery is lost
   The ideal loop with both states clipped (model/strix_model.py) gives 22
   to 23 cycles with the first state clamped at 8.8 units and the second at
   11, as the circuit does at ss and 100 C. Twenty cycles need the second
   state stopped near 6 units there. The limiter's knee is a drop of the
   core's current across poly, so it is fixed in volts over the resistor
   corner, while the second state's unit scales as 1/(R C2). The knee that
   ff's normal swing needs (0.98 V differential at 3.5 uA) is therefore
   1.7 times as many units at ss, high R and C. The row stays open.

Attempt 7: 17 cycles at ss and 100 C, 18 at ss (step, schematic core)
   The model, once its limiter was scaled right, reproduced the 24 cycles at
   ss and 100 C (25 in the model) and showed that the second state winds up
   to 23.5 units there, not 11. Remedies tried in the model first
   (scripts/recovery_study.py, nominal and worst of 20 seeded draws): a hard
   second-state limit of 4 units recovers in 14 to 17 cycles but costs 7 dB
   at -1 dBFS; the second integrator frozen beyond 3.5 units gives 15 to 19;
   OTA2 cut with DAC2 kept, and a hold released at the first opposite bit,
   never recover, because the bits then alternate or stay on the clamp's
   side; a flag on the clamp's current fires too late (22 to 23 cycles).
   The circuit now carries two more StrongARM comparators that compare v1n
   and v1p with knee_ref. While either output is below VDD/3, the second
   integrator is held reset and both DACs take the bit of the clamp's side
   (strix_overload). Recovery is 18 cycles at ss and 17 at ss and 100 C
   (step, schematic core), and the model gives 16 to 17.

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

Layout of the first integrator
------------------------------

Each entry is a DRC, LVS or extraction result of signoff on a test cell or
the core drawn by layout/strix_int1.py.

Poly contact 0.19 um from p+ diffusion (Magic DRC, device test cell)
   Magic asks 0.235 um between a poly contact and p+ diffusion, where
   0.19 um holds for n+. Every gate contact now sits 0.235 um from the
   diffusion.

Drain strap short of via1 enclosure (KLayout m2.5, device test cell)
   A 0.26 um met2 strap left 0.055 um round each via1, but two adjacent
   edges need 0.085 um. The strap is now 0.32 um and starts 0.085 um
   before the first via.

C1 4.3% high in the extracted array (pex, capacitor array)
   Magic counted met4 over met3 inside every capm as wiring, 77 fF a unit,
   where the capm shields the plates. The top plate is now a spine and
   three fingers, 22 fF a unit.

Virtual grounds loaded unequally by the bottom-plate buses (pex, capacitor array)
   With vgn's bus nearest the row channel's floor, c1_outp to vgn came to
   0.47 pF against 0.37 pF for c1_outn to vgp. Reordering the row buses
   brought the difference from 0.10 to 0.037 pF.

MIM top plates open (LVS, clamp test cell)
   The met4 straps to XCG and XCE started at the capm edge, but the MIM's
   own met4 spine ends 0.1 um inside it. The straps now start at the
   spine's end.

Implant spacing in the clamp rows (nsdm.1 and psdm.1, clamp test cell)
   Each diffusion island had its own implant, which left 0.25 um between
   islands placed 0.5 um apart, under the 0.38 um rule. One implant now
   covers each ring's row of islands.

Stray via2 under the MIM straps (via2.4, clamp test cell)
   The met3 spines put a via2 at every connection point, including those
   where a met4 strap lands over no met2. Strap landings now get a via3
   only.

23 fF from a mirror gate to a virtual ground (pex, clamp test cell)
   The drain_p track ran beside vgp along the whole clamp row. The
   clamp_gate track now lies between them, which leaves 10.5 fF (drain_p to
   vgp) and 10.2 fF (drain_n to vgn), matched.

Clamp loop at 35 to 37 degrees on the first whole extraction (clamp_pm, strix_int1.toml, tt and ff)
   With OTA1 drawn, the extracted clamp loop crossed unity three times and
   read 36.7 degrees at tt against 81 degrees on the schematic. Removing the
   extraction's coupling capacitors one group at a time pointed to 21 fF from
   cmfb1_top to vgn alone, where the first-stage CMFB net ran beside the
   inverting input in the channel and on its met2 level above OTA1. A common-
   mode net coupled to one input turns the loop's common-mode drive into a
   differential signal. vdd now runs between the inputs and the common-mode
   nets, and the clamp loop reads 75 to 86 degrees extracted.

OTA1's loops short of margin on the extracted core (int1_pm, cmfb1_pm, signoff run of strix.toml)
   With the whole core extracted, the differential loop read 43.5 to 45.2
   degrees and the common-mode loops -24 to 12 degrees, against 53 and 61
   on the schematic. Removing the extraction's capacitors net by net showed
   no single cause. The output gates (top_p, top_n) carry about 100 fF and
   the bottom gates 73 fF where the schematic estimated 3 fF, and the
   loop-break nets of both common-mode loops ran 260 um side by side to pins
   on the top edge, 26 fF across each break. Guards tied to vdd between
   those nets brought the coupling to 5 fF but loaded each net with 45 to 59
   fF, and the common-mode loops read 20 to 33 degrees. The break ports are
   now labelled where the nets leave OTA1's devices, and the Miller
   capacitors are 15 um a side (0.45 pF) instead of 11.2 um. The loops read
   59.7 to 61.3 degrees (differential) and 53.0 to 61.1 degrees (common
   mode) at tt, ss and ff extracted, and the step still holds at 13.5 mV
   (ss).

Headroom bench void on the extracted core (headroom, signoff run of strix.toml)
   The bench read vds and vdsat of OTA1's and the ICMFB's devices by their
   schematic names, which the extraction renumbers, so every corner gave no
   value. Each core device's margin now comes from a replica of its size
   biased at its extracted terminals' voltages. The two cmfb2 tails had no
   name in the extraction either, because LVS cannot tell the two parallel
   halves apart, so they are now one net in the schematic and the layout.

Knee fault not caught once the core was extracted (faults, signoff run of strix.toml)
   knee_inputs_swapped patched cells/strix_clamp.spice, but the benches now
   simulate the drawn core, so knee_pm did not move. The fault is now a
   patch to the layout script, rebuilt with make layout, and knee_pm
   catches it.

The model and its measurements
------------------------------

Burst loss blind to wrong bits after the recovery allowance (tests/test_model.py)
   The first burst measure took words of a sinc^4 filter every 64 cycles,
   whose 253-cycle windows all overlapped a burst or its 20 allowed
   cycles whenever they held any of the 20 cycles after them. Forty forced
   ones after each burst read the same loss as twenty. The words now come
   from a sinc^3 filter of 46 cycles, read every 16 cycles counted from the
   first clean cycle of each run, and 22, 25, 30 and 40 forced ones read
   0.06, 1.5, 11 and 28 dB while 20 read none.

Burst loss noisy between two streams of one converter (tests/test_model.py)
   A perfect clipped converter was first an ideal loop fed the clipped
   input. Its quantization error differs from the quiet run's after the
   first burst, and the two SNDRs differed by 0.8 to 2.3 dB for that alone.
   The test's perfect converter is now the quiet stream plus the difference
   of the two clipped inputs, which keeps the same quantization error, so a
   loss of 0 +- 0.3 dB tests the measure and not the chance between two
   streams. The model's own loss keeps both runs on one noise sequence.

Model bench out of time at tt (model, signoff sim)
   The eight block decks ran one after another, and with four other
   simulations on the machine the quarter-scale run alone took over 12
   minutes, so the bench passed signoff's 30 minutes. The decks now run two
   at a time, longest first, and the bench allows 60 minutes.

Band figures void in the noise and loop-coefficient benches (noise, loop_coeff, signoff sim at tt)
   Both benches kept a flag or a measured level in a vector made with
   ``let`` and read it after a later analysis. ngspice files such a vector
   under the plot that was current, so the next analysis hid it, and the
   runs stopped with "vector is not available" and "RHS invalid". The noise
   bench now carries its flag and band results in ``set`` variables, and
   loop_coeff sets DAC1's two levels into vectors made before the first
   analysis, as its other figures are.

Step bench lost its landing cycle after the first run (step, tt)
   Each run of a deck opens a plot of its own, and the step bench's later
   runs could no longer read the landing cycle that the first run measured,
   so ngspice stopped on an unknown vector. The cycle and times are now kept
   as control variables across the runs.

Model
-----

Limiter six to eight times too strong in the model (model, ss)
   parameters() divided the limiter's current by the first state's unit a
   second time. It is now k2 i_limit / slope, tested with a limiter equal to
   OTA2's curve, which cancels OTA2's term exactly.

Model recovery 24 cycles against the transistors' 18 at ss and 0 C (model, step record)
   The model reproduces the stuck run at ss and 0 C but not the ringing after
   it, and a 1% change of DAC1's level moves its recovery between 18 and 24.
   Its recovery figure is therefore held against the transistors at ss and
   100 C only, where it gives 25 against 24.

Recovery over mismatch not reproduced (model, tt)
   Twenty seeded draws of comparator offset, DAC1 levels, k3 and the block
   curves gave at most 18 cycles at tt, where scratch runs of the transistor
   bench over samples had reached 29. The draws do not hold the cause.

Drawn DAC1
----------

Met2 spacing at the resistor array's ends (drc, strix_dac1)
   The via stacks on the resistor array's free ends sat 0.10 um from the
   array's outermost jump track (Magic 63, KLayout 9 errors). The stacks now
   sit 0.6 um past each end, and the vss line 1.6 um past the ends.

dac1_dc printed no figures (dac1_dc, tt)
   Each op opens a new plot, so the q-high results were gone by the q-low op.
   They are carried over as variables.

Extraction renamed DAC1's unit nets (headroom, noise)
   The eight units are interchangeable, so the extraction named no internal
   net of a unit and renumbered every device, and headroom and noise could no
   longer read DAC1. The tail, source and common nets of units 0 and 4 are
   labelled, headroom reads the sinks and cascodes through replicas at those
   nets, and noise reads DAC1's noise from a copy of DAC1 alone.


Model stopped on DAC1's edge charge (model, tt, clean-clone run of fafd23f)
   On the extracted DAC1, loop_coeff's charge-equivalent edge delays came out
   at -2.9 ns (bit 1 to 0) and -6.9 ns (0 to 1), and its check refused delays
   below zero, so the model bench printed nothing. With the sign accepted, the
   model gives 61.7 dB of peak SNDR at tt, and 80.6 dB with the two delays made
   equal: the edges inject unequal charge on every transition, an even-order
   error. The schematic DAC1 gave 3.4 ns on both edges. The charge's path in
   the drawing (the long tails from the cascode row to the switch row are the
   first suspect) has not been traced. The row is open.

Model read no noise figure (model, every corner)
   Once the noise bench computed its SNR after the band runs, ngspice printed
   the figure as const.snr_noise_db, and the model bench's reader took no
   such line. The reader now accepts the constants plot's prefix.
