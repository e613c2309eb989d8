# Strix datasheet

Strix is a current-input telemetry front end for a processor die, in SKY130 at 1.8 V. It converts the differential sense current of a power-gated core into a one-bit stream with a second-order continuous-time delta-sigma modulator, clocked at 1.024 MHz, for a 4 kHz band (OSR 128) and a differential full scale of ±4 µA. Its first integrator carries a source-coupled saturation clamp, so that a load step several times past full scale neither winds the integrator up nor moves its virtual ground. The modulator draws about 45 µA from the supply.

```
                 vgp/vgn              v1p/v1n              v2p/v2n
 iin_p/iin_n ──► [ INT1 ]──────┬──────►[ INT2 ]─────────────►[ COMP + SR ]──► q ─┐
  (virtual        OTA1, C1 27 pF,│       OTA2 Gm-C,             StrongARM,        │
   ground)        XCD 32 pF,     │       C2 5 pF, limiter       NAND latch        ▼
     ▲            ICMFB, clamp   │         ▲   ▲ rst2                      [ OVERLOAD ]──► q_dac ──► [ LOGIC ]──► bs
     │                           └─────────┼───┼──────────────────────────► 2 StrongARMs,    │       retiming,
     │                                     │   └───────────────────────────  v1 past VDD/3   │       reset sync
     └────── DAC1, 8 × 0.5 µA + reference ◄┼─────────────────────────────────────────────────┤
                                           └──── DAC2, 4 × 0.17 µA  ◄────────────────────────┘
 BIAS: constant-gm core with start-up, cascode biases, vmid = VDD/2, knee_ref = VDD/3
```

The input currents flow straight into the first integrator's virtual grounds, a two-stage Miller integrator on MIM capacitors with an input common-mode loop (ICMFB) that removes the sense pair's common-mode current. The second integrator is a degenerated Gm-C stage. Its limiter, two source-coupled devices across its outputs, conducts only when an output falls 0.375 VDD below vmid, beyond the second state's swing in normal operation. A StrongARM comparator decides on the rising clock edge, and its SR latch drives both NRZ current-steering DACs for the whole period through the overload release, which passes the bit unchanged while the first state stays within VDD/3. The logic retimes the bit on the falling edge and synchronises the release of reset.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iin_p, iin_n | current in | sense pair, I_cm ± I_d/2 into the virtual grounds; I_d = iin_p − iin_n |
| iref | current in | 1 µA reference sunk by the IP; it sets DAC1's full scale |
| clk | in | 1.024 MHz, CMOS levels |
| rst_n | in | low holds both integrators at zero and the logic in reset |
| bs | out | bitstream, retimed on the falling clock edge; ones density = (1 + I_d / 4 µA) / 2 |

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | 0 to 100 C |
| clock | 1.024 MHz, 50% duty cycle |
| signal band | 4 kHz |
| differential full scale | ±4 µA |
| input common-mode current I_cm | 8 µA a side, so that a step to 12 µA leaves 2 µA on the low side |
| sense source | each side 20 MΩ and 2 pF to vss in every testbench |
| iref | 1 µA from a high-impedance source (the testbenches use 1 GΩ); the pin sits at 0.80 V at tt |
| iref noise | at most 0.148 nA rms from 10 Hz to 4 kHz for 76 dB, 43 pA for 83 dB (noise bench at ff, a .noise estimate) |
| reset | rst_n low for at least one clock period; the integrators leave reset on the second rising clock edge after rst_n rises |

## Results

Each row gives the specification's limit, the worst figure over the locked corners and samples, where it occurs, and the run behind it. The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, high R and C) and ff (1.98 V, 100 C, low R and C). "Extracted" means Magic's extraction of the first integrator's core, with its parallel fingers merged into one device each and its shorted dummies dropped (`make extracted`), and of DAC1 (capacitance only), with every other block as a schematic. The runs:

- **CI**: the `signoff run` of strix.toml inside `.ci/run` on a clean clone of commit 196bae7, whose figures equal those of 5161c91.
- **int1**, **dac1**: the `signoff run` of strix_int1.toml and strix_dac1.toml in the same `.ci/run`, both SIGNOFF PASS, on Magic's extraction as it comes (int1: clamp_pm 71.3° at ss, ota1_gain 69.2 dB at ff).
- **sim**: `signoff sim signoff/strix.toml BENCH` on the design of 5161c91 and 196bae7, at the corners and temperatures named.

signoff words every verdict of strix.toml as "on the schematic", although its runs simulate the extractions.

| row | limit | worst | where | run |
|---|---|---|---|---|
| clamp_leak, injection as I_d at the linear swing limit | ≤ 2 nA | 0.256 nA | ff, 100 C, sample 2 of 5 | CI, schematic clamp cells |
| clamp_leak_temp, the same at 0 and 100 C (project row) | ≤ 2 nA | 0.866 nA | ss, 0 C | CI, schematic clamp cells |
| clamp_pm, clamp loop phase margin, worse side | ≥ 55° (stretch 65°) | 71.3° | ss | CI and int1, extracted |
| ota1_gain, first OTA DC gain | ≥ 55 dB | 69.2 dB | ff | CI and int1, extracted |
| density_quarter, ones-density error at 1/4 FS | ≤ 0.02 | 0 | every corner | CI, extracted |
| density_quarter_mismatch | ≤ 0.02 | 0 | tt, 5 samples | CI, extracted |
| supply_current | ≤ 60 µA | 45.15 µA | tt | CI, extracted |
| step_hold, both polarities, each in a 0-bit and a 1-bit cycle | ≤ 20 mV | 17.41 mV | ss | CI, extracted |
| step_hold_mismatch | ≤ 20 mV | 14.71 mV | tt sample 1 of 3; 19.5 mV in sample 4 of the recovery row's five | CI, extracted |
| step_recovery | ≤ 20 | 17 | ss, ff | CI, extracted |
| step_recovery_hot_high_cap (project row) | ≤ 20 | 16 | ss, 100 C | CI, extracted |
| step_recovery_mismatch (project row) | ≤ 20 | 23 | tt sample 2 of 5, 22 in sample 5, 21 in sample 4 | CI, extracted, **not met** |
| int1_pm | ≥ 45° | 60.0° | ss | CI, extracted |
| cmfb1_pm | ≥ 45° | 66.0° | ss | CI, extracted |
| cmfb1_pm_mismatch (project row), 10 fixed-seed samples at tt and at ss | ≥ 45° | 60.3° | ss sample 7 | CI, extracted; see below for thirty samples |
| icmfb_pm | ≥ 45° | 58.8° | ff | CI, extracted |
| cmfb2_pm | ≥ 45° | 80.3° | ff | CI, extracted |
| knee_pm (project row) | ≥ 45° | 77.0° | ss | CI, extracted |
| headroom, least vds − vdsat (project row) | ≥ 50 mV | 85.1 mV | ss | CI, extracted |
| noise_snr, −3 dBFS tone against the noise (project row, .noise estimate) | ≥ 76 dB (stretch 83 dB) | 82.65 dB | ff | CI, extracted; the 83 dB stretch is missed at ff |
| dac1_full_scale, DAC1 against 4·iref (DAC1's own row) | ±3 % | +0.0083 % | ff | dac1, extracted |
| dac1_levels, difference of DAC1's two levels | ±0.5 % | 8.5e-5 % | ss | dac1, extracted |
| sndr_peak, peak SNDR in 4 kHz | ≥ 70 dB (stretch 80 dB) | 58.1 dB | ss (62.5 dB at best) | CI, model bench, **not met** |
| burst_loss, −6 dBFS tone with 20 µs bursts at 3 × FS | ≤ 3 dB | 0.28 dB | ff | CI, model bench |
| transfer, density error at −3, −1, 0, 2, 3 µA | ≤ 0.02 | 0 | tt | CI, extracted |
| startup, from a 10 µs supply ramp until the bias, the common modes and the ones density are right | ≤ 100 µs | 6.48 µs | ss | CI, extracted; 108.5 µs at ff and 0 C (sim), **not met there** |
| logic_bench, logic_reset | 0, 0 | 0, 0 | RTL and gate level | CI |
| flow_slow_slack, flow_fast_slack, flow_violations | ≥ 0, ≥ 0, 0 | 1.515 ns, 0.441 ns, 0 | slow and fast Liberty | CI |
| limiter_leak at 0.875 FS (project row) | ≤ 2 nA | 0.437 nA | ff (4e-4 nA at ff and 0 C, sim) | CI, extracted; 24.05 nA in mismatch sample 9 at ff (sim), **not met there** |
| limiter_knee_pm (project row) | ≥ 45° | 86.3° | ss | CI, schematic limiter |

OTA1's common-mode loops were also run over thirty fixed-seed samples at each of tt, ss and ff (`signoff sim ... cmfb1_loop --samples 30` on Magic's unmerged extraction of the same core): nominal 69.3°, 66.1° and 67.1°, samples 1 to 10 at least 63.9° at tt and 55.4° at ss, but sample 26 reads 30.8° at tt and 28.6° at ff, where the output loop runs out of range (doc/failures.rst).

The clamp's knee reference settles later than the startup row counts, and a step past full scale before it has settled fails the step rows, so allow the startup row's 100 µs after the supply ramp before relying on them.

Before DAC1 was drawn, the model's peak SNDR with the comparator's delay applied against the second state's overdrive was 80.04, 78.47 and 80.17 dB at tt, ss and ff. On the extracted DAC1, loop_coeff measures charge-equivalent edge delays of −2.9 and −6.9 ns on the two transitions (3.4 ns on both with the schematic DAC1), and the model's peak SNDR falls to 58.3 to 62.6 dB over the corners (CI); with equal delays the same block results give 80.6 dB. The edge charge's source in the drawing is not traced. A −3 dBFS tone through the transistor modulator over 4,096 cycles gives 78.5, 70.3 and 85.2 dB at tt, ss and ff (doc/tone.rst). At tt and ss this lies below everything the noiseless model gives on the same record, and the transistors carry a second harmonic that the model lacks.

### Not met

Recovery after the step over mismatch samples at tt reaches 23 cycles in sample 2 of 5, 22 in sample 5 and 21 in sample 4 (14 and 18 in the others and 16 nominal), against 20. In sample 2 the second state winds up to the limiter's knee after the overload release. The overload release took the nominal recovery at ss and 100 C from 24 to 17 cycles, after three sizings and the model's remedies had failed (doc/failures.rst). Startup at ff and 0 C takes 108.5 µs, as the first integrator's output common mode, 34 mV above VDD/2, touches the bench's 50 mV bound with its ripple. These rows stand on `signoff/pending` with the other open items listed there: the second integrator's core, which is not drawn yet, the tone record's second harmonic, which the model does not reproduce (doc/tone.rst), and the crossing record, which was rerun only where it had missed.

## Main curves

Each plot is made by `make plots` from its bench's run at tt (`scripts/plots.py`). The plots below, except the two layouts, were drawn before the clamp's new knee, the overload release and the drawn DAC1, and were not redrawn; `make plots` redraws them. The model's spectrum was drawn from the spectrum.dat that the model bench wrote at tt in the clean-clone run of commit b342d83; the model is deterministic, so `make plot_spectrum` writes the same file.

![DC transfer](dc_transfer.png)

The DC transfer is the ones density over 200 cycles at each of the transfer bench's five inputs, extracted core.

![Model output spectrum](model_spectrum.png)

The model's output spectrum is at the sweep's peak, −3.5 dBFS at tt, over 65,536 cycles with a Blackman-Harris window. Its noise comes from the .noise estimate of the front end, applied as an additive floor and as DAC1 gain noise, and is an estimate.

![Step response](step_response.png)

The step response shows the virtual grounds' difference, the first state and the bits through a 20 µs step to +12 µA and the return to +2 µA (step bench, extracted core).

![Clamp injection](clamp_injection.png)

The clamp's injection against the first state is measured on the clamp cell alone (clamp_curve bench, schematic), with its terminals through 1 kΩ.

![Clamp loop gain](clamp_loop_gain.png)

The clamp's loop gain is that of the clamp_loop bench, with the integrator held clamped by an 8 µA excess and the loop broken at the engaged clamp pair's sources (extracted core).

![Layout of strix_int1_core](strix_int1_layout.png)

The first integrator's core is 511 by 336 µm.

![Layout of strix_dac1](strix_dac1_layout.png)

DAC1 is 77 by 212 µm.

## The behavioural model

model/strix_model.py is the loop in the leaky-integrator form of the anti-windup paper (section 2), H(s) = α fs / (s + γ) with α = A0/(1 + A0) and γ = fs/(1 + A0), with OTA1's measured DC gain as A0. Its coefficients are measured, never designed. At each corner the model bench (`python3 -m model.bench`, a command bench of strix.toml) runs these decks through signoff's header and netlist, two at a time, and reads what they print and write:

| deck | what the model takes from it |
|---|---|
| loop_coeff | k1, k2, k3, the units of both states, the DAC edges' delays in each direction, DAC1's two levels |
| ota1_ac | OTA1's DC gain |
| ota2_dc | OTA2's whole current against the first state |
| clamp_curve | the clamp's injection against the first state, and the overload detectors' threshold, twice knee_ref's drop below vmid |
| limiter_curve | the second integrator's limiter against the second state |
| comp_dc | the comparator's offset, hysteresis and decision delay at 10, 1 and 0.1 mV of overdrive |
| noise | the additive floor and DAC1's noise in 10 to 400 Hz and 400 Hz to 4 kHz, from which their white and 1/f parts are solved |
| density | the transistors' ones density at a quarter of full scale, for the agreement figure |

The noise is a seeded sequence shaped by each spectrum. DAC1's noise multiplies the DAC's current, and so the bitstream, as in the circuit. The first state is integrated implicitly through the clamp's curve, and the second through the limiter's, because both are stiff. The peak SNDR is the best of a sweep from −12 to −1 dBFS. The burst loss compares a −6 dBFS tone with the same tone replaced by +12 µA for 20 µs every 8,192 cycles from cycle 4,096. Its reference is the input clipped to full scale, gain and delay are fitted out of each run, and the SNDR comes from the same sinc³ words in both runs, clear of each burst and the 20 cycles after it. The model's density agrees with the transistors' to 0 at every corner; the model runs without noise there, because transistors are silent in a transient.

## The logic

rtl/strix_logic.sv holds a two-flop reset synchroniser and the falling-edge retiming register, synthesised onto sky130_fd_sc_hd. The kit has no Liberty at 0 or 100 C, so the stock OpenROAD flow (`scripts/logic_flow.py`) times the routed block with the ss 1.60 V and ff 1.95 V views at −40 C, which timed slower and faster than their 100 C views on this block, with a 5% derate. The Icarus testbench (`benches/logic/`) checks the retimed bit, the release edge and mid-run rst_n pulses over 40,040 cycles on the RTL and on the gate netlist with the kit's functional cell models, so gate delays are not simulated there.

## Abnormal conditions

doc/abnormal.rst describes each case and its run (clock_stop, reset_pulse and iref_absent at tt, extracted core). In short:

- A clock stopped for 20 µs leaves the DACs on the last bit, so the first integrator winds into the clamp, which holds the virtual grounds. The stream recovers in 17 cycles at tt after a restart, so discard the first 17 bits, and stop the clock low.
- rst_n low for one period resets both integrators within 1 ns, and the loop converts correctly from the release on the second rising edge after rst_n rises. Each reset edge moves vmid by about 52 mV for about 1.2 µs.
- With iref absent, DAC1 carries no current and bs reads all ones, like an input over range. The clamp holds the inputs, the overload detectors hold the second integrator, and the supply current is 45.4 µA. When iref arrives, the stream recovers in 17 cycles.

## Changes from the 90 nm design

The saturation-control paper (1.2 V, 90 nm) puts its clamp on a single-stage folded-cascode integrator with continuous-time common-mode feedback. Strix keeps the clamp's structure, two source-driven devices on each integrator output that hold both inputs at common mode, and changes the rest as follows.

- **Supply.** The kit's 1.8 V devices run from 1.62 to 1.98 V, and every level follows vmid = VDD/2 from a diode divider. The clamp's knee comes from a replica whose source sits below knee_ref = VDD/3 (a second diode divider) by a short PTAT drop, held there by its own error amplifier, so it follows the supply and the threshold voltage. The supply-ratiometric part keeps the knee beyond the swing limit when cold, and the PTAT part adds the decades that the clamp's U_T·ln 10 slope needs when hot, so the injection at the limit stays below 1 nA from 0 to 100 C.
- **Clamp threshold against the rail.** The linear swing limit is ±0.25 V a side about vmid, and C1 is 27 pF so that three units of the first state fit inside it at the low-capacitance corner. The clamp's current moves a decade per U_T·ln 10 (74 mV at 100 C), and four decades between the limit and full clamp must still leave the output 0.15 V from the rail at 1.62 V. A class-AB output stage gives that room.
- **OTA topology.** A load step to three times full scale puts 8 µA on each side of the integrator before the clamp moves. A single-stage OTA would need about 60 µA to hold it within 18 mV, so OTA1 has two stages, a folded-cascode first stage and a class-AB output stage, Miller compensated, and the clamp sits on the output stage. The clamp mirror is 1:8 rather than 1:1, so that its injection costs the OTA about half of itself. The clamp loop keeps 74.6° at its worst corner without a compensation network of its own, against the paper's about 70°.
- **Cascode headroom.** OTA1's lvt output PMOS loses about 170 mV of VSG from tt to ff at 100 C, which left no room for PMOS cascodes above the folding sources, so they are left out and OTA1's gain rests on its two stages (68.7 dB at worst, extracted).
- **Overload release.** The paper's integrator stands alone. Here a second integrator follows it and winds up while the first is clamped, which held recovery after a step above 20 cycles at ss and 100 C. Two extra StrongARM comparators, clocked with the main one, compare each output of the first integrator with knee_ref. While either is set, the second integrator is held in reset and both DACs take the bit of the clamp's side, so the loop resumes from a second state near zero when the first state returns.
- **Device choices.** The input pairs of both OTAs are nfet_01v8_lvt, to keep the second OTA's sources clear of its tail sinks at ss. DAC1's unit sinks and its reference each sink through 440 kΩ of res_high_po under a 48 µm² device, because a one-bit DAC turns its current's 1/f noise into gain noise. The capacitors are cap_mim_m3_1, and every multi-finger kit device carries mult so that its mismatch is the array's.

## Planted faults

| fault | what it changes | caught by |
|---|---|---|
| knee_inputs_swapped | the knee amplifier's inputs exchanged in the schematic and the drawn core | knee_pm |
| ota2_resistor_wide | OTA2's degeneration resistor drawn 1 µm wide, Gm2 about 2.6 times too large (k3 0.57) | sndr_peak, through the model (58.35 dB at tt, `signoff sim` on a patched copy); **open** while sndr_peak fails without it (`signoff/pending`) |
| input_vias_missing | the vias of OTA1's inputs left out of the layout | lvs (strix_int1.toml) |
| dac1_dummy_on_tail | a DAC1 dummy sink's drain drawn onto unit 0's tail | lvs (strix_dac1.toml) |
| retime_on_rising_edge | bs clocked on the rising edge | logic_bench |
