# Strix

Strix is a microwatt current-input telemetry front end for a processor die, in SKY130 at 1.8 V. It digitises the mirrored load current of a power-gated core with a second-order continuous-time delta-sigma modulator clocked at 1.024 MHz, for a 4 kHz band and a differential full scale of ±4 µA. Its first integrator carries the source-coupled saturation clamp of the saturation-control paper (1.2 V, 90 nm), so that a load step several times past full scale neither winds the integrator up nor moves its virtual ground.

```
                 vgp/vgn              v1p/v1n              v2p/v2n
 iin_p/iin_n ──► [ INT1 ]─────────────►[ INT2 ]─────────────►[ COMP + SR ]──► q ──► [ LOGIC ]──► bs
  (virtual        OTA1, C1 27 pF        OTA2 Gm-C,             StrongARM,     │       retiming,
   ground)        ICMFB, clamp          C2 5 pF                NAND latch     │       reset sync
     ▲                                    ▲                                   │
     └────── DAC1, 8 × 0.5 µA ◄───────────┼───────────────────────────────────┤
                                          └──── DAC2, 4 × 0.17 µA  ◄──────────┘
 BIAS: constant-gm core with start-up, iref mirror, cascode biases, vmid = VDD/2
```

## Results

Every figure below is from the schematic (no block is drawn yet), from the `signoff run` of `signoff/strix.toml` that CI makes (`make check`); the worst case over the row's corners and mismatch samples is given. The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, high R and C) and ff (1.98 V, 100 C, low R and C).

| row | limit | worst | where | status |
|---|---|---|---|---|
| ones-density error, +1 µA DC, 200 cycles | ≤ 0.02 | 0 | tt, ss, ff | met |
| the same, 5 mismatch samples | ≤ 0.02 | 0.015 | tt | met |
| DC transfer error at −3, −1, 0, 2, 3 µA | ≤ 0.02 | 0 | tt | met |
| supply current while converting | ≤ 60 µA | 34.1 µA | tt | met |
| input hold during the 3× full-scale step | ≤ 20 mV | 14.0 mV | ss | met |
| the same, 3 mismatch samples | ≤ 20 mV | 19.98 mV | tt | met, with almost no margin |
| recovery after the step to half scale | ≤ 20 cycles | 17 | tt | met |
| the same at 100 C with high R and C (project row) | ≤ 20 cycles | 21 | ss, 100 C | **missed**, pending |
| clamp leak at the linear swing limit, 5 samples | ≤ 2 nA | 1.34 nA | ff | met |
| clamp loop phase margin | ≥ 55° | 82.1° | ss | met on the schematic; extraction pending |
| first OTA DC gain | ≥ 55 dB | 70.0 dB | ff | met on the schematic; extraction pending |
| first OTA differential loop margin | ≥ 45° | 52.8° | ss | met |
| first OTA common-mode loops' margin | ≥ 45° | 55.4° | ss | met |
| input common-mode loop margin | ≥ 45° | 48.1° | ff | met |
| second OTA common-mode loop margin | ≥ 45° | 90.4° | ss | met |
| start-up after a 10 µs supply ramp | ≤ 100 µs | 38.4 µs | ss | met |
| peak SNDR, burst loss, model agreement | | | | model not built, pending |
| logic bench, reset test, flow slack | | | | not built, pending |

During the burst the clamp holds the first state at 1.12 V differential (v1p 1.51 V, v1n 0.39 V in clamp_loop at tt, about 8 units of 0.145 V), and a second copy of the clamp limits the second integrator near 1.18 V differential (a scratch copy of the step run at tt), so the bits come back 16 cycles after the step down (stuck_cycles of the step run at tt). `signoff/pending` lists everything that is not met or not built, with its best figure.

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

The project needs ngspice, Yosys (with read_slang), the sky130A kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and **signoff**, the project's sign-off tool. signoff judges every row of the specification; its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on `signoff/pending`.

Run the whole modulator at the typical corner (a quarter-scale DC input over 200 cycles, printing its ones density, density error and supply current):

```
make sim
```

Run the tests (unit tests, then `signoff run` on every configuration in `signoff/`):

```
make check
```

`.ci/run` installs the Python packages, checks that the tools are present, compares the locked limits with `signoff lock` and then runs `make check`. The whole run takes about 15 minutes on 8 cores. `make blocks` runs the block benches that carry no locked row (bias_op, ota1_hold, ota2_dc, comp_dc, loop_coeff) at tt, ss and ff.

The reference current must come from a source of high output resistance, such as a cascoded mirror: the benches model it as 1 µA with 1 GΩ. With 20 MΩ, the 0.64 V at iref moves the full scale by about 3%.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, with the reason for each size beside the device |
| benches/ | ngspice decks, one per figure; benches/lib holds the sense-mirror model and the conversion run |
| rtl/ | strix_logic.sv, synthesised by `make logic` onto sky130_fd_sc_hd and written as SPICE of kit cells |
| strixlib/ | gm/ID tables, the gate-netlist writer and the bitstream measurements |
| sizing/ | sizing scripts that read the gm/ID tables (`make tables`) |
| model/ | the behavioural model of the loop |
| signoff/ | the sign-off configuration, the project's copy of the locked limits, and the pending list |
| doc/ | design review, failure log |
| tests/ | unit tests of the project's own measurements |

## Signoff

`signoff/strix.toml` includes `signoff/strix.limits.toml`, the locked limits, and lists the leaf blocks, the benches and the kit's standard-cell SPICE for the logic. It adds one row of its own, the step at 100 C with high capacitance. Every row that is not met, and every part of the design that is not built yet, stands on `signoff/pending` with its best figure and its reason; `make check` prints that list before the verdict.
