"""Cell generator: CDL in, placed devices, routed Metal1 and pin bars out."""

import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path


from .. import catalog, tech
from ..cell import Drawing, draw_frame
from ..devices import SUPPLIES, contact_rows, read_cdl
from ..pins import LEAST, assign, clash, grid_xs, grid_ys, landing, landings, overlaps, window
from ..placer import PlacementError, place, place_in_order
from ..router import (HALF, WIRE, GateGroup, Layer, Router, RoutingError, Terminal, distance, fill_notches,
                      merge_rects, touches)
from ..tech import RULES, snap
from ..template import load as load_template

ROOT = Path(__file__).resolve().parents[2]
MAX_W = {"n": 0.74, "p": 1.12}
ROW_STEP = 0.04
PIN_CHOICES = 6
PAIR_REACH = 1.5
SPLIT_COST = 0.5
CROSSING_COST = 2.0
UNJOINED_COST = 1.0
THROUGH_COST = 1.0
TOUCH_COST = 0.5
NEW_WALL_COST = 2.0
BAR_REACH = 2.5
BLAME_REACH = 0.5
ESCAPE = 2 * RULES["M1.b"] + RULES["M1.a"]
CROSSING_REACH = HALF + RULES["M1.b"]
ATTEMPTS = 100
PICKS = 5000
# negotiation on two layers: passes, the rise of the overlap cost a pass, the history cost added
# where nets overlapped, and passes without change before an attempt is given up
PASSES = 40
PRESSURE_STEP = 1.4
PASS_HISTORY = 0.3
STALL = 3
ORDER_TRIES = 2
SEEDS = (3, 1, 2, 4)

CONTACT = RULES["Cnt.a"]
CONTACT_REACH = CONTACT / 2 + RULES["Cnt.c"]
EDGE = RULES["Act.b"] / 2 + CONTACT_REACH
BREAK = 2 * CONTACT_REACH + RULES["Act.b"]


class GeneratorError(RuntimeError):
    pass


class PinGone(RoutingError):
    """A pin's chosen shape no longer fits beside the pins placed before it."""


@dataclass
class Rows:
    n_bottom: float
    p_top: float

    def active(self, kind, width):
        if kind == "n":
            return self.n_bottom, snap(self.n_bottom + width)
        return snap(self.p_top - width), self.p_top


@dataclass
class Result:
    drawing: Drawing
    pins: dict = field(default_factory=dict)       # net -> pin bar
    metal: dict = field(default_factory=dict)      # (layer, net) -> [rect]
    slots: list = field(default_factory=list)
    subckt: object = None
    seed: int = 0
    ports: list = field(default_factory=list)
    route: dict = None                              # the routing as layout.route records it


def rows_from(template):
    """Device rows from the kit template and the layout rules."""
    taps = template["taps"]
    psd = template["psd"]
    n_bottom = snap(max(psd["tap"]["y1"] + RULES["pSD.j"], taps["vss"]["y1"] + RULES["Act.b"]))
    p_top = snap(min(taps["vdd"]["y0"] - RULES["Act.b"],
                     taps["vdd"]["y0"] - RULES["Gat.d"] - RULES["Gat.c"],
                     psd["pmos"]["y1"] - RULES["pSD.c"],
                     psd["pmos"]["y1"] - RULES["pSD.i"]))
    nwell = template["nwell"]["y0"]
    if n_bottom + MAX_W["n"] > nwell - RULES["NW.d"] + 1e-9:
        raise GeneratorError("the NMOS row reaches the NWell")
    if p_top - MAX_W["p"] < nwell + RULES["NW.c"] - 1e-9:
        raise GeneratorError("the PMOS row leaves the NWell")
    return Rows(n_bottom, p_top)


# columns

@dataclass
class Column:
    index: int
    x: float = 0.0
    nets: dict = field(default_factory=dict)        # row -> net
    height: dict = field(default_factory=dict)      # row -> widest device
    contacted: dict = field(default_factory=dict)   # row -> bool


def _terminal_count(slots):
    count = {}
    for index, slot in enumerate(slots):
        if slot.gate is None:
            continue
        count[slot.gate] = count.get(slot.gate, 0) + 1
    seen = set()
    for index, slot in enumerate(slots):
        for row, placed in (("n", slot.n), ("p", slot.p)):
            if placed:
                for column, net in ((index, placed.left), (index + 1, placed.right)):
                    if (row, column) not in seen:
                        seen.add((row, column))
                        count[net] = count.get(net, 0) + 1
    return count


def columns_of(slots, subckt):
    columns = [Column(i) for i in range(len(slots) + 1)]
    widths = {}
    for index, slot in enumerate(slots):
        for row, placed in (("n", slot.n), ("p", slot.p)):
            if not placed:
                continue
            for column, net in ((columns[index], placed.left), (columns[index + 1], placed.right)):
                if column.nets.get(row, net) != net:
                    raise GeneratorError(f"diffusion clash at column {column.index}")
                column.nets[row] = net
                column.height[row] = max(column.height.get(row, 0.0), placed.device.w)
                widths.setdefault((row, column.index), set()).add(placed.device.w)
    count = _terminal_count(slots)
    for column in columns:
        for row, net in column.nets.items():
            shared = len(widths[(row, column.index)]) == 1 and 0 < column.index < len(slots) and \
                _both_sides(slots, column.index, row)
            column.contacted[row] = net in SUPPLIES or net in subckt.ports or count.get(net, 0) > 1 \
                or not shared
    return columns


def _both_sides(slots, index, row):
    left, right = slots[index - 1], slots[index]
    return getattr(left, row) is not None and getattr(right, row) is not None


def _contact_height(column, row):
    return max(column.height[row], CONTACT + 2 * RULES["Cnt.c"])


def slot_length(slot):
    """Gate length of a slot: the longer of its devices'."""
    return max(placed.device.l for placed in (slot.n, slot.p) if placed)


def _gate_reach(column, row, device, length):
    """Least distance from a gate centre to the centre of its neighbour diffusion column."""
    if column.contacted[row]:
        reach = length / 2 + RULES["Cnt.f"] + CONTACT / 2
        if _contact_height(column, row) > device.w + 1e-9:
            reach = max(reach, length / 2 + RULES["Gat.d"] + CONTACT_REACH)
        return reach
    return length / 2 + RULES["Gat.b"] / 2


def place_columns(slots, columns, site, sites=0, wider=0):
    """x of every diffusion and gate column; the cell is rounded up to whole sites and the
    slack is shared among the gaps."""
    gaps = []
    gates = {}
    for index, slot in enumerate(slots):
        left, right = columns[index], columns[index + 1]
        if slot.gate is None:
            gaps.append(BREAK)
            continue
        length = slot_length(slot)
        reach_left = max(_gate_reach(left, row, placed.device, length)
                         for row, placed in (("n", slot.n), ("p", slot.p)) if placed)
        reach_right = max(_gate_reach(right, row, placed.device, length)
                          for row, placed in (("n", slot.n), ("p", slot.p)) if placed)
        gaps += [reach_left, reach_right]
        gates[index] = length
    span = 2 * EDGE + sum(gaps)
    width = snap((max(math.ceil(span / site - 1e-6), sites) + wider) * site)
    extra = (width - span) / (len(gaps) + 2)
    x = EDGE + extra
    gate_x = {}
    position = 0
    columns[0].x = snap(x)
    for index, slot in enumerate(slots):
        if slot.gate is None:
            x += gaps[position] + extra
            position += 1
        else:
            x += gaps[position] + extra
            gate_x[index] = snap(x)
            x += gaps[position + 1] + extra
            position += 2
        columns[index + 1].x = snap(x)
    return width, gate_x


# the generator

# a cell that fails at its least width is drawn up to this many sites wider
WIDER_SITES = 2
# "router" searches for Metal1 (and Metal2) paths between columns at the least gaps; "channel"
# gives every column its own Metal1 and every net Metal2 tracks (waprex/cells/channel.py)
STYLES = ("router", "channel")


def generate(name, cdl=None, seeds=SEEDS, catalogue=catalog.PATH, layout=None, wider_sites=WIDER_SITES):
    subckt = read_cdl(cdl or ROOT / "cells" / f"{name}.cdl", name)
    template = load_template(ROOT / "template" / "sg13g2_row.json")
    entry = catalog.cell(name, catalogue)
    missing = sorted(set(entry["pins"]) - set(subckt.ports))
    if missing:
        raise GeneratorError(f"{name}: catalogue pins {', '.join(missing)} are not CDL ports")
    for device in subckt.devices:
        if device.w > MAX_W[device.kind] + 1e-9:
            raise GeneratorError(f"{device.name}: w={device.w} is over the row limit {MAX_W[device.kind]}; "
                                 "split it into fingers")
    rows = rows_from(template)
    hint = entry.get("layout", {}) if layout is None else layout
    sites = hint.get("sites", 0)
    if isinstance(sites, bool) or not isinstance(sites, int) or sites < 0:
        raise GeneratorError(f"{name}: layout.sites must be a whole number of sites, not {sites!r}")
    style = hint.get("style", "router")
    if style not in STYLES:
        raise GeneratorError(f"{name}: layout.style must be one of {', '.join(STYLES)}, not {style!r}")
    if style == "channel":
        # the channel style draws each order at the width it needs, so no wider tries
        wider_sites = 0
    route = recorded_route(name, hint, style)
    if route is not None:
        return _draw_recorded(name, subckt, entry, template, rows, hint, style, sites, route)

    # the catalogue's order at its width and one site wider at a time, then the placer's orders
    # in the same way, every seed at one width before the next
    placed = {}

    def placement(seed):
        if seed not in placed:
            placed[seed] = place(subckt.devices, seed=seed)
        return placed[seed]

    placements = []
    if "order" in hint:
        placements += [("the catalogue order", wider, lambda: place_in_order(subckt.devices, hint["order"]))
                       for wider in range(wider_sites + 1)]
    placements += [(f"seed {seed}", wider, lambda seed=seed: placement(seed))
                   for wider in range(wider_sites + 1) for seed in seeds]

    problems = []
    failed = None
    for label, wider, make in placements:
        try:
            slots = make()
        except PlacementError as error:
            raise GeneratorError(f"{name}: {error}") from error
        try:
            if style == "channel":
                from .channel import draw_channel
                return draw_channel(name, subckt, entry, template, rows, slots, label, sites)
            return _draw_placement(name, subckt, entry, template, rows, slots, label, wider, sites,
                                   hint.get("metal2", False))
        except RoutingError as error:
            problems.append(f"{label}, {wider} site{'' if wider == 1 else 's'} wider: {error}")
            failed = getattr(error, "context", None)
    error = GeneratorError(f"{name}: no placement routed at up to {wider_sites} sites over the least width\n  "
                           + "\n  ".join(problems))
    error.context = failed
    raise error


def _draw_recorded(name, subckt, entry, template, rows, hint, style, sites, route):
    """The catalogue order at its width, routed once as layout.route records it."""
    try:
        slots = place_in_order(subckt.devices, hint["order"])
    except PlacementError as error:
        raise GeneratorError(f"{name}: {error}") from error
    try:
        if style == "channel":
            from .channel import draw_channel
            return draw_channel(name, subckt, entry, template, rows, slots, "the catalogue order", sites, route)
        return _draw_placement(name, subckt, entry, template, rows, slots, "the catalogue order", 0, sites,
                               hint.get("metal2", False), route)
    except RoutingError as error:
        raise GeneratorError(f"{name}: the routing recorded in layout.route did not route in one attempt: "
                             f"{error}") from error


# layout.route: what one routing attempt needs to repeat the routing that the search found
ROUTE_KEYS = {"router": ("layers", "pins", "nets"), "channel": ("pins", "free", "tracks", "pairs")}


def recorded_route(name, hint, style):
    """layout.route with its form checked against the style, or None where the hints hold none."""
    if "route" not in hint:
        return None
    route = hint["route"]
    where = f"{name}: layout.route"
    if not isinstance(route, dict):
        raise GeneratorError(f"{where} must be a table, not {route!r}")
    if "order" not in hint:
        raise GeneratorError(f"{where} holds no routing without the layout.order it was found on")
    keys = ROUTE_KEYS[style]
    missing = [key for key in keys if key not in route]
    if missing:
        raise GeneratorError(f"{where} has no {', '.join(missing)} for the {style} style")
    unknown = sorted(set(route) - set(keys))
    if unknown:
        raise GeneratorError(f"{where}: {', '.join(unknown)} is not a field of the {style} style")

    def table(key, check, what):
        value = route[key]
        if not isinstance(value, dict) or not all(check(item) for item in value.values()):
            raise GeneratorError(f"{where}.{key} must be a table of {what}, not {value!r}")
        return dict(value)

    def strings(key, value):
        if not isinstance(value, list) or not all(isinstance(item, str) for item in value):
            raise GeneratorError(f"{where}.{key} must be a list of names, not {value!r}")
        return list(value)

    def whole(value):
        return isinstance(value, int) and not isinstance(value, bool) and value >= 0

    if style == "router":
        if not isinstance(route["layers"], str):
            raise GeneratorError(f"{where}.layers must be a name, not {route['layers']!r}")
        nets = strings("nets", route["nets"])
        if len(set(nets)) != len(nets):
            raise GeneratorError(f"{where}.nets names a net twice")
        return {"layers": route["layers"], "pins": table("pins", whole, "whole numbers"), "nets": nets}
    tracks = table("tracks", lambda value: isinstance(value, list) and all(whole(item) for item in value),
                   "lists of whole numbers")
    pairs = table("pairs", lambda value: isinstance(value, (int, float)) and not isinstance(value, bool),
                  "heights in um")
    return {"pins": table("pins", lambda value: isinstance(value, str), "column names"),
            "free": strings("free", route["free"]), "tracks": tracks,
            "pairs": {pin: float(y) for pin, y in pairs.items()}}


def device_shapes(slots, columns, gate_x, rows, rails):
    """Activ, diffusion contacts, straps by net, gate poly and gate groups of a placement whose
    columns and gates have their x."""
    activ, contacts, straps, poly = [], [], {}, []
    for index, slot in enumerate(slots):
        if slot.gate is None:
            continue
        left, right = columns[index], columns[index + 1]
        for row, placed in (("n", slot.n), ("p", slot.p)):
            if not placed:
                continue
            y0, y1 = rows.active(row, placed.device.w)
            x0 = left.x - (CONTACT_REACH if left.contacted[row] else 0.0)
            x1 = right.x + (CONTACT_REACH if right.contacted[row] else 0.0)
            activ.append((snap(x0), y0, snap(x1), y1))
    for column in columns:
        for row, net in column.nets.items():
            if not column.contacted[row]:
                continue
            low, high = rows.active(row, _contact_height(column, row))
            activ.append((snap(column.x - CONTACT_REACH), low, snap(column.x + CONTACT_REACH), high))
            cuts = contact_rows(low, high)
            if net in SUPPLIES:
                keep = math.ceil(len(cuts) / 2)
                cuts = cuts[:keep] if row == "n" else cuts[-keep:]
            for y in cuts:
                contacts.append((snap(column.x - CONTACT / 2), y, snap(column.x + CONTACT / 2), snap(y + CONTACT)))
            bottom = snap(cuts[0] - RULES["M1.c1"])
            top = snap(cuts[-1] + CONTACT + RULES["M1.c1"])
            if net == "VSS":
                bottom = rails["vss_y"]
            elif net == "VDD":
                top = rails["vdd_y"]
            straps.setdefault(net, []).append((snap(column.x - HALF), bottom, snap(column.x + HALF), top))

    # gate groups: neighbouring gate slots on one net share a GatPoly bar
    groups = []
    for index, slot in enumerate(slots):
        if slot.gate is None:
            continue
        length = slot_length(slot)
        low = rows.n_bottom - RULES["Gat.c"] if slot.n else rows.active("p", slot.p.device.w)[0] - RULES["Gat.c"]
        high = rows.p_top + RULES["Gat.c"] if slot.p else rows.active("n", slot.n.device.w)[1] + RULES["Gat.c"]
        gate = (gate_x[index], length, snap(low), snap(high))
        if slot.n and slot.p and abs(slot.n.device.l - slot.p.device.l) > 1e-9:
            # an NMOS and a PMOS of different lengths on one gate: each its own length over its
            # row, meeting halfway across the channel
            middle = snap((rows.active("n", slot.n.device.w)[1] + rows.active("p", slot.p.device.w)[0]) / 2)
            for placed, y0, y1 in ((slot.n, gate[2], middle), (slot.p, middle, gate[3])):
                half = placed.device.l / 2
                poly.append((snap(gate[0] - half), y0, snap(gate[0] + half), y1))
        else:
            poly.append((snap(gate[0] - length / 2), gate[2], snap(gate[0] + length / 2), gate[3]))
        previous = groups[-1] if groups else None
        if previous and previous.net == slot.gate and previous.last == index - 1:
            previous.gates.append(gate)
            previous.last = index
        else:
            group = GateGroup(f"g{index}", slot.gate, [gate])
            group.last = index
            groups.append(group)

    return activ, contacts, straps, poly, groups


def _draw_placement(name, subckt, entry, template, rows, slots, seed, wider=0, sites=0, metal2=False, route=None):
    site = template["site"]["width"]
    height = template["site"]["height"]
    columns = columns_of(slots, subckt)
    width, gate_x = place_columns(slots, columns, site, sites, wider)

    rails = template["rails"]
    activ, contacts, straps, poly, groups = device_shapes(slots, columns, gate_x, rows, rails)

    # routing grid
    xs = sorted({c.x for c in columns} | set(gate_x.values()))
    xs = sorted(set(xs) | {snap((a + b) / 2) for a, b in zip(xs, xs[1:])} |
                {snap(k * ROW_STEP) for k in range(1, int(width / ROW_STEP))
                 if RULES["M1.b"] / 2 + HALF <= k * ROW_STEP <= width - RULES["M1.b"] / 2 - HALF})
    n_top = max((rows.active("n", d.w)[1] for d in subckt.devices if d.kind == "n"), default=rows.n_bottom)
    anchor = n_top + RULES["Cnt.e"] + CONTACT / 2
    low_y = rails["vss_y"] + rails["width"] / 2 - HALF + 0.02
    high_y = rails["vdd_y"] - rails["width"] / 2 + HALF - 0.02
    ys = [snap(anchor + k * ROW_STEP) for k in range(-int((anchor - low_y) / ROW_STEP), int((high_y - anchor) / ROW_STEP) + 1)]

    for group in groups:
        left = min(g[0] - g[1] / 2 for g in group.gates) - 0.15
        right = max(g[0] + g[1] / 2 for g in group.gates) + 0.15
        group.candidates = [(x, y) for x in xs if left <= x <= right for y in ys
                            if rows.n_bottom < y < rows.p_top]

    pins = [pin for pin in subckt.ports if pin in entry["pins"]]
    context = dict(name=name, template=template, width=width, height=height, rails=rails, xs=xs, ys=ys, activ=activ,
                   contacts=contacts, straps=straps, poly=poly, groups=groups, pins=pins, rows=rows)

    # Metal1 alone first, then a Metal2 jumper on one crossing net at a time; a cell whose
    # catalogue entry asks for Metal2 routes on both layers at once
    problems = []
    trials = [("Metal1", (), False)] + [(f"Metal2 on {net}", (net,), False) for net in _crossing_columns(context)]
    trials = [] if metal2 else trials

    # two layers in both directions are the last resort of a cell that did not ask for them
    trials.append(("Metal1 and Metal2", (), True))
    if route is not None:
        chosen = [trial for trial in trials if trial[0] == route["layers"]]
        if not chosen:
            raise RoutingError(f"layers {route['layers']!r} are not tried on this placement "
                               f"({', '.join(trial[0] for trial in trials)})")
        trials = chosen
    for label, jumpers, two_layers in trials:
        _add_jumpers(context, jumpers)
        context["metal2_routing"] = two_layers
        try:
            router, bars, found = _route(context, route)
            found = dict(layers=label, **found)
            break
        except RoutingError as error:
            problems.append(f"{label}: {error}")
            failed = error
    else:
        failed = RoutingError("; ".join(problems), failed.net)
        failed.context = context
        raise failed
    # a drawing that breaks a Metal1 rule is refused like a net that does not route, so the next
    # width or order is tried
    try:
        drawing = _draw(context, router, bars, slots, columns)
    except GeneratorError as error:
        raise RoutingError(str(error)) from error
    metal = _metal(drawing)
    _check_landings(context, metal)
    return Result(drawing, bars, metal, slots, subckt, seed, list(subckt.ports), found)


def _crossing_columns(context):
    """Columns, by signal net, where the net has a strap in each row and so crosses the channel."""
    middle = (context["rows"].n_bottom + context["rows"].p_top) / 2
    found = {}
    for net, rects in sorted(context["straps"].items()):
        if net in SUPPLIES:
            continue
        below = {snap((r[0] + r[2]) / 2) for r in rects if r[3] < middle}
        above = {snap((r[0] + r[2]) / 2) for r in rects if r[1] > middle}
        if below & above:
            found[net] = sorted(below & above)
    return found


def _add_jumpers(context, nets):
    """Join a net's two straps at its crossing column by a vertical Metal2 with a Via1 on each."""
    middle = (context["rows"].n_bottom + context["rows"].p_top) / 2
    context["jumpers"] = {}
    context["metal2"] = []
    context["vias"] = []
    context["pads"] = []
    half_x, half_y = tech.LANDING_HALF_X, tech.LANDING_HALF_Y
    cut = RULES["V1.a"] / 2
    wire = RULES["M2.a"] / 2
    for net in nets:
        rects = context["straps"][net]
        below = {snap((r[0] + r[2]) / 2): r for r in rects if r[3] < middle}
        above = {snap((r[0] + r[2]) / 2): r for r in rects if r[1] > middle}
        x = min(set(below) & set(above))
        low = snap(below[x][3] - half_y)
        high = snap(above[x][1] + half_y)
        context["jumpers"][net] = (below[x], above[x])
        for y in (low, high):
            context["vias"].append((snap(x - cut), snap(y - cut), snap(x + cut), snap(y + cut)))
            context["pads"].append(((snap(x - half_x), snap(y - half_y), snap(x + half_x), snap(y + half_y)), net))
        context["metal2"].append(((snap(x - wire), snap(low - half_y), snap(x + wire), snap(high + half_y)), net))
    context["points"] = _landing_points(context)


def _fixed(context):
    metal = Layer(RULES["M1.b"])
    rails = context["rails"]
    half = rails["width"] / 2
    for net, y in (("VSS", rails["vss_y"]), ("VDD", rails["vdd_y"])):
        metal.add((0.0, y - half, context["width"], y + half), net, RULES["M1.e"])
    for net, rects in context["straps"].items():
        for rect in rects:
            metal.add(rect, net)
    for rect, net in context["pads"]:
        metal.add(rect, net)
    poly = Layer(RULES["Gat.b"])
    for group in context["groups"]:
        for gx, length, low, high in group.gates:
            poly.add((gx - length / 2, low, gx + length / 2, high), group.name)
    return metal, poly


def _new_router(context):
    metal, poly = _fixed(context)
    metal2 = vias = None
    if context.get("metal2_routing"):
        metal2 = Layer(RULES["M2.b"])
        vias = Layer(RULES["V1.b"])
        for index, (rect, net) in enumerate(context["metal2"]):
            metal2.add(rect, net)
        for index, rect in enumerate(context["vias"]):
            vias.add(rect, ("jumper", index))
        # half the spacing from each edge, for the Metal2 of the neighbour beside and of the
        # mirrored row above or below
        margin = RULES["M2.b"] / 2
        width, height = context["width"], context["height"]
        _keep_out(metal2, (-1.0, -1.0, margin, height + 1.0))
        _keep_out(metal2, (width - margin, -1.0, width + 1.0, height + 1.0))
        _keep_out(metal2, (-1.0, -1.0, width + 1.0, margin), "edge")
        _keep_out(metal2, (-1.0, height - margin, width + 1.0, height + 1.0), "edge")
    router = Router(context["xs"], context["ys"], metal, poly, context["activ"], context["contacts"], metal2, vias)
    for group in context["groups"]:
        group.contact = None
    return router


def _keep_out(layer, area, owner="keep-out"):
    """No Metal2 may overlap the area; the rect is drawn in by the spacing that Layer.clear keeps,
    so that touching its edge stays legal."""
    space = layer.spacing
    layer.add((area[0] + space, area[1] + space, area[2] - space, area[3] - space), owner)


def _landing_span(x0, x1):
    """x range of a bar's landings, widened by the clearance that in-cell Metal2 keeps from them."""
    return x0 + tech.LANDING_HALF_X - tech.M2_TRACK_CLEARANCE, x1 - tech.LANDING_HALF_X + tech.M2_TRACK_CLEARANCE


def _keep_landings_free(router, points):
    """Keep in-cell Metal2 out of the window of every landing that a pin relies on."""
    for x, y in points:
        router.metal2.add_area(window(x, y), "window")


def _landing_points(context):
    """Grid points where a pin may hold a landing: clear of the rails by M1.e, window clear of the jumpers."""
    rails = context["rails"]
    low = rails["vss_y"] + rails["width"] / 2 + RULES["M1.e"]
    high = rails["vdd_y"] - rails["width"] / 2 - RULES["M1.e"]
    metal2 = [rect for rect, _ in context["metal2"]]
    points = []
    for x in grid_xs(context["width"]):
        for y in grid_ys(context["height"]):
            pad = landing(x, y)
            if pad[1] < low - 1e-9 or pad[3] > high + 1e-9:
                continue
            if not any(overlaps(window(x, y), rect) for rect in metal2):
                points.append((x, y))
    return points


def _box(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def _blocks_escape(context, net, bar):
    """True where the bar leaves another net's strap no lane out of its row."""
    for other, rects in context["straps"].items():
        if other == net or other in SUPPLIES:
            continue
        for rect in rects:
            if rect[0] >= bar[2] + RULES["M1.b"] or rect[2] <= bar[0] - RULES["M1.b"]:
                continue
            if bar[3] <= rect[1] + 1e-9 and rect[1] - bar[3] < ESCAPE - 1e-9:
                return True
            if bar[1] >= rect[3] - 1e-9 and bar[1] - rect[3] < ESCAPE - 1e-9:
                return True
    return False


def _bar_options(context, router, net):
    """Pin shapes for a net, best first, as (cost, rects, joins, landings).

    A pin holds two landings, either joined in one bar when they are neighbours on the grid, or as
    two pads that the router joins to the net like any other terminal. joins lists the gate contacts
    that the pads can hold.
    """
    targets = [x for g in context["groups"] if g.net == net for x, *_ in g.gates]
    targets += [(r[0] + r[2]) / 2 for r in context["straps"].get(net, [])]
    if not targets:
        return []
    centre_x = sum(targets) / len(targets)
    crossings = _crossings(context, net)
    two_layers = context.get("metal2_routing")
    spans = _net_spans(context)
    middle = (context["rows"].n_bottom + context["rows"].p_top) / 2

    def shape_cost(rect):
        """Cost of one pad or bar, with what it joins, or None where it can't stand."""
        if abs((rect[0] + rect[2]) / 2 - centre_x) > BAR_REACH:
            return None
        if not router.metal.clear(rect, net) or _blocks_escape(context, net, rect):
            return None
        if two_layers and _starves_gate(context, router, net, rect):
            return None
        joined = _joined(context, router, net, rect)
        blocked = sum(1 for x in crossings if rect[0] - CROSSING_REACH < x < rect[2] + CROSSING_REACH)
        cost = abs((rect[0] + rect[2]) / 2 - centre_x) + 0.5 * abs((rect[1] + rect[3]) / 2 - middle)
        cost += CROSSING_COST * blocked
        if two_layers:
            cost += THROUGH_COST * max(0, _through(spans, net, rect[0], rect[2]) - _lanes(context, net, rect))
            cost += TOUCH_COST * _touching(spans, net, rect[0], rect[2])
        if joined is None:
            cost += UNJOINED_COST
        return cost, joined

    pads = {}
    for point in context["points"]:
        found = shape_cost(landing(*point))
        if found is not None:
            pads[point] = found
    options = []
    for first, second in itertools.combinations(sorted(pads), 2):
        apart = abs(first[0] - second[0]) + abs(first[1] - second[1])
        if apart > PAIR_REACH + 1e-9:
            continue
        neighbours = abs(apart - tech.SITE_PITCH) < 1e-6 or abs(apart - tech.METAL1_TRACK_PITCH) < 1e-6
        if neighbours:
            rect = _box([landing(*first), landing(*second)])
            found = shape_cost(rect)
            if found is None:
                continue
            cost, joined = found
            options.append((cost, (rect,), [joined], (first, second)))
        else:
            (cost_a, joined_a), (cost_b, joined_b) = pads[first], pads[second]
            cost = cost_a + cost_b + SPLIT_COST * apart
            options.append((cost, (landing(*first), landing(*second)), [joined_a, joined_b], (first, second)))
    options.sort(key=lambda option: (option[0], option[1]))
    return options


def _through(spans, net, x0, x1):
    """Nets that must pass a bar's Metal2 keep-out, where only Metal1 can carry them."""
    low, high = _landing_span(x0, x1)
    return sum(1 for other, xs in spans.items()
               if other != net and other not in SUPPLIES and min(xs) < low and max(xs) > high)


def _starves_gate(context, router, net, bar):
    """True where the bar leaves a gate group of another net no legal contact."""
    for group in context["groups"]:
        if group.net == net or group.contact is not None:
            continue
        xs = [x for x, _ in group.candidates]
        if not xs or min(xs) > bar[2] + RULES["M1.b"] + HALF or max(xs) < bar[0] - RULES["M1.b"] - HALF:
            continue
        if not any(router.contact_legal(group, x, y, group.net) and
                   all(distance(pad, bar) >= RULES["M1.b"] - 1e-9 for pad in router.pad_rects(x, y))
                   for x, y in group.candidates):
            return True
    return False


def _touching(spans, net, x0, x1):
    """Nets with a gate or strap under a bar's keep-out, which join there on Metal1 alone."""
    low, high = _landing_span(x0, x1)
    return sum(1 for other, xs in spans.items()
               if other != net and other not in SUPPLIES and any(low < x < high for x in xs))


def _lanes(context, net, bar):
    """Metal1 wires that can pass along a bar's keep-out beside the bar and the straps of other nets."""
    low, high = _landing_span(bar[0], bar[2])
    rails = context["rails"]
    reach = RULES["M1.b"] + HALF
    blocked = [(-1.0, rails["vss_y"] + rails["width"] / 2 + RULES["M1.e"] + HALF),
               (rails["vdd_y"] - rails["width"] / 2 - RULES["M1.e"] - HALF, context["height"] + 1.0),
               (bar[1] - reach, bar[3] + reach)]
    for other, rects in context["straps"].items():
        if other == net:
            continue
        for rect in rects:
            if rect[2] > low - reach and rect[0] < high + reach:
                blocked.append((rect[1] - reach, rect[3] + reach))
    blocked.sort()
    lanes = 0
    top = blocked[0][1]
    for start, end in blocked[1:]:
        if start >= top - 1e-9:
            lanes += int((start - top) / (WIRE + RULES["M1.b"]) + 1e-9) + 1
        top = max(top, end)
    return lanes


def _joined(context, router, net, bar):
    """What a bar joins: "strap", the first gate contact of its net that it can hold, or None."""
    if any(touches(bar, r) for r in context["straps"].get(net, [])):
        return "strap"
    ys = [y for y in router.ys if bar[1] + HALF <= y <= bar[3] - HALF]
    for group in context["groups"]:
        if group.net != net or group.contact is not None:
            continue
        for x in router.xs:
            if not bar[0] + HALF <= x <= bar[2] - HALF:
                continue
            for y in ys:
                if (x, y) in group.candidates and router.contact_legal(group, x, y, net):
                    return (group, x, y)
    return None


def _spread(options, limit=None):
    """Best first, then each option that shares no landing with those before it, then the rest,
    so that the first few choices are not one pin shape with one pad moved."""
    chosen, rest = [], []
    for option in options:
        if not any(set(option[3]) & set(other[3]) for other in chosen):
            chosen.append(option)
            if len(chosen) == limit:
                return chosen
        else:
            rest.append(option)
    return chosen + rest


def _still_free(context, router, net, options, k, taken=()):
    """The k-th bar of a pin, ranked again after the bars and contacts placed so far.

    taken holds the landings that the pins placed so far rely on.
    """
    live = []
    for cost, rects, joins, points in options:
        if not all(router.metal.clear(rect, net) for rect in rects):
            continue
        if any(clash(point, other) for point in points for other in taken):
            continue
        fresh = []
        for rect, joined in zip(rects, joins):
            if joined not in (None, "strap"):
                group, x, y = joined
                if group.contact is not None or not router.contact_legal(group, x, y, net):
                    joined = _joined(context, router, net, rect)
                    if joined is None:
                        cost += UNJOINED_COST
            fresh.append(joined)
        if router.metal2 is not None:
            cost += NEW_WALL_COST * sum(_new_wall(router, rect) for rect in rects)
        live.append((cost, rects, fresh, points))
    live.sort(key=lambda option: (option[0], option[1]))
    live = _spread(live, k + 1)
    if k >= len(live):
        raise PinGone(f"{net}: pin bar choice {k} is gone", net)
    return live[k]


def _new_wall(router, bar):
    """Width of a bar's Metal2 keep-out that no keep-out placed so far covers."""
    low, high = _landing_span(bar[0], bar[2])
    space = router.metal2.spacing
    covered = sorted((max(low, rect[0] - space), min(high, rect[2] + space))
                     for rect, owner, _ in router.metal2.items if owner == "keep-out")
    covered += [(max(low, rect[0]), min(high, rect[2])) for rect, owner, _ in router.metal2.items if owner == "window"]
    covered.sort()
    width = high - low
    reach = low
    for start, end in covered:
        if end > start and end > reach:
            width -= end - max(start, reach)
            reach = end
    return max(0.0, width)


def _crossings(context, net):
    """Columns where another net crosses the channel without a jumper."""
    return [x for other, columns in _crossing_columns(context).items()
            if other != net and other not in context["jumpers"] for x in columns]


def _terminals(context, router, net, bars):
    terminals = []
    for rect in bars.get(net, ()):
        terminals.append(Terminal("pin", router.strap_terminal(net, rect).nodes))
    if net in SUPPLIES:
        # the straps already meet the rail, so the rail and its straps are one terminal
        if not any(g.net == net for g in context["groups"]):
            return []
        rails = context["rails"]
        y = rails["vss_y"] if net == "VSS" else rails["vdd_y"]
        half = rails["width"] / 2
        nodes = router.strap_terminal(net, (0.0, y - half, context["width"], y + half)).nodes
        for rect in context["straps"].get(net, []):
            nodes |= router.strap_terminal(net, rect).nodes
        terminals.append(Terminal("strap", nodes))
    else:
        joined = context["jumpers"].get(net, ())
        if joined:
            terminals.append(Terminal("strap", set().union(*(router.strap_terminal(net, r).nodes for r in joined))))
        for rect in context["straps"].get(net, []):
            if rect not in joined:
                terminals.append(router.strap_terminal(net, rect))
    for group in context["groups"]:
        if group.net == net and group.contact is None:
            terminals.append(router.gate_terminal(group))
    return terminals


def _route(context, route=None):
    """Pin bars first, then every net; a net that fails is routed earlier next time. A recorded
    route gives the pin bar choices and the net order of one attempt, and nothing else is tried.
    Returns the router, the pin bars and the choices and order that routed."""
    nets = sorted({g.net for g in context["groups"]} | set(context["straps"]) | set(context["pins"]))
    order = sorted(nets, key=lambda n: (n in SUPPLIES, n))
    spans = _net_spans(context)
    if context.get("metal2_routing"):
        # on two layers the short nets go first, as they have the fewest ways round
        order.sort(key=lambda n: (n in SUPPLIES, max(spans.get(n, [0])) - min(spans.get(n, [0]))))
    problems = []
    choices = []
    probe = _new_router(context)
    ranked = {}
    for pin in context["pins"]:
        ranked[pin] = _bar_options(context, probe, pin)
        if not ranked[pin]:
            raise RoutingError(f"{pin}: no pin bar fits", pin)

    # the pins with fewest bars choose first, so that the last one is not left with none
    pins = sorted(context["pins"], key=lambda pin: (len(ranked[pin]), pin))
    for pin in pins:
        choices.append(range(min(PIN_CHOICES, len(_spread(ranked[pin], PIN_CHOICES)))))
    picks = _Picks(choices, guided=context.get("metal2_routing", False))
    order_tries = ORDER_TRIES
    if route is not None:
        picks = [_recorded_pick(route["pins"], pins, choices)]
        order = _recorded_order(route["nets"], nets)
        order_tries = 1
    attempts = 0

    # a pick whose pin shapes do not fit together is refused before any net is routed, so it
    # counts against PICKS and not against the routing attempts
    for number, pick in enumerate(picks):
        if number >= PICKS:
            break
        bars = {}
        for _ in range(order_tries):
            router = _new_router(context)
            bars = {}
            taken = []
            try:
                for pin, k in zip(pins, pick):
                    _, rects, joins, points = _still_free(context, router, pin, ranked[pin], k, taken)
                    bars[pin] = rects
                    taken += points
                    for rect in rects:
                        router.add_metal(pin, rect)
                    if router.metal2 is not None:
                        _keep_landings_free(router, points)
                    for joined in joins:
                        if joined not in (None, "strap") and joined[0].contact is None and \
                                router.contact_legal(joined[0], joined[1], joined[2], pin):
                            router.commit_contact(*joined)
            except PinGone as error:
                problems.append(str(error))
                break
            attempts += 1
            if attempts > ATTEMPTS:
                raise RoutingError("; ".join(problems[-3:]) or "no attempt left")
            try:
                _route_nets(context, router, order, bars)
                if router.metal2 is not None:
                    _grow_small_metal2(router)
                    _grow_small_metal1(router)
                return router, bars, {"pins": dict(zip(pins, pick)), "nets": list(order)}
            except RoutingError as error:
                context["failed"] = (router, dict(bars))
                signal = [net for net in nets if net not in SUPPLIES]
                joined = sum(1 for net in signal if net in router.routed and not router.overlaps(net))
                context["joined"] = max(context.get("joined", 0), joined)
                context["signal_nets"] = len(signal)
                problems.append(str(error))
                if route is not None:
                    break
                picks.blame(pick, _blamed(pins, bars, spans, error.net))
                if error.net not in order or error.net == order[0]:
                    break
                order.remove(error.net)
                order.insert(0, error.net)
                if error.net in pins:
                    break
    raise RoutingError("; ".join(problems[-3:]) or "nothing to route")


def _recorded_pick(recorded, pins, choices):
    """The recorded pin bar choices in the order in which the pins choose."""
    if set(recorded) != set(pins):
        raise RoutingError(f"the recorded pins {', '.join(sorted(recorded))} are not the cell's "
                           f"({', '.join(sorted(pins))})")
    for pin, offered in zip(pins, choices):
        if recorded[pin] not in offered:
            raise RoutingError(f"{pin}: pin bar choice {recorded[pin]} is not offered ({len(offered)} are)", pin)
    return tuple(recorded[pin] for pin in pins)


def _recorded_order(recorded, nets):
    if sorted(recorded) != sorted(nets):
        raise RoutingError(f"the recorded nets {', '.join(recorded)} are not the cell's ({', '.join(nets)})")
    return list(recorded)


def _route_nets(context, router, order, bars):
    """Every net in order. On two layers a net that finds no free path is routed over the others,
    and then each net that overlaps another is routed again in passes, at a cost that rises with
    each pass and with the history of the places where nets met, until no two nets overlap."""
    for net in order:
        try:
            router.route_net(net, _terminals(context, router, net, bars))
        except RoutingError:
            if router.metal2 is None:
                raise
            _route_soft(context, router, net, bars)

    last = None
    stalled = 0
    for _ in range(PASSES):
        shapes = []
        clashing = [net for net in order if router.overlaps(net, shapes)]
        if not clashing:
            return
        # passes that leave the same overlaps have met a pin or contact that no route can pass
        stalled = stalled + 1 if (clashing, len(shapes)) == last else 0
        if stalled >= STALL:
            break
        last = (clashing, len(shapes))
        for net in clashing:
            router.torn[net] = router.torn.get(net, 0) + 1
        router.mark_shapes(shapes, PASS_HISTORY)
        router.pressure *= PRESSURE_STEP
        for net in clashing:
            if router.overlaps(net):
                _route_soft(context, router, net, bars)
    raise RoutingError(f"{clashing[0]}: {len(clashing)} nets still overlap after the passes ({' '.join(clashing)})",
                       clashing[0])


def _route_soft(context, router, net, bars):
    router.tear_up(net, count=False)
    router.soft = True
    try:
        router.route_net(net, _terminals(context, router, net, bars))
    finally:
        router.soft = False


class _Picks:
    """Pin bar choices to try: every combination by rising sum, or, when guided, first the
    combinations that move the bars standing in the way of a net that failed."""

    def __init__(self, choices, guided):
        self.order = sorted(itertools.product(*choices), key=lambda p: (sum(p), p))
        self.sizes = [len(c) for c in choices]
        self.guided = guided
        self.front = []
        self.tried = set()

    def __iter__(self):
        rest = iter(self.order)
        while True:
            if self.front:
                pick = self.front.pop(0)
            else:
                pick = next(rest, None)
                if pick is None:
                    return
            if pick not in self.tried:
                self.tried.add(pick)
                yield pick

    def blame(self, pick, indices):
        if not self.guided:
            return
        for index in reversed(indices):
            if pick[index] + 1 < self.sizes[index]:
                moved = pick[:index] + (pick[index] + 1,) + pick[index + 1:]
                if moved not in self.tried:
                    self.front.insert(0, moved)


def _net_spans(context):
    """x of every gate and strap of each net."""
    spans = {}
    for group in context["groups"]:
        for x, *_ in group.gates:
            spans.setdefault(group.net, []).append(x)
    for net, rects in context["straps"].items():
        spans.setdefault(net, []).extend((r[0] + r[2]) / 2 for r in rects)
    return spans


def _blamed(pins, bars, spans, net):
    """Pins, nearest first, whose bars lie over the stretch that a failed net has to cross."""
    xs = spans.get(net, [])
    boxes = {pin: _box(rects) for pin, rects in bars.items()}
    if net in boxes:
        xs = xs + [boxes[net][0], boxes[net][2]]
    if not xs:
        return []
    low, high = min(xs) - BLAME_REACH, max(xs) + BLAME_REACH
    centre = (low + high) / 2
    found = [(abs((boxes[pin][0] + boxes[pin][2]) / 2 - centre), index) for index, pin in enumerate(pins)
             if pin in boxes and boxes[pin][2] > low and boxes[pin][0] < high]
    return [index for _, index in sorted(found)]


def _grow_small_metal2(router):
    _grow_small_islands(router.metal2, "Metal2", RULES["M2.d"], router.add_metal2)


def _grow_small_metal1(router):
    """A Via1 pad on a gate contact with no other Metal1 of its net is an island under M1.d."""
    _grow_small_islands(router.metal, "Metal1", RULES["M1.d"], router.add_metal)


def _grow_small_islands(layer, name, least, add):
    """Lengthen each island of a layer under its area rule along its long side, where it stays clear."""
    by_net = {}
    for rect, net, _ in layer.items:
        if isinstance(net, str) and net not in ("keep-out", "edge", "window"):
            by_net.setdefault(net, []).append(rect)
    for net, rects in by_net.items():
        for island in _islands(rects):
            merged = merge_rects(island)
            area = sum((r[2] - r[0]) * (r[3] - r[1]) for r in merged)
            if area >= least - 1e-9:
                continue
            box = (min(r[0] for r in merged), min(r[1] for r in merged),
                   max(r[2] for r in merged), max(r[3] for r in merged))
            grown = None
            for extra in (0.0, 0.02, 0.05, 0.1, 0.2):
                wide = box[2] - box[0] >= box[3] - box[1]
                across = box[3] - box[1] if wide else box[2] - box[0]
                need = max(0.0, (least - area) / across) + extra
                need = snap(math.ceil(need / 0.01 - 1e-9) * 0.01)
                for share in (0.5, 0.0, 1.0):
                    low, high = snap(need * share), snap(need * (1 - share))
                    candidate = (box[0] - low, box[1], box[2] + high, box[3]) if wide else \
                        (box[0], box[1] - low, box[2], box[3] + high)
                    if layer.clear(candidate, net):
                        grown = candidate
                        break
                if grown:
                    break
            if grown is None:
                raise RoutingError(f"{net}: a {name} island of {area:.3f} um2 can't grow to the area rule", net)
            add(net, grown)


def _draw(context, router, bars, slots, columns):
    name, width, height = context["name"], context["width"], context["height"]
    drawing = Drawing(name, width, height)
    draw_frame(drawing, context["template"])
    for rect in context["activ"]:
        drawing.rect("Activ", *rect)
    for rect in context["poly"]:
        drawing.rect("GatPoly", *rect)
    for rect, _, _ in router.poly.items:
        drawing.rect("GatPoly", *rect)
    for rect in context["contacts"]:
        drawing.rect("Cont", *rect)
    for rect in context["vias"]:
        drawing.rect("Via1", *rect)
    for rect, net in context["metal2"]:
        drawing.rect("Metal2", *rect, net=net)
    if router.metal2 is not None:
        for rect, owner, _ in router.vias.items:
            if owner[0] != "jumper":
                drawing.rect("Via1", *rect)
        routed = {}
        for rect, net, _ in router.metal2.items:
            if net not in ("keep-out", "edge", "window") and (rect, net) not in context["metal2"]:
                routed.setdefault(net, []).append(rect)
        # a notch is filled even where it enters a landing window, because the landing check after
        # drawing then refuses the drawing instead of leaving an M2.b notch
        for net, rects in routed.items():
            others = [r for other, items in routed.items() if other != net for r in items]
            for rect in merge_rects(fill_notches(rects, RULES["M2.b"], others)):
                drawing.rect("Metal2", *rect, net=net)
    half = CONTACT / 2
    for group in context["groups"]:
        if group.contact is None:
            raise GeneratorError(f"{name}: gate {group.name} ({group.net}) has no contact")
        x, y = group.contact
        drawing.rect("Cont", x - half, y - half, x + half, y + half)

    # metal, with same-net gaps closed and each net merged
    by_net = {}
    for rect, net, _ in router.metal.items:
        by_net.setdefault(net, []).append(rect)
    draw_metal1(drawing, by_net, bars, context["rails"])
    return drawing


def draw_metal1(drawing, by_net, bars, rails):
    """Each net's Metal1 with its same-net gaps closed and merged, checked, then the pin shapes and labels."""
    name, width = drawing.name, drawing.width
    for net, rects in by_net.items():
        others = [r for other, items in by_net.items() if other != net for r in items]
        filled = fill_notches(rects, RULES["M1.b"], others)
        for rect in merge_rects(filled):
            if net not in SUPPLIES and (rect[0] < RULES["M1.b"] / 2 - 1e-9 or
                                        rect[2] > width - RULES["M1.b"] / 2 + 1e-9):
                raise GeneratorError(f"{name}: {net} Metal1 reaches the cell side")
            drawing.rect("Metal1", *rect, net=net)
    _check_metal(name, drawing)

    for net, rects in bars.items():
        for rect in rects:
            drawing.rect("Metal1.pin", *rect)
        drawing.label("Metal1.text", net, (rects[0][0] + rects[0][2]) / 2, (rects[0][1] + rects[0][3]) / 2)
    for net, y in (("VSS", rails["vss_y"]), ("VDD", rails["vdd_y"])):
        rail_half = rails["width"] / 2
        drawing.rect("Metal1.pin", 0, y - rail_half, width, y + rail_half)
        drawing.label("Metal1.text", net, width / 2, y)


def _check_landings(context, metal):
    """Every pin keeps two landings clear of the drawn Metal2, with no two pins' landings in clash."""
    metal2 = [box for (layer, _), boxes in metal.items() if layer == "Metal2" for box in boxes]
    options = {pin: landings(metal.get(("Metal1", pin), []), metal2, context["width"], context["height"])
               for pin in context["pins"]}
    short = [pin for pin, points in options.items() if len(points) < LEAST]
    if short:
        raise RoutingError(f"{', '.join(short)}: fewer than {LEAST} landings clear of the drawn Metal2", short[0])
    if assign(options) is None:
        raise RoutingError("no choice of landings keeps the pins apart on their tracks")


def _check_metal(name, drawing):
    """Metal1 islands under the area rule, and spacing between nets, on the merged shapes."""
    items = drawing.nets.get("Metal1", [])
    by_net = {}
    for rect, net in items:
        by_net.setdefault(net, []).append(rect)
    for net, rects in by_net.items():
        for island in _islands(rects):
            area = sum((r[2] - r[0]) * (r[3] - r[1]) for r in merge_rects(island))
            if area < RULES["M1.d"] - 1e-9:
                raise GeneratorError(f"{name}: {net} Metal1 island of {area:.3f} um2")
    for (a, net_a), (b, net_b) in itertools.combinations(items, 2):
        if net_a != net_b and distance(a, b) < RULES["M1.b"] - 1e-9:
            raise GeneratorError(f"{name}: {net_a} and {net_b} Metal1 closer than M1.b at {a} {b}")


def _islands(rects):
    """Rectangles grouped by connection, where a shared edge of any length connects."""
    groups = [[rect] for rect in rects]
    joined = True
    while joined:
        joined = False
        for i, j in itertools.combinations(range(len(groups)), 2):
            if any(_shares_edge(a, b) for a in groups[i] for b in groups[j]):
                groups[i] += groups.pop(j)
                joined = True
                break
    return groups


def _shares_edge(a, b):
    overlap_x = min(a[2], b[2]) - max(a[0], b[0])
    overlap_y = min(a[3], b[3]) - max(a[1], b[1])
    return overlap_x >= -1e-9 and overlap_y >= -1e-9 and max(overlap_x, overlap_y) > 1e-9


def _metal(drawing):
    found = {}
    for layer, items in drawing.nets.items():
        for box, net in items:
            boxes = found.setdefault((layer, net), [])
            if box not in boxes:
                boxes.append(box)
    return found
