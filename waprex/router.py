"""Channel router for in-cell Metal1 and Metal2.

Metal1 runs vertically on the device columns and Metal2 horizontally on the
tracks, which lie on the block's 0.42 um grid. Every shape is kept as an
interval on its column or track, and a move is legal only when its interval
keeps the rule spacing to every other net's intervals there, so no grid
assumption stands in for a rule.
"""

import heapq
from dataclasses import dataclass, field

from .tech import RULES, snap

M1_WIDTH = 0.21
M2_WIDTH = 0.20
VIA_HALF = RULES["V1.a"] / 2
M1_PAD_HALF = VIA_HALF + RULES["V1.c1"]       # along the column
M2_PAD_HALF = VIA_HALF + RULES["M2.c1"]       # along the track
M1_MIN_LENGTH = RULES["M1.d"] / M1_WIDTH
M2_MIN_LENGTH = RULES["M2.d"] / M2_WIDTH
VIA_COST = 3.0
M2_COST = 1.2


class RoutingError(RuntimeError):
    def __init__(self, text, columns=()):
        super().__init__(text)
        self.columns = sorted(columns)


@dataclass
class Grid:
    xs: list            # column centres
    ys: list            # track centres
    poly_tracks: tuple  # tracks where a gate may take its contact


@dataclass
class Net:
    name: str
    stubs: list = field(default_factory=list)     # (column, low, high) fixed Metal1
    gates: list = field(default_factory=list)     # gate columns
    pin: bool = False


def _gap(a, b):
    return max(a[0] - b[1], b[0] - a[1])


class Router:
    """Negotiated-congestion router: nets may overlap while they bargain for
    space, each round raising the price of contested nodes, until no two nets
    break a spacing rule."""

    def __init__(self, grid, nets, blocked_m2=None):
        self.grid = grid
        self.nets = {net.name: net for net in nets}
        self.fixed_m1 = {c: [] for c in range(len(grid.xs))}
        self.blocked_m2 = blocked_m2 or {}
        for net in nets:
            for column, low, high in net.stubs:
                self.fixed_m1[column].append((low, high, net.name))
        self.used = {}              # net -> {"m1": [(c, lo, hi)], "m2": [(t, lo, hi)], "vias": set(), "contacts": {}}
        self.by_column = {c: [] for c in range(len(grid.xs))}    # routed Metal1: (lo, hi, net)
        self.by_track = {t: [] for t in range(len(grid.ys))}     # routed Metal2: (lo, hi, net)
        self.history = {}           # node -> cost
        self.present = 1.0

    # occupancy views

    @property
    def m1(self):
        view = {c: list(items) for c, items in self.fixed_m1.items()}
        for net, use in self.used.items():
            for c, low, high in use["m1"]:
                view[c].append((low, high, net))
        return view

    @property
    def m2(self):
        view = {t: [] for t in range(len(self.grid.ys))}
        for net, use in self.used.items():
            for t, low, high in use["m2"]:
                view[t].append((low, high, net))
        return view

    @property
    def vias(self):
        return {node: net for net, use in self.used.items() for node in use["vias"]}

    @property
    def contacts(self):
        return {c: t for use in self.used.values() for c, t in use["contacts"].items()}

    def _m1_free(self, column, interval, net):
        return self._m1_cost(column, interval, net) == 0

    # costs

    def _m1_cost(self, column, interval, net):
        for low, high, other in self.fixed_m1[column]:
            if other != net and _gap(interval, (low, high)) < RULES["M1.b"] - 1e-9:
                return None
        others = set()
        for low, high, other in self.by_column[column]:
            if other != net and _gap(interval, (low, high)) < RULES["M1.b"] - 1e-9:
                others.add(other)
        return len(others)

    def _m2_cost(self, track, interval, net):
        others = set()
        for low, high, other in self.by_track[track]:
            if other != net and _gap(interval, (low, high)) < RULES["M2.b"] - 1e-9:
                others.add(other)
        return len(others)

    def _price(self, node, clashes):
        return 1.0 + self.history.get(node, 0.0) + clashes * self.present

    def _m1_pad(self, t):
        y = self.grid.ys[t]
        return (y - M1_PAD_HALF, y + M1_PAD_HALF)

    def _m2_pad(self, c):
        x = self.grid.xs[c]
        return (x - M2_PAD_HALF, x + M2_PAD_HALF)

    def _gate_free(self, column, t, net):
        if t not in self.grid.poly_tracks:
            return False
        for other, use in self.used.items():
            if other != net and column in use["contacts"]:
                return False
        return True

    # terminals

    def _terminals(self, net):
        terminals = []
        for column, low, high in net.stubs:
            nodes = set()
            for t in range(len(self.grid.ys)):
                pad = self._m1_pad(t)
                if _gap(pad, (low, high)) < RULES["M1.b"] and self._m1_cost(column, pad, net.name) is not None:
                    nodes.add(("m1", column, t))
            terminals.append(("stub", column, nodes))
        for column in net.gates:
            nodes = set()
            for t in self.grid.poly_tracks:
                if self._m1_cost(column, self._m1_pad(t), net.name) is not None:
                    nodes.add(("m1", column, t))
            terminals.append(("gate", column, nodes))
        return terminals

    # search

    def _neighbours(self, node, net):
        layer, c, t = node
        if layer == "m1":
            for step in (-1, 1):
                u = t + step
                if 0 <= u < len(self.grid.ys):
                    span = (min(self.grid.ys[t], self.grid.ys[u]) - M1_PAD_HALF,
                            max(self.grid.ys[t], self.grid.ys[u]) + M1_PAD_HALF)
                    clashes = self._m1_cost(c, span, net)
                    if clashes is not None:
                        yield ("m1", c, u), self._price(("m1", c, u), clashes)
            via = self._via_price(c, t, net)
            if via is not None:
                yield ("m2", c, t), via
        else:
            for step in (-1, 1):
                d = c + step
                if 0 <= d < len(self.grid.xs) and (d, t) not in self.blocked_m2:
                    span = (min(self.grid.xs[c], self.grid.xs[d]) - M2_PAD_HALF,
                            max(self.grid.xs[c], self.grid.xs[d]) + M2_PAD_HALF)
                    clashes = self._m2_cost(t, span, net)
                    yield ("m2", d, t), M2_COST * self._price(("m2", d, t), clashes)
            via = self._via_price(c, t, net)
            if via is not None:
                yield ("m1", c, t), via

    def _via_price(self, c, t, net):
        if (c, t) in self.blocked_m2:
            return None
        m1 = self._m1_cost(c, self._m1_pad(t), net)
        if m1 is None:
            return None
        m2 = self._m2_cost(t, self._m2_pad(c), net)
        return VIA_COST * self._price(("via", c, t), m1 + m2)

    def _search(self, sources, targets, net):
        if not targets:
            return None
        target_columns = sorted({node[1] for node in targets})

        def estimate(node):
            return min(abs(node[1] - c) for c in target_columns) * M2_COST

        queue = [(estimate(node), 0.0, node) for node in sources]
        heapq.heapify(queue)
        came = {node: None for node in sources}
        spent = {node: 0.0 for node in sources}
        while queue:
            _, cost, node = heapq.heappop(queue)
            if cost > spent.get(node, float("inf")):
                continue
            if node in targets:
                path = [node]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return path[::-1]
            for following, step_cost in self._neighbours(node, net):
                total = cost + step_cost
                if total < spent.get(following, float("inf")):
                    spent[following] = total
                    came[following] = node
                    heapq.heappush(queue, (total + estimate(following), total, following))
        return None

    # commit

    def _commit(self, net, path, tree):
        use = self.used[net]
        for node in path:
            tree.add(node)
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                use["vias"].add((a[1], a[2]))
                self._add_m1(net, a[1], *self._m1_pad(a[2]))
                self._add_m2(net, a[2], *self._m2_pad(a[1]))
            elif a[0] == "m1":
                low, high = sorted((self.grid.ys[a[2]], self.grid.ys[b[2]]))
                self._add_m1(net, a[1], low - M1_PAD_HALF, high + M1_PAD_HALF)
            else:
                low, high = sorted((self.grid.xs[a[1]], self.grid.xs[b[1]]))
                self._add_m2(net, a[2], low - M2_PAD_HALF, high + M2_PAD_HALF)

    def _rip(self, name):
        for c in self.by_column:
            self.by_column[c] = [item for item in self.by_column[c] if item[2] != name]
        for t in self.by_track:
            self.by_track[t] = [item for item in self.by_track[t] if item[2] != name]
        self.used[name] = {"m1": [], "m2": [], "vias": set(), "contacts": {}}

    def _add_m1(self, net, c, low, high):
        self.used[net]["m1"].append((c, low, high))
        self.by_column[c].append((low, high, net))

    def _add_m2(self, net, t, low, high):
        self.used[net]["m2"].append((t, low, high))
        self.by_track[t].append((low, high, net))

    def route_net(self, net):
        self._rip(net.name)
        terminals = self._terminals(net)
        if not terminals:
            return
        for kind, column, nodes in terminals:
            if not nodes:
                raise RoutingError(f"{net.name}: no free access at column {column}")
        first = terminals[0]
        tree = set(first[2]) if first[0] == "stub" else {min(first[2], key=lambda n: n[2])}
        waiting = terminals[1:]
        reached_gates = [first] if first[0] == "gate" else []
        while waiting:
            targets = set()
            for terminal in waiting:
                targets |= terminal[2]
            path = self._search(set(tree), targets, net.name)
            if path is None:
                raise RoutingError(f"{net.name}: no path to {len(waiting)} terminals")
            self._commit(net.name, path, tree)
            for terminal in [w for w in waiting if w[2] & set(path)]:
                waiting.remove(terminal)
                if terminal[0] == "stub":
                    tree |= terminal[2]
                else:
                    reached_gates.append(terminal)
        use = self.used[net.name]
        for _, column, nodes in reached_gates:
            for node in sorted(nodes & tree, key=lambda n: n[2]):
                if self._gate_free(column, node[2], net.name):
                    use["contacts"][column] = node[2]
                    self._add_m1(net.name, column, *self._m1_pad(node[2]))
                    break
            else:
                raise RoutingError(f"{net.name}: no poly contact at column {column}")

    def conflicts(self):
        """Nets that break spacing with another net, and the nodes where they do."""
        clashing = set()
        nodes = set()
        for index, spacing, spread in ((self.by_column, RULES["M1.b"], self._nodes_m1),
                                       (self.by_track, RULES["M2.b"], self._nodes_m2)):
            for key, items in index.items():
                for i, (low, high, net) in enumerate(items):
                    for low2, high2, other in items[i + 1:]:
                        if other != net and _gap((low, high), (low2, high2)) < spacing - 1e-9:
                            clashing.update((net, other))
                            nodes.update(spread(key, min(low, low2), max(high, high2)))
        owners = {}
        for net, use in self.used.items():
            for column in use["contacts"]:
                if column in owners:
                    clashing.update((net, owners[column]))
                owners[column] = net
        return clashing, nodes

    def _nodes_m1(self, c, low, high):
        return {("m1", c, t) for t, y in enumerate(self.grid.ys) if low - 0.3 <= y <= high + 0.3}

    def _nodes_m2(self, t, low, high):
        return {("m2", c, t) for c, x in enumerate(self.grid.xs) if low - 0.3 <= x <= high + 0.3}

    def route(self, order, rounds=40):
        for name in order:
            self.route_net(self.nets[name])
        for round_number in range(rounds):
            clashing, nodes = self.conflicts()
            if not clashing:
                return
            for node in nodes:
                self.history[node] = self.history.get(node, 0.0) + 2.0
            self.present = min(self.present * 1.4, 50.0)
            for name in order:
                if name in clashing:
                    self.route_net(self.nets[name])
        clashing, nodes = self.conflicts()
        if clashing:
            raise RoutingError(f"{sorted(clashing)[0]}: still clashes with " + ", ".join(sorted(clashing)[1:]),
                               {node[1] for node in nodes})

    # results

    def merged_m1(self):
        """Metal1 per column and net, with same-net gaps under the spacing filled."""
        return merge(self.m1, RULES["M1.b"])

    def merged_m2(self):
        return merge(self.m2, RULES["M2.b"])


def merge(shapes, spacing):
    merged = {}
    for key, items in shapes.items():
        by_net = {}
        for low, high, net in items:
            by_net.setdefault(net, []).append((low, high))
        for net, spans in by_net.items():
            spans.sort()
            result = [list(spans[0])]
            for low, high in spans[1:]:
                if low - result[-1][1] < spacing - 1e-9:
                    result[-1][1] = max(result[-1][1], high)
                else:
                    result.append([low, high])
            merged.setdefault(key, []).extend((snap(a), snap(b), net) for a, b in result)
    return merged


def widen_short(merged, bounds, min_length, spacing):
    """Stretch islands under the area rule, keeping spacing to other nets."""
    out = {}
    for key, items in merged.items():
        fixed = []
        for low, high, net in items:
            if high - low >= min_length - 1e-9:
                fixed.append((low, high, net))
                continue
            need = min_length - (high - low)
            done = None
            for share in (0.5, 0.0, 1.0):
                a = snap(low - need * share - 0.0025)
                b = snap(high + need * (1 - share) + 0.0025)
                if a < bounds[0] or b > bounds[1]:
                    continue
                clear = all(_gap((a, b), (lo, hi)) >= spacing - 1e-9
                            for lo, hi, other in items if (lo, hi, other) != (low, high, net))
                if clear:
                    done = (a, b, net)
                    break
            if done is None:
                raise RoutingError(f"{net}: island of {high - low:.3f} um cannot meet the area rule")
            fixed.append(done)
        out[key] = fixed
    return out
