"""In-cell router: Metal1 in both directions on a grid of column centres and fine rows.

Every shape is a rectangle owned by a net (Metal1) or by a gate group (GatPoly),
and a move is legal only when its rectangle keeps the rule spacing to every shape
of another owner, neighbouring columns and rows included.
"""

import bisect
import heapq
import math
from dataclasses import dataclass, field

from .tech import RULES, snap

WIRE = RULES["M1.a"]
HALF = WIRE / 2
WIRE2 = RULES["M2.a"]
HALF2 = WIRE2 / 2
BUCKET = 0.5
BEND = 0.1
# Metal2 costs more than Metal1 and a via more than a short detour, so Metal2 serves only where Metal1 can't
METAL2_COST = 1.5
VIA_COST = 1.0
WINDOW = 1.0
# a move over another net's wire costs this much a step, times the pressure of the pass and one
# more than the number of passes in which that net overlapped another
OVERLAP_COST = 0.5
HISTORY_COST = 0.2


class RoutingError(RuntimeError):
    def __init__(self, text, net=None):
        super().__init__(text)
        self.net = net


def _key(state):
    """Heap order of a search state; a fresh start on a layer has no heading."""
    node, heading, run = state
    return node, heading or (0, 0), run


def distance(a, b):
    dx = max(0.0, a[0] - b[2], b[0] - a[2])
    dy = max(0.0, a[1] - b[3], b[1] - a[3])
    return math.hypot(dx, dy)


def touches(a, b):
    return a[0] <= b[2] + 1e-9 and b[0] <= a[2] + 1e-9 and a[1] <= b[3] + 1e-9 and b[1] <= a[3] + 1e-9


class Layer:
    """Rectangles of one layer with their owners, in buckets for quick look-up. A shape that a
    routed net may give up is soft, and names that net. Fixed and soft shapes are bucketed apart,
    and what the fixed ones block is remembered until one of them comes or goes, because routing
    asks the same question of the same rectangle many times."""

    def __init__(self, spacing):
        self.spacing = spacing
        self.shapes = {}          # id -> (rect, owner, extra spacing)
        self.soft = {}            # id -> net
        self.exact = set()        # ids of areas that another shape may touch but never overlap
        self.buckets = {}         # fixed shapes
        self.soft_buckets = {}
        self.fixed = {}           # (rect, owner, spacing) -> blocked by a fixed shape
        self.count = 0

    @property
    def items(self):
        return list(self.shapes.values())

    def _keys(self, rect, margin):
        for i in range(math.floor((rect[0] - margin) / BUCKET), math.floor((rect[2] + margin) / BUCKET) + 1):
            for j in range(math.floor((rect[1] - margin) / BUCKET), math.floor((rect[3] + margin) / BUCKET) + 1):
                yield i, j

    def add(self, rect, owner, extra=0.0, soft=None):
        index = self.count
        self.count += 1
        self.shapes[index] = (rect, owner, extra)
        if soft is not None:
            self.soft[index] = soft
            buckets = self.soft_buckets
        else:
            buckets = self.buckets
            self.fixed.clear()
        for key in self._keys(rect, 0.0):
            buckets.setdefault(key, []).append(index)
        return index

    def add_area(self, rect, owner):
        """An area kept free of this layer: shapes may touch its edge but not enter it."""
        index = self.count
        self.exact.add(index)
        return self.add(rect, owner)

    def _blocks(self, index, rect, other, extra, need):
        if index in self.exact:
            return min(rect[2], other[2]) - max(rect[0], other[0]) > 1e-9 and \
                min(rect[3], other[3]) - max(rect[1], other[1]) > 1e-9
        return distance(rect, other) < max(need, extra) - 1e-9

    def remove(self, index):
        rect = self.shapes.pop(index)[0]
        if self.soft.pop(index, None) is None:
            buckets = self.buckets
            self.fixed.clear()
        else:
            buckets = self.soft_buckets
        self.exact.discard(index)
        for key in self._keys(rect, 0.0):
            buckets[key].remove(index)

    def _near(self, buckets, rect, margin):
        seen = set()
        for key in self._keys(rect, margin):
            for index in buckets.get(key, ()):
                if index not in seen:
                    seen.add(index)
                    yield index, self.shapes[index]

    def near_soft(self, rect, margin):
        return self._near(self.soft_buckets, rect, margin)

    def _fixed_blocks(self, rect, owner, need):
        key = (rect, owner, need)
        if key not in self.fixed:
            self.fixed[key] = any(other_owner != owner and self._blocks(index, rect, other, extra, need)
                                  for index, (other, other_owner, extra)
                                  in self._near(self.buckets, rect, max(need, 0.25)))
        return self.fixed[key]

    def clear(self, rect, owner, spacing=None):
        need = self.spacing if spacing is None else spacing
        if self._fixed_blocks(rect, owner, need):
            return False
        for index, (other, other_owner, extra) in self._near(self.soft_buckets, rect, max(need, 0.25)):
            if other_owner == owner:
                continue
            if self._blocks(index, rect, other, extra, need):
                return False
        return True

    def clash(self, rect, owner, net, spacing=None):
        """Nets whose soft shapes are too close, or None where a fixed shape or the net's own is."""
        need = self.spacing if spacing is None else spacing
        if self._fixed_blocks(rect, owner, need):
            return None
        found = set()
        for index, (other, other_owner, extra) in self._near(self.soft_buckets, rect, max(need, 0.25)):
            if other_owner == owner or not self._blocks(index, rect, other, extra, need):
                continue
            soft = self.soft[index]
            if soft == net:
                return None
            found.add(soft)
        return found

    def of(self, owner):
        return [rect for rect, other, _ in self.shapes.values() if other == owner]


@dataclass
class Terminal:
    kind: str                    # "strap", "gate" or "pin"
    nodes: set = field(default_factory=set)
    group: object = None         # gate group for kind "gate"


@dataclass
class GateGroup:
    """Neighbouring gates on one net, joined by a GatPoly bar at their contact."""
    name: str
    net: str
    gates: list                  # (x, length, low, high) of each gate's own poly
    candidates: list = field(default_factory=list)   # contact centres (x, y)
    contact: tuple = None
    fixed: dict = field(default_factory=dict)        # (x, y) -> legal against Activ and Cont


class Router:
    def __init__(self, xs, ys, metal, poly, activ, contacts, metal2=None, vias=None):
        self.xs = xs
        self.ys = ys
        self.metal = metal        # Layer for Metal1
        self.poly = poly          # Layer for GatPoly, owned by group
        self.activ = activ        # list of Activ rects
        self.contacts = contacts  # list of diffusion contact rects
        self.metal2 = metal2      # Layer for Metal2, or None for Metal1 alone
        self.vias = vias          # Layer for Via1 cuts, each its own owner
        self.soft = False         # moves may overlap the wires of routed nets at a cost
        self.routing = None       # net whose shapes are being added
        self.routed = {}          # net -> [(layer, shape id)] added by route_net
        self.contacts_of = {}     # net -> [gate group] contacted by route_net
        self.torn = {}            # net -> passes in which it overlapped another net
        self.pressure = 1.0       # factor on the cost of an overlap, raised by each pass
        self.history = {}         # node -> cost added where nets overlapped
        self.prices = {}          # node -> node_price, for the net being routed

    # geometry of moves; a node (i, j) is on Metal1 and (i, j, 1) on Metal2

    def node_rect(self, i, j, layer=0):
        x, y = self.xs[i], self.ys[j]
        half = HALF2 if layer else HALF
        return (x - half, y - half, x + half, y + half)

    def edge_rect(self, a, b):
        ra, rb = self.node_rect(*a), self.node_rect(*b)
        return (min(ra[0], rb[0]), min(ra[1], rb[1]), max(ra[2], rb[2]), max(ra[3], rb[3]))

    def price(self, layer, rect, owner, net):
        """Cost of the routed nets a shape would overlap, or None where it is blocked."""
        if not self.soft:
            return 0.0 if layer.clear(rect, owner) else None
        nets = layer.clash(rect, owner, net)
        if nets is None:
            return None
        return sum(self.pressure * OVERLAP_COST * (1 + self.torn.get(other, 0)) for other in nets)

    def node_free(self, node, net):
        return self.price(self.metal, self.node_rect(*node), net, net) is not None

    def via_rects(self, i, j):
        """Via1 cut, its Metal1 pad with end caps along y and its Metal2 pad with end caps along x."""
        x, y = self.xs[i], self.ys[j]
        cut = RULES["V1.a"] / 2
        m1 = (cut + RULES["V1.c"], cut + RULES["V1.c1"])
        m2 = (cut + RULES["M2.c1"], max(cut + RULES["M2.c"], HALF2))
        return ((x - cut, y - cut, x + cut, y + cut), (x - m1[0], y - m1[1], x + m1[0], y + m1[1]),
                (x - m2[0], y - m2[1], x + m2[0], y + m2[1]))

    def via_price(self, i, j, net):
        total = 0.0
        for layer, rect, owner in zip((self.vias, self.metal, self.metal2), self.via_rects(i, j), (None, net, net)):
            cost = self.price(layer, rect, owner, net)
            if cost is None:
                return None
            total += cost
        return total

    def node_price(self, node, net):
        """Cost of entering a node, or None where it is blocked. Grid steps are shorter than a
        wire, so a move is as free as its two nodes."""
        if node not in self.prices:
            shapes = self.metal2 if len(node) > 2 else self.metal
            extra = self.price(shapes, self.node_rect(*node), net, net)
            if extra is not None:
                extra += self.history.get(node, 0.0)
            self.prices[node] = extra
        return self.prices[node]

    def _neighbours(self, node, net):
        i, j = node[:2]
        layer = node[2] if len(node) > 2 else 0
        if self.node_price(node, net) is None:
            return
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            u, v = i + di, j + dj
            if 0 <= u < len(self.xs) and 0 <= v < len(self.ys):
                following = (u, v, 1) if layer else (u, v)
                extra = self.node_price(following, net)
                if extra is not None:
                    step = abs(self.xs[u] - self.xs[i]) + abs(self.ys[v] - self.ys[j])
                    yield following, step * (METAL2_COST if layer else 1.0) + extra
        if self.metal2 is not None:
            extra = self.via_price(i, j, net)
            if extra is not None:
                yield ((i, j) if layer else (i, j, 1)), VIA_COST + extra

    # gate contacts

    def pad_rects(self, x, y):
        """Metal1 over a gate contact, with its end caps along y."""
        half = RULES["Cnt.a"] / 2
        return [(x - HALF, y - half - RULES["M1.c1"], x + HALF, y + half + RULES["M1.c1"])]

    def poly_rects(self, group, x, y):
        half_pad = RULES["Cnt.a"] / 2 + RULES["Cnt.d"]
        half_bar = RULES["Gat.a"] / 2
        rects = [(x - half_pad, y - half_pad, x + half_pad, y + half_pad)]
        left = min([g[0] - g[1] / 2 for g in group.gates] + [x])
        right = max([g[0] + g[1] / 2 for g in group.gates] + [x])
        rects.append((left, y - half_bar, right, y + half_bar))
        for gx, length, low, high in group.gates:
            if y - half_bar < low:
                rects.append((gx - length / 2, y - half_bar, gx + length / 2, low))
            if y + half_bar > high:
                rects.append((gx - length / 2, high, gx + length / 2, y + half_bar))
        return rects

    def contact_legal(self, group, x, y, net):
        if (x, y) not in group.fixed:
            group.fixed[(x, y)] = self._clear_of_devices(group, x, y)
        if not group.fixed[(x, y)]:
            return False
        for rect in self.poly_rects(group, x, y):
            if self.price(self.poly, rect, group.name, net) is None:
                return False
        return all(self.price(self.metal, rect, net, net) is not None for rect in self.pad_rects(x, y))

    def _clear_of_devices(self, group, x, y):
        """Contact and its poly against Activ and diffusion contacts, which never move."""
        half = RULES["Cnt.a"] / 2
        cut = (x - half, y - half, x + half, y + half)
        if any(distance(cut, a) < RULES["Cnt.e"] - 1e-9 for a in self.activ):
            return False
        if any(distance(cut, c) < RULES["Cnt.b"] - 1e-9 for c in self.contacts):
            return False
        if any(distance(rect, a) < RULES["Gat.d"] - 1e-9 for rect in self.poly_rects(group, x, y) for a in self.activ):
            return False

        # the pad must meet a gate of its own group or keep Gat.b from it, because the gap is a notch
        pad = self.poly_rects(group, x, y)[0]
        for gx, length, low, high in group.gates:
            gap = distance(pad, (gx - length / 2, low, gx + length / 2, high))
            if 1e-9 < gap < RULES["Gat.b"] - 1e-9:
                return False
        return True

    def commit_contact(self, group, x, y):
        group.contact = (x, y)
        for rect in self.poly_rects(group, x, y):
            self._record(self.poly, self.poly.add(rect, group.name, soft=self.routing))
        for rect in self.pad_rects(x, y):
            self.add_metal(group.net, rect)
        if self.routing is not None:
            self.contacts_of.setdefault(self.routing, []).append(group)

    def _record(self, layer, index):
        if self.routing is not None:
            self.routed.setdefault(self.routing, []).append((layer, index))

    def add_metal(self, net, rect, extra=0.0):
        self._record(self.metal, self.metal.add(tuple(snap(v) for v in rect), net, extra, soft=self.routing))

    def add_metal2(self, net, rect):
        self._record(self.metal2, self.metal2.add(tuple(snap(v) for v in rect), net, soft=self.routing))

    def add_via(self, net, i, j):
        cut, pad1, pad2 = self.via_rects(i, j)
        self._record(self.vias, self.vias.add(tuple(snap(v) for v in cut), (net, self.vias.count), soft=self.routing))
        self.add_metal(net, pad1)
        self.add_metal2(net, pad2)

    def tear_up(self, net, count=True):
        """Take out every shape and gate contact that route_net added for the net."""
        for layer, index in self.routed.pop(net, []):
            layer.remove(index)
        for group in self.contacts_of.pop(net, []):
            group.contact = None
        if count:
            self.torn[net] = self.torn.get(net, 0) + 1

    # terminals

    def gate_terminal(self, group):
        nodes = set()
        index = {}
        for x, y in group.candidates:
            node = (self.xs.index(x), self.ys.index(y))
            if self.contact_legal(group, x, y, group.net):
                nodes.add(node)
                index[node] = (x, y)
        return Terminal("gate", nodes, (group, index))

    def strap_terminal(self, net, rect):
        nodes = set()
        for i, x in enumerate(self.xs):
            # the wire must lie within the shape's width, or it meets it with a jog under M1.a
            if not rect[0] + HALF - 1e-9 <= x <= rect[2] - HALF + 1e-9:
                continue
            for j, y in enumerate(self.ys):
                if rect[1] - HALF - 1e-9 <= y <= rect[3] + HALF + 1e-9 and self.node_free((i, j), net):
                    nodes.add((i, j))
        return Terminal("strap", nodes)

    # search

    def _search(self, sources, targets, net):
        """A* over (node, direction, run since the last bend); a wire turns again only after a
        straight run of one wire width, because a shorter jog is narrower than M1.a."""
        target_x = sorted({self.xs[n[0]] for n in targets})
        target_y = sorted({self.ys[n[1]] for n in targets})

        def estimate(node):
            x, y = self.xs[node[0]], self.ys[node[1]]
            dx = 0.0 if target_x[0] <= x <= target_x[-1] else min(abs(x - target_x[0]), abs(x - target_x[-1]))
            dy = 0.0 if target_y[0] <= y <= target_y[-1] else min(abs(y - target_y[0]), abs(y - target_y[-1]))
            return dx + dy

        moves = {}
        low, high = -math.inf, math.inf
        if self.metal2 is not None:
            # two layers make a failed search costly, so it stays near the pieces it joins
            ends = [self.xs[n[0]] for n in sources] + target_x
            low, high = min(ends) - WINDOW, max(ends) + WINDOW

        def neighbours(node):
            if node not in moves:
                moves[node] = [(following, step) for following, step in self._neighbours(node, net)
                               if low <= self.xs[following[0]] <= high]
            return moves[node]

        if self.metal2 is not None and not self.soft and not self._reachable(sources, targets, neighbours):
            return None

        queue = []
        came = {}
        spent = {}
        for node in sources:
            state = (node, None, WIRE)
            came[state] = None
            spent[state] = 0.0
            queue.append((estimate(node), 0.0, _key(state), state))
        heapq.heapify(queue)
        while queue:
            _, cost, _, state = heapq.heappop(queue)
            if cost > spent.get(state, math.inf) + 1e-12:
                continue
            node, heading, run = state
            if node in targets:
                path = [node]
                while came[state] is not None:
                    state = came[state]
                    path.append(state[0])
                return path[::-1]
            width = WIRE2 if len(node) > 2 else WIRE
            for following, step in neighbours(node):
                if len(following) != len(node):
                    next_state = (following, None, WIRE2 if len(following) > 2 else WIRE)
                    total = cost + step
                    if total < spent.get(next_state, math.inf) - 1e-12:
                        spent[next_state] = total
                        came[next_state] = state
                        heapq.heappush(queue, (total + estimate(following), total, _key(next_state), next_state))
                    continue
                direction = (following[0] - node[0], following[1] - node[1])
                if heading is not None and direction == (-heading[0], -heading[1]):
                    continue
                turn = heading is not None and direction != heading
                if turn and run < width - 1e-9:
                    continue
                length = min(width, step if turn or heading is None else run + step)
                next_state = (following, direction, round(length, 4))
                total = cost + step + (BEND if turn else 0.0)
                if total < spent.get(next_state, math.inf) - 1e-12:
                    spent[next_state] = total
                    came[next_state] = state
                    heapq.heappush(queue, (total + estimate(following), total, _key(next_state), next_state))
        return None

    @staticmethod
    def _reachable(sources, targets, neighbours):
        """Flood over nodes alone, which is quicker than the search to find that no path exists."""
        seen = set(sources)
        stack = list(sources)
        while stack:
            node = stack.pop()
            if node in targets:
                return True
            for following, _ in neighbours(node):
                if following not in seen:
                    seen.add(following)
                    stack.append(following)
        return False

    def route_net(self, net, terminals):
        """Join the terminals of one net; gate contacts are fixed where the tree reaches them.
        In soft mode the path may overlap routed nets, which stay in place."""
        self.routing = net
        self.prices = {}
        try:
            return self._route_net(net, terminals)
        finally:
            self.routing = None
            self.prices = {}

    def _route_net(self, net, terminals):
        if not terminals:
            return
        tree = None
        waiting = []
        for terminal in terminals:
            if terminal.kind != "gate" and tree is None:
                tree = set(terminal.nodes)
                if not tree:
                    raise RoutingError(f"{net}: a terminal has no free access", net)
            else:
                waiting.append(terminal)
        if tree is None:
            first = waiting.pop(0)
            group, index = first.group
            if not first.nodes:
                raise RoutingError(f"{net}: gate {group.name} has no legal contact", net)
            node = min(first.nodes, key=lambda n: (abs(self.ys[n[1]] - sum(self.ys) / len(self.ys)), n))
            self._check_fixed(net, self._contact_shapes(group, *index[node]))
            self.commit_contact(group, *index[node])
            tree = {node}

        while waiting:
            for terminal in waiting:
                if terminal.kind == "gate":
                    group, _ = terminal.group
                    fresh = self.gate_terminal(group)
                    terminal.nodes, terminal.group = fresh.nodes, fresh.group
            targets = set()
            for terminal in waiting:
                targets |= terminal.nodes
            if not targets:
                raise RoutingError(f"{net}: {len(waiting)} terminals have no free access", net)
            reached = targets & tree
            path = [next(iter(reached))] if reached else self._search(tree, targets, net)
            if path is None:
                raise RoutingError(f"{net}: no path to {len(waiting)} terminals", net)
            end = path[-1]
            terminal = [t for t in waiting if end in t.nodes][0]
            shapes = self._path_shapes(net, path)
            if terminal.kind == "gate":
                group, index = terminal.group
                shapes += self._contact_shapes(group, *index[end])
            if self.soft:
                self.mark(path, net)
            self._check_fixed(net, shapes)
            for kind, start, end in self._runs(path):
                if kind == "via":
                    self.add_via(net, *start[:2])
                elif kind == "metal2":
                    self.add_metal2(net, self.edge_rect(start, end))
                else:
                    self.add_metal(net, self.edge_rect(start, end))
            if len(path) == 1:
                self.add_metal(net, self.node_rect(*path[0]))
            self.prices = {}
            tree.update(path)
            waiting.remove(terminal)
            if terminal.kind == "gate":
                group, index = terminal.group
                self.commit_contact(group, *index[end])
            else:
                tree |= terminal.nodes

    @staticmethod
    def _runs(path):
        """(kind, first node, last node) of each straight run of a path and of each via; a run is
        one rectangle rather than one for each grid step, which keeps the layers small."""
        runs = []
        for a, b in zip(path, path[1:]):
            if len(a) != len(b):
                runs.append(("via", a, b))
                continue
            kind = "metal2" if len(a) > 2 else "metal"
            heading = (b[0] - a[0], b[1] - a[1])
            if runs and runs[-1][0] == kind and runs[-1][2] == a and runs[-1][3] == heading:
                runs[-1] = (kind, runs[-1][1], b, heading)
            else:
                runs.append((kind, a, b, heading))
        return [run[:3] for run in runs]

    def _path_shapes(self, net, path):
        """(layer, rect, owner) of every shape a path adds."""
        shapes = []
        for a, b in zip(path, path[1:]):
            if len(a) != len(b):
                cut, pad1, pad2 = self.via_rects(*a[:2])
                shapes += [(self.vias, cut, None), (self.metal, pad1, net), (self.metal2, pad2, net)]
            elif len(a) > 2:
                shapes.append((self.metal2, self.edge_rect(a, b), net))
            else:
                shapes.append((self.metal, self.edge_rect(a, b), net))
        if len(path) == 1:
            shapes.append((self.metal, self.node_rect(*path[0]), net))
        return shapes

    def _contact_shapes(self, group, x, y):
        return [(self.poly, rect, group.name) for rect in self.poly_rects(group, x, y)] + \
            [(self.metal, rect, group.net) for rect in self.pad_rects(x, y)]

    def _check_fixed(self, net, shapes):
        """In soft mode, refuse a path whose shapes meet a fixed shape, which no pass can move."""
        if not self.soft:
            return
        for layer, rect, owner in shapes:
            if layer.clash(rect, owner, net) is None:
                raise RoutingError(f"{net}: a shape of its path is blocked", net)

    def overlaps(self, net, shapes=None):
        """Routed nets that the shapes of a routed net come too close to; those shapes are added
        to the list given."""
        found = set()
        for layer, index in self.routed.get(net, []):
            rect, owner, _ = layer.shapes[index]
            for other_index, (other, other_owner, extra) in layer.near_soft(rect, max(layer.spacing, 0.25)):
                soft = layer.soft[other_index]
                if soft == net or other_owner == owner:
                    continue
                if layer._blocks(other_index, rect, other, extra, layer.spacing):
                    found.add(soft)
                    if shapes is not None:
                        shapes.append((layer, rect))
        return found

    def mark_shapes(self, shapes, amount):
        """Add history cost to the grid nodes under the given Metal1 and Metal2 shapes."""
        for layer, rect in shapes:
            if layer is not self.metal and layer is not self.metal2:
                continue
            columns = range(bisect.bisect_left(self.xs, rect[0] - 1e-9), bisect.bisect_right(self.xs, rect[2] + 1e-9))
            rows = range(bisect.bisect_left(self.ys, rect[1] - 1e-9), bisect.bisect_right(self.ys, rect[3] + 1e-9))
            for i in columns:
                for j in rows:
                    node = (i, j, 1) if layer is self.metal2 else (i, j)
                    self.history[node] = self.history.get(node, 0.0) + amount

    def mark(self, path, net):
        """Add history cost to the nodes of a soft path that lay over another net's wire."""
        for node in path:
            if (self.node_price(node, net) or 0.0) - self.history.get(node, 0.0) > 1e-9:
                self.history[node] = self.history.get(node, 0.0) + HISTORY_COST


def merge_rects(rects):
    """Rectangles that cover the union of the given ones, by horizontal slabs."""
    ys = sorted({r[1] for r in rects} | {r[3] for r in rects})
    slabs = []
    for low, high in zip(ys, ys[1:]):
        spans = sorted((r[0], r[2]) for r in rects if r[1] <= low + 1e-9 and r[3] >= high - 1e-9)
        merged = []
        for a, b in spans:
            if merged and a <= merged[-1][1] + 1e-9:
                merged[-1][1] = max(merged[-1][1], b)
            else:
                merged.append([a, b])
        slabs.append((low, high, merged))
    out = []
    open_rects = {}
    for low, high, spans in slabs:
        current = {}
        for a, b in spans:
            key = (snap(a), snap(b))
            if key in open_rects:
                current[key] = (open_rects[key][0], high)
            else:
                current[key] = (low, high)
        for key, (y0, y1) in open_rects.items():
            if key not in current:
                out.append((key[0], y0, key[1], y1))
        open_rects = current
    for key, (y0, y1) in open_rects.items():
        out.append((key[0], y0, key[1], y1))
    return sorted((snap(a), snap(b), snap(c), snap(d)) for a, b, c, d in out)


def fill_notches(rects, spacing, others=()):
    """Close same-net gaps and notches under the spacing rule, where no other shape objects."""
    rects = merge_rects(rects)
    done = set()
    added = True
    while added:
        added = False
        for i, a in enumerate(rects):
            for k in range(i + 1, len(rects)):
                b = rects[k]
                if (a, b) in done or touches(a, b) or distance(a, b) >= spacing - 1e-9:
                    continue
                done.add((a, b))
                bridge = _bridge(a, b)
                if bridge is None or any(distance(bridge, o) < spacing - 1e-9 for o in others):
                    continue
                rects.append(bridge)
                added = True
    return rects


def _bridge(a, b):
    """The rectangle between two close rectangles that overlap in x or in y."""
    x0, x1 = max(a[0], b[0]), min(a[2], b[2])
    y0, y1 = max(a[1], b[1]), min(a[3], b[3])
    if x1 > x0 + 1e-9:
        return (x0, min(a[3], b[3]) if a[1] > b[3] or b[1] > a[3] else y0,
                x1, max(a[1], b[1]))
    if y1 > y0 + 1e-9:
        return (min(a[2], b[2]), y0, max(a[0], b[0]), y1)
    return None
