"""Spectrum plot of the sine run"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sine import BAND_HZ, CLOCK_HZ, TONE_HZ
from spectrum import spectrum_db, sqdr_db


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_spectrum.py RUN_FOLDER OUTPUT_PNG")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    bits_file = folder / "bits.txt"
    if not bits_file.is_file():
        sys.exit(f"plot_spectrum: {bits_file} is missing; run the sine bench first")
    text = bits_file.read_text().strip()
    if not text or set(text) - {"0", "1"}:
        sys.exit(f"plot_spectrum: {bits_file} is not a bitstream")
    levels = 2.0 * np.array([int(bit) for bit in text]) - 1.0
    figure_db = sqdr_db(levels, CLOCK_HZ, TONE_HZ, BAND_HZ)
    frequency = np.fft.rfftfreq(len(levels), 1 / CLOCK_HZ)
    spectrum = spectrum_db(levels)
    print(f"plotting {len(levels)} bits, SQDR {figure_db:.1f} dB", flush=True)

    # Draw spectrum and band edge
    fig, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.semilogx(frequency[1:], spectrum[1:], linewidth=0.7)
    axis.axvline(BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("dBFS (Blackman-Harris)")
    axis.set_title(f"Sine at -6 dBFS, {len(levels)} cycles, transistors at tt (int1 extracted): SQDR {figure_db:.1f} dB", fontsize=9)
    axis.set_ylim(-160, 5)
    axis.grid(True, which="both", linewidth=0.3)
    fig.tight_layout()
    fig.savefig(output)
    print(f"wrote {output}", flush=True)


if __name__ == "__main__":
    main()
