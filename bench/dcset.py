#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dcset.py  DC-input set on the transistors, by mode and clock
# ----------------------------------------------------------------------------
"""Run the whole converter on the DC-input set in jumps at the corner signoff gives."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dc_post  # noqa: E402
import dcrun  # noqa: E402


def convert_set(name, bits, period="62.5n"):
    """Convert the DC-input set in jumps on the transistors and print its figures.

    Returns (folder, header, netlist, vref, inputs, codes), or exits when a
    run or its codes fail.
    """
    folder, header, netlist = dcrun.environment(name)
    try:
        vref = float(os.environ["SIGNOFF_VREF"])
    except KeyError as missing:
        sys.exit(f"{name}: {missing} not set")

    res8 = 1 if bits == 8 else 0
    deck = dcrun.write_deck(folder, header, netlist, name,
                            f"escmerge DC-input set, {bits}-bit, CLK period {period}",
                            [f".param tclk={period} res8={res8}", ".param trim128=4 trim64=4"],
                            inputs=dcrun.ROOT / "bench/dcjumps.inc")
    codes = dcrun.run_deck(folder, deck, name)

    try:
        inputs, values = dc_post.read_codes(codes)
        print("# transistors, extracted array")
        for vin, code in zip(inputs, values):
            print(f"input {vin:+.4f} V reads {code}")
        dc_post.report(inputs, values, bits, vref)
    except (OSError, ValueError) as error:
        sys.exit(f"{name}: {error}")
    return folder, header, netlist, vref, inputs, values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", help="testbench name, for the deck and its log")
    parser.add_argument("--bits", type=int, choices=(8, 10), required=True)
    parser.add_argument("--period", default="62.5n", help="CLK period, a SPICE value")
    args = parser.parse_args()
    convert_set(args.name, args.bits, args.period)


if __name__ == "__main__":
    main()
