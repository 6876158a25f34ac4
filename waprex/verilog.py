"""Behavioural Verilog models of the cells, with specify delays from a Liberty file."""

import argparse
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from . import catalog
from .devices import SUPPLIES, NetlistError, read_cdl

ROOT = Path(__file__).resolve().parents[1]
PROGRAM = "python3 -m waprex.verilog"
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3, "ms": 1e6, "s": 1e9}
TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[&|^!~()]|\S)")
SENSE = {"positive_unate": "+=>", "negative_unate": "-=>"}


class VerilogError(ValueError):
    pass


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise VerilogError(f"{path}: no such Liberty file")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise VerilogError(f"{path}: cannot parse the Liberty ({error})") from None


def _text(value):
    return str(getattr(value, "value", value)).strip()


def time_scale(library):
    """Factor from the library's time unit to ns."""
    unit = library.get("time_unit")
    if unit is None:
        raise VerilogError("the Liberty has no time_unit")
    match = re.fullmatch(r"([0-9]*\.?[0-9]+)\s*(fs|ps|ns|us|ms|s)", _text(unit))
    if not match:
        raise VerilogError(f"cannot read the Liberty time_unit '{_text(unit)}'")
    return float(match.group(1)) * TIME_UNITS[match.group(2)]


def expression(text, inputs):
    """The Verilog form of a catalogue function and the pins it reads."""
    tokens = TOKEN.findall(text)
    used = []
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def operand():
        token = peek()
        if token in ("!", "~"):
            take()
            return "~" + operand()
        if token == "(":
            take()
            inner = chain()
            if take_if(")") is None:
                raise VerilogError(f"'{text}': unbalanced parentheses")
            return f"({inner})"
        if token is not None and re.fullmatch(r"[A-Za-z_]\w*", token):
            take()
            if token not in inputs:
                raise VerilogError(f"'{text}': {token} is not an input pin")
            if token not in used:
                used.append(token)
            return token
        raise VerilogError(f"'{text}': unexpected {token or 'end'}")

    def take_if(token):
        return take() if peek() == token else None

    # Liberty and Verilog rank & and ^ differently, so a group mixing
    # binary operators must be parenthesised to mean the same in both.
    def chain():
        parts = [operand()]
        operator = None
        while peek() in ("&", "|", "^"):
            if operator not in (None, peek()):
                raise VerilogError(f"'{text}': mixes {operator} and {peek()} without parentheses")
            operator = take()
            parts.append(operand())
        return f" {operator} ".join(parts)

    result = chain()
    if peek() is not None:
        raise VerilogError(f"'{text}': unexpected {peek()}")
    return result, used


MODEL_TOKEN = re.compile(r"\s*([A-Za-z_]\w*|[~&|^()]|\S)")


def assigns(text):
    """Output -> expression of every continuous assignment in a model written by write_model."""
    found = {}
    for name, body in re.findall(r"^\s*assign\s+(\w+)\s*=\s*([^;]*);", text, re.M):
        if name in found:
            raise VerilogError(f"{name} is assigned twice")
        found[name] = body.strip()
    if not found:
        raise VerilogError("the model assigns no output")
    return found


def evaluate(text, values):
    """0 or 1: a model's expression of ~, &, ^, | and parentheses at the given input values. Python ranks
    those operators as Verilog does, and write_model never mixes two of them without parentheses."""
    tokens = MODEL_TOKEN.findall(text)
    if not tokens or "".join(tokens) != re.sub(r"\s", "", text):
        raise VerilogError(f"'{text}': can't read the expression")
    for token in tokens:
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            if token not in values:
                raise VerilogError(f"'{text}': no value for {token}")
        elif token not in "~&|^()":
            raise VerilogError(f"'{text}': unexpected {token}")
    try:
        result = eval(" ".join(tokens), {"__builtins__": {}}, {k: int(bool(v)) for k, v in values.items()})
    except SyntaxError as error:
        raise VerilogError(f"'{text}': {error.msg}") from error
    return result & 1


def _named(group, kind, name):
    found = [g for g in group.get_groups(kind) if g.args and _text(g.args[0]) == name]
    if len(found) > 1:
        raise VerilogError(f"{name}: {len(found)} {kind} groups of that name in the Liberty")
    return found[0] if found else None


def _centre(table, where):
    values = table.get("values")
    if not values:
        raise VerilogError(f"{where}: no values")
    if not isinstance(values, list):
        values = [values]
    try:
        rows = [[float(word) for word in _text(row).replace("\\", "").split(",")] for row in values]
    except ValueError:
        raise VerilogError(f"{where}: values are not numbers") from None
    for axis, count in (("index_1", len(rows)), ("index_2", len(rows[0]))):
        index = table.get(axis)
        if index is not None and len(_text(index[0]).split(",")) != count:
            raise VerilogError(f"{where}: values do not match {axis}")
    if any(len(row) != len(rows[0]) for row in rows):
        raise VerilogError(f"{where}: rows of values differ in length")
    return rows[len(rows) // 2][len(rows[0]) // 2]


def arc(cell, output, related):
    """Rise and fall delay from one input to one output, in library units, and the path operator."""
    pin = _named(cell, "pin", output)
    where = f"{_text(cell.args[0])}: {related} to {output}"
    if pin is None:
        raise VerilogError(f"{_text(cell.args[0])}: no pin {output} in the Liberty")
    timings = [timing for timing in pin.get_groups("timing")
               if related in _text(timing.get("related_pin", "")).split()
               and _text(timing.get("timing_type", "combinational")).startswith("combinational")]
    if not timings:
        raise VerilogError(f"{where}: no timing arc")

    # state-dependent arcs are used only when the default arc is missing, then the slowest is taken
    default = [timing for timing in timings if timing.get("when") is None]
    timings = default or timings
    delays = []
    for table in ("cell_rise", "cell_fall"):
        tables = [group for timing in timings for group in timing.get_groups(table)]
        if not tables:
            raise VerilogError(f"{where}: no {table}")
        delays.append(max(_centre(group, f"{where} {table}") for group in tables))
    senses = {_text(timing.get("timing_sense", "non_unate")) for timing in timings}
    operator = SENSE.get(next(iter(senses)), "=>") if len(senses) == 1 else "=>"
    return delays[0], delays[1], operator


def module(name, library, ports=None, entry=None):
    if entry is None:
        entry = catalog.cell(name)
    if ports is None:
        ports = read_cdl(ROOT / "cells" / f"{name}.cdl", name).ports
    ports = [port for port in ports if port not in SUPPLIES]
    pins = entry["pins"]
    if set(ports) != set(pins):
        raise VerilogError(f"{name}: ports {ports} differ from the catalogue pins {list(pins)}")
    inputs = [port for port in ports if pins[port]["direction"] == "input"]
    outputs = [port for port in ports if pins[port]["direction"] == "output"]
    functions = entry["function"]
    if set(functions) != set(outputs):
        raise VerilogError(f"{name}: functions {list(functions)} differ from the outputs {outputs}")
    cell = _named(library, "cell", name)
    if cell is None:
        raise VerilogError(f"{name}: not in the Liberty")
    scale = time_scale(library)

    lines = [f"module {name} ({', '.join(ports)});"]
    lines += [f"  {pins[port]['direction']} {port};" for port in ports]
    paths = []
    for output in outputs:
        text, used = expression(functions[output], inputs)
        lines.append(f"  assign {output} = {text};")
        for related in (pin for pin in inputs if pin in used):
            rise, fall, operator = arc(cell, output, related)
            paths.append(f"    ({related} {operator} {output}) = ({rise * scale:.4f}, {fall * scale:.4f});")
    lines += ["", "  specify", *paths, "  endspecify", "endmodule"]
    return "\n".join(lines) + "\n"


def write_model(name, library, source, path, ports=None, entry=None):
    text = module(name, library, ports, entry)
    head = [f"// generated by {PROGRAM} from {Path(source).name}; do not edit",
            "`timescale 1ns/1ps", "`celldefine"]
    Path(path).write_text("\n".join(head) + "\n" + text + "`endcelldefine\n")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM,
                                     description="write Verilog models with specify delays from a Liberty file")
    parser.add_argument("cells", nargs="+", help="cell names")
    parser.add_argument("--lib", type=Path, action="append", required=True,
                        help="Liberty file; give one for each library, and each cell is taken from the one that holds it")
    parser.add_argument("--out", type=Path, required=True, help="directory for the models")
    arguments = parser.parse_args(argv)

    try:
        libraries = [(path, read_liberty(path)) for path in arguments.lib]
        arguments.out.mkdir(parents=True, exist_ok=True)
        for name in arguments.cells:
            holders = [(path, library) for path, library in libraries if _named(library, "cell", name) is not None]
            if len(holders) != 1:
                raise VerilogError(f"{name}: in {len(holders)} of the Liberty files given, not in exactly one")
            source, library = holders[0]
            path = arguments.out / f"{name}.v"
            text = write_model(name, library, source, path)
            count = sum("=>" in line for line in text.splitlines())
            print(f"{name}: wrote {path}, {count} specify path{'' if count == 1 else 's'}")
    except (VerilogError, catalog.CatalogError, NetlistError, OSError) as error:
        print(f"waprex.verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
