import shutil
import tomllib
from pathlib import Path

import pytest

from waprex import catalog
from waprex.characterise import (Arc, CharacteriserError, Corner, Job, arcs_of, cut_loads, eval_level, output_loads,
                                 prepare, ranking_points, read_points, run_ngspice, slowest_states, worst_table)

CASES = Path(__file__).resolve().parent / "cases"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)
LEVELS = {"thresholds": (0.5, 0.2, 0.8)}

# sg13g2_xor2_1's loads at typ_1p20V_25C, refined
KIT_LOADS = [0.001, 0.0122, 0.0234, 0.0312, 0.039, 0.0648, 0.108, 0.18, 0.3]


def entry(functions, inputs):
    pins = {pin: {"direction": "input", "swing": "fs"} for pin in inputs}
    pins.update({pin: {"direction": "output", "swing": "fs"} for pin in functions})
    return {"function": functions, "pins": pins}


def test_buffer_has_one_positive_arc():
    (arc,) = arcs_of(entry({"X": "A"}, ["A"]), ["A"])
    assert (arc.pin, arc.output, arc.sense, arc.sides) == ("A", "X", "positive_unate", [{}])


def test_nand_input_is_negative_with_one_side_state():
    arcs = arcs_of(entry({"Y": "!(A & B)"}, ["A", "B"]), ["A", "B"])
    assert [(arc.pin, arc.sense, arc.sides) for arc in arcs] == [("A", "negative_unate", [{"B": 1}]),
                                                                 ("B", "negative_unate", [{"A": 1}])]


def test_xor_input_is_non_unate_with_two_side_states():
    arcs = arcs_of(entry({"X": "A ^ B"}, ["A", "B"]), ["A", "B"])
    assert arcs[0].sense == "non_unate" and len(arcs[0].sides) == 2


def test_side_states_that_swap_are_both_kept_in_either_order():
    # state 0 is slower at the first point, state 1 at the second
    assert slowest_states({0: [3.0, 1.0], 1: [2.0, 2.0]}) == [0, 1]
    assert slowest_states({1: [2.0, 2.0], 0: [3.0, 1.0]}) == [0, 1]


def test_side_state_never_slowest_is_dropped_in_either_order():
    assert slowest_states({0: [1.0, 1.0], 1: [2.0, 2.0]}) == [1]
    assert slowest_states({1: [2.0, 2.0], 0: [1.0, 1.0]}) == [1]


def test_worst_table_takes_each_greatest():
    assert worst_table([[[1, 4]], [[3, 2]]]) == [[3, 4]]
    assert worst_table([[[3, 2]], [[1, 4]]]) == [[3, 4]]


def test_levels():
    assert eval_level("vdd - 0.55", 1.2) == pytest.approx(0.65)
    assert eval_level(0.12, 1.2) == pytest.approx(0.12)
    with pytest.raises(CharacteriserError):
        eval_level("half", 1.2)


def test_garbled_result_names_cell_arc_and_corner(tmp_path):
    arc = Arc("A", "X", "positive_unate", [{}])
    job = Job("wa_ckbuf_4", TYPICAL, arc, {}, True, [(1e-10, 1e-15, 3e-9)], "wa_ckbuf_4 A rise to X at typ_1p20V_25C")
    shutil.copy(CASES / "garbled_wave.txt", tmp_path / "point0.txt")
    with pytest.raises(CharacteriserError, match="wa_ckbuf_4 A rise to X at typ_1p20V_25C, point 0"):
        read_points(job, LEVELS, LEVELS["thresholds"], tmp_path)


def test_missing_result_fails(tmp_path):
    arc = Arc("A", "X", "positive_unate", [{}])
    job = Job("wa_ckbuf_4", TYPICAL, arc, {}, False, [(1e-10, 1e-15, 3e-9)], "wa_ckbuf_4 A fall to X")
    with pytest.raises(CharacteriserError, match="point 0"):
        read_points(job, LEVELS, LEVELS["thresholds"], tmp_path)


def test_unsettled_output_fails(tmp_path):
    # the case's output falls to 0 V, but a rising output is expected
    arc = Arc("A", "X", "positive_unate", [{}])
    job = Job("wa_ckbuf_4", TYPICAL, arc, {}, True, [(1e-10, 1e-15, 3e-9)], "wa_ckbuf_4 A rise to X")
    shutil.copy(CASES / "ramp.txt", tmp_path / "point0.txt")
    with pytest.raises(CharacteriserError):
        read_points(job, LEVELS, LEVELS["thresholds"], tmp_path)


def test_failed_ngspice_run_names_its_label(tmp_path):
    prepare(tmp_path)
    with pytest.raises(CharacteriserError, match="wa_ckbuf_4 A rise"):
        run_ngspice("* broken deck\nXdut a b no_such_cell\n.tran 1p 1n\n.end\n", tmp_path, "wa_ckbuf_4 A rise")


# load grids

def test_nfs_outputs_end_at_their_max_capacitance_and_fs_keeps_the_kit_grid():
    data = catalog.read(CASES / "max_capacitance.toml")
    grids = output_loads("wa_cmp42_1", data["wa_cmp42_1"], KIT_LOADS)
    assert grids["S"] == KIT_LOADS
    assert grids["C"] == pytest.approx([0.001, 0.004, 0.007, 0.010])
    assert grids["COUT"] == [0.001, 0.0122, 0.0234, 0.030]
    for output in ("C", "COUT"):
        limit = data["wa_cmp42_1"]["pins"][output]["max_capacitance"]
        assert grids[output][-1] == limit and max(grids[output]) == limit


@pytest.mark.parametrize("limit, below", [(0.0122, 1), (0.01221, 2), (0.039, 4), (0.0391, 5), (0.5, 9)])
def test_cut_grid_keeps_the_kit_loads_below_its_end(limit, below):
    grid = cut_loads(KIT_LOADS, limit)
    assert grid[-1] == limit and len(grid) >= 3
    assert grid == sorted(set(grid))
    if below >= 2:
        assert grid[:-1] == KIT_LOADS[:below]


@pytest.mark.parametrize("limit", [0.0009, 0.001, 0.00101])
def test_limit_near_the_smallest_kit_load_still_gives_a_grid(limit):
    grid = cut_loads(KIT_LOADS, limit)
    assert len(grid) >= 3 and grid[-1] == limit
    assert all(0 < a < b for a, b in zip(grid, grid[1:]))


@pytest.mark.parametrize("value", ['"0.010"', '""', "0", "-0.010", "nan", "inf", "true"])
def test_garbled_max_capacitance_fails(tmp_path, value):
    text = (CASES / "max_capacitance.toml").read_text()
    text = text.replace("max_capacitance = 0.010", f"max_capacitance = {value}")
    path = tmp_path / "catalog.toml"
    path.write_text(text)
    with pytest.raises(catalog.CatalogError, match="wa_cmp42_1.C"):
        catalog.read(path)
    entry = tomllib.loads(text)["wa_cmp42_1"]
    with pytest.raises(CharacteriserError, match="wa_cmp42_1.C"):
        output_loads("wa_cmp42_1", entry, KIT_LOADS)


def test_missing_max_capacitance_value_fails(tmp_path):
    path = tmp_path / "catalog.toml"
    path.write_text((CASES / "max_capacitance.toml").read_text().replace("max_capacitance = 0.010", "max_capacitance ="))
    with pytest.raises(tomllib.TOMLDecodeError):
        catalog.read(path)


def test_max_capacitance_on_an_input_fails(tmp_path):
    path = tmp_path / "catalog.toml"
    text = (CASES / "max_capacitance.toml").read_text()
    path.write_text(text.replace('P0 = { direction = "input", swing = "fs" }',
                                 'P0 = { direction = "input", swing = "fs", max_capacitance = 0.010 }'))
    with pytest.raises(catalog.CatalogError, match="wa_cmp42_1.P0"):
        catalog.read(path)


def test_ranking_points_come_from_the_grid_given():
    points = ranking_points([0.02, 0.1, 0.2], [0.001, 0.004, 0.007, 0.010])
    assert points == [(0.02, 0.001), (0.02, 0.010), (0.2, 0.001), (0.2, 0.010), (0.1, 0.007)]
