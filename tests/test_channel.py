from pathlib import Path

import pytest

from waprex.cells import ROOT, GeneratorError, columns_of, device_shapes, generate, load_template, rows_from
from waprex.cells.channel import (M1_LEAST, M2_LEAST, PIN_CLEAR, PITCH, ChannelError, Net, Plan, column_xs,
                                  crossings, pin_columns, pin_pairs, search, span, tracks)
from waprex.devices import read_cdl
from waprex.pins import landings
from waprex.placer import place_in_order
from waprex.tech import LANDING_HALF_Y, RULES, SITE_PITCH

TEMPLATE = load_template(ROOT / "template" / "sg13g2_row.json")
RAILS = TEMPLATE["rails"]
HEIGHT = TEMPLATE["site"]["height"]
CASES = ROOT / "tests" / "cases" / "generator"


def strap(x, row):
    return (x - 0.08, 0.5, x + 0.08, 1.2) if row == "n" else (x - 0.08, 2.6, x + 0.08, 3.3)


def net(name, *columns):
    """A net with ("n" or "p", x) terminals."""
    item = Net(name)
    for row, x in columns:
        item.columns.setdefault(x, []).append((row, strap(x, row)))
    return item


def plan(nets, pins=None, width=6.72, fixed=None):
    return Plan({item.name: item for item in nets}, fixed or {}, pins or {}, width, HEIGHT, RAILS)


# tracks and pin landings

def test_lowest_track_keeps_m1e_from_the_rail():
    found = tracks(RAILS, HEIGHT)
    rail_top = RAILS["vss_y"] + RAILS["width"] / 2
    assert found[0] - LANDING_HALF_Y - rail_top == pytest.approx(RULES["M1.e"])
    assert len(found) == 7
    assert all(b - a == pytest.approx(RULES["M2.a"] + RULES["M2.b"]) for a, b in zip(found, found[1:]))
    rail_bottom = RAILS["vdd_y"] - RAILS["width"] / 2
    assert rail_bottom - (found[-1] + LANDING_HALF_Y) >= RULES["M1.e"] - 1e-9


def test_pin_pairs_are_grid_points_clear_of_the_rails():
    pairs = pin_pairs(RAILS, HEIGHT)
    assert pairs[0] == pytest.approx(0.84) and pairs[-1] == pytest.approx(2.52)


# columns

def slots_of(name, order):
    subckt = read_cdl(CASES / f"{name}.cdl", name)
    slots = place_in_order(subckt.devices, order)
    return subckt, slots, columns_of(slots, subckt)


def test_every_gap_holds_two_landings_at_m1b():
    subckt, slots, columns = slots_of("gc_nand2_1", ["MNA MPA", "MNB ~MPB"])
    width, gate_x, free_x = column_xs(slots, columns, 0.26)
    xs = sorted([column.x for column in columns] + list(gate_x.values()))
    assert min(b - a for a, b in zip(xs, xs[1:])) >= PITCH - 1e-9
    assert free_x == []
    assert width == pytest.approx(SITE_PITCH * round(width / SITE_PITCH))


def test_pinned_column_on_a_site_boundary_with_its_clearance():
    subckt, slots, columns = slots_of("gc_nand2_1", ["MNA MPA", "MNB ~MPB"])
    _, gate_x, _ = column_xs(slots, columns, 0.26, [("g", 1)])
    assert gate_x[1] / SITE_PITCH == pytest.approx(round(gate_x[1] / SITE_PITCH))
    assert gate_x[1] - columns[1].x >= PIN_CLEAR - 1e-9
    assert columns[2].x - gate_x[1] >= PIN_CLEAR - 1e-9


def test_free_column_stands_pitch_from_both_neighbours():
    subckt, slots, columns = slots_of("gc_nand2_1", ["MNA MPA", "MNB ~MPB"])
    _, gate_x, free_x = column_xs(slots, columns, 0.26, free=[("R", 0)])
    assert len(free_x) == 1
    assert free_x[0] - gate_x[0] == pytest.approx(PITCH)
    assert columns[1].x - free_x[0] >= PITCH - 1e-9


# crossings

def test_two_nets_that_swap_rows_need_a_free_column():
    a = net("a", ("n", 1.0), ("p", 3.0))
    b = net("b", ("p", 1.0), ("n", 3.0))
    assert crossings({"a": a, "b": b}) == [(1.0, 3.0)]
    # the same with the columns in the other order
    a = net("a", ("p", 1.0), ("n", 3.0))
    b = net("b", ("n", 1.0), ("p", 3.0))
    assert crossings({"a": a, "b": b}) == [(1.0, 3.0)]


def test_nets_that_keep_their_rows_need_none():
    a = net("a", ("n", 1.0), ("n", 3.0))
    b = net("b", ("p", 1.0), ("p", 3.0))
    assert crossings({"a": a, "b": b}) == []


# spans

def test_short_span_grows_to_the_area_rule_toward_the_middle():
    (low, high), _ = span([("n", (0.92, 0.5, 1.08, 0.6))], 1.89, [0.585])
    assert high - low == pytest.approx(M1_LEAST)
    assert low == pytest.approx(0.44)
    (low, high), _ = span([("p", (0.92, 3.1, 1.08, 3.3))], 1.89, [3.045])
    assert high - low == pytest.approx(M1_LEAST) and high == pytest.approx(3.3)


def test_free_column_on_one_track_holds_no_metal():
    assert span([], 1.89, [1.405])[0] is None
    assert span([], 1.89, [1.405, 2.225])[0] == (pytest.approx(1.405 - LANDING_HALF_Y), pytest.approx(2.225 + LANDING_HALF_Y))


# Metal2 segments

def test_short_segment_grows_to_the_area_rule():
    item = plan([net("a", ("n", 1.0), ("n", 1.39))])
    rect = item.rect(item.segments[0], 0)
    assert (rect[2] - rect[0]) * (rect[3] - rect[1]) >= RULES["M2.d"] - 1e-9
    assert rect[2] - rect[0] == pytest.approx(M2_LEAST)


def test_segment_keeps_half_m2b_from_the_sides():
    item = plan([net("a", ("n", 0.26), ("n", 0.65))])
    rect = item.rect(item.segments[0], 0)
    assert rect[0] == pytest.approx(RULES["M2.b"] / 2)
    narrow = plan([net("a", ("n", 0.26), ("n", 0.30))], width=0.5)
    assert narrow.rect(narrow.segments[0], 0) is None


# the search

def test_nets_side_by_side_take_their_rows_tracks():
    found = search(plan([net("a", ("n", 1.0), ("n", 3.0)), net("b", ("p", 1.0), ("p", 3.0))]))
    tracks_ = found["segments"]
    assert tracks_[0] < tracks_[1]


def test_two_nets_swapping_rows_without_a_free_column_fail():
    with pytest.raises(ChannelError, match="no track choice exists"):
        search(plan([net("a", ("n", 1.0), ("p", 3.0)), net("b", ("p", 1.0), ("n", 3.0))]))


def test_a_free_column_lets_one_of_them_change_track():
    a = net("a", ("n", 1.0), ("p", 3.0))
    b = net("b", ("p", 1.0), ("n", 3.0))
    for item in (a, b):
        item.columns[2.0] = []
    found = search(plan([a, b]))
    assert len(found["segments"]) == 4


def test_eight_nets_over_one_column_fail_on_seven_tracks():
    nets = [net(f"n{k}", ("n", 0.5 + 0.8 * k), ("n", 6.5 - 0.8 * k)) for k in range(4)]
    nets += [net(f"p{k}", ("p", 0.9 + 0.8 * k), ("p", 6.1 - 0.8 * k)) for k in range(4)]
    with pytest.raises(ChannelError):
        search(plan(nets))
    # seven fit
    search(plan(nets[:7]))


def test_search_past_its_step_limit_fails():
    nets = [net(f"n{k}", ("n", 0.5 + 0.8 * k), ("n", 6.5 - 0.8 * k)) for k in range(4)]
    with pytest.raises(ChannelError, match="in 1 steps"):
        search(plan(nets), limit=1)


def test_pin_windows_close_the_tracks_that_pass_them():
    # a pin on a column that four other nets pass: its two highest landings leave four tracks below
    passing = [net(f"n{k}", ("n", 0.3 + 0.4 * k), ("n", 4.0 + 0.4 * k)) for k in range(4)]
    pin = net("A", ("n", 2.4))
    found = search(plan(passing + [pin], pins={"A": 2.4}))
    assert found["pairs"]["A"] == pytest.approx(2.52)
    five = [net(f"n{k}", ("n", 0.3 + 0.4 * k), ("n", 4.0 + 0.4 * k)) for k in range(5)]
    with pytest.raises(ChannelError):
        search(plan(five + [pin], pins={"A": 2.4}))


def test_pin_column_with_fewer_nets_passing_comes_first():
    a = net("A", ("n", 1.0), ("n", 4.0))
    others = {"x": net("x", ("n", 3.0), ("n", 6.0))}
    ranked = pin_columns(dict(others, A=a), ["A"])["A"]
    assert ranked == [1.0, 4.0]
    others = {"x": net("x", ("n", 0.2), ("n", 2.0))}
    ranked = pin_columns(dict(others, A=a), ["A"])["A"]
    assert ranked == [4.0, 1.0]


def test_pin_with_no_terminal_fails():
    with pytest.raises(ChannelError, match="no terminal"):
        pin_columns({"a": net("a", ("n", 1.0))}, ["B"])


# whole cells

def channel_catalogue(tmp_path, name, order):
    """The cases' catalogue with one entry's layout hints set to the channel style and an order."""
    text = (CASES / "catalog.toml").read_text()
    start = text.index("layout =", text.index(f"[{name}]"))
    end = text.index("\n", start)
    layout = "layout = { style = \"channel\", order = [" + ", ".join(f'"{entry}"' for entry in order) + "] }"
    path = tmp_path / "catalog.toml"
    path.write_text(text[:start] + layout + text[end:])
    return path


def test_nand2_draws_with_pins_on_landings(tmp_path):
    catalogue = channel_catalogue(tmp_path, "gc_nand2_1", ["MNA MPA", "MNB ~MPB"])
    result = generate("gc_nand2_1", CASES / "gc_nand2_1.cdl", seeds=(), catalogue=catalogue)
    metal2 = [box for (layer, _), boxes in result.metal.items() if layer == "Metal2" for box in boxes]
    for pin in ("A", "B", "Y"):
        assert len(landings(result.metal[("Metal1", pin)], metal2, result.drawing.width, HEIGHT)) >= 2


def test_unknown_style_fails(tmp_path):
    catalogue = channel_catalogue(tmp_path, "gc_nand2_1", ["MNA MPA", "MNB ~MPB"])
    catalogue.write_text(catalogue.read_text().replace('style = "channel"', 'style = "nokit"'))
    with pytest.raises(GeneratorError, match="layout.style"):
        generate("gc_nand2_1", CASES / "gc_nand2_1.cdl", seeds=(), catalogue=catalogue)


def test_mixed_lengths_keep_each_device_its_own(tmp_path):
    cdl = tmp_path / "mixed.cdl"
    cdl.write_text(".SUBCKT mixed A Y VDD VSS\n"
                   "MN Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u\n"
                   "MP Y A VDD VDD sg13_lv_pmos w=0.15u l=0.46u\n.ENDS\n")
    subckt = read_cdl(cdl, "mixed")
    slots = place_in_order(subckt.devices, ["MN MP"])
    columns = columns_of(slots, subckt)
    _, gate_x, _ = column_xs(slots, columns, 0.26)
    rows = rows_from(TEMPLATE)
    _, _, _, poly, _ = device_shapes(slots, columns, gate_x, rows, RAILS)
    widths = sorted(round(rect[2] - rect[0], 3) for rect in poly)
    assert widths == [0.13, 0.46]
    narrow = min(poly, key=lambda rect: rect[2] - rect[0])
    assert narrow[1] < rows.n_bottom < rows.active("n", 0.5)[1] < narrow[3]


def test_cells_command_draws_a_case_in_the_channel_style(tmp_path, capsys):
    from waprex.cells.__main__ import main
    assert main(["gc_nor2_1", "--netlists", str(CASES), "--catalog", str(CASES / "catalog.toml"),
                 "--out", str(tmp_path), "--style", "channel"]) == 0
    assert (tmp_path / "gds" / "gc_nor2_1.gds").is_file() and (tmp_path / "lef" / "gc_nor2_1.lef").is_file()
    assert "gc_nor2_1: " in capsys.readouterr().out
