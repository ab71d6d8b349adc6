#!/usr/bin/env python3
"""Checks for tech/measure_template.py and the committed tech/template.toml."""

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tech" / "measure_template.py"
COMMITTED = ROOT / "tech" / "template.toml"
LYP = Path("libs.tech") / "klayout" / "tech" / "sg13g2.lyp"
GDS = Path("libs.ref") / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def check(condition, message):
    # Plain raise rather than assert, so the checks still run under python -O.
    if not condition:
        raise AssertionError(message)


def run(args, pdk_root):
    environment = dict(os.environ, PDK_ROOT=str(pdk_root))
    return subprocess.run([sys.executable, str(SCRIPT), *args], env=environment,
                          capture_output=True, text=True)


def test_regenerates_committed_file(scratch):
    pdk_root = os.environ.get("PDK_ROOT")
    check(pdk_root, "PDK_ROOT is not set")
    output = scratch / "template.toml"
    result = run(["--out", str(output)], pdk_root)
    check(result.returncode == 0, result.stderr)
    check(output.read_bytes() == COMMITTED.read_bytes(), "regenerated template differs from tech/template.toml")


def test_missing_gds_fails(scratch):
    # Give nokit a real layer table so the GDS is the only thing missing.
    pdk_root = scratch / "pdk"
    kit = pdk_root / "nokit"
    (kit / GDS.parent).mkdir(parents=True)
    (kit / LYP.parent).mkdir(parents=True)
    shutil.copyfile(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / LYP, kit / LYP)

    output = scratch / "nokit.toml"
    result = run(["--kit", "nokit", "--out", str(output)], pdk_root)
    check(result.returncode != 0, "script succeeded without a GDS")
    check(str(kit / GDS) in result.stderr, f"message does not name the GDS: {result.stderr.strip()}")
    check(not output.exists(), "script wrote output without a GDS")


def main():
    passed = failed = 0
    for test in (test_regenerates_committed_file, test_missing_gds_fails):
        with tempfile.TemporaryDirectory() as scratch:
            try:
                test(Path(scratch))
            except Exception as error:
                failed += 1
                print(f"FAIL {test.__name__}: {type(error).__name__}: {error}")
            else:
                passed += 1
                print(f"ok   {test.__name__}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
