"""Merge the parallel MOS fingers of a Magic-extracted netlist into one device each, give each HBT's
thermal node its starting guess, and name each merged MOS after its schematic device where exactly one
schematic device has its model, nodes, length and total width."""

import argparse
import os
import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
HBT_MODELS = ("npn13g2",)
SUMMED = ("w", "as", "ad", "ps", "pd", "ng")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
HEADER = "* merged by layout/merge_fingers.py from {source}: parallel MOS fingers as one device"
# The kit's npn13G2 heats itself (selft=1): its thermal node t carries the temperature rise. From the
# solver's default guess a Newton step can send that node to NaN ("The temperature limiting function
# received NaN"), and then every later step of the operating point fails. A guess of zero rise holds it
# during the first iterations only; the solution is the same, with self-heating on. Without it, 5 of
# 10 mismatch samples at ss_hot failed the operating point (runs/extraction_merge.md).
THERMAL_NOTE = "* starting guess of zero temperature rise at each HBT's thermal node (layout/merge_fingers.py)"


class MergeError(Exception):
    pass


def schematic_lines(path):
    """Logical lines of a schematic file: comments dropped, continuations joined."""
    try:
        with open(path, encoding="utf-8") as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise MergeError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for line in raw:
        if line.lstrip().startswith("*"):
            continue
        line = line.split("$ ")[0].split(";")[0].rstrip()
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def schematic_devices(paths, top):
    """Every MOS below subcircuit top of the schematic files, flattened as Magic names a drawn hierarchy:
    (name, model, drain, gate, source, bulk, length, width), with xi's device xa and net n as xi_xa and
    xi_n."""
    cells = {}
    current = None
    for path in paths:
        for line in schematic_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = cells.setdefault(words[1].lower(), ([w.lower() for w in words[2:] if "=" not in w], []))
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                current[1].append([w for w in words if "=" not in w] + [w for w in words if "=" in w])
    if top.lower() not in cells:
        raise MergeError(f"the schematic has no subcircuit '{top}'")
    devices = []

    def expand(cell, prefix, mapping, trail):
        ports, instances = cells[cell]
        for words in instances:
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            model, nodes = nodes[-1], nodes[:-1]
            actual = [mapping.get(node, prefix + node) for node in nodes]
            name = prefix + words[0].lower()
            if model in MOS_MODELS:
                values = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}
                if len(actual) != 4 or "w" not in values or "l" not in values:
                    raise MergeError(f"schematic MOS {name} needs four nodes, w and l")
                devices.append((name, model, *actual, number(values["l"]), number(values["w"])))
            elif model in cells and model not in trail:
                inner = dict(zip(cells[model][0], actual))
                expand(model, name + "_", inner, trail + (model,))

    expand(top.lower(), "", {port: port for port in cells[top.lower()][0]}, (top.lower(),))
    return devices


def device_key(model, drain, gate, source, bulk, length, width):
    return (model.lower(), gate.lower(), bulk.lower(), tuple(sorted((drain.lower(), source.lower()))),
            round(length * 1e9), round(width * 1e9))


def schematic_names(devices):
    """Schematic name of each device key that exactly one schematic MOS has."""
    names = {}
    for name, model, drain, gate, source, bulk, length, width in devices:
        key = device_key(model, drain, gate, source, bulk, length, width)
        names[key] = None if key in names else name
    return {key: name for key, name in names.items() if name}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise MergeError(f"not a number: '{text}'")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def mos_fields(line, where):
    """(name, drain, gate, source, bulk, model, {parameter: text}) of one MOS line."""
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    parameters = [word for word in words[1:] if "=" in word]
    if len(nodes) != 5 or words[1:6] != nodes:
        raise MergeError(f"{where}: a MOS needs four nodes and a model before its parameters: {line[:80]}")
    values = {}
    for parameter in parameters:
        key, _, text = parameter.partition("=")
        if not text or key.lower() in values:
            raise MergeError(f"{where}: garbled parameter '{parameter}'")
        values[key.lower()] = text
    values.setdefault("ng", "1")
    for key in SUMMED + ("l",):
        if key not in values:
            raise MergeError(f"{where}: MOS {words[0]} has no {key}")
        number(values[key])
    return words[0], nodes[0], nodes[1], nodes[2], nodes[3], nodes[4], values


def merge_lines(lines, source="netlist", schematic=None):
    """The netlist's lines with each group of parallel MOS fingers written as one device, and a nodeset of
    zero temperature rise for each HBT before its subcircuit's .ends. With schematic (device key: name, for
    the first subcircuit), each merged MOS whose key is there takes that name."""
    if any(line.lstrip().startswith("+") for line in lines):
        raise MergeError(f"{source}: continuation lines are not expected in Magic's netlist")
    output, groups, order, hbts = [], {}, [], []
    depth, subcircuits = 0, 0
    for number_, line in enumerate(lines, 1):
        where = f"{source}:{number_}"
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if depth:
                raise MergeError(f"{where}: .subckt inside a subcircuit")
            depth, subcircuits = 1, subcircuits + 1
            output.append(line)
            continue
        if keyword == ".ends":
            if not depth:
                raise MergeError(f"{where}: .ends without .subckt")
            names = (schematic or {}) if subcircuits == 1 else {}
            taken = {line.split()[0].lower() for line in output if line and line.split()}
            for key in order:
                output.extend(merged_device(groups[key], names, taken))
            if hbts:
                output.append(THERMAL_NOTE)
                output.extend(".nodeset " + " ".join(f"v({name}.t)=0" for name in hbts[index:index + 8])
                              for index in range(0, len(hbts), 8))
            groups, order, depth, hbts = {}, [], 0, []
            output.append(line)
            continue
        if depth and keyword.startswith("x") and len(words) > 5 and words[5].lower() in HBT_MODELS:
            hbts.append(words[0])
        if depth and keyword.startswith("x") and any(model in (word.lower() for word in words) for model in MOS_MODELS):
            name, drain, gate, source_, bulk, model, values = mos_fields(line, where)
            if model.lower() not in MOS_MODELS:
                raise MergeError(f"{where}: a MOS model stands among the nodes of {name}")
            others = tuple(sorted((key, text) for key, text in values.items() if key not in SUMMED))
            key = (model, gate, bulk, tuple(sorted((drain, source_))), others)
            if key not in groups:
                groups[key] = []
                order.append(key)
                output.append(None)
            groups[key].append((name, drain, gate, source_, bulk, model, values))
            continue
        output.append(line)
    if depth:
        raise MergeError(f"{source}: the last subcircuit has no .ends (truncated?)")
    if not subcircuits:
        raise MergeError(f"{source}: no subcircuit")
    return [line for line in output if line is not None]


def merged_device(fingers, names=None, taken=()):
    """One MOS line for parallel fingers; areas and perimeters follow the node that they sit on. The device
    takes its schematic name from names where its key is there and no other device has that name."""
    name, drain, gate, source, bulk, model, first = fingers[0]
    totals = {key: 0.0 for key in SUMMED}
    for _, finger_drain, _, _, _, _, values in fingers:
        swapped = finger_drain != drain
        totals["w"] += number(values["w"])
        totals["ng"] += number(values["ng"])
        totals["ad"] += number(values["as" if swapped else "ad"])
        totals["as"] += number(values["ad" if swapped else "as"])
        totals["pd"] += number(values["ps" if swapped else "pd"])
        totals["ps"] += number(values["pd" if swapped else "ps"])
    # The merged device keeps its finger count: the kit's model takes each finger's width, and with
    # it the gate resistance, from w / ng.
    parameters = []
    for key, text in first.items():
        parameters.append(f"{key}={totals[key]:.6g}" if key in SUMMED else f"{key}={text}")
    key = device_key(model, drain, gate, source, bulk, number(first["l"]), totals["w"])
    named = (names or {}).get(key)
    if named and named not in taken:
        name = named
        taken.add(named)
    device = " ".join([name, drain, gate, source, bulk, model] + parameters)
    if len(fingers) == 1 and name == fingers[0][0]:
        return [device]
    return [f"* {len(fingers)} fingers: " + " ".join(finger[0] for finger in fingers), device]


def mos_lines(lines):
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x") and len(words) > 5 and words[5].lower() in MOS_MODELS:
            yield words


def mos_width(lines):
    """Total MOS width of each model, in metres."""
    totals = {}
    for words in mos_lines(lines):
        width = next(number(word.split("=", 1)[1]) for word in words if word.lower().startswith("w="))
        totals[words[5].lower()] = totals.get(words[5].lower(), 0.0) + width
    return totals


def merge_file(source, target, schematic=()):
    try:
        with open(source, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MergeError(f"cannot read {source}: {error.strerror}") from None
    names = None
    if schematic:
        top = next((line.split()[1] for line in lines if line.split() and line.split()[0].lower() == ".subckt"
                    and len(line.split()) > 1), None)
        if top is None:
            raise MergeError(f"{source}: no subcircuit")
        names = schematic_names(schematic_devices(schematic, top))
    merged = merge_lines(lines, source, names)
    before, after = mos_width(lines), mos_width(merged)
    if before.keys() != after.keys() or any(abs(before[key] - after[key]) > 1e-12 for key in before):
        raise MergeError(f"{source}: MOS width changed in the merge ({before} against {after})")
    text = HEADER.format(source=os.path.basename(source)) + "\n" + "\n".join(merged) + "\n"
    temporary = target + ".part"
    with open(temporary, "w", encoding="utf-8") as handle:
        handle.write(text)
    os.replace(temporary, target)
    return len(list(mos_lines(lines))), len(list(mos_lines(merged)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="netlist written by signoff extract")
    parser.add_argument("target")
    parser.add_argument("--schematic", nargs="+", default=(), help="the cell's schematic files, to name devices")
    arguments = parser.parse_args(argv)
    if os.path.exists(arguments.target):
        os.remove(arguments.target)
    try:
        split, merged = merge_file(arguments.source, arguments.target, arguments.schematic)
    except MergeError as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.target}: {split} MOS fingers merged into {merged} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
