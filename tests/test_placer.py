from pathlib import Path

import pytest

from waprex.devices import Device, read_cdl
from waprex.placer import cost, crossings, least, order_of, pair_devices, place, place_in_order

CASES = Path(__file__).resolve().parent / "cases"
XOR = read_cdl(CASES / "xor2_tg.cdl", "xor2_tg").devices
MUX = read_cdl(CASES / "mux2_keeper.cdl", "mux2_keeper").devices

# the orders that pairing by gate net alone gave on seed 1
XOR_BY_GATE = ["~MNB ~MPB", "~MN2 ~MP1", "MN1 MP2", "MNA MPA"]
MUX_BY_GATE = ["~MN2 ~MP2", "MN1 MP1", "~MNS", "MPK", "~MNB ~MPS", "MNA"]
# single pass devices side by side, so that each diffusion net meets itself across the rows
XOR_APART = ["~MP2", "MN1", "~MP1", "MN2", "MNB MPB", "~MNA ~MPA"]


def device(name, drain, gate, source):
    kind = "n" if name.startswith("MN") else "p"
    return Device(name, kind, drain, gate, source, "VSS" if kind == "n" else "VDD", 0.42, 0.13)


def test_aligned_diffusion_does_not_cross():
    inverter = [device("MN", "y", "a", "VSS"), device("MP", "y", "a", "VDD")]
    assert crossings(place_in_order(inverter, ["MN MP"])) == []
    assert crossings(place_in_order(inverter, ["MN ~MP"])) == ["y"]
    assert crossings(place_in_order(inverter, ["~MN MP"])) == ["y"]


def test_gate_of_a_pair_counts_in_neither_row():
    devices = [device("MNX", "x", "a", "VSS"), device("MN2", "y", "x", "VSS"), device("MP2", "y", "x", "VDD")]
    assert crossings(place_in_order(devices, ["MNX", "~MN2 ~MP2"])) == []
    assert crossings(place_in_order(devices, ["MNX", "~MN2", "MP2"])) == ["x"]


def test_net_of_gates_alone_does_not_cross():
    devices = [device("MN1", "y", "a", "VSS"), device("MP1", "z", "a", "VDD")]
    assert crossings(place_in_order(devices, ["MN1", "MP1"])) == []


def test_pairing_by_gate_crosses_and_apart_does_not():
    assert crossings(place_in_order(XOR, XOR_BY_GATE)) == ["B", "bn"]
    assert crossings(place_in_order(XOR, XOR_APART)) == []
    assert crossings(place_in_order(MUX, MUX_BY_GATE)) == ["m", "sn"]


def test_least_cost_in_both_orders():
    crossed = place_in_order(XOR, XOR_BY_GATE)
    apart = place_in_order(XOR, XOR_APART)
    assert cost(apart) < cost(crossed)
    assert least([(cost(crossed), "crossed"), (cost(apart), "apart")]) == "apart"
    assert least([(cost(apart), "apart"), (cost(crossed), "crossed")]) == "apart"
    assert least([(1.0, "first"), (1.0, "second")]) == "first"


def test_devices_that_share_a_net_are_paired_first():
    units = {(n.name if n else None, p.name if p else None) for _, n, p in pair_devices(MUX)}
    assert ("MNS", "MPS") in units
    assert ("MNB", None) in units


@pytest.mark.parametrize("seed", [1, 2])
def test_placer_pairs_the_xor_without_crossings(seed):
    assert crossings(place(XOR, seed=seed, fixed_pairs=True)) == ["B", "bn"]
    assert crossings(place(XOR, seed=seed)) == []


def test_placer_leaves_the_mux_without_crossings():
    assert crossings(place(MUX, seed=1)) == []


def test_order_gives_the_placement_back():
    for devices in (XOR, MUX):
        slots = place(devices, seed=3, steps=2000)
        assert place_in_order(devices, order_of(slots)) == slots


def test_placer_is_deterministic():
    first = place(MUX, seed=4, steps=2000)
    assert place(MUX, seed=4, steps=2000) == first
