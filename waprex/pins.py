"""Via1 landings that the block router's Metal2 tracks find on a cell's pins.

ORFS's ihp-sg13g2 platform puts Metal2 tracks every 0.42 um in x from x = 0, and
cells sit on 0.48 um sites, so a cell meets the tracks at seven offsets 0.06 um
apart, unmirrored or mirrored.
"""

import math

from .tech import LANDING_HALF_X, LANDING_HALF_Y, M2_TRACK_CLEARANCE, SITE_PITCH, TRACK_PITCH

OFFSETS = round(TRACK_PITCH / math.gcd(round(SITE_PITCH * 1000), round(TRACK_PITCH * 1000)) * 1000)
LEAST = 2


class LandingError(ValueError):
    pass


def track_xs(width, offset, mirrored):
    """Metal2 track x in the cell's own coordinates, for the cell placed offset sites from a
    track-aligned site."""
    shift = (offset * SITE_PITCH) % TRACK_PITCH
    first = math.ceil((shift - 1e-9) / TRACK_PITCH)
    xs = []
    k = first
    while True:
        x = k * TRACK_PITCH - shift
        if x > width + 1e-9:
            break
        if x >= -1e-9:
            xs.append(round(width - x if mirrored else x, 4))
        k += 1
    return sorted(xs)


def _covered(rects, x):
    """Longest run in y over which the pin covers the landing's full width at x."""
    spans = sorted((r[1], r[3]) for r in rects
                   if r[0] <= x - LANDING_HALF_X + 1e-9 and r[2] >= x + LANDING_HALF_X - 1e-9)
    best = 0.0
    low = high = None
    for a, b in spans:
        if high is not None and a <= high + 1e-9:
            high = max(high, b)
        else:
            low, high = a, b
        best = max(best, high - low)
    return best


def landings(pin, obstructions, width, offset, mirrored):
    """Tracks that cross the pin with a whole Via1 landing, clear of the cell's Metal2."""
    return landings_on(pin, obstructions, track_xs(width, offset, mirrored))


def landings_on(pin, obstructions, xs):
    found = []
    for x in xs:
        if any(o[0] - M2_TRACK_CLEARANCE + 1e-9 < x < o[2] + M2_TRACK_CLEARANCE - 1e-9 for o in obstructions):
            continue
        if _covered(pin, x) >= 2 * LANDING_HALF_Y - 1e-9:
            found.append(x)
    return found


def fewest(pin, obstructions, width):
    """Least landing count over every offset and mirror state, with the state that gives it."""
    if not pin:
        raise LandingError("the pin has no Metal1 shape")
    counts = [(len(landings(pin, obstructions, width, offset, mirrored)), offset, mirrored)
              for mirrored in (False, True) for offset in range(OFFSETS)]
    return min(counts)


def check_macro(macro):
    """Problems with the landings of every signal pin of a macro read by waprex.template.read_lef."""
    if macro.get("size") is None:
        raise LandingError("the macro has no SIZE")
    width = macro["size"][0]
    metal2 = [box[1:] for box in macro.get("obs", []) if box[0] == "Metal2"]
    problems = []
    for name, pin in sorted(macro["pins"].items()):
        if pin["use"] in ("POWER", "GROUND"):
            continue
        metal1 = [box[1:] for box in pin["rects"] if box[0] == "Metal1"]
        if not metal1:
            problems.append(f"{name}: no Metal1 shape")
            continue
        count, offset, mirrored = fewest(metal1, metal2, width)
        if count < LEAST:
            state = "mirrored" if mirrored else "unmirrored"
            problems.append(f"{name}: {count} landing(s) at offset {offset}, {state}")
    return problems

