#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench_times.py  elapsed and CPU time of each testbench run
# ----------------------------------------------------------------------------
"""Sample the CPU time of ngspice runs under a folder, and list every run folder's times.

    bench_times.py watch build/signoff build/bench_cpu.txt   (until the parent exits)
    bench_times.py build/signoff [build/bench_cpu.txt]
"""

import os
import sys
import time
from pathlib import Path

STARTS = ("run.sp", "header.spice", "command.log.cmd")
PERIOD = 0.5
TICKS = os.sysconf("SC_CLK_TCK")


# ============================================================================
# Elapsed time from the run folder
# ============================================================================

def run_seconds(folder):
    """Seconds from the run's first written input to its last written file, or None if none."""
    files = [path for path in folder.iterdir() if path.is_file()]
    starts = [path.stat().st_mtime for path in files if path.name in STARTS]
    if not starts:
        return None
    return max(path.stat().st_mtime for path in files) - min(starts)


# ============================================================================
# CPU time by sampling /proc
# ============================================================================

def process_cpu(pid):
    """(name, working folder, user plus system CPU seconds) of a process, or None once it is gone."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
        folder = os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        return None
    name = stat[stat.index("(") + 1:stat.rindex(")")]
    fields = stat[stat.rindex(")") + 2:].split()
    return name, folder, (int(fields[11]) + int(fields[12])) / TICKS


def sample(top, seen, name="ngspice"):
    """Record the latest CPU time of every process of that name working under top, by pid."""
    for entry in os.listdir("/proc"):
        if entry.isdigit():
            found = process_cpu(int(entry))
            if found and found[0] == name and Path(found[1]).is_relative_to(top):
                seen[int(entry)] = (found[1], found[2])


def write_cpu(seen, target):
    """Sum the sampled processes of each folder into lines of 'seconds folder'."""
    totals = {}
    for folder, seconds in seen.values():
        totals[folder] = totals.get(folder, 0.0) + seconds
    lines = [f"{seconds:.2f} {folder}" for folder, seconds in sorted(totals.items())]
    partial = Path(f"{target}.partial")
    partial.write_text("".join(line + "\n" for line in lines))
    partial.replace(target)


def watch(top, target, parent):
    """Sample until the parent process exits, writing the totals after every sample."""
    top = Path(top).resolve()
    seen = {}
    while os.path.exists(f"/proc/{parent}"):
        sample(top, seen)
        write_cpu(seen, target)
        time.sleep(PERIOD)


def read_cpu(path):
    """Folder to CPU seconds from a file of 'seconds folder' lines; any other line is an error."""
    cpu = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split(maxsplit=1)
        try:
            cpu[Path(fields[1]).resolve()] = float(fields[0])
        except (IndexError, ValueError):
            raise ValueError(f"{path}:{number}: unreadable line '{line}'") from None
    return cpu


# ============================================================================
# Listing
# ============================================================================

def listing(top, cpu):
    """Rows of (testbench, run, elapsed seconds, CPU seconds or None) for every run folder."""
    rows = []
    for folder in sorted(Path(top).glob("*/spec/*/*")):
        if folder.is_dir():
            seconds = run_seconds(folder)
            if seconds is not None:
                # command testbenches run ngspice in folders of their own under the run folder
                run = folder.resolve()
                used = [value for where, value in cpu.items() if where == run or run in where.parents]
                rows.append((folder.parent.name, folder.name, seconds, sum(used) if used else None))
    return rows


def show(seconds):
    return f"{seconds:8.1f}" if seconds is not None else f"{'-':>8}"


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "watch":
        watch(sys.argv[2], sys.argv[3], os.getppid())
        return

    top = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    try:
        cpu = read_cpu(sys.argv[2]) if len(sys.argv) > 2 else {}
    except (OSError, ValueError) as error:
        sys.exit(f"bench_times: {error}")
    rows = listing(top, cpu)
    if not rows:
        sys.exit(f"bench_times: no testbench runs under {top}")

    print(f"{'testbench':<14} {'run':<24} {'elapsed s':>9} {'CPU s':>8}")
    for bench, run, seconds, cpu_seconds in rows:
        print(f"{bench:<14} {run:<24} {seconds:9.1f} {show(cpu_seconds)}")
    totals = {}
    for bench, _, seconds, cpu_seconds in rows:
        elapsed, used = totals.get(bench, (0.0, 0.0))
        totals[bench] = (elapsed + seconds, used + (cpu_seconds or 0.0))
    print()
    for bench, (seconds, cpu_seconds) in sorted(totals.items()):
        print(f"{bench:<14} {'all runs':<24} {seconds:9.1f} {cpu_seconds:8.1f}")
    if cpu:
        print("CPU s is ngspice's alone, sampled from /proc every 0.5 s, so a run reads low by up to 0.5 s")
        print("for each ngspice process; '-' is a run with no ngspice process long enough to sample.")


if __name__ == "__main__":
    main()
