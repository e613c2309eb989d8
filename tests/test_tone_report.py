"""Tests of the tone record and its report"""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import tone_report  # noqa: E402
from model.strix_model import Parameters, tone_inputs, tone_spread, tone_starts  # noqa: E402

FAKE = Path(__file__).resolve().parent / "cases" / "tone_fake"


def test_tone_record_matches_the_bench():
    inputs = tone_inputs()
    # 4,096 recorded cycles after 66 from the release, seven periods of a -3 dBFS tone
    assert len(inputs) == 66 + 4096
    assert np.max(np.abs(inputs)) == pytest.approx(10 ** (-3 / 20), rel=1e-3)
    assert inputs[0] == pytest.approx(10 ** (-3 / 20) * np.sin(2 * np.pi * 7 * 4.5 / 4096))
    phase, x1, x2 = tone_starts()
    assert len(phase) == 8 and phase[0] == 0 and x1[0] == 0 and x2[0] == 0
    assert len(set(np.round(x1, 6))) == 8


def test_ideal_loop_spread_and_a_doubled_k2():
    print("tone record of the ideal loop and of k2 = 2")
    low, middle, high = tone_spread(Parameters())
    assert 78 < low <= middle <= high < 95
    assert tone_spread(Parameters(k2=2.0))[2] < low - 8


TONE_SNDR = {"tt": 81.3, "ss": 77.3, "ff": 79.9}


def write_tone_runs(folder):
    """Tone run folders whose post logs hold only what the bench's post script prints."""
    for corner, sndr in TONE_SNDR.items():
        (folder / corner).mkdir(parents=True)
        (folder / corner / "post.log").write_text(
            f"sndr_db = {sndr}\ndensity = 0.5\nv1_peak_mv = 250.0\nv2_peak_mv = 300.0\n")
    return folder


def run_report(tmp_path, tone=None, model=FAKE / "model"):
    out = tmp_path / "tone.rst"
    if tone is None:
        tone = write_tone_runs(tmp_path / "tone")
    return tone_report.main([str(tone), str(model), "--out", str(out)]), out


def test_report_of_the_fake_runs(tmp_path):
    status, out = run_report(tmp_path)
    assert status == 0
    text = out.read_text()
    assert text.splitlines()[0] == tone_report.HEADER
    for corner, transistor, k3 in (("tt", "81.30", 1.5), ("ss", "77.30", 1.7), ("ff", "79.90", 1.35)):
        low, middle, high = tone_spread(Parameters(k3=k3))
        row = f"   * - {corner}\n     - {transistor}\n     - {low:.2f}\n     - {middle:.2f}\n     - {high:.2f}\n"
        assert row in text


@pytest.mark.parametrize("post", [None, "density = 0.5\n", "sndr_db = many\n"])
def test_missing_or_garbled_tone_figure_fails(tmp_path, post):
    tone = write_tone_runs(tmp_path / "tone")
    if post is None:
        (tone / "ss" / "post.log").unlink()
    else:
        (tone / "ss" / "post.log").write_text(post)
    assert run_report(tmp_path, tone=tone)[0] == 1


def test_model_run_without_parameters_or_blocks_fails(tmp_path):
    model = tmp_path / "model"
    shutil.copytree(FAKE / "model", model)
    (model / "ff" / "parameters.json").unlink()
    assert run_report(tmp_path, model=model)[0] == 1
