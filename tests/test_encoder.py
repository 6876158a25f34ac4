import re
from pathlib import Path

import pytest

from waprex import catalog
from waprex.encoder import CASES, INPUTS, OUTPUTS, TableError, model_misses, read_table
from waprex.verilog import VerilogError, evaluate, expression

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "encoder_table1.sp"


def catalogue_model():
    """The assignments that waprex.verilog writes from wa_boothenc_1's catalogue functions. The cell
    is not drawn or characterised yet, so there is no verilog/wa_boothenc_1.v to run instead."""
    functions = catalog.cell("wa_boothenc_1")["function"]
    return "".join(f"  assign {name} = {expression(functions[name], INPUTS)[0]};\n" for name in OUTPUTS)


MODEL_TEXT = catalogue_model()


def coding(inputs):
    """The control that the digit -2*Y2IP1 + Y2I + Y2IM1 selects, worked out here from the digit."""
    digit = -2 * inputs["Y2IP1"] + inputs["Y2I"] + inputs["Y2IM1"]
    name = {0: "ZERO", 1: "PX", -1: "MX", 2: "P2X", -2: "M2X"}[digit]
    return {output: int(output == name) for output in OUTPUTS}


def test_case_file_is_the_radix4_coding_in_equation_order():
    rows = read_table()
    assert [tuple(row[0].values()) for row in rows] == [(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)]
    for inputs, outputs in rows:
        assert outputs == coding(inputs)
        assert sum(outputs.values()) == 1


def test_case_file_says_the_column_order():
    text = CASES.read_text()
    assert "Column order" in text and "Y2i-1, Y2i, Y2i+1" in text


def test_model_gives_every_row_of_the_table():
    assert model_misses(MODEL_TEXT, read_table()) == []


def test_model_with_two_inputs_swapped_misses_rows():
    swapped = re.sub(r"\bY2IP1\b", "@", MODEL_TEXT)
    swapped = re.sub(r"\bY2I\b", "Y2IP1", swapped).replace("@", "Y2I")
    assert len(model_misses(swapped, read_table())) == 4


@pytest.mark.parametrize("change", [
    lambda text: text.replace("0 1 0  0 1 0 0 0", "0 1 0  0 1 0 0"),
    lambda text: text.replace("0 1 0  0 1 0 0 0", "0 1 0  0 1 0 0 2"),
    lambda text: text.replace("1 1 1  1 0 0 0 0\n", ""),
    lambda text: text.replace("1 1 1  1 0 0 0 0", "1 1 0  0 0 0 1 0"),
    lambda text: "",
])
def test_garbled_case_file_fails(tmp_path, change):
    path = tmp_path / "cases.txt"
    path.write_text(change(CASES.read_text()))
    with pytest.raises(TableError):
        read_table(path)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_table(tmp_path / "none.txt")


def test_model_without_an_output_fails():
    text = re.sub(r"^\s*assign M2X = .*$", "", MODEL_TEXT, flags=re.M)
    with pytest.raises(VerilogError, match="M2X"):
        model_misses(text, read_table())


@pytest.mark.parametrize("expression, values", [
    ("A & B", {"A": 1}),
    ("A + B", {"A": 1, "B": 1}),
    ("A & (B", {"A": 1, "B": 1}),
    ("__import__", {}),
])
def test_garbled_model_expression_fails(expression, values):
    with pytest.raises(VerilogError):
        evaluate(expression, values)


def test_negation_keeps_verilog_meaning():
    assert evaluate("~(A ^ B) & ~(A ^ C)", {"A": 1, "B": 1, "C": 1}) == 1
    assert evaluate("~(A ^ B) & ~(A ^ C)", {"A": 1, "B": 0, "C": 1}) == 0
    assert evaluate("~A & ~B & C", {"A": 0, "B": 0, "C": 1}) == 1


def pwl_levels(line, times):
    """The level (0 or 1, with {vdd} as 1) of a pwl source at each time in ns."""
    points = re.findall(r"(\d+(?:\.\d+)?)n? (0|\{vdd\})", line.split("pwl(", 1)[1])
    found = []
    for at in times:
        level = None
        for time, value in points:
            if float(time) <= at:
                level = 0 if value == "0" else 1
        found.append(level)
    return found


def test_bench_applies_the_case_file_rows_in_order():
    text = BENCH.read_text()
    rows = read_table()
    middles = [5 * k + 2.5 for k in range(8)]
    sources = {name: next(line for line in text.splitlines() if line.startswith(f"V{key} "))
               for name, key in (("Y2IM1", "a"), ("Y2I", "b"), ("Y2IP1", "c"))}
    for name, line in sources.items():
        assert pwl_levels(line, middles) == [row[0][name] for row in rows], name
    wanted = sorted(int(k) for k in re.findall(r"let want\[(\d+)\] = 1", text))
    assert wanted == [5 * k + OUTPUTS.index(name) for k, (_, out) in enumerate(rows)
                      for name, value in out.items() if value]
