"""Datasheet plots of the loopgain, step and wakeup runs"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from loopgain import loop_gain, phase_margin, read_complex
from settle import END_MARGIN, TOLERANCE, phase_two_window, settling_time
from wakeup import BIAS_BAND, FAILED, wake_up
from waves import WaveError, read

STACKED = (6.4, 5.0)
DPI = 100


def say(text):
    print(f"plot_benches: {text}", flush=True)


def describe_run(folder):
    """Title line naming the bench, the corner and which cells were extracted, from signoff's run files."""
    corner, conditions, bench, view_text = read_run(folder)
    run = f"{bench} bench at {corner} ({conditions})"
    return corner, f"{run}; {view_text}" if len(run) + len(view_text) < 90 else f"{run}\n{view_text}"


def read_run(folder):
    """Corner, conditions, bench and the cells named by their simulated view, from signoff's run files."""
    deck, cells = folder / "run.sp", folder / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise WaveError(f"{path}: no such file; the run folder should be one that signoff wrote")
    first = deck.read_text().splitlines()[:1]
    match = re.match(r"\* run at (\S+), (.+)$", first[0].strip()) if first else None
    if not match:
        raise WaveError(f"{deck}: first line does not name the corner")
    corner, conditions = match.groups()
    comments = [line[2:].strip() for line in cells.read_text().splitlines() if line.startswith("* ")]
    if not comments or not comments[0].startswith("The cells of bench "):
        raise WaveError(f"{cells}: first line does not name the bench")
    bench = comments[0].removeprefix("The cells of bench ")
    extracted = [comment.split(",")[0] for comment in comments[1:] if "extracted" in comment]
    # An extracted cell's own netlist opens with its bare name too: count it once, as extracted
    schematic = [comment for comment in comments[1:] if re.fullmatch(r"\w+", comment) and comment not in extracted]

    # Name every cell by the view that was simulated
    views = []
    if extracted:
        views.append(", ".join(extracted) + " extracted")
    if schematic:
        views.append(", ".join(schematic) + " schematic")
    return corner, conditions, bench, "; ".join(views)


def reported(folder, name):
    """Figure name as the post script printed it into post.log, or None."""
    log = folder / "post.log"
    if not log.is_file():
        return None
    for line in log.read_text().splitlines():
        match = re.fullmatch(rf"{re.escape(name)} = (\S+)", line.strip())
        if match:
            return float(match.group(1))
    return None


def check_reported(folder, name, value):
    """Fail when the post script printed name with a different value."""
    printed = reported(folder, name)
    if printed is None:
        say(f"{name} = {value:.6g} (no post.log figure to compare)")
        return
    # Allow for post.log's six significant digits
    if abs(printed - value) > 1e-5 * max(abs(printed), 1e-9) + 1e-9:
        raise WaveError(f"{name} = {value:.6g} here, but post.log has {printed:.6g}")
    say(f"{name} = {value:.6g}, as in post.log")


def finish(figure, output):
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    say(f"wrote {output}")


def loop_gains(folder):
    """Frequency, loop gain, margin and crossing of each OTA in each phase, as loopgain.py reads them."""
    curves = []
    for block in (1, 2):
        for phase in (1, 2):
            stem = f"loopgain_ph{phase}_int{block}"
            frequency, (vx, vy) = read_complex(folder / f"{stem}_voltage.txt", 2)
            frequency_current, (iy,) = read_complex(folder / f"{stem}_current.txt", 1)
            if frequency.shape != frequency_current.shape or not np.allclose(frequency, frequency_current):
                raise WaveError(f"{stem}: the two runs have different frequencies")
            gain = loop_gain(vx, vy, iy)
            margin, crossing = phase_margin(frequency, gain)
            curves.append((block, phase, frequency, gain, margin, crossing))
    return curves


def plot_loopgain(folder, output):
    # Read margins as loopgain.py does
    corner, title = describe_run(folder)
    curves = loop_gains(folder)
    figure, (magnitude_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=STACKED, dpi=DPI)
    colours = {1: ("tab:blue", "tab:cyan"), 2: ("tab:red", "tab:orange")}
    for block, phase, frequency, gain, margin, crossing in curves:
        check_reported(folder, f"pm{block}_ph{phase}_deg", margin)
        check_reported(folder, f"fc{block}_ph{phase}_mhz", crossing / 1e6)
        say(f"ota{block} ph{phase}: crossing {crossing / 1e6:.3f} MHz, phase margin {margin:.1f} deg")

        # Draw magnitude and unwrapped phase as phase_margin reads them
        style = dict(color=colours[block][phase - 1], linestyle="-" if phase == 1 else "--", linewidth=1.0)
        label = f"ota{block} ph{phase}: PM {margin:.1f}° at {crossing / 1e6:.2f} MHz"
        magnitude_axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label, **style)
        phase_axis.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), **style)
        phase_axis.plot(crossing, margin - 180, "o", color=style["color"], markersize=3)

    # Label axes and references
    magnitude_axis.axhline(0, color="grey", linewidth=0.8)
    phase_axis.axhline(-180, color="grey", linewidth=0.8)
    magnitude_axis.set_ylabel("Loop gain (dB)")
    phase_axis.set_ylabel("Phase (degrees)")
    phase_axis.set_xlabel("Frequency (Hz)")
    phase_axis.set_yticks(np.arange(-270, 91, 90))
    phase_axis.set_ylim(-270, 90)
    magnitude_axis.legend(fontsize=7, loc="lower left")
    for axis in (magnitude_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    magnitude_axis.set_title(f"OTA loop gain in both phases (Tian's probe), {corner}\n{title}", fontsize=8)
    finish(figure, output)


def plot_step(folder, output):
    # Measure settling as settle.py does
    corner, title = describe_run(folder)
    waves = read(folder / "step.txt", ["o1p", "o1n", "ph2", "rst"])
    time = waves["time"]
    differential = waves["o1p"] - waves["o1n"]
    start, end = phase_two_window(time, waves["ph2"], waves["rst"])
    say(f"phase 2 from {start * 1e6:.4f} us to {end * 1e6:.4f} us")
    settle, step = settling_time(time, differential, start, end)
    check_reported(folder, "step_v", step)
    check_reported(folder, "t_settle_us", settle * 1e6)

    # Take final value and band as settling_time does
    final = np.interp(end - END_MARGIN, time, differential)
    band = TOLERANCE * abs(step)
    low, high = start - 0.3e-6, min(end + 0.3e-6, time[-1])
    shown = (time >= low) & (time <= high)
    time_us = time[shown] * 1e6

    # Draw output and its error to final
    figure, (wave_axis, error_axis) = plt.subplots(2, 1, sharex=True, figsize=STACKED, dpi=DPI)
    wave_axis.plot(time_us, differential[shown], linewidth=1.0, label="o1p − o1n")
    wave_axis.set_ylabel("int1 output (V)")
    error_axis.plot(time_us, 1e3 * (differential[shown] - final), linewidth=1.0)
    error_axis.axhspan(-1e3 * band, 1e3 * band, color="tab:green", alpha=0.2, label=f"±{TOLERANCE:.1%} of step")
    error_axis.set_ylim(-8e3 * band, 8e3 * band)
    error_axis.set_ylabel("Error to final (mV)")
    error_axis.set_xlabel("Time (µs)")

    # Mark phase 2 and the settling time on both axes
    for axis in (wave_axis, error_axis):
        axis.axvspan(start * 1e6, end * 1e6, color="grey", alpha=0.1, label="phase 2" if axis is wave_axis else None)
        axis.axvline((start + settle) * 1e6, color="tab:red", linestyle="--", linewidth=0.9)
        axis.grid(True, linewidth=0.3)
    error_axis.annotate(
        f"settled to 0.1% at {settle * 1e6:.3f} µs after ph2",
        xy=((start + settle) * 1e6, -5e3 * band),
        xytext=(6, 0),
        textcoords="offset points",
        fontsize=8,
        color="tab:red",
    )
    wave_axis.legend(fontsize=7, loc="center right")
    error_axis.legend(fontsize=7, loc="lower right")
    wave_axis.set_title(f"int1 {step:.3f} V differential step, settling {settle * 1e6:.3f} µs, {corner}\n{title}", fontsize=8)
    finish(figure, output)


def plot_wakeup(folder, output):
    # Measure wake-up as wakeup.py does
    corner, title = describe_run(folder)
    waves = read(folder / "wakeup.txt", ["en", "valid", "clk", "rst", "ph1", "o1p", "o1n", "o2p", "o2n", "bias", "gm_id"])
    rises, times, worst = wake_up(waves, say)
    figure_us = worst * 1e6 if worst != FAILED else FAILED
    check_reported(folder, "t_wake_us", figure_us)
    time_us = waves["time"] * 1e6
    logic_swing = float(waves["clk"].max())

    figure, (logic_axis, bias_axis, output_axis) = plt.subplots(
        3, 1, sharex=True, figsize=STACKED, dpi=DPI, gridspec_kw={"height_ratios": [1.2, 1, 1.2]}
    )

    # Stack logic signals one swing apart
    for level, name in enumerate(("valid", "rst", "en")):
        logic_axis.plot(time_us, waves[name] + 1.5 * logic_swing * level, linewidth=0.9)
    logic_axis.set_yticks([1.5 * logic_swing * level + logic_swing / 2 for level in range(3)], ["valid", "rst", "en"])
    logic_axis.set_ylabel(f"Logic ({logic_swing:.1f} V)")

    # Draw the bias voltage on ib1
    bias_axis.plot(time_us, waves["bias"], linewidth=0.8, color="tab:purple")
    bias_axis.set_ylabel("ib1 (V)")

    # Draw both differential outputs
    for block, colour in ((1, "tab:blue"), (2, "tab:orange")):
        output_axis.plot(
            time_us, waves[f"o{block}p"] - waves[f"o{block}n"], linewidth=0.5, color=colour, label=f"int{block}"
        )
    output_axis.set_ylabel("Differential (V)")
    output_axis.set_xlabel("Time (µs)")
    output_axis.legend(fontsize=7, loc="lower left", ncol=2)

    # Mark each en rise and its wake-up on every axis
    for number, (start, value) in enumerate(zip(rises, times), start=1):
        for axis in (logic_axis, bias_axis, output_axis):
            axis.axvline(start * 1e6, color="grey", linestyle=":", linewidth=0.9)
            if value is not None:
                axis.axvline((start + value) * 1e6, color="tab:red", linestyle="--", linewidth=0.9)
        text = "failed" if value is None else f"{value * 1e6:.1f} µs"
        logic_axis.annotate(
            f"wake-up {number}: {text}",
            xy=((start + (value or 0)) * 1e6, 1.0),
            xycoords=("data", "axes fraction"),
            xytext=(3, -10),
            textcoords="offset points",
            fontsize=7,
            color="tab:red",
        )
    for axis in (logic_axis, bias_axis, output_axis):
        axis.grid(True, linewidth=0.3)
    figure_text = "failed" if worst == FAILED else f"{figure_us:.1f} µs"
    logic_axis.set_title(
        f"Wake-up, en to bias within {BIAS_BAND:.0%} and both integrators settled: {figure_text}, {corner}\n{title}",
        fontsize=8,
    )
    finish(figure, output)


PLOTS = {"loopgain": plot_loopgain, "step": plot_step, "wakeup": plot_wakeup}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="plot_benches.py", description="Plot a bench run for the datasheet.")
    parser.add_argument("bench", choices=sorted(PLOTS))
    parser.add_argument("run_folder", type=Path, help="spec/BENCH/CORNER of a signoff run or signoff sim output")
    parser.add_argument("output", type=Path, help="PNG to write")
    options = parser.parse_args(arguments)
    folder = options.run_folder
    if not folder.is_dir():
        sys.exit(f"plot_benches: run folder {folder} is missing; run the {options.bench} bench first")
    say(f"plotting {options.bench} from {folder}")
    try:
        PLOTS[options.bench](folder, options.output)
    except WaveError as error:
        sys.exit(f"plot_benches: {options.bench}: {error}")


if __name__ == "__main__":
    main()
