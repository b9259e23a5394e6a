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
SETTLE_SPACING = 70e-9        # one move per spacing, settled by its end
LATCH_DELAY    = 31.25e-9     # move to the next latch edge
SAMPLED_INPUT  = 0.13         # each top plate off VCM, +0.26 V differential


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
RECORD_START = re.compile(r"^rec_\w+ =")


def read_records(text):
    """Every 'rec_name = value' line that print wrote in an ngspice log."""
    records = {}
    for line in text.splitlines():
        match = RECORD.match(line.strip())
        if not match:
            if RECORD_START.match(line.strip()):
                raise BlockError(f"garbled record '{line.strip()}'")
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


REPEATED = "repeated with a 0.2 ns step limit"
RECOVERABLE = ("simulation(s) aborted", "Timestep too small", "timestep too small")


def transient(stop, step="1n"):
    """A transient that is repeated once, its step held under 0.2 ns, if it stops early.

    The SG13G2 models stop some runs on a time step too small where a latch or
    a switch turns over, and a run with a shorter step limit gets through.
    """
    return [f"tran {step} {stop:.6g}",
            "let reached = time[length(time) - 1]",
            f"if reached < {stop * 0.999:.6g}",
            f"  echo \"{REPEATED}\"",
            f"  tran 0.1n {stop:.6g} 0 0.2n",
            "end"]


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
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=log, stderr=errors)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    cpu_log[name] = cpu
    print(f"blocks: {name:10s} {cpu:6.2f} s CPU {time.monotonic() - start:6.2f} s wall",
          file=sys.stderr)

    output = log_path.read_text(errors="replace")
    both = output + error_path.read_text(errors="replace")
    if run.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {run.returncode}, see {log_path}")
    # A transient that a deck repeats after it stopped counts only once repeated.
    repeats = output.count(REPEATED)
    for fatal in ("simulation(s) aborted", "Timestep too small", "timestep too small",
                  "iteration limit reached", "no such vector"):
        if both.count(fatal) > (repeats if fatal in RECOVERABLE else 0):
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
        # Split, each node's couplings to the held plates and to the other node;
        # the held sub-DAC source returns the coupling with the opposite sign.
        main_plates = row("main")
        sub_plates = row("sub")
        coupling = -value(records, f"main_{side}_sub")
        main_node = (value(records, f"main_{side}_top") - main_plates.sum() - coupling
                     - trim128.sum() - trim64.sum())
        sub_node = value(records, f"sub_{side}_sub") - sub_plates.sum() - coupling
        if np.any(plates <= 0) or np.any(trim128 <= 0) or np.any(trim64 <= 0):
            raise BlockError(f"weights {side}: a plate or trim element is not positive")
        if main_node <= 0 or sub_node <= 0 or coupling < 0:
            raise BlockError(f"weights {side}: node capacitance not positive "
                             f"({main_node:.3e}, {sub_node:.3e}, {coupling:.3e} F)")
        result[side] = dict(plates=plates, trim128=trim128, trim64=trim64,
                            sub_plates=sub_plates, split_coupling=coupling,
                            main_node=main_node, sub_node=sub_node)
    return result


# ============================================================================
# Deck 2: top-node charge outside the arrays
# ============================================================================
# Both open switches, the preamp with the latch in reset as its load, and the
# wire loads, with each top node forced by a source that walks the whole grid
# in one transient, one grid step at a time (0.5 ns ramp, 3 ns hold). The
# charge is the integral of each source's current less the DC current that
# flows at the same voltages, which a DC sweep of the same deck gives first,
# so the result is the charge stored on the node. An AC capacitance grid was
# tried first and took 48 s of CPU at typ, one operating point per point.

CHARGE_RAMP = 0.5e-9
CHARGE_HOLD = 3e-9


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
             *transient(stop),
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

    # Both sides take the mean of the two tables. The walk crosses the diagonal
    # in another direction for each side, and the preamp's slow settling there
    # left 0.7 fC between the sides at equal inputs of 0.25 V even with nominal
    # devices, which moved whole code groups. The preamp's mismatch is carried
    # by the offset.
    mean = 0.5 * (qp + qn)
    return dict(grid=grid, p=mean, n=mean.copy())


# ============================================================================
# Deck 3: sampling switch
# ============================================================================
# One pair (XRP, XRN) gives the hold leakage from a DC sweep with SAMPLE low,
# then the on-resistance in a transient: SAMPLE rises at 20 ns, the input pin
# steps through the grid every 20 ns, and the top pin is forced 10 mV above it.
# A second pair (XOP, XON) tracks each input through 1 kohm onto the array's
# load for 60 ns and opens; the held voltage 20 ns later gives the charge left
# on the load. The two pairs draw their own mismatch.

RON_START  = 20e-9
RON_STEP   = 20e-9
OPEN_CYCLE = 90e-9
OPEN_RISE  = 5e-9
OPEN_FALL  = 65e-9
OPEN_READ  = 85e-9


def switch_deck(header, netlist, corner):
    ron_times, ron_levels = [], []
    for k, level in enumerate(RON_INPUTS):
        begin = 0.0 if k == 0 else RON_START + k * RON_STEP
        ron_times += [begin, RON_START + (k + 1) * RON_STEP - 0.2e-9]
        ron_levels += [level, level]
    ron_times[1::2] = [max(t, b + 1e-12) for t, b in zip(ron_times[1::2], ron_times[0::2])]
    open_times, open_levels, sample_times, sample_levels = [], [], [0.0], [0.0]
    for k, level in enumerate(OPEN_INPUTS):
        begin = k * OPEN_CYCLE
        open_times += [begin + (0.2e-9 if k else 0.0), begin + OPEN_CYCLE]
        open_levels += [level, level]
        sample_times += [begin + OPEN_RISE, begin + OPEN_RISE + 0.2e-9,
                         begin + OPEN_FALL, begin + OPEN_FALL + 0.2e-9]
        sample_levels += [0.0, corner.vdd, corner.vdd, 0.0]
    stop = len(OPEN_INPUTS) * OPEN_CYCLE
    topr_levels = [v + RON_DELTA for v in ron_levels]

    lines = [deck_head("sampling switch on-resistance, hold leakage and opening charge",
                       header, netlist),
             "VDD   vdd   0 {vdd}",
             "* On-resistance and leakage pair, pins forced",
             f"VINR  inr   0 dc 0.5 {pwl(ron_times, ron_levels)}",
             f"VTOPR topr  0 dc 0.5 {pwl(ron_times, topr_levels)}",
             "VAMPP topr  toprp 0",
             "VAMPN topr  toprn 0",
             f"VSMR  smrs  0 dc 0 pulse(0 {{vdd}} {RON_START:g} 200p 200p 1 2)",
             "RSMR  smrs  smr 50",
             "XRP   inr toprp smr vdd 0 sample_switch",
             "XRN   inr toprn smr vdd 0 sample_switch",
             "* Opening pair on the array's load",
             f"VINO  ino   0 {pwl(open_times, open_levels)}",
             "RINOP ino   inop 1k",
             "RINON ino   inon 1k",
             f"VSMO  smos  0 {pwl(sample_times, sample_levels)}",
             "RSMO  smos  smo 50",
             "XOP   inop topop smo vdd 0 sample_switch",
             "XON   inon topon smo vdd 0 sample_switch",
             f"XLOP  topop 0 cparasitic c={ARRAY_LOAD + WIRE_LOAD:g}",
             f"XLON  topon 0 cparasitic c={ARRAY_LOAD + WIRE_LOAD:g}",
             ".save v(topr) v(inr) v(topop) v(topon) vampp#branch vampn#branch"]

    low, high = LEAK_TOPS[0], LEAK_TOPS[-1]
    step = LEAK_TOPS[1] - LEAK_TOPS[0]
    istep = LEAK_INPUTS[1] - LEAK_INPUTS[0]
    steps = ["set wr_singlescale", "option numdgt=12",
             f"dc vtopr {low:g} {high + 1e-6:g} {step:g} vinr {LEAK_INPUTS[0]:g} "
             f"{LEAK_INPUTS[-1] + 1e-6:g} {istep:g}",
             "wrdata leak.txt v(topr) v(inr) vampp#branch vampn#branch",
             *transient(stop)]
    for k in range(len(RON_INPUTS)):
        at = RON_START + (k + 1) * RON_STEP - 1e-9
        for side in "pn":
            steps += measure("tran", f"ir{side}", f"find vamp{side}#branch at={at:.6g}")
            steps += emit(f"ron_{side}_{k}", f"{RON_DELTA:g}/ir{side}")
    for k in range(len(OPEN_INPUTS)):
        at = k * OPEN_CYCLE + OPEN_READ
        for side in "pn":
            steps += measure("tran", f"held{side}", f"find v(topo{side}) at={at:.6g}")
            steps += emit(f"held_{side}_{k}", f"held{side}")
    return "\n".join(lines) + "\n" + control(steps)


def switch_figures(records, folder):
    result = {}
    data = read_columns(Path(folder) / "switch" / "leak.txt", 5)
    if data.shape[0] != len(LEAK_TOPS) * len(LEAK_INPUTS):
        raise BlockError(f"switch: leakage sweep has {data.shape[0]} points")
    index_top = np.rint((data[:, 1] - LEAK_TOPS[0]) / (LEAK_TOPS[1] - LEAK_TOPS[0])).astype(int)
    index_in = np.rint((data[:, 2] - LEAK_INPUTS[0]) / (LEAK_INPUTS[1] - LEAK_INPUTS[0])).astype(int)
    load = ARRAY_LOAD + WIRE_LOAD
    for column, side in ((3, "p"), (4, "n")):
        leak = np.full((len(LEAK_INPUTS), len(LEAK_TOPS)), np.nan)
        # the forcing source takes what the switch puts into the node
        leak[index_in, index_top] = -data[:, column]
        if not np.all(np.isfinite(leak)):
            raise BlockError("switch: leakage sweep does not cover the grid")
        ron = values(records, [f"ron_{side}_{k}" for k in range(len(RON_INPUTS))])
        if np.any(ron <= 0):
            raise BlockError(f"switch {side}: on-resistance not positive")
        held = values(records, [f"held_{side}_{k}" for k in range(len(OPEN_INPUTS))])
        result[side] = dict(ron=ron, open_charge=(held - OPEN_INPUTS) * load, leak=leak)
    return result


# ============================================================================
# Deck 4: comparator offset and noise
# ============================================================================
# The offset is found by a binary search of one clock period each, preamp and
# latch together, with the inputs on the array's load behind 1 kohm. Sources
# are altered between runs and the deck is never re-parsed (no alterparam or
# reset), so every run sees the same mismatch draw. The noise deck is the noise testbench itself with the cells of this
# run in place of its includes.

def offset_deck(header, netlist, corner):
    load = ARRAY_LOAD + WIRE_LOAD
    lines = [deck_head("comparator offset at two common modes", header, netlist),
             "VDD   vdd   0 {vdd}",
             "VINP  inp0  0 {vcm}",
             "VINN  inn0  0 {vcm}",
             "RINP  inp0  topp 1k",
             "RINN  inn0  topn 1k",
             f"XLDP  topp 0 cparasitic c={load:g}",
             f"XLDN  topn 0 cparasitic c={load:g}",
             "VCLKS clks  0 pulse(0 {vdd} 31.25n 200p 200p 31.05n 62.5n)",
             "RCLK  clks  clk 50",
             "XPRE  topp topn prep pren vdd 0 preamp",
             "XLAT  prep pren clk outp outn vdd 0 latch",
             "XWOP  outp 0 cparasitic c=5f",
             "XWON  outn 0 cparasitic c=5f",
             ".nodeset v(outp)=0 v(outn)={vdd}",
             ".save v(outp) v(outn)"]

    def decide(level, difference, name):
        return [f"alter vinp dc = {level:g} + {difference}/2",
                f"alter vinn dc = {level:g} - {difference}/2",
                *transient(62e-9),
                *measure("tran", "outp_end", "find v(outp) at=61n"),
                *measure("tran", "outn_end", "find v(outn) at=61n"),
                "let decision = outp_end - outn_end",
                "set decision = \"$&decision\"",
                "setplot const",
                f"let {name} = $decision",
                f"if abs({name}) < 0.5",
                f"  echo \"offset: no decision\"",
                f"  let {name} = 0/0",
                "end"]

    steps = []
    for index, level in enumerate(OFFSET_LEVELS):
        steps += decide(level, OFFSET_SPAN, f"ends_high_{index}")
        steps += decide(level, -OFFSET_SPAN, f"ends_low_{index}")
        steps += emit(f"window_high_{index}", f"ends_high_{index}")
        steps += emit(f"window_low_{index}", f"ends_low_{index}")
        steps += [f"let low = {-OFFSET_SPAN:g}", f"let high = {OFFSET_SPAN:g}",
                  f"repeat {OFFSET_HALVING}",
                  "  let middle = (low + high)/2",
                  *("  " + line for line in decide(level, "$&middle", "difference")),
                  "  if difference > 0",
                  "    let high = middle",
                  "  else",
                  "    let low = middle",
                  "  end",
                  "end"]
        steps += emit(f"offset_{index}", "(low + high)/2")
    return "\n".join(lines) + "\n" + control(steps)


def noise_deck(header, netlist, corner):
    text = (ROOT / "bench/noise.sp").read_text()
    body = [line for line in text.splitlines()[1:] if not line.lower().startswith(".include ../circuit")]
    deck = deck_head("comparator input-referred noise estimate", header, netlist) + "\n".join(body) + "\n"
    if "input_noise_uv" not in deck:
        raise BlockError("bench/noise.sp no longer prints input_noise_uv")
    return deck


NOISE_LINE = re.compile(r"^input_noise_uv\s*=\s*(\S+)\s*$", re.MULTILINE)


def noise_figure(text):
    found = NOISE_LINE.findall(text)
    if len(found) != 1:
        raise BlockError(f"noise: {len(found)} lines of input_noise_uv, expected one")
    try:
        noise = float(found[0]) * 1e-6
    except ValueError as error:
        raise BlockError(f"noise: '{found[0]}' is not a number") from error
    if not np.isfinite(noise) or noise <= 0:
        raise BlockError(f"noise: {found[0]} uV is not a noise")
    return noise


def offset_figures(records):
    for index in range(len(OFFSET_LEVELS)):
        if value(records, f"window_high_{index}") <= 0 or value(records, f"window_low_{index}") >= 0:
            raise BlockError(f"offset: decisions at plus and minus {OFFSET_SPAN} V do not bracket "
                             f"the threshold at {OFFSET_LEVELS[index]} V")
    return values(records, [f"offset_{index}" for index in range(len(OFFSET_LEVELS))])


# ============================================================================
# Deck 5: plate drivers, settling and VCM leakage
# ============================================================================
# Both merged arrays at trim code 4 with their 18 drivers, the open switches
# and the comparator (latch in reset) on the top nodes, VREF and VCM through
# their source impedances. The top plates start 0.13 V either side of VCM and
# the moves of steps 2 to 4 follow 70 ns apart: the whole P side to ground, P
# C128 back to VCM, N C64 to VREF. Each is read at the next latch edge
# (31.25 ns) and at the end of its 70 ns, where it has settled, so the residue
# holds no DC sag of VCM (the model takes that from the VCM leakage). Steps 5
# to 10 take the C64 figure, because every smaller plate has a VCM switch at
# least as wide for its capacitance, and a run of their own cost 9 s of CPU
# more for residues under 1e-4.

SETTLE_FIRST = 20e-9
MOVES = (("p", None), ("p", 0), ("n", 1))
RESIDUE_STEPS = 9


def settle_deck(header, netlist, corner):
    edge = 200e-12
    controls = {(side, kind, plate): [] for side in "pn" for kind in ("up", "dn")
                for plate in range(len(PLATES))}
    for step, (side, plate) in enumerate(MOVES):
        at = SETTLE_FIRST + step * SETTLE_SPACING
        if plate is None:
            for each in range(len(PLATES)):
                controls[(side, "dn", each)].append((at, 1))
        elif side == "p":
            controls[(side, "dn", plate)].append((at, 0))
        else:
            controls[(side, "up", plate)].append((at, 1))
    stop = SETTLE_FIRST + len(MOVES) * SETTLE_SPACING

    lines = [deck_head("plate driver settling with both arrays", header, netlist),
             "VDD   vdd   0 {vdd}",
             "VREFS vrefs 0 {vref}",
             "RREF  vrefs vref 100",
             "VCMS  vcms  0 {vcm}",
             "RCM   vcms  vcm 1k",
             "XDCM  vcm   0 cap_cmim w=44u l=44u",
             "VHI   hi    0 {vdd}",
             "VLO   lo    0 0",
             "VINPS inps  0 {vcm + 0.13}",
             "VINNS inns  0 {vcm - 0.13}",
             "RINP  inps  inp 1k",
             "RINN  inns  inn 1k",
             "VSMPS smps  0 0",
             "RSMP  smps  sample 50",
             "XSWP  inp topp sample vdd 0 sample_switch",
             "XSWN  inn topn sample vdd 0 sample_switch",
             "XWTP  topp 0 cparasitic c=3f",
             "XWTN  topn 0 cparasitic c=3f"]
    comparator_load(lines)
    for (side, kind, plate), changes in controls.items():
        name = f"{side}{kind}{plate}"
        if not changes:
            lines.append(f"V{name.upper()} {name} 0 0")
            continue
        times, levels, level = [0.0], [0.0], 0.0
        for at, state in changes:
            times += [at, at + edge]
            levels += [level, state * corner.vdd]
            level = state * corner.vdd
        lines.append(f"V{name.upper()} {name} 0 {pwl(times, levels)}")
    for side in "pn":
        for plate, width in enumerate(PLATE_WIDTHS):
            lines.append(f"XD{side.upper()}{plate} {side}up{plate} {side}dn{plate} "
                         f"{side}{PLATE_PORTS[plate]} vref vcm vdd 0 plate_driver wcm={width}")
        plates = " ".join(f"{side}{port}" for port in PLATE_PORTS)
        lines.append(f"XA{side.upper()} top{side} {plates} hi lo lo hi lo lo hi vdd 0 cap_array")
    lines += [".ic v(topp)={vcm + 0.13} v(topn)={vcm - 0.13} v(xap.sub)={vcm + 0.13} v(xan.sub)={vcm - 0.13}",
              ".save v(topp) v(topn)"]

    steps = [*transient(stop), "let top_difference = v(topp) - v(topn)"]
    for step in range(len(MOVES)):
        at = SETTLE_FIRST + step * SETTLE_SPACING
        for tag, when in (("before", at - 1e-9), ("edge", at + LATCH_DELAY),
                          ("settled", at + SETTLE_SPACING - 1e-9)):
            steps += measure("tran", f"{tag}_value", f"find top_difference at={when:.6g}")
            steps += emit(f"{tag}_{step}", f"{tag}_value")
    return "\n".join(lines) + "\n" + control(steps)


def settle_figures(records):
    residue = []
    for step in range(len(MOVES)):
        before, edge, settled = values(records, [f"{tag}_{step}" for tag in ("before", "edge", "settled")])
        move = settled - before
        if abs(move) < 1e-4:
            raise BlockError(f"settle: step {step + 2} moved the top plates by only {move:.2e} V")
        residue.append((edge - settled) / move)
    residue += [residue[-1]] * (RESIDUE_STEPS - len(MOVES))
    return np.array(residue)


def vcm_leak_deck(header, netlist, corner):
    lines = [deck_head("VCM leakage of the plate drivers", header, netlist),
             "VDD   vdd   0 {vdd}",
             "VREF  vref  0 {vref}",
             "VCM   vcm   0 {vcm}",
             "VUP   up    0 0",
             "VDN   dn    0 {vdd}"]
    for plate, width in enumerate(PLATE_WIDTHS):
        lines += [f"VAM{plate} vcm cm{plate} 0",
                  f"XD{plate} up dn plate{plate} vref cm{plate} vdd 0 plate_driver wcm={width}"]
    steps = ["op"]
    steps += [line for plate in range(len(PLATES)) for line in emit(f"ground_{plate}", f"i(vam{plate})")]
    steps += ["alter vdn dc = 0", f"alter vup dc = {corner.vdd:g}", "op"]
    steps += [line for plate in range(len(PLATES)) for line in emit(f"vref_{plate}", f"i(vam{plate})")]
    return "\n".join(lines) + "\n" + control(steps)


def vcm_leak_figures(records):
    ground = values(records, [f"ground_{plate}" for plate in range(len(PLATES))])
    vref = values(records, [f"vref_{plate}" for plate in range(len(PLATES))])
    return ground, vref


# ============================================================================
# Whole set
# ============================================================================

DECKS = (
    ("weights",  weights_deck),
    ("charge",   charge_deck),
    ("switch",   switch_deck),
    ("offset",   offset_deck),
    ("noise",    noise_deck),
    ("settle",   settle_deck),
    ("vcm_leak", vcm_leak_deck),
)


def array_origin(netlist):
    """Whether the netlist holds the extracted cap_array or its schematic."""
    text = Path(netlist).read_text(errors="replace")
    return "extracted array" if "extracted by Magic" in text else "schematic array"


def extract(folder, header, netlist, corner):
    """Simulate every block at the corner of header and return Parameters.

    folder receives one subfolder per deck; header and netlist are the
    signoff header (models, seed, options, parameters) and the cells file;
    corner gives vdd, vref, vcm and temp, which must match the header.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    cpu = {}
    logs = {name: run_deck(folder, name, build(header, netlist, corner), cpu) for name, build in DECKS}
    print(f"blocks: total      {sum(cpu.values()):6.2f} s CPU", file=sys.stderr)

    arrays = weights_figures(read_records(logs["weights"]))
    charge = charge_figures(folder, corner)
    switch = switch_figures(read_records(logs["switch"]), folder)
    offset = offset_figures(read_records(logs["offset"]))
    noise = noise_figure(logs["noise"])
    residue = settle_figures(read_records(logs["settle"]))
    leak_ground, leak_vref = vcm_leak_figures(read_records(logs["vcm_leak"]))

    sides = {}
    for side in "pn":
        sides[side] = Side(
            plates=arrays[side]["plates"], trim128=arrays[side]["trim128"],
            trim64=arrays[side]["trim64"], sub_plates=arrays[side]["sub_plates"],
            split_coupling=arrays[side]["split_coupling"], main_node=arrays[side]["main_node"],
            sub_node=arrays[side]["sub_node"],
            grid=charge["grid"], qx=charge[side],
            open_grid=OPEN_INPUTS.copy(), open_charge=switch[side]["open_charge"],
            ron_grid=RON_INPUTS.copy(), ron=switch[side]["ron"],
            leak_input=LEAK_INPUTS.copy(), leak_top=LEAK_TOPS.copy(), leak=switch[side]["leak"])

    origin = array_origin(netlist)
    sources = {
        "plates": f"weights deck, AC on the top node, trim code 0, {origin}",
        "trim128": f"weights deck, codes 1, 2 and 4 less code 0, {origin}",
        "trim64": f"weights deck, codes 1, 2 and 4 less code 0, {origin}",
        "main_node": f"weights deck, split, trim elements and couplings taken off, {origin}",
        "sub_node": f"weights deck, AC on the sub-DAC node, split, couplings taken off, {origin}",
        "sub_plates": f"weights deck, AC on the sub-DAC node, split, {origin}",
        "split_coupling": f"weights deck, AC on the main top node, split, {origin}",
        "qx": "charge deck, transient walk less DC current, mean of both sides, schematic switch, preamp and latch",
        "ron": "switch deck, transient, top pin 10 mV above the input, schematic",
        "open_charge": "switch deck, transient onto 2.053 pF through 1 kohm, schematic",
        "leak": "switch deck, DC sweep with SAMPLE low, schematic",
        "offset": "offset deck, binary search to 20 uV, preamp and latch schematic",
        "noise": "noise deck, bench/noise.sp estimate, preamp and latch schematic",
        "residue": f"settle deck, steps 2 to 4 simulated, C64 figure for steps 5 to 10, {origin}",
        "vcm_leak_ground": "vcm_leak deck, DC operating point, plate at ground, schematic",
        "vcm_leak_vref": "vcm_leak deck, DC operating point, plate at VREF, schematic",
    }
    return Parameters(
        p=sides["p"], n=sides["n"],
        comparator=Comparator(offset_cm=np.array(OFFSET_LEVELS), offset=offset, noise=noise),
        drivers=Drivers(residue=residue, vcm_leak_ground=leak_ground, vcm_leak_vref=leak_vref),
        vref=corner.vref, vcm=corner.vcm, vdd=corner.vdd, temp=corner.temp,
        sources=sources)


def corner_from_environment():
    try:
        return Corner(vdd=float(os.environ["SIGNOFF_VDD"]), vref=float(os.environ["SIGNOFF_VREF"]),
                      vcm=float(os.environ["SIGNOFF_VCM"]), temp=float(os.environ["SIGNOFF_TEMP"]),
                      name=os.environ.get("SIGNOFF_CORNER", ""))
    except KeyError as missing:
        raise BlockError(f"{missing} not set") from None


def from_environment(subfolder="blocks"):
    """extract() in a command bench, from the SIGNOFF_* variables."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]) / subfolder
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BlockError(f"{missing} not set") from None
    return extract(folder, header, netlist, corner_from_environment())


def summary(parameters):
    """Printable lines of the main figures."""
    unit = parameters.p.plates[:6].sum() / 252
    lines = []
    for name, side in (("p", parameters.p), ("n", parameters.n)):
        lines += [
            f"{name} plates_cu     = {' '.join(f'{c / unit:.3f}' for c in side.plates)}",
            f"{name} trim128_cu    = {' '.join(f'{c / unit:.3f}' for c in side.trim128)}",
            f"{name} trim64_cu     = {' '.join(f'{c / unit:.3f}' for c in side.trim64)}",
            f"{name} main_node_ff  = {side.main_node * 1e15:.2f}",
            f"{name} sub_node_ff   = {side.sub_node * 1e15:.2f}",
            f"{name} qx_fc         = {side.qx.min() * 1e15:.2f} to {side.qx.max() * 1e15:.2f}",
            f"{name} ron_ohm       = {side.ron.min():.0f} to {side.ron.max():.0f}",
            f"{name} open_fc       = {side.open_charge.min() * 1e15:.3f} to {side.open_charge.max() * 1e15:.3f}",
            f"{name} leak_na       = {side.leak.min() * 1e9:.3f} to {side.leak.max() * 1e9:.3f}",
        ]
    comparator, drivers = parameters.comparator, parameters.drivers
    lines += [
        f"unit_ff         = {unit * 1e15:.3f}",
        f"offset_uv       = {' '.join(f'{o * 1e6:.1f}' for o in comparator.offset)}",
        f"noise_uv        = {comparator.noise * 1e6:.1f}",
        f"residue         = {' '.join(f'{r:.2e}' for r in drivers.residue)}",
        f"vcm_ground_na   = {' '.join(f'{i * 1e9:.3f}' for i in drivers.vcm_leak_ground)}",
        f"vcm_vref_na     = {' '.join(f'{i * 1e9:.4f}' for i in drivers.vcm_leak_vref)}",
    ]
    return lines


def main():
    try:
        parameters = from_environment()
    except BlockError as error:
        sys.exit(f"blocks: {error}")
    print("\n".join(summary(parameters)))


if __name__ == "__main__":
    main()
