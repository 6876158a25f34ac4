"""Table I of the reference's Booth coding as the project's case file, and the model run over it."""

from pathlib import Path

from .verilog import VerilogError, assigns, evaluate

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "encoder_table1.txt"
INPUTS = ("Y2IM1", "Y2I", "Y2IP1")
OUTPUTS = ("ZERO", "PX", "MX", "P2X", "M2X")


class TableError(ValueError):
    pass


def read_table(path=CASES):
    """Rows of the case file as (inputs, outputs), each a dict of 0 and 1, in the file's order."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != len(INPUTS) + len(OUTPUTS) or any(word not in ("0", "1") for word in text):
            raise TableError(f"{path}:{number}: a row is three inputs and five outputs of 0 or 1: '{line.strip()}'")
        bits = [int(word) for word in text]
        rows.append((dict(zip(INPUTS, bits[:3])), dict(zip(OUTPUTS, bits[3:]))))
    if len(rows) != 8 or len({tuple(row[0].values()) for row in rows}) != 8:
        raise TableError(f"{path}: Table I has eight rows, one for each input group, and the file holds {len(rows)}")
    return rows


def model_misses(model_text, rows):
    """Rows whose outputs the Verilog model gives otherwise, as lines."""
    expressions = assigns(model_text)
    missing = [name for name in OUTPUTS if name not in expressions]
    if missing:
        raise VerilogError(f"the model assigns no {', '.join(missing)}")
    misses = []
    for inputs, outputs in rows:
        got = {name: evaluate(expressions[name], inputs) for name in OUTPUTS}
        if got != outputs:
            misses.append(f"{inputs}: model {got}, table {outputs}")
    return misses
