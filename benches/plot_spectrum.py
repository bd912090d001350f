"""Spectrum plot of a sine_tt run folder (its levels.txt), for the datasheet."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from scribetune import spectrum  # noqa: E402

RATE = 80e6
BAND = 2.5e6


def main(folder, output):
    levels = np.loadtxt(Path(folder) / "levels.txt")
    power = spectrum.power_spectrum(levels, spectrum.RECORD_WINDOW)
    hz = np.arange(power.size) * RATE / levels.size
    sndr = spectrum.sndr_db(levels, RATE, BAND, kind=spectrum.RECORD_WINDOW)
    peak = power.max()
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.semilogx(hz[1:] / 1e6, 10 * np.log10(power[1:] / peak + 1e-20), lw=0.8)
    axes.axvline(BAND / 1e6, color="gray", ls="--", lw=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dB to the signal)")
    axes.set_ylim(-110, 5)
    axes.set_title(f"fast mode, {levels.size} codes, SNDR {sndr:.1f} dB in 2.5 MHz")
    axes.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"sndr_db = {sndr:.2f}")
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_spectrum.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
