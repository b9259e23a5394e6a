# ----------------------------------------------------------------------------
# test_sfdr_post.py  switch SFDR and stress figures
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import sfdr_post  # noqa: E402

CASES = ROOT / "tests/cases"
POST = ROOT / "bench/sfdr_post.py"

CELL = """
.subckt sample_switch VIN VOUT SAMPLE VDD VSS
XMA OUT IN  VSS VSS sg13_lv_nmos w=1u l=0.13u
XMB OUT IN  VDD VDD sg13_lv_pmos w=1u l=0.13u   $ inverter
XC  OUT VSS cap_cmim w=2u l=2u
.ends sample_switch
"""


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def test_known_hd3():
    names, rows = sfdr_post.read_table(CASES / "sfdr_held_hd3.txt")
    held = sfdr_post.column(names, rows, "early")
    assert held.size == 64
    # carrier 0.95 V, HD3 0.95 mV: 60 dB, a factor of 2 either way misses by 6 dB
    assert sfdr_post.sfdr_db(held) == pytest.approx(60.0, abs=0.1)


def test_hd3_scales():
    phase = 2 * np.pi * 31 * np.arange(64) / 64
    tone = np.sin(phase) + 2e-4 * np.sin(3 * phase)
    assert sfdr_post.sfdr_db(tone) == pytest.approx(73.98, abs=0.05)


def test_garbled_table():
    with pytest.raises(sfdr_post.PostError):
        sfdr_post.read_table(CASES / "sfdr_held_garbled.txt")


def test_missing_table(tmp_path):
    with pytest.raises(sfdr_post.PostError):
        sfdr_post.read_table(tmp_path / "none.txt")


# ----------------------------------------------------------------------------
# Stress
# ----------------------------------------------------------------------------

def test_worst_either_order():
    pair = [(0.12, "xa.xm1"), (-0.05, "xa.xm2")]
    assert sfdr_post.worst(pair) == (-0.05, "xa.xm2")
    assert sfdr_post.worst(pair[::-1]) == (-0.05, "xa.xm2")


def stress_rows(out, vin, vdd=1.2):
    names = ["time", "v(vdds)", "v(src)", "v(xa.out)"]
    rows = np.array([[0.0, vdd, vin, out], [1e-9, vdd, vin, out]])
    return names, rows


def margins_for(out, vin):
    ports, devices = sfdr_post.parse_devices(CELL)
    names, rows = stress_rows(out, vin)
    nets = ["src", "top", "smp", "vdds", "0"]
    return {d: m for m, d in sfdr_post.device_margins(names, rows, ports, devices, "xa", nets)}


def test_unwritten_node_fails():
    # node "in" is not written, so a cell reading it must fail
    with pytest.raises(sfdr_post.PostError):
        margins_for(1.0, 0.0)


def test_margin_values():
    cell = CELL.replace(" IN ", " VIN ")
    ports, devices = sfdr_post.parse_devices(cell)
    assert [d[0] for d in devices] == ["xma", "xmb"]
    names, rows = stress_rows(out=1.5, vin=0.2)
    got = dict((d, m) for m, d in sfdr_post.device_margins(
        names, rows, ports, devices, "xa", ["src", "top", "smp", "vdds", "0"]))
    # NMOS: |Vds| 1.5 leaves -0.3; PMOS: |Vgd| 1.3 leaves -0.1
    assert got["xa.xma"] == pytest.approx(-0.3)
    assert got["xa.xmb"] == pytest.approx(-0.1)


def test_forward_junction_is_negative():
    cell = CELL.replace(" IN ", " VIN ")
    ports, devices = sfdr_post.parse_devices(cell)
    names, rows = stress_rows(out=-0.5, vin=0.0)
    got = dict((d, m) for m, d in sfdr_post.device_margins(
        names, rows, ports, devices, "xa", ["src", "top", "smp", "vdds", "0"]))
    # NMOS drain 0.5 V below its bulk: 0.2 V past the 0.3 V allowance
    assert got["xa.xma"] == pytest.approx(-0.2)


# ----------------------------------------------------------------------------
# Whole script
# ----------------------------------------------------------------------------

def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], env=env, capture_output=True, text=True)


def test_missing_files_fail(tmp_path):
    assert run_post(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    shutil.copy(CASES / "sfdr_held_garbled.txt", tmp_path / "sfdr_held.txt")
    assert run_post(tmp_path).returncode != 0
