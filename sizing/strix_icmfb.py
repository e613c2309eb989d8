"""Input common-mode loop sizing"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from strixlib import gmid

SINK_A = 6e-6
SINK_AREA_UM2 = 300
SINK_GM_ID = 7
TABLE_L_UM = 8            # longest table; W/L at a given gm/ID is taken as independent of L above it
TAIL_A = 0.5e-6
INPUT_SHARE = 0.2         # of the tail at balance: two input units against eight reference units
SENSE_GM_ID = 24
MIRROR_RATIO = 7.5


def row(name, point, w_um=None, l_um=None, count=1):
    w_um = point["w_um"] if w_um is None else w_um
    l_um = point["l_um"] if l_um is None else l_um
    print(f"{name:<14}{point['device']:<16}{w_um:>8.2f}{l_um:>6.1f}{count:>4}"
          f"{point['gm_id']:>8.1f}{point['vgs']:>8.3f}{point['vdsat']:>8.3f}")


def main():
    print("icmfb: sizing from the gm/ID tables (tt 27 C)")
    print(f"{'device':<14}{'model':<16}{'W um':>8}{'L um':>6}{'m':>4}{'gm/ID':>8}{'VGS':>8}{'Vdsat':>8}")

    # sinks: low gm/ID and about 300 um2 for noise, scaled from the longest table
    table = gmid.size("nfet_01v8", TABLE_L_UM, SINK_GM_ID, SINK_A)
    aspect = table["w_um"] / TABLE_L_UM
    length = (SINK_AREA_UM2 / aspect) ** 0.5
    width = aspect * length
    row("sink", table, width, length, 2)
    row("sink diode", table, width / MIRROR_RATIO, length)

    # cascodes near weak inversion, so they need little headroom
    row("cascode", gmid.size("nfet_01v8", 1, 20, SINK_A), count=2)

    # sense pair in weak inversion for DC gain, a fifth of the tail at balance
    sense = gmid.size("nfet_01v8_lvt", 4, SENSE_GM_ID, TAIL_A * INPUT_SHARE / 2)
    row("sense", sense, count=10)
    return 0


if __name__ == "__main__":
    sys.exit(main())
