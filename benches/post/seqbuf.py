"""Logic buffer delay: input at half rail to out at half rail, rising and falling

Reads seqbuf.txt (in, rst, rstb, vddd) from the run folder, where rst is the buffer's out and rstb
its outb. The input must rise once and fall once, and out must follow each edge with one crossing
of its own direction before the next input edge; outb must cross the other way. The delay is the
worse of the rising and the falling one. The edge of each output is its 10 to 90% time.
"""

import sys

import numpy as np

from waves import WaveError, crossings, figure, read, run_folder

COLUMNS = ["in", "rst", "rstb", "vddd"]


def edge_time(time, signal, start, end, rail, rising):
    """10 to 90% time of the one edge of signal between start and end"""
    inside = (time >= start) & (time <= end)
    low = crossings(time[inside], signal[inside], 0.1 * rail, rising)
    high = crossings(time[inside], signal[inside], 0.9 * rail, rising)
    if low.size != 1 or high.size != 1:
        raise WaveError("an output edge does not pass 10% and 90% of the rail once")
    return abs(high[0] - low[0])


def measure(waves):
    """Delays and edges of one record, in ns"""
    time = waves["time"]
    rail = float(np.median(waves["vddd"]))
    if rail <= 0:
        raise WaveError("vddd is not above zero")
    level = rail / 2

    # Find the input's one rise and one fall
    edges = []
    for rising in (True, False):
        found = crossings(time, waves["in"], level, rising)
        if found.size != 1:
            raise WaveError(f"input {'rises' if rising else 'falls'} {found.size} times, not once")
        edges.append((found[0], rising))
    edges.sort()

    # Time out and outb after each input edge, up to the next
    figures = {}
    edge_ns = 0.0
    for k, (start, rising) in enumerate(edges):
        end = edges[k + 1][0] if k + 1 < len(edges) else time[-1]
        inside = (time >= start) & (time <= end)
        out = crossings(time[inside], waves["rst"][inside], level, rising)
        against = crossings(time[inside], waves["rst"][inside], level, not rising)
        outb = crossings(time[inside], waves["rstb"][inside], level, not rising)
        if out.size != 1 or against.size:
            raise WaveError(f"out does not follow the input's {'rise' if rising else 'fall'} once")
        if outb.size != 1:
            raise WaveError(f"outb does not invert the input's {'rise' if rising else 'fall'} once")
        name = "rise" if rising else "fall"
        figures[f"delay_{name}_ns"] = (out[0] - start) * 1e9
        figures[f"delay_outb_{name}_ns"] = (outb[0] - start) * 1e9
        for signal, direction in (("rst", rising), ("rstb", not rising)):
            edge_ns = max(edge_ns, edge_time(time, waves[signal], start, end, rail, direction) * 1e9)
    figures["delay_ns"] = max(figures["delay_rise_ns"], figures["delay_fall_ns"])
    figures["edge_ns"] = edge_ns
    return figures


def main():
    waves = read(run_folder() / "seqbuf.txt", COLUMNS)
    figures = measure(waves)
    print(f"timed out and outb after the input's rise and fall at {np.median(waves['vddd']):.2f} V", flush=True)
    for name, value in figures.items():
        figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except WaveError as error:
        sys.exit(f"seqbuf: {error}")
