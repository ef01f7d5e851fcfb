"""Forward bias of the charging PMOS's junction on vdd while the supply ramps, and its current."""

import math
import os
import sys

import numpy as np

from measure import stress
from measure.netlist import read_deck
from measure.waves import MeasureError, command, figure, read_raw, run_dir, supply

BOLTZMANN_EV = 8.617333e-5

# sg13_lv_pmos source and drain junction in the kit's model (JUNCAP2 in PSP): saturation current
# density of the bottom area and of the STI edge at 27 C (idsatrbot, idsatrsti), and the band gap
# law of the model
IDSATRBOT_A_PER_M2 = 2.6746e-8
IDSATRSTI_A_PER_M = 1.1115e-15
REFERENCE_C = 27.0
BANDGAP = (1.16, 7.02e-4, 1108.0)

# the charging PMOS's diffusion on vdd as extracted from the drawn pair
AREA_M2 = 0.68e-12
PERIMETER_M = 4.68e-6

RAMPS = (("fast", "ramp_fast.raw", 200e-9), ("slow", "ramp_slow.raw", 1e-6))
SIDES = ("p", "n")
# the clock starts this long after the ramp, so power-up ends there
POWERUP_TAIL_S = 300e-9
FORWARD_V = 0.3


def bandgap_ev(kelvin):
    zero, slope, knee = BANDGAP
    return zero - slope * kelvin ** 2 / (kelvin + knee)


def saturation_current(temp_c, area=AREA_M2, perimeter=PERIMETER_M):
    """Ideal saturation current of the junction at temp_c, A; it scales as the square of n_i."""
    kelvin, reference = temp_c + 273.15, REFERENCE_C + 273.15
    scale = (kelvin / reference) ** 1.5 * math.exp(
        bandgap_ev(reference) / (2 * BOLTZMANN_EV * reference) - bandgap_ev(kelvin) / (2 * BOLTZMANN_EV * kelvin))
    return (IDSATRBOT_A_PER_M2 * area + IDSATRSTI_A_PER_M * perimeter) * scale ** 2


def junction_current(forward, temp_c):
    """Ideal diode current of the junction for a forward bias, A. Recombination in the depletion
    layer is left out: its term in the kit's model is some five decades smaller at these biases."""
    thermal = BOLTZMANN_EV * (temp_c + 273.15)
    return saturation_current(temp_c) * np.expm1(np.asarray(forward, dtype=float) / thermal)


def powerup(waves, ramp_s):
    """The waves from t = 0 until the clock starts."""
    keep = waves["time"] <= ramp_s + POWERUP_TAIL_S
    if keep.sum() < 10:
        raise MeasureError("the record holds no power-up")
    return {name: values[keep] for name, values in waves.items()}


def time_above(time, values, level):
    """Total time for which values stand above level."""
    above = (values[:-1] > level) & (values[1:] > level)
    return float(np.sum(np.diff(time)[above]))


def side_figures(waves, side, temp_c):
    """(peak forward bias, its instant, time above FORWARD_V, peak junction current, charge, replica
    current at the peak).

    The junction current and its charge follow the forward bias through the kit's ideal diode law.
    The replica's bulk current, from the kit's model along the same waveform, holds the junction's
    displacement current as well (about C dV/dt of the ramp), so it only bounds the conduction and
    is logged beside it.
    """
    time = waves["time"]
    forward = waves["v(vdd)"] - waves[f"v(xdut.xsw.cbtop{side})"]
    current = junction_current(np.maximum(forward, 0.0), temp_c)
    replica = np.abs(waves[f"i(vjb{side})"])
    index = int(np.argmax(forward))
    return (float(forward[index]), float(time[index]), time_above(time, forward, FORWARD_V),
            float(current[index]), float(np.trapezoid(current, time)), float(replica[index]))


def worst_of(old, new):
    """Element-wise larger of two tuples of figures; old may be None."""
    return tuple(new) if old is None else tuple(max(a, b) for a, b in zip(old, new))


def measure(folder, temp_c, log=sys.stderr):
    deck = read_deck(os.path.join(folder, "run.sp"))
    inside = [device for device in deck.devices if device[0].startswith("xdut.")]
    results = {}
    for name, raw, ramp_s in RAMPS:
        waves = powerup(read_raw(os.path.join(folder, raw)), ramp_s)
        for side in SIDES:
            try:
                forward, instant, above, current, charge, replica = side_figures(waves, side, temp_c)
            except KeyError as missing:
                raise MeasureError(f"{raw}: vector {missing} was not saved")
            print(f"ramp: {name} ramp, {side} side: {forward:.4f} V forward at {1e9 * instant:.1f} ns, "
                  f"{1e9 * above:.1f} ns above {FORWARD_V} V, junction current {1e9 * current:.3g} nA peak "
                  f"(replica {1e9 * replica:.3g} nA with displacement), {1e15 * charge:.3g} fC", file=log)
            results[name] = worst_of(results.get(name), (forward, above, current, charge))
        worst, path, terminal, instant = stress.worst_junction(inside, waves, 0.0)
        print(f"ramp: {name} ramp, worst junction {path} {terminal} {worst:.4f} V forward at "
              f"{1e9 * instant:.1f} ns", file=log)
    return results


def main():
    supply()
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    for name, (forward, above, current, charge) in measure(run_dir(), float(temperature)).items():
        figure(f"vfwd_{name}_v", forward)
        figure(f"above_{name}_ns", 1e9 * above)
        figure(f"ijunction_{name}_na", 1e9 * current)
        figure(f"charge_{name}_fc", 1e15 * charge)


if __name__ == "__main__":
    command("ramp", main)
