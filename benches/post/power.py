"""Checks of the power run: comparator decisions and DAC switches"""

import sys

from decisions import report
from overlap import report as overlap_report
from waves import WaveError, run_folder


def main():
    folder = run_folder()
    report(folder)
    overlap_report(folder)


if __name__ == "__main__":
    try:
        main()
    except WaveError as error:
        sys.exit(f"power: {error}")
