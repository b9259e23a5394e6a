#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_trim.py  datasheet curves from one trim testbench run
# ----------------------------------------------------------------------------
"""Plot the transfer, DNL and INL before and after trim, and the spectrum after trim."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import trim  # noqa: E402


def linearity_figure(record, title, target):
    before = trim.linearity(record["counts_before"])
    after = trim.linearity(record["counts_after"])
    words = tuple(int(word) for word in record["words"])
    codes = np.arange(trim.CODES)

    figure, axes = plt.subplots(3, 1, figsize=(7.0, 7.5))

    # transfer through codes 760 to 776, from the transition levels
    window = slice(759, 776)
    for linearity, colour, label in ((before, "0.6", "trim code (4, 4)"), (after, "C0", f"trim code {words}")):
        levels = linearity.transitions[window]
        axes[0].step(np.append(levels, levels[-1] + 1) - linearity.transitions[767],
                     np.append(codes[760:777], 776), where="post", color=colour, label=label)
    axes[0].set_ylabel("code")
    axes[0].set_title(title, fontsize=10)
    axes[0].legend(loc="upper left", fontsize=8)
    axes[0].set_xlabel("input from the 767/768 transition (LSB)")
    axes[0].xaxis.set_tick_params(labelbottom=True)
    axes[0].set_xlim(-8, 8)

    axes[1].plot(codes, before.dnl, color="0.6", linewidth=0.6, label=f"before, {before.dnl_lsb:.2f} LSB")
    axes[1].plot(codes, after.dnl, color="C0", linewidth=0.6, label=f"after, {after.dnl_lsb:.2f} LSB")
    axes[1].axhline(0.5, color="C3", linewidth=0.6, linestyle="--")
    axes[1].axhline(-0.5, color="C3", linewidth=0.6, linestyle="--")
    axes[1].set_ylabel("DNL (LSB)")
    axes[1].legend(loc="upper right", fontsize=8)

    axes[2].plot(codes, before.inl, color="0.6", linewidth=0.8, label=f"before, {before.inl_lsb:.2f} LSB")
    axes[2].plot(codes, after.inl, color="C0", linewidth=0.8, label=f"after, {after.inl_lsb:.2f} LSB")
    axes[2].set_ylabel("INL (LSB)")
    axes[2].set_xlabel("code")
    axes[2].legend(loc="upper right", fontsize=8)

    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def spectrum_figure(record, title, target):
    codes = record["sine_codes"].astype(float)
    samples = codes.size
    sndr_db, tone_dbfs = trim.sndr(codes, trim.SINE_CYCLES)

    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:(samples + 1) // 2] *= 2
    level = 10 * np.log10(power / power.max() + 1e-30)
    frequency = np.arange(power.size) * trim.SAMPLE_RATE / samples / 1e3

    figure, axis = plt.subplots(figsize=(7.0, 3.2))
    axis.plot(frequency, level, color="C0", linewidth=0.5)
    axis.set_ylim(-130, 5)
    axis.set_xlim(0, frequency[-1])
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dB to the tone)")
    axis.set_title(f"{title}: SNDR {sndr_db:.1f} dB, tone {tone_dbfs:.2f} dBFS, {samples} samples",
                   fontsize=10)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of the trim testbench")
    parser.add_argument("--title", required=True, help="run named on the plots")
    parser.add_argument("--linearity", type=Path, default=Path("doc/trim_linearity.png"))
    parser.add_argument("--spectrum", type=Path, default=Path("doc/trim_spectrum.png"))
    arguments = parser.parse_args()

    source = arguments.run / "trim_record.npz"
    try:
        with np.load(source) as data:
            record = {name: data[name] for name in data.files}
        linearity_figure(record, arguments.title, arguments.linearity)
        spectrum_figure(record, arguments.title, arguments.spectrum)
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"plot_trim: {source}: {error}")


if __name__ == "__main__":
    main()
