"""Start-up time of the bias reference on a fast and a slow supply ramp, and from its zero-current
state with the supply up."""

import os
import sys

import numpy as np

from measure.waves import MeasureError, command, figure, read_wrdata, run_dir, supply

LEVEL = 0.9
STARTED_A = 1e-6


def column(table, *names):
    for name in names:
        if name in table:
            return table[name]
    raise MeasureError(f"none of {', '.join(names)} in the table")


def start_time(time, vdd_wave, current, vdd):
    """From the supply crossing 90 % to the current staying above 90 % of its end value.

    A reference still below 1 uA at the end has not started; it reads as the whole record after
    the supply came up, which is a lower bound on its start-up time.
    """
    magnitude = np.abs(current)
    final = magnitude[-1]
    above = np.nonzero(vdd_wave >= LEVEL * vdd)[0]
    if above.size == 0:
        raise MeasureError("the supply never reaches 90 %")
    supply_up = time[above[0]]
    if final < STARTED_A:
        print(f"startup: reference at {final:.3g} A at the end: not started", file=sys.stderr)
        return time[-1] - supply_up
    low = np.nonzero(magnitude < LEVEL * final)[0]
    settled = time[0] if low.size == 0 else time[min(low[-1] + 1, time.size - 1)]
    return max(0.0, settled - supply_up)


def measure(table, vdd):
    time = column(table, "time")
    fast = start_time(time, column(table, "v(vddf)", "vddf"), column(table, "i(vif)", "vif#branch"), vdd)
    slow = start_time(time, column(table, "v(vdds)", "vdds"), column(table, "i(vis)", "vis#branch"), vdd)
    coupled = start_time(time, column(table, "v(vddc)", "vddc"), column(table, "i(vic)", "vic#branch"), vdd)
    return fast, slow, coupled


def slowest(fast, slow, coupled):
    """Start-up time of the row: the slowest of the two ramps and the zero-current start."""
    return max(fast, slow, coupled)


def main():
    fast, slow, coupled = measure(read_wrdata(os.path.join(run_dir(), "startup.txt")), supply())
    print(f"startup: fast ramp {fast * 1e6:.3f} us, slow ramp {slow * 1e6:.3f} us, "
          f"from zero current {coupled * 1e6:.3f} us", file=sys.stderr)
    figure("time_us", 1e6 * slowest(fast, slow, coupled))


if __name__ == "__main__":
    command("startup", main)
