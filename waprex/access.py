"""Via1 access to our pins in a routed DEF: every Via1 on a pin of ours must sit on a Metal2 track in x
and on a Metal1 track in y."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .pins import landings
from .template import read_lef

ROOT = Path(__file__).resolve().parents[1]
TRACKS = re.compile(r"TRACKS\s+([XY])\s+(-?\d+)\s+DO\s+(\d+)\s+STEP\s+(\d+)\s+LAYER\s+(\S+)\s*;")
NUMBER = re.compile(r"-?\d+")
ORIENTS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}
WIRING = {"ROUTED", "FIXED", "COVER", "NOSHIELD"}


class AccessError(ValueError):
    pass


@dataclass
class Def:
    units: int = 0
    tracks: dict = field(default_factory=dict)       # (layer, axis) -> [(start, count, step)]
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

    # tracks
    for line in text.splitlines():
        if not line.lstrip().startswith("TRACKS"):
            continue
        match = TRACKS.fullmatch(line.strip())
        if not match:
            raise AccessError(f"{path}: unparsed track statement '{line.strip()}'")
        axis, start, count, step, layer = match.groups()
        if int(step) <= 0 or int(count) <= 0:
            raise AccessError(f"{path}: empty track statement '{line.strip()}'")
        found.tracks.setdefault((layer, axis), []).append((int(start), int(count), int(step)))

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
        try:
            name, pins, vias = _net(statement)
        except AccessError as error:
            raise AccessError(f"{path}: {error}") from None
        found.nets[name] = pins
        found.vias[name] = vias
    return found


def _tokens(statement):
    return statement.replace("(", " ( ").replace(")", " ) ").split()


def _group(tokens, k, where):
    """The words inside the parentheses that open at tokens[k], and the index after them."""
    if k >= len(tokens) or tokens[k] != "(" or ")" not in tokens[k:]:
        raise AccessError(f"unparsed {where}")
    end = tokens.index(")", k)
    return tokens[k + 1:end], end + 1


def _net(statement):
    """Name, connections and Via1 candidates of one NETS statement."""
    tokens = _tokens(statement)
    if len(tokens) < 2 or tokens[0] != "-":
        raise AccessError(f"garbled net '{statement[:60]}'")
    name = tokens[1]
    where = f"net {name}"

    # connections
    pins = []
    k = 2
    while k < len(tokens) and tokens[k] == "(":
        words, k = _group(tokens, k, where)
        if len(words) < 2:
            raise AccessError(f"unparsed connection in {where}")
        pins.append((words[0], words[1]))

    # attributes, of which only the wiring is read
    vias = []
    while k < len(tokens):
        if tokens[k] != "+" or k + 1 >= len(tokens):
            raise AccessError(f"unparsed '{tokens[k]}' in {where}")
        keyword = tokens[k + 1]
        k += 2
        if keyword in WIRING:
            k = _wiring(tokens, k, vias, where)
        else:
            while k < len(tokens) and tokens[k] != "+":
                k += 1
    return name, pins, vias


def _point(words, x, y, where):
    if len(words) not in (2, 3) or not all(NUMBER.fullmatch(word) or word == "*" for word in words[:2]):
        raise AccessError(f"unparsed point ( {' '.join(words)} ) in {where}")
    if len(words) == 3 and not NUMBER.fullmatch(words[2]):
        raise AccessError(f"unparsed point ( {' '.join(words)} ) in {where}")
    x = x if words[0] == "*" else int(words[0])
    y = y if words[1] == "*" else int(words[1])
    if x is None or y is None:
        raise AccessError(f"a wire starts at ( {' '.join(words)} ) in {where}")
    return x, y


def _wiring(tokens, k, vias, where):
    """Read one wiring attribute from tokens[k], add its vias at their points, return where it ends."""
    while True:
        if k >= len(tokens) or tokens[k] in ("(", "+", "NEW"):
            raise AccessError(f"a wire without a layer in {where}")
        k += 1
        while k < len(tokens) and tokens[k] in ("TAPER", "TAPERRULE", "STYLE"):
            k += 1 if tokens[k] == "TAPER" else 2
        words, k = _group(tokens, k, f"wire start in {where}")
        x, y = _point(words, None, None, where)
        while k < len(tokens) and tokens[k] not in ("NEW", "+"):
            word = tokens[k]
            if word == "(":
                words, k = _group(tokens, k, where)
                x, y = _point(words, x, y, where)
            elif word == "MASK":
                if k + 1 >= len(tokens) or not tokens[k + 1].isdigit():
                    raise AccessError(f"unparsed MASK in {where}")
                k += 2
            elif word == "RECT":
                words, k = _group(tokens, k + 1, f"RECT in {where}")
                if len(words) != 4 or not all(NUMBER.fullmatch(value) for value in words):
                    raise AccessError(f"unparsed RECT in {where}")
            elif word == "VIRTUAL":
                words, k = _group(tokens, k + 1, f"VIRTUAL in {where}")
                x, y = _point(words, x, y, where)
            elif word == ")" or NUMBER.fullmatch(word):
                raise AccessError(f"unparsed '{word}' in {where}")
            else:
                vias.append((word, x, y))
                k += 1
                if k < len(tokens) and tokens[k] in ORIENTS:
                    k += 1
        if k >= len(tokens) or tokens[k] == "+":
            return k
        k += 1


def is_via1(name, defined):
    if name in defined:
        return "Via1" in defined[name]
    return name.lower().startswith("via1")


def on_tracks(value, grids):
    """Whether a coordinate lies on one of the track lines of one layer and axis."""
    return any(start <= value <= start + (count - 1) * step and (value - start) % step == 0
               for start, count, step in grids)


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
    """Off-track Via1 on our pins, and for each placed pin of ours its landings and the Via1 the router used."""
    for layer, axis in (("Metal2", "X"), ("Metal1", "Y")):
        if (layer, axis) not in design.tracks:
            raise AccessError(f"the DEF has no {layer} tracks in {axis.lower()}")
    columns = design.tracks[("Metal2", "X")]
    heights = design.tracks[("Metal1", "Y")]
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
            metal1 = [box[1:] for box in macro["pins"][pin]["rects"] if box[0] == "Metal1"]
            shapes = placed_rects([tuple(round(v * units) for v in box) for box in metal1], size, x, y, orient)
            used = [(name, vx, vy) for name, vx, vy in vias
                    if any(r[0] <= vx <= r[2] and r[1] <= vy <= r[3] for r in shapes)]
            off = 0
            for name, vx, vy in used:
                missed = []
                if not on_tracks(vx, columns):
                    missed.append(f"x = {vx / units:.3f} um is off the Metal2 tracks")
                if not on_tracks(vy, heights):
                    missed.append(f"y = {vy / units:.3f} um is off the Metal1 tracks")
                if missed:
                    off += 1
                    problems.append(f"{component}/{pin} ({master} {orient}): {name} at "
                                    f"({vx / units:.3f}, {vy / units:.3f}), {' and '.join(missed)}")
            metal2 = [box[1:] for box in macro.get("obs", []) if box[0] == "Metal2"]
            count = len(landings(metal1, metal2, *macro["size"]))
            rows.append((component, pin, master, orient, count, len(used), off))
    return problems, rows


def summary(rows, source):
    """One line for each master, pin and orientation: instances, landings, Via1 used and off the tracks."""
    groups = {}
    for component, pin, master, orient, count, used, off in rows:
        groups.setdefault((master, pin, orient, count), []).append((used, off))
    lines = [f"# generated by python3 -m waprex.access from {source}",
             "# master pin orient instances landings via1_used off_track"]
    for (master, pin, orient, count), values in sorted(groups.items()):
        lines.append(f"{master} {pin} {orient} {len(values)} {count} "
                     f"{sum(used for used, _ in values)} {sum(off for _, off in values)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m waprex.access",
                                     description="check that every Via1 on our pins in a routed DEF is on the tracks")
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
        args.report.write_text(summary(rows, args.def_file.name))
    for problem in problems:
        print(f"waprex.access: {problem}", file=sys.stderr)
    print(f"{len(rows)} pins of ours, {sum(row[5] for row in rows)} Via1 on them, "
          f"{len(problems)} off the tracks")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
