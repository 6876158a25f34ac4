import pytest

from waprex.router import (WIRE, Layer, Router, RoutingError, Terminal, distance, fill_notches,
                           merge_rects)
from waprex.tech import RULES

SPACE = RULES["M1.b"]
STRAP = (0.42, 0.5, 0.58, 1.5)


def layer_with_strap():
    layer = Layer(SPACE)
    layer.add(STRAP, "a")
    return layer


def test_spacing_at_the_rule_is_free():
    wire = (STRAP[2] + SPACE, 0.8, STRAP[2] + SPACE + WIRE, 1.2)
    assert layer_with_strap().clear(wire, "b")


def test_spacing_just_under_the_rule_is_blocked():
    wire = (STRAP[2] + SPACE - 0.005, 0.8, STRAP[2] + SPACE - 0.005 + WIRE, 1.2)
    assert not layer_with_strap().clear(wire, "b")


def test_corner_spacing_is_euclidean():
    # 0.13 in x and 0.13 in y is 0.184 apart, clear; 0.12 and 0.12 is 0.170, not
    assert layer_with_strap().clear((STRAP[2] + 0.13, STRAP[3] + 0.13, 1.2, 2.0), "b")
    assert not layer_with_strap().clear((STRAP[2] + 0.12, STRAP[3] + 0.12, 1.2, 2.0), "b")


def test_own_net_never_blocks():
    assert layer_with_strap().clear(STRAP, "a")


def test_wide_shape_keeps_its_extra_spacing():
    layer = Layer(SPACE)
    layer.add((0.0, -0.22, 3.0, 0.22), "VSS", RULES["M1.e"])
    assert layer.clear((1.0, 0.22 + 0.22, 1.16, 1.0), "b")
    assert not layer.clear((1.0, 0.22 + 0.215, 1.16, 1.0), "b")


def grid_router(layer):
    xs = [round(0.2 + 0.04 * k, 3) for k in range(40)]
    ys = [round(0.2 + 0.04 * k, 3) for k in range(60)]
    return Router(xs, ys, layer, Layer(RULES["Gat.b"]), [], [])


def test_strap_terminal_only_where_the_wire_lies_within_the_strap():
    router = grid_router(Layer(SPACE))
    terminal = router.strap_terminal("a", (0.52, 0.6, 0.68, 1.0))
    assert {router.xs[i] for i, _ in terminal.nodes} == {0.6}


def test_no_jog_shorter_than_a_wire_width():
    router = grid_router(Layer(SPACE))
    start = {(router.xs.index(0.6), router.ys.index(0.6))}
    end = {(router.xs.index(0.64), router.ys.index(2.2))}
    path = router._search(start, end, "a")
    assert path is not None
    bends = [k for k in range(1, len(path) - 1)
             if (path[k][0] - path[k - 1][0], path[k][1] - path[k - 1][1]) !=
             (path[k + 1][0] - path[k][0], path[k + 1][1] - path[k][1])]
    for first, second in zip(bends, bends[1:]):
        run = abs(router.xs[path[second][0]] - router.xs[path[first][0]]) + \
            abs(router.ys[path[second][1]] - router.ys[path[first][1]])
        assert run >= WIRE - 1e-9


def test_net_without_access_fails():
    router = grid_router(Layer(SPACE))
    with pytest.raises(RoutingError):
        router.route_net("b", [Terminal("strap", set()), Terminal("strap", {(0, 0)})])


def test_blocked_net_has_no_path():
    layer = Layer(SPACE)
    layer.add((0.0, 1.0, 2.0, 1.2), "wall")
    router = grid_router(layer)
    below = Terminal("strap", {(5, 2)})
    above = Terminal("strap", {(5, 50)})
    with pytest.raises(RoutingError):
        router.route_net("b", [below, above])


def covered(rects, x, y):
    return any(r[0] < x < r[2] and r[1] < y < r[3] for r in rects)


def test_merge_keeps_the_union_without_overlaps():
    rects = [(0.0, 0.0, 1.0, 0.16), (0.42, 0.0, 0.58, 1.0), (0.5, 0.9, 1.5, 1.06)]
    merged = merge_rects(rects)
    for i in range(160):
        for j in range(110):
            x, y = 0.005 + 0.01 * i, 0.005 + 0.01 * j
            assert covered(rects, x, y) == covered(merged, x, y)
    for a in merged:
        for b in merged:
            if a is not b:
                overlap = min(a[2], b[2]) - max(a[0], b[0]), min(a[3], b[3]) - max(a[1], b[1])
                assert min(overlap) <= 1e-9


def test_notch_under_the_rule_is_closed():
    rects = [(0.0, 0.0, 0.16, 1.0), (0.3, 0.0, 0.46, 1.0)]
    filled = fill_notches(rects, SPACE)
    assert len(filled) == 3


def test_notch_is_left_where_another_net_is_near():
    rects = [(0.0, 0.0, 0.16, 1.0), (0.3, 0.0, 0.46, 1.0)]
    filled = fill_notches(rects, SPACE, others=[(0.16, 1.1, 0.3, 1.3)])
    assert len(filled) == 2


def test_distance_in_both_orders():
    a, b = (0.0, 0.0, 0.16, 0.16), (0.5, 0.0, 0.66, 0.16)
    assert distance(a, b) == pytest.approx(0.34)
    assert distance(b, a) == pytest.approx(0.34)


def two_layer_router(metal, metal2=None):
    router = grid_router(metal)
    router.metal2 = metal2 or Layer(RULES["M2.b"])
    router.vias = Layer(RULES["V1.b"])
    return router


def test_wall_on_metal1_is_passed_on_metal2():
    layer = Layer(SPACE)
    layer.add((0.0, 1.0, 2.0, 1.2), "wall")
    router = two_layer_router(layer)
    router.route_net("b", [Terminal("strap", {(5, 2)}), Terminal("strap", {(5, 50)})])
    assert len(router.vias.items) == 2
    assert all(net == "b" for _, net, _ in router.metal2.items)
    cuts = [rect for rect, _, _ in router.vias.items]
    assert distance(*cuts) >= RULES["V1.b"] - 1e-9


def test_via_pads_enclose_the_cut():
    router = two_layer_router(Layer(SPACE))
    cut, pad1, pad2 = router.via_rects(10, 10)
    assert pad1[0] <= cut[0] - RULES["V1.c"] + 1e-9 and pad1[1] <= cut[1] - RULES["V1.c1"] + 1e-9
    assert pad2[0] <= cut[0] - RULES["M2.c1"] + 1e-9 and pad2[1] <= cut[1] - RULES["M2.c"] + 1e-9
    assert pad2[3] - pad2[1] >= RULES["M2.a"] - 1e-9


def test_walls_on_both_layers_cut_the_net():
    layer = Layer(SPACE)
    layer.add((0.0, 1.0, 2.0, 1.2), "wall")
    metal2 = Layer(RULES["M2.b"])
    metal2.add((0.0, 1.0, 2.0, 1.2), "keep-out")
    router = two_layer_router(layer, metal2)
    with pytest.raises(RoutingError):
        router.route_net("b", [Terminal("strap", {(5, 2)}), Terminal("strap", {(5, 50)})])


def test_metal1_alone_without_metal2_layer():
    router = grid_router(Layer(SPACE))
    assert all(len(node) == 2 for node, _ in router._neighbours((5, 5), "a"))


def test_a_path_is_drawn_as_one_rectangle_a_straight_run():
    from waprex.router import Router
    path = [(0, 0), (1, 0), (2, 0), (2, 1), (2, 2), (2, 2, 1), (3, 2, 1), (4, 2, 1), (4, 2), (3, 2)]
    assert Router._runs(path) == [
        ("metal", (0, 0), (2, 0)), ("metal", (2, 0), (2, 2)), ("via", (2, 2), (2, 2, 1)),
        ("metal2", (2, 2, 1), (4, 2, 1)), ("via", (4, 2, 1), (4, 2)), ("metal", (4, 2), (3, 2))]
    assert Router._runs([(5, 5)]) == []
