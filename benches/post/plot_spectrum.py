"""Spectrum plot of the sine run, beside the model's"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from plot_benches import read_run
from sine import BAND_HZ, CLOCK_HZ, TONE_HZ
from spectrum import spectrum_db, sqdr_db
from waves import WaveError

ROOT = Path(__file__).resolve().parents[2]
MODEL_SEED = 1


def transistor_levels(folder):
    bits_file = folder / "bits.txt"
    if not bits_file.is_file():
        sys.exit(f"plot_spectrum: {bits_file} is missing; run the sine bench first")
    text = bits_file.read_text().strip()
    if not text or set(text) - {"0", "1"}:
        sys.exit(f"plot_spectrum: {bits_file} is not a bitstream")
    return 2.0 * np.array([int(bit) for bit in text]) - 1.0


def model_levels(folder):
    """The model's bitstream at -6 dBFS on the parameters that a model bench run wrote."""
    sys.path.insert(0, str(ROOT))
    from model import loop, measure, parameters

    path = folder / "model_parameters.json"
    try:
        loaded = parameters.load(path)
    except parameters.ParameterError as error:
        sys.exit(f"plot_spectrum: {error}; run the model bench first")
    samples, discard = 2 ** 16, 20
    inputs, tone_hz = measure.tone_inputs(loaded, samples, -6, measure.DEFAULT_TONE_BIN, discard)
    bits = loop.simulate(loaded, inputs, MODEL_SEED).bits[discard:]
    return 2.0 * bits - 1.0, tone_hz


def draw(axis, levels, tone_hz, title):
    figure_db = sqdr_db(levels, CLOCK_HZ, tone_hz, BAND_HZ)
    frequency = np.fft.rfftfreq(len(levels), 1 / CLOCK_HZ)
    axis.semilogx(frequency[1:], spectrum_db(levels)[1:], linewidth=0.6)
    axis.axvline(BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_title(f"{title}: {figure_db:.1f} dB", fontsize=8)
    axis.set_ylim(-170, 5)
    axis.grid(True, which="both", linewidth=0.3)
    return figure_db


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_spectrum.py SINE_RUN_FOLDER OUTPUT_PNG [MODEL_RUN_FOLDER]")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    levels = transistor_levels(folder)
    try:
        corner, _, _, views = read_run(folder)
    except WaveError as error:
        sys.exit(f"plot_spectrum: {error}")
    print(f"plotting {len(levels)} transistor bits at {corner}: {views}", flush=True)

    # Draw transistors, and the model beside them
    panels = 2 if len(sys.argv) == 4 else 1
    fig, axes = plt.subplots(1, panels, figsize=(6.4 * panels / 1.4 if panels == 2 else 6.4, 3.6), dpi=100,
                             sharey=True, squeeze=False)
    figure_db = draw(axes[0][0], levels, TONE_HZ,
                     f"Transistors at {corner}, {views}\n{len(levels)} cycles, devices silent, SQDR")
    axes[0][0].set_ylabel("dBFS (Blackman-Harris)")
    print(f"transistors: SQDR {figure_db:.1f} dB", flush=True)
    if panels == 2:
        model, tone_hz = model_levels(Path(sys.argv[3]))
        print(f"plotting {len(model)} model bits", flush=True)
        figure_db = draw(axes[0][1], model, tone_hz,
                         f"Model at tt, parameters from the model bench\n{len(model)} cycles, noise estimated from .noise, SNDR")
        print(f"model: SNDR {figure_db:.1f} dB", flush=True)
    fig.tight_layout()
    fig.savefig(output)
    print(f"wrote {output}", flush=True)


if __name__ == "__main__":
    main()
