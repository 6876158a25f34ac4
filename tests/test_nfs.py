from pathlib import Path

import pytest

from waprex import catalog
from waprex.nfs import NetlistError, connections, nfs_nets, nfs_violations

CASES = Path(__file__).resolve().parent / "cases"
STAGES = (CASES / "nfs_stages.v").read_text()


def changed(old, new):
    assert old in STAGES
    return STAGES.replace(old, new, 1)


def test_stages_pass():
    assert nfs_violations(STAGES) == []


@pytest.mark.parametrize("old, new", [
    (".P1(c0), .P2(s1), .P3(cout1)", ".P1(cout1), .P2(s1), .P3(c0)"),
    (".P1(c0), .P2(s1), .P3(cout1)", ".P1(s1), .P2(a), .P3(c0)"),
    (".P3(a), .CIN(cout0)", ".P3(cout0), .CIN(a)"),
])
def test_carry_on_an_input_that_names_it_passes(old, new):
    assert nfs_violations(changed(old, new)) == []


@pytest.mark.parametrize("old, new, problem", [
    (".P1(c0), .P2(s1), .P3(cout1), .CIN(1'h0)", ".P1(s1), .P2(a), .P3(cout1), .CIN(c0)",
     "c0: NFS output column0.C meets second.CIN (wa_cmp42_1)"),
    (".P1(c0), .P2(s1)", ".P1(s1), .P2(c0)", "c0: NFS output column0.C meets second.P2 (wa_cmp42_1)"),
    (".P0(s0), .P1(c0)", ".P0(c0), .P1(s0)", "c0: NFS output column0.C meets second.P0 (wa_cmp42_1)"),
    ("output s, carry, cout;", "output s, carry, cout, c0;", "c0: NFS output column0.C meets port c0"),
    ("drive_s (.A(s2)", "drive_s (.A(c2)", "c2: NFS output second.C meets drive_s.A (sg13g2_buf_1)"),
])
def test_carry_anywhere_else_fails(old, new, problem):
    found = nfs_violations(changed(old, new))
    assert len(found) == 1 and found[0].startswith(problem)


def test_carry_on_one_accepting_and_one_refusing_input_names_only_the_second():
    found = nfs_violations(changed(".CIN(1'h0)", ".CIN(c0)"))
    assert found == ["c0: NFS output column0.C meets second.CIN (wa_cmp42_1)"]


@pytest.mark.parametrize("tie", ["1'b0", "1'b1", "1'h0", "1'h1", "1 'b0", "1' b1", "1'h 0", " 1 ' h 1 "])
def test_tied_input_is_no_net(tie):
    text = changed(".CIN(1'b0)", f".CIN({tie})")
    assert nfs_violations(text) == []
    assert not any("'" in net for net in nfs_nets(text))


def test_ties_are_read_as_constants():
    _, placed = connections(STAGES)
    pins = {name: connected for _, name, connected in placed}
    assert pins["column0"]["CIN"] == "1'b0" and pins["second"]["CIN"] == "1'b0"


@pytest.mark.parametrize("constant", ["1'b2", "1'bz", "1'bx", "2'b01", "1'h2", "1'q0"])
def test_garbled_constant_fails(constant):
    with pytest.raises(NetlistError, match="neither 0 nor 1"):
        nfs_violations(changed(".CIN(1'b0)", f".CIN({constant})"))


def test_tied_output_fails():
    with pytest.raises(NetlistError, match="output C is tied"):
        nfs_violations(changed(".C(c1)", ".C(1'b0)"))


def test_nfs_nets_of_stages():
    assert nfs_nets(STAGES) == ["c0", "c1", "c2", "cout0", "cout1", "cout2"]


def test_accepts_follow_the_specification():
    pins = catalog.cell("wa_cmp42_1")["pins"]
    assert pins["P1"]["accepts"] == pins["P3"]["accepts"] == ["wa_cmp42_1.C", "wa_cmp42_1.COUT"]
    assert pins["CIN"]["accepts"] == ["wa_cmp42_1.COUT"]
    assert catalog.cell("wa_rbuf_2")["pins"]["A"]["accepts"] == ["wa_cmp42_1.C", "wa_cmp42_1.COUT"]
