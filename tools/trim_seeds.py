#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_seeds.py  table of a many-seed trim run
# ----------------------------------------------------------------------------
"""Summarise every sample of a signoff sim run of the trim testbench.

Reads <run>/spec/trim/<corner>_sample_<n>/command.log and the limits of the
trim rows from the signoff configuration, and writes a reStructuredText table
of every sample with a summary per corner. A sample without a log or without
every figure counts as a failure. Exit status: 0 when every sample holds every
limit, 1 when a limit is missed or a sample gave no figures, 2 when the input
cannot be read.
"""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

FIGURES = ["trim128", "trim64", "dnl_lsb", "dnl_noiseless_lsb", "sndr_db",
           "dnl_vcm_low_lsb", "sndr_vcm_low_db", "dnl_vcm_high_lsb", "sndr_vcm_high_db"]
HEADINGS = ["T128", "T64", "DNL", "DNL noiseless", "SNDR", "DNL, VCM low", "SNDR, VCM low",
            "DNL, VCM high", "SNDR, VCM high"]
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


class InputError(Exception):
    """A log or configuration that cannot be read."""


@dataclass
class Limit:
    row: str
    low: float = -math.inf
    high: float = math.inf
    stretch: bool = False

    def holds(self, value):
        return self.low <= value <= self.high

    def text(self):
        return f"at least {self.low:g}" if math.isfinite(self.low) else f"at most {self.high:g}"


# ============================================================================
# Inputs
# ============================================================================

def read_limits(config):
    """Limits of the trim rows by figure name, from a configuration and its includes."""
    limits, files = {}, [Path(config)]
    while files:
        path = files.pop()
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise InputError(f"{path}: {error}") from None
        if "include" in data:
            files.append(Path(data["include"]))
        for spec in data.get("spec", []):
            bench, _, figure = spec.get("figure", "").partition(".")
            if bench != "trim" or "at" in spec:
                continue
            limit = limits.setdefault(figure, [])
            limit.append(Limit(spec["name"], spec.get("min", -math.inf), spec.get("max", math.inf),
                               spec.get("stretch", False)))
    if not limits:
        raise InputError(f"{config}: no trim rows")
    return limits


def read_figures(log):
    """Figures printed in one command.log, or InputError for a garbled line."""
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise InputError(f"{log}: garbled figure '{line.strip()}'") from None
        if not math.isfinite(value):
            raise InputError(f"{log}: figure not finite in '{line.strip()}'")
        figures[name] = value
    return figures


def collect(run, corners, samples):
    """{(corner, sample): figures or None} for every sample asked."""
    table = {}
    for corner in corners:
        for sample in range(1, samples + 1):
            log = Path(run) / "spec" / "trim" / f"{corner}_sample_{sample}" / "command.log"
            figures = read_figures(log) if log.exists() else {}
            table[corner, sample] = figures if all(name in figures for name in FIGURES) else None
    return table


# ============================================================================
# Table
# ============================================================================

def misses(figures, limits):
    """Rows (binding ones only) that the figures of one sample miss."""
    return [limit.row for name, rows in limits.items() if name in figures
            for limit in rows if not limit.stretch and not limit.holds(figures[name])]


def worst(values, limit):
    return min(values) if math.isfinite(limit.low) else max(values)


def simple_table(headings, rows):
    """A reStructuredText simple table, each column as wide as its widest cell."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(headings, *rows)]
    rule = " ".join("=" * width for width in widths)
    line = lambda cells: " ".join(f"{str(cell):{width}}" for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(headings), rule] + [line(row) for row in rows] + [rule]


def render(run, table, limits):
    rows, failed = [], 0
    for (corner, sample), figures in table.items():
        if figures is None:
            cells = ["none"] * len(FIGURES) + ["the run gave no figures"]
            failed += 1
        else:
            cells = [f"{figures[name]:.0f}" if name.startswith("trim") else f"{figures[name]:.3f}"
                     for name in FIGURES]
            missed = misses(figures, limits)
            cells.append(", ".join(missed) or "none")
            failed += bool(missed)
        rows.append([corner, sample] + cells)
    lines = simple_table(["Corner", "Sample"] + HEADINGS + ["Missed"], rows)

    summary = []
    corners = list(dict.fromkeys(corner for corner, _ in table))
    for name, limit_rows in limits.items():
        for limit in limit_rows:
            for corner in corners:
                values = [figures[name] for (where, _), figures in table.items()
                          if where == corner and figures is not None and name in figures]
                lost = sum(figures is None for (where, _), figures in table.items() if where == corner)
                count = sum(not limit.holds(value) for value in values) + lost
                text = limit.text() + (", stretch" if limit.stretch else "")
                summary.append([limit.row, corner, text,
                                f"{worst(values, limit):.3f}" if values else "none", count])
    lines += ["", "Per corner, the worst figure over the samples and the samples that miss each limit:", ""]
    lines += simple_table(["Row", "Corner", "Limit", "Worst", "Missed"], summary)
    lines += ["", f"Samples read from {run}: {len(table)}, of which {failed} miss a binding row "
              "or gave no figures."]
    return "\n".join(lines) + "\n", failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="output folder of signoff sim")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--corners", default="slow_cold,slow_hot")
    parser.add_argument("--config", default="signoff/escmerge.toml")
    arguments = parser.parse_args(argv)
    try:
        limits = read_limits(arguments.config)
        table = collect(arguments.run, arguments.corners.split(","), arguments.samples)
    except InputError as error:
        print(f"trim_seeds: {error}", file=sys.stderr)
        return 2
    text, failed = render(arguments.run, table, limits)
    sys.stdout.write(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
