"""Strix bias generator sizing"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from strixlib import gmid

UNIT_A = 0.5e-6
CORE_RATIO = 4
CASCODE_ROOM_V = 0.25
SHEET_OHM = 325.0
RESISTOR_W_UM = 0.35
# the kit narrows res_high_po below 0.69 um of drawn width
RESISTOR_WEFF_UM = RESISTOR_W_UM - 0.0672 * (0.69 - RESISTOR_W_UM)

# DAC1 unit
DAC_UNIT_A = 0.5e-6
DAC_RESISTOR_L_UM = 440
DAC_SINK = ("nfet_01v8", 12.0, 4, 22.4)        # W, L, gm/ID at the cell's density
DAC_CASCODE = ("nfet_01v8_lvt", 4.0, 1, 23.4)
HEADROOM_V = 0.05


def vgs_at(device, l_um, id_per_um):
    """Gate voltage of a device at length l_um carrying id_per_um, from the tables."""
    rows = sorted((row for row in gmid.load(device) if abs(row["l_um"] - l_um) < 1e-9),
                  key=lambda row: row["vgs"])
    for lower, upper in zip(rows, rows[1:]):
        if lower["id_per_um"] <= id_per_um <= upper["id_per_um"]:
            share = (id_per_um - lower["id_per_um"]) / (upper["id_per_um"] - lower["id_per_um"])
            return lower["vgs"] + share * (upper["vgs"] - lower["vgs"])
    raise ValueError(f"{device} L={l_um}: {id_per_um:.3g} A/um is outside the table")


def gm_id_at(device, l_um, id_per_um):
    rows = sorted((row for row in gmid.load(device) if abs(row["l_um"] - l_um) < 1e-9),
                  key=lambda row: row["vgs"])
    for lower, upper in zip(rows, rows[1:]):
        if lower["id_per_um"] <= id_per_um <= upper["id_per_um"]:
            share = (id_per_um - lower["id_per_um"]) / (upper["id_per_um"] - lower["id_per_um"])
            return lower["gm_id"] + share * (upper["gm_id"] - lower["gm_id"]), lower["vdsat"]
    raise ValueError(f"{device} L={l_um}: {id_per_um:.3g} A/um is outside the table")


def main():
    print("strix_bias: sizing from the gm/ID tables at tt 27 C", flush=True)
    rows = []

    # unit devices
    vgs_n = vgs_at("nfet_01v8", 2, UNIT_A / 1.0)
    gm_id_n, vdsat_n = gm_id_at("nfet_01v8", 2, UNIT_A / 1.0)
    vgs_p = vgs_at("pfet_01v8", 2, UNIT_A / 2.0)
    gm_id_p, vdsat_p = gm_id_at("pfet_01v8", 2, UNIT_A / 2.0)
    rows.append(("MN1 unit sink", "nfet_01v8", 1.0, 2, UNIT_A, vgs_n, gm_id_n))
    rows.append(("MP1 unit source", "pfet_01v8", 2.0, 2, UNIT_A, vgs_p, gm_id_p))

    # core resistor: MN2 is K units at the same current, so it sits lower by the resistor drop
    vgs_k = vgs_at("nfet_01v8", 2, UNIT_A / CORE_RATIO)
    core_ohm = (vgs_n - vgs_k) / UNIT_A
    rows.append(("MN2 core, K=4", "nfet_01v8", 1.0 * CORE_RATIO, 2, UNIT_A, vgs_k,
                 gm_id_at("nfet_01v8", 2, UNIT_A / CORE_RATIO)[0]))

    # cascode replicas
    vgs_cascode_n = vgs_at("nfet_01v8", 1, UNIT_A / 1.0)
    vgs_cascode_p = vgs_at("pfet_01v8", 1, UNIT_A / 2.0)
    rows.append(("MNC ncas replica", "nfet_01v8", 1.0, 1, UNIT_A, vgs_cascode_n,
                 gm_id_at("nfet_01v8", 1, UNIT_A)[0]))
    rows.append(("MPC pcas replica", "pfet_01v8", 2.0, 1, UNIT_A, vgs_cascode_p,
                 gm_id_at("pfet_01v8", 1, UNIT_A / 2.0)[0]))
    cascode_ohm = CASCODE_ROOM_V / UNIT_A

    print(f"{'device':<18} {'model':<11} {'W um':>6} {'L um':>5} {'I uA':>6} {'VGS V':>6} {'gm/ID':>6}")
    for name, model, width, length, current, vgs, gm_id in rows:
        print(f"{name:<18} {model:<11} {width:>6.2f} {length:>5.1f} {current * 1e6:>6.2f} {vgs:>6.3f} {gm_id:>6.1f}")

    print()
    for name, ohm in (("core resistor", core_ohm), ("cascode resistors", cascode_ohm)):
        length = ohm * RESISTOR_WEFF_UM / SHEET_OHM
        print(f"{name:<18} {ohm / 1e3:8.1f} kOhm, res_high_po w={RESISTOR_W_UM} l={length:.0f} um")
    print(f"{'unit Vdsat':<18} nfet {vdsat_n * 1e3:.0f} mV, pfet {vdsat_p * 1e3:.0f} mV against {CASCODE_ROOM_V * 1e3:.0f} mV of room")
    print(f"{'ncas, pcas':<18} ncas {CASCODE_ROOM_V + vgs_cascode_n:.3f} V, pcas VDD - {CASCODE_ROOM_V + vgs_cascode_p:.3f} V (no body effect)")

    # DAC1 unit and the reference mirror, two copies of it at iref
    # The resistor sets the current, so the sink's flicker noise current is divided by 1 + gm R.
    print()
    print(f"{'device':<19} {'model':<13} {'W um':>6} {'L um':>5} {'I uA':>6} {'VGS V':>6} {'gm/ID':>6} {'cell W':>6}")
    dac_rows = []
    for name, (model, cell_w, length, gm_id), count in (
            ("XMS DAC1 sink", DAC_SINK, 1), ("XMC DAC1 cascode", DAC_CASCODE, 1),
            ("XMR mirror diode", DAC_SINK, 2), ("XMRC mirror cascode", DAC_CASCODE, 2)):
        point = gmid.size(model, length, gm_id, count * DAC_UNIT_A)
        dac_rows.append(point)
        print(f"{name:<19} {model:<13} {point['w_um']:>6.2f} {length:>5.1f} {count * DAC_UNIT_A * 1e6:>6.2f} "
              f"{point['vgs']:>6.3f} {gm_id:>6.1f} {count * cell_w:>6.2f}")
    sink, cascode = dac_rows[0], dac_rows[1]
    dac_ohm = SHEET_OHM * DAC_RESISTOR_L_UM / RESISTOR_WEFF_UM
    dac_drop = DAC_UNIT_A * dac_ohm
    gain = sink["gm_s"] * dac_ohm
    print(f"{'DAC1 resistor':<18} {dac_ohm / 1e3:8.1f} kOhm, {dac_drop:.3f} V at {DAC_UNIT_A * 1e6:.1f} uA, "
          f"gm R = {gain:.1f}, flicker noise current divided by {1 + gain:.1f}")
    print(f"{'mirror resistors':<18} two units in parallel, the same {dac_drop:.3f} V at twice the current, "
          f"and iref sits at {dac_drop + sink['vgs']:.3f} V (no body effect)")
    tail = CASCODE_ROOM_V + vgs_cascode_n - cascode["vgs"]
    print(f"{'DAC1 tail':<18} ncas - VGS(XMC) = {tail:.3f} V, {(tail - dac_drop - sink['vdsat']) * 1e3:.0f} mV "
          f"above the resistor and the sink's Vdsat against {HEADROOM_V * 1e3:.0f} mV")

    print("The table ignores MN2's body effect and the heads of the resistor; the netlist's core "
          "length is trimmed in bias_op to 0.5 uA in a cascoded unit.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
