"""The cell catalogue: pins, swing classes, levels and footprints."""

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
        for key in ("footprint", "library", "function"):
            if key not in entry:
                raise CatalogError(f"{name}: no {key}")
    return data


def cell(name, path=PATH):
    data = read(path)
    if name not in data or name == "levels":
        raise CatalogError(f"{name} is not in the catalogue")
    return data[name]
