"""Strix first OTA sizing"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from strixlib.gmid import size  # noqa: E402

# device, role, L in um, gm/ID, drain current in A
POINTS = [
    ("nfet_01v8_lvt", "input pair XM1, XM2", 1.0, 22, 3.0e-6),
    ("pfet_01v8_lvt", "output pmos XM18, XM20", 0.5, 12, 3.0e-6),
    ("nfet_01v8", "output nmos XM19, XM21", 0.5, 21.5, 3.0e-6),
    ("nfet_01v8_lvt", "class-ab nmos XM8, XM10", 0.5, 22, 0.5e-6),
    ("pfet_01v8_lvt", "class-ab pmos XM9, XM11", 0.5, 15, 0.5e-6),
    ("pfet_01v8_lvt", "cmfb pairs XM29 to XM41", 1.0, 16, 0.25e-6),
]


def main():
    print("strix_ota1: sizing from the gm/ID tables at tt 27 C", flush=True)
    header = f"{'role':26} {'device':14} {'L':>5} {'gm/ID':>6} {'ID uA':>6} {'W um':>7} {'VGS':>6} {'gm uS':>7} {'gm/gds':>7} {'fT MHz':>8}"
    print(header)
    for device, role, length, gm_id, current in POINTS:
        point = size(device, length, gm_id, current)
        print(f"{role:26} {device:14} {length:5.2f} {gm_id:6.1f} {current * 1e6:6.2f} "
              f"{point['w_um']:7.2f} {point['vgs']:6.3f} {point['gm_s'] * 1e6:7.1f} "
              f"{point['gm_gds']:7.1f} {point['ft_hz'] / 1e6:8.1f}")

    # first-stage transconductance per side and the hold estimate
    pair = size("nfet_01v8_lvt", 1.0, 22, 3.0e-6)
    gm1 = pair["gm_s"] / 2
    miller = 0.5e-12
    slope = 8e-6 / 27e-12
    print(f"gm1 per side {gm1 * 1e6:.1f} uS; ramp error with Cc = 0.5 pF: {slope * miller / gm1 * 1e3:.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
