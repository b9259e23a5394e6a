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


STOPPED = "Timestep too small"
READ = "bench/dcread.inc"


def run_deck(folder, deck, name):
    """Run the deck in its folder and return the path of codes.txt, or exit.

    A transient that stops on a time step too small is run once more with its
    step held under 0.5 ns, which is noted in the output. Such stops come from
    the solver at a latch edge and move with any change to the time-step
    history, so a second run with another history gets through.
    """
    codes = folder / "codes.txt"
    log_path = folder / f"{name}.log"
    for attempt in range(2):
        codes.unlink(missing_ok=True)
        with open(log_path, "w") as log:
            run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        if run.returncode != 0:
            sys.exit(f"{name}: ngspice exited with {run.returncode}, see {log_path}")
        if STOPPED not in log_path.read_text(errors="replace") or attempt:
            return codes
        print(f"# {name}: the transient stopped on a time step too small, see {name}_stopped.log; "
              "repeated with a 0.5 ns step limit")
        log_path.rename(folder / f"{name}_stopped.log")
        capped = (ROOT / READ).read_text().replace("tran 1n $&tstop_c", "tran 1n $&tstop_c 0 0.5n")
        if capped == (ROOT / READ).read_text():
            sys.exit(f"{name}: no transient line to cap in {READ}")
        (folder / "dcread_capped.inc").write_text(capped)
        deck.write_text(deck.read_text().replace(str(ROOT / READ), str(folder / "dcread_capped.inc")))
    return codes
