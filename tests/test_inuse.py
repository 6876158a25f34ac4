import tomllib
from pathlib import Path

import pytest

from waprex.inuse import InUseError, compare, leakage_of, liberty_cell, main, pin_figures, read_figures, state_of

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LOG = (CASES / "inuse_run.txt").read_text()
LIB = (CASES / "inuse.lib").read_text()


def row_limit(name):
    with open(ROOT / "signoff" / "wa_sg13g2.toml", "rb") as stream:
        rows = [row for row in tomllib.load(stream)["spec"] if row["name"] == name]
    assert len(rows) == 1
    return rows[0]["max"]


CELL = liberty_cell(LIB, "wa_rbuf_2")


def found(**changes):
    bench = read_figures(LOG)
    bench.update(changes)
    return compare(bench, CELL, [("A", "X")])


def test_case_gives_ratios_of_one():
    liberty, ratios = found()
    assert liberty == pytest.approx({"capacitance_ff": 4.5, "capacitance_rise_ff": 1.3, "capacitance_fall_ff": 7.7,
                                     "energy_fj": 28.0, "leakage_pw_1": 90.0})
    assert ratios["energy_ratio"] == pytest.approx(1.0)
    assert ratios["leakage_factor"] == pytest.approx(1.0)


@pytest.mark.parametrize("figure, factor, row", [("capacitance_ff", "capacitance_factor", "rbuf2_inuse_capacitance"),
                                                 ("leakage_pw_1", "leakage_factor", "rbuf2_inuse_leakage"),
                                                 ("energy_fj", "energy_factor", "rbuf2_inuse_energy")])
@pytest.mark.parametrize("scale, within", [(1.3499, True), (1.3501, False), (1 / 1.3499, True), (1 / 1.3501, False)])
def test_factor_just_past_the_row_fails_on_either_side(figure, factor, row, scale, within):
    liberty, _ = found()
    _, ratios = found(**{figure: liberty[figure] * scale})
    assert (ratios[factor] <= row_limit(row)) == within


@pytest.mark.parametrize("figure", ["capacitance_ff", "leakage_pw_1", "energy_fj"])
def test_zero_or_negative_figure_fails(figure):
    with pytest.raises(InUseError, match="both positive"):
        found(**{figure: -1.0})


@pytest.mark.parametrize("line, message", [("tran1.energy_fj = abc", "does not end in a number"),
                                           ("tran1.energy_fj = nan", "not a finite number"),
                                           ("tran1.energy_fj = 3.0e+01", "prints energy_fj twice")])
def test_garbled_bench_line_fails(line, message):
    with pytest.raises(InUseError, match=message):
        read_figures(LOG + line + "\n")


def test_missing_bench_figure_fails():
    text = "\n".join(line for line in LOG.splitlines() if "energy_fj" not in line)
    with pytest.raises(InUseError, match="printed no energy_fj"):
        read_figures(text)


def test_missing_leakage_state_fails():
    bench = read_figures("\n".join(line for line in LOG.splitlines() if "leakage" not in line))
    with pytest.raises(InUseError, match="printed no leakage_pw_BITS"):
        compare(bench, CELL, [("A", "X")])


def test_leakage_state_of_the_wrong_width_fails():
    with pytest.raises(InUseError, match="state 10 has 2 levels"):
        state_of(CELL, "10")


@pytest.mark.parametrize("cut, message", [("      rise_capacitance : 0.0013;\n", "has no rise_capacitance"),
                                          ("      when : \"A\";\n", "0 leakage_power groups when A"),
                                          ("        related_pin : \"A\";\n", "0 internal_power groups from A")])
def test_missing_liberty_value_fails(cut, message):
    assert cut in LIB
    with pytest.raises(InUseError, match=message):
        compare(read_figures(LOG), liberty_cell(LIB.replace(cut, ""), "wa_rbuf_2"), [("A", "X")])


def test_missing_cell_fails():
    with pytest.raises(InUseError, match="nokit_buf_1"):
        liberty_cell(LIB, "nokit_buf_1")


def test_missing_pin_fails():
    with pytest.raises(InUseError, match="has no pin"):
        pin_figures(CELL, "B", "X", 0.174, 0.078)


def test_point_off_the_grid_fails():
    with pytest.raises(InUseError, match="not a point of the table's load index"):
        pin_figures(CELL, "A", "X", 0.174, 0.05)


def test_energy_is_rise_plus_fall_at_the_point():
    assert pin_figures(CELL, "A", "X", 0.0186, 0.078)["energy_fj"] == pytest.approx(10.2 + 14.2)


def test_leakage_state_reads_its_own_group():
    assert leakage_of(CELL, state_of(CELL, "0")) != leakage_of(CELL, state_of(CELL, "1"))


def test_command_prints_ratios(capsys):
    assert main(["wa_rbuf_2", "A:X", "--log", str(CASES / "inuse_run.txt"), "--corner", "typ_1p20V_25C",
                 "--lib", str(CASES / "inuse.lib")]) == 0
    assert "energy_factor = 1\n" in capsys.readouterr().out


@pytest.mark.parametrize("missing", ["log", "lib"])
def test_command_fails_on_a_missing_file(tmp_path, missing, capsys):
    files = {"log": CASES / "inuse_run.txt", "lib": CASES / "inuse.lib"}
    files[missing] = tmp_path / "absent"
    assert main(["wa_rbuf_2", "A:X", "--log", str(files["log"]), "--corner", "typ_1p20V_25C",
                 "--lib", str(files["lib"])]) == 1
    assert "absent" in capsys.readouterr().err


def test_command_without_a_corner_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert main(["wa_rbuf_2", "A:X", "--log", str(CASES / "inuse_run.txt")]) == 1
    assert "no corner" in capsys.readouterr().err


# two NFS inputs of one cell, told apart by their pin names

PAIR = liberty_cell((CASES / "inuse_pair.lib").read_text(), "wa_pair_1")
PAIR_LOG = (CASES / "inuse_pair_run.txt").read_text()
PAIR_NAMES = [f"{pin}_{name}" for pin in ("a", "b") for name in
              ("slew_ns", "load_pf", "capacitance_ff", "capacitance_rise_ff", "capacitance_fall_ff", "energy_fj")]


def pair(**changes):
    bench = read_figures(PAIR_LOG, PAIR_NAMES)
    bench.update(changes)
    return compare(bench, PAIR, [("A", "X"), ("B", "X")])


def test_pair_reads_each_pin_at_its_own_point():
    liberty, ratios = pair()
    assert liberty["a_energy_fj"] == pytest.approx(4 + 8) and liberty["b_energy_fj"] == pytest.approx(10 + 50)
    assert liberty["leakage_pw_10"] == 40 and liberty["leakage_pw_01"] == 20
    assert all(value == pytest.approx(1.0) for value in ratios.values())


@pytest.mark.parametrize("scale, within", [(1.3499, True), (1.3501, False), (1 / 1.3499, True), (1 / 1.3501, False)])
@pytest.mark.parametrize("figure", ["a_capacitance_ff", "b_capacitance_ff", "a_energy_fj", "b_energy_fj"])
def test_pair_factor_just_past_the_limit_fails_on_either_side(figure, scale, within):
    liberty, _ = pair()
    _, ratios = pair(**{figure: liberty[figure] * scale})
    stem = figure.rsplit("_", 1)[0]
    assert (ratios[f"{stem}_factor"] <= 1.35) == within


@pytest.mark.parametrize("high, low", [("leakage_pw_01", "leakage_pw_10"), ("leakage_pw_10", "leakage_pw_01")])
def test_worst_leakage_state_wins_in_either_order(high, low):
    liberty, _ = pair()
    _, ratios = pair(**{high: liberty[high] * 1.5, low: liberty[low] / 1.2})
    assert ratios["leakage_factor"] == pytest.approx(1.5)
    assert ratios["leakage_ratio"] == pytest.approx(1.5)
    _, ratios = pair(**{high: liberty[high] / 1.5, low: liberty[low] * 1.2})
    assert ratios["leakage_factor"] == pytest.approx(1.5)
    assert ratios["leakage_ratio"] == pytest.approx(1 / 1.5)


@pytest.mark.parametrize("scale, within", [(1.3499, True), (1.3501, False), (1 / 1.3499, True), (1 / 1.3501, False)])
def test_pair_leakage_just_past_the_limit_fails_on_either_side(scale, within):
    _, ratios = pair(leakage_pw_11=80 * scale)
    assert (ratios["leakage_factor"] <= 1.35) == within


def test_pair_without_one_pins_figure_fails():
    text = "\n".join(line for line in PAIR_LOG.splitlines() if not line.startswith("b_energy_fj"))
    with pytest.raises(InUseError, match="printed no b_energy_fj"):
        read_figures(text, PAIR_NAMES)


@pytest.mark.parametrize("line, message", [("leakage_pw_11 = 8.0e+01x", "does not end in a number"),
                                           ("leakage_pw_11 = 9.0e+01", "prints leakage_pw_11 twice")])
def test_pair_garbled_leakage_line_fails(line, message):
    with pytest.raises(InUseError, match=message):
        read_figures(PAIR_LOG + line + "\n", PAIR_NAMES)


def test_pair_state_missing_from_the_liberty_fails():
    cut = (CASES / "inuse_pair.lib").read_text().replace('when : "A&B";', 'when : "A|B";')
    with pytest.raises(InUseError, match="0 leakage_power groups when A&B"):
        compare(read_figures(PAIR_LOG, PAIR_NAMES), liberty_cell(cut, "wa_pair_1"), [("A", "X"), ("B", "X")])


def test_pair_command_prints_each_pins_ratios(capsys):
    assert main(["wa_pair_1", "A:X", "B:X", "--log", str(CASES / "inuse_pair_run.txt"), "--corner", "typ_1p20V_25C",
                 "--lib", str(CASES / "inuse_pair.lib")]) == 0
    out = capsys.readouterr().out
    assert "a_energy_factor = 1\n" in out and "b_capacitance_factor = 1\n" in out and "leakage_factor = 1\n" in out


@pytest.mark.parametrize("arc", ["A", "A:", ":X"])
def test_arc_without_its_output_is_refused(arc):
    with pytest.raises(SystemExit):
        main(["wa_pair_1", arc, "--log", str(CASES / "inuse_pair_run.txt"), "--corner", "x"])
