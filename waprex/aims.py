"""Cell areas from the committed LEF against the area rows of a signoff configuration and the pending list."""

import argparse
import sys
import tomllib
from pathlib import Path

from .template import TemplateError, read_lef

ROOT = Path(__file__).resolve().parents[1]
KEY = "aim:area:"


class AimError(ValueError):
    pass


def area_rows(config):
    """(cell, limit) of every stretch row on a cell's area_um2."""
    found = []
    for row in config.get("spec", []):
        figure = row.get("figure", "")
        if not figure.endswith(".area_um2"):
            continue
        limit = row.get("max")
        if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not limit > 0:
            raise AimError(f"row {row.get('name')}: max {limit!r} is not a positive area")
        found.append((figure[:-len(".area_um2")], float(limit)))
    if not found:
        raise AimError("the configuration has no row on a cell's area_um2")
    return found


def listed(text):
    """Cells with a row under the key aim:area:CELL in the pending list."""
    cells = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith(KEY):
            cells.add(words[0][len(KEY):])
    return cells


def judge(rows, areas, pending):
    """One line per row and the problems: a missed aim must be listed, and a met one must not be."""
    lines, problems = [], []
    for cell, limit in rows:
        if cell not in areas:
            lines.append(f"{cell}: not drawn, aim at most {limit:.4f} um2")
            continue
        area = areas[cell]
        met = area <= limit + 1e-6
        lines.append(f"{cell}: {area:.4f} um2, aim at most {limit:.4f} um2, {'met' if met else 'missed'}")
        if not met and cell not in pending:
            problems.append(f"{cell} misses its area aim and has no {KEY}{cell} row in the pending list")
        if met and cell in pending:
            problems.append(f"{cell} meets its area aim but keeps a {KEY}{cell} row in the pending list")
    return lines, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m waprex.aims",
                                     description="compare each drawn cell's LEF area with its area row")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "wa_sg13g2.toml")
    parser.add_argument("--lef", type=Path, default=ROOT / "lef")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    args = parser.parse_args(argv)
    try:
        with open(args.config, "rb") as stream:
            rows = area_rows(tomllib.load(stream))
        areas = {}
        for cell, _ in rows:
            path = args.lef / f"{cell}.lef"
            if not path.is_file():
                continue
            macro = read_lef(path)["macros"].get(cell)
            if macro is None or macro.get("size") is None:
                raise AimError(f"{path}: no SIZE for {cell}")
            areas[cell] = macro["size"][0] * macro["size"][1]
        pending = listed(args.pending.read_text())
        lines, problems = judge(rows, areas, pending)
    except (AimError, TemplateError, tomllib.TOMLDecodeError) as error:
        print(f"waprex.aims: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"waprex.aims: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for problem in problems:
        print(f"waprex.aims: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    raise SystemExit(main())
