"""Logic bench: the sequencer's Icarus benches"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

RTL = Path(__file__).resolve().parent
DESIGN = RTL / "seq.sv"

# Bench, its figure, and the count that shows it ran
BENCHES = (
    ("seq_tb", "failures", "checks"),
    ("seq_reset_tb", "unknown_outputs", "samples"),
)

LOG_TAIL_LINES = 20


class BenchError(Exception):
    """A bench that could not run or whose figure could not be read."""


def read_figures(text, names):
    """Read each name's "name = N" line from a log; each must appear once, as a whole number."""
    figures = {}
    for name in names:
        pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=(.*)$", re.MULTILINE)
        values = [match.group(1).strip() for match in pattern.finditer(text)]
        if not values:
            raise BenchError(f"no '{name} = N' line")
        if len(values) > 1:
            raise BenchError(f"{len(values)} '{name} = N' lines, expected one")
        if not re.fullmatch(r"[0-9]+", values[0]):
            raise BenchError(f"'{name} = {values[0]}' is not a whole number")
        figures[name] = int(values[0])
    return figures


def tail(text):
    return "\n".join(text.splitlines()[-LOG_TAIL_LINES:])


def run(command, log_path):
    """Run a command, keep its output in log_path, and fail on a non-zero exit."""
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log_path.write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}:\n{tail(output)}")
    return output


def run_bench(name, figure, count, folder):
    """Compile and run one bench; return its figure."""
    source = RTL / f"{name}.sv"
    program = folder / f"{name}.vvp"

    print(f"logic_bench: compiling {name}", flush=True)
    run(["iverilog", "-g2012", "-s", name, "-o", str(program), str(source), str(DESIGN)],
        folder / f"{name}_compile.log")

    print(f"logic_bench: running {name}", flush=True)
    output = run(["vvp", "-n", str(program)], folder / f"{name}.log")

    try:
        figures = read_figures(output, (figure, count))
    except BenchError as error:
        raise BenchError(f"{name}: {error}:\n{tail(output)}") from error
    if figures[count] == 0:
        raise BenchError(f"{name} made no {count}")
    print(f"logic_bench: {name} made {figures[count]} {count}, {figures[figure]} {figure.replace('_', ' ')}",
          flush=True)
    return figures[figure]


def main():
    # Find the simulators
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        print(f"logic_bench: {' and '.join(missing)} not found on PATH", flush=True)
        return 1

    # Work in $SIGNOFF_DIR, or in a folder removed at the end
    folder_name = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory(prefix="logic_bench_") as scratch:
        folder = Path(folder_name) if folder_name else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        print(f"logic_bench: working in {folder}", flush=True)

        # Compile and run each bench
        figures = {}
        try:
            for name, figure, count in BENCHES:
                figures[figure] = run_bench(name, figure, count, folder)
        except (BenchError, OSError) as error:
            print(f"logic_bench: FAILED: {error}", flush=True)
            return 1

    # Print the figures
    for _, figure, _ in BENCHES:
        print(f"{figure} = {figures[figure]}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
