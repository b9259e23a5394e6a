#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py  production trim on the model at one seed
# ----------------------------------------------------------------------------
"""Simulate the blocks at the corner and seed that signoff gives, then trim the model."""

import os
import sys
from pathlib import Path

# One thread a bench, numpy's too
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import dcrun  # noqa: E402
from model import blocks, trim  # noqa: E402
from model.converter import Converter  # noqa: E402


def main():
    folder, header, netlist = dcrun.environment("trim")
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)

    try:
        parameters = blocks.extract(folder / "blocks", header, netlist, blocks.corner_from_environment())
        converter = Converter(parameters)

        # The tester's noise draws follow the mismatch seed, so a sample repeats.
        result = trim.run_trim(converter, np.random.default_rng(1000 + seed),
                               vref=parameters.vref, vcm=parameters.vcm)
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"trim: {error}")

    low, high = result.full_scale
    print("# model, block parameters from the simulations above")
    print(f"trim128 = {result.words[0]}")
    print(f"trim64 = {result.words[1]}")
    print(f"dnl_before_lsb = {result.dnl_before_lsb:.4f}")
    print(f"predicted_dnl_lsb = {result.predicted_dnl_lsb:.4f}")
    print(f"dnl_lsb = {result.dnl_lsb:.4f}")
    print(f"inl_lsb = {result.inl_lsb:.4f}")
    print(f"full_scale_low_v = {low:.5f}")
    print(f"full_scale_high_v = {high:.5f}")
    print(f"tone_dbfs = {result.tone_dbfs:.3f}")
    print(f"end_codes = {result.end_codes}")
    print(f"sndr_db = {result.sndr_db:.3f}")

    np.savez_compressed(folder / "trim_record.npz",
                        counts_before=result.before.counts, counts_after=result.after.counts,
                        sine_codes=result.sine_codes, words=np.array(result.words),
                        full_scale=np.array(result.full_scale))


if __name__ == "__main__":
    main()
