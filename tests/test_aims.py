import pytest

from waprex.aims import AimError, area_rows, judge, listed, main

ROWS = [("wa_a", 10.8864), ("wa_b", 14.5152)]


@pytest.mark.parametrize("area, met", [(10.8864, True), (10.8865, False)])
def test_area_just_past_the_aim_is_a_miss(area, met):
    lines, _ = judge(ROWS[:1], {"wa_a": area}, {"wa_a"} if not met else set())
    assert lines[0].endswith("met" if met else "missed")


@pytest.mark.parametrize("pending, problems", [(set(), 1), ({"wa_a"}, 0)])
def test_miss_must_be_listed(pending, problems):
    assert len(judge(ROWS[:1], {"wa_a": 12.7}, pending)[1]) == problems


def test_met_aim_may_not_stay_listed():
    _, problems = judge(ROWS, {"wa_a": 10.0, "wa_b": 14.0}, {"wa_b"})
    assert problems == ["wa_b meets its area aim but keeps a aim:area:wa_b row in the pending list"]


def test_undrawn_cell_is_printed_and_not_judged():
    lines, problems = judge(ROWS, {"wa_a": 10.0}, set())
    assert lines[1] == "wa_b: not drawn, aim at most 14.5152 um2" and problems == []


def test_rows_come_from_area_figures_only():
    config = {"spec": [{"name": "x", "figure": "wa_a.area_um2", "max": 10.8864},
                       {"name": "y", "figure": "bench.ratio", "max": 2}]}
    assert area_rows(config) == [("wa_a", 10.8864)]


@pytest.mark.parametrize("config", [{"spec": []}, {"spec": [{"name": "x", "figure": "wa_a.area_um2", "max": "big"}]},
                                    {"spec": [{"name": "x", "figure": "wa_a.area_um2"}]}])
def test_missing_or_garbled_rows_fail(config):
    with pytest.raises(AimError):
        area_rows(config)


def test_pending_keys():
    text = "aim:area:wa_a   wider than the aim\nunbuilt:cell:wa_b   not drawn\n"
    assert listed(text) == {"wa_a"}


def test_missing_pending_list_fails(tmp_path, capsys):
    assert main(["--pending", str(tmp_path / "none")]) == 1
    assert "none" in capsys.readouterr().err


def test_lef_without_size_fails(tmp_path, capsys):
    (tmp_path / "wa_rbuf_2.lef").write_text("VERSION 5.7 ;\nMACRO wa_rbuf_2\nEND wa_rbuf_2\nEND LIBRARY\n")
    assert main(["--lef", str(tmp_path)]) == 1
