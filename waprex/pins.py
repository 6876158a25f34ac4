"""Via1 landings on a cell's pins, on the track grid that every block of ours is routed with.

Metal2 tracks run every 0.48 um in x and Metal1 tracks every 0.42 um in y from the die origin, with
the core origin on that grid. Every Metal2 track then lies on a site boundary, and every Metal1 track
sits at the same height in each row, mirrored or not, because 3.78 um is nine pitches, so a landing
is a fixed point of the cell.
"""

import itertools
import math

from .tech import LANDING_HALF_X, LANDING_HALF_Y, METAL1_TRACK_PITCH, RULES, SITE_PITCH, snap

LEAST = 2

# the block router's Metal2 at a landing is a patch long enough for the area rule, and in-cell
# Metal2 keeps M2.b from it
PATCH = snap(math.ceil(RULES["M2.d"] / RULES["M2.a"] / 0.01 - 1e-9) * 0.01)
WINDOW_HALF_X = snap(RULES["M2.a"] / 2 + RULES["M2.b"])
WINDOW_HALF_Y = snap(PATCH / 2 + RULES["M2.b"])

# two pins' patches on one track this far apart break M2.b however they are shifted
NEIGHBOUR = METAL1_TRACK_PITCH


class LandingError(ValueError):
    pass


def grid_xs(width):
    """Metal2 tracks inside a cell: its site boundaries, the sides excluded."""
    count = round(width / SITE_PITCH)
    if abs(count * SITE_PITCH - width) > 1e-6:
        raise LandingError(f"width {width:g} is not a whole number of {SITE_PITCH} um sites")
    return [snap(k * SITE_PITCH) for k in range(1, count)]


def grid_ys(height):
    """Metal1 tracks inside a row, the rails excluded."""
    count = round(height / METAL1_TRACK_PITCH)
    if abs(count * METAL1_TRACK_PITCH - height) > 1e-6:
        raise LandingError(f"height {height:g} is not a whole number of {METAL1_TRACK_PITCH} um tracks")
    return [snap(j * METAL1_TRACK_PITCH) for j in range(1, count)]


def landing(x, y):
    return (snap(x - LANDING_HALF_X), snap(y - LANDING_HALF_Y), snap(x + LANDING_HALF_X), snap(y + LANDING_HALF_Y))


def window(x, y):
    return (snap(x - WINDOW_HALF_X), snap(y - WINDOW_HALF_Y), snap(x + WINDOW_HALF_X), snap(y + WINDOW_HALF_Y))


def covers(rects, box):
    """True where the union of rects holds the whole box."""
    inside = [(max(r[0], box[0]), max(r[1], box[1]), min(r[2], box[2]), min(r[3], box[3])) for r in rects]
    inside = [r for r in inside if r[2] > r[0] + 1e-9 and r[3] > r[1] + 1e-9]
    xs = sorted({box[0], box[2]} | {r[0] for r in inside} | {r[2] for r in inside})
    for left, right in zip(xs, xs[1:]):
        if right - left < 1e-9:
            continue
        middle = (left + right) / 2
        spans = sorted((r[1], r[3]) for r in inside if r[0] < middle < r[2])
        reach = box[1]
        for low, high in spans:
            if low > reach + 1e-9:
                return False
            reach = max(reach, high)
        if reach < box[3] - 1e-9:
            return False
    return True


def overlaps(a, b):
    return min(a[2], b[2]) - max(a[0], b[0]) > 1e-9 and min(a[3], b[3]) - max(a[1], b[1]) > 1e-9


def landings(pin, metal2, width, height):
    """Grid points where the pin holds a whole landing whose window is clear of in-cell Metal2."""
    found = []
    for x in grid_xs(width):
        for y in grid_ys(height):
            if covers(pin, landing(x, y)) and not any(overlaps(window(x, y), rect) for rect in metal2):
                found.append((x, y))
    return found


def clash(a, b):
    """Two landings of different pins that one block track can't serve together."""
    return abs(a[0] - b[0]) < 1e-6 and abs(abs(a[1] - b[1]) - NEIGHBOUR) < 1e-6


def assign(options):
    """LEAST landings for every pin, no two of different pins in clash, or None.

    options maps each pin to its landings. Pins with fewest landings are tried first, and the
    search is exhaustive, so None means that no assignment exists.
    """
    pins = sorted(options, key=lambda pin: (len(options[pin]), pin))
    chosen = {}

    def place(index):
        if index == len(pins):
            return True
        pin = pins[index]
        taken = [point for other in chosen.values() for point in other]
        free = [point for point in options[pin] if not any(clash(point, other) for other in taken)]
        for pick in itertools.combinations(free, LEAST):
            chosen[pin] = pick
            if place(index + 1):
                return True
            del chosen[pin]
        return False

    return dict(chosen) if place(0) else None


def check_macro(macro, height=None):
    """Problems with the landings of the signal pins of a macro read by waprex.template.read_lef."""
    if macro.get("size") is None:
        raise LandingError("the macro has no SIZE")
    width, size_height = macro["size"]
    height = height or size_height
    metal2 = [box[1:] for box in macro.get("obs", []) if box[0] == "Metal2"]
    problems = []
    options = {}
    for name, pin in sorted(macro["pins"].items()):
        if pin["use"] in ("POWER", "GROUND"):
            continue
        metal1 = [box[1:] for box in pin["rects"] if box[0] == "Metal1"]
        if not metal1:
            problems.append(f"{name}: no Metal1 shape")
            continue
        options[name] = landings(metal1, metal2, width, height)
        if len(options[name]) < LEAST:
            problems.append(f"{name}: {len(options[name])} landing(s) clear of in-cell Metal2")
    if not problems and options and assign(options) is None:
        problems.append("no choice of landings keeps two pins off points 0.42 um apart on one track")
    return problems
