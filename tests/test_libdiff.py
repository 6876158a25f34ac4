from pathlib import Path

import pytest

from waprex.libdiff import LibDiffError, differences, main, tables

CASES = Path(__file__).resolve().parent / "cases"
TEXT = (CASES / "inuse_pair.lib").read_text()
RISE_A = '"0.001, 0.002", "0.003, 0.004"'
FALL_B = '"0.050, 0.060", "0.070, 0.080"'


def compared(text):
    return differences(tables(TEXT, "old"), tables(text, "new"))


def test_same_library_differs_nowhere():
    found = compared(TEXT)
    assert found["energy"]["points"] == 16
    assert found["energy"]["relative"][0] == 0 and found["energy"]["absolute"][0] == 0
    assert found["delay"]["points"] == 0


@pytest.mark.parametrize("change_a, change_b, pin", [(1.1, 1.5, "B"), (1.5, 1.1, "A")])
def test_largest_difference_wins_in_either_order(change_a, change_b, pin):
    # the first value of A's rise table and of B's fall table, each scaled
    text = TEXT.replace(RISE_A, f'"{0.001 * change_a:.6f}, 0.002", "0.003, 0.004"')
    text = text.replace(FALL_B, f'"{0.050 * change_b:.6f}, 0.060", "0.070, 0.080"')
    relative, where = compared(text)["energy"]["relative"]
    assert relative == pytest.approx(0.5)
    assert where[2] == pin


def test_absolute_and_relative_worst_can_lie_apart():
    text = TEXT.replace(RISE_A, '"0.002, 0.002", "0.003, 0.004"').replace(FALL_B, '"0.050, 0.060", "0.070, 0.090"')
    found = compared(text)
    assert found["energy"]["relative"][1][2] == "A" and found["energy"]["absolute"][1][2] == "B"


def test_garbled_library_fails():
    with pytest.raises(LibDiffError, match="can't read"):
        tables(TEXT.replace("library (cases) {", "library (cases) "), "garbled")


def test_garbled_table_fails():
    with pytest.raises(LibDiffError, match="garbled table"):
        tables(TEXT.replace(RISE_A, '"0.001, 0.002"'), "garbled")


def test_libraries_that_share_no_point_fail():
    moved = TEXT.replace('index_1 ("0.01, 0.1");', 'index_1 ("0.02, 0.2");')
    with pytest.raises(LibDiffError, match="share no point"):
        compared(moved)


def test_command(tmp_path, capsys):
    assert main([str(CASES / "inuse_pair.lib"), str(CASES / "inuse_pair.lib")]) == 0
    assert "energy: 16 shared points, largest 0.00 %" in capsys.readouterr().out
    assert main([str(CASES / "inuse_pair.lib"), str(tmp_path / "absent.lib")]) == 1
    assert "absent.lib" in capsys.readouterr().err
