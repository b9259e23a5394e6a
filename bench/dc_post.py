#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dc_post.py  DC-input set: best-fit INL, offset and gain error
# ----------------------------------------------------------------------------
"""Read codes.txt of a DC-input run and print inl_lsb, offset_lsb, gain_error_lsb."""

import argparse
import os
import sys

import numpy as np


def read_codes(path):
    """Return (inputs, codes) from lines of 'input_v code'; any other line is an error."""
    inputs, codes = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            fields = line.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: unreadable line '{line}'")
            inputs.append(float(fields[0]))
            codes.append(int(round(float(fields[1]))))
    if len(inputs) < 3:
        raise ValueError(f"{path}: {len(inputs)} points, at least 3 needed")
    return np.array(inputs), np.array(codes)


def to_mode(codes, bits):
    """Codes of the 10-bit result register in the given mode."""
    if bits == 10:
        return codes
    if np.any(codes % 4):
        raise ValueError("8-bit result with DOUT[1:0] not zero")
    return codes // 4


def linearity(inputs, codes, bits, vref):
    """Largest distance from the best-fit line, offset and full-scale gain error, in LSB."""
    lsb = 2.0 * vref / 2**bits
    centre = 2 ** (bits - 1) - 0.5
    slope, intercept = np.polyfit(inputs, codes, 1)
    inl = np.max(np.abs(codes - (intercept + slope * inputs)))
    offset = intercept - centre
    gain_error = (slope * lsb - 1.0) * 2 ** (bits - 1)
    return inl, offset, gain_error


def report(inputs, codes, bits, vref):
    """Print the figures of one run."""
    inl, offset, gain_error = linearity(inputs, to_mode(codes, bits), bits, vref)
    print(f"inl_lsb = {inl:.3f}")
    print(f"offset_lsb = {offset:.3f}")
    print(f"gain_error_lsb = {gain_error:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", nargs="?", help="codes.txt (default: $SIGNOFF_DIR/codes.txt)")
    parser.add_argument("--bits", type=int, choices=(8, 10), default=10)
    parser.add_argument("--vref", type=float, default=None)
    args = parser.parse_args()

    path = args.codes or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "codes.txt")
    vref = args.vref if args.vref is not None else os.environ.get("SIGNOFF_VREF")
    if vref is None:
        sys.exit("dc_post: no VREF given")
    try:
        inputs, codes = read_codes(path)
        report(inputs, codes, args.bits, float(vref))
    except (OSError, ValueError) as error:
        sys.exit(f"dc_post: {error}")


if __name__ == "__main__":
    main()
