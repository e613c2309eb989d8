"""Model test case from a corner's runs"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.bench import BenchError, folder_figures, folder_parameters, read_figures  # noqa: E402
from model.strix_model import CURVES, Curve, parameters_to_record  # noqa: E402

POINTS = 241


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a corner's model parameters and its transistor step figures "
                                                 "into a test case.")
    parser.add_argument("model_run", type=Path, help="run folder of the model bench at the corner")
    parser.add_argument("step_run", type=Path, help="run folder of the step bench at the same corner")
    parser.add_argument("corner", help="the corner's name, as the runs give it")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)

    # parameters from the block runs
    print(f"model_case: parameters from {args.model_run}", flush=True)
    try:
        params = folder_parameters(args.model_run)
        loop = folder_figures(args.model_run)["loop_coeff"]
    except BenchError as error:
        print(f"model_case: {error}", file=sys.stderr)
        return 1

    # curves thinned to a small file, both ends kept
    for name in CURVES:
        curve = getattr(params, name)
        keep = np.unique(np.linspace(0, len(curve.x) - 1, min(POINTS, len(curve.x))).round().astype(int))
        setattr(params, name, Curve(curve.x[keep], curve.y[keep]))

    # the transistors' step figures
    post = args.step_run / "post.log"
    if not post.exists():
        print(f"model_case: {post} is missing", file=sys.stderr)
        return 1
    figures = read_figures(post.read_text())
    missing = [name for name in ("recovery_cycles", "stuck_cycles") if name not in figures]
    if missing:
        print(f"model_case: {post} holds no {', '.join(missing)}", file=sys.stderr)
        return 1

    # one header line, then the case as JSON
    case = {
        "corner": args.corner,
        "transistor_recovery_cycles": int(figures["recovery_cycles"]),
        "transistor_stuck_cycles": int(figures["stuck_cycles"]),
        "unit1_mv": loop["u1_mv"],
        "unit2_mv": loop["k2_term_mv"],
        "parameters": parameters_to_record(params),
    }
    header = f"# written by scripts/model_case.py from the model and step runs at {args.corner}"
    args.out.write_text(header + "\n" + json.dumps(case) + "\n")
    print(f"model_case: wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
