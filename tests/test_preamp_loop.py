# ----------------------------------------------------------------------------
# test_preamp_loop.py  preamp hysteresis and loop gain measurement
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/preamp_loop_ideal.sp"

def run(tmp_path, **params):
    deck = CASE.read_text().replace("../../bench/preamp_loop.inc", str(ROOT / "bench/preamp_loop.inc"))
    for name, value in params.items():
        deck, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", deck, count=1)
        assert count == 1, name
    path = tmp_path / "loop.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    figures = {}
    for name in ("preamp_loop_gain", "preamp_hysteresis_mv"):
        match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", output, re.MULTILINE)
        if match:
            figures[name] = float(match.group(1))
    return figures, output, result.returncode


def test_loop_gain_known(tmp_path):
    figures, _, _ = run(tmp_path)
    assert figures["preamp_loop_gain"] == pytest.approx(0.49, abs=0.01)
    assert figures["preamp_hysteresis_mv"] < 0.001


def test_loop_gain_follows_the_square_of_the_ratio(tmp_path):
    figures, _, _ = run(tmp_path, gc="5u")
    assert figures["preamp_loop_gain"] == pytest.approx(0.25, abs=0.01)


def test_offset_moves_no_figure(tmp_path):
    # Thresholds off centre in either direction still give the same loop gain
    for offset in ("4m", "-4m"):
        figures, _, _ = run(tmp_path, offset=offset)
        assert figures["preamp_loop_gain"] == pytest.approx(0.49, abs=0.01)
        assert figures["preamp_hysteresis_mv"] < 0.001


def test_latched_load_shows_hysteresis(tmp_path):
    # Loop gain 1.69: the outputs latch, and the loop gain read on the latched branch is small,
    # so only the hysteresis catches it
    figures, _, _ = run(tmp_path, gc="13u")
    assert figures["preamp_hysteresis_mv"] > 0.5


def test_threshold_outside_the_sweep_fails(tmp_path):
    figures, output, status = run(tmp_path, offset="30m")
    assert status != 0
    assert "no threshold within the sweep" in output
    assert not figures
