import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLATFORM = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
SCRIPT = """
read_lef {platform}/lef/sg13g2_tech.lef
read_lef {platform}/lef/sg13g2_stdcell.lef
read_verilog {verilog}
link_design tracks
initialize_floorplan -die_area {{{die}}} -core_area {{20.16 22.68 129.6 79.38}} -site CoreSite
set block [ord::get_db_block]
{between}
source {root}/flow/scripts/make_tracks.tcl
write_def tracks.def
"""
VERILOG = """module tracks (a, y);
  input a;
  output y;
  sg13g2_buf_1 u (.A(a), .X(y));
endmodule
"""


def run_tracks(tmp_path, die="0 0 150 100", between=""):
    (tmp_path / "tracks.v").write_text(VERILOG)
    script = tmp_path / "tracks.tcl"
    script.write_text(SCRIPT.format(platform=PLATFORM, verilog=tmp_path / "tracks.v", root=ROOT, die=die,
                                    between=between))
    return subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                          cwd=tmp_path, timeout=120)


def tracks(path):
    found = {}
    for axis, start, count, step, layer in re.findall(
            r"^TRACKS ([XY]) (\d+) DO (\d+) STEP (\d+) LAYER (\S+) ;", path.read_text(), re.M):
        found[(layer, axis)] = (int(start), int(step))
    return found


def test_tech_lef_pitches_from_a_die_at_zero(tmp_path):
    done = run_tracks(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "die and 15 rows start on the track grid" in done.stdout
    found = tracks(tmp_path / "tracks.def")
    assert found[("Metal1", "Y")] == (420, 420)
    assert found[("Metal2", "X")] == (480, 480)
    assert found[("Metal3", "Y")] == (420, 420)
    assert found[("Metal4", "X")] == (480, 480)
    assert found[("Metal5", "Y")] == (420, 420)


def test_die_one_pitch_in_passes(tmp_path):
    done = run_tracks(tmp_path, die="0.48 0.42 150 100")
    assert done.returncode == 0, done.stdout + done.stderr
    found = tracks(tmp_path / "tracks.def")
    assert found[("Metal2", "X")] == (960, 480)
    assert found[("Metal1", "Y")] == (840, 420)


def test_die_just_off_in_x_stops(tmp_path):
    done = run_tracks(tmp_path, die="0.485 0 150 100")
    assert done.returncode != 0
    assert "off the 0.48 by 0.42 um grid: die at (0.485, 0.0)" in done.stdout + done.stderr


def test_die_just_off_in_y_stops(tmp_path):
    done = run_tracks(tmp_path, die="0 0.425 150 100")
    assert done.returncode != 0
    assert "die at (0.0, 0.425)" in done.stdout + done.stderr


def test_row_just_off_stops(tmp_path):
    added = ("set site [[lindex [$block getRows] 0] getSite]\n"
             "odb::dbRow_create $block extra $site 20160 83165 R0 HORIZONTAL 10 480\n"
             "odb::dbRow_create $block other $site 20165 86940 R0 HORIZONTAL 10 480")
    done = run_tracks(tmp_path, between=added)
    output = done.stdout + done.stderr
    assert done.returncode != 0
    assert "row extra at (20.16, 83.165)" in output
    assert "row other at (20.165, 86.94)" in output


def test_floorplan_without_rows_stops(tmp_path):
    done = run_tracks(tmp_path, between="foreach row [$block getRows] { odb::dbRow_destroy $row }")
    assert done.returncode != 0
    assert "the floorplan has no rows" in done.stdout + done.stderr
