# ----------------------------------------------------------------------------
# test_dcrun.py  repeat of a whole-converter run that stopped
# ----------------------------------------------------------------------------

import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import dcrun  # noqa: E402

# Stands in for ngspice: stops on its first run, writes codes.txt when the
# deck reads the capped include, and stops every time when told to.
FAKE = """#!/bin/sh
deck="$2"
if [ -n "$FAKE_ALWAYS" ] || ! grep -q dcread_capped.inc "$deck"; then
  echo "doAnalyses: TRAN:  Timestep too small; time = 6.9e-06"
  echo "missing 8" > codes.txt
  exit 0
fi
echo "# input_v code" > codes.txt
echo "0.1 577" >> codes.txt
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(FAKE)
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    deck = folder / "dc.sp"
    deck.write_text(f"title\n.include {dcrun.ROOT / dcrun.READ}\n.end\n")
    return folder, deck


def test_a_stopped_run_is_repeated_with_a_step_limit(fake_ngspice, capsys):
    folder, deck = fake_ngspice
    codes = dcrun.run_deck(folder, deck, "dc")
    assert codes.read_text().splitlines()[-1] == "0.1 577"
    assert "tran 1n $&tstop_c 0 0.5n" in (folder / "dcread_capped.inc").read_text()
    assert (folder / "dc_stopped.log").exists()
    assert "repeated with a 0.5 ns step limit" in capsys.readouterr().out


def test_a_second_stop_leaves_the_missing_result(fake_ngspice, monkeypatch):
    folder, deck = fake_ngspice
    monkeypatch.setenv("FAKE_ALWAYS", "1")
    codes = dcrun.run_deck(folder, deck, "dc")
    assert "missing" in codes.read_text()
