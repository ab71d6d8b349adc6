#!/usr/bin/env python3
"""One state of benches/mlfoot4_delay.sp against a reading of its own waveform."""

import argparse
import os
import sys
from pathlib import Path

import bench_run

ROOT = bench_run.ROOT
TOLERANCE_PS = 1.0


def rising_crossings(times, values, level):
    """Times where values cross level going up, by linear interpolation."""
    crossings = []
    for i in range(1, len(times)):
        if values[i - 1] < level <= values[i]:
            crossings.append(times[i - 1] + (level - values[i - 1]) * (times[i] - times[i - 1]) / (values[i] - values[i - 1]))
    return crossings


def read_waveform(path, columns):
    if not path.is_file():
        raise bench_run.BenchError(f"ngspice wrote no waveform {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if rows and not bench_run.NUMBER.fullmatch(rows[0][0]):
        rows = rows[1:]
    if len(rows) < 100 or any(len(row) != columns for row in rows):
        raise bench_run.BenchError(f"{path} does not hold {columns} columns of a full run")
    return [[float(row[k]) for row in rows] for k in range(columns)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="CDL of tsz_mlfoot4_1; TARSIZE_MLFOOT4_NETLIST takes precedence")
    parser.add_argument("--folder", required=True, type=Path, help="run folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--state", default="bit2_a0b1_rest1", help="the state to read, as named in the bench")
    arguments = parser.parse_args()
    netlist = os.environ.get("TARSIZE_MLFOOT4_NETLIST") or arguments.netlist
    figure = f"{arguments.state}_ps"
    waveform = arguments.folder / "waveform.txt"

    # one time column, then CLK and this state's MISS
    control = ["set wr_singlescale", "set wr_vecnames", f"wrdata waveform.txt v(clk) v(miss_{arguments.state})"]
    try:
        waveform.unlink(missing_ok=True)
        figures = bench_run.run(ROOT / "benches" / "mlfoot4_delay.sp", netlist, arguments.corner,
                                arguments.folder, [figure], control)
        times, clock, miss = read_waveform(waveform, 3)
    except bench_run.BenchError as error:
        print(f"FAIL {error} (log in {arguments.folder})")
        return 1

    # The bench measures from CLK's second rise, but its MISS target counts crossings from the start
    # of the run. A MISS that rose in the matching compare would be taken instead, so we fail it apart.
    half = bench_run.corner(arguments.corner)["vdd"] / 2
    clock_edges = rising_crossings(times, clock, half)
    miss_edges = rising_crossings(times, miss, half)
    if len(clock_edges) != 2:
        print(f"FAIL CLK crosses 50% rising {len(clock_edges)} times in {waveform}, not twice")
        return 1
    early = [edge for edge in miss_edges if edge < clock_edges[1]]
    late = [edge for edge in miss_edges if edge >= clock_edges[1]]
    if early:
        print(f"FAIL MISS crosses 50% rising at {early[0] * 1e12:.1f} ps, before the mismatching compare")
    if not late:
        print(f"FAIL no rising 50% crossing of MISS after CLK's second rise in {waveform}")
        return 1
    reading = (late[0] - clock_edges[1]) * 1e12
    print(f"netlist {netlist} at {arguments.corner}, state {arguments.state}")
    print(f"bench {figure} = {figures[figure]:.3f}, read from the waveform = {reading:.3f} ps")
    if abs(figures[figure] - reading) > TOLERANCE_PS:
        print(f"FAIL they differ by more than {TOLERANCE_PS} ps")
        return 1
    if early:
        return 1
    print("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
