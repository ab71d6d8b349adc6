#!/usr/bin/env python3
"""The single-side margins of benches/mlfoot4_noise.sp on a cell whose A and B inputs fail at different levels."""

import argparse
import sys
from pathlib import Path

import bench_run

ROOT = bench_run.ROOT
NAMES = ["common_margin_pct", "single_margin_pct", "single_b_margin_pct"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="a stand-in whose A0 and B0 each fail above a level of their own")
    parser.add_argument("--folder", required=True, type=Path, help="run folder")
    parser.add_argument("--common", required=True, type=float, help="expected common_margin_pct")
    parser.add_argument("--single", required=True, type=float, help="expected single_margin_pct (A side)")
    parser.add_argument("--single-b", required=True, type=float, help="expected single_b_margin_pct")
    arguments = parser.parse_args()
    expected = dict(zip(NAMES, (arguments.common, arguments.single, arguments.single_b)))
    if arguments.single == arguments.single_b:
        print("FAIL the case is not what it claims: both sides expect the same margin")
        return 1

    try:
        figures = bench_run.run(ROOT / "benches" / "mlfoot4_noise.sp", arguments.netlist, "tt", arguments.folder, NAMES)
    except bench_run.BenchError as error:
        print(f"FAIL {error} (log in {arguments.folder})")
        return 1
    for name in NAMES:
        print(f"{name} = {figures[name]:g}, expected {expected[name]:g}")
    problems = [f"{name} = {figures[name]:g}, not {expected[name]:g}" for name in NAMES if figures[name] != expected[name]]
    return bench_run.verdict(problems)


if __name__ == "__main__":
    sys.exit(main())
