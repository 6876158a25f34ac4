import difflib
import tomllib
from pathlib import Path

import pytest

from waprex.catalog import CatalogError, set_layout

CASES = Path(__file__).resolve().parent / "cases"
TEXT = (CASES / "layout_catalog.toml").read_text()
ORDER = ["MN2 MP2", "~MN1 ~MP1"]


def changed_lines(old, new):
    """Lines removed and added between two texts."""
    diff = list(difflib.ndiff(old.splitlines(), new.splitlines()))
    return [line[2:] for line in diff if line.startswith("- ")], [line[2:] for line in diff if line.startswith("+ ")]


def comments(text):
    return [line for line in text.splitlines() if line.lstrip().startswith("#")]


def test_inline_hints_are_set_in_their_line():
    text = set_layout(TEXT, "inline_1", {"order": ORDER, "sites": 7})
    removed, added = changed_lines(TEXT, text)
    assert removed == ['layout = { metal2 = true, order = ["MN1 MP1", "MN2 MP2"] }  # hand order']
    assert added == ['layout = { metal2 = true, order = ["MN2 MP2", "~MN1 ~MP1"], sites = 7 }  # hand order']
    assert tomllib.loads(text)["inline_1"]["layout"] == {"metal2": True, "order": ORDER, "sites": 7}


def test_entry_without_hints_gets_a_line_after_its_last_key():
    text = set_layout(TEXT, "plain_1", {"order": ORDER, "sites": 7})
    removed, added = changed_lines(TEXT, text)
    assert removed == []
    assert added == ['layout = { order = ["MN2 MP2", "~MN1 ~MP1"], sites = 7 }']
    lines = text.splitlines()
    assert lines[lines.index(added[0]) - 1] == 'function = { X = "A" }'
    assert comments(text) == comments(TEXT)


def test_layout_table_over_several_lines():
    text = set_layout(TEXT, "table_1", {"order": ORDER, "sites": 7})
    removed, added = changed_lines(TEXT, text)
    assert removed == ["order = [", '    "MN1 MP1",', '    "MN2 MP2",', "]"]
    assert added == ['order = ["MN2 MP2", "~MN1 ~MP1"]', "sites = 7"]
    assert tomllib.loads(text)["table_1"]["layout"] == {"order": ORDER, "metal2": False, "sites": 7}
    assert comments(text) == comments(TEXT)


def test_dotted_hints():
    text = set_layout(TEXT, "dotted_1", {"order": ORDER, "sites": 7})
    removed, added = changed_lines(TEXT, text)
    assert removed == ["layout.sites = 9"]
    assert added == ["layout.sites = 7", 'layout.order = ["MN2 MP2", "~MN1 ~MP1"]']


def test_every_other_entry_stays_as_it_was():
    before = tomllib.loads(TEXT)
    after = tomllib.loads(set_layout(TEXT, "inline_1", {"order": ORDER, "sites": 7}))
    assert {name: entry for name, entry in after.items() if name != "inline_1"} == \
        {name: entry for name, entry in before.items() if name != "inline_1"}


def test_library_catalogue_keeps_its_comments():
    path = Path(__file__).resolve().parents[1] / "cells" / "catalog.toml"
    text = path.read_text()
    edited = set_layout(text, "wa_rbuf_2", {"order": ["MPK", "MN2A MP2A", "MN2B MP2B", "MN1 MP1"], "sites": 7})
    removed, added = changed_lines(text, edited)
    assert len(removed) == len(added) == 1
    assert ", sites = 7, route = {" in added[0]
    assert comments(edited) == comments(text)


def test_missing_entry_fails():
    with pytest.raises(CatalogError, match="not in the catalogue"):
        set_layout(TEXT, "absent_1", {"sites": 7})
    with pytest.raises(CatalogError, match="not in the catalogue"):
        set_layout(TEXT, "levels", {"sites": 7})


def test_garbled_entry_fails():
    garbled = TEXT.replace('order = ["MN1 MP1", "MN2 MP2"] }', 'order = ["MN1 MP1", "MN2 MP2" }')
    assert garbled != TEXT
    with pytest.raises(CatalogError, match="can't be read"):
        set_layout(garbled, "inline_1", {"sites": 7})


def test_layout_that_is_no_table_fails():
    text = TEXT.replace("layout.sites = 9\nlayout.metal2 = true", "layout = 9")
    with pytest.raises(CatalogError, match="not a table"):
        set_layout(text, "dotted_1", {"sites": 7})


def test_route_is_set_as_a_nested_inline_table():
    route = {"layers": "Metal1", "pins": {"A": 0, "x.1": 2}, "nets": ["A", "x.1", "VDD", "VSS"]}
    text = set_layout(TEXT, "inline_1", {"order": ORDER, "sites": 7, "route": route})
    removed, added = changed_lines(TEXT, text)
    assert len(removed) == len(added) == 1
    assert 'route = { layers = "Metal1", pins = { A = 0, "x.1" = 2 }, nets = ["A", "x.1", "VDD", "VSS"] }' in added[0]
    assert tomllib.loads(text)["inline_1"]["layout"]["route"] == route
    again = set_layout(text, "inline_1", {"route": dict(route, layers="Metal1 and Metal2")})
    assert tomllib.loads(again)["inline_1"]["layout"]["route"]["layers"] == "Metal1 and Metal2"
    assert comments(again) == comments(TEXT)


def test_route_in_a_layout_table_is_set_in_its_line():
    route = {"layers": "Metal1", "pins": {"A": 1}, "nets": ["A", "X"]}
    text = set_layout(TEXT, "table_1", {"route": route})
    removed, added = changed_lines(TEXT, text)
    assert removed == []
    assert added == ['route = { layers = "Metal1", pins = { A = 1 }, nets = ["A", "X"] }']
    assert tomllib.loads(text)["table_1"]["layout"]["route"] == route
