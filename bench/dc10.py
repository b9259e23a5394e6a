#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dc10.py  DC-input set, 10-bit, on the transistors
# ----------------------------------------------------------------------------
"""Run the whole converter and the model on the DC-input set at the corner signoff gives."""

import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import dcset  # noqa: E402
from model import blocks  # noqa: E402
from model.converter import Converter  # noqa: E402


def main():
    folder, header, netlist, _, inputs, values = dcset.convert_set("dc10", 10)

    # ========================================================================
    # Model on the same inputs
    # ========================================================================

    try:
        parameters = blocks.extract(folder / "blocks", header, netlist, blocks.corner_from_environment())
        converter = Converter(parameters)
        vdiff = np.array(inputs)
        model = converter.convert(parameters.vcm + vdiff / 2, parameters.vcm - vdiff / 2)
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"dc10: model: {error}")

    # How near each input lies to a transition of the model, so that an
    # agreement is not read as closer than it is
    lsb = 2 * parameters.vref / 1024
    offsets = np.arange(-96, 97) / 64 * lsb
    local = converter.convert(parameters.vcm + (vdiff[:, None] + offsets) / 2,
                              parameters.vcm - (vdiff[:, None] + offsets) / 2)
    steps = np.diff(local, axis=1) != 0
    middle = offsets[:-1] + np.diff(offsets) / 2
    margins = [np.min(np.abs(middle[row])) / lsb if row.any() else np.inf for row in steps]

    print("# block parameters of the model")
    for line in blocks.summary(parameters):
        print(f"#   {line}")
    print("# model, noiseless, block parameters from the simulations above")
    for vin, code, transistors, margin in zip(inputs, model, values, margins):
        print(f"input {vin:+.4f} V reads {code} on the model ({int(code) - transistors:+d}), "
              f"{margin:.2f} LSB from its nearest transition")
    print(f"agree_lsb = {int(np.max(np.abs(model - np.array(values))))}")


if __name__ == "__main__":
    main()
