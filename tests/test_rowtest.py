from pathlib import Path

from waprex.rowtest import KIT_BUFFER, instances, verilog

ROOT = Path(__file__).resolve().parents[1]
DRAWN = ["wa_rbuf_2", "wa_ckbuf_4", "wa_clbuf_8"]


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


def test_free_path_kept():
    names = [name for _, name in instances(verilog(["wa_rbuf_2"]))]
    assert "u_wa_rbuf_2_0" in names and "u_wa_rbuf_2_1" in names
