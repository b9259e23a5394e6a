#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dc10.py  DC-input set, 10-bit, on the transistors
# ----------------------------------------------------------------------------
"""Run the whole converter on the DC-input set at the corner signoff gives and print its linearity."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dc_post  # noqa: E402

ROOT = Path.cwd()


def write_deck(folder, header, netlist):
    top = (ROOT / "circuit/escmerge.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "escmerge.spice").write_text(top)
    deck = folder / "dc10.sp"
    deck.write_text(
        "escmerge DC-input set, 10-bit\n"
        f".include {header}\n"
        f".include {netlist}\n"
        f".include {folder / 'escmerge.spice'}\n"
        ".param tclk=62.5n res8=0\n"
        f".include {ROOT / 'bench/dcinputs.inc'}\n"
        f".include {ROOT / 'bench/dcsteps.inc'}\n"
        f".include {ROOT / 'bench/dcread.inc'}\n"
        f".include {ROOT / 'bench/fixture.inc'}\n"
        ".end\n"
    )
    return deck


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vref = float(os.environ["SIGNOFF_VREF"])
    except KeyError as missing:
        sys.exit(f"dc10: {missing} not set")

    deck = write_deck(folder, header, netlist)
    codes = folder / "codes.txt"
    codes.unlink(missing_ok=True)
    with open(folder / "dc10.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        sys.exit(f"dc10: ngspice exited with {run.returncode}, see {folder / 'dc10.log'}")

    try:
        inputs, values = dc_post.read_codes(codes)
        for vin, code in zip(inputs, values):
            print(f"input {vin:+.4f} V reads {code}")
        dc_post.report(inputs, values, 10, vref)
    except (OSError, ValueError) as error:
        sys.exit(f"dc10: {error}")


if __name__ == "__main__":
    main()
