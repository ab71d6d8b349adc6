#!/usr/bin/env python3
"""The noise search of benches/mlfoot4_noise.sp on a cell that fails only inside a window of input levels."""

import argparse
import sys
from pathlib import Path

import bench_run

ROOT = bench_run.ROOT
CELL = ROOT / "tests" / "cases" / "mlfoot4" / "window_cell.spice"
EXPECTED = 35.9


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", required=True, type=Path, help="run folder")
    arguments = parser.parse_args()
    names = ["common_margin_pct", "single_margin_pct", "single_b_margin_pct"]
    try:
        figures = bench_run.run(ROOT / "benches" / "mlfoot4_noise.sp", CELL, "tt", arguments.folder, names)
    except bench_run.BenchError as error:
        print(f"FAIL {error}")
        return 1
    problems = [f"{name} = {figures[name]}, not {EXPECTED}" for name in names if figures[name] != EXPECTED]
    return bench_run.verdict(problems, f"PASS every margin {EXPECTED}")


if __name__ == "__main__":
    sys.exit(main())
