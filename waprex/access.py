"""Via1 access to our pins in a routed DEF: every Via1 on a pin of ours must sit on a Metal2 track."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .pins import landings_on
from .template import read_lef

ROOT = Path(__file__).resolve().parents[1]
POINT = re.compile(r"\(\s*(-?\d+|\*)\s+(-?\d+|\*)(?:\s+-?\d+)?\s*\)")


class AccessError(ValueError):
    pass


@dataclass
class Def:
    units: int = 0
    tracks: dict = field(default_factory=dict)       # (layer, axis) -> (start, count, step)
    components: dict = field(default_factory=dict)   # name -> (master, x, y, orient)
    nets: dict = field(default_factory=dict)         # name -> [(component, pin)]
    vias: dict = field(default_factory=dict)         # net -> [(via, x, y)]
    via_layers: dict = field(default_factory=dict)   # via defined in the DEF -> its layers


def _statements(text, section):
    match = re.search(rf"^{section}\s+\d+\s*;(.*?)^END\s+{section}", text, re.S | re.M)
    if not match:
        raise AccessError(f"no {section} section")
    return [part.strip() for part in match.group(1).split(";") if part.strip()]


def read_def(path):
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"{path}: no such DEF")
    text = path.read_text()
    found = Def()
    units = re.search(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not units:
        raise AccessError(f"{path}: no UNITS DISTANCE MICRONS")
    found.units = int(units.group(1))
    for axis, start, count, step, layer in re.findall(
            r"^TRACKS\s+([XY])\s+(-?\d+)\s+DO\s+(\d+)\s+STEP\s+(\d+)\s+LAYER\s+(\S+)\s*;", text, re.M):
        found.tracks[(layer, axis)] = (int(start), int(count), int(step))
    try:
        for statement in _statements(text, "VIAS"):
            words = statement.split()
            if words[0] == "-" and "LAYERS" in words:
                at = words.index("LAYERS")
                found.via_layers[words[1]] = words[at + 1:at + 4]
    except AccessError:
        pass
    for statement in _statements(text, "COMPONENTS"):
        words = statement.split()
        if words[0] != "-" or len(words) < 3:
            raise AccessError(f"{path}: garbled component '{statement[:60]}'")
        place = re.search(r"\+\s+(PLACED|FIXED|FIRM|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)", statement)
        if place:
            found.components[words[1]] = (words[2], int(place.group(2)), int(place.group(3)), place.group(4))
    for statement in _statements(text, "NETS"):
        if not statement.startswith("-"):
            raise AccessError(f"{path}: garbled net '{statement[:60]}'")
        name = statement.split()[1]
        head, _, routing = statement.partition("+ ROUTED")
        found.nets[name] = re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", head.split(maxsplit=2)[2] if len(head.split()) > 2 else "")
        found.vias[name] = _vias(routing)
    return found


def _vias(routing):
    """Vias of a ROUTED statement, each at the last point before its name."""
    vias = []
    x = y = None
    for segment in re.split(r"\bNEW\b", routing):
        words = segment.replace("(", " ( ").replace(")", " ) ").split()
        k = 0
        while k < len(words):
            if words[k] == "(":
                end = words.index(")", k)
                values = words[k + 1:end]
                if values[0] != "*":
                    x = int(values[0])
                if len(values) > 1 and values[1] != "*":
                    y = int(values[1])
                k = end + 1
                continue
            if k > 0 and words[k - 1] == ")" and not words[k].startswith("+") and x is not None:
                vias.append((words[k], x, y))
            k += 1
    return vias


def is_via1(name, defined):
    if name in defined:
        return "Via1" in defined[name]
    return name.lower().startswith("via1")


def placed_rects(rects, size, x, y, orient):
    """A LEF rectangle list in DEF units at a placement."""
    width, height = size
    out = []
    for x0, y0, x1, y1 in rects:
        if orient == "N":
            box = (x0, y0, x1, y1)
        elif orient == "FN":
            box = (width - x1, y0, width - x0, y1)
        elif orient == "FS":
            box = (x0, height - y1, x1, height - y0)
        elif orient == "S":
            box = (width - x1, height - y1, width - x0, height - y0)
        else:
            raise AccessError(f"orientation {orient} is not one that rows give")
        out.append((x + box[0], y + box[1], x + box[2], y + box[3]))
    return out


def check(design, macros, prefix="wa_"):
    """Off-track Via1 on our pins, and for each placed pin of ours the Via1 the router used."""
    if ("Metal2", "X") not in design.tracks:
        raise AccessError("the DEF has no Metal2 tracks in x")
    start, count, step = design.tracks[("Metal2", "X")]
    units = design.units
    problems, rows = [], []
    for net, pins in design.nets.items():
        vias = [(name, x, y) for name, x, y in design.vias.get(net, []) if is_via1(name, design.via_layers)]
        for component, pin in pins:
            if component == "PIN" or component not in design.components:
                continue
            master, x, y, orient = design.components[component]
            if not master.startswith(prefix):
                continue
            if master not in macros:
                raise AccessError(f"{component}: no LEF for {master}")
            macro = macros[master]
            if pin not in macro["pins"]:
                raise AccessError(f"{component}: {master} has no pin {pin}")
            size = (round(macro["size"][0] * units), round(macro["size"][1] * units))
            rects = [tuple(round(v * units) for v in box[1:]) for box in macro["pins"][pin]["rects"]
                     if box[0] == "Metal1"]
            shapes = placed_rects(rects, size, x, y, orient)
            used = [(name, vx, vy) for name, vx, vy in vias
                    if any(r[0] <= vx <= r[2] and r[1] <= vy <= r[3] for r in shapes)]
            for name, vx, vy in used:
                if (vx - start) % step:
                    problems.append(f"{component}/{pin} ({master} {orient}): {name} at x = {vx / units:.3f} um "
                                    f"is off the Metal2 tracks")
            obstructions = [tuple(round(v * units) for v in box[1:]) for box in macro.get("obs", [])
                            if box[0] == "Metal2"]
            placed = [tuple(v / units for v in box) for box in shapes]
            blocked = [tuple(v / units for v in box) for box in placed_rects(obstructions, size, x, y, orient)]
            left, right = min(box[0] for box in shapes), max(box[2] for box in shapes)
            xs = [(start + k * step) / units for k in range(count) if left <= start + k * step <= right]
            tracks = len(landings_on(placed, blocked, xs))
            rows.append((component, pin, master, orient, tracks, len(used)))
    return problems, rows


def summary(rows, problems, source):
    """One line for each master, pin and orientation: instances, least tracks with a landing, Via1 used."""
    groups = {}
    for component, pin, master, orient, tracks, used in rows:
        groups.setdefault((master, pin, orient), []).append((tracks, used))
    lines = [f"# generated by python3 -m waprex.access from {source}",
             "# master pin orient instances least_tracks_with_landing via1_used off_track"]
    for (master, pin, orient), values in sorted(groups.items()):
        off = sum(1 for problem in problems if f"/{pin} ({master} {orient})" in problem)
        lines.append(f"{master} {pin} {orient} {len(values)} {min(t for t, _ in values)} "
                     f"{sum(u for _, u in values)} {off}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m waprex.access",
                                     description="check that every Via1 on our pins in a routed DEF is on a track")
    parser.add_argument("def_file", type=Path)
    parser.add_argument("--lef", type=Path, nargs="+", required=True)
    parser.add_argument("--report", type=Path)
    args = parser.parse_args(argv)
    try:
        macros = {}
        for path in args.lef:
            macros.update(read_lef(path)["macros"])
        problems, rows = check(read_def(args.def_file), macros)
    except (AccessError, OSError, ValueError) as error:
        print(f"waprex.access: {error}", file=sys.stderr)
        return 1
    if not rows:
        print(f"waprex.access: {args.def_file}: no pin of ours is connected", file=sys.stderr)
        return 1
    if args.report:
        args.report.write_text(summary(rows, problems, args.def_file.name))
    for problem in problems:
        print(f"waprex.access: {problem}", file=sys.stderr)
    print(f"{len(rows)} pins of ours, {sum(row[5] for row in rows)} Via1 on them, {len(problems)} off the tracks")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
