"""Device order in one PMOS and one NMOS row.

Devices that share a gate net are stacked in one gate slot. The slot order and
each device's orientation are chosen so that neighbours share diffusion, which
walks the same Euler path through the diffusion graph that a hand layout
would, and so that nets stay short.
"""

import random
from dataclasses import dataclass

from .devices import SUPPLIES


@dataclass(frozen=True)
class Placed:
    device: object
    left: str
    right: str


@dataclass
class Slot:
    gate: str = None
    n: Placed = None
    p: Placed = None


class PlacementError(RuntimeError):
    pass


def pair_devices(devices):
    """Group devices into units of at most one NMOS and one PMOS on one gate net."""
    by_gate = {}
    for device in devices:
        by_gate.setdefault(device.gate, ([], []))[0 if device.kind == "n" else 1].append(device)

    units = []
    for gate in sorted(by_gate):
        nmos, pmos = (sorted(group, key=lambda d: d.name) for group in by_gate[gate])
        free = list(pmos)
        for device in nmos:
            partner = None
            for candidate in free:
                if {device.drain, device.source} & {candidate.drain, candidate.source} - set(SUPPLIES):
                    partner = candidate
                    break
            if partner is None and free:
                partner = free[0]
            if partner is not None:
                free.remove(partner)
            units.append((gate, device, partner))
        for device in free:
            units.append((gate, None, device))
    return units


def _orient(device, flipped):
    if device is None:
        return None
    if flipped:
        return Placed(device, device.source, device.drain)
    return Placed(device, device.drain, device.source)


def build_slots(units, order, flips):
    slots = []
    for index in order:
        gate, nmos, pmos = units[index]
        slot = Slot(gate, _orient(nmos, flips[index][0]), _orient(pmos, flips[index][1]))
        if slots:
            last = slots[-1]
            clash = (last.n and slot.n and last.n.right != slot.n.left) or \
                    (last.p and slot.p and last.p.right != slot.p.left)
            if clash:
                slots.append(Slot())
        slots.append(slot)
    return slots


def net_columns(slots):
    """Columns at which each net has a terminal: diffusion 2s and 2s+2, gate 2s+1."""
    columns = {}
    for index, slot in enumerate(slots):
        if slot.gate is None:
            continue
        columns.setdefault(slot.gate, set()).add(2 * index + 1)
        for placed in (slot.n, slot.p):
            if placed:
                columns.setdefault(placed.left, set()).add(2 * index)
                columns.setdefault(placed.right, set()).add(2 * index + 2)
    return columns


def cost(slots, weight_width=6.0):
    length = 0
    for net, columns in net_columns(slots).items():
        if net in SUPPLIES:
            continue
        length += max(columns) - min(columns)
    return weight_width * len(slots) + length


def place(devices, seed=1, steps=20000):
    """Order the gate slots by annealing from a fixed seed."""
    if not devices:
        raise PlacementError("no devices to place")
    units = pair_devices(devices)
    generator = random.Random(seed)
    order = list(range(len(units)))
    flips = [[False, False] for _ in units]
    current = cost(build_slots(units, order, flips))
    best = (current, list(order), [list(f) for f in flips])
    temperature = 4.0

    for step in range(steps):
        trial_order = list(order)
        trial_flips = [list(f) for f in flips]
        move = generator.random()
        if move < 0.35 and len(units) > 1:
            a, b = generator.sample(range(len(units)), 2)
            trial_order[a], trial_order[b] = trial_order[b], trial_order[a]
        elif move < 0.6 and len(units) > 1:
            a, b = sorted(generator.sample(range(len(units) + 1), 2))
            trial_order[a:b] = reversed(trial_order[a:b])
        elif move < 0.8 and len(units) > 1:
            a = generator.randrange(len(units))
            unit = trial_order.pop(a)
            trial_order.insert(generator.randrange(len(units)), unit)
        else:
            unit = generator.randrange(len(units))
            row = generator.randrange(2)
            trial_flips[unit][row] = not trial_flips[unit][row]

        trial = cost(build_slots(units, trial_order, trial_flips))
        accept = trial <= current or generator.random() < pow(2.718, (current - trial) / temperature)
        if accept:
            order, flips, current = trial_order, trial_flips, trial
            if current < best[0]:
                best = (current, list(order), [list(f) for f in flips])
        temperature = max(0.05, 4.0 * (1 - step / steps))

    return build_slots(units, best[1], best[2])


def place_in_order(devices, order):
    """Slots in a given order ("MN1 MP1" names one gate slot), each device turned to share
    diffusion with its neighbours where it can."""
    by_name = {device.name: device for device in devices}
    units = []
    used = set()
    fixed = any("~" in entry for entry in order)
    turned = set()
    for entry in order:
        names = []
        for word in entry.split():
            if word.startswith("~"):
                word = word[1:]
                turned.add(word)
            names.append(word)
        found = [by_name.get(name) for name in names]
        if None in found:
            raise PlacementError(f"order names an unknown device in '{entry}'")
        nmos = [d for d in found if d.kind == "n"]
        pmos = [d for d in found if d.kind == "p"]
        if len(nmos) > 1 or len(pmos) > 1 or (nmos and pmos and nmos[0].gate != pmos[0].gate):
            raise PlacementError(f"'{entry}' is not one NMOS and one PMOS on one gate")
        used.update(names)
        units.append(((nmos or pmos)[0].gate, nmos[0] if nmos else None, pmos[0] if pmos else None))
    missing = sorted(set(by_name) - used)
    if missing:
        raise PlacementError(f"order leaves out {', '.join(missing)}")

    if fixed:
        flips = [[unit[1] is not None and unit[1].name in turned, unit[2] is not None and unit[2].name in turned]
                 for unit in units]
        return build_slots(units, list(range(len(units))), flips)

    def states(unit):
        return [(fn, fp) for fn in ((False, True) if unit[1] else (False,))
                for fp in ((False, True) if unit[2] else (False,))]

    def clash(left, left_state, right, right_state):
        a = build_slots([left, right], [0, 1], [list(left_state), list(right_state)])
        return len(a) - 2

    best = {state: (0, [state]) for state in states(units[0])}
    for previous, unit in zip(units, units[1:]):
        following = {}
        for state in states(unit):
            following[state] = min((cost + clash(previous, last, unit, state), path + [state])
                                   for last, (cost, path) in best.items())
        best = following
    _, path = min(best.values())
    return build_slots(units, list(range(len(units))), [list(state) for state in path])
