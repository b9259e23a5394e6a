# ----------------------------------------------------------------------------
# test_bench_times.py  testbench run times from run folders
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import bench_times  # noqa: E402


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    deck = folder / "run.sp"
    log = folder / "run.log"
    deck.write_text("deck\n")
    log.write_text("log\n")
    os.utime(deck, (start, start))
    os.utime(log, (end, end))


def test_seconds_from_deck_to_last_file(tmp_path):
    make_run(tmp_path / "run", 1000.0, 1042.5)
    assert bench_times.run_seconds(tmp_path / "run") == 42.5


def test_folder_without_inputs_is_skipped(tmp_path):
    folder = tmp_path / "other"
    folder.mkdir()
    (folder / "notes.txt").write_text("x\n")
    assert bench_times.run_seconds(folder) is None


def test_listing_and_totals(tmp_path):
    make_run(tmp_path / "cfg/spec/convert/typ", 0.0, 60.0)
    make_run(tmp_path / "cfg/spec/convert/slow_cold", 0.0, 110.0)
    run = subprocess.run([sys.executable, str(ROOT / "tools/bench_times.py"), str(tmp_path)],
                         capture_output=True, text=True, check=True)
    assert "170.0" in run.stdout
    assert "slow_cold" in run.stdout


def test_no_runs_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "tools/bench_times.py"), str(tmp_path)])
    assert run.returncode != 0
