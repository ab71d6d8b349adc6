#!/usr/bin/env python3
"""States of the precharge record's sweep, simulated again by a plain deck on the netlist the record names."""

import argparse
import hashlib
import math
import re
import sys
import tomllib
from pathlib import Path

import bench_run

ROOT = bench_run.ROOT
STATE = re.compile(r"bit(\d)_(a1b0|a0b1)_rest([01]+)")
BITS = 4


def levels(state):
    """A and B of every bit as node names, from a sweep state's name."""
    match = STATE.fullmatch(state)
    if not match:
        raise bench_run.BenchError(f"'{state}' is not a state name of the sweep")
    bit, side, rest = int(match[1]), match[2], match[3]
    others = [j for j in range(BITS - 1, -1, -1) if j != bit]
    if len(rest) == 1:
        rest *= len(others)
    if len(rest) != len(others):
        raise bench_run.BenchError(f"'{state}' gives {len(rest)} levels for {len(others)} other bits")
    level = {j: "high" if digit == "1" else "0" for j, digit in zip(others, rest)}
    a = [("data" if side == "a1b0" else "0") if j == bit else level[j] for j in range(BITS)]
    b = [("data" if side == "a0b1" else "0") if j == bit else level[j] for j in range(BITS)]
    return a, b


def write_deck(path, states):
    lines = ["sweep states of the precharge record",
             "vsupply vdd 0 {vdd}",
             "vclk clk 0 pwl(0 0 100p 0 150p {vdd} 600p {vdd} 650p 0 {(600+low_ps)*1e-12} 0 {(650+low_ps)*1e-12} {vdd})",
             "vdata data 0 pwl(0 0 650p 0 700p {vdd})",
             "vhigh high 0 {vdd}"]
    for state in states:
        a, b = levels(state)
        lines.append(f"x{state} {' '.join(a)} {' '.join(b)} clk miss_{state} vdd 0 tsz_mlfoot4_1")
        lines.append(f"c{state} miss_{state} 0 10f")
    lines.append(".tran 5p {(1600+low_ps)*1e-12}")
    for state in states:
        lines.append(f".meas tran {state}_s trig v(clk) val='vdd/2' rise=2 "
                     f"targ v(miss_{state}) val='vdd/2' td={{(600+low_ps)*1e-12}} rise=1")
        lines.append(f".meas tran {state}_ps param='{state}_s*1e12'")
    lines.append(".end")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", type=Path, default=ROOT / "cells" / "sizes" / "tsz_mlfoot4_1.precharge.toml")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "extracted" / "tsz_mlfoot4_1.spice")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--states", nargs="+", required=True, help="sweep states to run again")
    parser.add_argument("--tolerance-ps", type=float, default=0.05)
    parser.add_argument("--folder", required=True, type=Path, help="run folder")
    arguments = parser.parse_args()

    try:
        if not arguments.record.is_file():
            raise bench_run.BenchError(f"precharge record {arguments.record} does not exist")
        record = tomllib.loads(arguments.record.read_text())
        if not arguments.netlist.is_file():
            raise bench_run.BenchError(f"netlist {arguments.netlist} does not exist")
        sha = hashlib.sha256(arguments.netlist.read_bytes()).hexdigest()
        recorded_sha = record.get("netlist", {}).get("sha256")
        if sha != recorded_sha:
            raise bench_run.BenchError(f"the record is of the netlist {recorded_sha}, not of {arguments.netlist} ({sha})")
        sweep = record.get("sweep", {}).get(arguments.corner)
        if not isinstance(sweep, dict):
            raise bench_run.BenchError(f"the record has no [sweep.{arguments.corner}]")
        missing = [state for state in arguments.states if state not in sweep]
        if missing:
            raise bench_run.BenchError(f"the record's sweep at {arguments.corner} has no {', '.join(missing)}")

        arguments.folder.mkdir(parents=True, exist_ok=True)
        deck = arguments.folder / "states.sp"
        write_deck(deck, arguments.states)
        figures = bench_run.run(deck, arguments.netlist, arguments.corner, arguments.folder / "run",
                                [f"{state}_ps" for state in arguments.states], precharge=arguments.record)
    except (bench_run.BenchError, tomllib.TOMLDecodeError) as error:
        print(f"FAIL {error}")
        return 1

    problems = []
    for state in arguments.states:
        recorded, simulated = float(sweep[state]), figures[f"{state}_ps"]
        print(f"{state} at {arguments.corner}: record {recorded:.2f} ps, plain deck {simulated:.3f} ps")
        if not math.isfinite(recorded) or abs(recorded - simulated) > arguments.tolerance_ps:
            problems.append(f"{state}: the record's {recorded:.2f} ps is not within {arguments.tolerance_ps} ps "
                            f"of {simulated:.3f} ps")
    return bench_run.verdict(problems)


if __name__ == "__main__":
    sys.exit(main())
