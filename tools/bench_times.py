#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench_times.py  time taken by each testbench run of a sign-off
# ----------------------------------------------------------------------------
"""Print the elapsed seconds of every run folder that signoff left under build/signoff."""

import sys
from pathlib import Path

STARTS = ("run.sp", "header.spice", "command.log.cmd")


def run_seconds(folder):
    """Seconds from the run's first written input to its last written file, or None if none."""
    files = [path for path in folder.iterdir() if path.is_file()]
    starts = [path.stat().st_mtime for path in files if path.name in STARTS]
    if not starts:
        return None
    return max(path.stat().st_mtime for path in files) - min(starts)


def main():
    top = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    rows = []
    for folder in sorted(top.glob("*/spec/*/*")):
        if folder.is_dir():
            seconds = run_seconds(folder)
            if seconds is not None:
                rows.append((folder.parent.name, folder.name, seconds))
    if not rows:
        sys.exit(f"bench_times: no testbench runs under {top}")

    print(f"{'testbench':<14} {'run':<24} {'seconds':>8}")
    for bench, run, seconds in rows:
        print(f"{bench:<14} {run:<24} {seconds:8.1f}")
    totals = {}
    for bench, _, seconds in rows:
        totals[bench] = totals.get(bench, 0.0) + seconds
    print()
    for bench, seconds in sorted(totals.items()):
        print(f"{bench:<14} {'all runs':<24} {seconds:8.1f}")


if __name__ == "__main__":
    main()
