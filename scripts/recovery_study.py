"""Recovery remedies in the model"""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.bench import BenchError, read_parameters  # noqa: E402
from model.strix_model import Curve, step_recovery  # noqa: E402
from strixlib.bitstream import steady_pattern  # noqa: E402

# the remedies, as model options
REMEDIES = {
    "as built": {},
    "limit 4 units": {"limit2": 4.0},
    "limit 6 units": {"limit2": 6.0},
    "limit 8 units": {"limit2": 8.0},
    "hold beyond 3.5": {"hold2": "hold", "hold_above": 3.5},
    "hold beyond 4": {"hold2": "hold", "hold_above": 4.0},
    "reset to 1 beyond 3.5": {"hold2": "reset", "hold_above": 3.5, "hold_level": 1.0},
    "reset to 1 beyond 4": {"hold2": "reset", "hold_above": 4.0, "hold_level": 1.0},
    "reset to 1 beyond 4.5": {"hold2": "reset", "hold_above": 4.5, "hold_level": 1.0},
    "reset to 0.1 beyond 4": {"hold2": "reset", "hold_above": 4.0, "hold_level": 0.1},
    "reset to 0.1 beyond 450 mV": {"hold2": "reset", "hold_above_mv": 450.0, "hold_level": 0.1},
    "reset to 0.1 beyond 500 mV": {"hold2": "reset", "hold_above_mv": 500.0, "hold_level": 0.1},
    "cut OTA2 beyond 4": {"hold2": "cut", "hold_above": 4.0},
    "hold beyond 4, opposite bit": {"hold2": "hold", "hold_above": 4.0, "hold_release": "opposite"},
}

# spread of the draws that stand in for mismatch samples
SAMPLES = 20
SEED = 7
OFFSET_MV = 2.0          # comparator input offset, sigma
DAC_SIGMA = 0.005        # DAC1's levels at bit 1 and bit 0, relative
K3_SIGMA = 0.03
CURVE_SIGMA = 0.05       # clamp and OTA2 curves stretched along their state
LIMITER_SIGMA = 0.10     # the limiter's knee, set by one device's threshold
DETECTOR_SIGMA = 0.05    # threshold of the first-state detector, relative


def stretched(curve, factor):
    return Curve(curve.x * factor, curve.y)


def draws(params, unit2_mv, count=SAMPLES, seed=SEED):
    """Parameters with seeded spreads of the figures that mismatch moves."""
    rng = np.random.default_rng(seed)
    result = []
    for _ in range(count):
        one, zero = 1 + DAC_SIGMA * rng.standard_normal(2)
        result.append(dict(
            offset=params.offset + OFFSET_MV / unit2_mv * rng.standard_normal(),
            dac_one=params.dac_one * one, dac_zero=params.dac_zero * zero,
            k3=params.k3 * (1 + K3_SIGMA * rng.standard_normal()),
            clamp=stretched(params.clamp, 1 + CURVE_SIGMA * rng.standard_normal()),
            limiter=stretched(params.limiter, 1 + LIMITER_SIGMA * rng.standard_normal()),
            ota2=stretched(params.ota2, 1 + CURVE_SIGMA * rng.standard_normal()),
            detector=1 + DETECTOR_SIGMA * rng.standard_normal(),
        ))
    return result


def recovery_spread(params, options, samples, steady):
    """Nominal recovery and the largest over the draws."""
    nominal = step_recovery(dataclasses.replace(params, **options), *steady)[0]
    worst = nominal
    for sample in samples:
        sample = dict(sample)
        detector = sample.pop("detector")
        changed = dict(options)
        if "hold_above" in changed:
            changed["hold_above"] = changed["hold_above"] * detector
        worst = max(worst, step_recovery(dataclasses.replace(params, **sample, **changed), *steady)[0])
    return nominal, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Recovery after the step bench's load step, in the model, for "
                                                 "each remedy at each corner.")
    parser.add_argument("corners", nargs="+", help="NAME=FILE pairs, FILE a parameters.json or a test case")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)

    # parameters of each corner
    corners = {}
    for entry in args.corners:
        name, _, path = entry.partition("=")
        if not path:
            print(f"recovery_study: {entry} is not NAME=FILE", file=sys.stderr)
            return 2
        try:
            params, record = read_parameters(path)
        except BenchError as error:
            print(f"recovery_study: {error}", file=sys.stderr)
            return 1
        unit1_mv, unit2_mv = record.get("unit1_mv"), record.get("unit2_mv")
        if unit1_mv is None or unit2_mv is None:
            print(f"recovery_study: {path} gives no unit1_mv or unit2_mv", file=sys.stderr)
            return 1
        corners[name] = (params, unit1_mv, draws(params, unit2_mv, args.samples))
    steady = steady_pattern(density=0.75)

    # one row a remedy: nominal and worst draw at each corner
    print("recovery cycles, nominal / worst of", args.samples, "draws")
    print(f"{'remedy':30s}" + "".join(f"{name:>14s}" for name in corners))
    for remedy, options in REMEDIES.items():
        cells = []
        for name, (params, unit1_mv, samples) in corners.items():
            # a detector threshold in volts counts as many units as this corner's unit gives
            options = dict(options)
            if "hold_above_mv" in options:
                options["hold_above"] = options.pop("hold_above_mv") / unit1_mv
            nominal, worst = recovery_spread(params, options, samples, steady)
            cells.append(f"{nominal:>8d} / {worst:<3d}")
        print(f"{remedy:30s}" + "".join(f"{cell:>14s}" for cell in cells), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
