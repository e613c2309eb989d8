"""Strix second OTA sizing"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from strixlib.gmid import size  # noqa: E402

UNIT_A = 0.5e-6
TAIL_UNITS = 4
BRANCH_UNITS = 2
GM_TARGET_S = 1.6e-6
SWING_V = 0.25
SHEET_OHM = 325.0
RESISTOR_W_UM = 0.35
# the kit narrows res_high_po below 0.69 um of drawn width
RESISTOR_WEFF_UM = RESISTOR_W_UM - 0.0672 * (0.69 - RESISTOR_W_UM)

# device, role, L in um, gm/ID, drain current in A
POINTS = [
    ("nfet_01v8_lvt", "input pair XM1, XM2", 1.0, 25, TAIL_UNITS * UNIT_A),
    ("nfet_01v8_lvt", "replica input XM21", 1.0, 25, TAIL_UNITS * UNIT_A / 2),
]


def main():
    print("strix_ota2: sizing from the gm/ID tables at tt 27 C", flush=True)
    print(f"{'role':22} {'device':14} {'L':>5} {'gm/ID':>6} {'ID uA':>6} {'W um':>7} {'VGS':>6} {'gm uS':>7} {'gm/gds':>7}")
    points = {}
    for device, role, length, gm_id, current in POINTS:
        point = size(device, length, gm_id, current)
        points[role] = point
        print(f"{role:22} {device:14} {length:5.2f} {gm_id:6.1f} {current * 1e6:6.2f} "
              f"{point['w_um']:7.2f} {point['vgs']:6.3f} {point['gm_s'] * 1e6:7.1f} {point['gm_gds']:7.1f}")

    # degeneration: i_side = v_id / (R + 2 / gm)
    pair = points["input pair XM1, XM2"]
    resistor_ohm = 1 / GM_TARGET_S - 2 / pair["gm_s"]
    length = resistor_ohm * RESISTOR_WEFF_UM / SHEET_OHM
    peak_a = GM_TARGET_S * 2 * SWING_V
    print()
    print(f"degeneration        {resistor_ohm / 1e3:7.1f} kOhm, res_high_po w={RESISTOR_W_UM} l={length:.0f} um")
    print(f"peak side current   {peak_a * 1e6:5.2f} uA at {SWING_V} V a side, tail {TAIL_UNITS * UNIT_A * 1e6:.1f} uA, "
          f"branch {BRANCH_UNITS * UNIT_A * 1e6:.1f} uA")
    print(f"folding sources     {TAIL_UNITS + BRANCH_UNITS} units a side")
    print(f"input pair source   vmid - {pair['vgs']:.3f} V at rest (table has no body effect)")
    print("The netlist's resistor is trimmed in ota2_dc to 1.6 uS at tt; the table's gm leaves out the body effect.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
