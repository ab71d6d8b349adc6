#!/usr/bin/env python3
"""Second simulation of a held input's capacitance range: charge over swing of one slow edge, against the Liberty."""

import argparse
import sys
from pathlib import Path

import bench_run
import hskeep_path

CELL = hskeep_path.CELL
PIN = "D"
LOAD_FF = 1


def deck(transition, vdd):
    """D starts high and falls once, a straight ramp of `transition` ns (20-80%), and the charge into D is
    integrated until 1 ns after the ramp, when the keeper has long let go."""
    ramp = transition / 0.6
    start = 0.2
    return [f"vd d 0 pwl(0 {vdd} {start}n {vdd} {start + ramp:.6f}n 0)",
            f"xcell d y vdd 0 {CELL}",
            f"cload y 0 {LOAD_FF}f",
            f"vsupply vdd 0 {vdd}",
            ".option method=gear reltol=1e-4",
            f".tran 1p {start + ramp + 1.2:.6f}n 0 1p",
            f".meas tran charge_c integ i(vd) from={start}n to={start + ramp + 1.0:.6f}n",
            ".meas tran charge_ff param='charge_c/vdd*1e15'"]


def apart(charge, top, tolerance_pct):
    """Whether the simulated charge and the top of the range differ by more than tolerance_pct of the top."""
    return abs(charge - top) > tolerance_pct / 100 * top


def limit_cases(tolerance_pct):
    """Charges just past and just inside the limit, above the top and below it, without ngspice."""
    problems = []
    top = 10.0
    share = tolerance_pct / 100
    cases = [(top * (1 + share) + 0.01, True), (top * (1 - share) - 0.01, True),
             (top * (1 + share) - 0.01, False), (top * (1 - share) + 0.01, False)]
    for charge, expected in cases:
        found = apart(charge, top, tolerance_pct)
        print(f"{charge:.3f} fF against a top of {top:g} fF: {'apart' if found else 'within'}")
        if found != expected:
            problems.append(f"{charge:.3f} fF against {top:g} fF is judged {'apart' if found else 'within'}")
    return problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("--liberty", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tolerance-pct", type=float, default=5)
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--limit", action="store_true", help="judge charges just past the limit, without ngspice")
    arguments = parser.parse_args()
    if arguments.limit:
        return bench_run.verdict(limit_cases(arguments.tolerance_pct))
    missing = [name for name in ("netlist", "liberty", "folder") if getattr(arguments, name) is None]
    if missing:
        parser.error(f"give {' '.join('--' + name for name in missing)}")
    try:
        entry = bench_run.corner(arguments.corner)
        pin = hskeep_path.pin_d(arguments.liberty, entry["vdd"], entry["temp"])
        transition, top = pin.max_transition_ns, 1000 * pin.fall_pf
        folder = arguments.folder
        folder.mkdir(parents=True, exist_ok=True)
        lines = [f"* held charge of {CELL} at {arguments.corner}", *bench_run.header(entry),
                 f".include {arguments.netlist.resolve()}", *deck(transition, entry["vdd"]), ".end"]
        (folder / "run.sp").write_text("\n".join(lines) + "\n")
        (folder / ".spiceinit").write_text(bench_run.spiceinit())
        text, returncode = bench_run.simulate(folder)
        charge = bench_run.read_figures(text, ["charge_ff"], returncode)["charge_ff"]
    except (bench_run.BenchError, hskeep_path.BenchError, OSError) as error:
        return bench_run.verdict([str(error)])

    print(f"{PIN} falling at {transition:g} ns: {charge:.2f} fF in ngspice, {top:.2f} fF at the top of the Liberty's range")
    problems = []
    if apart(charge, top, arguments.tolerance_pct):
        problems.append(f"the two differ by more than {arguments.tolerance_pct:g}%")
    return bench_run.verdict(problems)


if __name__ == "__main__":
    sys.exit(main())
