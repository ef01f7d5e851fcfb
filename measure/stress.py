"""Largest device voltage of a run, the worst forward-biased junction and the worst rail overshoot
after start-up."""

import sys

import numpy as np

from measure.netlist import read_deck
from measure.waves import MeasureError, figure

# the only devices whose gate may rise above the supply, and only while they conduct
SWITCH_CELL = "swpair"
SWITCH_SIDES = (("inp", "botp"), ("inn", "botn"))
CHANNEL_ON_V = 0.3
SUPPLY = "vdd"
GROUND = "0"


def node_voltage(waves, node, length):
    if node == "0":
        return np.zeros(length)
    key = f"v({node})"
    if key in waves:
        return waves[key]
    if node in waves:
        return waves[node]
    raise MeasureError(f"node {node} was not saved")


def switch_pair(deck):
    """(path, ports) of the one switch pair instance of the deck."""
    pairs = [(path, ports) for path, cell, ports in deck.blocks if cell == SWITCH_CELL]
    if len(pairs) != 1:
        raise MeasureError(f"{len(pairs)} instances of {SWITCH_CELL} in the deck, one expected")
    return pairs[0]


def sampling_switches(deck):
    """The sampling NMOS of each side of the one switch pair, found by their connections, as a tuple
    of each side's finger paths.

    An extracted switch pair has its devices renumbered while its nets keep the schematic's names,
    so the devices are matched by gate and channel nets rather than by name. The extraction writes
    a multi-finger device as parallel devices, which share gate, channel and bulk nets.
    """
    prefix, ports = switch_pair(deck)
    missing = [port for side in SWITCH_SIDES for port in side if port not in ports]
    if missing:
        raise MeasureError(f"{prefix}: {SWITCH_CELL} has no port {', '.join(missing)}")
    inside, outside = prefix + ".", set(ports.values())
    found = []
    for input_port, plate_port in SWITCH_SIDES:
        channel = {ports[input_port], ports[plate_port]}
        devices = {}
        for path, kind, nodes in deck.devices:
            if (kind == "n" and path.startswith(inside) and {nodes[0], nodes[2]} == channel
                    and nodes[1].startswith(inside) and nodes[1] not in outside):
                devices.setdefault((nodes[1], nodes[3]), []).append(path)
        if len(devices) != 1:
            names = ", ".join(fingers[0] for fingers in devices.values()) or "none"
            raise MeasureError(f"{prefix}: {len(devices)} sampling NMOS between {input_port} and "
                               f"{plate_port} with a gate inside the pair ({names}), one expected")
        found.append(tuple(*devices.values()))
    return tuple(found)


def switch_report(deck, log=None, name="stress"):
    """Find and log the sampling switches; every finger path of both."""
    switches = sampling_switches(deck)
    names = [fingers[0] if len(fingers) == 1 else f"{fingers[0]} ({len(fingers)} fingers)" for fingers in switches]
    print(f"{name}: sampling switches {' and '.join(names)}", file=log or sys.stderr)
    return tuple(path for fingers in switches for path in fingers)


def worst_voltage(devices, waves, exempt=()):
    """(value, device, pair, time) of the largest |V| over every pair of every device."""
    time = waves["time"]
    best = (-1.0, None, None, None)
    for path, kind, nodes in devices:
        volts = [node_voltage(waves, node, time.size) for node in nodes]
        if kind == "c":
            pairs = {"plates": volts[0] - volts[1]}
        else:
            drain, gate, source, bulk = volts
            pairs = {"gs": gate - source, "gd": gate - drain, "ds": drain - source}
            gate_bulk = gate - bulk
            if path in exempt:
                on = np.maximum(gate - source, gate - drain) > CHANNEL_ON_V
                gate_bulk = np.where(on, 0.0, gate_bulk)
            pairs["gb"] = gate_bulk
        for pair, values in pairs.items():
            index = int(np.argmax(np.abs(values)))
            value = float(abs(values[index]))
            if value > best[0]:
                best = (value, path, pair, float(time[index]))
    if best[1] is None:
        raise MeasureError("no device to judge")
    return best


def worst_junction(devices, waves, after):
    """(value, device, terminal, time) of the largest forward bias of a source or drain junction."""
    time = waves["time"]
    window = time >= after
    if not window.any():
        raise MeasureError(f"the run ends before {after} s")
    best = (-np.inf, None, None, None)
    for path, kind, nodes in devices:
        if kind == "c":
            continue
        drain, _, source, bulk = (node_voltage(waves, node, time.size)[window] for node in nodes)
        sign = 1.0 if kind == "n" else -1.0
        for terminal, values in (("drain", drain), ("source", source)):
            forward = sign * (bulk - values)
            index = int(np.argmax(forward))
            if forward[index] > best[0]:
                best = (float(forward[index]), path, terminal, float(time[window][index]))
    if best[1] is None:
        raise MeasureError("no MOS to judge")
    return best


def junction_report(devices, waves, after, log=None, name="stress"):
    """Log the worst forward junction and return its forward bias."""
    forward, path, terminal, instant = worst_junction(devices, waves, after)
    print(f"{name}: worst junction {path} {terminal} {forward:.4f} V forward at {instant:.4e} s",
          file=log or sys.stderr)
    return forward


def forward_figure(forward):
    """Figure of the junction rows: the worst forward bias, or zero when every junction is reversed."""
    return max(forward, 0.0)


def boosted_nodes(deck, switches):
    """Nodes held above the supply by design, found by their connections.

    Every node inside the switch pair that is none of its ports is boosted (the switch gates and
    Cb's top plates). Outside it, a PMOS well on neither the supply nor the device's own source or
    drain is a switched well (the flip-switch wells), which follows the output or the supply.
    """
    prefix, ports = switch_pair(deck)
    inside, outside = prefix + ".", set(ports.values())
    fingers = set(switches)
    nodes = set()
    for path, kind, terminals in deck.devices:
        if path in fingers:
            nodes.add(terminals[1])
        if path.startswith(inside):
            nodes.update(node for node in terminals if node not in outside)
        elif kind == "p" and terminals[3] not in (SUPPLY, terminals[0], terminals[2]):
            nodes.add(terminals[3])
    return nodes


def worst_overshoot(devices, waves, after, exempt=()):
    """(volts, node, side, time) of the largest excursion of any device node above the supply or
    below ground, nodes in exempt left out."""
    time = waves["time"]
    window = time >= after
    if not window.any():
        raise MeasureError(f"the run ends before {after} s")
    supply = node_voltage(waves, SUPPLY, time.size)[window]
    nodes = sorted({node for _, _, terminals in devices for node in terminals} - {SUPPLY, GROUND} - set(exempt))
    if not nodes:
        raise MeasureError("no node to judge")
    best = (-np.inf, None, None, None)
    for node in nodes:
        volts = node_voltage(waves, node, time.size)[window]
        for side, excursion in (("above vdd", volts - supply), ("below ground", -volts)):
            index = int(np.argmax(excursion))
            if excursion[index] > best[0]:
                best = (float(excursion[index]), node, side, float(time[window][index]))
    return best


def circuit_report(circuit, waves, after, log):
    """(largest device voltage, worst forward junction, sampling switch fingers) of a parsed deck."""
    switches = switch_report(circuit, log)
    value, path, pair, instant = worst_voltage(circuit.devices, waves, switches)
    print(f"stress: worst {path} {pair} {value:.4f} V at {instant:.4e} s", file=log)
    return value, junction_report(circuit.devices, waves, after, log), switches


def report(deck, waves, after, log=None):
    value, forward, _ = circuit_report(read_deck(deck), waves, after, log or sys.stderr)
    return value, forward


def overshoot_report(deck, waves, after, log=None):
    """Log the nodes left out and the worst overshoot of a deck; return the overshoot in volts."""
    circuit = read_deck(deck)
    return circuit_overshoot(circuit, sum(sampling_switches(circuit), ()), waves, after, log or sys.stderr)


def circuit_overshoot(circuit, switches, waves, after, log):
    """The same on a parsed deck whose sampling switch fingers are known."""
    boosted = boosted_nodes(circuit, switches)
    print(f"stress: left out of the overshoot as boosted: {' '.join(sorted(boosted))}", file=log)
    over, node, side, instant = worst_overshoot(circuit.devices, waves, after, boosted)
    print(f"stress: worst overshoot {node} {1e3 * over:.1f} mV {side} at {instant:.4e} s", file=log)
    return over


def figures(deck, waves, after):
    """Print vmax_v, vfwd_v and vover_mv, the figures of the stress, junction and overshoot rows."""
    circuit = read_deck(deck)
    vmax, forward, switches = circuit_report(circuit, waves, after, sys.stderr)
    over = circuit_overshoot(circuit, switches, waves, after, sys.stderr)
    figure("vmax_v", vmax)
    figure("vfwd_v", forward_figure(forward))
    figure("vover_mv", 1e3 * max(over, 0.0))
