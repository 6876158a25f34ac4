import tomllib
from pathlib import Path

import pytest

from waprex.inuse import InUseError, liberty_figures, main, ratios, read_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LOG = (CASES / "inuse_run.txt").read_text()
LIB = (CASES / "inuse.lib").read_text()


def row_limit(name):
    with open(ROOT / "signoff" / "wa_sg13g2.toml", "rb") as stream:
        rows = [row for row in tomllib.load(stream)["spec"] if row["name"] == name]
    assert len(rows) == 1
    return rows[0]["max"]


def figures(**changes):
    bench = read_figures(LOG)
    liberty = liberty_figures(LIB, "wa_rbuf_2", "A", "X", bench["slew_ns"], bench["load_pf"])
    bench.update(changes)
    return bench, liberty


def test_case_gives_ratios_of_one():
    bench, liberty = figures()
    assert liberty == pytest.approx({"capacitance_ff": 4.5, "capacitance_rise_ff": 1.3, "capacitance_fall_ff": 7.7,
                                     "leakage_pw": 90.0, "energy_fj": 28.0})
    found = ratios(bench, liberty)
    assert found["energy_ratio"] == pytest.approx(1.0)
    assert found["leakage_factor"] == pytest.approx(1.0)


@pytest.mark.parametrize("figure, row", [("capacitance_ff", "rbuf2_inuse_capacitance"),
                                         ("leakage_pw", "rbuf2_inuse_leakage"),
                                         ("energy_fj", "rbuf2_inuse_energy")])
@pytest.mark.parametrize("scale, within", [(1.3499, True), (1.3501, False), (1 / 1.3499, True), (1 / 1.3501, False)])
def test_factor_just_past_the_row_fails_on_either_side(figure, row, scale, within):
    bench, liberty = figures()
    bench[figure] = liberty[figure] * scale
    stem = figure.rsplit("_", 1)[0]
    assert (ratios(bench, liberty)[f"{stem}_factor"] <= row_limit(row)) == within


@pytest.mark.parametrize("figure", ["capacitance_ff", "leakage_pw", "energy_fj"])
def test_zero_or_negative_figure_fails(figure):
    bench, liberty = figures()
    bench[figure] = -1.0
    with pytest.raises(InUseError, match="both positive"):
        ratios(bench, liberty)


@pytest.mark.parametrize("line, message", [("tran1.energy_fj = abc", "does not end in a number"),
                                           ("tran1.energy_fj = nan", "not a finite number"),
                                           ("tran1.energy_fj = 3.0e+01", "prints energy_fj twice")])
def test_garbled_bench_line_fails(line, message):
    with pytest.raises(InUseError, match=message):
        read_figures(LOG + line + "\n")


def test_missing_bench_figure_fails():
    text = "\n".join(line for line in LOG.splitlines() if "leakage_pw" not in line)
    with pytest.raises(InUseError, match="printed no leakage_pw"):
        read_figures(text)


@pytest.mark.parametrize("cut, message", [("      rise_capacitance : 0.0013;\n", "has no rise_capacitance"),
                                          ("      when : \"A\";\n", "0 leakage_power groups when A"),
                                          ("        related_pin : \"A\";\n", "0 internal_power groups from A")])
def test_missing_liberty_value_fails(cut, message):
    assert cut in LIB
    with pytest.raises(InUseError, match=message):
        liberty_figures(LIB.replace(cut, ""), "wa_rbuf_2", "A", "X", 0.174, 0.078)


@pytest.mark.parametrize("cell, pin", [("wa_rbuf_2", "B"), ("nokit_buf_1", "A")])
def test_missing_cell_or_pin_fails(cell, pin):
    with pytest.raises(InUseError):
        liberty_figures(LIB, cell, pin, "X", 0.174, 0.078)


def test_point_off_the_grid_fails():
    with pytest.raises(InUseError, match="not a point of the table's load index"):
        liberty_figures(LIB, "wa_rbuf_2", "A", "X", 0.174, 0.05)


def test_energy_is_rise_plus_fall_at_the_point():
    assert liberty_figures(LIB, "wa_rbuf_2", "A", "X", 0.0186, 0.078)["energy_fj"] == pytest.approx(10.2 + 14.2)


def test_command_prints_ratios(capsys):
    assert main(["wa_rbuf_2", "A", "X", "--log", str(CASES / "inuse_run.txt"), "--corner", "typ_1p20V_25C",
                 "--lib", str(CASES / "inuse.lib")]) == 0
    assert "energy_factor = 1\n" in capsys.readouterr().out


@pytest.mark.parametrize("missing", ["log", "lib"])
def test_command_fails_on_a_missing_file(tmp_path, missing, capsys):
    files = {"log": CASES / "inuse_run.txt", "lib": CASES / "inuse.lib"}
    files[missing] = tmp_path / "absent"
    assert main(["wa_rbuf_2", "A", "X", "--log", str(files["log"]), "--corner", "typ_1p20V_25C",
                 "--lib", str(files["lib"])]) == 1
    assert "absent" in capsys.readouterr().err


def test_command_without_a_corner_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert main(["wa_rbuf_2", "A", "X", "--log", str(CASES / "inuse_run.txt")]) == 1
    assert "no corner" in capsys.readouterr().err
