"""The cell catalogue: pins, swing classes, levels and footprints."""

import json
import math
import re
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
    _check_accepts(data)
    return data


def nfs_outputs(data):
    """Every NFS output of the catalogue, as CELL.PIN."""
    return {f"{name}.{pin}" for name, entry in data.items() if name != "levels"
            for pin, info in entry["pins"].items() if info["direction"] == "output" and info["swing"] == "nfs"}


def _check_accepts(data):
    # each NFS-accepting input names the NFS outputs that may drive it, and nothing else carries the key
    outputs = nfs_outputs(data)
    for name, entry in data.items():
        if name == "levels":
            continue
        for pin, info in entry["pins"].items():
            where = f"{name}.{pin}"
            accepting = info["direction"] == "input" and info["swing"] == "nfs"
            if "accepts" not in info:
                if accepting:
                    raise CatalogError(f"{where}: an NFS-accepting input must name the outputs it accepts")
                continue
            if not accepting:
                raise CatalogError(f"{where}: only an NFS-accepting input takes accepts")
            accepts = info["accepts"]
            if not isinstance(accepts, list) or not accepts or not all(isinstance(item, str) for item in accepts):
                raise CatalogError(f"{where}: accepts must be a list of CELL.PIN names, not {accepts!r}")
            unknown = [item for item in accepts if item not in outputs]
            if unknown:
                raise CatalogError(f"{where}: accepts {', '.join(unknown)}, which no cell has as an NFS output")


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


# editing one entry's layout hints in the catalogue text

HEADER = re.compile(r"\s*\[")


def set_layout(text, name, values):
    """The catalogue text with the given layout keys of one cell set, every other line as it was.

    The entry may hold its hints as an inline table (layout = { ... }), as dotted keys or in a
    [name.layout] table. The edited text is read back and must differ from the original in those
    keys alone."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CatalogError(f"the catalogue can't be read: {error}") from error
    if name not in data or name == "levels" or not isinstance(data[name], dict):
        raise CatalogError(f"{name} is not in the catalogue")
    layout = data[name].get("layout", {})
    if not isinstance(layout, dict):
        raise CatalogError(f"{name}: layout is not a table")

    lines = text.splitlines(keepends=True)
    entry = _table(lines, name)
    table = _table(lines, f"{name}.layout")
    if entry is None:
        raise CatalogError(f"{name}: no [{name}] table to edit")
    inline = [i for i in range(*entry) if re.match(r"\s*layout\s*=\s*\{", lines[i])]
    dotted = [i for i in range(*entry) if re.match(r"\s*layout\s*\.", lines[i])]
    if inline:
        lines[inline[0]] = _inline(lines[inline[0]], values)
    elif table is not None:
        _keys(lines, table, "", values)
    elif dotted:
        _keys(lines, entry, "layout.", values)
    else:
        last = _last_value(lines, entry)
        items = ", ".join(f"{key} = {toml_value(value)}" for key, value in values.items())
        lines.insert(last + 1, _ending(lines, last) + f"layout = {{ {items} }}\n")
    edited = "".join(lines)

    expected = dict(data)
    expected[name] = dict(data[name], layout=dict(layout, **values))
    try:
        found = tomllib.loads(edited)
    except tomllib.TOMLDecodeError as error:
        raise CatalogError(f"{name}: the edited catalogue can't be read: {error}") from error
    if found != expected:
        raise CatalogError(f"{name}: the layout hints could not be set without changing other keys")
    return edited


def _table(lines, key):
    """(first line, end) of the body of the table [key], or None."""
    pattern = re.compile(r"\s*\[\s*" + re.escape(key) + r"\s*\]\s*(#.*)?$")
    for index, line in enumerate(lines):
        if pattern.match(line.rstrip("\r\n")):
            end = next((i for i in range(index + 1, len(lines)) if HEADER.match(lines[i])), len(lines))
            return index + 1, end
    return None


def _last_value(lines, region):
    """Index of the last line in a table's body that is neither blank nor a comment, or of its header."""
    first, end = region
    return max((i for i in range(first, end) if lines[i].strip() and not lines[i].lstrip().startswith("#")),
               default=first - 1)


def _ending(lines, index):
    """A line break where the line before an insertion has none."""
    return "\n" if index >= 0 and not lines[index].endswith("\n") else ""


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        items = ", ".join(f"{_key(key)} = {toml_value(item)}" for key, item in value.items())
        return f"{{ {items} }}" if items else "{}"
    raise CatalogError(f"can't write {value!r} into the catalogue")


def _key(key):
    if not isinstance(key, str):
        raise CatalogError(f"can't write the key {key!r} into the catalogue")
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def _scan(text, start):
    """Index just past the value that begins at start: a bracketed or quoted value is followed
    to its close, anything else to the next comma, closing brace or comment at depth 0."""
    depth = 0
    index = start
    while index < len(text):
        char = text[index]
        if char in "\"'":
            close = text.find(char, index + 1)
            while char == '"' and close > 0 and text[close - 1] == "\\":
                close = text.find(char, close + 1)
            if close < 0:
                raise CatalogError(f"an unclosed string in '{text.strip()}'")
            index = close + 1
            continue
        if char in "[{":
            depth += 1
        elif char in "]}":
            if depth == 0:
                return index
            depth -= 1
        elif depth == 0 and char in ",#\n":
            return index
        index += 1
    return index


def _inline(line, values):
    """One layout = { ... } line with the given keys set and the rest of its items kept as written."""
    opening = line.index("{")
    items = []
    index = opening + 1
    while True:
        match = re.compile(r"\s*(}|([A-Za-z0-9_-]+)\s*=\s*)").match(line, index)
        if not match:
            raise CatalogError(f"can't read the layout table '{line.strip()}'")
        if match.group(1) == "}":
            break
        end = _scan(line, match.end())
        items.append([match.group(2), line[match.end():end].strip()])
        index = end + 1 if end < len(line) and line[end] == "," else end
    closing = match.end()
    for key, value in values.items():
        found = [item for item in items if item[0] == key]
        if found:
            found[0][1] = toml_value(value)
        else:
            items.append([key, toml_value(value)])
    body = ", ".join(f"{key} = {value}" for key, value in items)
    return f"{line[:opening]}{{ {body} }}{line[closing:]}"


def _keys(lines, region, prefix, values):
    """Set key = value lines (with an optional dotted prefix) inside a table's body."""
    first, end = region
    for key, value in values.items():
        pattern = re.compile(r"(\s*)" + re.escape(prefix).replace(r"\.", r"\s*\.\s*") + re.escape(key) + r"\s*=\s*")
        found = [i for i in range(first, end) if pattern.match(lines[i])]
        if found:
            # a value may run over several lines, which all give way to the one new line
            index = found[0]
            match = pattern.match(lines[index])
            text = "".join(lines[index:end])
            stop = _scan(text, match.end())
            tail = text[stop:].splitlines(keepends=True)[:1]
            consumed = text[:stop].count("\n")
            lines[index:index + consumed + 1] = [match.group(0) + toml_value(value) + "".join(tail)]
            end -= consumed
        else:
            last = _last_value(lines, (first, end))
            lines.insert(last + 1, _ending(lines, last) + f"{prefix}{key} = {toml_value(value)}\n")
            end += 1
