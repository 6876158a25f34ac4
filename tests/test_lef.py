import pytest

from waprex.cell import Drawing
from waprex.cells import Result
from waprex.lef import LefError, write_lef


def test_pin_without_metal_fails():
    drawing = Drawing("tiny", 0.96, 3.78)
    drawing.rect("Metal1", 0.3, 1.0, 0.51, 1.6, net="A")
    result = Result(drawing, metal={("Metal1", "A"): [(0.3, 1.0, 0.51, 1.6)]})
    entry = {"pins": {"A": {"direction": "input"}, "Y": {"direction": "output"}}}
    with pytest.raises(LefError):
        write_lef(result, entry, {"site": {"name": "CoreSite", "width": 0.48, "height": 3.78}})


def test_pins_follow_the_cdl_port_order():
    from pathlib import Path

    from waprex.devices import read_cdl
    from waprex.template import read_lef
    root = Path(__file__).resolve().parents[1]
    for name in ("wa_rbuf_2", "wa_ckbuf_4", "wa_clbuf_8"):
        ports = read_cdl(root / "cells" / f"{name}.cdl", name).ports
        pins = list(read_lef(root / "lef" / f"{name}.lef")["macros"][name]["pins"])
        assert pins == ports


def test_port_that_is_no_pin_fails():
    drawing = Drawing("tiny", 0.96, 3.78)
    drawing.rect("Metal1", 0.3, 1.0, 0.51, 1.6, net="A")
    from waprex.devices import Subckt
    ports = ["A", "B", "VDD", "VSS"]
    result = Result(drawing, metal={("Metal1", "A"): [(0.3, 1.0, 0.51, 1.6)]}, subckt=Subckt("tiny", ports),
                    ports=ports)
    entry = {"pins": {"A": {"direction": "input"}}}
    with pytest.raises(LefError):
        write_lef(result, entry, {"site": {"name": "CoreSite", "width": 0.48, "height": 3.78}})
