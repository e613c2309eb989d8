# Strix

Strix is a microwatt current-input telemetry front end for a processor die, in SKY130 at 1.8 V. It digitises the mirrored load current of a power-gated core with a second-order continuous-time delta-sigma modulator clocked at 1.024 MHz, for a 4 kHz band and a differential full scale of ±4 µA. Its first integrator carries the source-coupled saturation clamp of the saturation-control paper (1.2 V, 90 nm), so that a load step several times past full scale neither winds the integrator up nor moves its virtual ground.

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

Strix converts while the first state stays within about three units. Past a full-scale step, the clamp holds the first integrator and its virtual grounds; once either output of the first integrator falls below VDD/3, two more comparators reset the second integrator and hold both DACs on the clamp's side until the first state returns, so the loop recovers without the second state's wind-up.

## Results

Figures are the worst over the locked corners (tt; ss at 1.62 V and 0 C with high R and C; ff at 1.98 V and 100 C with low R and C) and the locked mismatch samples. Every whole-circuit bench of strix.toml simulates Magic's extraction of the first-integrator core with its parallel fingers merged and its shorted dummies dropped (`make extracted`), and the extracted DAC1 (capacitance only), with the other blocks as schematics; signoff words each verdict of strix.toml as "on the schematic", although its decks carry both extractions. clamp_leak holds two clamp cells alone as schematics. The runs behind each figure:

- **CI**: the `signoff run` of strix.toml inside `.ci/run` on a clean clone of commit 196bae7 (97 minutes; a run of 5161c91 gave the same figures). Its spec check ended OPEN (29 of 31 items met, the two misses on `signoff/pending`) and its faults check OPEN (2 of 3 caught; ota2_resistor_wide is listed there, since sndr_peak fails without it).
- **int1**, **dac1**: `signoff run` of signoff/strix_int1.toml and signoff/strix_dac1.toml in the same run, on Magic's extraction as it comes.
- **sim**: `signoff sim signoff/strix.toml BENCH` on the design of 5161c91 and 196bae7, at the corners and temperatures named.

| row | limit | worst | where | run | status |
|---|---|---|---|---|---|
| clamp_leak, injection as I_d at the linear swing limit | ≤ 2 nA | 0.256 nA | ff, 100 C, sample 2 of 5 | CI | met |
| clamp_leak_temp (project row) | ≤ 2 nA | 0.866 nA | ss, 0 C | CI, schematic clamp cells | met |
| clamp_pm (both configurations) | ≥ 55° (stretch 65°) | 71.3° | ss | CI | met |
| ota1_gain (both configurations) | ≥ 55 dB | 69.2 dB | ff | CI | met |
| density_quarter, ones-density error at 1/4 FS | ≤ 0.02 | 0 | every corner | CI | met |
| density_quarter_mismatch | ≤ 0.02 | 0 | tt, 5 samples | CI | met |
| supply_current | ≤ 60 µA | 45.15 µA | tt | CI | met |
| step_hold, both polarities and landings | ≤ 20 mV | 17.41 mV | ss | CI | met |
| step_hold_mismatch | ≤ 20 mV | 14.71 mV | tt sample 1 of 3 (19.5 mV in sample 4 of the recovery row's five) | CI | met |
| step_recovery | ≤ 20 cycles | 17 | ss, ff | CI | met |
| step_recovery_hot_high_cap (project row) | ≤ 20 cycles | 16 | ss, 100 C | CI | met |
| step_recovery_mismatch (project row) | ≤ 20 cycles | 23 | tt sample 2 of 5 (22 in sample 5, 21 in sample 4) | CI | missed, pending |
| int1_pm, icmfb_pm | ≥ 45° | 60.0°, 58.8° | ss, ff | CI | met |
| cmfb1_pm, both common-mode loops of OTA1 | ≥ 45° | 66.0° | ss | CI | met |
| cmfb1_pm_mismatch (project row), 10 fixed-seed samples at tt and at ss | ≥ 45° | 60.3° | ss sample 7 | CI | met |
| cmfb2_pm | ≥ 45° | 80.3° | ff | CI | met |
| knee_pm (project row) | ≥ 45° | 77.0° | ss | CI | met |
| headroom (project row) | ≥ 50 mV | 85.1 mV | ss | CI | met |
| noise_snr, .noise estimate (project row) | ≥ 76 dB (stretch 83 dB) | 82.65 dB | ff | CI | met, stretch missed at ff |
| transfer, density error at −3, −1, 0, 2, 3 µA | ≤ 0.02 | 0 | tt | CI | met |
| startup, from a 10 µs supply ramp | ≤ 100 µs | 6.48 µs | ss | CI | met; 108.5 µs at ff and 0 C (sim), pending |
| limiter_leak at 0.875 FS (project row) | ≤ 2 nA | 0.437 nA | ff (4e-4 nA at ff and 0 C, sim) | CI | met; 24.05 nA in mismatch sample 9 at ff (sim), pending |
| limiter_knee_pm (project row) | ≥ 45° | 86.3° | ss | CI, schematic limiter | met |
| dac1_full_scale, dac1_levels (DAC1's own rows) | ±3 %, ±0.5 % | +0.0083 %, 8.5e-5 % | ff, ss | dac1 | met |
| sndr_peak (model) | ≥ 70 dB (stretch 80 dB) | 58.1 dB | ss | CI, model bench | missed, pending |
| burst_loss (model) | ≤ 3 dB | 0.28 dB | ff | CI, model bench | met |

strix_int1.toml and strix_dac1.toml pass DRC (Magic and KLayout), LVS (netgen) and extraction, catch their planted layout faults and end SIGNOFF PASS. Every row known to fail stands on `signoff/pending`, with three more findings of runs outside CI: startup at ff and 0 C, the limiter's leak at ff in five of twenty mismatch samples (24.05 nA at worst against 2, `signoff sim --samples 20`, extracted core), and one mismatch sample of thirty (seed 26) in which cmfb1_loop read 30.8° at tt and 28.6° at ff (scratch run with `--samples 30` on Magic's unmerged extraction; doc/failures.rst). The model's peak SNDR falls from 80 dB to about 60 dB because loop_coeff, run on the extracted DAC1, measures edge charges of -2.9 and -6.9 ns (charge-equivalent delays) on the two transitions where the schematic DAC1 gave 3.4 ns on both, and the difference acts as an even-order error on every transition. With equal delays the same block results give 80.6 dB. The source of the edge charge in the drawing has not been traced. The remaining loop, limiter and logic rows are listed with their corners in doc/datasheet.md.

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iin_p, iin_n | current in | sense pair, I_cm ± I_d/2 into the virtual grounds, I_d within ±4 µA |
| iref | current in | 1 µA reference sunk by the IP; sets the DAC1 full scale |
| clk | in | 1.024 MHz, CMOS levels |
| rst_n | in | low holds both integrators at zero and the logic in reset |
| bs | out | bitstream, retimed on the falling clock edge; ones density = (1 + I_d / 4 µA) / 2 |

## Getting started

The project needs ngspice, Yosys (with read_slang), Magic, Netgen, KLayout, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), the sky130A kit under `$PDK_ROOT`, Python 3 with NumPy, pytest and gdstk (matplotlib for `make plots` only), and **signoff**, the project's sign-off tool. signoff judges every row of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on `signoff/pending`.

Run the whole modulator at the typical corner (a quarter-scale DC input over 200 cycles, printing its ones density, density error and supply current):

```
make sim
```

Run the tests (unit tests, then `signoff run` on every configuration in `signoff/`; any `SIGNOFF FAIL` fails the command):

```
make check
```

`.ci/run` installs the Python packages, checks that the tools are present, compares the locked limits with `signoff lock` and then runs `make check`. More targets run outside CI. `make plots` writes the datasheet's curves, `make abnormal` runs the clock-stop, reset-pulse and missing-iref benches (doc/abnormal.rst), and `make logic_tb` and `make flow` run the logic's Icarus bench and its OpenROAD flow. `make blocks` runs the block benches that carry no row (bias_op, ota1_hold, ota2_dc, comp_dc, loop_coeff) at tt, ss and ff. `make crossings` runs each block's shortest bench at the corners that the supply and temperature ranges allow beyond the locked three, and writes doc/crossings.rst. `make tone` runs a −3 dBFS tone through the whole transistor modulator at tt, ss and ff (two to four hours a corner) and writes doc/tone.rst beside the model's figures on the same record. `python3 scripts/recovery_study.py` compares recovery remedies in the model from model runs' parameters.

## Reference current

iref must come from a source of high output resistance, such as a cascoded mirror. The benches model it as 1 µA with 1 GΩ. The pin sits at 0.80 V at tt (0.86 V at ss, 0.71 V at ff; v_iref of the bias_op bench, schematic, `signoff sim` at each corner), so 20 MΩ would move the full scale by about 4%.

DAC1's reference, inside the drawn DAC1, copies iref four times into its eight units, and a one-bit DAC turns any noise on its current into gain noise. For a −3 dBFS tone to keep the noise bench's 76 dB, iref may carry at most 0.148 nA rms from 10 Hz to 4 kHz (19 pA/√Hz at 10 Hz for a 1/f spectrum, 2.3 pA/√Hz if white). The 83 dB that an 80 dB peak SNDR needs allows 43 pA rms (5.5 pA/√Hz at 10 Hz, 0.67 pA/√Hz white). These budgets are .noise estimates of the schematic at ff, the worst corner (noise bench).

## Layout

Two blocks are drawn, each by one gdstk script over `layout/kit.py`, the kit's layers, rules and drawing primitives. `make layout` writes both to build/gds/, and `make fingerprint` rewrites the polygon fingerprints that tests/test_layout.py holds the drawings to.

The first integrator's core (strix_int1_core, `layout/strix_int1.py`, which places OTA1's devices and passives drawn by `layout/strix_ota1.py`) is 511 by 336 µm. C1 and XCD share one grid of 48 MIM units inside a ring of dummies. C1's two arrays interleave with a common centroid, and XCD's halves have their plates swapped so that both virtual grounds see the same plate parasitics. OTA1's input pair is common-centroid between the halves of its tail, and its folding sources, output devices and common-mode pairs are interleaved with dummies at the ends of each row. The clamp's units are interleaved about their replica, and the input common-mode loop's sinks and resistors are matched the same way. OTA1's loop-break ports (cmfb1_top with cmfb1_gate, target with target_gate) are labelled where the nets leave OTA1's devices, inside the core, and the level above must join each pair there with a short strap.

DAC1 (strix_dac1, `layout/strix_dac1.py`) is 77 by 212 µm and holds the eight unit sinks and the reference that mirrors iref into them. The ten sinks (eight units and the reference's two) and their cascodes stand in one row ordered d 0 4 1 5 r r 6 2 7 3 d, so both halves and the reference share a centroid, with dummies at the ends. Each 440 kΩ resistor is cut into four segments, mirrored in pairs about the array's middle. The switches and drivers sit above their units in the same order. The nets of units 0 and 4 are labelled, so that benches can probe them in the extraction.

Both blocks are DRC clean in Magic and KLayout and matched by netgen, and signoff extracts them with capacitance only. Every whole-circuit bench of strix.toml simulates both extractions, the core's with its parallel fingers merged into one device each (`scripts/merge_parallel.py`, 284 transistors to 76, which runs the benches about a third faster with the same operating point), with the other blocks as schematics. The second integrator is not drawn yet.

![strix_int1_core](doc/strix_int1_layout.png)

![strix_dac1](doc/strix_dac1_layout.png)

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, with the reason for each size beside the device |
| benches/ | ngspice decks, one per figure; benches/lib holds the sense-mirror model, the conversion run, the first integrator's bench set-up and the loop-margin script |
| layout/ | the kit module, one gdstk script a drawn block, and the polygon fingerprint writer |
| rtl/ | strix_logic.sv, synthesised by `make logic` onto sky130_fd_sc_hd and written as SPICE of kit cells |
| strixlib/ | gm/ID tables, the gate-netlist writer and the bitstream measurements |
| sizing/ | sizing scripts that read the gm/ID tables (`make tables`) |
| model/ | the behavioural model of the loop, its SNDR and burst measurements, and the model bench that feeds it from block runs |
| flow/ | the stock OpenROAD flow's configuration for the logic |
| scripts/ | logic synthesis, the logic's flow script, the crossing runs, the model's recovery study, the tone report and the datasheet's plots |
| signoff/ | the sign-off configurations, the project's copies of the locked limits, and the pending list |
| doc/ | datasheet, design review, failure log, crossing runs, abnormal conditions, tone record |
| tests/ | unit tests of the project's own measurements, and the planted faults |

## Signoff

`signoff/strix.toml` includes `signoff/strix.limits.toml`, the locked limits, and lists the leaf blocks, the two drawn blocks with their layouts, the benches and the kit's standard-cell SPICE for the logic. It adds its own rows: the clamp's leak at 0 and 100 C, the step at 100 C with high capacitance, recovery over five mismatch samples, the noise-limited SNR, the headroom of the converting core, the clamp's knee loop, and the second integrator's limiter and its knee loop. `signoff/strix_int1.toml` (kind analog) includes `signoff/strix_int1.limits.toml` and judges the drawn first-integrator core with DRC, LVS, extraction, the clamp loop and OTA1's gain. `signoff/strix_dac1.toml` (kind analog) judges the drawn DAC1 with DRC, LVS, extraction and its full scale and two levels from a DC bench.

Five faults are planted, each a patch applied to a copy: the knee reference's inputs exchanged in the schematic and the drawing (strix.toml, caught by knee_pm), OTA2's degeneration resistor drawn too wide (strix.toml, meant for sndr_peak through the model, and open while sndr_peak fails without it), the bitstream retimed on the rising edge (strix.toml, caught by logic_bench), the vias of OTA1's inputs left out (strix_int1.toml, caught by lvs) and a DAC1 dummy drawn onto a unit's tail (strix_dac1.toml, caught by lvs). Every row that is not met, and every part of the design that is not built yet, stands on `signoff/pending` with its best figure and its reason. `make check` prints that list before the verdicts, and runs the drawn blocks' configurations beside the whole modulator's.
