"""Noise estimate: sampled noise of the track state and amplifier noise of the hold state, with the
hold-state noise split by source group."""

import math
import os

from measure.loop import check_operating_point
from measure.waves import MeasureError, command, figure, read_state, run_dir

STATE = {"tran": 2, "op": 2, "total": 1}

# instance paths under the bench's top level
GROUPS = (
    ("input_pair", ("xdut.xota.xinp", "xdut.xota.xinn")),
    ("first_stage_loads", ("xdut.xota.xldp", "xdut.xota.xldn")),
    ("second_stage", ("xdut.xota.xdrp", "xdut.xota.xdrn", "xdut.xota.xlop", "xdut.xota.xlon")),
    ("zero_resistors", ("xdut.xota.xrzp", "xdut.xota.xrzn")),
    ("flip_switches", ("xdut.xhold.xmfpn", "xdut.xhold.xmfpp", "xdut.xhold.xmfnn", "xdut.xhold.xmfnp")),
    ("boosters", tuple(f"xdut.xota.{booster}.{device}" for booster in ("xbstp", "xbstn")
                       for device in ("xtail", "xref", "xsense", "xdiode", "xsink"))),
)
REST = "rest"
SPLIT_TOLERANCE = 0.1
PREFIX = "onoise_total"


def read_sources(path):
    """(total, [(name, value)]) of the integrated output noise in V rms, from a print of ngspice's
    integrated noise plot. Names keep their order and repeats: a PSP device has two sources both
    called flicker."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    total, entries = None, []
    with open(path) as handle:
        for line in handle:
            if not line.startswith(PREFIX):
                continue
            name, separator, value = line.rstrip("\n").rpartition(" = ")
            if not separator:
                raise MeasureError(f"{path}: garbled line {line.strip()!r}")
            try:
                value = float(value)
            except ValueError:
                raise MeasureError(f"{path}: garbled line {line.strip()!r}")
            if not math.isfinite(value) or value < 0:
                raise MeasureError(f"{path}: {name} is {value}")
            name = name.strip()
            if name == PREFIX:
                total = value
            elif name.startswith(PREFIX + "_"):
                entries.append((name[len(PREFIX) + 1:], value))
    if total is None or not entries:
        raise MeasureError(f"{path}: no integrated noise")
    return total, entries


def instance_path(device):
    """Instance path of a device's summary name: n.xdut.xota.xinp.nsg13_lv_pmos gives xdut.xota.xinp
    (the kit's device inside its subcircuit), rvcm stays rvcm."""
    parts = device.split(".")
    return ".".join(parts[1:-1]) if len(parts) >= 3 else device


def source_powers(entries):
    """Output noise power of each instance, summed over its sources.

    ngspice writes each device's own total beside its sources. For the kit's OSDI devices (PSP
    transistors, r3_cmc resistors) that total is wrong in ngspice 45: it shares a memory cell with
    the first source's input-referred noise, so it adds up to volts. Only the sources are summed,
    and a device's total is recognised as the name that other entries extend."""
    names = {name for name, _ in entries}
    owners = {}
    for name in names:
        cuts = [index for index, letter in enumerate(name) if letter == "_" and name[:index] in names]
        if cuts:
            owners[name] = name[:max(cuts)]
    devices = set(owners.values())
    powers = {}
    for name, value in entries:
        if name in devices:
            continue
        path = instance_path(owners.get(name, name))
        powers[path] = powers.get(path, 0.0) + value * value
    return powers


def split(total, entries, groups=GROUPS, tolerance=SPLIT_TOLERANCE):
    """Output noise in V rms of each group, the rest included, and of all sources together. Fails
    unless every instance of a group is found and the groups' powers add up to the total power
    within tolerance."""
    powers = source_powers(entries)
    shares = {}
    for group, instances in groups:
        missing = [instance for instance in instances if instance not in powers]
        if missing:
            raise MeasureError(f"group {group}: no noise source of {', '.join(missing)}")
        shares[group] = sum(powers.pop(instance) for instance in instances)
    shares[REST] = sum(powers.values())
    summed = sum(shares.values())
    if total <= 0 or abs(summed - total * total) > tolerance * total * total:
        raise MeasureError(
            f"the sources add up to {1e6 * math.sqrt(summed):.2f} uV against a total of {1e6 * total:.2f} uV")
    result = {group: math.sqrt(power) for group, power in shares.items()}
    result["sum"] = math.sqrt(summed)
    return result


def measure(folder):
    track = read_state(os.path.join(folder, "noise_track.txt"), STATE)
    hold = read_state(os.path.join(folder, "noise_hold.txt"), STATE)
    check_operating_point(track)
    check_operating_point(hold)
    sampled = track["total"][0]
    amplifier = hold["total"][0]
    if sampled <= 0 or amplifier <= 0:
        raise MeasureError("a state integrates to no noise")
    total, entries = read_sources(os.path.join(folder, "noise_hold_sources.txt"))
    if abs(total - amplifier) > 1e-4 * amplifier:
        raise MeasureError(f"the source list's total {total:.6g} V is not the hold state's {amplifier:.6g} V")
    result = {"sampled_uv": sampled, "hold_uv": amplifier, "total_uv": math.hypot(sampled, amplifier)}
    for group, value in split(total, entries).items():
        result[f"share_{group}_uv"] = value
    return {name: 1e6 * value for name, value in result.items()}


def main():
    for name, value in measure(run_dir()).items():
        figure(name, value)


if __name__ == "__main__":
    command("noise", main)
