"""Crossing-corner runs and their report

Runs each block's shortest bench, and the macro's density record, once at each crossing corner
through signoff sim, and writes doc/crossings.md from what signoff printed and judged. Verdicts are signoff's own; this script
only gathers them, and reports a run that fails or crashes as such.
"""

import argparse
import os
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = "crossings/corners.toml"
OUT = ROOT / "build" / "crossings"
DOCUMENT = Path("doc/crossings.md")
CROSSINGS = ["ff_1v7_hot", "ss_1v9_cold", "tt_passives_low", "tt_passives_high"]

# Each block's shortest bench that gives a row at the crossing's own supply and temperature, with its
# configuration. comp, refsw, clkgen and seqbuf run their own benches on their drawn blocks, and the
# core its wake-up on one flat extraction; density runs the whole macro for the longest record that
# a corner judges, with the model's agreement.
BENCHES = [
    ("crossings/iglarn.toml", "startup", "ibias"),
    ("crossings/iglarn.toml", "step", "int1"),
    ("crossings/iglarn.toml", "loopgain", "int2"),
    ("crossings/comp.toml", "comp", "comp (drawn)"),
    ("crossings/refsw.toml", "refsw", "refsw (drawn)"),
    ("crossings/clkgen.toml", "clkgen", "clkgen (drawn)"),
    ("crossings/seqbuf.toml", "seqbuf", "seqbuf (drawn)"),
    ("crossings/core.toml", "wakeup", "core (one flat extraction)"),
    ("crossings/iglarn.toml", "wakeup", "whole macro"),
    ("crossings/iglarn.toml", "density", "whole macro"),
]


def load_config(path):
    """The configuration with its includes, as a list of tables, the file itself first."""
    tables = []
    pending = [path]
    while pending:
        current = pending.pop(0)
        with open(ROOT / current, "rb") as handle:
            table = tomllib.load(handle)
        tables.append(table)
        include = table.get("include", [])
        pending.extend([include] if isinstance(include, str) else include)
    return tables


def spec_names(tables):
    """Row name for each row's 'about' text, as signoff's table names rows by it."""
    names = {}
    for table in tables:
        for row in table.get("spec", []):
            names[row.get("about", row["name"])] = row["name"]
    return names


def corner_table(tables):
    """The crossing corners as the configuration sets them."""
    corners = {}
    for table in tables:
        for corner in table.get("corner", []):
            corners[corner["name"]] = corner
    missing = [name for name in CROSSINGS if name not in corners]
    if missing:
        raise SystemExit(f"crossings: {CORNERS} lacks the corners {', '.join(missing)}")
    return [corners[name] for name in CROSSINGS]


def read_table(path):
    """Rows of signoff's spec/table.md as dictionaries of its columns."""
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise ValueError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for column in ("Row", "Worst", "Unit", "Status"):
        if column not in header:
            raise ValueError(f"{path} has no column {column}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{path} has a garbled row: {line}")
        rows.append(dict(zip(header, cells)))
    return rows


def run(config, bench, block, corner):
    """One signoff sim, without mismatch samples; returns what it printed, its exit code, time and judged rows."""
    out = OUT / bench / corner
    shutil.rmtree(out, ignore_errors=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    print(f"crossings: {bench} at {corner} started", flush=True)
    started = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        code, printed = done.returncode, done.stdout + done.stderr
    except OSError as error:
        code, printed = None, f"could not start signoff: {error}"
    seconds = time.monotonic() - started
    (OUT / bench / f"{corner}.log").write_text(" ".join(command) + "\n" + printed)
    result = {"bench": bench, "block": block, "corner": corner, "code": code,
              "seconds": seconds, "printed": printed, "rows": [], "problem": None}
    table = out / "spec" / "table.md"

    # Keep the judged rows even where signoff exits non-zero, as it does on a missed row
    if table.exists():
        try:
            result["rows"] = read_table(table)
        except ValueError as error:
            result["problem"] = str(error)
    missed = [row for row in result["rows"] if not passed(row["Status"])]
    if not result["problem"]:
        if code != 0 and not missed:
            result["problem"] = f"signoff exited {code}"
        elif not table.exists():
            result["problem"] = "signoff left no spec/table.md"
        elif not result["rows"]:
            result["problem"] = "no row was judged"
    state = result["problem"] or ", ".join(row["Status"] for row in result["rows"])
    print(f"crossings: {bench} at {corner} took {seconds:.0f} s: {state}", flush=True)
    return result


def signoff_lines(printed):
    """signoff's own lines about the rows and failed runs, for the list of failures."""
    keep = []
    for line in printed.splitlines():
        line = line.strip()
        if not line or line.startswith("Not a sign-off"):
            continue
        if line.startswith("row ") and ", met" in line:
            continue
        keep.append(line)
    return keep[-4:]


def passed(status):
    """True where signoff's status says met, or measured for a reported row."""
    return status.startswith("met") or status.startswith("measured")


def cell(text):
    """Text fit for a Markdown table cell."""
    return text.replace("|", "/").replace("\n", " ")


def write_document(results, corners, names, wall_seconds):
    """doc/crossings.md from the runs."""
    lines = [
        "# Crossing corners",
        "",
        "Generated by crossings/report.py (`make crossings`) from the runs under build/crossings. "
        "Don't edit it: run `make crossings` again.",
        "",
        "Iglarn's rows are judged at four corners (tt, ss_cold, ss_hot, ff_hot). Before you count the "
        "corners as closed, each block's shortest bench and the macro's density record run once, outside CI, "
        "at the crossings that the specification's ranges allow: fast devices at the low supply, slow devices "
        "at the high supply and in the cold, and typical devices with both passive extremes. The "
        "configurations are crossings/iglarn.toml and one for each drawn block with a row of its own and the core: the same "
        "library, benches and rows as their namesakes in signoff/, with the corners of crossings/corners.toml "
        "added. Each status is signoff's, from `signoff sim` at that corner, without mismatch samples.",
        "",
        "The loopgain bench gives int1's margins (pm1 rows) as well as int2's. comp, refsw, clkgen and seqbuf run "
        "their own benches on their drawn blocks, and the core its single wake-up on one flat extraction. wakeup and "
        "density run the whole macro: wakeup is its shortest bench "
        "whose row applies at the crossing's own supply and temperature, and density its 231-cycle record "
        "with the decision, latch and DAC-overlap checks and the model's agreement.",
        "",
        "| Crossing | Devices | vdda = vddd | Temperature | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {passives} |")
    lines += [
        "",
        "## Results",
        "",
        "| Bench | Block | Crossing | Row | Figure | Status | Run |",
        "|---|---|---|---|---|---|---|",
    ]
    failures = []
    for result in results:
        head = f"| {result['bench']} | {result['block']} | {result['corner']} |"
        run_time = f"{result['seconds']:.0f} s"
        if result["problem"]:
            lines.append(f"{head} none | none | failed: {cell(result['problem'])} | {run_time} |")
            why = "; ".join(signoff_lines(result["printed"])) or "signoff printed nothing"
            failures.append(f"{result['bench']} at {result['corner']}: {result['problem']}. {why}")
        for row in result["rows"]:
            name = names.get(row["Row"], row["Row"])
            figure = f"{row['Worst']} {row['Unit']}".strip()
            lines.append(f"{head} {cell(name)} | {cell(figure)} | {cell(row['Status'])} | {run_time} |")
            if not passed(row["Status"]):
                # Prefer signoff's own line on the row, which says why
                said = [line.strip() for line in result["printed"].splitlines()
                        if line.strip().startswith(f"row {name},")]
                reason = said[0] if said else f"row {name}, {figure}, limit {row.get('Limit', '?')}: {row['Status']}"
                failures.append(f"{result['bench']} at {result['corner']}: {reason}")
    lines += ["", "## Failed or not run", ""]
    lines += [f"- {cell(failure)}" for failure in failures] or ["Nothing failed, and every run finished."]
    lines += ["", f"The {len(results)} runs took {wall_seconds / 60:.1f} minutes of wall time.", ""]
    (ROOT / DOCUMENT).write_text("\n".join(lines))
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=min(2, os.cpu_count() or 1),
                        help="simulations at once, each ngspice on one thread (default: 2)")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        raise SystemExit("crossings: --jobs must be at least 1")

    # Read the crossings and row names from the configurations
    corners = corner_table(load_config(CORNERS))
    names = {}
    for config in sorted({config for config, _, _ in BENCHES}):
        names.update(spec_names(load_config(config)))

    # Run the longest benches first
    work = [(config, bench, block, corner) for config, bench, block in reversed(BENCHES) for corner in CROSSINGS]
    print(f"crossings: {len(work)} runs, {arguments.jobs} at once", flush=True)
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(run, *item) for item in work]
        finished = {}
        for future, (config, bench, block, corner) in zip(futures, work):
            try:
                finished[(bench, block, corner)] = future.result()
            except Exception as error:
                # Keep a run that broke this script in the report
                print(f"crossings: {bench} at {corner} broke the script: {error}", flush=True)
                finished[(bench, block, corner)] = {
                    "bench": bench, "block": block, "corner": corner, "code": None, "seconds": 0.0,
                    "printed": "", "rows": [], "problem": f"report script error: {error}"}
    wall_seconds = time.monotonic() - started

    # Write the report in the table's order
    results = [finished[(bench, block, corner)] for _, bench, block in BENCHES for corner in CROSSINGS]
    failures = write_document(results, corners, names, wall_seconds)
    print(f"crossings: wrote {DOCUMENT}, {len(failures)} failed", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
