from pathlib import Path

import pytest

from waprex.pins import LandingError, OFFSETS, check_macro, fewest, landings, track_xs
from waprex.template import TemplateError, read_lef

ROOT = Path(__file__).resolve().parents[1]
WIDTH = 2.88
HEIGHT = 0.29
DRAWN = ("wa_rbuf_2", "wa_ckbuf_4", "wa_clbuf_8")


def bar(x0, length, y0=1.0):
    return [(x0, y0, round(x0 + length, 4), y0 + HEIGHT)]


def test_seven_offsets():
    assert OFFSETS == 7
    firsts = {track_xs(WIDTH, offset, False)[0] for offset in range(OFFSETS)}
    assert len(firsts) == 7


def test_mirror_turns_the_tracks_about_the_centre():
    plain = track_xs(WIDTH, 2, False)
    mirrored = track_xs(WIDTH, 2, True)
    assert mirrored == sorted(round(WIDTH - x, 4) for x in plain)


def test_bar_on_the_offset_step_holds_two():
    assert fewest(bar(0.135, 0.99), [], WIDTH)[0] == 2


def test_bar_just_short_holds_one():
    assert fewest(bar(0.135, 0.985), [], WIDTH)[0] == 1


def test_bar_off_the_step_needs_more_length():
    assert fewest(bar(0.15, 0.99), [], WIDTH)[0] == 1
    assert fewest(bar(0.15, 1.05), [], WIDTH)[0] == 2


def test_low_bar_holds_no_landing():
    thin = [(0.135, 1.0, 1.125, 1.0 + HEIGHT - 0.005)]
    assert fewest(thin, [], WIDTH)[0] == 0


def test_metal2_at_the_clearance_is_clear():
    pin = bar(0.135, 0.99)
    xs = landings(pin, [], WIDTH, 0, False)
    track = xs[-1]
    at_rule = [(track + 0.31, 0.0, track + 0.51, 3.78)]
    too_close = [(track + 0.305, 0.0, track + 0.505, 3.78)]
    assert track in landings(pin, at_rule, WIDTH, 0, False)
    assert track not in landings(pin, too_close, WIDTH, 0, False)


def counts(pin):
    return {(offset, mirrored): len(landings(pin, [], WIDTH, offset, mirrored))
            for mirrored in (False, True) for offset in range(OFFSETS)}


@pytest.mark.parametrize("x0", [0.15, round(WIDTH - 0.15 - 0.99, 4)])
def test_worst_state_in_both_orders(x0):
    # near the left side the short state is unmirrored, near the right side it is mirrored
    pin = bar(x0, 0.99)
    every = counts(pin)
    assert len(set(every.values())) > 1
    count, offset, mirrored = fewest(pin, [], WIDTH)
    assert count == min(every.values())
    assert every[(offset, mirrored)] == count


def test_short_states_differ_between_the_sides():
    left = {state for state, count in counts(bar(0.15, 0.99)).items() if count < 2}
    right = {state for state, count in counts(bar(round(WIDTH - 0.15 - 0.99, 4), 0.99)).items() if count < 2}
    assert left and right and left != right


def test_empty_pin_fails():
    with pytest.raises(LandingError):
        fewest([], [], WIDTH)


def test_macro_without_size_fails():
    with pytest.raises(LandingError):
        check_macro({"size": None, "pins": {}, "obs": []})


def test_pin_without_metal1_is_a_problem():
    macro = {"size": (WIDTH, 3.78), "obs": [],
             "pins": {"A": {"use": "SIGNAL", "rects": [("Metal2",) + bar(0.135, 0.99)[0]]}}}
    assert check_macro(macro) == ["A: no Metal1 shape"]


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
