#!/usr/bin/env python3
"""benches/mlfoot4_width.py at one corner, run outside signoff with the SIGNOFF_* settings made here."""

import argparse
import sys
from pathlib import Path

import bench_run
import liberty_reader
import mlfoot4_width as width_bench

ROOT = bench_run.ROOT
SCRIPT = ROOT / "benches" / "mlfoot4_width.py"
POINTS = ["0p0186", "0p51636", "1p263", "2p5074"]
CELLS = [f"{switch}_{point}" for point in POINTS for switch in width_bench.SWITCHES]
KEPT = [*(f"{cell}_pct" for cell in CELLS), "b_rising_fast_pct", "worst_pct"]
WORDS = {"afall": "A falling", "brise": "B rising", "arise": "A rising", "bfall": "B falling"}

# ngspice prints six significant digits, and the bench four decimals
ROUNDING = 1e-4


def changed_liberty(source, widths, corner, folder):
    """A copy of the Liberty in the run folder with the CLK width table set to widths (ns)."""
    entry = bench_run.corner(corner)
    library = liberty_reader.read_library(source, entry["vdd"], entry["temp"])
    pins = liberty_reader.cell_pins(library, width_bench.CELL)
    group = liberty_reader.timing_table(library, width_bench.CELL, pins, "CLK", "min_pulse_width", "fall_constraint")
    row = liberty_reader.table_values(library, group, 1).rows[0]
    if len(row) != len(widths):
        raise bench_run.BenchError(f"{source}: the width table has {len(row)} entries, and --widths gives {len(widths)}")
    text = Path(source).read_text()
    for (_, start, end), width in sorted(zip(row, widths), reverse=True):
        text = text[:start] + f"{width / library.scale:.6g}" + text[end:]
    copy = folder / ("changed_" + Path(source).name)
    copy.write_text(f"/* written by {Path(__file__).name}: {source} with CLK widths {widths} ns */\n{text}")
    return copy


def write_config(liberty, corner, folder):
    config = folder / "config.toml"
    config.write_text(f"# written by {Path(__file__).name} for one run of the width bench\n"
                      f'[[corner]]\nname = "{corner}"\nlib = ["{Path(liberty).resolve()}"]\n')
    return config


def run_script(netlist, config, corner, folder):
    command = [SCRIPT, *(["--config", config] if config else [])]
    return bench_run.run_command_bench(command, netlist, corner, folder)


def check_pass(done, rows_pass, rows_fail, worst):
    if done.returncode:
        return [f"exit code {done.returncode}: {done.stderr.strip()}"]
    try:
        figures = bench_run.read_figures(done.stdout, KEPT)
        rows = bench_run.spec_rows("mlfoot4_width", [*rows_pass, *rows_fail])
    except bench_run.BenchError as error:
        return [str(error)]
    for cell in CELLS:
        print(f"{cell}_pct = {figures[cell + '_pct']:g}")

    problems = []
    peaks = {cell: figures[f"{cell}_pct"] for cell in CELLS}
    if abs(figures["b_rising_fast_pct"] - peaks["brise_0p0186"]) > ROUNDING:
        problems.append(f"b_rising_fast_pct {figures['b_rising_fast_pct']:g} is not brise_0p0186_pct "
                        f"{peaks['brise_0p0186']:g}")
    largest = max(peaks, key=peaks.get)
    if abs(figures["worst_pct"] - peaks[largest]) > ROUNDING:
        problems.append(f"worst_pct {figures['worst_pct']:g} is not the largest cell, {largest} {peaks[largest]:g}")
    switch, point = largest.split("_")
    words = f"worst: {WORDS[switch]} at the {width_bench.ORDINALS[POINTS.index(point)]} CLK transition"
    if words not in done.stdout.splitlines():
        problems.append(f"the bench does not print '{words}'")

    if worst:
        others = [peak for cell, peak in peaks.items() if cell != worst]
        if not peaks[worst] > max(others) + ROUNDING:
            problems.append(f"the worst cell is {largest} at {peaks[largest]:g}% of VDD, not {worst}")

    return problems + bench_run.judge_rows(figures, rows, rows_pass, rows_fail)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, type=Path, help="SIGNOFF_NETLIST of the run")
    parser.add_argument("--liberty", type=Path, help="Liberty for the corner, in place of signoff/tarsize.toml's")
    parser.add_argument("--widths", help="the four CLK widths in ns, written into a copy of --liberty")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", required=True, type=Path, help="run folder; SIGNOFF_DIR is its run/")
    parser.add_argument("--rows-pass", nargs="*", default=[], help="rows that the run must hold")
    parser.add_argument("--rows-fail", nargs="*", default=[], help="rows that the run must miss")
    parser.add_argument("--worst", help="the cell, SWITCH_POINT, that must be the worst by more than the rounding")
    parser.add_argument("--fails", metavar="REGEX", help="the run must fail with an error matching this")
    arguments = parser.parse_args()
    if arguments.widths and not arguments.liberty:
        parser.error("--widths needs --liberty")
    if not arguments.fails and not (arguments.rows_pass or arguments.rows_fail or arguments.worst):
        parser.error("give --fails, or rows or a worst cell to judge")

    arguments.folder.mkdir(parents=True, exist_ok=True)
    try:
        config = None
        if arguments.liberty:
            liberty = arguments.liberty
            if arguments.widths:
                widths = [float(width) for width in arguments.widths.split(",")]
                liberty = changed_liberty(liberty, widths, arguments.corner, arguments.folder)
            config = write_config(liberty, arguments.corner, arguments.folder)
        done = run_script(arguments.netlist, config, arguments.corner, arguments.folder)
    except (bench_run.BenchError, liberty_reader.LibertyError, ValueError) as error:
        return bench_run.verdict([str(error)])

    if arguments.fails:
        problems = bench_run.command_failed(done, arguments.fails)
    else:
        problems = check_pass(done, arguments.rows_pass, arguments.rows_fail, arguments.worst)
    return bench_run.verdict(problems)


if __name__ == "__main__":
    sys.exit(main())
