"""Flat list of the MOS and MIM instances of an ngspice deck, with ngspice's node names."""

import collections
import os
import re

from measure.waves import MeasureError

MOS_TYPES = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
CAP_TYPES = {"cap_cmim": 2, "cap_rfcmim": 3}
PASSIVE_TYPES = {"cparasitic", "rparasitic", "rppd", "rsil", "rhigh", "ntap1", "ptap1"}
GROUND = {"0", "gnd"}

# ideal elements and cards that hold no device to judge
PLAIN_ELEMENTS = set("bcefghiklrsvw")
PLAIN_CARDS = {
    ".ac", ".csparam", ".dc", ".end", ".four", ".func", ".ic", ".meas", ".measure", ".model", ".nodeset",
    ".noise", ".op", ".option", ".options", ".param", ".plot", ".print", ".probe", ".pz", ".save", ".sens",
    ".temp", ".tf", ".title", ".tran", ".width",
}

Deck = collections.namedtuple("Deck", "devices blocks")


def logical_lines(path, seen=None, title=False):
    """Lines of a deck with continuations joined and comments dropped, following local includes."""
    seen = set() if seen is None else seen
    real = os.path.realpath(path)
    if real in seen:
        return []
    seen.add(real)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    lines = []
    with open(path, errors="replace") as handle:
        if title:
            handle.readline()
        for raw in handle:
            line = raw.rstrip("\n")
            stripped = line.strip()
            if not stripped or stripped.startswith("*"):
                continue
            line = re.split(r"\s[$;]|^\s*[$;]", line)[0].rstrip()
            if stripped.startswith("+"):
                if not lines:
                    raise MeasureError(f"{path}: continuation with no line before it")
                lines[-1] += " " + line.strip()[1:]
                continue
            lines.append(line.strip())

    expanded = []
    kit = os.path.realpath(os.environ.get("PDK_ROOT", "/opt/pdk"))
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head not in (".include", ".inc", ".lib"):
            expanded.append(line)
            continue
        if len(words) < 2:
            raise MeasureError(f"{path}: {line!r} names no file")
        target = words[1].strip("'\"")
        if not os.path.isabs(target):
            target = os.path.join(os.path.dirname(path), target)
        if os.path.realpath(target).startswith(kit + os.sep):
            continue
        if head == ".lib":
            raise MeasureError(f"{path}: {line!r} is a library outside the kit, which is not read")
        expanded.extend(logical_lines(target, seen))
    return expanded


def split_words(line):
    """Words of a line in lower case, with 'key = value' and braced or quoted expressions kept whole."""
    line = re.sub(r"\s*=\s*", "=", line.lower())
    return re.findall(r"(?:[^\s{}']+|\{[^}]*\}|'[^']*')+", line)


def parse(lines):
    """Subcircuit definitions and top-level instances."""
    subckts, top = {}, []
    current = None
    in_control = False
    for line in lines:
        words = split_words(line)
        head = words[0]
        if head == ".control":
            in_control = True
        elif head == ".endc":
            in_control = False
        elif in_control:
            continue
        elif head == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit inside a subcircuit: {line}")
            if len(words) < 2:
                raise MeasureError(f"subcircuit with no name: {line}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = {"ports": ports, "instances": []}
            subckts[words[1]] = current
        elif head == ".ends":
            if current is None:
                raise MeasureError(f".ends with no subcircuit open: {line}")
            current = None
        elif head.startswith("."):
            if head not in PLAIN_CARDS:
                raise MeasureError(f"card not understood: {line}")
        elif head.startswith("x"):
            (current["instances"] if current else top).append(instance(words, line))
        elif head[0] not in PLAIN_ELEMENTS:
            raise MeasureError(f"element not understood: {line}")
    if current is not None:
        raise MeasureError("a subcircuit has no .ends")
    return subckts, top


def instance(words, line):
    """(name, nodes, cell) of an X line whose parameters all come after the cell."""
    plain = list(words)
    while plain and ("=" in plain[-1] or plain[-1] == "params:"):
        plain.pop()
    if len(plain) < 3 or any("=" in word or word == "params:" for word in plain):
        raise MeasureError(f"instance line not understood: {line}")
    return plain[0], plain[1:-1], plain[-1]


def flatten(subckts, top):
    """Every MOS and MIM as (path, kind, nodes), kind 'n', 'p' or 'c', and every subcircuit
    instance as (path, cell, {port: node})."""
    devices, blocks = [], []

    def walk(instances, prefix, mapping, above):
        for name, nodes, cell in instances:
            path = prefix + name
            outer = [mapping.get(node, node if node in GROUND else prefix + node) for node in nodes]
            outer = ["0" if node in GROUND else node for node in outer]
            if cell in MOS_TYPES:
                if len(outer) != 4:
                    raise MeasureError(f"{path}: a MOS needs four nodes")
                devices.append((path, MOS_TYPES[cell], outer))
            elif cell in CAP_TYPES:
                if len(outer) != CAP_TYPES[cell]:
                    raise MeasureError(f"{path}: {cell} needs {CAP_TYPES[cell]} nodes")
                devices.append((path, "c", outer[:2]))
            elif cell in PASSIVE_TYPES:
                continue
            elif cell in subckts:
                if cell in above:
                    raise MeasureError(f"{path}: {cell} contains itself")
                definition = subckts[cell]
                if len(definition["ports"]) != len(outer):
                    raise MeasureError(f"{path}: {len(outer)} nodes for {len(definition['ports'])} ports of {cell}")
                inner = dict(zip(definition["ports"], outer))
                blocks.append((path, cell, inner))
                walk(definition["instances"], path + ".", inner, above | {cell})
            else:
                raise MeasureError(f"{path}: cell {cell} is neither defined nor a known kit device")

    walk(top, "", {}, frozenset())
    return devices, blocks


def read_deck(path):
    """Devices and subcircuit instances of a deck whose first line is its title."""
    devices, blocks = flatten(*parse(logical_lines(path, title=True)))
    if not devices:
        raise MeasureError(f"{path}: no MOS or MIM found")
    return Deck(devices, blocks)


def devices_of_deck(path):
    return read_deck(path).devices
