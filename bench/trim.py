#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py  production trim on the model at one seed
# ----------------------------------------------------------------------------
"""Simulate the blocks at the corner and seed that signoff gives, then trim the model."""

import dataclasses
import os
import pickle
import re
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
from model.parameters import MAIN_UNITS  # noqa: E402

# VCM half a millivolt either side of VREF/2
VCM_ENDS = {"low": 0.4995, "high": 0.5005}

# ============================================================================
# Nominal array, as a tester knows it
# ============================================================================

TYPICAL_SECTION = {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt"}
TYPICAL_TEMP = 27
TYPICAL_VDD = 1.2
LIB_LINE = re.compile(r"^\s*\.lib\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
TEMP_LINE = re.compile(r"^\s*\.temp\s+\S+\s*$", re.IGNORECASE)
VDD_LINE = re.compile(r"^\s*\.param\s+vdd\s*=\s*\S+\s*$", re.IGNORECASE)


def nominal_header(text):
    """The signoff header at typ, with every library section typical and without mismatch.

    Raises ValueError for a .lib section of an unknown kind, or a header
    without exactly one .temp and one .param vdd line.
    """
    lines, temps, supplies = [], 0, 0
    for line in text.splitlines():
        match = LIB_LINE.match(line)
        if match:
            path, section = match.groups()
            kind = section.lower().split("_")[0]
            if kind not in TYPICAL_SECTION:
                raise ValueError(f"header: no typical section known for '.lib {path} {section}'")
            line = f".lib {path} {TYPICAL_SECTION[kind]}"
        elif TEMP_LINE.match(line):
            line, temps = f".temp {TYPICAL_TEMP}", temps + 1
        elif VDD_LINE.match(line):
            line, supplies = f".param vdd={TYPICAL_VDD}", supplies + 1
        lines.append(line)
    if temps != 1 or supplies != 1:
        raise ValueError(f"header: {temps} .temp and {supplies} .param vdd lines, one of each expected")
    if not any(LIB_LINE.match(line) for line in lines):
        raise ValueError("header: no .lib line")
    return "\n".join(lines) + "\n"


def nominal_banks(folder, header, netlist):
    """Trim elements and plate totals of the extracted array at typ without mismatch.

    Runs the weights deck of the block set once more with the same netlist.
    Returns the TrimBanks and the unit (F) of the nominal array.
    """
    folder.mkdir(parents=True, exist_ok=True)
    typical = folder / "header_typ.spice"
    typical.write_text(nominal_header(Path(header).read_text()))
    setup = blocks.SETUP.format(header=typical.resolve(), netlist=Path(netlist).resolve(),
                                widths=blocks.PLATE_WIDTHS)
    log = blocks.run_deck(folder, "weights", setup, {}, {})
    arrays = blocks.weights_figures(blocks.read_records(log))
    banks = trim.TrimBanks(
        trim128=np.stack([arrays[side]["trim128"] for side in "pn"]),
        trim64=np.stack([arrays[side]["trim64"] for side in "pn"]),
        plates=np.array([np.sum(arrays[side]["plates"]) for side in "pn"]))
    unit = np.mean([np.sum(arrays[side]["plates"][:6]) / MAIN_UNITS for side in "pn"])
    return banks, unit


# ============================================================================
# Trim runs
# ============================================================================

def trim_at(parameters, vcm, banks, rng):
    """Whole trim on the model with VCM as its reference and input common mode."""
    converter = Converter(dataclasses.replace(parameters, vcm=vcm))
    return trim.run_trim(converter, rng, banks=banks, vref=parameters.vref, vcm=vcm)


def noiseless_dnl(parameters, words):
    """Largest |DNL| of a noiseless tester ramp at the written words."""
    measured, _ = trim.measure(Converter(parameters), *words, None, parameters.vref, parameters.vcm)
    return measured.dnl_lsb


def main():
    folder, header, netlist = dcrun.environment("trim")
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)

    try:
        parameters = blocks.extract(folder / "blocks", header, netlist, blocks.corner_from_environment())
        banks, unit = nominal_banks(folder / "nominal", header, netlist)

        # The tester's noise draws follow the mismatch seed, so a sample repeats.
        result = trim_at(parameters, parameters.vcm, banks, np.random.default_rng(1000 + seed))
        noiseless = noiseless_dnl(parameters, result.words)
        ends = {name: trim_at(parameters, vcm, banks, np.random.default_rng([seed, index + 1]))
                for index, (name, vcm) in enumerate(VCM_ENDS.items())}
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"trim: {error}")

    low, high = result.full_scale
    print("# nominal extracted array at typ, the solver's trim elements and plate totals")
    for bank, values in (("trim128", banks.trim128), ("trim64", banks.trim64)):
        for bit, value in enumerate(values.mean(axis=0)):
            print(f"{bank}_{bit}_nominal_cu = {value / unit:.4f}")
    print(f"plates_nominal_cu = {banks.plates.mean() / unit:.3f}")
    print(f"unit_nominal_ff = {unit * 1e15:.4f}")

    print("# model, block parameters from the simulations above")
    print(f"trim128 = {result.words[0]}")
    print(f"trim64 = {result.words[1]}")
    print(f"dnl_before_lsb = {result.dnl_before_lsb:.4f}")
    print(f"predicted_dnl_lsb = {result.predicted_dnl_lsb:.4f}")
    print(f"dnl_lsb = {result.dnl_lsb:.4f}")
    print(f"dnl_noiseless_lsb = {noiseless:.4f}")
    print(f"inl_lsb = {result.inl_lsb:.4f}")
    print(f"full_scale_low_v = {low:.5f}")
    print(f"full_scale_high_v = {high:.5f}")
    print(f"tone_dbfs = {result.tone_dbfs:.3f}")
    print(f"end_codes = {result.end_codes}")
    print(f"sndr_db = {result.sndr_db:.3f}")

    print("# the same trim with VCM at each end of its tolerance, model")
    for name, end in ends.items():
        print(f"trim128_vcm_{name} = {end.words[0]}")
        print(f"trim64_vcm_{name} = {end.words[1]}")
        print(f"dnl_vcm_{name}_lsb = {end.dnl_lsb:.4f}")
        print(f"sndr_vcm_{name}_db = {end.sndr_db:.3f}")

    np.savez_compressed(folder / "trim_record.npz",
                        counts_before=result.before.counts, counts_after=result.after.counts,
                        sine_codes=result.sine_codes, words=np.array(result.words),
                        full_scale=np.array(result.full_scale))
    # Kept so that the model can be rerun on this sample without its block decks
    with open(folder / "parameters.pickle", "wb") as handle:
        pickle.dump(parameters, handle)


if __name__ == "__main__":
    main()
