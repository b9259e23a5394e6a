# ----------------------------------------------------------------------------
# dcrun.py  command-testbench setup and whole-converter DC decks
# ----------------------------------------------------------------------------
"""Shared steps of the command testbenches that signoff runs at each corner."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()


def environment(name):
    """(run folder, header, netlist) from signoff, or exit with the missing name."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        sys.exit(f"{name}: {missing} not set")


def write_deck(folder, header, netlist, name, title, parameters, inputs=ROOT / "bench/dcsteps.inc"):
    """Whole-converter deck of eight DC inputs, with the .param lines given.

    inputs is the include that sets the eight inputs: rising steps from vfirst
    and vstep by default, or the DC-input set in jumps (bench/dcjumps.inc).
    """
    top = (ROOT / "circuit/escmerge.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "escmerge.spice").write_text(top)
    deck = folder / f"{name}.sp"
    deck.write_text(
        f"{title}\n"
        f".include {header}\n"
        f".include {netlist}\n"
        f".include {folder / 'escmerge.spice'}\n"
        + "".join(f"{line}\n" for line in parameters)
        + f".include {inputs}\n"
        f".include {ROOT / 'bench/dcread.inc'}\n"
        f".include {ROOT / 'bench/fixture.inc'}\n"
        ".end\n"
    )
    return deck


def run_deck(folder, deck, name):
    """Run the deck in its folder and return the path of codes.txt, or exit."""
    codes = folder / "codes.txt"
    codes.unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        sys.exit(f"{name}: ngspice exited with {run.returncode}, see {folder / (name + '.log')}")
    return codes
