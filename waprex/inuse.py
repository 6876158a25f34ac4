"""An NFS input's figures in use, from a bench run, as ratios to the committed Liberty of the same corner."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from . import catalog

ROOT = Path(__file__).resolve().parents[1]

# figures the bench must print, in the units of its names
BENCH_FIGURES = ("slew_ns", "load_pf", "capacitance_ff", "capacitance_rise_ff", "capacitance_fall_ff",
                 "leakage_pw", "energy_fj")

# ngspice prints a vector as "name = value", or "plot.name = value" with several plots
LINE = re.compile(r"^\s*(?:[A-Za-z_]\w*\.)?([A-Za-z_]\w*)\s*=\s*(\S+)")


class InUseError(ValueError):
    pass


def read_figures(text, names=BENCH_FIGURES):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError as error:
            raise InUseError(f"bench line {line.strip()!r} does not end in a number") from error
        if not math.isfinite(value):
            raise InUseError(f"bench line {line.strip()!r} is not a finite number")
        if name in found and not math.isclose(found[name], value, rel_tol=1e-9):
            raise InUseError(f"the bench prints {name} twice, as {found[name]:g} and {value:g}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise InUseError(f"the bench printed no {', '.join(missing)}")
    return found


def _index_of(values, wanted, what):
    for index, value in enumerate(values):
        if math.isclose(value, wanted, rel_tol=1e-6, abs_tol=1e-9):
            return index
    raise InUseError(f"{wanted:g} is not a point of the table's {what} index")


def _number(group, name, where):
    value = group[name]
    if value is None:
        raise InUseError(f"{where} has no {name}")
    try:
        return float(value)
    except (TypeError, ValueError) as error:
        raise InUseError(f"{where}: {name} is {value!r}, not a number") from error


def liberty_figures(text, cell_name, pin_name, output_name, slew_ns, load_pf, when=None):
    """Capacitances of the pin, leakage with it high, and rise plus fall energy of its arc at one point."""
    try:
        library = parse_liberty(text)
        cell = select_cell(library, cell_name)
    except Exception as error:
        raise InUseError(f"the Liberty does not give cell {cell_name}: {error}") from error
    try:
        pin = select_pin(cell, pin_name)
        output = select_pin(cell, output_name)
    except Exception as error:
        raise InUseError(f"{cell_name} has no pin {error}") from error
    where = f"{cell_name} pin {pin_name}"
    figures = {"capacitance_ff": _number(pin, "capacitance", where) * 1e3,
               "capacitance_rise_ff": _number(pin, "rise_capacitance", where) * 1e3,
               "capacitance_fall_ff": _number(pin, "fall_capacitance", where) * 1e3}

    state = when or pin_name
    leakages = [group for group in cell.get_groups("leakage_power") if str(group["when"]).strip('"') == state]
    if len(leakages) != 1:
        raise InUseError(f"{cell_name} has {len(leakages)} leakage_power groups when {state}, not one")
    figures["leakage_pw"] = _number(leakages[0], "value", f"{cell_name} leakage when {state}")

    powers = [group for group in output.get_groups("internal_power")
              if str(group["related_pin"]).strip('"') == pin_name]
    if len(powers) != 1:
        raise InUseError(f"{cell_name} pin {output_name} has {len(powers)} internal_power groups from {pin_name}")
    energy = 0.0
    for kind in ("rise_power", "fall_power"):
        tables = powers[0].get_groups(kind)
        if len(tables) != 1:
            raise InUseError(f"{cell_name} {pin_name} to {output_name} has no single {kind} table")
        try:
            slews = [float(v) for v in tables[0].get_array("index_1").ravel()]
            loads = [float(v) for v in tables[0].get_array("index_2").ravel()]
            values = tables[0].get_array("values")
        except Exception as error:
            raise InUseError(f"{cell_name} {pin_name} to {output_name}: garbled {kind} table") from error
        row, column = _index_of(slews, slew_ns, "slew"), _index_of(loads, load_pf, "load")
        try:
            energy += float(values[row][column]) * 1e3
        except (IndexError, TypeError, ValueError) as error:
            raise InUseError(f"{cell_name} {pin_name} to {output_name}: {kind} has no value at that point") from error
    figures["energy_fj"] = energy
    return figures


def ratios(bench, liberty):
    """Each figure's ratio, bench over Liberty, and its factor, the ratio or its inverse, whichever is larger."""
    found = {}
    for name in ("capacitance_ff", "capacitance_rise_ff", "capacitance_fall_ff", "leakage_pw", "energy_fj"):
        if not liberty[name] > 0 or not bench[name] > 0:
            raise InUseError(f"{name} is {bench[name]:g} on the bench and {liberty[name]:g} in the Liberty; "
                             f"a ratio needs both positive")
        stem = name.rsplit("_", 1)[0]
        ratio = bench[name] / liberty[name]
        found[f"{stem}_ratio"] = ratio
        found[f"{stem}_factor"] = max(ratio, 1 / ratio)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m waprex.inuse",
                                     description="compare a bench run of an NFS input in use with the Liberty")
    parser.add_argument("cell")
    parser.add_argument("pin")
    parser.add_argument("output")
    parser.add_argument("--when", help="leakage state with the pin high (default: the pin's name)")
    parser.add_argument("--log", type=Path, help="bench output (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--corner", help="corner name (default: $SIGNOFF_CORNER)")
    parser.add_argument("--lib", type=Path, help="Liberty (default: the committed one of the cell's library)")
    args = parser.parse_args(argv)

    try:
        corner = args.corner or os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise InUseError("no corner: give --corner or run under signoff")
        log = args.log
        if log is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise InUseError("no bench output: give --log or run under signoff")
            log = Path(folder) / "run.log"
        lib = args.lib
        if lib is None:
            try:
                library = catalog.cell(args.cell)["library"]
            except (catalog.CatalogError, KeyError) as error:
                raise InUseError(f"{args.cell}: no library in the catalogue") from error
            lib = ROOT / "lib" / corner / f"{library}.lib"
        try:
            bench_text, lib_text = log.read_text(), lib.read_text()
        except OSError as error:
            raise InUseError(f"{error.filename}: {error.strerror}") from error
        bench = read_figures(bench_text)
        liberty = liberty_figures(lib_text, args.cell, args.pin, args.output, bench["slew_ns"], bench["load_pf"],
                                  args.when)
        found = ratios(bench, liberty)
    except InUseError as error:
        print(f"waprex.inuse: {error}", file=sys.stderr)
        return 1
    for name, value in liberty.items():
        print(f"liberty_{name} = {value:.6g}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
