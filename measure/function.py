"""Figures of the function bench: held error, output common mode, booster regulation, device stress,
power."""

import argparse
import os
import sys

import numpy as np

from measure import stress
from measure.samples import held_samples
from measure.waves import MeasureError, command, crossings, figure, read_raw, run_dir, supply

VCM = 0.6
POWER_PERIODS = 16
BOOSTER_REFERENCE = "v(xdut.xota.vbref)"
BOOSTER_DRAINS = ("v(xdut.xota.bp)", "v(xdut.xota.bn)")


def average_power(time, current, clock, vdd, periods=POWER_PERIODS):
    edges = crossings(time, clock, vdd / 2, "rise")
    if edges.size < periods + 1:
        raise MeasureError(f"{edges.size} clock edges, need {periods + 1}")
    start, end = edges[-periods - 1], edges[-1]
    window = (time >= start) & (time <= end)
    charge = np.trapezoid(current[window], time[window])
    power = -charge / (time[window][-1] - time[window][0]) * vdd
    if power <= 0:
        raise MeasureError("the supply delivers no power")
    return power


def held_error_mv(sampled, held):
    """Largest distance of a held output from its sampled input, in mV."""
    return 1e3 * np.max(np.abs(held - sampled))


def vocm_error_mv(waves, instants):
    """Largest distance of the output common mode from VCM at the given instants, in mV."""
    common = np.interp(instants, waves["time"], (waves["v(outp)"] + waves["v(outn)"]) / 2)
    return 1e3 * np.max(np.abs(common - VCM))


def booster_errors_mv(waves, instants, drains=BOOSTER_DRAINS, reference=BOOSTER_REFERENCE):
    """Largest distance of each load drain from vbref at the given instants, in mV.

    A booster that has reached its operating point holds its drain within a few mV of vbref, and a
    railed one leaves it far off.
    """
    missing = [name for name in (reference, *drains) if name not in waves]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not saved")
    errors = []
    for drain in drains:
        offset = waves[drain] - waves[reference]
        errors.append(1e3 * np.max(np.abs(np.interp(instants, waves["time"], offset))))
    return errors


def measure(waves, vdd, after):
    time = waves["time"]
    input_diff = waves["v(inp)"] - waves["v(inn)"]
    output_diff = waves["v(outp)"] - waves["v(outn)"]
    sampled, held, instants = held_samples(
        time, waves["v(xdut.phi1e)"], waves["v(xdut.phi2)"], input_diff, output_diff, vdd, after)
    return {
        "held_err_mv": held_error_mv(sampled, held),
        "vocm_err_mv": vocm_error_mv(waves, instants),
        "boost_err_mv": booster_errors_mv(waves, instants),
        "power_mw": 1e3 * average_power(time, waves["i(vdd)"], waves["v(clk)"], vdd),
        "samples": sampled.size,
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--after", type=float, required=True, help="end of start-up, s")
    parser.add_argument("--samples", type=int, required=True, help="samples expected after start-up")
    args = parser.parse_args(argv)
    folder = run_dir()
    vdd = supply()
    waves = read_raw(os.path.join(folder, "function.raw"))
    result = measure(waves, vdd, args.after)
    if result["samples"] != args.samples:
        raise MeasureError(f"{result['samples']} samples found, {args.samples} expected")
    for name in ("held_err_mv", "vocm_err_mv", "power_mw"):
        figure(name, result[name])
    bp, bn = result["boost_err_mv"]
    print(f"function: load drains off vbref by up to {bp:.3f} mV (bp) and {bn:.3f} mV (bn)", file=sys.stderr)
    figure("boost_reg_mv", max(bp, bn))
    stress.figures(os.path.join(folder, "run.sp"), waves, args.after)


if __name__ == "__main__":
    command("function", main)
