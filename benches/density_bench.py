"""Density bench: the transistor macro's ones density, and the loop model's against it"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "post"), str(ROOT / "benches"), str(ROOT)]

from amplifier import high_time, release_cycles  # noqa: E402
from bitstream import bits_after_valid  # noqa: E402
from decisions import report as decisions_report  # noqa: E402
from density import WINDOW_CYCLES, ones_density  # noqa: E402
from overlap import report as overlap_report  # noqa: E402
from model_bench import INPUT_DIFF, LOOP_SEED, environment, flatten, loop_at_corner, simulate  # noqa: E402
from waves import WaveError, figure, read  # noqa: E402

from model import measure as loop_measure  # noqa: E402
from model import parameters as loop_parameters  # noqa: E402


def transistor_run(folder):
    """Ones density of the transistor macro over the window, the release count and ph2's width."""
    folder.mkdir(parents=True, exist_ok=True)

    # Compile the sequencer into the run folder, as make rtl does, so that no built file is shared
    vvp = folder / "seq.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "seq_cosim", "-o", str(vvp), str(ROOT / "rtl" / "seq.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not vvp.is_file():
        raise WaveError(f"iverilog failed on rtl/seq.sv: {compiled.stderr.strip()}")
    body = flatten(ROOT / "benches" / "density.sp").split("\n", 1)[1]
    built = str(ROOT / "build" / "rtl" / "seq.vvp")
    if body.count(built) != 1:
        raise WaveError(f"the macro's deck does not name {built} once")
    body = body.replace(built, str(vvp))
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    simulate(folder, "Iglarn ones density at +0.5 FS", f".include {header}\n.include {netlist}\n{body}")
    waves = read(folder / "density.txt", ["clk", "valid", "dout", "rst", "ph2"])
    threshold = 0.5 * float(waves["clk"].max())
    bits, start = bits_after_valid(waves, WINDOW_CYCLES, threshold)
    print(f"density: valid rose at {start * 1e6:.3f} us; counting {WINDOW_CYCLES} cycles", flush=True)
    discard = release_cycles(waves["time"], waves["clk"], waves["rst"], waves["valid"], threshold)
    width = high_time(waves["time"], waves["ph2"], threshold)
    return ones_density(bits), discard, width


def main():
    values = environment()
    folder = Path(values["SIGNOFF_DIR"])

    # Run the transistor macro at +0.5 FS
    print("density: transistor run at +0.5 FS", flush=True)
    ones, discard, ph2_width = transistor_run(folder / "run")
    figure("ones", ones)
    figure("release_cycles", discard)
    decisions_report(folder / "run")
    overlap_report(folder / "run")

    # Skip the model at a mismatch sample: it has no mismatch, and no row reads it there
    if os.environ.get("SIGNOFF_SEED"):
        print(f"density: mismatch sample {os.environ['SIGNOFF_SEED']}, so no loop model", flush=True)
        return

    # Run the model on this corner's parameters, released at the transistors' cycle
    loop = loop_at_corner(folder, values["SIGNOFF_HEADER"], ph2_width)
    print(f"density: loop model at +0.5 FS, released after {discard} cycles", flush=True)
    model_ones = loop_measure.ones_density(loop, INPUT_DIFF, LOOP_SEED, discard=discard, count=WINDOW_CYCLES)
    figure("model_ones", model_ones)
    figure("density_error", abs(model_ones - ones))


if __name__ == "__main__":
    try:
        main()
    except (WaveError, loop_parameters.ParameterError) as error:
        sys.exit(f"density: {error}")
