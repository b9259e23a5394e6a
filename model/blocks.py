# ----------------------------------------------------------------------------
# blocks.py  block simulations that fill the model parameters
# ----------------------------------------------------------------------------
"""Run the short block testbenches in ngspice and return model Parameters.

Each block deck is a plain ngspice deck in model/decks. extract(folder, header,
netlist, corner) copies every deck into its own subfolder of folder, beside a
setup.inc that includes the signoff header, the cells and the plate widths (and
the grid includes that some decks read), runs each once, and raises BlockError
when a deck fails or a figure is missing or not finite. from_environment() does
the same with the SIGNOFF_* variables of a command bench.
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

from model.parameters import MAIN_UNITS, PLATES, Comparator, Drivers, Parameters, Side  # noqa: E402

# ============================================================================
# Settings
# ============================================================================

PLATE_PORTS    = ("b128", "b64", "b32", "b16", "b8", "b4", "b2", "bd1", "bd0")
DECKS_FOLDER   = ROOT / "model/decks"
PLATE_WIDTHS   = ROOT / "bench/plate_widths.inc"
ARRAY_LOAD     = 2.05e-12     # held array seen by the opening switch
WIRE_LOAD      = 3e-15        # top-node routing of the top level
CHARGE_STEP    = 0.1          # top-node grid, volts
CHARGE_BELOW   = 7            # grid points below VCM (0.5 V down to -0.2 V)
CHARGE_ABOVE   = 7            # grid points above VCM (up to 1.2 V)
RON_INPUTS     = np.round(np.arange(0.0, 1.001, 0.1), 3)
RON_DELTA      = 0.01
OPEN_INPUTS    = np.round(np.arange(0.0, 1.001, 0.1), 3)
LEAK_INPUTS    = np.round(np.arange(-0.1, 1.001, 0.1), 3)
LEAK_TOPS      = np.round(np.arange(-0.1, 1.101, 0.1), 3)
OFFSET_LEVELS  = (0.25, 0.55) # as in the offset deck
OFFSET_SPAN    = 0.02
MERGE_LEVELS   = np.round(np.arange(-0.1, 1.101, 0.1), 3)
RESIDUE_STEPS  = 9            # moves of steps 2 to 10, each read by the settle deck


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


SETUP = """\
* ----------------------------------------------------------------------------
* setup.inc  corner and cells of this run, written by model/blocks.py
* ----------------------------------------------------------------------------

.include {header}
.include {netlist}
.include {widths}
"""


def deck_source(name):
    """Text of a block deck, with the noise testbench's cell includes put in setup.inc."""
    if name == "noise":
        text = (ROOT / "bench/noise.sp").read_text()
        lines = text.splitlines()
        body = [line for line in lines[1:] if not line.lower().startswith(".include ../circuit")]
        if "input_noise_uv" not in text:
            raise BlockError("bench/noise.sp no longer prints input_noise_uv")
        return "\n".join([lines[0], ".include setup.inc", *body]) + "\n"
    return (DECKS_FOLDER / f"{name}.sp").read_text()


def run_deck(folder, name, setup, includes, cpu_log):
    """Copy one deck beside its setup and grid includes, run it, return its log text."""
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{name}.sp"
    deck.write_text(deck_source(name))
    (work / "setup.inc").write_text(setup)
    for file_name, text in includes.items():
        (work / file_name).write_text(text)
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
                  "iteration limit reached", "no such vector", "Error"):
        if both.count(fatal) > (repeats if fatal in RECOVERABLE else 0):
            raise BlockError(f"{name}: ngspice reports '{fatal}', see {log_path} and {error_path}")
    return output


def pwl(times, levels):
    pairs = " ".join(f"{t:.6g} {v:.6g}" if isinstance(v, float) else f"{t:.6g} {v}"
                     for t, v in zip(times, levels))
    return f"pwl({pairs})"


def generated(name, lines):
    """Text of a grid include, marked as written by this module."""
    return "\n".join(["* " + "-" * 76,
                      f"* {name}  generated by model/blocks.py, do not edit",
                      "* " + "-" * 76, "", *lines]) + "\n"


# ============================================================================
# Deck 1: array weights and trim elements
# ============================================================================

TRIM_CODES = (0, 1, 2, 4)     # as in the weights deck


def weights_figures(records):
    """Plates, trim elements and node capacitances of each side."""
    result = {}
    for side in "pn":
        def row(tag):
            return values(records, [f"{tag}_{side}_{port}" for port in PLATE_PORTS])

        merged = {code: row(f"merged{code}") for code in TRIM_CODES}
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
# The charge deck walks both top nodes over the grid in one transient (0.5 ns
# ramp, 3 ns hold a point) and sweeps the same grid at DC; the walk is written
# here, because it follows the grid.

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


def charge_include(corner):
    grid = charge_grid(corner)
    walk = charge_walk(len(grid))
    times, top_p, top_n = [0.0], [grid[walk[0][0]]], [grid[walk[0][1]]]
    period = CHARGE_RAMP + CHARGE_HOLD
    for k, (i, j) in enumerate(walk):
        if k:
            times += [(k - 1) * period + CHARGE_HOLD + CHARGE_RAMP, k * period + CHARGE_HOLD]
            top_p += [grid[i]] * 2
            top_n += [grid[j]] * 2
    return generated("charge_walk.inc", [
        f"* Serpentine walk over the top-node grid at VCM = {corner.vcm:g} V",
        f"VTOPP topp  0 {pwl(times, top_p)}",
        f"VTOPN topn  0 {pwl(times, top_n)}",
        "",
        "* DC sweep of the same grid (the high end has half a step of margin) and the walk's end",
        f".csparam grid_low={grid[0]:g} grid_high={grid[-1] + CHARGE_STEP / 2:g} grid_step={CHARGE_STEP:g}",
        f".csparam walk_stop={times[-1]:.6g}"])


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

    # Both sides take the mean, because the walk crosses the diagonal in another
    # direction for each side; the preamp's mismatch is carried by the offset.
    mean = 0.5 * (qp + qn)
    return dict(grid=grid, p=mean, n=mean.copy())


# ============================================================================
# Deck 3: sampling switch
# ============================================================================
# The switch deck's input steps, grids and read times are written here.

RON_START  = 20e-9
RON_STEP   = 20e-9
OPEN_CYCLE = 90e-9
OPEN_RISE  = 5e-9
OPEN_FALL  = 65e-9
OPEN_READ  = 85e-9


def switch_include():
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
        sample_levels += [0.0, "{vdd}", "{vdd}", 0.0]
    topr_levels = [v + RON_DELTA for v in ron_levels]
    leak_top_step = LEAK_TOPS[1] - LEAK_TOPS[0]
    leak_in_step = LEAK_INPUTS[1] - LEAK_INPUTS[0]
    return generated("switch_steps.inc", [
        "* On-resistance pair: input steps, top pin forced above each",
        f"VINR  inr   0 dc 0.5 {pwl(ron_times, ron_levels)}",
        f"VTOPR topr  0 dc 0.5 {pwl(ron_times, topr_levels)}",
        f".param ron_start={RON_START:g}",
        f".csparam ron_start={RON_START:g} ron_step={RON_STEP:g} ron_count={len(RON_INPUTS)} "
        f"ron_delta={RON_DELTA:g}",
        "",
        "* Opening pair: one track and opening a cycle for each input",
        f"VINO  ino   0 {pwl(open_times, open_levels)}",
        f"VSMO  smos  0 {pwl(sample_times, sample_levels)}",
        f".param load={ARRAY_LOAD + WIRE_LOAD:g}",
        f".csparam open_cycle={OPEN_CYCLE:g} open_read={OPEN_READ:g} open_count={len(OPEN_INPUTS)} "
        f"switch_stop={len(OPEN_INPUTS) * OPEN_CYCLE:.6g}",
        "",
        "* Leakage grid, held top pin against input (the high ends have half a step of margin)",
        f".csparam leak_top_low={LEAK_TOPS[0]:g} leak_top_high={LEAK_TOPS[-1] + leak_top_step / 2:g} "
        f"leak_top_step={leak_top_step:g}",
        f".csparam leak_in_low={LEAK_INPUTS[0]:g} leak_in_high={LEAK_INPUTS[-1] + leak_in_step / 2:g} "
        f"leak_in_step={leak_in_step:g}"])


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
# Deck 6: charge of the merging switch
# ============================================================================
# The merge deck holds both nodes of each array at each level and closes the
# merging switch once per level. Its levels and read windows are written here.

MERGE_CYCLE  = 12e-9
MERGE_RAMP   = 0.5e-9
MERGE_RISE   = 3e-9           # MERGE rises this long into each cycle
MERGE_FALL   = 9e-9
MERGE_BEFORE = 0.5e-9         # read window around the rise
MERGE_AFTER  = 5e-9


def merge_include():
    times, levels, merge_times, merge_levels = [0.0], [MERGE_LEVELS[0]], [0.0], [0.0]
    for k, level in enumerate(MERGE_LEVELS):
        begin = k * MERGE_CYCLE
        if k:
            times += [begin, begin + MERGE_RAMP]
            levels += [MERGE_LEVELS[k - 1], level]
        merge_times += [begin + MERGE_RISE, begin + MERGE_RISE + 0.2e-9,
                        begin + MERGE_FALL, begin + MERGE_FALL + 0.2e-9]
        merge_levels += [0.0, "{vdd}", "{vdd}", 0.0]
    walk = pwl(times, levels)
    return generated("merge_steps.inc", [
        "* Both nodes of each array at each level in turn",
        f"VTOPP topp    0 {walk}",
        f"VSUBP xap.sub 0 {walk}",
        f"VTOPN topn    0 {walk}",
        f"VSUBN xan.sub 0 {walk}",
        "",
        "* MERGE closes the switch once per level, as the logic's bridge drives it",
        f"VMRG  merge   0 {pwl(merge_times, merge_levels)}",
        "",
        f".csparam merge_count={len(MERGE_LEVELS)} merge_cycle={MERGE_CYCLE:g} merge_rise={MERGE_RISE:g}",
        f".csparam merge_before={MERGE_BEFORE:g} merge_after={MERGE_AFTER:g} "
        f"merge_stop={len(MERGE_LEVELS) * MERGE_CYCLE:.6g}"])


def merge_figures(records):
    """Charge that the closing switch puts on each side's merged node, against its level."""
    result = {}
    for side in "pn":
        # the sources take what the switch puts on the nodes
        charge = values(records, [f"merge_{side}_{k}" for k in range(len(MERGE_LEVELS))])
        if np.any(np.abs(charge) > 1e-13):
            raise BlockError(f"merge {side}: {np.abs(charge).max():.2e} C is no switch charge")
        result[side] = charge
    return result


# ============================================================================
# Deck 4: comparator offset and noise
# ============================================================================
# The noise deck is the noise testbench itself with the cells of this run in
# place of its includes.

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

def settle_figures(records):
    residue = []
    for step in range(RESIDUE_STEPS):
        before, edge, settled = values(records, [f"{tag}_{step}" for tag in ("before", "edge", "settled")])
        move = settled - before
        if abs(move) < 1e-4:
            raise BlockError(f"settle: step {step + 2} moved the top plates by only {move:.2e} V")
        # still to come at the edge, so an overshoot reads negative
        residue.append((settled - edge) / move)
    return np.array(residue)


def vcm_leak_figures(records):
    ground = values(records, [f"ground_{plate}" for plate in range(len(PLATES))])
    vref = values(records, [f"vref_{plate}" for plate in range(len(PLATES))])
    return ground, vref


# ============================================================================
# Whole set
# ============================================================================

DECKS = ("weights", "charge", "switch", "offset", "noise", "settle", "vcm_leak", "merge")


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
    setup = SETUP.format(header=header, netlist=netlist, widths=PLATE_WIDTHS)
    includes = {"charge": {"charge_walk.inc": charge_include(corner)},
                "switch": {"switch_steps.inc": switch_include()},
                "merge": {"merge_steps.inc": merge_include()}}
    cpu = {}
    logs = {name: run_deck(folder, name, setup, includes.get(name, {}), cpu) for name in DECKS}
    print(f"blocks: total      {sum(cpu.values()):6.2f} s CPU", file=sys.stderr)

    arrays = weights_figures(read_records(logs["weights"]))
    charge = charge_figures(folder, corner)
    switch = switch_figures(read_records(logs["switch"]), folder)
    offset = offset_figures(read_records(logs["offset"]))
    noise = noise_figure(logs["noise"])
    residue = settle_figures(read_records(logs["settle"]))
    leak_ground, leak_vref = vcm_leak_figures(read_records(logs["vcm_leak"]))
    merge = merge_figures(read_records(logs["merge"]))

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
            leak_input=LEAK_INPUTS.copy(), leak_top=LEAK_TOPS.copy(), leak=switch[side]["leak"],
            merge_grid=MERGE_LEVELS.copy(), merge_charge=merge[side])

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
        "residue": f"settle deck, the move of each step from 2 to 10 at its next latch edge, {origin}",
        "vcm_leak_ground": "vcm_leak deck, DC operating point, plate at ground, schematic",
        "vcm_leak_vref": "vcm_leak deck, DC operating point, plate at VREF, schematic",
        "merge_charge": f"merge deck, both nodes held, MERGE rising with a 200 ps edge, {origin}",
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
    unit = parameters.p.plates[:6].sum() / MAIN_UNITS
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
            f"{name} merge_fc      = {side.merge_charge.min() * 1e15:.3f} to {side.merge_charge.max() * 1e15:.3f}",
        ]
    comparator, drivers = parameters.comparator, parameters.drivers
    lines += [
        f"unit_ff         = {unit * 1e15:.3f}",
        f"offset_uv       = {' '.join(f'{o * 1e6:.1f}' for o in comparator.offset)}",
        f"noise_uv        = {comparator.noise * 1e6:.1f}",
        *(f"residue_step{step:<4d}= {r:.2e}" for step, r in enumerate(drivers.residue, 2)),
        f"vcm_ground_na   = {' '.join(f'{i * 1e9:.3f}' for i in drivers.vcm_leak_ground)}",
        f"vcm_vref_na     = {' '.join(f'{i * 1e9:.4f}' for i in drivers.vcm_leak_vref)}",
    ]
    return lines


NOMINAL = Corner(vdd=1.2, vref=1.0, vcm=0.5, temp=27.0, name="typ")


def write_includes(folder, corner=NOMINAL):
    """The grid includes of the decks, as a hand run in model/decks reads them."""
    folder = Path(folder)
    (folder / "charge_walk.inc").write_text(charge_include(corner))
    (folder / "switch_steps.inc").write_text(switch_include())
    (folder / "merge_steps.inc").write_text(merge_include())


def main():
    if sys.argv[1:2] == ["--includes"]:
        write_includes(sys.argv[2] if len(sys.argv) > 2 else DECKS_FOLDER)
        return
    try:
        parameters = from_environment()
    except BlockError as error:
        sys.exit(f"blocks: {error}")
    print("\n".join(summary(parameters)))


if __name__ == "__main__":
    main()
