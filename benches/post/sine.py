"""Signal to quantization and distortion of the sine run"""

import sys

from bitstream import bits_after_valid
from decisions import report
from overlap import report as overlap_report
from spectrum import sqdr_db
from waves import WaveError, figure, read, run_folder

RECORD_CYCLES = 2048
CLOCK_HZ = 256e3
TONE_HZ = 250.0
BAND_HZ = 1e3


def main():
    folder = run_folder()
    waves = read(folder / "sine.txt", ["clk", "valid", "dout"])
    threshold = 0.5 * float(waves["clk"].max())
    bits, start = bits_after_valid(waves, RECORD_CYCLES, threshold)
    print(f"valid rose at {start * 1e6:.3f} us; {RECORD_CYCLES} bits taken", flush=True)
    levels = 2.0 * bits - 1.0
    (folder / "bits.txt").write_text("".join(str(bit) for bit in bits) + "\n")
    figure("ones", bits.mean())
    figure("sqdr_db", sqdr_db(levels, CLOCK_HZ, TONE_HZ, BAND_HZ))

    # Check every comparator decision and the DAC switches of the run
    report(folder)
    overlap_report(folder)


if __name__ == "__main__":
    try:
        main()
    except (WaveError, ValueError) as error:
        sys.exit(f"sine: {error}")
