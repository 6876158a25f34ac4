import copy
import tomllib

import pytest

from waprex import catalog

CONFIG = "signoff/wa_sg13g2.toml"


@pytest.fixture
def config():
    with open(CONFIG, "rb") as stream:
        return tomllib.load(stream)


def test_signoff_levels_follow_the_catalogue(config):
    assert catalog.level_mismatches(config, catalog.read()) == []


def test_old_input_level_is_caught(config):
    changed = copy.deepcopy(config)
    cell = next(c for c in changed["cell"] if c["name"] == "wa_cmp42_1")
    cell["levels"]["P3"] = [0, "vdd - 0.45"]
    assert any("wa_cmp42_1" in line for line in catalog.level_mismatches(changed, catalog.read()))


def test_missing_levels_are_caught(config):
    changed = copy.deepcopy(config)
    changed["cell"] = [c for c in changed["cell"] if c["name"] != "wa_cmp42_1"]
    assert catalog.level_mismatches(changed, catalog.read())


def test_wrong_step_is_caught(config):
    changed = copy.deepcopy(config)
    next(c for c in changed["cell"] if c["name"] == "wa_cmp42_1")["step_ns"] = 1
    assert catalog.level_mismatches(changed, catalog.read())


def test_cell_missing_from_catalogue_is_caught(config):
    changed = copy.deepcopy(config)
    changed["library"]["cells"] = ["nokit_inv_1"]
    assert catalog.level_mismatches(changed, catalog.read())


def test_garbled_catalogue_fails(tmp_path):
    path = tmp_path / "catalog.toml"
    path.write_text("[wa_x]\nfootprint = 'x'\n[wa_x.pins]\nA = { direction = 'sideways', swing = 'fs' }\n")
    with pytest.raises(catalog.CatalogError):
        catalog.read(path)
