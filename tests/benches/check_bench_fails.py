#!/usr/bin/env python3
"""A bench run that must fail: bench_run.py has to exit non-zero, print no figure and say why."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import bench_run

RUNNER = Path(__file__).resolve().parent / "bench_run.py"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--message", required=True, help="regular expression the error must match")
    arguments, passed_on = parser.parse_known_args()

    done = subprocess.run([sys.executable, str(RUNNER), *passed_on], capture_output=True, text=True)
    print(f"bench_run.py exit code {done.returncode}")
    print(f"stdout: {done.stdout.strip()}")
    print(f"stderr: {done.stderr.strip()}")

    problems = []
    if done.returncode == 0:
        problems.append("the run passed")
    if done.stdout.strip():
        problems.append("the run printed figures")
    if not re.search(arguments.message, done.stderr):
        problems.append(f"the error does not match '{arguments.message}'")
    return bench_run.verdict(problems)


if __name__ == "__main__":
    sys.exit(main())
