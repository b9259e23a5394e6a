#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dc_order.py  fine DC steps: codes that fall back or skip
# ----------------------------------------------------------------------------
"""Read codes.txt of a fine DC-step run and print order_errors."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dc_post  # noqa: E402


def order_errors(inputs, codes):
    """Neighbouring inputs whose codes decrease or step by more than one."""
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("inputs do not rise")
    steps = np.diff(codes)
    return int(np.count_nonzero((steps < 0) | (steps > 1)))


def check_straddles(codes, through):
    """The sequence must reach below and up to the given code, or it tests nothing there."""
    if codes.min() >= through or codes.max() < through:
        raise ValueError(f"codes {codes.min()} to {codes.max()} do not cross into code {through}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", nargs="?", help="codes.txt (default: $SIGNOFF_DIR/codes.txt)")
    parser.add_argument("--through", type=int, required=True, help="code the steps must cross into")
    args = parser.parse_args()

    path = args.codes or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "codes.txt")
    try:
        inputs, codes = dc_post.read_codes(path)
        if len(inputs) != 8:
            raise ValueError(f"{path}: {len(inputs)} results, 8 expected")
        check_straddles(codes, args.through)
        errors = order_errors(inputs, codes)
    except (OSError, ValueError) as error:
        sys.exit(f"dc_order: {error}")

    print("codes " + " ".join(str(code) for code in codes))
    print(f"order_errors = {errors}")


if __name__ == "__main__":
    main()
