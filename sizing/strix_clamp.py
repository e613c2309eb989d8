"""Saturation clamp and limiter sizing"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from strixlib import gmid

K = 8
FULL_CLAMP_A = 0.5e-6          # one Ma unit at 8 uA of injection
LEAK_TARGET_A = 0.5e-9         # injection at L, ff 100 C, a quarter of the limit
SWING_LIMIT_V = 0.25
KNEE_CURRENT_A = 40e-9         # replica source, W=0.42 L=16 on pbias
REPLICA_UNITS = 15
KNEE_DROP_HOT_V = 0.39         # vmid to knee at ff, where the leak row is held
KNEE_DROP_V = 0.32             # vmid to knee at tt, which sets the resistor
RESISTOR_CURRENT_A = 0.125e-6  # four unit sources in series
THERMAL_VOLTAGE_HOT = 8.617e-5 * 373.15

# res_high_po at W=0.35, with the kit's narrowing
SHEET_OHM = 317.4
RESISTOR_WEFF_UM = 0.326
SEGMENT_L_UM = 367
CLAMP_SEGMENTS = 7
LIMITER_SOURCE_SEGMENTS = 8    # VDD to top
LIMITER_SEGMENTS = 6           # top to knee
LIMITER_UNITS = 8
VDD_NOMINAL = 1.8

# knee loop zero
ZERO_L_UM = 860
MIM_F_PER_UM2 = 2e-15
ZERO_CAP_SIDE_UM = 30


def row(name, point, count=1):
    print(f"{name:<16}{point['device']:<16}{point['w_um']:>8.2f}{point['l_um']:>6.1f}{count:>4}"
          f"{point['gm_id']:>8.1f}{point['vgs']:>8.3f}{point['vdsat']:>8.3f}{point['gm_gds']:>8.0f}")


def main():
    print("clamp: sizing from the gm/ID tables (tt 27 C)")
    print(f"{'device':<16}{'model':<16}{'W um':>8}{'L um':>6}{'m':>4}{'gm/ID':>8}{'VGS':>8}{'Vdsat':>8}{'gm/gds':>8}")

    # Ma near weak inversion at full clamp, so the slope holds to the top decade
    # One 10 mV row of the table moves W by about a quarter here, so 14.85 um stands for the cell's 16.
    unit = gmid.size("nfet_01v8", 2, 23.3, FULL_CLAMP_A)
    row("Ma", unit)
    row("Mb", unit, K)

    # mirror 1:k, regular Vth so its output leaks nothing at zero drive
    mirror = gmid.size("pfet_01v8", 1, 16.5, FULL_CLAMP_A)
    row("mirror input", mirror)
    row("mirror output", mirror, K)

    # replica: a unit at the knee carries the density that leaves the target leak at L
    leak_unit = LEAK_TARGET_A / (2 * K)
    knee_unit = leak_unit * math.exp((KNEE_DROP_HOT_V - SWING_LIMIT_V) / THERMAL_VOLTAGE_HOT)
    replicas = KNEE_CURRENT_A / knee_unit
    print(f"replica: {knee_unit * 1e9:.2f} nA per unit at the knee, {replicas:.1f} units "
          f"(netlist {REPLICA_UNITS})")

    # knee resistor
    segment = SHEET_OHM * SEGMENT_L_UM / RESISTOR_WEFF_UM
    resistance = KNEE_DROP_V / RESISTOR_CURRENT_A
    length = resistance / SHEET_OHM * RESISTOR_WEFF_UM
    print(f"knee resistor: {resistance / 1e6:.2f} MOhm, {length:.0f} um of res_high_po at W=0.35 "
          f"(netlist {CLAMP_SEGMENTS} x {SEGMENT_L_UM} um, {CLAMP_SEGMENTS * segment / 1e6:.2f} MOhm)")

    # The knee nodes are fed by current sources, so the loop's second pole is low. A zero in
    # series with the dominant capacitor sits under the crossover.
    zero_ohm = SHEET_OHM * ZERO_L_UM / RESISTOR_WEFF_UM
    zero_cap = MIM_F_PER_UM2 * ZERO_CAP_SIDE_UM ** 2
    print(f"knee loop zero: {zero_ohm / 1e6:.2f} MOhm with {zero_cap * 1e12:.1f} pF, "
          f"{1 / (2 * math.pi * zero_ohm * zero_cap) / 1e3:.0f} kHz")

    # limiter: the clamp's unit, replica and reference, with a longer knee string
    print()
    print("limiter: the clamp's unit and replica at the knee current, no mirror")
    limiter = gmid.size("nfet_01v8", 2, 23.3, FULL_CLAMP_A)
    row("XLN, XLP", limiter, LIMITER_UNITS)
    # The string hangs from VDD, so the drop is a fixed share of VDD - vmid.
    ratio = LIMITER_SEGMENTS / LIMITER_SOURCE_SEGMENTS
    string_current = VDD_NOMINAL / 2 / (LIMITER_SOURCE_SEGMENTS * segment)
    limiter_drop = ratio * VDD_NOMINAL / 2
    limiter_unit = KNEE_CURRENT_A / REPLICA_UNITS
    print(f"limiter knee: {LIMITER_SEGMENTS} of {LIMITER_SOURCE_SEGMENTS} x {segment / 1e6:.3f} MOhm, "
          f"{string_current * 1e6:.2f} uA, {limiter_drop:.3f} V below vmid ({ratio / 2:.3f} VDD), "
          f"so it starts near {2 * limiter_drop:.2f} V of differential swing")
    print(f"limiter at the knee: {limiter_unit * 1e9:.2f} nA per unit, "
          f"{LIMITER_UNITS * limiter_unit * 1e9:.1f} nA through each {LIMITER_UNITS}-unit device")
    return 0


if __name__ == "__main__":
    sys.exit(main())
