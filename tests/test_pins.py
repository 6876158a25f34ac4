from pathlib import Path

import pytest

from waprex.pins import (PATCH, WINDOW_HALF_X, WINDOW_HALF_Y, LandingError, assign, check_macro, covers, grid_xs,
                         grid_ys, landing, landings)
from waprex.template import TemplateError, read_lef

ROOT = Path(__file__).resolve().parents[1]
WIDTH = 2.88
HEIGHT = 3.78
DRAWN = ("wa_rbuf_2", "wa_ckbuf_4", "wa_clbuf_8")


def macro(pins, metal2=()):
    return {"size": (WIDTH, HEIGHT), "obs": [("Metal2",) + rect for rect in metal2],
            "pins": {name: {"use": "SIGNAL", "rects": [("Metal1",) + rect for rect in rects]}
                     for name, rects in pins.items()}}


def bar(*points):
    boxes = [landing(*point) for point in points]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def test_grid_is_the_site_boundaries_and_the_metal1_tracks():
    assert grid_xs(WIDTH) == [0.48, 0.96, 1.44, 1.92, 2.4]
    assert grid_ys(HEIGHT) == [round(0.42 * j, 2) for j in range(1, 9)]


@pytest.mark.parametrize("width", [2.9, 2.5])
def test_width_off_the_sites_fails(width):
    with pytest.raises(LandingError):
        grid_xs(width)


def test_window_is_the_area_patch_and_its_spacing():
    # 0.144 um2 at 0.20 um is 0.72 um along the track, and M2.b of 0.21 um keeps in-cell Metal2 from it
    assert PATCH == pytest.approx(0.72)
    assert 2 * WINDOW_HALF_X == pytest.approx(0.62)
    assert 2 * WINDOW_HALF_Y == pytest.approx(1.14)


def test_bar_of_two_neighbours_holds_two_landings():
    assert landings([bar((0.96, 1.68), (1.44, 1.68))], [], WIDTH, HEIGHT) == [(0.96, 1.68), (1.44, 1.68)]
    assert landings([bar((0.96, 1.26), (0.96, 1.68))], [], WIDTH, HEIGHT) == [(0.96, 1.26), (0.96, 1.68)]


@pytest.mark.parametrize("short, count", [(0.0, 2), (0.005, 1)])
def test_bar_just_short_of_a_landing_loses_it(short, count):
    rect = bar((0.96, 1.68), (1.44, 1.68))
    rect = (rect[0], rect[1], rect[2] - short, rect[3])
    assert len(landings([rect], [], WIDTH, HEIGHT)) == count


def test_landing_covered_by_two_shapes_counts():
    left = (0.855, 1.535, 0.96, 1.825)
    right = (0.96, 1.535, 1.065, 1.825)
    assert covers([left, right], landing(0.96, 1.68))
    assert not covers([left], landing(0.96, 1.68))


@pytest.mark.parametrize("side", ["left", "right", "below", "above"])
@pytest.mark.parametrize("inside, clear", [(0.0, True), (0.005, False)])
def test_metal2_at_the_window_edge_is_clear_and_5nm_inside_is_not(side, inside, clear):
    x, y = 0.96, 1.68
    edges = {"left": (x - WINDOW_HALF_X - 0.2 + inside, y - 0.1, x - WINDOW_HALF_X + inside, y + 0.1),
             "right": (x + WINDOW_HALF_X - inside, y - 0.1, x + WINDOW_HALF_X + 0.2 - inside, y + 0.1),
             "below": (x - 0.1, y - WINDOW_HALF_Y - 0.5 + inside, x + 0.1, y - WINDOW_HALF_Y + inside),
             "above": (x - 0.1, y + WINDOW_HALF_Y - inside, x + 0.1, y + WINDOW_HALF_Y + 0.5 - inside)}
    found = landings([landing(x, y)], [edges[side]], WIDTH, HEIGHT)
    assert (found == [(x, y)]) == clear


def test_two_pins_on_points_042_apart_on_one_track_need_another_choice():
    # A can move to its second column, so the pair is served
    pins = {"A": [(0.96, 1.26), (0.96, 0.84), (1.44, 0.84)], "B": [(0.96, 1.68), (0.96, 2.1)]}
    chosen = assign(pins)
    assert chosen is not None and (0.96, 1.26) not in chosen["A"]


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_two_pins_held_042_apart_fail_in_either_order(order):
    points = {"A": [(0.96, 1.26), (0.96, 0.84)], "B": [(0.96, 1.68), (0.96, 2.1)]}
    assert assign({name: points[name] for name in order}) is None
    problems = check_macro(macro({name: [bar(*points[name])] for name in order}))
    assert problems == ["no choice of landings keeps two pins off points 0.42 um apart on one track"]


def test_pins_084_apart_on_one_track_are_served():
    points = {"A": [(0.96, 0.84), (0.96, 1.26)], "B": [(0.96, 2.1), (0.96, 2.52)]}
    assert check_macro(macro({name: [bar(*pair)] for name, pair in points.items()})) == []


def test_pin_with_one_landing_is_a_problem():
    assert check_macro(macro({"A": [landing(0.96, 1.68)]})) == ["A: 1 landing(s) clear of in-cell Metal2"]


def test_landing_on_the_cell_side_does_not_count():
    assert landings([(0.0, 1.535, 0.2, 1.825)], [], WIDTH, HEIGHT) == []


def test_macro_without_size_fails():
    with pytest.raises(LandingError):
        check_macro({"size": None, "pins": {}, "obs": []})


def test_pin_without_metal1_is_a_problem():
    found = macro({})
    found["pins"]["A"] = {"use": "SIGNAL", "rects": [("Metal2",) + landing(0.96, 1.68)]}
    assert check_macro(found) == ["A: no Metal1 shape"]


def test_garbled_obs_fails(tmp_path):
    path = tmp_path / "bad.lef"
    path.write_text("VERSION 5.7 ;\nMACRO bad\n  SIZE 0.96 BY 3.78 ;\n  SITE CoreSite ;\n"
                    "  OBS\n    LAYER Metal2 ;\n      RECT 0 0 1 ;\n  END\nEND bad\nEND LIBRARY\n")
    with pytest.raises(TemplateError):
        read_lef(path)


@pytest.mark.parametrize("name", DRAWN)
def test_drawn_cell_pins_have_two_landings(name):
    lef = read_lef(ROOT / "lef" / f"{name}.lef")
    assert check_macro(lef["macros"][name]) == []
