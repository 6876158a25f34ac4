from pathlib import Path

import pytest

from waprex.devices import Device, read_cdl
from waprex.placer import (PlacementError, Placed, Slot, column_density, cost, crossings, density, least, order_of,
                           pair_devices, place, place_in_order)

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


def test_density_of_a_hand_made_placement():
    inverter_n, inverter_p = device("MN1", "x", "a", "VSS"), device("MP1", "x", "a", "VDD")
    slots = [
        Slot("a", Placed(inverter_n, "x", "VSS"), Placed(inverter_p, "x", "VDD")),
        Slot("b", Placed(device("MN2", "y", "b", "VSS"), "VSS", "y"),
             Placed(device("MP2", "z", "b", "VDD"), "VDD", "z")),
        Slot(),
        Slot("x", Placed(device("MN3", "y", "x", "q"), "y", "q"), Placed(device("MP3", "z", "x", "q"), "z", "q")),
        Slot("a", None, Placed(device("MP4", "q", "a", "VDD"), "q", "VDD")),
    ]
    # x: strap at 0, over 1 to 6; a: over 2 to 8; y and z: over 5; q: strap at 8
    assert column_density(slots) == [1, 1, 2, 2, 2, 4, 2, 1, 2, 0, 0]
    assert density(slots) == 4


def test_strap_inside_its_own_span_counts_once():
    keeper_n, keeper_p = device("MN1", "y", "y", "VSS"), device("MP1", "y", "y", "VDD")
    slots = [Slot("y", Placed(keeper_n, "VSS", "y"), Placed(keeper_p, "VDD", "y")),
             Slot("y", Placed(keeper_n, "y", "VSS"), Placed(keeper_p, "y", "VDD"))]
    assert column_density(slots) == [0, 0, 1, 0, 0]


# an inverter that drives a nand2 whose output drives another inverter
CHAIN = [device("MNI", "an", "a", "VSS"), device("MPI", "an", "a", "VDD"),
         device("MN1", "y", "an", "x"), device("MN2", "x", "b", "VSS"),
         device("MP1", "y", "an", "VDD"), device("MP2", "y", "b", "VDD"),
         device("MN3", "z", "y", "VSS"), device("MP3", "z", "y", "VDD")]


def test_least_density_in_both_orders():
    sparse = place_in_order(CHAIN, ["MN1 MP1", "MN2 MP2", "MNI MPI", "MN3 MP3"])
    dense = place_in_order(CHAIN, ["MNI MPI", "MN3 MP3", "MN1 MP1", "MN2 MP2"])

    # same slots, net length and crossings, so density alone decides
    assert (density(sparse), density(dense)) == (2, 3)
    assert len(sparse) == len(dense) and crossings(sparse) == crossings(dense) == []
    assert cost(dense) - cost(sparse) == 6.0
    assert least([(cost(sparse), "sparse"), (cost(dense), "dense")]) == "sparse"
    assert least([(cost(dense), "dense"), (cost(sparse), "sparse")]) == "sparse"


@pytest.mark.parametrize("slots, message", [
    ([], "no slots"),
    ([Slot("a", None, None)], "no device"),
    ([Slot(None, Placed(None, "x", "VSS"), None)], "no gate"),
    ([Slot("a", ("MN1", "x", "VSS"), None)], "garbled"),
    ([Slot("a", Placed(None, None, "VSS"), None)], "garbled"),
    (["a"], "not a slot"),
    ([Slot("a", Placed(None, "x", "VSS"), None), Slot("b", Placed(None, "y", "VSS"), None)], "share"),
])
def test_garbled_or_empty_slots_fail(slots, message):
    with pytest.raises(PlacementError, match=message):
        density(slots)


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
