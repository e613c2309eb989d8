"""Strix first OTA sizing"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from strixlib.gmid import size  # noqa: E402

# device, role, L in um, gm/ID, drain current in A, fingers, cell finger W in um
# Currents are the schematic's operating point at tt 27 C, with the integrator in reset.
POINTS = [
    ("nfet_01v8_lvt", "input pair XM1, XM2", 2.0, 22.3, 3.0e-6, 4, 6.4),
    ("pfet_01v8_lvt", "output pmos XM18, XM20", 0.5, 11.2, 6.3e-6, 9, 0.72),
    ("nfet_01v8", "output nmos XM19, XM21", 0.5, 20.8, 6.3e-6, 18, 0.72),
    ("pfet_01v8_lvt", "replica pmos XM22", 0.5, 12.0, 0.53e-6, 1, 0.72),
    ("nfet_01v8", "replica nmos XM25", 0.5, 21.3, 0.52e-6, 2, 0.72),
    ("nfet_01v8_lvt", "class-ab nmos XM8, XM10", 0.5, 22.4, 0.4e-6, 1, 1.2),
    ("pfet_01v8_lvt", "class-ab pmos XM9, XM11", 0.5, 14.6, 0.6e-6, 1, 2.1),
    ("pfet_01v8_lvt", "cmfb1 pairs XM29, 30, 32, 33", 2.0, 8.6, 0.25e-6, 1, 0.5),
    ("pfet_01v8_lvt", "cmfb2 pairs XM37, 38, 40, 41", 1.0, 16.0, 0.25e-6, 1, 2.7),
]

# the same devices' gm/ID in the schematic's operating point at tt 27 C
# The table is swept at |VDS| = 0.6 V with the source on the body, so it reads a few tenths
# apart from the circuit, where the pair's source sits 0.4 V above vss.
OPERATING_GM_ID = [22.6, 10.6, 20.2, 11.4, 20.7, 22.6, 14.8, 9.1, 16.4]

C1_F = 27e-12
CD_F = 32.4e-12
MILLER_F = 0.5e-12
SIDE_STEP_A = 8e-6
HOLD_LIMIT_V = 20e-3


def main():
    print("strix_ota1: sizing from the gm/ID tables at tt 27 C", flush=True)
    header = (f"{'role':29} {'device':14} {'L':>5} {'gm/ID':>6} {'op':>5} {'ID uA':>6} {'W um':>7} {'m':>3} "
              f"{'finger':>7} {'cell':>6} {'VGS':>6} {'gm uS':>7} {'gm/gds':>7} {'fT MHz':>8}")
    print(header)
    for (device, role, length, gm_id, current, fingers, cell_w), op_gm_id in zip(POINTS, OPERATING_GM_ID):
        point = size(device, length, gm_id, current)
        print(f"{role:29} {device:14} {length:5.2f} {gm_id:6.1f} {op_gm_id:5.1f} {current * 1e6:6.2f} "
              f"{point['w_um']:7.2f} {fingers:3d} {point['w_um'] / fingers:7.2f} {cell_w:6.2f} "
              f"{point['vgs']:6.3f} {point['gm_s'] * 1e6:7.1f} {point['gm_gds']:7.1f} {point['ft_hz'] / 1e6:8.1f}")

    # first-stage transconductance per side and the hold estimate
    pair = size("nfet_01v8_lvt", 2.0, 22.3, 3.0e-6)
    gm1 = pair["gm_s"] / 2
    slope = SIDE_STEP_A / C1_F
    print(f"gm1 per side {gm1 * 1e6:.1f} uS; ramp error with Cc = {MILLER_F * 1e12:.1f} pF: "
          f"{slope * MILLER_F / gm1 * 1e3:.1f} mV")

    # Before the output stage answers a step, each virtual ground charges C1 and both halves of CD.
    rate = 2 * SIDE_STEP_A / (C1_F + 2 * CD_F)
    print(f"input difference before the output stage answers: {rate * 1e-6 * 1e3:.0f} mV/us with "
          f"CD = {CD_F * 1e12:.1f} pF, {HOLD_LIMIT_V / rate * 1e9:.0f} ns to the specification's "
          f"{HOLD_LIMIT_V * 1e3:.0f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
