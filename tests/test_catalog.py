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


def accepts_case(tmp_path, old, new):
    text = open(catalog.PATH).read()
    assert old in text
    path = tmp_path / "catalog.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    (', accepts = ["wa_cmp42_1.COUT"]', "", "CIN: an NFS-accepting input must name"),
    ('accepts = ["wa_cmp42_1.COUT"]', 'accepts = ["wa_cmp42_1.S"]', "wa_cmp42_1.S, which no cell"),
    ('accepts = ["wa_cmp42_1.COUT"]', 'accepts = ["nokit_fa_1.COUT"]', "nokit_fa_1.COUT, which no cell"),
    ('accepts = ["wa_cmp42_1.COUT"]', 'accepts = []', "must be a list"),
    ('accepts = ["wa_cmp42_1.COUT"]', 'accepts = "wa_cmp42_1.COUT"', "must be a list"),
    ('P0 = { direction = "input", swing = "fs" }',
     'P0 = { direction = "input", swing = "fs", accepts = ["wa_cmp42_1.C"] }', "P0: only an NFS-accepting"),
])
def test_wrong_accepts_fail_the_catalogue(tmp_path, old, new, message):
    with pytest.raises(catalog.CatalogError, match=message):
        catalog.read(accepts_case(tmp_path, old, new))


def test_accepts_of_an_output_that_is_full_swing_fail(tmp_path):
    path = accepts_case(tmp_path, 'COUT = { direction = "output", swing = "nfs"',
                        'COUT = { direction = "output", swing = "fs"')
    with pytest.raises(catalog.CatalogError, match="wa_cmp42_1.COUT, which no cell"):
        catalog.read(path)
