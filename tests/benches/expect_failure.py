#!/usr/bin/env python3
"""A check that must fail: exit code 1, no PASS line, and output that says why."""

import argparse
import re
import subprocess
import sys


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--message", required=True, help="regular expression the output must match")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="the check and its arguments, after --")
    arguments = parser.parse_args()
    command = arguments.command[1:] if arguments.command[:1] == ["--"] else arguments.command
    if not command:
        parser.error("no command given")

    done = subprocess.run(command, capture_output=True, text=True)
    output = done.stdout + done.stderr
    print(f"exit code {done.returncode}")
    print(output.strip())

    problems = []
    if done.returncode != 1:
        problems.append(f"exit code {done.returncode}, not 1")
    if re.search(r"(?m)^PASS\b", output):
        problems.append("the check printed PASS")
    if not re.search(arguments.message, output):
        problems.append(f"the output does not match '{arguments.message}'")
    for problem in problems:
        print(f"FAIL {problem}")
    if not problems:
        print("PASS")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
