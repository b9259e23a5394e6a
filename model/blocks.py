# ----------------------------------------------------------------------------
# blocks.py  block simulations that fill the model parameters
# ----------------------------------------------------------------------------
"""Run the short block testbenches in ngspice and return model Parameters.

extract(folder, header, netlist, corner) writes one deck per block group into
its own subfolder of folder, runs each once, and raises BlockError when a deck
fails or a figure is missing or not finite. from_environment() does the same
with the SIGNOFF_* variables of a command bench.
"""

import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.parameters import PLATES, Comparator, Drivers, Parameters, Side  # noqa: E402

# ============================================================================
# Settings
# ============================================================================

PLATE_PORTS    = ("b128", "b64", "b32", "b16", "b8", "b4", "b2", "bd1", "bd0")
PLATE_WIDTHS   = ("8u", "4u", "2u", "1u", "0.5u", "0.3u", "0.3u", "0.3u", "0.3u")
ARRAY_LOAD     = 2.05e-12     # held array seen by the opening switch
WIRE_LOAD      = 3e-15        # top-node routing of the top level
AC_FREQUENCY   = 1e6
CHARGE_STEP    = 0.1          # top-node grid, volts
CHARGE_BELOW   = 7            # grid points below VCM (0.5 V down to -0.2 V)
CHARGE_ABOVE   = 7            # grid points above VCM (up to 1.2 V)
RON_INPUTS     = np.round(np.arange(0.0, 1.001, 0.1), 3)
RON_DELTA      = 0.01
OPEN_INPUTS    = np.round(np.arange(0.0, 1.001, 0.1), 3)
LEAK_INPUTS    = np.round(np.arange(0.0, 1.001, 0.25), 3)
LEAK_TOPS      = np.round(np.arange(-0.1, 1.101, 0.1), 3)
OFFSET_LEVELS  = (0.25, 0.55)
OFFSET_SPAN    = 0.02         # search window, plus and minus
OFFSET_HALVING = 11           # 40 mV / 2^11 = 20 uV
SETTLE_SPACING = 100e-9       # one move per spacing, settled by its end
LATCH_DELAY    = 31.25e-9     # move to the next latch edge
SAMPLED_INPUT  = 0.13         # each top plate off VCM, +0.26 V differential
NGSPICE_LIMIT  = 300          # seconds of wall time for one deck


class BlockError(RuntimeError):
    """A block deck failed or left a figure out."""


@dataclass
class Corner:
    vdd: float
    vref: float
    vcm: float
    temp: float
    name: str = ""


# ============================================================================
# Running and reading decks
# ============================================================================

RECORD = re.compile(r"^(rec_\w+) = (\S+)$")


def read_records(text):
    """Every 'rec_name = value' line that print wrote in an ngspice log."""
    records = {}
    for line in text.splitlines():
        match = RECORD.match(line.strip())
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError as error:
            raise BlockError(f"{name}: not a number in '{line.strip()}'") from error
        if not np.isfinite(value):
            raise BlockError(f"{name}: value not finite in '{line.strip()}'")
        if name in records:
            raise BlockError(f"{name}: printed twice")
        records[name] = value
    return records


def value(records, name):
    try:
        return records["rec_" + name]
    except KeyError:
        raise BlockError(f"rec_{name} missing (a run failed or a measure found no event)") from None


def values(records, names):
    return np.array([value(records, name) for name in names])


def run_deck(folder, name, text, cpu_log):
    """Write and run one deck, return its log text."""
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{name}.sp"
    deck.write_text(text)
    log_path = work / f"{name}.log"
    error_path = work / f"{name}.err"

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    # stderr goes to its own file, because its notes would split printed records
    with open(log_path, "w") as log, open(error_path, "w") as errors:
        try:
            run = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=log,
                                 stderr=errors, timeout=NGSPICE_LIMIT)
        except subprocess.TimeoutExpired as error:
            raise BlockError(f"{name}: ngspice ran over {NGSPICE_LIMIT} s, see {log_path}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    cpu_log[name] = cpu
    print(f"blocks: {name:10s} {cpu:6.2f} s CPU {time.monotonic() - start:6.2f} s wall",
          file=sys.stderr)

    output = log_path.read_text(errors="replace")
    both = output + error_path.read_text(errors="replace")
    if run.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {run.returncode}, see {log_path}")
    for fatal in ("simulation(s) aborted", "Timestep too small", "timestep too small",
                  "iteration limit reached", "no such vector"):
        if fatal in both:
            raise BlockError(f"{name}: ngspice reports '{fatal}', see {log_path} and {error_path}")
    return output


def deck_head(title, header, netlist):
    return (f"escmerge {title}\n"
            f".include {header}\n"
            f".include {netlist}\n")


def control(lines):
    body = "\n".join(lines)
    return (".control\n"
            "set num_threads=1\n"
            "set numdgt=12\n"
            f"{body}\n"
            ".endc\n"
            ".end\n")


def emit(name, expression):
    """Control lines that compute and print one record."""
    return [f"let rec_{name} = {expression}", f"print rec_{name}"]


def measure(kind, name, expression):
    """A control measure that cannot keep an old value when it fails."""
    return [f"unlet {name}", f"meas {kind} {name} {expression}"]


# ============================================================================
# Deck 1: array weights and trim elements
# ============================================================================
# The top plate (and the sub-DAC node with it) is driven by 1 V of AC at
# 1 MHz while every other node is held. The current into each plate's source
# is that plate's capacitance to the top node, and the current out of the top
# source is the whole node. Both arrays are in one deck, so each draws its own
# mismatch.

def weights_deck(header, netlist, corner):
    lines = [deck_head("array weights and trim elements", header, netlist),
             "VDD   vdd   0 {vdd}",
             "VMRG  merge 0 {vdd}"]
    for bank in ("128", "64"):
        for bit in range(3):
            lines.append(f"VT{bank}_{bit} t{bank}_{bit} 0 0")
    for side in "pn":
        lines.append(f"VTOP{side.upper()} top{side} 0 {{vcm}} ac 0")
        # The sub-DAC node is an internal net (sub) of the drawn cell and of the schematic.
        lines.append(f"VSUB{side.upper()} xa{side}.sub 0 {{vcm}} ac 0")
        for port in PLATE_PORTS:
            lines.append(f"V{side.upper()}{port.upper()} {side}{port} 0 {{vcm}}")
        plates = " ".join(f"{side}{port}" for port in PLATE_PORTS)
        lines.append(f"XA{side.upper()} top{side} {plates} merge "
                     "t128_0 t128_1 t128_2 t64_0 t64_1 t64_2 vdd 0 cap_array")

    steps = ["let w = 2*pi*{:g}".format(AC_FREQUENCY)]

    def read(tag):
        block = []
        for side in "pn":
            for port in PLATE_PORTS:
                block += emit(f"{tag}_{side}_{port}", f"imag(i(v{side}{port}))/w")
            block += emit(f"{tag}_{side}_top", f"-imag(i(vtop{side}))/w")
            block += emit(f"{tag}_{side}_sub", f"-imag(i(vsub{side}))/w")
        return block

    # merged, trim codes 0, 1, 2 and 4 on both banks
    steps += ["alter vtopp acmag = 1", "alter vsubp acmag = 1",
              "alter vtopn acmag = 1", "alter vsubn acmag = 1"]
    for code in (0, 1, 2, 4):
        for bank in ("128", "64"):
            for bit in range(3):
                steps.append(f"alter vt{bank}_{bit} dc = {corner.vdd if code >> bit & 1 else 0}")
        steps.append("ac lin 1 {0:g} {0:g}".format(AC_FREQUENCY))
        steps += read(f"merged{code}")
    for bank in ("128", "64"):
        for bit in range(3):
            steps.append(f"alter vt{bank}_{bit} dc = 0")

    # split, trim code 0: main top node, then the sub-DAC node
    steps += ["alter vmrg dc = 0",
              "alter vsubp acmag = 0", "alter vsubn acmag = 0",
              "ac lin 1 {0:g} {0:g}".format(AC_FREQUENCY)]
    steps += read("main")
    steps += ["alter vtopp acmag = 0", "alter vtopn acmag = 0",
              "alter vsubp acmag = 1", "alter vsubn acmag = 1",
              "ac lin 1 {0:g} {0:g}".format(AC_FREQUENCY)]
    steps += read("sub")
    return "\n".join(lines) + "\n" + control(steps)


def weights_figures(records):
    """Plates, trim elements and node capacitances of each side."""
    result = {}
    for side in "pn":
        def row(tag):
            return values(records, [f"{tag}_{side}_{port}" for port in PLATE_PORTS])

        merged = {code: row(f"merged{code}") for code in (0, 1, 2, 4)}
        plates = merged[0]
        trim128 = np.array([merged[code][0] - plates[0] for code in (1, 2, 4)])
        trim64 = np.array([merged[code][1] - plates[1] for code in (1, 2, 4)])
        main_node = (value(records, f"main_{side}_top") - row("main")[:6].sum()
                     - trim128.sum() - trim64.sum())
        sub_node = value(records, f"sub_{side}_sub") - row("sub")[6:].sum()
        if np.any(plates <= 0) or np.any(trim128 <= 0) or np.any(trim64 <= 0):
            raise BlockError(f"weights {side}: a plate or trim element is not positive")
        if main_node <= 0 or sub_node <= 0:
            raise BlockError(f"weights {side}: node capacitance not positive "
                             f"({main_node:.3e}, {sub_node:.3e} F)")
        result[side] = dict(plates=plates, trim128=trim128, trim64=trim64,
                            main_node=main_node, sub_node=sub_node)
    return result


# ============================================================================
# Deck 2: top-node charge outside the arrays
# ============================================================================
# Both open switches, the preamp with the latch in reset as its load, and the
# wire loads, with each top node forced by a source that walks the whole grid
# in one transient, one grid step at a time (0.5 ns ramp, 4.5 ns hold). The
# charge is the integral of each source's current less the DC current that
# flows at the same voltages, which a DC sweep of the same deck gives first,
# so the result is the charge stored on the node. An AC capacitance grid was
# tried first and took 48 s of CPU at typ, one operating point per point.

CHARGE_RAMP = 0.5e-9
CHARGE_HOLD = 4.5e-9


def charge_grid(corner):
    steps = np.arange(-CHARGE_BELOW, CHARGE_ABOVE + 1)
    return np.round(corner.vcm + CHARGE_STEP * steps, 6)


def charge_walk(size):
    """Grid indices (i, j) in serpentine order, one step apart."""
    walk = []
    for j in range(size):
        order = range(size) if j % 2 == 0 else range(size - 1, -1, -1)
        walk += [(i, j) for i in order]
    return walk


def comparator_load(lines):
    lines += ["VCLKS clks  0 0",
              "RCLK  clks  clk 50",
              "XPRE  topp topn prep pren vdd 0 preamp",
              "XLAT  prep pren clk outp outn vdd 0 latch",
              "XWOP  outp 0 cparasitic c=5f",
              "XWON  outn 0 cparasitic c=5f",
              ".nodeset v(outp)=0 v(outn)={vdd}"]


def pwl(times, levels):
    pairs = " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(times, levels))
    return f"pwl({pairs})"


def charge_deck(header, netlist, corner):
    grid = charge_grid(corner)
    walk = charge_walk(len(grid))
    times, top_p, top_n = [0.0], [grid[walk[0][0]]], [grid[walk[0][1]]]
    period = CHARGE_RAMP + CHARGE_HOLD
    for k, (i, j) in enumerate(walk):
        if k:
            times += [(k - 1) * period + CHARGE_HOLD + CHARGE_RAMP, k * period + CHARGE_HOLD]
            top_p += [grid[i]] * 2
            top_n += [grid[j]] * 2
    stop = times[-1]

    lines = [deck_head("top-node charge of switches and comparator", header, netlist),
             "VDD   vdd   0 {vdd}",
             "VINS  ins   0 {vcm}",
             "RINP  ins   inp 1k",
             "RINN  ins   inn 1k",
             "VSMPS smps  0 0",
             "RSMP  smps  sample 50",
             f"VTOPP topp  0 {pwl(times, top_p)}",
             f"VTOPN topn  0 {pwl(times, top_n)}",
             "XSWP  inp topp sample vdd 0 sample_switch",
             "XSWN  inn topn sample vdd 0 sample_switch",
             "XWTP  topp 0 cparasitic c=3f",
             "XWTN  topn 0 cparasitic c=3f"]
    comparator_load(lines)
    lines.append(".save v(topp) v(topn) vtopp#branch vtopn#branch")
    low, high = grid[0], grid[-1]
    steps = ["set wr_singlescale", "option numdgt=12",
             f"dc vtopp {low:g} {high + 1e-6:g} {CHARGE_STEP:g} vtopn {low:g} {high + 1e-6:g} {CHARGE_STEP:g}",
             "wrdata leak.txt v(topp) v(topn) vtopp#branch vtopn#branch",
             f"tran 0.1n {stop:.6g}",
             "wrdata walk.txt v(topp) v(topn) vtopp#branch vtopn#branch"]
    return "\n".join(lines) + "\n" + control(steps)


def read_columns(path, count):
    """Numeric columns of a wrdata file, raising on a short or garbled file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"{path}: {error}") from error
    if data.shape[1] != count or data.shape[0] < 2:
        raise BlockError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {count}")
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: value not finite")
    return data


def leak_map(data, grid):
    """DC source currents into each node on the grid, indexed [P, N]."""
    size = len(grid)
    if data.shape[0] != size * size:
        raise BlockError(f"charge: DC sweep has {data.shape[0]} points, expected {size * size}")
    index_p = np.rint((data[:, 1] - grid[0]) / CHARGE_STEP).astype(int)
    index_n = np.rint((data[:, 2] - grid[0]) / CHARGE_STEP).astype(int)
    if set(zip(index_p, index_n)) != {(i, j) for i in range(size) for j in range(size)}:
        raise BlockError("charge: DC sweep does not cover the grid")
    maps = []
    for column in (3, 4):
        table = np.zeros((size, size))
        table[index_p, index_n] = -data[:, column]
        maps.append(table)
    return maps


def bilinear(table, grid, top_p, top_n):
    position_p = np.clip((top_p - grid[0]) / CHARGE_STEP, 0, len(grid) - 1)
    position_n = np.clip((top_n - grid[0]) / CHARGE_STEP, 0, len(grid) - 1)
    i = np.minimum(position_p.astype(int), len(grid) - 2)
    j = np.minimum(position_n.astype(int), len(grid) - 2)
    u, v = position_p - i, position_n - j
    return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
            + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def cumulative(time, current):
    return np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))


def charge_figures(folder, corner):
    grid = charge_grid(corner)
    size = len(grid)
    walk = charge_walk(size)
    leaks = leak_map(read_columns(Path(folder) / "charge" / "leak.txt", 5), grid)
    data = read_columns(Path(folder) / "charge" / "walk.txt", 5)
    time, top_p, top_n = data[:, 0], data[:, 1], data[:, 2]
    period = CHARGE_RAMP + CHARGE_HOLD
    ends = np.array([k * period + CHARGE_HOLD for k in range(len(walk))])
    if time[-1] < ends[-1] * (1 - 1e-9):
        raise BlockError(f"charge: the walk stopped at {time[-1]:.3e} s of {ends[-1]:.3e} s")

    # source current into the node is minus the branch current
    charges = {}
    for column, side, leak in ((3, "p", leaks[0]), (4, "n", leaks[1])):
        stored = cumulative(time, -data[:, column] - bilinear(leak, grid, top_p, top_n))
        at_ends = np.interp(ends, time, stored)
        table = np.zeros((size, size))
        for (i, j), q in zip(walk, at_ends):
            table[i, j] = q
        charges[side] = table
    centre = CHARGE_BELOW
    qp = charges["p"] - charges["p"][centre, centre]
    # the N table is indexed (this side, other side)
    qn = (charges["n"] - charges["n"][centre, centre]).T
    return dict(grid=grid, p=qp, n=qn, leak_p=leaks[0], leak_n=leaks[1])
