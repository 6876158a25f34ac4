import re
from collections import defaultdict
from pathlib import Path

import pytest

from waprex import catalog, rowtest
from waprex.catalog import CatalogError
from waprex.nfs import NetlistError, connections, nfs_nets, nfs_violations
from waprex.rowtest import FLOP, KIT_BUFFER, RowtestError, instances, pins_of, verilog

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CATALOGUE = CASES / "rowtest_catalog.toml"
NETLIST = CASES / "rowtest_nfs.v"
DRAWN = ["wa_rbuf_2", "wa_ckbuf_4", "wa_clbuf_8", "wa_cmp42_1"]


class Netlist:
    def __init__(self, text, path=CATALOGUE):
        _, placed = connections(text)
        self.master = {name: master for master, name, _ in placed}
        self.pins = {name: pins for _, name, pins in placed}
        self.outputs = {KIT_BUFFER: ["X"], FLOP: ["Q"]}
        self.outputs.update({master: pins_of(master, path).outputs for master in set(self.master.values())
                             if master.startswith("wa_")})
        self.ends = defaultdict(list)
        for _, name, pins in placed:
            for pin, net in pins.items():
                self.ends[net].append((name, pin))

    def net(self, name, pin):
        return self.pins[name][pin]

    def others(self, name, pin):
        return [end for end in self.ends[self.net(name, pin)] if end != (name, pin)]

    def source(self, name, pin):
        """The instance that drives an input, and its master."""
        (driver, _), = [(other, out) for other, out in self.others(name, pin)
                        if out in self.outputs[self.master[other]]]
        return driver, self.master[driver]

    def load(self, name, pin):
        """The one instance on an output, and its master."""
        (load, _), = self.others(name, pin)
        return load, self.master[load]


def fixed_tcl_names(cell):
    """The instance names that flow/rowtest/fixed.tcl looks up for one cell, from its own text."""
    text = (ROOT / "flow" / "rowtest" / "fixed.tcl").read_text()
    groups = re.search(r"set groups \{((?:\s*\{\w+ \w+ \d+\})+)\s*\}", text)
    template = re.search(r"set name (\S+)", text)
    lookups = re.findall(r"rowtest_inst \$block (\S+)\]", text)
    assert groups and template and lookups, "fixed.tcl no longer reads as expected"
    names = []
    for orient, parity in re.findall(r"\{(\w+) (\w+) \d+\}", groups.group(1)):
        name = template.group(1).replace("${cell}", cell).replace("${orient}", orient).replace("${parity}", parity)
        names += [lookup.replace("$name", name).replace("${name}", name) for lookup in lookups]
    return names


def test_committed_netlist_is_the_generator_output():
    assert (ROOT / "rtl" / "rowtest.v").read_text() == verilog(DRAWN)


def test_each_cell_fixed_four_times_between_kit_buffers():
    text = verilog(["wa_rbuf_2"])
    names = [name for _, name in instances(text)]
    fixed = [name for name in names if name.startswith("fixed_")]
    assert fixed == ["fixed_wa_rbuf_2_R0_even", "fixed_wa_rbuf_2_R0_odd",
                     "fixed_wa_rbuf_2_MY_even", "fixed_wa_rbuf_2_MY_odd"]
    for name in fixed:
        assert f"  {KIT_BUFFER} {name}_left (" in text
        assert f"  {KIT_BUFFER} {name}_right (" in text


def test_command_writes_the_committed_netlist(tmp_path, capsys):
    out = tmp_path / "rowtest.v"
    assert rowtest.main([*DRAWN, "--out", str(out)]) == 0
    assert out.read_text() == (ROOT / "rtl" / "rowtest.v").read_text()
    capsys.readouterr()
    assert rowtest.main(["--count", str(out)]) == 0
    # six of each buffer (two free, four fixed); wa_cmp42_1 two free and four fixed, with two wa_rbuf_2
    # restoring C and COUT after the free pair and eight after the fixed chain
    assert len(capsys.readouterr().out.splitlines()) == 3 * 6 + 6 + 10


def test_free_path_kept():
    names = [name for _, name in instances(verilog(["wa_rbuf_2"]))]
    assert "u_wa_rbuf_2_0" in names and "u_wa_rbuf_2_1" in names


# cells with several pins

def test_compressor_free_path():
    netlist = Netlist(verilog(["wa_cmp42_1"]), catalog.PATH)
    first, second = "u_wa_cmp42_1_0", "u_wa_cmp42_1_1"
    assert netlist.net(first, "C") == netlist.net(second, "P1")
    assert netlist.net(first, "COUT") == netlist.net(second, "P3")
    assert netlist.net(first, "S") == netlist.net(second, "P0")

    # every other input from a flop of its own through a kit buffer
    flops = []
    for name, pin in [(first, pin) for pin in ("P0", "P1", "P2", "P3", "CIN")] + [(second, "P2"), (second, "CIN")]:
        buffer, master = netlist.source(name, pin)
        assert master == KIT_BUFFER
        flop, master = netlist.source(buffer, "A")
        assert master == FLOP
        flops.append(flop)
    assert len(set(flops)) == 7

    # outputs of the second to capture flops, the NFS ones restored
    for pin, driver in (("S", KIT_BUFFER), ("C", "wa_rbuf_2"), ("COUT", "wa_rbuf_2")):
        buffer, master = netlist.load(second, pin)
        assert master == driver
        assert netlist.load(buffer, "X")[1] == FLOP


def test_compressor_fixed_chain_and_ports():
    text = verilog(["wa_cmp42_1"])
    netlist = Netlist(text, catalog.PATH)
    for orient in ("R0", "MY"):
        for site in ("even", "odd"):
            name = f"fixed_wa_cmp42_1_{orient}_{site}"
            assert netlist.source(name, "P0") == (f"{name}_left", KIT_BUFFER)
            assert netlist.load(name, "S") == (f"{name}_right", KIT_BUFFER)
            for pin in ("C", "COUT"):
                buffer, master = netlist.load(name, pin)
                assert master == "wa_rbuf_2" and netlist.load(buffer, "X")[1] == FLOP
    flops = [name for name, master in netlist.master.items() if master == FLOP]
    assert "input [23:0] din;" in text and "output [11:0] dout;" in text
    assert len(flops) == 24 + 12
    assert nfs_violations(text) == []


def test_fixed_names_that_fixed_tcl_looks_up_exist():
    text = verilog(["wa_mixed_1"], CATALOGUE)
    netlist = Netlist(text)
    names = fixed_tcl_names("wa_mixed_1")
    assert len(names) == 12
    for name in names:
        expected = KIT_BUFFER if name.endswith(("_left", "_right")) else "wa_mixed_1"
        assert netlist.master.get(name) == expected, name


def test_made_up_cell_takes_its_first_full_swing_pins():
    netlist = Netlist(verilog(["wa_mixed_1"], CATALOGUE))
    previous = ("chain_wa_mixed_1_launch", FLOP)
    for name in [f"fixed_wa_mixed_1_{orient}_{site}" for orient in ("R0", "MY") for site in ("even", "odd")]:
        assert netlist.source(f"{name}_left", "A") == previous
        assert netlist.source(name, "A") == (f"{name}_left", KIT_BUFFER)
        assert netlist.load(name, "X") == (f"{name}_right", KIT_BUFFER)
        assert netlist.source(name, "B")[1] == KIT_BUFFER
        assert netlist.load(name, "Y")[1] == "wa_rbuf_2"
        assert netlist.load(name, "Z")[1] == KIT_BUFFER
        previous = (f"{name}_right", KIT_BUFFER)
    assert netlist.load(previous[0], "X") == ("chain_wa_mixed_1_capture", FLOP)

    # free path: Y feeds the NFS-accepting B, X the input left, Z goes to a flop
    first, second = "u_wa_mixed_1_0", "u_wa_mixed_1_1"
    assert netlist.net(first, "Y") == netlist.net(second, "B")
    assert netlist.net(first, "X") == netlist.net(second, "A")
    assert netlist.load(first, "Z")[1] == KIT_BUFFER


def test_cell_with_only_nfs_inputs_is_fed_on_its_first():
    netlist = Netlist(verilog(["wa_restore2_1"], CATALOGUE))
    assert netlist.source("fixed_wa_restore2_1_R0_even", "A") == ("fixed_wa_restore2_1_R0_even_left", KIT_BUFFER)
    assert netlist.source("fixed_wa_restore2_1_R0_even", "B")[1] == KIT_BUFFER


def test_own_driver_before_the_capture_flops():
    netlist = Netlist(verilog(["wa_enc_1"], CATALOGUE))
    second = "u_wa_enc_1_1"
    for pin in ("N", "P", "M", "P2", "M2"):
        buffer, master = netlist.load(second, pin)
        assert master == "wa_clbuf_8"
        assert netlist.load(buffer, "X")[1] == FLOP

    # N, P and M feed the second instance, so P2 and M2 of the first are captured
    assert [netlist.load("u_wa_enc_1_0", pin)[1] for pin in ("P2", "M2")] == ["wa_clbuf_8"] * 2
    assert netlist.load("fixed_wa_enc_1_R0_odd", "N")[1] == KIT_BUFFER
    assert netlist.load("fixed_wa_enc_1_R0_odd", "M2")[1] == "wa_clbuf_8"


def test_own_driver_leaves_nfs_outputs_to_the_restorer(tmp_path):
    text = CATALOGUE.read_text().replace('[wa_mixed_1]\n', '[wa_mixed_1]\nrowtest_driver = "wa_clbuf_8"\n')
    path = tmp_path / "catalog.toml"
    path.write_text(text)
    netlist = Netlist(verilog(["wa_mixed_1"], path))
    assert netlist.load("u_wa_mixed_1_1", "Y")[1] == "wa_rbuf_2"
    assert netlist.load("u_wa_mixed_1_1", "X")[1] == "wa_clbuf_8"


@pytest.mark.parametrize("cell, message", [
    ("wa_pass_1", "wa_pass_1: no full-swing output"),
    ("wa_sink_1", "wa_sink_1: rowtest needs at least one input and one output"),
    ("wa_badpass_1", "wa_pass_1: a rowtest driver needs one input and one full-swing output"),
    ("wa_badvalue_1", "wa_badvalue_1: rowtest_driver must name a cell"),
])
def test_cells_rowtest_cannot_hold_are_refused(cell, message):
    with pytest.raises(RowtestError, match=message):
        verilog([cell], CATALOGUE)


def test_driver_missing_from_the_catalogue_is_refused():
    with pytest.raises(CatalogError, match="wa_clbuf_3 is not in the catalogue"):
        verilog(["wa_badname_1"], CATALOGUE)


def test_restorer_must_accept_nfs(tmp_path):
    text = CATALOGUE.read_text()
    restorer = 'A = { direction = "input", swing = "nfs", accepts = ["wa_mixed_1.Y", "wa_pass_1.X"] }'
    assert text.index(restorer) < text.index("[wa_clbuf_8]")
    path = tmp_path / "catalog.toml"
    path.write_text(text.replace(restorer, 'A = { direction = "input", swing = "fs" }', 1))
    with pytest.raises(RowtestError, match="wa_rbuf_2: its input does not accept NFS"):
        verilog(["wa_mixed_1"], path)
    assert verilog(["wa_enc_1"], path)


def test_missing_catalogue_fails(tmp_path):
    with pytest.raises(OSError):
        verilog(["wa_mixed_1"], tmp_path / "none.toml")


def test_no_cells_fails():
    with pytest.raises(RowtestError):
        verilog([])


def test_generator_refuses_its_own_nfs_mistake(monkeypatch):
    monkeypatch.setattr(rowtest, "second_inputs", lambda pins: {"P0": "C"})
    with pytest.raises(RowtestError, match="u_wa_cmp42_1_0.C meets u_wa_cmp42_1_1.P0"):
        verilog(["wa_cmp42_1"])


# the NFS rule on hand-written netlists

def test_nfs_nets_on_accepting_inputs_pass():
    assert nfs_violations(NETLIST.read_text()) == []


@pytest.mark.parametrize("old, new, problem", [
    (".P0(s1)", ".P0(c1)", "c1: NFS output first.C meets second.P0 (wa_cmp42_1)"),
    (".P2(a_fs)", ".P2(cout1)", "cout1: NFS output first.COUT meets second.P2 (wa_cmp42_1)"),
    ("drive_s (.A(s2)", "drive_s (.A(c2)", "c2: NFS output second.C meets drive_s.A (sg13g2_buf_1)"),
    (".D(c2_fs)", ".D(c2)", "c2: NFS output second.C meets capture_c.D (sg13g2_dfrbpq_1)"),
    ("wa_rbuf_2 restore_cout", "wa_clbuf_8 restore_cout",
     "cout2: NFS output second.COUT meets restore_cout.A (wa_clbuf_8)"),
    (".COUT(cout2)", ".COUT(c2)",
     "c2: NFS output second.C, second.COUT meets second.C (wa_cmp42_1), second.COUT (wa_cmp42_1)"),
    ("output x, y, z;", "output x, y, z, c2;", "c2: NFS output second.C meets port c2"),
])
def test_nfs_net_on_anything_else_fails(old, new, problem):
    text = NETLIST.read_text()
    assert old in text
    found = nfs_violations(text.replace(old, new, 1))
    assert len(found) == 1 and found[0].startswith(problem)


@pytest.mark.parametrize("old, new", [
    ("", None),
    (".CLK(clk), .D(c2_fs)", "clk, c2_fs"),
    ("restore_c (.A(c2), .X(c2_fs));", "restore_c (.A(c2), .X(c2_fs))"),
    ("wa_rbuf_2 restore_cout", "wa_rbuf_5 restore_cout"),
    (".A(cout2)", ".Z(cout2)"),
    (".P0(s1), .P1(c1)", ".P0(s1), .P0(c1)"),
    ("wa_rbuf_2 restore_cout", "wa_rbuf_2 restore_c"),
    ("endmodule", "endmodule\nmodule other (a);\n  input a;\nendmodule"),
    ("endmodule", "  assign x = s2_fs;\nendmodule"),
])
def test_garbled_netlist_fails(old, new):
    text = NETLIST.read_text()
    if new is None:
        text = old
    else:
        assert old in text
        text = text.replace(old, new, 1)
    with pytest.raises(NetlistError):
        nfs_violations(text)


def test_netlist_without_instances_fails():
    with pytest.raises(NetlistError, match="no instance"):
        nfs_violations("module empty (a);\n  input a;\nendmodule\n")


def test_nfs_check_without_its_catalogue_fails(tmp_path):
    with pytest.raises(OSError):
        nfs_violations(NETLIST.read_text(), tmp_path / "none.toml")


# the nets that the flow keeps untouched

def test_nfs_nets_are_those_an_nfs_output_drives():
    assert nfs_nets(NETLIST.read_text()) == ["c1", "c2", "cout1", "cout2"]


def test_nfs_nets_of_a_netlist_with_an_unknown_cell_fail():
    text = NETLIST.read_text().replace("wa_rbuf_2 restore_cout", "wa_rbuf_5 restore_cout", 1)
    with pytest.raises(NetlistError, match="wa_rbuf_5"):
        nfs_nets(text)


def test_nfs_nets_command(tmp_path, capsys):
    assert rowtest.main(["--nfs-nets", str(NETLIST)]) == 0
    assert capsys.readouterr().out.split() == ["c1", "c2", "cout1", "cout2"]
    assert rowtest.main(["--nfs-nets", str(tmp_path / "none.v")]) == 1
    garbled = tmp_path / "garbled.v"
    garbled.write_text(NETLIST.read_text().replace("endmodule", ""))
    assert rowtest.main(["--nfs-nets", str(garbled)]) == 1


def test_committed_rowtest_names_the_compressors_nfs_nets():
    found = nfs_nets((ROOT / "rtl" / "rowtest.v").read_text())
    assert found and all("wa_cmp42_1" in net for net in found)
