"""Saturation clamp sizing"""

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
KNEE_DROP_HOT_V = 0.39         # vmid to knee at ff, where the leak row is held
KNEE_DROP_V = 0.32             # vmid to knee at tt, which sets the resistor
RESISTOR_CURRENT_A = 0.125e-6  # four unit sources in series
THERMAL_VOLTAGE_HOT = 8.617e-5 * 373.15


def row(name, point, count=1):
    print(f"{name:<16}{point['device']:<16}{point['w_um']:>8.2f}{point['l_um']:>6.1f}{count:>4}"
          f"{point['gm_id']:>8.1f}{point['vgs']:>8.3f}{point['vdsat']:>8.3f}{point['gm_gds']:>8.0f}")


def main():
    print("clamp: sizing from the gm/ID tables (tt 27 C)")
    print(f"{'device':<16}{'model':<16}{'W um':>8}{'L um':>6}{'m':>4}{'gm/ID':>8}{'VGS':>8}{'Vdsat':>8}{'gm/gds':>8}")

    # Ma near weak inversion at full clamp, so the slope holds to the top decade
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
    print(f"replica: {knee_unit * 1e9:.2f} nA per unit at the knee, {replicas:.1f} units (netlist 15)")

    # knee resistor
    resistance = KNEE_DROP_V / RESISTOR_CURRENT_A
    length = resistance / 317.4 * 0.326
    print(f"knee resistor: {resistance / 1e6:.2f} MOhm, {length:.0f} um of res_high_po at W=0.35 "
          f"(netlist 7 x 367 um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
