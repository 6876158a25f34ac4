import pytest

from waprex.router import Grid, Net, Router, RoutingError, widen_short
from waprex.tech import RULES

SPACE = RULES["M1.b"]


def router_with(stub_high):
    grid = Grid([0.48, 0.96], [0.84, 1.26], (0, 1))
    return Router(grid, [Net("a", stubs=[(0, 0.0, stub_high)]), Net("b")])


def test_spacing_at_the_rule_is_free():
    router = router_with(0.5)
    assert router._m1_cost(0, (0.5 + SPACE, 1.0), "b") == 0


def test_spacing_just_under_the_rule_is_blocked():
    router = router_with(0.5)
    assert router._m1_cost(0, (0.5 + SPACE - 0.005, 1.0), "b") is None


def test_own_net_never_blocks():
    router = router_with(0.5)
    assert router._m1_cost(0, (0.5, 1.0), "a") == 0


def test_island_under_area_rule_is_stretched():
    merged = {0: [(1.0, 1.2, "a")]}
    out = widen_short(merged, (0.0, 3.0), 0.43, SPACE)
    low, high, _ = out[0][0]
    assert high - low >= 0.43 - 1e-9


def test_island_with_no_room_fails():
    merged = {0: [(1.0, 1.2, "a"), (0.7, 0.81, "b"), (1.39, 1.6, "c")]}
    with pytest.raises(RoutingError):
        widen_short(merged, (0.0, 3.0), 0.43, SPACE)


def test_net_without_access_fails():
    grid = Grid([0.48], [0.84], (0,))
    router = Router(grid, [Net("a", stubs=[(0, 0.0, 2.0)]), Net("b", gates=[0])])
    with pytest.raises(RoutingError):
        router.route_net(router.nets["b"])
