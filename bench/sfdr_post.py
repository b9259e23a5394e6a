#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sfdr_post.py  SFDR and device stress of the sampling switch
# ----------------------------------------------------------------------------
"""Read what bench/sfdr.sp wrote in $SIGNOFF_DIR and print sfdr_db and stress_margin_v."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "circuit" / "sample_switch.spice"
DECK = ROOT / "bench" / "sfdr.sp"

HELD_FILE = "sfdr_held.txt"
STRESS_FILES = ("sfdr_stress_tone.txt", "sfdr_stress_ramp.txt")
SAMPLES = 64
MOS_MODELS = {"sg13_lv_nmos": False, "sg13_lv_pmos": True}
FORWARD_LIMIT = 0.3


class PostError(Exception):
    pass


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def read_table(path):
    """Return (names, rows) of a wrdata file written with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise PostError(f"{path}: no data")
    names = lines[0].split()
    try:
        rows = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as err:
        raise PostError(f"{path}: unreadable number ({err})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise PostError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise PostError(f"{path}: non-finite value")
    return names, rows


def column(names, rows, name):
    if name not in names:
        raise PostError(f"no column {name}")
    return rows[:, names.index(name)]


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def sfdr_db(samples):
    """Carrier over the largest other bin, coherent record, no window."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 8:
        raise PostError(f"{samples.size} samples, too few for a spectrum")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))[1:samples.size // 2 + 1]
    carrier = int(np.argmax(spectrum))
    spurs = np.delete(spectrum, carrier)
    if spectrum[carrier] <= 0:
        raise PostError("no tone in the record")
    return 20 * np.log10(spectrum[carrier] / max(spurs.max(), 1e-30 * spectrum[carrier]))


# ----------------------------------------------------------------------------
# Device stress
# ----------------------------------------------------------------------------

def parse_devices(text):
    """MOS instances of the sample_switch subcircuit: (name, d, g, s, b, is_pmos)."""
    devices, ports, inside = [], [], False
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "sample_switch":
            inside, ports = True, words[2:]
            continue
        if words[0].lower() == ".ends":
            inside = False
        if inside and words[0].upper().startswith("X") and len(words) > 5 and words[5] in MOS_MODELS:
            devices.append((words[0].lower(), *[w.lower() for w in words[1:5]], MOS_MODELS[words[5]]))
    if not devices:
        raise PostError("no MOS device found in sample_switch")
    return [p.lower() for p in ports], devices


def parse_instances(text):
    """sample_switch instances of the deck: {instance: [port nets]}."""
    found = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].upper().startswith("X") and words[-1] == "sample_switch":
            found[words[0].lower()] = [w.lower() for w in words[1:-1]]
    if not found:
        raise PostError("no sample_switch instance in the deck")
    return found


def device_margins(names, rows, ports, devices, instance, nets):
    """Supply minus the largest |Vgs|, |Vgd|, |Vds| of each device, forward junctions negative."""
    lower = [n.lower() for n in names]
    local = dict(zip(ports, nets))

    def wave(node):
        net = local.get(node, f"{instance}.{node}")
        if net in ("0", "gnd"):
            return np.zeros(rows.shape[0])
        key = f"v({net})"
        if key not in lower:
            raise PostError(f"no column {key}")
        return rows[:, lower.index(key)]

    supply = wave("vdd")
    margins = []
    for name, d, g, s, b, is_pmos in devices:
        vd, vg, vs, vb = wave(d), wave(g), wave(s), wave(b)
        stress = np.max(np.abs(np.vstack([vg - vs, vg - vd, vd - vs])), axis=0)
        margin = float(np.min(supply - stress))
        forward = np.maximum(vs - vb, vd - vb) if is_pmos else np.maximum(vb - vs, vb - vd)
        excess = float(forward.max()) - FORWARD_LIMIT
        if excess > 0:
            margin = min(margin, -excess)
        margins.append((margin, f"{instance}.{name}"))
    return margins


def worst(margins):
    """The smallest margin and the device that has it."""
    if not margins:
        raise PostError("no device margins")
    return min(margins, key=lambda item: item[0])


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    names, rows = read_table(folder / HELD_FILE)
    for name in ("early", "late"):
        held = column(names, rows, name)
        if held.size != SAMPLES:
            raise PostError(f"{HELD_FILE}: {held.size} samples, expected {SAMPLES}")
    sfdr = min(sfdr_db(column(names, rows, "early")), sfdr_db(column(names, rows, "late")))

    ports, devices = parse_devices(CELL.read_text())
    instances = parse_instances(DECK.read_text())
    margins = []
    for file_name in STRESS_FILES:
        names, rows = read_table(folder / file_name)
        for instance, nets in instances.items():
            margins += device_margins(names, rows, ports, devices, instance, nets)
    margin, device = worst(margins)

    print(f"worst device: {device}")
    print(f"sfdr_db = {sfdr:.2f}")
    print(f"stress_margin_v = {margin:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PostError, OSError) as err:
        print(f"sfdr_post: {err}", file=sys.stderr)
        sys.exit(1)
