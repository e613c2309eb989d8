"""Input common-mode loop sizing"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from strixlib import gmid

# name, device, L in um, gm/ID, drain current in A, fingers, cell finger W in um
# Currents are the schematic's operating point at tt 27 C with 8 uA a side from the sense
# mirror and DAC1 split four and four, so each sink takes the other 6 uA.
POINTS = [
    ("sense XSP, XSN", "nfet_01v8_lvt", 4, 24.0, 0.056e-6, 1, 2),
    ("reference XSR", "nfet_01v8_lvt", 4, 24.3, 0.40e-6, 8, 2),
    ("mirror XPD", "pfet_01v8_lvt", 1, 16.4, 0.113e-6, 3, 0.5),
    ("mirror XPM", "pfet_01v8_lvt", 1, 16.2, 1.5e-6, 36, 0.5),
    ("diode XND", "nfet_01v8", 8, 16.4, 1.5e-6, 1, 10),
    ("sink XKP, XKN", "nfet_01v8", 8, 16.4, 6.0e-6, 4, 10),
]

SHEET_OHM = 325.0
SINK_RESISTOR_L_UM = 200   # res_high_po at W=1, wide enough to need no narrowing term
SINK_RESISTOR_W_UM = 1.0
DIODE_SHARE = 4            # XND is one finger of the four in a sink, over four times the resistor
MIRROR_IN = 3
MIRROR_OUT = 36
SINK_A = 6.0e-6
LOW_SUPPLY_V = 1.62
HEADROOM_V = 0.05


def row(name, point, fingers, cell_w):
    print(f"{name:<16}{point['device']:<16}{point['w_um']:>8.2f}{point['l_um']:>6.1f}{fingers:>4}"
          f"{point['w_um'] / fingers:>8.2f}{cell_w:>7.2f}{point['gm_id']:>8.1f}{point['vgs']:>8.3f}{point['vdsat']:>8.3f}")


def main():
    print("icmfb: sizing from the gm/ID tables (tt 27 C)")
    print(f"{'device':<16}{'model':<16}{'W um':>8}{'L um':>6}{'m':>4}{'finger':>8}{'cell':>7}"
          f"{'gm/ID':>8}{'VGS':>8}{'Vdsat':>8}")
    points = {}
    for name, device, length, gm_id, current, fingers, cell_w in POINTS:
        points[name] = gmid.size(device, length, gm_id, current)
        row(name, points[name], fingers, cell_w)

    # degenerated sinks
    # The resistor sets the current, so the sink's flicker noise current is divided by 1 + gm R.
    sink = points["sink XKP, XKN"]
    resistor = SHEET_OHM * SINK_RESISTOR_L_UM / SINK_RESISTOR_W_UM
    drop = SINK_A * resistor
    loop_gain = sink["gm_s"] * resistor
    print(f"sink resistor {resistor / 1e3:.0f} kOhm: {drop:.3f} V at {SINK_A * 1e6:.1f} uA, "
          f"gm R = {loop_gain:.1f}, flicker noise current divided by {1 + loop_gain:.1f}")
    diode = DIODE_SHARE * resistor
    print(f"diode resistor {diode / 1e3:.0f} kOhm: {SINK_A / DIODE_SHARE * diode:.3f} V at "
          f"{SINK_A / DIODE_SHARE * 1e6:.2f} uA, the sinks' drop")

    # The drains sit at the virtual grounds, near VDD/2, with no cascode.
    room = LOW_SUPPLY_V / 2 - drop - sink["vdsat"]
    print(f"sink vds - vdsat at {LOW_SUPPLY_V} V: {room * 1e3:.0f} mV against {HEADROOM_V * 1e3:.0f} mV")

    # mirror gain from the sense current to the sinks
    ratio = MIRROR_OUT / MIRROR_IN * DIODE_SHARE
    print(f"sense to sinks: {MIRROR_IN}:{MIRROR_OUT} then 1:{DIODE_SHARE}, {ratio:.0f} times the sense side's current")
    return 0


if __name__ == "__main__":
    sys.exit(main())
