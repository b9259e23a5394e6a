#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dc_768.py  fine DC steps through codes 767/768 at the trimmed words
# ----------------------------------------------------------------------------
"""Trim the model at the corner signoff gives, then step the transistors through code 768 at those words."""

import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import dc_order  # noqa: E402
import dc_post  # noqa: E402
import dcrun  # noqa: E402
import trim as trim_bench  # noqa: E402  bench/trim.py, not model.trim
from model import blocks, trim  # noqa: E402
from model.converter import Converter  # noqa: E402

# On the extracted array the full scale is 0.963 to 0.968 V over the corners, so
# the 767/768 transition lies near +0.482 V. The second comparison tests this
# input against VCM itself, so a sag of VCM moves it by the whole of the sag.
FIRST = 0.4776
STEP = 1.4e-3


def main():
    folder, header, netlist = dcrun.environment("dc_768")

    # ========================================================================
    # Production trim on the model at this corner
    # ========================================================================

    try:
        parameters = blocks.extract(folder / "blocks", header, netlist, blocks.corner_from_environment())
        banks, _ = trim_bench.nominal_banks(folder / "nominal", header, netlist)
        result = trim.run_trim(Converter(parameters), np.random.default_rng(1), banks=banks,
                               vref=parameters.vref, vcm=parameters.vcm)
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"dc_768: model: {error}")
    print(f"# production trim on the model chose TRIM128 = {result.words[0]}, TRIM64 = {result.words[1]}")
    print(f"trim128 = {result.words[0]}")
    print(f"trim64 = {result.words[1]}")

    # ========================================================================
    # Transistors at those words
    # ========================================================================

    deck = dcrun.write_deck(folder, header, netlist, "dc_768", "escmerge fine DC steps through codes 767/768",
                            [".param tclk=62.5n res8=0",
                             f".param trim128={result.words[0]} trim64={result.words[1]}",
                             f".param vstep={STEP} vfirst={FIRST}"])
    codes = dcrun.run_deck(folder, deck, "dc_768")

    try:
        inputs, values = dc_post.read_codes(codes)
        if len(inputs) != 8:
            raise ValueError(f"{codes}: {len(inputs)} results, 8 expected")
        dc_order.check_straddles(values, 768)
        errors = dc_order.order_errors(inputs, values)
    except (OSError, ValueError) as error:
        sys.exit(f"dc_768: {error}")
    print("# transistors, extracted array, at the words above")
    print("codes " + " ".join(str(code) for code in values))
    print(f"order_errors = {errors}")


if __name__ == "__main__":
    main()
