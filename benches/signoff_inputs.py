"""What signoff hands a command bench: its numeric settings, the corner's Liberty and a cell's ports."""

import math
import re
import tomllib
from pathlib import Path
from typing import NamedTuple

from mlfoot4_delay import NUMBER, BenchError, existing_file, signoff_setting

ROOT = Path(__file__).resolve().parents[1]


def read_config(path):
    config = existing_file(path, "configuration")
    try:
        return config, tomllib.loads(config.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"configuration {config} is not TOML: {error}") from None


def corner_liberty(config, corner):
    """The one Liberty file of the corner's [[corner]] entry in the signoff configuration."""
    config, table = read_config(config)
    entries = table.get("corner", [])
    named = [entry for entry in entries if isinstance(entry, dict) and entry.get("name") == corner]
    if not named:
        raise BenchError(f"configuration {config} has no [[corner]] {corner}")
    libraries = [entry["lib"] for entry in named if "lib" in entry]
    if not libraries:
        raise BenchError(f"corner {corner} of {config} has no Liberty (no lib)")
    if len(libraries) != 1 or not isinstance(libraries[0], list) or len(libraries[0]) != 1 \
            or not isinstance(libraries[0][0], str):
        raise BenchError(f"corner {corner} of {config} does not name exactly one Liberty file: {libraries}")
    path = Path(libraries[0][0])
    return existing_file(path if path.is_absolute() else ROOT / path, "Liberty")


def subcircuit_ports(path, cell, ports):
    """The cell's ports in the order of its .subckt line, which must hold exactly the given ones."""
    text = re.sub(r"\n\+", " ", Path(path).read_text(errors="replace"))
    match = re.search(rf"(?im)^\.subckt\s+{cell}\b(.*)$", text)
    if not match:
        raise BenchError(f"netlist {path} holds no .subckt {cell}")
    found = [word.upper() for word in match[1].split() if "=" not in word]
    if sorted(found) != sorted(ports):
        raise BenchError(f"netlist {path}: {cell} has ports {' '.join(found)}, not {' '.join(ports)}")
    return found


def setting_number(name):
    text = signoff_setting(name)
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise BenchError(f"{name} = '{text}' is not a number")
    return float(text)


class Settings(NamedTuple):
    corner: str
    vdd: float
    temperature: float
    folder: Path
    header: Path
    netlist: Path


def run_settings():
    """The corner, supply, temperature and paths that signoff sets for one run of a command bench."""
    return Settings(signoff_setting("SIGNOFF_CORNER"), setting_number("SIGNOFF_VDD"), setting_number("SIGNOFF_TEMP"),
                    Path(signoff_setting("SIGNOFF_DIR")).resolve(),
                    existing_file(signoff_setting("SIGNOFF_HEADER"), "header"),
                    existing_file(signoff_setting("SIGNOFF_NETLIST"), "netlist"))
