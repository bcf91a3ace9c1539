"""Ones density after valid"""

import sys

from bitstream import bits_after_valid
from decisions import report
from overlap import report as overlap_report
from waves import WaveError, figure, read, run_folder

WINDOW_CYCLES = 200


def ones_density(bits):
    if len(bits) == 0:
        raise WaveError("no bits")
    return float(sum(bits)) / len(bits)


def main():
    folder = run_folder()
    waves = read(folder / "density.txt", ["clk", "valid", "dout"])
    threshold = 0.5 * float(waves["clk"].max())
    bits, start = bits_after_valid(waves, WINDOW_CYCLES, threshold)
    print(f"valid rose at {start * 1e6:.3f} us; counting {WINDOW_CYCLES} cycles", flush=True)
    figure("ones", ones_density(bits))

    # Check every comparator decision and the DAC switches of the run
    report(folder)
    overlap_report(folder)


if __name__ == "__main__":
    try:
        main()
    except WaveError as error:
        sys.exit(f"density: {error}")
