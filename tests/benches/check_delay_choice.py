#!/usr/bin/env python3
"""The worst-state choices of benches/mlfoot4_delay.sp (slowest delay, lowest MISS at the end of
evaluate), with each of its 16 states the slowest in turn."""

import argparse
import re
import sys
from pathlib import Path

import bench_run

ROOT = bench_run.ROOT
CELL = ROOT / "tests" / "cases" / "mlfoot4" / "rc_cell.spice"
STATES = [(bit, a, rest) for rest in (0, 1) for a in (1, 0) for bit in range(4)]
PINS = [f"weight_{side}{bit}" for side in "ab" for bit in range(4)]


def state_name(bit, a, rest):
    return f"bit{bit}_a{a}b{1 - a}_rest{rest}"


def weights(slow):
    """The slow state's input gets weight 3 and the other inputs distinct weights from 1.0 to 1.6, in a
    rotating order. Its own rest weighs 1 and the other rest 0.8, so its twin at the other rest is next at 2.4."""
    bit, a, rest = slow
    pin = PINS.index(f"weight_{'a' if a else 'b'}{bit}")
    table = {name: 3.0 if k == pin else 1.0 + 0.1 * ((k - pin) % 8 - 1) for k, name in enumerate(PINS)}
    table[f"weight_rest{rest}"] = 1.0
    table[f"weight_rest{1 - rest}"] = 0.8
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", required=True, type=Path, help="run folder")
    arguments = parser.parse_args()
    template = CELL.read_text()
    if not re.search(r"(?m)^\.param weight_a0=", template):
        print(f"FAIL {CELL} has no .param line of weights")
        return 1

    # each state slowest, then a tie of all 16, which goes to the first state
    cases = [(state_name(*slow), weights(slow), slow) for slow in STATES]
    cases.append(("tie", {name: 1.0 for name in [*PINS, "weight_rest0", "weight_rest1"]}, STATES[0]))

    problems = []
    for label, table, slow in cases:
        name = state_name(*slow)
        folder = arguments.folder / label
        folder.mkdir(parents=True, exist_ok=True)
        line = ".param " + " ".join(f"{pin}={value:g}" for pin, value in table.items())
        netlist = folder / "rc_cell.spice"
        netlist.write_text(re.sub(r"(?m)^\.param weight_a0=.*$", line, template))
        try:
            figures = bench_run.run(ROOT / "benches" / "mlfoot4_delay.sp", netlist, "tt", folder / "run",
                                    ["delay_ps", "worst_bit", "worst_a", "worst_rest", f"{name}_ps",
                                     "miss_low_pct", f"{name}_end"])
        except bench_run.BenchError as error:
            problems.append(f"{label}: {error}")
            continue
        named = (int(figures["worst_bit"]), int(figures["worst_a"]), int(figures["worst_rest"]))
        print(f"{label}: delay_ps = {figures['delay_ps']:.3f}, worst_bit = {named[0]}, worst_a = {named[1]}, "
              f"worst_rest = {named[2]}")
        if named != slow:
            problems.append(f"{label}: the bench names {state_name(*named)}, not {name}")
        if figures["delay_ps"] != figures[f"{name}_ps"]:
            problems.append(f"{label}: delay_ps is not the delay of {name}")
        lowest = 100 * figures[f"{name}_end"] / 1.2
        if abs(figures["miss_low_pct"] - lowest) > 1e-6 * lowest:
            problems.append(f"{label}: miss_low_pct is {figures['miss_low_pct']}, not the {lowest} of {name}")

    return bench_run.verdict(problems)


if __name__ == "__main__":
    sys.exit(main())
