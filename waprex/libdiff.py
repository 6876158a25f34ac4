"""Largest differences of delay, slew and energy between two Liberty files at the points they share."""

import argparse
import sys
from pathlib import Path

from liberty.parser import parse_liberty

FIGURES = {"delay": ("cell_rise", "cell_fall"), "slew": ("rise_transition", "fall_transition"),
           "energy": ("rise_power", "fall_power")}


class LibDiffError(ValueError):
    pass


def tables(text, where):
    """Every table of the library by (cell, output, related pin, kind), as {(slew, load): value}."""
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibDiffError(f"{where}: can't read the Liberty: {error}") from error
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for group in pin.get_groups("timing") + pin.get_groups("internal_power"):
                related = str(group["related_pin"]).strip('"')
                for kinds in FIGURES.values():
                    for kind in kinds:
                        for table in group.get_groups(kind):
                            key = (str(cell.args[0]), str(pin.args[0]), related, kind)
                            found[key] = _points(table, f"{where}: {'/'.join(key)}")
    if not found:
        raise LibDiffError(f"{where}: no delay, slew or energy table")
    return found


def _points(table, where):
    try:
        slews = [round(float(v), 9) for v in table.get_array("index_1").ravel()]
        loads = [round(float(v), 9) for v in table.get_array("index_2").ravel()]
        values = table.get_array("values")
        return {(slew, load): float(values[i][j]) for i, slew in enumerate(slews) for j, load in enumerate(loads)}
    except Exception as error:
        raise LibDiffError(f"{where}: garbled table") from error


def differences(old, new):
    """For each figure, the largest relative and absolute difference over the shared points, each
    with where it lies, and the count of shared points."""
    found = {}
    for figure, kinds in FIGURES.items():
        worst = {"relative": (0.0, None), "absolute": (0.0, None), "points": 0}
        for key in sorted(set(old) & set(new)):
            if key[3] not in kinds:
                continue
            for point in sorted(set(old[key]) & set(new[key])):
                before, after = old[key][point], new[key][point]
                worst["points"] += 1
                where = (*key, *point)
                absolute = abs(after - before)
                relative = absolute / abs(before) if before else (0.0 if not after else float("inf"))
                if absolute > worst["absolute"][0]:
                    worst["absolute"] = (absolute, where)
                if relative > worst["relative"][0]:
                    worst["relative"] = (relative, where)
        found[figure] = worst
    if not any(worst["points"] for worst in found.values()):
        raise LibDiffError("the two libraries share no point of any table")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m waprex.libdiff",
                                     description="largest differences between two Liberty files' tables")
    parser.add_argument("old", type=Path)
    parser.add_argument("new", type=Path)
    args = parser.parse_args(argv)
    try:
        texts = []
        for path in (args.old, args.new):
            try:
                texts.append(path.read_text())
            except OSError as error:
                raise LibDiffError(f"{path}: {error.strerror}") from error
        found = differences(tables(texts[0], args.old), tables(texts[1], args.new))
    except LibDiffError as error:
        print(f"waprex.libdiff: {error}", file=sys.stderr)
        return 1
    for figure, worst in found.items():
        relative, where = worst["relative"]
        absolute, at = worst["absolute"]
        print(f"{figure}: {worst['points']} shared points, largest {relative * 100:.2f} % at "
              f"{'/'.join(map(str, where)) if where else '-'}, largest {absolute:.4g} at "
              f"{'/'.join(map(str, at)) if at else '-'}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
