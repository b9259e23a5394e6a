# ----------------------------------------------------------------------------
# test_bench_times.py  testbench run times from run folders
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
import time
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


def test_cpu_column_and_totals(tmp_path):
    make_run(tmp_path / "cfg/spec/convert/typ", 0.0, 60.0)
    make_run(tmp_path / "cfg/spec/convert/slow_cold", 0.0, 110.0)
    cpu = tmp_path / "cpu.txt"
    cpu.write_text(f"55.25 {tmp_path / 'cfg/spec/convert/typ'}\n101.5 {tmp_path / 'cfg/spec/convert/slow_cold'}\n")
    run = subprocess.run([sys.executable, str(ROOT / "tools/bench_times.py"), str(tmp_path), str(cpu)],
                         capture_output=True, text=True, check=True)
    assert "    55.2" in run.stdout or "    55.3" in run.stdout
    assert "156.8" in run.stdout


def test_garbled_cpu_file_fails(tmp_path):
    make_run(tmp_path / "cfg/spec/convert/typ", 0.0, 60.0)
    cpu = tmp_path / "cpu.txt"
    cpu.write_text("fast /somewhere\n")
    run = subprocess.run([sys.executable, str(ROOT / "tools/bench_times.py"), str(tmp_path), str(cpu)])
    assert run.returncode != 0


def test_sampled_cpu_of_a_busy_process(tmp_path):
    busy = subprocess.Popen([sys.executable, "-c", "import time\nend = time.process_time() + 1.0\n"
                             "while time.process_time() < end: pass\ntime.sleep(5)"], cwd=tmp_path)
    name = bench_times.process_cpu(busy.pid)[0]
    seen = {}
    other = {}
    try:
        time.sleep(1.5)
        bench_times.sample(tmp_path, seen, name)
        bench_times.sample(tmp_path / "elsewhere", other, name)
    finally:
        busy.kill()
        busy.wait()
    assert not other
    folder, seconds = seen[busy.pid]
    assert Path(folder) == tmp_path.resolve()
    assert 0.9 <= seconds <= 1.3
    bench_times.write_cpu({1: (folder, seconds), 2: (folder, 0.5)}, tmp_path / "cpu.txt")
    assert bench_times.read_cpu(tmp_path / "cpu.txt")[tmp_path.resolve()] == round(seconds + 0.5, 2)


def test_cpu_of_a_command_testbench_sums_its_own_folders(tmp_path):
    # a command testbench runs ngspice in folders under its run folder
    make_run(tmp_path / "cfg/spec/trim/slow_hot_sample_1", 0.0, 20.0)
    make_run(tmp_path / "cfg/spec/trim/slow_hot_sample_10", 0.0, 30.0)
    run_folder = tmp_path / "cfg/spec/trim/slow_hot_sample_1"
    cpu = tmp_path / "cpu.txt"
    cpu.write_text(f"4.5 {run_folder / 'blocks/charge'}\n2.25 {run_folder / 'blocks/offset'}\n"
                   f"7.0 {tmp_path / 'cfg/spec/trim/slow_hot_sample_10/blocks/charge'}\n")
    rows = bench_times.listing(tmp_path, bench_times.read_cpu(cpu))
    assert [row[3] for row in rows] == [6.75, 7.0]
