"""Cell generator: CDL in, placed devices and routed Metal1 and Metal2 out."""

from dataclasses import dataclass, field
from pathlib import Path

from .. import catalog, tech
from ..cell import Drawing, draw_frame
from ..devices import RowShape, SUPPLIES, contact_rows, contact_span, gate_half_reach, read_cdl
from ..placer import Slot, place
from ..router import (M1_MIN_LENGTH, M1_PAD_HALF, M1_WIDTH, M2_MIN_LENGTH, M2_WIDTH, Grid, Net,
                      Router, RoutingError, merge, widen_short)
from ..tech import RULES, snap
from ..template import load as load_template

ROOT = Path(__file__).resolve().parents[2]
MAX_NMOS_W = 0.74
SEEDS = (3, 1, 2, 4)
ROUNDS = 150
WIDEN_TRIES = 2


class GeneratorError(RuntimeError):
    pass


@dataclass
class Frame:
    template: dict
    rows: RowShape
    grid_pitch: float
    tracks: list
    poly_tracks: tuple
    m1_low: float
    m1_high: float


@dataclass
class Result:
    drawing: Drawing
    pins: dict = field(default_factory=dict)       # net -> pin rect
    metal: dict = field(default_factory=dict)      # (layer, net) -> [rect]
    slots: list = field(default_factory=list)
    subckt: object = None
    seed: int = 0


def frame(template):
    """Row geometry from the kit template and the layout rules."""
    rails = template["rails"]
    half = rails["width"] / 2
    m1_low = snap(rails["vss_y"] + half + RULES["M1.b"])
    m1_high = snap(rails["vdd_y"] - half - RULES["M1.b"])
    taps = template["taps"]

    n_bottom = snap(max(m1_low + RULES["M1.c1"] - RULES["Cnt.c"],
                        taps["vss"]["y1"] + RULES["Gat.d"] + RULES["Gat.c"],
                        taps["vss"]["y1"] + RULES["Act.b"]))
    n_top = snap(n_bottom + MAX_NMOS_W)
    p_top = snap(min(m1_high - RULES["M1.c1"] + RULES["Cnt.c"],
                     taps["vdd"]["y0"] - RULES["Gat.d"] - RULES["Gat.c"],
                     taps["vdd"]["y0"] - RULES["Act.b"]))

    pitch = tech.TRACK_PITCH
    tracks = []
    k = 0
    while k * pitch <= rails["vdd_y"]:
        y = snap(k * pitch)
        if y - M1_PAD_HALF >= m1_low - 1e-9 and y + M1_PAD_HALF <= m1_high + 1e-9:
            tracks.append(y)
        k += 1

    contact_half = RULES["Cnt.a"] / 2
    poly = [t for t, y in enumerate(tracks) if y - contact_half - RULES["Cnt.e"] >= n_top - 1e-9][:2]
    if len(poly) < 2:
        raise GeneratorError("no room for two gate contact tracks")
    p_bottom = snap(tracks[poly[-1]] + contact_half + RULES["Cnt.e"])
    if p_top - p_bottom < tech.MIN_W:
        raise GeneratorError("no room for the PMOS row")
    return Frame(template, RowShape(n_bottom, n_top, p_bottom, p_top),
                 template["site"]["width"], tracks, tuple(poly), m1_low, m1_high)


def _needs_contact(subckt, terminal_count, net):
    return net in SUPPLIES or net in subckt.ports or terminal_count.get(net, 0) > 1


def _terminal_count(slots):
    count = {}
    for index, slot in enumerate(slots):
        if slot.gate is None:
            continue
        count[slot.gate] = count.get(slot.gate, 0) + 1
        seen = set()
        for row, placed in (("n", slot.n), ("p", slot.p)):
            if placed:
                for side, net in ((0, placed.left), (2, placed.right)):
                    seen.add((row, 2 * index + side, net))
        for key in seen:
            count[key[2]] = count.get(key[2], 0) + 1
    # a diffusion shared by two neighbours is one terminal
    shared = {}
    for index, slot in enumerate(slots):
        for row, placed in (("n", slot.n), ("p", slot.p)):
            if placed:
                shared.setdefault((row, 2 * index + 2, placed.right), 0)
                shared[(row, 2 * index + 2, placed.right)] += 1
                shared.setdefault((row, 2 * index, placed.left), 0)
                shared[(row, 2 * index, placed.left)] += 1
    for (row, column, net), users in shared.items():
        if users > 1:
            count[net] -= users - 1
    return count


def _diffusions(slots):
    """(row, column) -> (net, widest device width) over every diffusion column."""
    found = {}
    for index, slot in enumerate(slots):
        for row, placed in (("n", slot.n), ("p", slot.p)):
            if not placed:
                continue
            for column, net in ((2 * index, placed.left), (2 * index + 2, placed.right)):
                key = (row, column)
                if key in found and found[key][0] != net:
                    raise GeneratorError(f"diffusion clash at column {column}")
                width = max(found.get(key, (net, 0))[1], placed.device.w)
                found[key] = (net, width)
    return found


def _check_sizes(subckt, fr):
    for device in subckt.devices:
        limit = fr.rows.max_width(device.kind)
        if device.w > limit + 1e-9:
            raise GeneratorError(f"{device.name}: w={device.w} is over the row limit {limit}")
        if gate_half_reach(device.l) > fr.grid_pitch + 1e-9:
            raise GeneratorError(f"{device.name}: l={device.l} does not fit a gate slot")


def _nets_for(subckt, slots, fr, xs):
    count = _terminal_count(slots)
    diffusions = _diffusions(slots)
    nets = {}
    contacts = {}
    for (row, column), (net, width) in diffusions.items():
        if not _needs_contact(subckt, count, net):
            continue
        low, high = contact_span(row, width, fr.rows)
        rows = contact_rows(low, high)
        if not rows:
            raise GeneratorError(f"no contact fits at column {column}")
        contacts[(row, column)] = (net, low, high, rows)
        bottom = snap(rows[0] - RULES["M1.c1"])
        top = snap(rows[-1] + RULES["Cnt.a"] + RULES["M1.c1"])
        if net == "VSS":
            bottom = 0.0
        elif net == "VDD":
            top = fr.template["rails"]["vdd_y"]
        nets.setdefault(net, Net(net)).stubs.append((column, bottom, top))
    for index, slot in enumerate(slots):
        if slot.gate is not None:
            nets.setdefault(slot.gate, Net(slot.gate)).gates.append(2 * index + 1)
    for net in nets.values():
        net.pin = net.name in subckt.ports and net.name not in SUPPLIES
    return nets, contacts


def _landing_clear(router, column, track):
    """A block via at (column, track) keeps Metal2 spacing to every in-cell Metal2."""
    x = router.grid.xs[column]
    pad_half_x = RULES["M2.a"] / 2
    for step in (-1, 0, 1):
        u = track + step
        if not 0 <= u < len(router.grid.ys):
            continue
        if step == 0:
            reach = pad_half_x + RULES["M2.b"]
        else:
            dy = tech.TRACK_PITCH - M1_PAD_HALF - M2_WIDTH / 2
            reach = pad_half_x + max(0.0, (RULES["M2.b"] ** 2 - dy ** 2)) ** 0.5
        for low, high, _ in router.m2[u]:
            if low < x + reach and high > x - reach:
                return False
    return True


def _pin_options(net, fr):
    """Pin bars a net can take: (rank, column, first track), best first.

    On a diffusion column the bar grows the contact stub, on a gate column
    it covers a gate contact track."""
    last = len(fr.tracks) - 1
    options = []
    for column, low, high in net.stubs:
        for t in range(last):
            bar = _bar(fr, t)
            inside = bar[0] >= low - 1e-9 and bar[1] <= high + 1e-9
            if bar[0] <= high + 1e-9 and bar[1] >= low - 1e-9:
                options.append((0 if inside else 1, column, t))
    for column in net.gates:
        for t in range(last):
            if t in fr.poly_tracks or t + 1 in fr.poly_tracks:
                options.append((2, column, t))
    return sorted(options)


def _route(nets, xs, fr, reserved):
    grid = Grid(xs, fr.tracks, fr.poly_tracks)
    order = sorted((n for n in nets.values() if n.name not in SUPPLIES),
                   key=lambda n: (-(len(n.stubs) + len(n.gates)), n.name))
    router = Router(grid, list(nets.values()), blocked_m2=dict(reserved))
    router.route([n.name for n in order], rounds=ROUNDS)
    return router


def _widen(slots, columns):
    """Add an empty gate slot at the break nearest the congested columns."""
    if not columns:
        return False
    centre = sorted(columns)[len(columns) // 2] // 2
    breaks = [index for index, slot in enumerate(slots) if slot.gate is None]
    if not breaks:
        return False
    where = min(breaks, key=lambda index: (abs(index - centre), index))
    slots.insert(where, Slot())
    return True


def _bar(fr, t):
    return (snap(fr.tracks[t] - M1_PAD_HALF), snap(fr.tracks[t + 1] + M1_PAD_HALF))


def _find_bar(router, net, fr, taken):
    """A pin bar on own or free Metal1 whose two block landings are clear."""
    routed = Net(net.name, stubs=list(router.used[net.name]["m1"]))
    for _, column, t in _pin_options(net, fr) + _pin_options(routed, fr):
        if column in taken or not router._m1_free(column, _bar(fr, t), net.name):
            continue
        if _landing_clear(router, column, t) and _landing_clear(router, column, t + 1):
            return column, t
    return None


def _route_with_pins(subckt, slots, fr, xs):
    nets, contacts = _nets_for(subckt, slots, fr, xs)
    router = _route(nets, xs, fr, {})
    taken, pins = set(), {}
    for name in sorted(n for n in nets if nets[n].pin):
        found = _find_bar(router, nets[name], fr, taken)
        if found is None:
            raise RoutingError(f"{name}: no pin bar with clear landings",
                               [c for c, _, _ in nets[name].stubs] + nets[name].gates)
        column, t = found
        taken.add(column)
        pins[name] = (column, _bar(fr, t))
    return router, contacts, pins


def generate(name, cdl=None, seeds=SEEDS):
    subckt = read_cdl(cdl or ROOT / "cells" / f"{name}.cdl", name)
    template = load_template(ROOT / "template" / "sg13g2_row.json")
    fr = frame(template)
    _check_sizes(subckt, fr)
    entry = catalog.cell(name)
    missing = sorted(set(entry["pins"]) - set(subckt.ports))
    if missing:
        raise GeneratorError(f"{name}: catalogue pins {', '.join(missing)} are not CDL ports")

    problems = []
    for seed in seeds:
        slots = place(subckt.devices, seed=seed)
        for widen in range(WIDEN_TRIES + 1):
            columns = 2 * len(slots) + 1
            xs = [snap(fr.grid_pitch * (c + 1)) for c in range(columns)]
            width = snap(fr.grid_pitch * (columns + 1))
            try:
                router, contacts, pins = _route_with_pins(subckt, slots, fr, xs)
            except RoutingError as error:
                if not _widen(slots, error.columns):
                    problems.append(f"seed {seed}: {error}")
                    break
                continue
            drawing = _draw(name, width, fr, slots, contacts, router, pins, xs, subckt, entry)
            return Result(drawing, {n: pins[n][1] for n in pins}, _metal(drawing), slots, subckt, seed)
        else:
            problems.append(f"seed {seed}: still unrouted after {WIDEN_TRIES} added slots")
    raise GeneratorError(f"{name}: no placement routed\n  " + "\n  ".join(problems))


def _metal(drawing):
    found = {}
    for layer, items in drawing.nets.items():
        for box, net in items:
            found.setdefault((layer, net), []).append(box)
    return found


def _draw(name, width, fr, slots, contacts, router, pins, xs, subckt, entry):
    drawing = Drawing(name, width, fr.template["site"]["height"])
    draw_frame(drawing, fr.template)
    rows = fr.rows
    half_contact = RULES["Cnt.a"] / 2
    reach = half_contact + RULES["Cnt.c"]

    # active and gates
    for index, slot in enumerate(slots):
        if slot.gate is None:
            continue
        gate_x = xs[2 * index + 1]
        low_y, high_y = None, None
        length = None
        for row, placed in (("n", slot.n), ("p", slot.p)):
            if not placed:
                continue
            device = placed.device
            y0, y1 = rows.active(row, device.w)
            drawing.rect("Activ", xs[2 * index] - reach, y0, xs[2 * index + 2] + reach, y1)
            low_y = y0 - RULES["Gat.c"] if low_y is None else min(low_y, y0 - RULES["Gat.c"])
            high_y = y1 + RULES["Gat.c"] if high_y is None else max(high_y, y1 + RULES["Gat.c"])
            if length is not None and length != device.l:
                raise GeneratorError(f"{name}: gate slot {index} mixes lengths")
            length = device.l
        track = router.contacts.get(2 * index + 1)
        if track is None:
            raise GeneratorError(f"{name}: gate {slot.gate} has no contact")
        contact_y = fr.tracks[track]
        pad_half = RULES["Cnt.a"] / 2 + RULES["Cnt.d"]
        low_y = min(low_y, contact_y - pad_half)
        high_y = max(high_y, contact_y + pad_half)
        drawing.rect("GatPoly", gate_x - length / 2, low_y, gate_x + length / 2, high_y)
        pad_x = max(pad_half, length / 2)
        drawing.rect("GatPoly", gate_x - pad_x, contact_y - pad_half, gate_x + pad_x, contact_y + pad_half)
        drawing.rect("Cont", gate_x - half_contact, contact_y - half_contact,
                     gate_x + half_contact, contact_y + half_contact)

    # diffusion contacts
    for (row, column), (net, low, high, ys) in contacts.items():
        x = xs[column]
        drawing.rect("Activ", x - reach, low, x + reach, high)
        for y in ys:
            drawing.rect("Cont", x - half_contact, y, x + half_contact, y + RULES["Cnt.a"])

    # metal
    rails = fr.template["rails"]
    m1 = router.m1
    for net, (column, bar) in pins.items():
        m1[column].append((bar[0], bar[1], net))
    m1 = widen_short(merge(m1, RULES["M1.b"]), (fr.m1_low, fr.m1_high), M1_MIN_LENGTH, RULES["M1.b"])
    for column, items in m1.items():
        for low, high, net in items:
            if net in SUPPLIES:
                low = max(low, rails["vss_y"]) if net == "VSS" else low
                high = min(high, rails["vdd_y"]) if net == "VDD" else high
            else:
                if low < fr.m1_low - 1e-9 or high > fr.m1_high + 1e-9:
                    raise GeneratorError(f"{name}: {net} Metal1 runs into a rail")
            drawing.rect("Metal1", xs[column] - M1_WIDTH / 2, low, xs[column] + M1_WIDTH / 2, high, net=net)
    m2 = widen_short(router.merged_m2(), (xs[0] - 1.0, xs[-1] + 1.0), M2_MIN_LENGTH, RULES["M2.b"])
    for track, items in m2.items():
        for low, high, net in items:
            if low < RULES["M2.b"] / 2 or high > width - RULES["M2.b"] / 2:
                raise GeneratorError(f"{name}: {net} Metal2 reaches the cell side")
            y = fr.tracks[track]
            drawing.rect("Metal2", low, y - M2_WIDTH / 2, high, y + M2_WIDTH / 2, net=net)
    half_via = RULES["V1.a"] / 2
    for (column, track), net in router.vias.items():
        x, y = xs[column], fr.tracks[track]
        drawing.rect("Via1", x - half_via, y - half_via, x + half_via, y + half_via)
    _check_via_neighbours(name, router, xs, fr.tracks)

    # pins and labels
    for net, (column, bar) in pins.items():
        x = xs[column]
        drawing.rect("Metal1.pin", x - M1_WIDTH / 2, bar[0], x + M1_WIDTH / 2, bar[1])
        drawing.label("Metal1.text", net, x, (bar[0] + bar[1]) / 2)
    for net, y in (("VSS", rails["vss_y"]), ("VDD", rails["vdd_y"])):
        half = rails["width"] / 2
        drawing.rect("Metal1.pin", 0, y - half, width, y + half)
        drawing.label("Metal1.text", net, width / 2, y)
    return drawing


def _check_via_neighbours(name, router, xs, ys):
    size = RULES["V1.a"]
    vias = list(router.vias)
    for c, t in vias:
        gaps = []
        for d, u in vias:
            if (d, u) == (c, t):
                continue
            dx = max(0.0, abs(xs[c] - xs[d]) - size)
            dy = max(0.0, abs(ys[t] - ys[u]) - size)
            gaps.append((dx * dx + dy * dy) ** 0.5)
        near = [gap for gap in gaps if gap < V1_NEIGHBOUR_RANGE]
        if len(near) >= 3 and min(near) < RULES["V1.b1"] - 1e-9:
            raise GeneratorError(f"{name}: via at column {c} track {t} breaks V1.b1")


V1_NEIGHBOUR_RANGE = 0.311
