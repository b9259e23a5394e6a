#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ramp.py  untrimmed tester ramp and merging orders on the model
# ----------------------------------------------------------------------------
"""Simulate the blocks at the corner that signoff gives, then ramp the model at trim code 4."""

import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import dcrun  # noqa: E402
from model import blocks, orders, trim  # noqa: E402
from model.converter import Array, Converter  # noqa: E402

LETTER_RAMP = 1 << 18


def main():
    folder, header, netlist = dcrun.environment("ramp")

    try:
        parameters = blocks.extract(folder / "blocks", header, netlist, blocks.corner_from_environment())
        converter = Converter(parameters)
        rng = np.random.default_rng(1)

        # ====================================================================
        # Tester ramp at the nominal words
        # ====================================================================

        vdiff, step = trim.ramp(parameters.vref)
        codes = trim.convert_record(converter, vdiff, 4, 4, rng, parameters.vcm)
        counts = trim.histogram(codes)
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"ramp: {error}")

    missing = int(np.count_nonzero(counts[trim.INNER] == 0))
    print("# model at trim code 4, block parameters from the simulations above")
    print(f"missing_codes = {missing}")
    if missing == 0:
        linearity = trim.linearity(counts)
        low, high = trim.end_transitions(counts, vdiff[0], step)
        print(f"dnl_lsb = {linearity.dnl_lsb:.4f}")
        print(f"inl_lsb = {linearity.inl_lsb:.4f}")
        print(f"full_scale_low_v = {low:.5f}")
        print(f"full_scale_high_v = {high:.5f}")
        for code in (255, 256, 767, 768):
            print(f"# code {code} is {1 + linearity.dnl[code]:.3f} LSB wide")
    else:
        # The histogram check refuses missing codes, so the code density is read directly.
        inner = counts[trim.INNER]
        print(f"dnl_lsb = {np.max(np.abs(inner / inner.mean() - 1)):.4f}")
        gaps = np.flatnonzero(counts == 0)
        print(f"# missing codes {' '.join(str(code) for code in gaps[:16])}")

    # ========================================================================
    # Merging orders on the extracted parasitic
    # ========================================================================

    array = Array(parameters.p, 4, 4)
    unit = array.plates.sum() / orders.UNITS
    cp_units = (array.total + array.slope - array.plates.sum()) / unit
    print(f"cp_ff = {cp_units * unit * 1e15:.2f}")
    print(f"alpha = {orders.UNITS / (orders.UNITS + cp_units):.5f}")

    built = orders.threshold_errors(orders.BUILT_CONNECTED, cp_units)
    letter = orders.threshold_errors(orders.LETTER_CONNECTED, cp_units)
    print("# comparison  built_lsb  letter_lsb   (threshold error at full scale, linear node)")
    for index, (mine, theirs) in enumerate(zip(built, letter)):
        print(f"# {index + 2:10d}  {mine:9.3f}  {theirs:10.2f}")
    print(f"threshold_error_lsb = {max(built):.4f}")
    print(f"letter_threshold_error_lsb = {max(letter):.2f}")

    fine = np.linspace(-1, 1, LETTER_RAMP) * 0.999
    reached, inl = orders.ramp_figures(orders.letter_convert(fine, cp_units, parameters.vcm), fine)
    print(f"letter_codes = {reached}")
    print(f"letter_inl_lsb = {inl:.1f}")


if __name__ == "__main__":
    main()
