#!/usr/bin/env python3
"""benches/hskeep_path.py outside signoff: its runs, its limits, and its named case from a separate deck and the tables."""

import argparse
import csv
import os
import sys
from pathlib import Path

import bench_run
import hskeep_path as path_bench
import liberty_reader
from mlfoot4_delay import run_ngspice, spiceinit

ROOT = bench_run.ROOT
SCRIPT = ROOT / "benches" / "hskeep_path.py"
KIT_LIBRARIES = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"
KEPT = ["worst_slack_ps", "worst_ngspice_ps", "worst_stand_in_ps", "allowed_cases", "refused_cases"]
NAMED_KEPT = ["named_ngspice_ps", "named_sta_ps", "named_margin_pct"]
CASES = 3 * 7 * 3 * 2

# the bench prints four decimals, and the two second looks must land within 1%
ROUNDING = 1e-3
AGREEMENT = 0.01


# Rows

def judge(figures, rows_pass, rows_fail):
    rows = bench_run.spec_rows("hskeep_path", [*rows_pass, *rows_fail])
    return bench_run.judge_rows(figures, rows, rows_pass, rows_fail)


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise bench_run.BenchError(f"record {path} does not exist; its run failed or never ran")
    return bench_run.read_figures(path.read_text(), [*NAMED_KEPT, *KEPT])


# Bench runs

def dropped_copy(source, attribute, folder):
    """A copy of the Liberty in folder without the one line of pin D that sets attribute."""
    lines = Path(source).read_text().splitlines()
    start = next((k for k, line in enumerate(lines) if line.strip() == "pin (D) {"), None)
    if start is None:
        raise bench_run.BenchError(f"{source} has no 'pin (D) {{' line")
    end = next(k for k in range(start, len(lines)) if lines[k].strip() == "}")
    found = [k for k in range(start, end) if lines[k].split()[0] in (attribute, f"{attribute}(")]
    if len(found) != 1:
        raise bench_run.BenchError(f"pin D of {source} sets {attribute} {len(found)} times, not once")
    del lines[found[0]]
    copy = folder / f"no_{attribute}_{Path(source).name}"
    copy.write_text("\n".join(lines) + "\n")
    return copy


def kit_config(kit, folder):
    config = folder / "config.toml"
    config.write_text(f'# written by {Path(__file__).name}: a configuration under another kit\nkit = "{kit}"\n')
    return config


def named_case(name):
    """The case of a cases.csv name such as nand4_s6_c0_rise."""
    driver, point, load, edge = name.split("_")
    return path_bench.Case(driver, int(point[1:]), int(load[1:]), edge == "rise")


def consistent(stdout, table):
    """Problems with a run's figures against one another and against its cases.csv."""
    figures = bench_run.read_figures(stdout, KEPT)
    problems = []
    if "named_margin_pct" in stdout:
        named = bench_run.read_figures(stdout, NAMED_KEPT)
        margin = 100 * (named["named_sta_ps"] - named["named_ngspice_ps"]) / named["named_ngspice_ps"]
        if abs(named["named_margin_pct"] - margin) > ROUNDING:
            problems.append(f"named_margin_pct {named['named_margin_pct']:g} is not {margin:.4f} from its two delays")
        figures.update(named)

    ngspice = figures["worst_ngspice_ps"]
    slack = figures["worst_stand_in_ps"] - ngspice + max(0.05 * ngspice, 2)
    if abs(figures["worst_slack_ps"] - slack) > ROUNDING:
        problems.append(f"worst_slack_ps {figures['worst_slack_ps']:g} is not {slack:.4f} from its two delays")
    if figures["allowed_cases"] + figures["refused_cases"] != CASES:
        problems.append(f"{figures['allowed_cases']:g} allowed and {figures['refused_cases']:g} refused cases "
                        f"are not {CASES}")

    with open(table, newline="") as source:
        rows = list(csv.DictReader(source))
    if len(rows) != CASES:
        return problems + [f"{table} has {len(rows)} cases, not {CASES}"]
    allowed = [row for row in rows if row["allowed"] == "yes"]
    least = min(allowed, key=lambda row: float(row["slack_ps"]))
    print(f"least slack in {table.name}: {least['case']} at {least['slack_ps']} ps")
    if abs(float(least["slack_ps"]) - figures["worst_slack_ps"]) > ROUNDING:
        problems.append(f"worst_slack_ps {figures['worst_slack_ps']:g} is not the least slack of {table.name}, "
                        f"{least['case']} at {least['slack_ps']} ps")
    worst = named_case(least["case"])
    if f"worst: {worst.words()}" not in stdout.splitlines():
        problems.append(f"the bench does not print 'worst: {worst.words()}'")
    refused = sum(line.startswith("refused: ") for line in stdout.splitlines())
    if refused != figures["refused_cases"] or refused != len(rows) - len(allowed):
        problems.append(f"{refused} refused lines, {figures['refused_cases']:g} refused_cases and "
                        f"{len(rows) - len(allowed)} refused rows in {table.name} do not agree")
    return problems


def run(arguments):
    folder = arguments.folder
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / "bench.out"
    record.unlink(missing_ok=True)

    command = [SCRIPT]
    liberty = arguments.liberty
    if liberty and arguments.drop:
        liberty = dropped_copy(liberty, arguments.drop, folder)
    if liberty:
        command += ["--liberty", liberty]
    if arguments.kit:
        command += ["--config", kit_config(arguments.kit, folder)]
    if arguments.sta_first:
        os.environ["PATH"] = f"{arguments.sta_first}{os.pathsep}{os.environ.get('PATH', '')}"
    done = bench_run.run_command_bench(command, arguments.netlist, arguments.corner, folder)

    if arguments.fails:
        return bench_run.command_failed(done, arguments.fails)
    if done.returncode:
        return [f"exit code {done.returncode}: {done.stderr.strip()}"]
    print(done.stdout.strip())
    problems = consistent(done.stdout, folder / "run" / "cases.csv")
    if not problems:
        record.write_text(done.stdout)
    return problems


def rows(arguments):
    problems = judge(read_record(arguments.record), arguments.rows_pass, arguments.rows_fail)
    if arguments.worst:
        line = f"worst: {named_case(arguments.worst).words()}"
        if line not in arguments.record.read_text().splitlines():
            problems.append(f"the record's worst case is not {arguments.worst} ('{line}')")
    return problems


# The named case, from a separate deck and from the tables

def against_deck(arguments):
    bench_ps = read_record(arguments.record)["named_ngspice_ps"]
    folder = arguments.folder
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    text, returncode = run_ngspice(folder, arguments.deck.resolve())
    figures = bench_run.read_figures(text, ["delay", "y_end"], returncode)
    vdd = bench_run.corner(arguments.corner)["vdd"]
    if abs(figures["y_end"] - vdd) > 0.02 * vdd:
        return [f"Y ends at {figures['y_end']:g} V in the separate deck, not at VDD"]
    deck_ps = 1e12 * figures["delay"]
    print(f"named case: the separate deck gives {deck_ps:.4f} ps, the bench {bench_ps:.4f} ps")
    if abs(bench_ps - deck_ps) > AGREEMENT * deck_ps:
        return [f"the bench's {bench_ps:.4f} ps is more than 1% from the separate deck's {deck_ps:.4f} ps"]
    return []


def bilinear(library, cell, related, table_name, transition, load):
    """One delay or slew table of the cell's Y pin at a point, by the two index segments around it."""
    pin = liberty_reader.cell_pins(library, cell)["Y"]
    timings = [timing for timing in pin.groups("timing") if timing.simple("related_pin") == related]
    tables = [table for timing in timings for table in timing.groups(table_name)]
    if len(tables) != 1:
        raise bench_run.BenchError(f"{library.path}: {cell} has {len(tables)} {table_name} tables from {related}")
    table = liberty_reader.table_values(library, tables[0], 2)
    rows = [[value for value, _, _ in row] for row in table.rows]

    def segment(index, value):
        k = max(0, min(len(index) - 2, sum(point <= value for point in index) - 1))
        return k, (value - index[k]) / (index[k + 1] - index[k])

    i, x = segment(table.indexes[0], transition)
    j, y = segment(table.indexes[1], load)
    return ((1 - x) * (1 - y) * rows[i][j] + x * (1 - y) * rows[i + 1][j]
            + (1 - x) * y * rows[i][j + 1] + x * y * rows[i + 1][j + 1])


def against_nldm(arguments):
    bench_ps = read_record(arguments.record)["named_sta_ps"]
    entry = bench_run.corner(arguments.corner)
    kit = liberty_reader.read_library(Path(os.environ["PDK_ROOT"]) / KIT_LIBRARIES / arguments.kit_liberty,
                                      entry["vdd"], entry["temp"])
    ours = liberty_reader.read_library(arguments.liberty, entry["vdd"], entry["temp"])
    ranges = liberty_reader.cell_pins(ours, path_bench.CELL)["D"].attributes["fall_capacitance_range"]
    load_d = float(ranges[0][1].text)

    transition, load_y = 1.263, 0.0234
    driver = bilinear(kit, "sg13g2_inv_1", "A", "cell_fall", transition, load_d)
    slew = bilinear(kit, "sg13g2_inv_1", "A", "fall_transition", transition, load_d)
    stage = bilinear(ours, path_bench.CELL, "D", "cell_rise", slew, load_y)
    table_ps = 1000 * (driver + stage)
    print(f"named case from the tables: inv_1 falls in {1000 * driver:.4f} ps into {load_d:g} pF with a {slew:.5f} ns slew, "
          f"and our cell rises in {1000 * stage:.4f} ps, {table_ps:.4f} ps in all; the bench's OpenSTA gives "
          f"{bench_ps:.4f} ps")
    if abs(bench_ps - table_ps) > AGREEMENT * table_ps:
        return [f"the bench's {bench_ps:.4f} ps is more than 1% from the table sum's {table_ps:.4f} ps"]
    return []


# Limits, without ngspice

def printed(name, value):
    """value as the bench prints it and as a reader takes it back."""
    return bench_run.read_figures("\n".join(path_bench.printed_lines({name: value}, [])), [name])


def expect_rows(cases, name):
    problems = []
    for value, holds in cases:
        figures = printed(bench_run.spec_rows("hskeep_path", [name])[name][0], value)
        found = judge(figures, [name] if holds else [], [] if holds else [name])
        problems += [f"{problem} (from {value!r})" for problem in found]
    return problems


def limit_named():
    margins = [(path_bench.named_margin_pct(94.99, 100), False), (path_bench.named_margin_pct(95.01, 100), True)]
    return expect_rows(margins, "hskeep_path_named")


def limit_named_floor():
    problems = []
    try:
        path_bench.named_margin_pct(39, 39.99)
        problems.append("a named case of 39.99 ps in ngspice is judged, below the 40 ps floor")
    except path_bench.BenchError as error:
        print(f"39.99 ps: {error}")
    try:
        print(f"40 ps: margin {path_bench.named_margin_pct(39, 40):g}%")
    except path_bench.BenchError as error:
        problems.append(f"a named case of 40 ps is refused: {error}")
    return problems


def limit_slack():
    slacks = [(path_bench.slack_ps(94.99, 100), False), (path_bench.slack_ps(95.01, 100), True)]
    return expect_rows(slacks, "hskeep_path_worst")


def limit_allowance():
    problems = []
    for ngspice, allowance in ((39.9, 2), (40, 2), (40.1, 2.005), (100, 5)):
        found = path_bench.allowance_ps(ngspice)
        print(f"{ngspice:g} ps in ngspice: {found:g} ps allowed")
        if abs(found - allowance) > 1e-9:
            problems.append(f"{ngspice:g} ps in ngspice is allowed {found:g} ps, not {allowance:g}")

    # Below 40 ps only the 2 ps floor lets these hold, and above it only 5%.
    slacks = [(path_bench.slack_ps(39 - 2 + 0.01, 39), True), (path_bench.slack_ps(39 - 2 - 0.01, 39), False),
              (path_bench.slack_ps(41 - 2.05 + 0.01, 41), True), (path_bench.slack_ps(41 - 2.05 - 0.01, 41), False)]
    return problems + expect_rows(slacks, "hskeep_path_worst")


def limit_worst_order():
    def case(point, ngspice, stand_in, allowed=True):
        return path_bench.Case("inv", point, 1, True, ngspice_ps=ngspice, arrival_ps=stand_in / 2,
                               stage_ps=stand_in / 2, allowed=allowed)

    low, high = case(2, 200, 180, True), case(5, 200, 200)
    refused = case(6, 900, 100, False)
    problems = []
    for order in ([low, high], [high, low], [refused, high, low], [low, refused, high]):
        worst = path_bench.worst_case(order)
        print(f"order {' '.join(item.name for item in order)}: worst {worst.name} at {worst.slack_ps:g} ps")
        if worst is not low:
            problems.append(f"in the order {' '.join(item.name for item in order)} the worst is {worst.name}, "
                            f"not {low.name}")
    try:
        path_bench.worst_case([refused])
        problems.append("a grid of refused cases gives a worst slack")
    except path_bench.BenchError as error:
        print(f"only refused cases: {error}")
    return problems


LIMITS = {"named": limit_named, "named_floor": limit_named_floor, "slack": limit_slack,
          "allowance": limit_allowance, "worst_order": limit_worst_order}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    bench = commands.add_parser("run", help="run the bench; a run that passes leaves its output in FOLDER/bench.out")
    bench.add_argument("--netlist", required=True, type=Path, help="SIGNOFF_NETLIST of the run")
    bench.add_argument("--liberty", type=Path, help="our Liberty for the corner, in place of signoff/tarsize.toml's")
    bench.add_argument("--drop", metavar="ATTRIBUTE", help="remove this attribute of pin D from a copy of --liberty")
    bench.add_argument("--kit", help="run under a configuration that names this kit")
    bench.add_argument("--sta-first", type=Path, metavar="FOLDER", help="put FOLDER first on PATH")
    bench.add_argument("--corner", default="tt")
    bench.add_argument("--folder", required=True, type=Path, help="run folder; SIGNOFF_DIR is its run/")
    bench.add_argument("--fails", metavar="REGEX", help="the run must fail with an error matching this")

    judged = commands.add_parser("rows", help="judge a recorded run against rows of signoff/tarsize.toml")
    judged.add_argument("--record", required=True, type=Path)
    judged.add_argument("--rows-pass", nargs="*", default=[])
    judged.add_argument("--rows-fail", nargs="*", default=[])
    judged.add_argument("--worst", metavar="CASE", help="the case the record names as worst, as cases.csv names it")

    deck = commands.add_parser("deck", help="a separate deck of the named case against a recorded run")
    deck.add_argument("--record", required=True, type=Path)
    deck.add_argument("--deck", required=True, type=Path)
    deck.add_argument("--corner", default="tt")
    deck.add_argument("--folder", required=True, type=Path)

    nldm = commands.add_parser("nldm", help="the named case's NLDM sum from the tables against a recorded run")
    nldm.add_argument("--record", required=True, type=Path)
    nldm.add_argument("--liberty", required=True, type=Path, help="our Liberty of the recorded run")
    nldm.add_argument("--kit-liberty", required=True, help="the kit's Liberty file of the corner, by name")
    nldm.add_argument("--corner", default="tt")

    limits = commands.add_parser("limit", help="one limit of the bench, without ngspice")
    limits.add_argument("name", choices=LIMITS)

    arguments = parser.parse_args()
    if arguments.command == "rows" and not (arguments.rows_pass or arguments.rows_fail):
        parser.error("give --rows-pass or --rows-fail")
    if arguments.command == "run" and arguments.drop and not arguments.liberty:
        parser.error("--drop needs --liberty")
    actions = {"run": run, "rows": rows, "deck": against_deck, "nldm": against_nldm,
               "limit": lambda arguments: LIMITS[arguments.name]()}
    try:
        problems = actions[arguments.command](arguments)
    except (bench_run.BenchError, path_bench.BenchError, liberty_reader.LibertyError, OSError, KeyError,
            ValueError) as error:
        return bench_run.verdict([f"{type(error).__name__}: {error}"])
    return bench_run.verdict(problems)


if __name__ == "__main__":
    sys.exit(main())
