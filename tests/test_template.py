import copy
import json
from pathlib import Path

import gdstk
import pytest

from waprex import template
from waprex.template import TemplateError

COMMITTED = Path(__file__).resolve().parents[1] / "template" / "sg13g2_row.json"
INV = "sg13g2_inv_1"
XOR = "sg13g2_xor2_1"

SMALL_LEF = """VERSION 5.7 ;
SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO small_inv
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  SITE CoreSite ;
  PIN VSS
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
END small_inv

END LIBRARY
"""


@pytest.fixture(scope="module")
def kit():
    lef = template.read_lef(template.kit_path(template.KIT_LEF))
    shapes = template.read_gds(template.kit_path(template.KIT_GDS), template.KIT_CELLS)
    return lef, shapes


@pytest.fixture
def doctored(kit):
    return copy.deepcopy(kit[0]), copy.deepcopy(kit[1])


def spanning_rect(lef, cell, pin):
    rects = lef["macros"][cell]["pins"][pin]["rects"]
    width = lef["macros"][cell]["size"][0]
    index = next(i for i, rect in enumerate(rects) if rect[1] <= 0 and rect[3] >= width)
    return rects, index


def shifted_gds(tmp_path, dy, order):
    # kit cells copied into a scratch library, with the XOR NWell moved by dy
    library = gdstk.read_gds(str(template.kit_path(template.KIT_GDS)), unit=1e-6)
    cells = {cell.name: cell for cell in library.cells}
    scratch = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in order:
        cell = cells[name].copy(name)
        if name == XOR:
            for polygon in cell.polygons:
                if (polygon.layer, polygon.datatype) == template.LAYERS["NWell"]:
                    polygon.translate(0, dy)
        scratch.add(cell)
    path = tmp_path / "shifted.gds"
    scratch.write_gds(str(path))
    return path


def small_lef(tmp_path, old=None, new=None):
    text = SMALL_LEF
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "small.lef"
    path.write_text(text)
    return path


def written_copy(tmp_path, change):
    data = json.loads(COMMITTED.read_text())
    change(data)
    path = tmp_path / "row.json"
    path.write_text(json.dumps(data))
    return path


# kit against the committed file

def test_kit_matches_committed_template():
    committed = template.load(COMMITTED)
    assert template.generate() == committed
    assert next(iter(committed)) == "generator"


def test_committed_text_is_regenerated_exactly(tmp_path):
    out = tmp_path / "row.json"
    assert template.main(["--out", str(out)]) == 0
    assert out.read_text() == COMMITTED.read_text()


def test_kit_values():
    data = template.load(COMMITTED)
    assert data["kit_cells"] == list(template.KIT_CELLS)
    assert data["site"] == {"name": "CoreSite", "width": 0.48, "height": 3.78, "symmetry": "Y"}
    assert data["rails"] == {"layer": "Metal1", "width": 0.44, "vss_y": 0.0, "vdd_y": 3.78}
    assert data["nwell"] == {"y0": 1.75, "y1": 4.17, "overhang": 0.24}
    assert data["psd"]["tap"] == {"y0": -0.18, "y1": 0.18, "overhang": 0.07}
    assert data["psd"]["pmos"] == {"y0": 1.76, "y1": 3.6, "overhang": 0.07}
    assert data["taps"]["vss"] == {"y0": -0.15, "y1": 0.15, "full_width": True}
    assert data["taps"]["vdd"] == {"y0": 3.63, "y1": 3.93, "full_width": True}
    assert data["taps"]["contacts"] == {"size": 0.16, "pitch": 0.48, "x_offset": 0.16,
                                        "vss_y": 0.0, "vdd_y": 3.78}
    assert data["boundary"] == {"layer": [189, 4], "equals_lef_size": True}


def test_polygon_order_does_not_matter(kit):
    lef, shapes = kit
    reversed_shapes = {cell: {layer: polygons[::-1] for layer, polygons in layers.items()}
                       for cell, layers in shapes.items()}
    assert template.build(template.KIT_CELLS, lef, reversed_shapes) == \
        template.build(template.KIT_CELLS, lef, shapes)


# disagreement between cells

@pytest.mark.parametrize("order", [(INV, XOR), (XOR, INV)])
def test_shifted_nwell_in_gds_raises(tmp_path, order):
    gds = shifted_gds(tmp_path, 0.005, order)
    with pytest.raises(TemplateError, match=r"nwell\.y0: 1\.7(55|5) disagrees") as caught:
        template.generate(order, gds_path=gds)
    assert INV in str(caught.value) and XOR in str(caught.value)


def test_nwell_shift_below_half_grid_passes(tmp_path):
    gds = shifted_gds(tmp_path, 0.002, (INV, XOR))
    assert template.generate((INV, XOR), gds_path=gds)["nwell"]["y0"] == 1.75


@pytest.mark.parametrize("dx, left, right", [(0.005, 0.235, 0.245), (-0.005, 0.245, 0.235)])
def test_nwell_off_centre_raises(doctored, dx, left, right):
    lef, shapes = doctored
    shapes[INV]["NWell"] = [points + (dx, 0) for points in shapes[INV]["NWell"]]
    with pytest.raises(TemplateError, match=rf"{INV} nwell\.overhang: {left} .* {right}"):
        template.build(template.KIT_CELLS, lef, shapes)


@pytest.mark.parametrize("dx", [0.005, -0.005])
def test_psd_off_centre_raises(doctored, dx):
    lef, shapes = doctored
    shapes[XOR]["pSD"] = [points + (dx, 0) if points[:, 1].min() > 1 else points
                          for points in shapes[XOR]["pSD"]]
    with pytest.raises(TemplateError, match=rf"{XOR} psd\.pmos\.overhang"):
        template.build(template.KIT_CELLS, lef, shapes)


def test_psd_count_raises(doctored):
    lef, shapes = doctored
    shapes[INV]["pSD"] = shapes[INV]["pSD"][:1]
    with pytest.raises(TemplateError, match=r"psd: 1 pSD shapes, expected two"):
        template.build(template.KIT_CELLS, lef, shapes)


@pytest.mark.parametrize("pin, y0, y1, vss_width, vdd_width",
                         [("VSS", -0.22, 0.225, 0.445, 0.44), ("VDD", 3.56, 4.005, 0.44, 0.445)])
def test_unequal_rail_widths_raise(doctored, pin, y0, y1, vss_width, vdd_width):
    lef, shapes = doctored
    rects, index = spanning_rect(lef, INV, pin)
    layer, x0, _, x1, _ = rects[index]
    rects[index] = (layer, x0, y0, x1, y1)
    with pytest.raises(TemplateError, match=rf"rails\.width: VSS rail {vss_width} wide but VDD rail {vdd_width}"):
        template.build(template.KIT_CELLS, lef, shapes)


def test_lef_rail_wider_than_gds_raises(doctored):
    lef, shapes = doctored
    for pin, y0, y1 in (("VSS", -0.225, 0.225), ("VDD", 3.555, 4.005)):
        rects, index = spanning_rect(lef, INV, pin)
        layer, x0, _, x1, _ = rects[index]
        rects[index] = (layer, x0, y0, x1, y1)
    with pytest.raises(TemplateError, match=r"rails: GDS Metal1 spans y -0\.22 to 0\.22 .* -0\.225 to 0\.225"):
        template.build(template.KIT_CELLS, lef, shapes)


def test_notch_in_gds_rail_raises(doctored):
    lef, shapes = doctored
    metal = [gdstk.Polygon(points) for points in shapes[INV]["Metal1"]]
    notch = gdstk.rectangle((0.5, 0.215), (0.505, 0.22))
    shapes[INV]["Metal1"] = [polygon.points for polygon in gdstk.boolean(metal, notch, "not")]
    with pytest.raises(TemplateError, match=r"rails: GDS Metal1 spans y -0\.22 to 0\.215"):
        template.build(template.KIT_CELLS, lef, shapes)


def test_missing_rail_pin_raises(doctored):
    lef, shapes = doctored
    del lef["macros"][XOR]["pins"]["VDD"]
    with pytest.raises(TemplateError, match=rf"{XOR} rails: no PIN VDD"):
        template.build(template.KIT_CELLS, lef, shapes)


def tap_row(points):
    if points[:, 1].max() < 0.2:
        return "vss"
    if points[:, 1].min() > 3.6:
        return "vdd"
    return None


def is_vss_tap(points, x0):
    return tap_row(points) == "vss" and abs(points[:, 0].min() - x0) < 1e-6


def tap_contacts_without(shapes, cell, x0):
    return [points for points in shapes[cell]["Cont"] if not is_vss_tap(points, x0)]


def test_missing_last_tap_contact_raises(doctored):
    lef, shapes = doctored
    shapes[XOR]["Cont"] = tap_contacts_without(shapes, XOR, 3.52)
    with pytest.raises(TemplateError, match=r"7 tap contacts in a cell of 8 sites"):
        template.build(template.KIT_CELLS, lef, shapes)


def test_missing_middle_tap_contact_raises(doctored):
    lef, shapes = doctored
    shapes[XOR]["Cont"] = tap_contacts_without(shapes, XOR, 1.6)
    with pytest.raises(TemplateError, match=r"not evenly spaced, steps \[0\.48, 0\.96\]"):
        template.build(template.KIT_CELLS, lef, shapes)


@pytest.mark.parametrize("dx, fails", [(0.005, True), (0.002, False)])
def test_shifted_tap_contact(doctored, dx, fails):
    lef, shapes = doctored
    shapes[XOR]["Cont"] = [points + (dx, 0) if is_vss_tap(points, 1.6) else points
                           for points in shapes[XOR]["Cont"]]
    if fails:
        with pytest.raises(TemplateError, match=rf"{XOR} taps\.contacts \(vss\): tap contacts are not evenly"):
            template.build(template.KIT_CELLS, lef, shapes)
    else:
        template.build(template.KIT_CELLS, lef, shapes)


def test_single_tap_contact_raises(doctored):
    lef, shapes = doctored
    for x0 in (0.64, 1.12):
        shapes[INV]["Cont"] = tap_contacts_without(shapes, INV, x0)
    with pytest.raises(TemplateError, match=rf"{INV} taps\.contacts \(vss\): 1 tap contacts, too few"):
        template.build(template.KIT_CELLS, lef, shapes)


def test_oblong_tap_contact_raises(doctored):
    lef, shapes = doctored
    shapes[INV]["Cont"] = [points * (1, 1.03125) if is_vss_tap(points, 0.64) else points
                           for points in shapes[INV]["Cont"]]
    with pytest.raises(TemplateError, match=r"tap contacts are not equal squares"):
        template.build(template.KIT_CELLS, lef, shapes)


@pytest.mark.parametrize("moved, vss_offset, vdd_offset", [("vss", 0.165, 0.16), ("vdd", 0.16, 0.165)])
def test_tap_rows_out_of_line_raise(doctored, moved, vss_offset, vdd_offset):
    lef, shapes = doctored
    shapes[INV]["Cont"] = [points + (0.005, 0) if tap_row(points) == moved else points
                           for points in shapes[INV]["Cont"]]
    with pytest.raises(TemplateError,
                       match=rf"{INV} taps\.contacts\.x_offset: {vss_offset} under VSS but {vdd_offset} under VDD"):
        template.build(template.KIT_CELLS, lef, shapes)


def test_missing_tap_strip_raises(doctored):
    lef, shapes = doctored
    shapes[INV]["Activ"] = [points for points in shapes[INV]["Activ"] if tap_row(points) != "vdd"]
    with pytest.raises(TemplateError, match=rf"{INV} taps\.vdd: 0 Activ shapes under the rail at y 3\.78"):
        template.build(template.KIT_CELLS, lef, shapes)


@pytest.mark.parametrize("dy, fails", [(-0.015, True), (-0.01, False)])
def test_pmos_psd_leaving_nwell(doctored, dy, fails):
    lef, shapes = doctored
    shapes[INV]["pSD"] = [points + (0, dy) if points[:, 1].min() > 1 else points for points in shapes[INV]["pSD"]]
    if fails:
        with pytest.raises(TemplateError, match=r"psd\.pmos: pSD from y 1\.745 to 3\.585 is not inside the NWell"):
            template.build([INV], lef, shapes)
    else:
        assert template.build([INV], lef, shapes)["psd"]["pmos"]["y0"] == 1.75


def test_missing_boundary_raises(doctored):
    lef, shapes = doctored
    shapes[XOR]["prBoundary"] = []
    with pytest.raises(TemplateError, match=rf"{XOR} boundary: 0 prBoundary shapes, expected one"):
        template.build(template.KIT_CELLS, lef, shapes)


def test_short_tap_strip_disagrees(doctored):
    lef, shapes = doctored
    shapes[XOR]["Activ"] = [points * (0.5, 1) if tap_row(points) == "vss" else points
                            for points in shapes[XOR]["Activ"]]
    with pytest.raises(TemplateError, match=rf"{XOR} taps\.vss\.full_width: False disagrees with True"):
        template.build(template.KIT_CELLS, lef, shapes)


def test_missing_nwell_raises(doctored):
    lef, shapes = doctored
    shapes[INV]["NWell"] = []
    with pytest.raises(TemplateError, match=rf"{INV} nwell: 0 NWell shapes"):
        template.build(template.KIT_CELLS, lef, shapes)


def test_non_rectangular_nwell_raises(doctored):
    lef, shapes = doctored
    shapes[INV]["NWell"] = [[(-0.24, 1.75), (1.68, 1.75), (1.68, 4.17), (0.5, 4.17), (0.5, 4.0), (-0.24, 4.0)]]
    with pytest.raises(TemplateError, match=r"nwell: shape at .* is not a rectangle"):
        template.build(template.KIT_CELLS, lef, shapes)


@pytest.mark.parametrize("size, message", [
    ((1.92, 3.78), r"boundary: prBoundary .* differs from the LEF SIZE 1\.92 BY 3\.78"),
    ((1.445, 3.78), r"site\.width: cell width 1\.445 is not a multiple of the site width 0\.48"),
    ((1.44, 3.785), r"site\.height: cell height 3\.785 differs from the site height 3\.78"),
])
def test_lef_size_mismatch_raises(doctored, size, message):
    lef, shapes = doctored
    lef["macros"][INV]["size"] = size
    with pytest.raises(TemplateError, match=rf"{INV} {message}"):
        template.build(template.KIT_CELLS, lef, shapes)


def test_missing_macro_raises(doctored):
    lef, shapes = doctored
    del lef["macros"][XOR]
    with pytest.raises(TemplateError, match=rf"{XOR} lef: no MACRO"):
        template.build(template.KIT_CELLS, lef, shapes)


def test_empty_cell_list_raises(kit):
    with pytest.raises(TemplateError, match="no kit cells"):
        template.build([], *kit)


# missing or garbled inputs

def test_missing_lef_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        template.generate(lef_path=tmp_path / "absent.lef")


def test_missing_gds_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        template.generate(gds_path=tmp_path / "absent.gds")


def test_garbled_gds_raises(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a gds stream")
    with pytest.raises(OSError):
        template.read_gds(path, template.KIT_CELLS)


def test_cell_missing_from_gds_raises():
    with pytest.raises(TemplateError, match="no cell sg13g2_absent_1"):
        template.read_gds(template.kit_path(template.KIT_GDS), ["sg13g2_absent_1"])


def test_unset_pdk_root_raises(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TemplateError, match="PDK_ROOT is not set"):
        template.generate()
    assert template.main(["--out", str(tmp_path / "row.json")]) == 1
    assert not (tmp_path / "row.json").exists()


def test_small_lef_reads(tmp_path):
    lef = template.read_lef(small_lef(tmp_path))
    assert lef["sites"]["CoreSite"] == {"size": (0.48, 3.78), "symmetry": "Y"}
    macro = lef["macros"]["small_inv"]
    assert macro["size"] == (0.96, 3.78) and macro["site"] == "CoreSite"
    assert macro["pins"]["VSS"]["rects"] == [("Metal1", 0.0, -0.22, 0.96, 0.22)]


@pytest.mark.parametrize("old, new, message", [
    ("  SIZE 0.48 BY 3.78 ;\n", "", r"SITE CoreSite has no SIZE"),
    ("  SYMMETRY Y ;\n", "", r"SITE CoreSite has no SYMMETRY"),
    ("SIZE 0.48 BY 3.78", "SIZE 0.48 3.78", r"garbled SIZE"),
    ("SIZE 0.96 BY", "SIZE 0.96um BY", r"'0\.96um' is not a number"),
    ("  SITE CoreSite ;\n", "", r"MACRO small_inv has no SITE"),
    ("RECT 0 -0.22 0.96 0.22", "RECT 0 -0.22 0.96", r"garbled RECT"),
    ("      LAYER Metal1 ;\n", "", r"RECT before any LAYER"),
    ("END VSS", "END VDD", r"END VDD inside PIN VSS"),
    ("END small_inv\n", "", r"END LIBRARY inside MACRO small_inv"),
    ("END small_inv\n\nEND LIBRARY\n", "", r"MACRO small_inv is never closed"),
    ("USE GROUND ;", "USE GROUND", r"END VSS inside USE GROUND"),
])
def test_garbled_lef_raises(tmp_path, old, new, message):
    with pytest.raises(TemplateError, match=message):
        template.read_lef(small_lef(tmp_path, old, new))


def test_garbled_kit_lef_raises(tmp_path):
    text = template.kit_path(template.KIT_LEF).read_text()
    assert "    SIZE        0.48 BY 3.78 ;\n" in text
    path = tmp_path / "no_site_size.lef"
    path.write_text(text.replace("    SIZE        0.48 BY 3.78 ;\n", ""))
    with pytest.raises(TemplateError, match="SITE CoreSite has no SIZE"):
        template.generate(lef_path=path)


# reading the template back

def test_load_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        template.load(tmp_path / "absent.json")


@pytest.mark.parametrize("section, key", [(None, "nwell"), ("taps", "contacts"), ("rails", "width")])
def test_load_missing_key_raises(tmp_path, section, key):
    path = written_copy(tmp_path, lambda data: (data[section] if section else data).pop(key))
    with pytest.raises(TemplateError, match=f"missing key {section + '.' if section else ''}{key}"):
        template.load(path)


@pytest.mark.parametrize("generator", ["waprex.other", None])
def test_load_wrong_generator_raises(tmp_path, generator):
    path = written_copy(tmp_path, lambda data: data.update(generator=generator))
    with pytest.raises(TemplateError, match="generator is"):
        template.load(path)


def test_load_non_number_raises(tmp_path):
    path = written_copy(tmp_path, lambda data: data["site"].update(width="0.48"))
    with pytest.raises(TemplateError, match=r"site\.width is not a number"):
        template.load(path)


def test_load_garbled_json_raises(tmp_path):
    path = tmp_path / "row.json"
    path.write_text(COMMITTED.read_text()[:-20])
    with pytest.raises(TemplateError):
        template.load(path)
