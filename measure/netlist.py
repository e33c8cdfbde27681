"""SPICE netlist reader and flattener, enough to locate every HBT of a run."""

import os
import re

HBT_CELLS = ("npn13g2", "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t")
GROUND_NAMES = ("0", "gnd")


class NetlistError(Exception):
    pass


class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.instances = []


class Device:
    """A leaf instance of the flattened netlist (an HBT, or a MOS where asked for)."""

    def __init__(self, path, cell, nodes):
        self.path = path
        self.cell = cell
        self.nodes = nodes

    @property
    def collector(self):
        return self.nodes[0]

    @property
    def emitter(self):
        return self.nodes[2]


def logical_lines(path, seen=None, title=True, skip=()):
    """Yield (file, line) with continuations joined, comments dropped, includes expanded.

    The first line of the top file is its title, as in ngspice; included files have none.
    """
    seen = set() if seen is None else seen
    real = os.path.realpath(path)
    if real in seen:
        return
    seen.add(real)
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            raw_lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None

    joined = []
    for number, line in enumerate(raw_lines):
        if number == 0 and title:
            continue
        stripped = _strip_comment(line)
        if not stripped.strip():
            continue
        if stripped.lstrip().startswith("+") and joined:
            joined[-1] += " " + stripped.lstrip()[1:]
        else:
            joined.append(stripped.strip())

    skipping = None
    for line in joined:
        lower = line.lower()
        words = lower.split()
        if skipping:
            if words[0] == skipping:
                skipping = None
            continue
        if words[0] == ".control":
            skipping = ".endc"
            continue
        if words[0] == ".lib" and len(words) == 2:
            skipping = ".endl"
            continue
        if words[0] in (".include", ".inc"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            if not os.path.isabs(target):
                target = os.path.join(os.path.dirname(path), target)
            if os.path.basename(target) in skip:
                continue
            yield from logical_lines(target, seen, title=False, skip=skip)
            continue
        yield path, line


def _strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    for marker in (";", "$ "):
        index = line.find(marker)
        if index >= 0:
            line = line[:index]
    return line


def _tokens(line):
    """Split on blanks, keeping {...}, '...' and name=value groups whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    tokens, current, depth, quote = [], "", 0, False
    for character in line:
        if character == "'" and depth == 0:
            quote = not quote
        elif character == "{" and not quote:
            depth += 1
        elif character == "}" and not quote:
            depth -= 1
        if character.isspace() and depth == 0 and not quote:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += character
    if current:
        tokens.append(current)
    return tokens


def _node_fields(tokens):
    fields = []
    for token in tokens[1:]:
        if "=" in token or token.lower() == "params:":
            break
        fields.append(token.lower())
    return fields


def parse(paths, skip=()):
    """Read netlist files into (subcircuits by name, top-level instances, global nodes)."""
    subcircuits = {}
    top = []
    global_nodes = set(GROUND_NAMES)
    stack = []
    for index, path in enumerate(paths):
        for source, line in logical_lines(path, title=index == 0, skip=skip):
            tokens = _tokens(line)
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                if len(tokens) < 2:
                    raise NetlistError(f"{source}: .subckt without a name")
                ports = [token.lower() for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
                stack.append(Subcircuit(tokens[1].lower(), ports))
            elif keyword == ".ends":
                if not stack:
                    raise NetlistError(f"{source}: .ends without .subckt")
                finished = stack.pop()
                subcircuits[finished.name] = finished
            elif keyword == ".global":
                global_nodes.update(token.lower() for token in tokens[1:])
            elif keyword.startswith("x"):
                fields = _node_fields(tokens)
                if len(fields) < 2:
                    raise NetlistError(f"{source}: instance without nodes: {line[:80]}")
                instance = (keyword, fields[:-1], fields[-1])
                (stack[-1].instances if stack else top).append(instance)
    if stack:
        raise NetlistError(f"subcircuit '{stack[-1].name}' has no .ends")
    return subcircuits, top, global_nodes


def flatten(paths, skip=(), flat_cells=(), cells=HBT_CELLS):
    """Return every instance of the leaf cells (by default the HBTs) of the netlist with ngspice's
    flattened node names.

    Include files whose base name is in skip are left out. Below an instance of a cell in
    flat_cells the names are those of its extracted netlist, where x1/n becomes x1_n.
    """
    subcircuits, top, global_nodes = parse(paths, skip)
    devices = []

    def node_name(node, prefix, mapping):
        if node in mapping:
            return mapping[node]
        if node in global_nodes:
            return "0" if node in GROUND_NAMES else node
        return prefix + node

    def expand(instances, prefix, mapping, trail, flat=False):
        for name, nodes, cell in instances:
            path = prefix + name
            actual = [node_name(node, prefix, mapping) for node in nodes]
            if cell in cells:
                devices.append(Device(path, cell, actual))
                continue
            definition = subcircuits.get(cell)
            if definition is None:
                continue
            if cell in trail:
                raise NetlistError(f"subcircuit '{cell}' instantiates itself ({path})")
            if len(definition.ports) != len(actual):
                raise NetlistError(
                    f"{path}: {len(actual)} nodes for '{cell}', which has {len(definition.ports)} ports"
                )
            inner = dict(zip(definition.ports, actual))
            separator = "_" if flat else "."
            expand(definition.instances, path + separator, inner, trail + (cell,), flat or cell in flat_cells)

    expand(top, "", {}, ())
    return devices


def run_netlists(folder):
    """Netlist files of a sign-off run folder: run.sp, plus cells.spice when it is not included."""
    run = os.path.join(folder, "run.sp")
    if not os.path.isfile(run):
        raise NetlistError(f"no netlist {run}")
    paths = [run]
    cells = os.path.join(folder, "cells.spice")
    if os.path.isfile(cells):
        included = {os.path.realpath(source) for source, _ in logical_lines(run)}
        if os.path.realpath(cells) not in included:
            paths.append(cells)
    return paths
