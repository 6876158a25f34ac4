"""Device order in one PMOS and one NMOS row.

An NMOS and a PMOS on one gate net are stacked in one gate slot. The pairing, the
slot order and each device's orientation are chosen so that neighbours share
diffusion, which walks the same Euler path through the diffusion graph that a hand
layout would, so that nets stay short and as few as possible cross between the rows.
"""

import itertools
import random
from dataclasses import dataclass

from .devices import SUPPLIES

SLOT_WEIGHT = 6.0
# a crossing weighs as much as five slots, so a pair is split where that saves a crossing
CROSSING_WEIGHT = 30.0
# one net less over the densest column is worth one slot
DENSITY_WEIGHT = 6.0
RAMP_START = 0.1
START_TEMPERATURE = 20.0
REPAIR_SHARE = 0.1
POLISH_PASSES = 200
RESTARTS = 4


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
    """Group devices into units of at most one NMOS and one PMOS on one gate net.

    Partners that share the most signal diffusion nets are paired first and the rest in name order.
    This is only the placer's start, since its moves pair the devices again."""
    by_gate = {}
    for device in devices:
        by_gate.setdefault(device.gate, ([], []))[0 if device.kind == "n" else 1].append(device)

    units = []
    for gate in sorted(by_gate):
        nmos, pmos = (sorted(group, key=lambda d: d.name) for group in by_gate[gate])
        free = list(pmos)
        partners = {}
        for device in nmos:
            shared = [(len(_signals(device) & _signals(candidate)), candidate) for candidate in free]
            shared = [(count, candidate) for count, candidate in shared if count]
            if shared:
                best = max(count for count, _ in shared)
                partner = next(candidate for count, candidate in shared if count == best)
                partners[device.name] = partner
                free.remove(partner)
        for device in nmos:
            partner = partners.get(device.name)
            if partner is None and free:
                partner = free.pop(0)
            units.append((gate, device, partner))
        for device in free:
            units.append((gate, None, device))
    return units


def _signals(device):
    return {device.drain, device.source} - set(SUPPLIES)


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


def crossings(slots):
    """Signal nets that must cross between the rows.

    A terminal is aligned where its net also has a terminal in the other row at the same column,
    which one strap joins. A net crosses when it keeps a terminal that is not aligned in each row and
    one of them is a diffusion. The gate of a paired slot reaches both rows and counts in neither,
    that of a single device counts in its own row.
    """
    rows = {}
    for index, slot in enumerate(slots):
        if slot.gate is None:
            continue
        for row, placed in (("n", slot.n), ("p", slot.p)):
            if placed:
                for column, net in ((2 * index, placed.left), (2 * index + 2, placed.right)):
                    rows.setdefault(net, ({}, {}))[row == "p"][column] = True
        if (slot.n is None) != (slot.p is None):
            rows.setdefault(slot.gate, ({}, {}))[slot.p is not None][2 * index + 1] = False

    found = []
    for net, (nmos, pmos) in sorted(rows.items()):
        if net in SUPPLIES:
            continue
        lone_n = {column: diffusion for column, diffusion in nmos.items() if column not in pmos}
        lone_p = {column: diffusion for column, diffusion in pmos.items() if column not in nmos}
        if lone_n and lone_p and any(lone_n.values()) | any(lone_p.values()):
            found.append(net)
    return found


def _length(columns):
    return sum(max(spots) - min(spots) for net, spots in columns.items() if net not in SUPPLIES)


def _check(slots):
    if not slots:
        raise PlacementError("no slots to measure")
    for index, slot in enumerate(slots):
        if not isinstance(slot, Slot):
            raise PlacementError(f"slot {index} is not a slot: {slot!r}")
        devices = [placed for placed in (slot.n, slot.p) if placed is not None]
        if slot.gate is None and devices:
            raise PlacementError(f"slot {index} holds a device but no gate")
        if slot.gate is not None and not devices:
            raise PlacementError(f"slot {index} has gate {slot.gate} but no device")
        for placed in devices:
            if not isinstance(placed, Placed) or not isinstance(placed.left, str) or \
                    not isinstance(placed.right, str):
                raise PlacementError(f"slot {index} holds a garbled device: {placed!r}")

    # a row that changes net at a slot boundary is two diffusions drawn over each other
    for index, (left, right) in enumerate(zip(slots, slots[1:]), 1):
        for row in ("n", "p"):
            before, after = getattr(left, row), getattr(right, row)
            if before and after and before.right != after.left:
                raise PlacementError(f"slot {index} does not share its {row} diffusion with slot {index - 1}")


def _column_density(slots, columns):
    """Signal nets over each column: those with a terminal on either side, and those whose
    diffusions meet across the rows there, because their strap walls off the channel."""
    size = 2 * len(slots) + 1
    lower, upper = [None] * size, [None] * size
    for index, slot in enumerate(slots):
        if slot.n:
            lower[2 * index], lower[2 * index + 2] = slot.n.left, slot.n.right
        if slot.p:
            upper[2 * index], upper[2 * index + 2] = slot.p.left, slot.p.right

    steps, straps = [0] * (size + 1), [0] * size
    for net, spots in columns.items():
        if net not in SUPPLIES and max(spots) - min(spots) > 1:
            steps[min(spots) + 1] += 1
            steps[max(spots)] -= 1
    for column, net in enumerate(lower):
        if net is not None and net == upper[column] and net not in SUPPLIES:
            if not min(columns[net]) < column < max(columns[net]):
                straps[column] += 1
    return [passing + strap for passing, strap in zip(itertools.accumulate(steps), straps)]


def column_density(slots):
    """Signal nets over each column of a placement, slot boundaries and centres alike."""
    _check(slots)
    return _column_density(slots, net_columns(slots))


def density(slots):
    """The most signal nets over any one column."""
    return max(column_density(slots))


def _parts(slots):
    """The cost without crossings, and the number of crossings."""
    columns = net_columns(slots)
    plain = SLOT_WEIGHT * len(slots) + _length(columns) + DENSITY_WEIGHT * max(_column_density(slots, columns))
    return plain, len(crossings(slots))


def cost(slots):
    plain, crossed = _parts(slots)
    return plain + CROSSING_WEIGHT * crossed


def _swapped(units, flips, a, b):
    """Units a and b of one gate net with their PMOS swapped, each PMOS keeping its turn."""
    (gate, n_a, p_a), (_, n_b, p_b) = units[a], units[b]
    if not ((n_a or p_b) and (n_b or p_a)):
        return None
    units, flips = list(units), [list(f) for f in flips]
    units[a], units[b] = (gate, n_a, p_b), (gate, n_b, p_a)
    flips[a][1], flips[b][1] = flips[b][1], flips[a][1]
    return units, flips


def _split(units, order, flips, index, position):
    """The pair at index as two single devices, the PMOS in a new slot at position."""
    gate, nmos, pmos = units[index]
    units = units[:index] + [(gate, nmos, None)] + units[index + 1:] + [(gate, None, pmos)]
    flips = [list(f) for f in flips] + [[False, flips[index][1]]]
    order = list(order)
    order.insert(position, len(units) - 1)
    return units, order, flips


def _join(units, order, flips, keep, gone):
    """The single NMOS at keep paired with the single PMOS at gone."""
    units, flips = list(units), [list(f) for f in flips]
    units[keep] = (units[keep][0], units[keep][1], units[gone][2])
    flips[keep][1] = flips[gone][1]
    del units[gone], flips[gone]
    return units, [i - (i > gone) for i in order if i != gone], flips


def _groups(units):
    """Unit indices of each gate net that has both an NMOS and a PMOS."""
    groups = {}
    for index, (gate, _, _) in enumerate(units):
        groups.setdefault(gate, []).append(index)
    return [members for _, members in sorted(groups.items())
            if any(units[i][1] for i in members) and any(units[i][2] for i in members)]


def _repair(units, order, flips, generator):
    """Pair the devices of one gate net again at random, or None where no gate net has both kinds."""
    groups = _groups(units)
    if not groups:
        return None
    members = generator.choice(groups)
    pairs = [i for i in members if units[i][1] and units[i][2]]
    lone_n = [i for i in members if units[i][2] is None]
    lone_p = [i for i in members if units[i][1] is None]
    moves = (["swap"] if len(members) > 1 else []) + (["split"] if pairs else []) + \
        (["join"] if lone_n and lone_p else [])
    move = generator.choice(moves)
    if move == "swap":
        swapped = _swapped(units, flips, *generator.sample(members, 2))
        return (swapped[0], order, swapped[1]) if swapped else (units, order, flips)
    if move == "split":
        return _split(units, order, flips, generator.choice(pairs), generator.randrange(len(order) + 1))
    return _join(units, order, flips, generator.choice(lone_n), generator.choice(lone_p))


def _neighbours(units, order, flips, fixed_pairs):
    """Every state one move away, in a fixed order."""
    count = len(order)
    for a, b in itertools.combinations(range(count), 2):
        trial = list(order)
        trial[a], trial[b] = trial[b], trial[a]
        yield units, trial, flips
    for a in range(count):
        for b in range(count):
            if abs(a - b) > 1:
                trial = list(order)
                trial.insert(b, trial.pop(a))
                yield units, trial, flips
    for unit in range(count):
        for row in (0, 1):
            trial = [list(f) for f in flips]
            trial[unit][row] = not trial[unit][row]
            yield units, order, trial
    if fixed_pairs:
        return
    for members in _groups(units):
        for a, b in itertools.combinations(members, 2):
            swapped = _swapped(units, flips, a, b)
            if swapped:
                yield swapped[0], order, swapped[1]
        for index in members:
            if units[index][1] and units[index][2]:
                for position in range(count + 1):
                    yield _split(units, order, flips, index, position)
        for keep in members:
            for gone in members:
                if units[keep][2] is None and units[gone][1] is None:
                    yield _join(units, order, flips, keep, gone)


def _polish(state, fixed_pairs):
    """Take the first move that lowers the cost until none does, at most POLISH_PASSES times."""
    best = cost(build_slots(*state))
    for _ in range(POLISH_PASSES):
        for trial in _neighbours(*state, fixed_pairs):
            value = cost(build_slots(*trial))
            if value < best - 1e-9:
                state, best = trial, value
                break
        else:
            break
    return best, state


def place(devices, seed=1, steps=20000, fixed_pairs=False):
    """Pair the devices of each gate net and order the gate slots: the least of RESTARTS anneals,
    each on its own generator drawn from the seed. With fixed_pairs the pairing of pair_devices is kept."""
    if not devices:
        raise PlacementError("no devices to place")
    start = pair_devices(devices)
    runs = [_anneal(start, random.Random(f"{seed}/{run}"), steps, fixed_pairs) for run in range(RESTARTS)]
    return build_slots(*least(runs))


def least(runs):
    """The state of least cost among (cost, state) pairs, the first of equals."""
    return min(runs, key=lambda run: run[0])[1]


def _anneal(units, generator, steps, fixed_pairs):
    """Anneal from the given units, then take single moves while they pay; returns (cost, state)."""
    order = list(range(len(units)))
    flips = [[False, False] for _ in units]
    parts = _parts(build_slots(units, order, flips))
    best = (parts[0] + CROSSING_WEIGHT * parts[1], (units, order, flips))
    temperature = START_TEMPERATURE

    for step in range(steps):
        trial_units, trial_order, trial_flips = units, list(order), [list(f) for f in flips]
        move = generator.random()
        count = len(trial_units)
        repaired = _repair(units, order, flips, generator) if move < REPAIR_SHARE and not fixed_pairs else None
        if repaired:
            trial_units, trial_order, trial_flips = repaired
        elif move < 0.4 and count > 1:
            a, b = generator.sample(range(count), 2)
            trial_order[a], trial_order[b] = trial_order[b], trial_order[a]
        elif move < 0.62 and count > 1:
            a, b = sorted(generator.sample(range(count + 1), 2))
            trial_order[a:b] = reversed(trial_order[a:b])
        elif move < 0.82 and count > 1:
            a = generator.randrange(count)
            unit = trial_order.pop(a)
            trial_order.insert(generator.randrange(count), unit)
        else:
            unit = generator.randrange(count)
            row = generator.randrange(2)
            trial_flips[unit][row] = not trial_flips[unit][row]

        # the crossing weight grows over the first half, so that early moves can pass through crossings
        weight = CROSSING_WEIGHT * min(1.0, RAMP_START + (1 - RAMP_START) * 2 * step / steps)
        trial_parts = _parts(build_slots(trial_units, trial_order, trial_flips))
        current, trial = parts[0] + weight * parts[1], trial_parts[0] + weight * trial_parts[1]
        accept = trial <= current or generator.random() < pow(2.718, (current - trial) / temperature)
        if accept:
            units, order, flips, parts = trial_units, trial_order, trial_flips, trial_parts
            final = parts[0] + CROSSING_WEIGHT * parts[1]
            if final < best[0]:
                best = (final, (units, order, [list(f) for f in flips]))
        temperature = max(0.05, START_TEMPERATURE * (1 - step / steps))

    return _polish(best[1], fixed_pairs)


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


def order_of(slots):
    """The order of a placement as place_in_order reads it, a turned device marked with "~"."""
    entries = []
    for slot in slots:
        if slot.gate is None:
            continue
        names = [("~" if placed.left != placed.device.drain else "") + placed.device.name
                 for placed in (slot.n, slot.p) if placed]
        entries.append(" ".join(names))
    return entries
