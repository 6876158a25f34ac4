import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import Attribute, Group, select_cell, select_pin

from waprex import catalog
from waprex.characterise import CellTables, Corner, arcs_of, output_loads
from waprex.libfile import LibertyError, cell_group, templates
from waprex.verilog import arc as verilog_arc

CASES = Path(__file__).resolve().parent / "cases"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)
SLEWS = [0.0186, 0.0966, 0.174]
KIT_LOADS = [0.001, 0.0122, 0.0234, 0.0312, 0.039, 0.0648, 0.108, 0.18, 0.3]
INPUTS = ["P0", "P1", "P2", "P3", "CIN"]


@pytest.fixture
def entry():
    return catalog.read(CASES / "max_capacitance.toml")["wa_cmp42_1"]


def cell_tables(entry, grids):
    # delay in ns is the slew plus 10 ns/pF of load, so each table's centre names its own grid
    arcs = arcs_of(entry, INPUTS)
    for arc in arcs:
        table = [[slew + 10 * load for load in grids[arc.output]] for slew in SLEWS]
        figures = {"delay": [[v * 1e-9 for v in row] for row in table],
                   "transition": [[v * 1e-9 for v in row] for row in table],
                   "energy": [[v * 1e-12 for v in row] for row in table]}
        arc.tables = {("rise",): figures, ("fall",): figures}
    capacitance = {pin: (2e-15, 2e-15) for pin in INPUTS}
    return CellTables("wa_cmp42_1", TYPICAL, "wa_sg13g2_nfs", SLEWS, KIT_LOADS, arcs, capacitance,
                      [({pin: 0 for pin in INPUTS}, 1e-12)], output_loads=grids)


def liberty_text(tables, entry):
    library = Group("library", args=["cases"])
    library.attributes += [Attribute("delay_model", "table_lookup"), Attribute("time_unit", '"1ns"'),
                           Attribute("voltage_unit", '"1V"'), Attribute("current_unit", '"1mA"'),
                           Attribute("leakage_power_unit", '"1pW"'), Attribute("capacitive_load_unit", [1, "pf"])]
    library.groups += templates(tables)
    library.groups.append(cell_group(tables, entry, 10.0))
    return str(library) + "\n"


def test_each_output_gets_its_own_max_capacitance_and_index(entry):
    grids = output_loads("wa_cmp42_1", entry, KIT_LOADS)
    library = parse_liberty(liberty_text(cell_tables(entry, grids), entry))
    cell = select_cell(library, "wa_cmp42_1")
    for output, limit in (("S", 0.3), ("C", 0.010), ("COUT", 0.030)):
        pin = select_pin(cell, output)
        assert float(pin["max_capacitance"]) == pytest.approx(limit)
        for timing in pin.get_groups("timing"):
            for kind in ("cell_rise", "fall_transition"):
                loads = timing.get_group(kind).get_array("index_2").ravel()
                assert list(loads) == pytest.approx(grids[output])

    # the Verilog models take each table's centre, which follows the output's own grid
    for output in ("S", "C", "COUT"):
        rise, fall, _ = verilog_arc(cell, output, "P0")
        assert rise == pytest.approx(SLEWS[1] + 10 * grids[output][len(grids[output]) // 2])


def test_static_timer_reads_outputs_with_different_grids(tmp_path, entry):
    assert shutil.which("sta"), "sta is not on PATH"
    path = tmp_path / "cases.lib"
    path.write_text(liberty_text(cell_tables(entry, output_loads("wa_cmp42_1", entry, KIT_LOADS)), entry))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell cases/wa_cmp42_1\nexit\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    report = run.stdout + run.stderr

    # sta reports a table whose rows do not match its own index as a warning and still exits 0
    assert run.returncode == 0 and "Warning" not in report and "Error" not in report, report
    assert " C output" in report and " COUT output" in report


def test_tables_that_stop_short_of_the_catalogue_limit_fail(entry):
    grids = output_loads("wa_cmp42_1", entry, KIT_LOADS)
    grids["C"] = grids["C"][:-1]
    with pytest.raises(LibertyError, match="output C"):
        cell_group(cell_tables(entry, grids), entry, 10.0)


def test_table_off_its_output_grid_fails(entry):
    grids = output_loads("wa_cmp42_1", entry, KIT_LOADS)
    tables = cell_tables(entry, grids)
    tables.output_loads = {}
    with pytest.raises(LibertyError):
        cell_group(tables, entry, 10.0)
