#!/usr/bin/env python3
# Strix crossing runs

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "crossings"
CONFIG = FOLDER / "strix_crossings.toml"

# corners that the supply and temperature ranges allow beyond the locked three
CROSSINGS = [
    ("ss_cold_high_supply", "ss", 1.98, 0, "high", "slow and cold at 1.98 V"),
    ("ff_hot_low_supply", "ff", 1.62, 100, "low", "fast and hot at 1.62 V"),
    ("ss_hot_high_supply", "ss", 1.98, 100, "high", "slow and hot at 1.98 V"),
    ("ss_low_passives", "ss", 1.62, 0, "low", "slow transistors, low R and C"),
    ("ff_high_passives", "ff", 1.98, 100, "high", "fast transistors, high R and C"),
]

# each block's shortest bench, and the figures it reports
BENCHES = {
    "bias_op": ("bias", ["i_nbias_ua", "i_ref_ua", "vmid_v", "margin_n_mv", "margin_p_mv"]),
    "ota1_ac": ("first OTA", ["gain_db"]),
    "ota1_hold": ("first integrator", ["peak_mv", "dac_edge_mv", "offset_mv", "gm1_us"]),
    "int1_loop": ("first integrator", ["pm_deg"]),
    "cmfb1_loop": ("first OTA", ["pm_first_deg", "pm_output_deg"]),
    "icmfb_loop": ("input common-mode loop", ["cm_error_mv", "pm_deg"]),
    "clamp_leak": ("clamp", ["i_na"]),
    "clamp_loop": ("clamp", ["v1n_clamped", "v1p_clamped", "pm_deg"]),
    "knee_loop": ("clamp knee reference", ["pm_deg"]),
    "ota2_dc": ("second OTA", ["gm_us", "gm_ratio"]),
    "cmfb2_loop": ("second OTA", ["cm_error_mv", "cm_swing_mv", "pm_deg"]),
    "limiter_leak": ("second integrator's limiter", ["i_na", "v2_peak_mv"]),
    "comp_dc": ("comparator", ["offset_mv", "hysteresis_mv"]),
    "noise": ("DAC1 and front end", ["i_dac_na", "i_floor_na", "snr_noise_db"]),
    "headroom": ("converting core", ["least_margin_mv"]),
    "density": ("whole modulator", ["error", "idd_ua"]),
}

FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+|nan|inf)")


def row_limits():
    """Binding and project rows by figure: (min, max, row name), stretch rows left out."""
    limits = {}
    for path in ("signoff/strix.limits.toml", "signoff/strix.toml"):
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            if not row.get("stretch"):
                limits.setdefault(row["figure"], []).append((row.get("min"), row.get("max"), row["name"]))
    return limits


def write_config():
    lines = ['# Written by scripts/crossings.py; the crossing corners beside the locked ones',
             'include = "signoff/strix.toml"', 'name = "strix_crossings"', ""]
    for name, process, vdd, temp, passives, _ in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f'res = "{passives}"', f'cap = "{passives}"', ""]
    FOLDER.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(lines))


def run(bench, corner, reuse=False):
    out = FOLDER / "runs" / f"{bench}.{corner}"
    record = FOLDER / "runs" / f"{bench}.{corner}.txt"
    if reuse and record.exists():
        text = record.read_text()
    else:
        command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner,
                   "--samples", "0", "--out", str(out.relative_to(ROOT))]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
        text = done.stdout + done.stderr
        record.parent.mkdir(parents=True, exist_ok=True)
        record.write_text(text)
    figures, rows, failure = {}, [], None
    for line in text.splitlines():
        if line.startswith(f"{bench} {corner}:"):
            body = line.split(":", 1)[1]
            if "ngspice" in body or "failed" in body:
                failure = body.strip()
            figures.update((key, value) for key, value in FIGURE.findall(body))
        elif line.startswith("row "):
            rows.append(line[4:].rsplit(" at ", 1)[0])
    # a missed row exits non-zero too, so only a run without figures counts as failed
    if failure is None and not figures:
        failure = "the bench printed no figure: " + (text.strip().splitlines()[-1] if text.strip() else "no output")
    print(f"crossings: {bench} at {corner}: {'failed' if failure else 'done'}", flush=True)
    return bench, corner, figures, rows, failure


def beyond(bench, name, value, limits):
    """Rows whose limit the figure misses, whether or not the row is held at this corner."""
    names = []
    for low, high, row in limits.get(f"{bench}.{name}", []):
        if (low is not None and value < low) or (high is not None and value > high):
            names.append(row)
    return names


def cell(result, wanted, limits):
    bench, _, figures, rows, failure = result
    if failure:
        return f"failed: {failure[:120]}"
    shown = []
    for name in wanted:
        if name in figures:
            value = float(figures[name])
            over = beyond(bench, name, value, limits)
            shown.append(f"{name} {value:.4g}" + (f" (outside {', '.join(over)})" if over else ""))
    missing = [name for name in wanted if name not in figures]
    text = ", ".join(shown)
    if missing:
        text += f" (not printed: {', '.join(missing)})"
    verdicts = [row for row in rows if "missed" in row or "not measured" in row]
    if verdicts:
        text += ". " + "; ".join(verdicts)
    return text


def write_report(results, path):
    limits = row_limits()
    lines = [
        "Crossing runs", "=============", "",
        ".. Written by scripts/crossings.py (make crossings); do not edit by hand.", "",
        "Each block's shortest bench was run once at the corners that the supply and",
        "temperature ranges allow beyond the locked tt, ss and ff, with no mismatch samples,",
        "on the extracted first-integrator core and the other blocks' schematics. A figure",
        "marked outside a row misses that row's limit, whether or not the row is held at this",
        "corner, and a row named after the figures missed there. signoff words every verdict",
        "of this configuration as on the schematic.",
        "",
    ]
    for name, process, vdd, temp, passives, words in CROSSINGS:
        lines += [words, "-" * len(words), "",
                  f"Process {process}, {vdd} V, {temp} C, {passives} R and C.", "",
                  ".. list-table::", "   :header-rows: 1", "   :widths: 14 18 68", "",
                  "   * - bench", "     - block", "     - figures"]
        for bench, (block, wanted) in BENCHES.items():
            if (bench, name) not in results:
                continue
            result = results[(bench, name)]
            lines += [f"   * - {bench}", f"     - {block}", f"     - {cell(result, wanted, limits)}"]
        lines.append("")
    failed = sum(1 for result in results.values() if result[4])
    missed = sum(1 for result in results.values() if not result[4] and (
        any("missed" in row for row in result[3])
        or any(beyond(result[0], name, float(value), limits) for name, value in result[2].items())))
    lines += ["Summary", "-------", "",
              f"{len(results)} runs: {failed} failed to give figures, {missed} fell outside a row's limit.", ""]
    path.write_text("\n".join(lines))
    return failed, missed


def main():
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossings.")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--benches", nargs="*", default=list(BENCHES), help="a subset, while working")
    parser.add_argument("--reuse", action="store_true", help="read the outputs that earlier runs saved")
    parser.add_argument("--out", default=str(ROOT / "doc" / "crossings.rst"))
    args = parser.parse_args()

    write_config()
    jobs = [(bench, corner[0]) for corner in CROSSINGS for bench in args.benches]
    print(f"crossings: {len(jobs)} runs on {args.jobs} workers", flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = {(bench, corner): (bench, corner, *rest)
                   for bench, corner, *rest in pool.map(lambda job: run(*job, reuse=args.reuse), jobs)}
    failed, missed = write_report(results, Path(args.out))
    print(f"crossings: wrote {args.out}; {failed} runs failed, {missed} missed a row")
    return 0


if __name__ == "__main__":
    sys.exit(main())
