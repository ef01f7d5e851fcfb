"""Settling of the held output after a full-scale step, and device stress under steps."""

import argparse
import os

import numpy as np

from measure import stress
from measure.samples import END_OF_HOLD_S, hold_windows
from measure.waves import MeasureError, command, figure, read_raw, run_dir, supply

TOLERANCE = 1e-3
LONG_HOLD_S = 150e-9

# half an LSB at 12 bits of the bench's 1 V differential step, an absolute band
HALF_LSB_12_V = 1.22e-4


def settling_time(time, output_diff, start, end, band=None):
    """Time from start until output_diff stays within band of its value at the end of the hold.

    The band defaults to TOLERANCE of that final value.
    """
    final = float(np.interp(end - END_OF_HOLD_S, time, output_diff))
    if band is None:
        band = TOLERANCE * abs(final)
    if band == 0:
        raise MeasureError("the held output is zero")
    window = (time >= start) & (time <= end - END_OF_HOLD_S)
    outside = np.nonzero(np.abs(output_diff[window] - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    times = time[window]
    if last + 1 >= times.size:
        raise MeasureError("the output never settles in the hold")
    return float(times[last + 1] - start)


def long_holds(time, phi2, vdd, after):
    """(start, end) of the holds after start-up that are long enough for a full-scale step."""
    holds = [(start, end) for start, end in hold_windows(time, phi2, vdd)
             if start > after and end - start > LONG_HOLD_S]
    if len(holds) < 2:
        raise MeasureError(f"{len(holds)} long holds after start-up, at least two expected")
    return holds


def measure(waves, vdd, after):
    """Worst settling over the long holds, to TOLERANCE and to half an LSB at 12 bits, s."""
    time = waves["time"]
    output_diff = waves["v(outp)"] - waves["v(outn)"]
    holds = long_holds(time, waves["v(xdut.phi2)"], vdd, after)
    settle = max(settling_time(time, output_diff, start, end) for start, end in holds)
    settle12 = max(settling_time(time, output_diff, start, end, HALF_LSB_12_V) for start, end in holds)
    return settle, settle12


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--after", type=float, required=True, help="end of start-up, s")
    args = parser.parse_args(argv)
    folder = run_dir()
    waves = read_raw(os.path.join(folder, "step.raw"))
    settle, settle12 = measure(waves, supply(), args.after)
    figure("settle_ns", 1e9 * settle)
    figure("settle12_ns", 1e9 * settle12)
    stress.figures(os.path.join(folder, "run.sp"), waves, args.after)


if __name__ == "__main__":
    command("step", main)
