"""The rowtest block: every drawn cell between kit flip-flops, placed freely and fixed beside kit buffers."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from . import catalog
from .nfs import NetlistError, nfs_nets, nfs_violations

ROOT = Path(__file__).resolve().parents[1]
FLOP = "sg13g2_dfrbpq_1"
KIT_BUFFER = "sg13g2_buf_1"
RESTORER = "wa_rbuf_2"
DRIVER_KEY = "rowtest_driver"
ORIENTS = ("R0", "MY")
SITES = ("even", "odd")


class RowtestError(ValueError):
    pass


@dataclass
class Pins:
    name: str
    inputs: list
    outputs: list
    swing: dict
    driver: str
    accepts: dict

    def nfs(self, pins):
        return [pin for pin in pins if self.swing[pin] == "nfs"]

    def taking(self, output, pins):
        """Those of pins that accept an NFS output of this cell."""
        return [pin for pin in pins if f"{self.name}.{output}" in self.accepts.get(pin, ())]

    def full_swing(self, pins):
        return [pin for pin in pins if self.swing[pin] == "fs"]


def pins_of(name, path=catalog.PATH):
    """A catalogued cell's inputs and outputs in catalogue order, their swings, and the master that takes
    each full-swing output to its capture flop."""
    entry = catalog.cell(name, path)
    inputs = [pin for pin, info in entry["pins"].items() if info["direction"] == "input"]
    outputs = [pin for pin, info in entry["pins"].items() if info["direction"] == "output"]
    if not inputs or not outputs:
        raise RowtestError(f"{name}: rowtest needs at least one input and one output")
    swing = {pin: info["swing"] for pin, info in entry["pins"].items()}
    driver = entry.get(DRIVER_KEY, KIT_BUFFER)
    if not isinstance(driver, str):
        raise RowtestError(f"{name}: {DRIVER_KEY} must name a cell, not {driver!r}")
    accepts = {pin: info.get("accepts", []) for pin, info in entry["pins"].items()}
    return Pins(name, inputs, outputs, swing, driver, accepts)


def buffer_of(name, path, restoring=False):
    """Input and output of a catalogued buffer that can load an output of ours and drive a flop."""
    pins = pins_of(name, path)
    if len(pins.inputs) != 1 or len(pins.outputs) != 1 or pins.swing[pins.outputs[0]] != "fs":
        raise RowtestError(f"{name}: a rowtest driver needs one input and one full-swing output")
    if restoring and pins.swing[pins.inputs[0]] != "nfs":
        raise RowtestError(f"{name}: its input does not accept NFS, so it can't take an NFS output")
    return pins.inputs[0], pins.outputs[0]


def fixed_name(cell, orient, site):
    return f"fixed_{cell}_{orient}_{site}"


def second_inputs(pins):
    """The output of the first free instance that feeds each input of the second: NFS outputs go to
    inputs that accept them, then full-swing outputs to the inputs left, each in catalogue order."""
    fed = {}
    open_inputs = list(pins.inputs)
    for output in pins.nfs(pins.outputs):
        accepting = pins.taking(output, open_inputs)
        if accepting:
            fed[accepting[0]] = output
            open_inputs.remove(accepting[0])
    for output in pins.full_swing(pins.outputs):
        if open_inputs:
            fed[open_inputs.pop(0)] = output
    return fed


class Block:
    def __init__(self, path):
        self.path = path
        self.launches = 0
        self.captures = 0
        self.drivers = {KIT_BUFFER: ("A", "X")}

    def driver(self, pins, output):
        """Master, input and output of the buffer between an output of ours and its capture flop."""
        master = RESTORER if pins.swing[output] == "nfs" else pins.driver
        if master not in self.drivers:
            self.drivers[master] = buffer_of(master, self.path, restoring=master == RESTORER)
        return (master, *self.drivers[master])


class Section:
    def __init__(self, block, label):
        self.block = block
        self.label = label
        self.nets = []
        self.lines = []

    def net(self):
        self.nets.append(f"{self.label}_{len(self.nets)}")
        return self.nets[-1]

    def place(self, master, name, inputs, outputs):
        """An instance with its inputs on the given nets, and a new net on each output."""
        made = {pin: self.net() for pin in outputs}
        pins = ", ".join(f".{pin}({net})" for pin, net in [*inputs.items(), *made.items()])
        self.lines.append(f"  {master} {name} ({pins});")
        return made

    def launch(self, name):
        net = self.net()
        index = self.block.launches
        self.block.launches += 1
        self.lines.append(f"  {FLOP} {name} (.Q({net}), .CLK(clk), .D(din[{index}]), .RESET_B(rst_n));")
        return net

    def capture(self, name, net):
        index = self.block.captures
        self.block.captures += 1
        self.lines.append(f"  {FLOP} {name} (.Q(dout[{index}]), .CLK(clk), .D({net}), .RESET_B(rst_n));")

    def feed(self, launch, buffer):
        """A launch flop through a kit buffer, and the buffer's output net."""
        return self.place(KIT_BUFFER, buffer, {"A": self.launch(launch)}, ["X"])["X"]

    def drain(self, pins, output, net, prefix, suffix, capture):
        """An output of ours through its driver to a capture flop."""
        master, pin_in, pin_out = self.block.driver(pins, output)
        role = "kit" if master == KIT_BUFFER else "wa"
        driven = self.place(master, f"{prefix}_{role}_out{suffix}", {pin_in: net}, [pin_out])
        self.capture(capture, driven[pin_out])


def free_path(block, pins):
    """The cell twice, the second fed from the first where it can be, every other input from a flop of
    its own through a kit buffer, and every output left over to a capture flop."""
    section = Section(block, f"free_{pins.name}")
    single = len(pins.inputs) == 1 and len(pins.outputs) == 1
    fed = second_inputs(pins)

    def suffix(index, pin):
        return "" if single else f"_{index}_{pin}"

    # launches
    sources = {}
    for index in range(2):
        for pin in pins.inputs:
            if index == 0 or pin not in fed:
                sources[index, pin] = section.feed(f"{section.label}_launch{suffix(index, pin)}",
                                                   f"u_{pins.name}_kit_in{suffix(index, pin)}")

    # the cell twice
    inputs = {pin: sources[0, pin] for pin in pins.inputs}
    first = section.place(pins.name, f"u_{pins.name}_0", inputs, pins.outputs)
    inputs = {pin: first[fed[pin]] if pin in fed else sources[1, pin] for pin in pins.inputs}
    second = section.place(pins.name, f"u_{pins.name}_1", inputs, pins.outputs)

    # captures
    ends = [(0, pin, first[pin]) for pin in pins.outputs if pin not in fed.values()]
    ends += [(1, pin, second[pin]) for pin in pins.outputs]
    for index, pin, net in ends:
        section.drain(pins, pin, net, f"u_{pins.name}", suffix(index, pin),
                      f"{section.label}_capture{suffix(index, pin)}")
    return section


def fixed_chain(block, pins):
    """Four fixed instances chained through their first full-swing input and output, each between two
    kit buffers, with their other inputs and outputs on flops of their own."""
    full_outputs = pins.full_swing(pins.outputs)
    if not full_outputs:
        raise RowtestError(f"{pins.name}: no full-swing output to drive the kit buffer on the right of its "
                           "fixed instances")
    pin_out = full_outputs[0]

    # wa_rbuf_2 has only an NFS-accepting input, which a kit buffer can drive like any other
    pin_in = (pins.full_swing(pins.inputs) or pins.inputs)[0]

    section = Section(block, f"chain_{pins.name}")
    net = section.launch(f"{section.label}_launch")
    for orient in ORIENTS:
        for site in SITES:
            name = fixed_name(pins.name, orient, site)
            inputs = {}
            for pin in pins.inputs:
                if pin != pin_in:
                    inputs[pin] = section.feed(f"{section.label}_launch_{orient}_{site}_{pin}",
                                               f"{section.label}_kit_in_{orient}_{site}_{pin}")
            inputs[pin_in] = section.place(KIT_BUFFER, f"{name}_left", {"A": net}, ["X"])["X"]
            outputs = section.place(pins.name, name, {pin: inputs[pin] for pin in pins.inputs}, pins.outputs)
            net = section.place(KIT_BUFFER, f"{name}_right", {"A": outputs[pin_out]}, ["X"])["X"]
            for pin in pins.outputs:
                if pin != pin_out:
                    section.drain(pins, pin, outputs[pin], section.label, f"_{orient}_{site}_{pin}",
                                  f"{section.label}_capture_{orient}_{site}_{pin}")
    section.capture(f"{section.label}_capture", net)
    return section


def verilog(cells, path=catalog.PATH):
    """Structural Verilog: one free path and one fixed chain for each cell, each between flip-flops."""
    if not cells:
        raise RowtestError("rowtest needs at least one cell")
    block = Block(path)
    sections = []
    for cell in cells:
        pins = pins_of(cell, path)
        sections += [free_path(block, pins), fixed_chain(block, pins)]

    lines = ["// generated by python3 -m waprex.rowtest; regenerate it rather than editing it",
             "module rowtest (clk, rst_n, din, dout);",
             "  input clk;", "  input rst_n;", f"  input [{block.launches - 1}:0] din;",
             f"  output [{block.captures - 1}:0] dout;", ""]
    for section in sections:
        lines.append(f"  wire {', '.join(section.nets)};")
        lines += section.lines
        lines.append("")
    lines.append("endmodule")
    text = "\n".join(lines) + "\n"

    problems = nfs_violations(text, path)
    if problems:
        raise RowtestError("rowtest breaks the NFS rule: " + "; ".join(problems))
    return text


def instances(text):
    """(master, instance) of every wa_* instance in a structural Verilog text."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].startswith("wa_") and words[1] != "(":
            found.append((words[0], words[1]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m waprex.rowtest",
                                     description="write rowtest's Verilog or list its wa_* instances")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--out", type=Path, default=ROOT / "rtl" / "rowtest.v")
    parser.add_argument("--count", type=Path, help="list the wa_* instances of a netlist instead")
    parser.add_argument("--nfs-nets", type=Path, help="list the nets that an NFS output of a netlist drives instead")
    args = parser.parse_args(argv)
    if args.nfs_nets:
        if not args.nfs_nets.is_file():
            print(f"waprex.rowtest: {args.nfs_nets}: no such netlist", file=sys.stderr)
            return 1
        try:
            found = nfs_nets(args.nfs_nets.read_text())
        except NetlistError as error:
            print(f"waprex.rowtest: {args.nfs_nets}: {error}", file=sys.stderr)
            return 1
        print(" ".join(found))
        return 0
    if args.count:
        if not args.count.is_file():
            print(f"waprex.rowtest: {args.count}: no such netlist", file=sys.stderr)
            return 1
        found = instances(args.count.read_text())
        if not found:
            print(f"waprex.rowtest: {args.count}: no wa_* instance", file=sys.stderr)
            return 1
        for master, name in sorted(found):
            print(master, name)
        return 0
    if not args.cells:
        parser.error("name the cells")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(verilog(args.cells))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
