import os
import shutil
import re
import subprocess
from pathlib import Path

import pytest

from waprex import catalog

ROOT = Path(__file__).resolve().parents[1]
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def deck_param(deck, name):
    """A numeric .param of a deck, in SI units."""
    text = (ROOT / "benches" / deck).read_text()
    found = re.findall(rf"(?im)^\.param\b.*?\b{name}=([\d.]+)([fpnu]?)\b", text)
    assert len(found) == 1, f"{deck} sets {name} {len(found)} times"
    number, suffix = found[0]
    return float(number) * SUFFIXES.get(suffix.lower(), 1)


def test_level_deck_load_is_the_catalogue_max_capacitance():
    pins = catalog.cell("wa_cmp42_1")["pins"]
    limits = {pin: catalog.max_capacitance(pins[pin], pin) for pin in ("C", "COUT")}
    assert limits["C"] == limits["COUT"]
    assert deck_param("cmp42_level.sp", "cload") == pytest.approx(limits["C"] * 1e-12)


def test_chain_wire_follows_the_kit_metal2_capacitance():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    config = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/librelane/config.tcl"
    assert config.is_file(), f"{config} is not installed"
    per_um = re.search(r"(?m)^dict set .*\bMetal2 cap ([\d.Ee+-]+)", config.read_text())
    assert per_um, "no Metal2 capacitance in the kit's RC table"
    kit = float(per_um[1]) * 1e-12
    assert deck_param("nfs_chain.sp", "metal2_per_um") == pytest.approx(kit, rel=0.01)


def test_chain_figure_fails_when_the_run_is_too_short(tmp_path):
    # the last case is read at 80 ns + tread, after the 90 ns run ends
    run = subprocess.run(["signoff", "sim", "signoff/wa_sg13g2.toml", "nfs_chain", "--schematic",
                          "--corner", "typ_1p20V_25C", "--at", "tread=20n", "--out", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode != 0
    assert not re.search(r"c1_margin=[-\d]", run.stdout)


def without_keeper(tmp_path, keeper):
    """A copy of the project whose wa_cmp42_1 schematic has lost one keeper."""
    copy = tmp_path / "project"
    copy.mkdir()
    for folder in ("cells", "benches", "signoff"):
        shutil.copytree(ROOT / folder, copy / folder)
    cdl = copy / "cells" / "wa_cmp42_1.cdl"
    lines = cdl.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(keeper + " ")]
    assert len(kept) == len(lines) - 1, f"{keeper} is not in the schematic"
    cdl.write_text("".join(kept))
    return copy


@pytest.mark.parametrize("keeper", ["MPK1", "MPKC"])
def test_static_bench_finds_the_input_without_its_keeper(tmp_path, keeper):
    # the first and the last input of the bench's loop, so the worst is kept in both orders
    copy = without_keeper(tmp_path, keeper)
    run = subprocess.run(["signoff", "sim", "signoff/wa_sg13g2.toml", "cmp42_static", "--schematic",
                          "--corner", "slow_1p08V_125C", "--at", "tread=300n", "-j", "4",
                          "--out", str(tmp_path / "out")],
                         cwd=copy, capture_output=True, text=True, timeout=600)
    found = re.search(r"gap=([-\d.e+]+)", run.stdout)
    assert found, run.stdout + run.stderr
    assert float(found[1]) > 0.05
