#!/usr/bin/env python3
"""Records whether tsz_mlfoot4_1, drawn from a sizes folder, evaluates at the given corners.

The keeper ratio K of the sizes is printed beside the result. Nothing is asserted about the
result itself; the run fails only when the cell cannot be drawn or the bench cannot be read.
"""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import bench_run

ROOT = bench_run.ROOT
CELL = "tsz_mlfoot4_1"
DECK = ROOT / "benches" / "mlfoot4_delay.sp"
STATES = [f"bit{bit}_{side}_rest{rest}" for rest in (0, 1) for side in ("a1b0", "a0b1") for bit in range(4)]


def keeper_ratio(sizes):
    """K by the plan: keeper W/L over the W/L of one evaluating path (two branch devices and the foot)."""
    def ratio(name):
        return sizes[name]["w"] / sizes[name]["l"]

    foot = ratio("MNFOOT")
    paths = {"A and B_N": (ratio("MNA"), ratio("MNBN")), "A_N and B": (ratio("MNAN"), ratio("MNB"))}
    return {path: ratio("MPK") * (1 / first + 1 / second + 1 / foot) for path, (first, second) in paths.items()}


def ends(text):
    values = {}
    for state in STATES:
        match = re.search(rf"(?m)^\s*{state}_end\s*=\s*(\S+)", text)
        if not match or not bench_run.NUMBER.fullmatch(match[1]):
            raise bench_run.BenchError(f"the bench printed no value for {state}_end")
        values[state] = float(match[1])
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tool", required=True, help="the tarsize program")
    parser.add_argument("--sizes", required=True, type=Path, help="folder holding tsz_mlfoot4_1.toml")
    parser.add_argument("--folder", required=True, type=Path, help="run folder")
    parser.add_argument("--corners", nargs="+", default=["sf_cold", "sf_hot"])
    arguments = parser.parse_args()

    sizes_file = arguments.sizes / f"{CELL}.toml"
    if not sizes_file.is_file():
        print(f"FAIL {sizes_file} does not exist")
        return 1
    views = arguments.folder / "views"
    drawn = subprocess.run([arguments.tool, "--sizes", str(arguments.sizes.resolve()), "--out", str(views.resolve()),
                            CELL], cwd=ROOT, capture_output=True, text=True)
    if drawn.returncode:
        print(f"FAIL tarsize could not draw the cell: {drawn.stderr.strip()}")
        return 1

    for path, k in keeper_ratio(tomllib.loads(sizes_file.read_text())).items():
        print(f"K = {k:.2f} against the {path} path")

    records = []
    try:
        for name in arguments.corners:
            folder = arguments.folder / name
            bench_run.write_run(DECK, views / "cdl" / f"{CELL}.cdl", name, folder)
            text, _ = bench_run.simulate(folder)
            vdd = bench_run.corner(name)["vdd"]
            lowest_state, lowest = min(ends(text).items(), key=lambda item: item[1])
            evaluates = lowest >= 0.9 * vdd
            records.append(f"{name}: {'evaluates' if evaluates else 'does not evaluate'}, MISS at the end of "
                           f"evaluate {100 * lowest / vdd:.1f}% of VDD at worst ({lowest_state}), schematic")
    except bench_run.BenchError as error:
        print(f"FAIL {error}")
        return 1
    for record in records:
        print(record)
    (arguments.folder / "record.txt").write_text("\n".join(records) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
