"""The cell catalogue: pins, swing classes, levels and footprints."""

import math
import tomllib
from pathlib import Path

PATH = Path(__file__).resolve().parents[1] / "cells" / "catalog.toml"
DIRECTIONS = ("input", "output")
SWINGS = ("fs", "nfs")


class CatalogError(ValueError):
    pass


def read(path=PATH):
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    for name, entry in data.items():
        if name == "levels":
            continue
        pins = entry.get("pins")
        if not pins:
            raise CatalogError(f"{name}: no pins")
        for pin, info in pins.items():
            if info.get("direction") not in DIRECTIONS:
                raise CatalogError(f"{name}.{pin}: direction must be one of {DIRECTIONS}")
            if info.get("swing") not in SWINGS:
                raise CatalogError(f"{name}.{pin}: swing must be one of {SWINGS}")
            max_capacitance(info, f"{name}.{pin}")
        for key in ("footprint", "library", "function"):
            if key not in entry:
                raise CatalogError(f"{name}: no {key}")
    return data


def max_capacitance(info, where):
    """An output's own max_capacitance in pF, or None where the kit peer's grid applies."""
    if "max_capacitance" not in info:
        return None
    value = info["max_capacitance"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
        raise CatalogError(f"{where}: max_capacitance must be a positive number of pF, not {value!r}")
    if info.get("direction") != "output":
        raise CatalogError(f"{where}: max_capacitance is only for outputs")
    return float(value)


def cell(name, path=PATH):
    data = read(path)
    if name not in data or name == "levels":
        raise CatalogError(f"{name} is not in the catalogue")
    return data[name]


def names(path=PATH):
    return [name for name in read(path) if name != "levels"]


def expected_levels(entry, levels):
    """signoff's levels for one cell: NFS inputs driven at the stated level, NFS outputs judged."""
    expected = {}
    for pin, info in entry["pins"].items():
        if info["swing"] != "nfs":
            continue
        if info["direction"] == "input":
            expected[pin] = [0, levels["nfs_input"]]
        else:
            expected[pin] = [levels["nfs_output_zero"], levels["nfs_output"]]
    return expected


def level_mismatches(config, data):
    """Where a signoff configuration's [[cell]] levels differ from the catalogue's."""
    levels = data["levels"]
    cells = {cell["name"]: cell for cell in config.get("cell", [])}
    listed = config.get("library", {}).get("cells", [])
    problems = []
    for name in listed:
        if name not in data or name == "levels":
            problems.append(f"{name}: not in the catalogue")
            continue
        entry = data[name]
        expected = expected_levels(entry, levels)
        given = cells.get(name, {}).get("levels", {})
        if given != expected:
            problems.append(f"{name}: levels {given} differ from the catalogue's {expected}")
        has_nfs_output = any(info["swing"] == "nfs" and info["direction"] == "output"
                             for info in entry["pins"].values())
        step = cells.get(name, {}).get("step_ns")
        if has_nfs_output and step != levels["nfs_step_ns"]:
            problems.append(f"{name}: step_ns {step} differs from the catalogue's {levels['nfs_step_ns']}")
    return problems
