from pathlib import Path

import pytest

from waprex.cells import GeneratorError, columns_of, generate, place_columns, rows_from
from waprex.devices import NetlistError, read_cdl
from waprex.placer import place_in_order
from waprex.template import load

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
TEMPLATE = load(ROOT / "template" / "sg13g2_row.json")
RBUF = read_cdl(ROOT / "cells" / "wa_rbuf_2.cdl", "wa_rbuf_2")

# hand sums: edge 0.255 at each end, 0.255 either side of a contacted gate, a break 0.51 more
EDGE = 0.21 / 2 + 0.16 / 2 + 0.07
GATE_SIDE = (0.13 + 2 * 0.11 + 0.16) / 2
BREAK = 0.21 + 2 * 0.07 + 0.16


def width_of(order):
    slots = place_in_order(RBUF.devices, order)
    columns = columns_of(slots, RBUF)
    width, _ = place_columns(slots, columns, 0.48)
    return width, columns


def test_unbroken_row_is_six_sites():
    width, columns = width_of(["MPK", "MN2A MP2A", "MN2B MP2B", "MN1 MP1"])
    assert 2 * EDGE + 8 * GATE_SIDE == pytest.approx(2.55)
    assert width == pytest.approx(2.88)
    assert columns[-1].x - columns[0].x == pytest.approx(2.88 - 2 * EDGE, abs=0.07)


def test_break_adds_its_price():
    width, _ = width_of(["MPK", "~MN1 ~MP1", "~MN2A ~MP2A", "MN2B MP2B"])
    assert 2 * EDGE + 8 * GATE_SIDE + BREAK == pytest.approx(3.06)
    assert width == pytest.approx(3.36)


def test_rows_keep_the_implant_rules():
    rows = rows_from(TEMPLATE)
    assert rows.n_bottom == pytest.approx(0.48)
    assert rows.p_top == pytest.approx(3.30)


def test_device_wider_than_the_row_fails():
    with pytest.raises(GeneratorError):
        generate("wa_rbuf_2", cdl=CASES / "wide_nmos.cdl")


def test_cdl_without_a_catalogue_pin_fails():
    with pytest.raises(GeneratorError):
        generate("wa_rbuf_2", cdl=CASES / "missing_pin.cdl")


def test_garbled_cdl_fails():
    with pytest.raises(NetlistError):
        generate("wa_rbuf_2", cdl=CASES / "garbled.cdl")


def test_same_cdl_gives_the_same_files(tmp_path):
    from waprex.cells.__main__ import main
    for run in ("first", "second"):
        assert main(["wa_ckbuf_4", "--out", str(tmp_path / run)]) == 0
    for kind in ("gds", "lef"):
        first = (tmp_path / "first" / kind / f"wa_ckbuf_4.{kind}").read_bytes()
        assert first == (tmp_path / "second" / kind / f"wa_ckbuf_4.{kind}").read_bytes()
