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
