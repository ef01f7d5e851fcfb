"""Capacitance of every MIM unit of the switch pair, grouped by the nets that each unit joins."""

import argparse
import os
import sys

from measure.netlist import devices_of_deck
from measure.waves import MeasureError, command, figure, run_dir

GROUPS = {
    "cs_p": ("topp", "botp"),
    "cs_n": ("topn", "botn"),
    "cb_p": ("xdut.cbtopp", "cbbotp"),
    "cb_n": ("xdut.cbtopn", "cbbotn"),
}


def shown_capacitances(path):
    """Values of 'show c : capacitance', keyed by the capacitor's lower-case name (c.PATH.c1)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    values, names = {}, None
    with open(path, errors="replace") as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0] == "device":
                names = words[1:]
            elif words[0] == "capacitance" and names is not None:
                if len(words) - 1 != len(names):
                    raise MeasureError(f"{path}: {len(names)} devices but {len(words) - 1} values")
                for name, text in zip(names, words[1:]):
                    try:
                        values[name.lower()] = float(text)
                    except ValueError:
                        raise MeasureError(f"{path}: capacitance {text!r} is not a number")
                names = None
    if not values:
        raise MeasureError(f"{path}: no capacitance table")
    return values


def unit_values(devices, values):
    """Group name to [(path, farads)] for every cap_cmim between a group's two nets."""
    groups = {name: [] for name in GROUPS}
    for path, kind, nodes in devices:
        if kind != "c":
            continue
        key = f"c.{path}.c1"
        if key not in values:
            raise MeasureError(f"{path}: no capacitance shown")
        for name, nets in GROUPS.items():
            if set(nodes) == set(nets):
                groups[name].append((path, values[key]))
    for name, units in groups.items():
        if len(units) < 2:
            raise MeasureError(f"{name}: {len(units)} units found")
    return groups


def spread_pct(farads):
    """Largest minus smallest unit, as a share of the mean, in %."""
    mean = sum(farads) / len(farads)
    return 100 * (max(farads) - min(farads)) / mean


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.parse_args(argv)
    folder = run_dir()
    values = shown_capacitances(os.path.join(folder, "run.log"))
    groups = unit_values(devices_of_deck(os.path.join(folder, "run.sp")), values)
    for name, units in groups.items():
        farads = [value for _, value in units]
        mean = sum(farads) / len(farads)
        figure(f"{name}_units", len(farads))
        figure(f"{name}_mean_ff", mean * 1e15)
        figure(f"{name}_spread_pct", spread_pct(farads))
        first_path, first_value = sorted(units)[0]
        print(f"caps: {name} first unit {first_path} {first_value * 1e15:.4f} fF", file=sys.stderr)


if __name__ == "__main__":
    command("caps", main)
