from pathlib import Path

import pytest

from waprex.access import AccessError, check, placed_rects, read_def
from waprex.template import read_lef

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "cases" / "access.def"
MACROS = read_lef(ROOT / "lef" / "wa_rbuf_2.lef")["macros"]


def test_off_track_via_on_our_pin_fails_and_on_track_passes():
    problems, rows = check(read_def(CASE), MACROS)
    assert len(problems) == 1
    assert problems[0].startswith("plain/X")
    used = {(row[0], row[1]): row[5] for row in rows}
    assert used[("plain", "A")] == 1 and used[("turned", "A")] == 1


def test_via_outside_a_mirrored_pin_is_not_counted():
    # x_turned's via sits where X would be if the cell were not mirrored
    _, rows = check(read_def(CASE), MACROS)
    used = {(row[0], row[1]): row[5] for row in rows}
    assert used[("turned", "X")] == 0


def test_mirror_keeps_the_width():
    assert placed_rects([(100, 0, 300, 50)], (1000, 3780), 0, 0, "FN") == [(700, 0, 900, 50)]
    assert placed_rects([(100, 0, 300, 50)], (1000, 3780), 0, 0, "FS") == [(100, 3730, 300, 3780)]


def test_missing_def_fails(tmp_path):
    with pytest.raises(AccessError):
        read_def(tmp_path / "none.def")


def test_def_without_nets_fails(tmp_path):
    text = CASE.read_text()
    cut = text[:text.index("NETS 4")] + "END DESIGN\n"
    (tmp_path / "cut.def").write_text(cut)
    with pytest.raises(AccessError):
        read_def(tmp_path / "cut.def")


def test_unknown_master_of_ours_fails():
    with pytest.raises(AccessError):
        check(read_def(CASE), {})
