import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = """
read_lef {tech}
read_lef {root}/lef/wa_rbuf_2.lef
read_lef {root}/lef/wa_ckbuf_4.lef
read_def {cases}/guard.def
source {root}/flow/scripts/wa_guard.tcl
wa_protect [ord::get_db_block]
{between}
wa_check teststage
"""


def run_guard(tmp_path, masters, nfs="", between=""):
    tech = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
    script = tmp_path / "guard.tcl"
    script.write_text(SCRIPT.format(tech=tech, root=ROOT, cases=CASES, between=between))
    environment = dict(os.environ, WA_MASTERS=str(CASES / masters), WA_NFS_NETS=nfs)
    return subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                          env=environment, cwd=tmp_path, timeout=120)


def test_netlist_as_it_went_in_passes(tmp_path):
    done = run_guard(tmp_path, "guard_masters.txt")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "after teststage the netlist's wa_* instances are all in place" in done.stdout


def test_changed_master_stops_with_the_stage_named(tmp_path):
    done = run_guard(tmp_path, "guard_changed.txt")
    output = done.stdout + done.stderr
    assert done.returncode != 0
    assert "wa_guard: after teststage: u2 is wa_ckbuf_4, not wa_rbuf_2" in output


def test_instance_gone_stops(tmp_path):
    done = run_guard(tmp_path, "guard_missing.txt")
    assert done.returncode != 0
    assert "u3 (wa_clbuf_8) is not in the design" in done.stdout + done.stderr


def test_garbled_list_stops(tmp_path):
    done = run_guard(tmp_path, "guard_garbled.txt")
    assert "garbled line" in done.stdout + done.stderr


def test_nfs_net_that_loses_dont_touch_stops(tmp_path):
    kept = run_guard(tmp_path, "guard_masters.txt", nfs="n1")
    assert kept.returncode == 0, kept.stdout + kept.stderr
    lost = run_guard(tmp_path, "guard_masters.txt", nfs="n1",
                     between="[[ord::get_db_block] findNet n1] setDoNotTouch 0")
    assert lost.returncode != 0
    assert "wa_guard: after teststage: NFS net n1 lost dont_touch" in lost.stdout + lost.stderr


def test_unknown_nfs_net_stops(tmp_path):
    done = run_guard(tmp_path, "guard_masters.txt", nfs="n9")
    assert done.returncode != 0
    assert "NFS net n9 is not in the design" in done.stdout + done.stderr

