"""NFS inputs' figures in use, from a bench run, as ratios to the committed Liberty of the same corner."""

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

# figures the bench must print for each arc, in the units of their names
BENCH_FIGURES = ("slew_ns", "load_pf", "capacitance_ff", "capacitance_rise_ff", "capacitance_fall_ff", "energy_fj")
COMPARED = ("capacitance_ff", "capacitance_rise_ff", "capacitance_fall_ff", "energy_fj")

# ngspice prints a vector as "name = value", or "plot.name = value" with several plots
LINE = re.compile(r"^\s*(?:[A-Za-z_]\w*\.)?([A-Za-z_]\w*)\s*=\s*(\S+)")

# leakage of one input state, its levels as bits in the order of the cell's inputs
LEAKAGE = re.compile(r"leakage_pw_([01]+)")


class InUseError(ValueError):
    pass


def read_figures(text, names=BENCH_FIGURES):
    """The named figures, and every leakage_pw_BITS, that a bench printed."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or (match.group(1) not in names and not LEAKAGE.fullmatch(match.group(1))):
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


def leakage_states(bench):
    """Leakage of each state the bench held, by its bits."""
    found = {LEAKAGE.fullmatch(name).group(1): value for name, value in bench.items() if LEAKAGE.fullmatch(name)}
    if not found:
        raise InUseError("the bench printed no leakage_pw_BITS")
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


def liberty_cell(text, cell_name):
    try:
        return select_cell(parse_liberty(text), cell_name)
    except Exception as error:
        raise InUseError(f"the Liberty does not give cell {cell_name}: {error}") from error


def pin_figures(cell, pin_name, output_name, slew_ns, load_pf):
    """Capacitances of the pin, and rise plus fall energy of its arc to the output at one point."""
    cell_name = cell.args[0]
    try:
        pin = select_pin(cell, pin_name)
        output = select_pin(cell, output_name)
    except Exception as error:
        raise InUseError(f"{cell_name} has no pin {error}") from error
    where = f"{cell_name} pin {pin_name}"
    figures = {"capacitance_ff": _number(pin, "capacitance", where) * 1e3,
               "capacitance_rise_ff": _number(pin, "rise_capacitance", where) * 1e3,
               "capacitance_fall_ff": _number(pin, "fall_capacitance", where) * 1e3}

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


def state_of(cell, bits):
    """Liberty's when of an input state given as bits in the order of the cell's input pins."""
    inputs = [str(pin.args[0]) for pin in cell.get_groups("pin") if str(pin["direction"]).strip('"') == "input"]
    if len(bits) != len(inputs):
        raise InUseError(f"state {bits} has {len(bits)} levels, but {cell.args[0]} has {len(inputs)} inputs")
    return "&".join(pin if bit == "1" else f"!{pin}" for pin, bit in zip(inputs, bits))


def leakage_of(cell, state):
    leakages = [group for group in cell.get_groups("leakage_power") if str(group["when"]).strip('"') == state]
    if len(leakages) != 1:
        raise InUseError(f"{cell.args[0]} has {len(leakages)} leakage_power groups when {state}, not one")
    return _number(leakages[0], "value", f"{cell.args[0]} leakage when {state}")


def ratio(name, bench, liberty):
    """Bench over Liberty, and its factor, the ratio or its inverse, whichever is larger."""
    if not liberty > 0 or not bench > 0:
        raise InUseError(f"{name} is {bench:g} on the bench and {liberty:g} in the Liberty; a ratio needs both positive")
    return bench / liberty, max(bench / liberty, liberty / bench)


def compare(bench, cell, arcs):
    """Liberty's figures and the ratios of every arc's pin and of every leakage state, with the worst
    leakage state's as leakage_ratio and leakage_factor. Several arcs are told apart by their pin's
    name before each figure."""
    liberty, found = {}, {}
    for pin, output in arcs:
        prefix = f"{pin.lower()}_" if len(arcs) > 1 else ""
        figures = pin_figures(cell, pin, output, bench[f"{prefix}slew_ns"], bench[f"{prefix}load_pf"])
        for name in COMPARED:
            stem = prefix + name.rsplit("_", 1)[0]
            liberty[prefix + name] = figures[name]
            found[f"{stem}_ratio"], found[f"{stem}_factor"] = ratio(prefix + name, bench[prefix + name], figures[name])

    worst = None
    for bits, value in leakage_states(bench).items():
        liberty[f"leakage_pw_{bits}"] = leakage_of(cell, state_of(cell, bits))
        pair = ratio(f"leakage_pw_{bits}", value, liberty[f"leakage_pw_{bits}"])
        found[f"leakage_{bits}_ratio"], found[f"leakage_{bits}_factor"] = pair
        if worst is None or pair[1] > worst[1]:
            worst = pair
    found["leakage_ratio"], found["leakage_factor"] = worst
    return liberty, found


def arc_of(text):
    pin, _, output = text.partition(":")
    if not pin or not output:
        raise argparse.ArgumentTypeError(f"{text!r} is not PIN:OUTPUT")
    return pin, output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m waprex.inuse",
                                     description="compare a bench run of NFS inputs in use with the Liberty")
    parser.add_argument("cell")
    parser.add_argument("arcs", nargs="+", type=arc_of, metavar="PIN:OUTPUT")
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
        prefixes = [f"{pin.lower()}_" if len(args.arcs) > 1 else "" for pin, _ in args.arcs]
        bench = read_figures(bench_text, [prefix + name for prefix in prefixes for name in BENCH_FIGURES])
        liberty, found = compare(bench, liberty_cell(lib_text, args.cell), args.arcs)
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
