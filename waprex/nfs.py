"""The NFS rule on a structural netlist: an NFS output of ours meets only NFS-accepting inputs of ours."""

import re
from collections import defaultdict

from . import catalog

DECLARATIONS = ("input", "output", "inout", "wire")
IDENTIFIER = re.compile(r"[A-Za-z_]\w*")
CONNECTION = re.compile(r"\s*\.(\w+)\s*\(\s*([A-Za-z_]\w*(?:\s*\[\s*\d+\s*\])?|\d+\s*'\s*[A-Za-z]\s*\w+)?\s*\)\s*")
TIE = re.compile(r"1'[bhdoBHDO]([01])")


class NetlistError(ValueError):
    pass


def connections(text):
    """Port names, and (master, instance, {pin: net}) of every instance, of a structural Verilog text
    with one module and connections by name."""
    body = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    if len(re.findall(r"\bmodule\b", body)) != 1 or len(re.findall(r"\bendmodule\b", body)) != 1:
        raise NetlistError("the netlist must hold exactly one module")
    statements = re.sub(r"\bendmodule\b", " ", body).split(";")
    if statements[-1].strip():
        raise NetlistError(f"the netlist ends without a semicolon at '{statements[-1].strip()[:40]}'")

    ports = set()
    placed = []
    for statement in statements[:-1]:
        words = statement.split()
        if not words:
            continue
        if words[0] == "module":
            header = re.fullmatch(r"\s*module\s+\w+\s*(\((.*)\))?\s*", statement, re.S)
            if not header:
                raise NetlistError(f"can't read the module header '{statement.strip()[:60]}'")
            ports |= set(IDENTIFIER.findall(re.sub(r"\[[^]]*\]", " ", header.group(2) or ""))) - set(DECLARATIONS)
            continue
        if words[0] in DECLARATIONS:
            names = re.sub(r"\[\s*\d+\s*:\s*\d+\s*\]", " ", statement.split(None, 1)[1] if len(words) > 1 else "")
            names = [name.strip() for name in names.split(",")]
            if not all(IDENTIFIER.fullmatch(name) for name in names):
                raise NetlistError(f"can't read the declaration '{statement.strip()[:60]}'")
            if words[0] != "wire":
                ports |= set(names)
            continue
        instance = re.fullmatch(r"\s*(\w+)\s+(\w+)\s*\((.*)\)\s*", statement, re.S)
        if not instance:
            raise NetlistError(f"can't read the statement '{statement.strip()[:60]}'")
        master, name, listed = instance.groups()
        if any(name == other for _, other, _ in placed):
            raise NetlistError(f"{name} is placed twice")
        pins = {}
        for item in listed.split(",") if listed.strip() else []:
            match = CONNECTION.fullmatch(item)
            if not match or match.group(1) in pins:
                raise NetlistError(f"{name}: can't read the connection '{item.strip()}'")
            net = re.sub(r"\s", "", match.group(2)) if match.group(2) else None
            if net is not None and net[0].isdigit():
                tie = TIE.fullmatch(net)
                if not tie:
                    raise NetlistError(f"{name}: {match.group(1)} is tied to {net}, which is neither 0 nor 1")
                net = f"1'b{tie.group(1)}"
            pins[match.group(1)] = net
        placed.append((master, name, pins))
    if not placed:
        raise NetlistError("the netlist has no instance")
    return ports, placed


class _Ends:
    """Every net of a netlist with the (master, instance, pin) ends on it, and our cells' pins, after
    each wa_* master and its pins are found in the catalogue."""

    def __init__(self, text, path):
        self.ports, placed = connections(text)
        self.cells = {name: entry for name, entry in catalog.read(path).items() if name != "levels"}
        self.ends = defaultdict(list)
        for master, name, pins in placed:
            if master.startswith("wa_") and master not in self.cells:
                raise NetlistError(f"{name}: {master} is not in the catalogue")
            for pin, net in pins.items():
                if master in self.cells and pin not in self.cells[master]["pins"]:
                    raise NetlistError(f"{name}: {master} has no pin {pin}")
                if net is None:
                    continue
                if tied(net):
                    if self.info((master, name, pin)).get("direction") == "output":
                        raise NetlistError(f"{name}: output {pin} is tied to {net}")
                    continue
                self.ends[net].append((master, name, pin))

    def info(self, end):
        master, _, pin = end
        return self.cells[master]["pins"][pin] if master in self.cells else {}

    def nfs_output(self, end):
        info = self.info(end)
        return info.get("direction") == "output" and info.get("swing") == "nfs"

    def accepts(self, end, source):
        """Whether an end is an NFS-accepting input that takes the NFS output source."""
        master, _, pin = source
        return f"{master}.{pin}" in self.info(end).get("accepts", ())


def nfs_violations(text, path=catalog.PATH):
    """Each net on which an NFS output of ours meets anything but inputs of ours that accept it, as a
    line naming the net, the output and what it meets. A kit cell, a port, a full-swing input, an
    NFS-accepting input that does not name the output, and a second NFS output are all refused."""
    netlist = _Ends(text, path)
    problems = []
    for net, found in sorted(netlist.ends.items()):
        sources = [end for end in found if netlist.nfs_output(end)]
        if not sources:
            continue
        single = sources[0] if len(sources) == 1 else None
        refused = [end for end in found if end != single and not (single and netlist.accepts(end, single))]
        named = [f"{name}.{pin} ({master})" for master, name, pin in refused]
        if net.split("[")[0] in netlist.ports:
            named.append(f"port {net}")
        if named:
            outputs = ", ".join(f"{name}.{pin}" for _, name, pin in sources)
            problems.append(f"{net}: NFS output {outputs} meets {', '.join(named)}")
    return problems


def nfs_nets(text, path=catalog.PATH):
    """Nets driven by an NFS output of ours, in name order, which the flow must neither buffer nor resize."""
    netlist = _Ends(text, path)
    return sorted(net for net, found in netlist.ends.items() if any(netlist.nfs_output(end) for end in found))


def tied(net):
    return TIE.fullmatch(net) is not None
