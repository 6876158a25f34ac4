import tomllib
from pathlib import Path
from types import SimpleNamespace

import waprex.search
from waprex.cells import WIDER_SITES, GeneratorError
from waprex.devices import read_cdl
from waprex.placer import density, place, place_in_order
from waprex.search import main

ROOT = Path(__file__).resolve().parents[1]
CATALOGUE = ROOT / "cells" / "catalog.toml"


def quick_place(devices, seed):
    return place(devices, seed=seed, steps=300)


ROUTE = {"layers": "Metal1", "pins": {"A": 0, "X": 1}, "nets": ["A", "X", "VDD", "VSS"]}


def routing_from(sites_needed):
    """A stand-in for generate that routes a seed's order from the given width in sites."""
    calls = []

    def draw(name, cdl, seeds, catalogue, layout, wider_sites):
        calls.append((layout["order"], layout["sites"]))
        assert seeds == () and wider_sites == 0
        assert "route" not in layout
        if layout["sites"] < sites_needed:
            raise GeneratorError(f"{name}: no placement routed\n  the catalogue order, 0 sites wider: refused")
        return SimpleNamespace(route=ROUTE)
    return draw, calls


def test_search_writes_the_first_order_and_width_that_routed(tmp_path, monkeypatch, capsys):
    path = tmp_path / "catalog.toml"
    path.write_text(CATALOGUE.read_text())
    draw, calls = routing_from(8)
    monkeypatch.setattr(waprex.search, "generate", draw)
    monkeypatch.setattr(waprex.search, "place", quick_place)
    monkeypatch.setattr(waprex.search, "SEEDS", (2, 1))
    assert main(["wa_rbuf_2", "--catalog", str(path), "--write"]) == 0
    table = capsys.readouterr().out.splitlines()
    assert table[0].split()[2:5] == ["breaks", "density", "sites"]
    assert [line.split()[5:7] for line in table[1:4]] == [["7", "no"], ["7", "no"], ["8", "yes"]]
    layout = tomllib.loads(path.read_text())["wa_rbuf_2"]["layout"]
    assert layout == {"order": calls[2][0], "sites": 8, "route": ROUTE}
    assert calls[2][0] == calls[0][0]


def test_search_prints_breaks_and_density_of_each_order(monkeypatch):
    draw, calls = routing_from(99)
    monkeypatch.setattr(waprex.search, "generate", draw)
    monkeypatch.setattr(waprex.search, "place", quick_place)
    rows = waprex.search.search("wa_rbuf_2", ROOT / "cells" / "wa_rbuf_2.cdl", CATALOGUE, seeds=(2, 1),
                                wider_sites=0, every=True)
    devices = read_cdl(ROOT / "cells" / "wa_rbuf_2.cdl", "wa_rbuf_2").devices
    for (seed, order, breaks, nets, _, _, _, _, _), (drawn, _) in zip(rows, calls):
        slots = place_in_order(devices, order)
        assert drawn == order
        assert breaks == sum(1 for slot in slots if slot.gate is None)
        assert nets == density(slots) > 0
    assert [row[0] for row in rows] == [2, 1]


def test_search_without_write_leaves_the_catalogue(tmp_path, monkeypatch):
    path = tmp_path / "catalog.toml"
    path.write_text(CATALOGUE.read_text())
    draw, _ = routing_from(6)
    monkeypatch.setattr(waprex.search, "generate", draw)
    monkeypatch.setattr(waprex.search, "place", quick_place)
    monkeypatch.setattr(waprex.search, "SEEDS", (1,))
    assert main(["wa_rbuf_2", "--catalog", str(path)]) == 0
    assert path.read_text() == CATALOGUE.read_text()


def test_search_that_routes_nothing_fails(tmp_path, monkeypatch, capsys):
    draw, calls = routing_from(99)
    monkeypatch.setattr(waprex.search, "generate", draw)
    monkeypatch.setattr(waprex.search, "place", quick_place)
    monkeypatch.setattr(waprex.search, "SEEDS", (1,))
    assert main(["wa_rbuf_2", "--write"]) == 1
    assert len(calls) == WIDER_SITES + 1
    assert f"up to {WIDER_SITES} sites" in capsys.readouterr().err


def test_search_of_a_missing_or_garbled_entry_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(waprex.search, "place", quick_place)
    monkeypatch.setattr(waprex.search, "SEEDS", (1,))
    assert main(["wa_nothing_1"]) == 1
    path = tmp_path / "catalog.toml"
    path.write_text(CATALOGUE.read_text().replace("[wa_rbuf_2.pins]", "[wa_rbuf_2.pins"))
    assert main(["wa_rbuf_2", "--catalog", str(path)]) == 1


def test_search_prints_the_nets_joined_by_a_failed_try(monkeypatch, capsys):
    tries = iter([{"joined": 14, "signal_nets": 24}, {"joined": 9, "signal_nets": 24}, None])

    def draw(name, cdl, seeds, catalogue, layout, wider_sites):
        context = next(tries)
        error = GeneratorError(f"{name}: no placement routed\n  the catalogue order, 0 sites wider: refused")
        if context is not None:
            error.context = context
        raise error

    monkeypatch.setattr(waprex.search, "generate", draw)
    monkeypatch.setattr(waprex.search, "place", quick_place)
    waprex.search.search("wa_rbuf_2", ROOT / "cells" / "wa_rbuf_2.cdl", CATALOGUE, seeds=(2, 1, 3),
                         wider_sites=0, every=True)
    table = capsys.readouterr().out.splitlines()
    assert table[0].split()[6] == "joined"
    assert [line.split()[7] for line in table[1:4]] == ["14/24", "9/24", "-"]


def test_a_routed_try_joined_all(monkeypatch, capsys):
    draw, _ = routing_from(0)
    monkeypatch.setattr(waprex.search, "generate", draw)
    monkeypatch.setattr(waprex.search, "place", quick_place)
    waprex.search.search("wa_rbuf_2", ROOT / "cells" / "wa_rbuf_2.cdl", CATALOGUE, seeds=(2,), wider_sites=0)
    assert capsys.readouterr().out.splitlines()[1].split()[7] == "all"


def test_channel_search_writes_the_width_it_drew(tmp_path, capsys):
    cases = ROOT / "tests" / "cases" / "generator"
    text = (cases / "catalog.toml").read_text()
    start = text.index("layout =", text.index("[gc_nor2_1]"))
    end = text.index("\n", start)
    path = tmp_path / "catalog.toml"
    path.write_text(text[:start] + 'layout = { style = "channel" }' + text[end:])
    assert main(["gc_nor2_1", "--catalog", str(path), "--netlists", str(cases), "--seeds", "3", "--write"]) == 0
    layout = tomllib.loads(path.read_text())["gc_nor2_1"]["layout"]
    assert layout["style"] == "channel" and layout["sites"] == 6
    assert set(layout["route"]) == {"pins", "free", "tracks", "pairs"}
    assert "seed 3 routed at 6 sites" in capsys.readouterr().out
