"""Recovery of the boosters from outputs held at a rail after power-up: time from the release until
each held output is back within 5 mV of its settled value, and the load drains' regulation at the
end of the record."""

import argparse
import os
import sys

import numpy as np

from measure.function import BOOSTER_DRAINS, BOOSTER_REFERENCE, booster_errors_mv
from measure.samples import END_OF_HOLD_S, hold_windows
from measure.waves import MeasureError, command, crossings, figure, read_raw, run_dir, supply

ERROR_V = 5e-3
SETTLED_SAMPLES = 3
OUTPUTS = ("v(xdut.casp)", "v(xdut.casn)")
REPORTED = OUTPUTS + BOOSTER_DRAINS + (BOOSTER_REFERENCE, "v(xdut.xota.o1p)", "v(xdut.xota.o1n)")


def phase_instants(waves, vdd):
    """End of every hold and every sampling edge: the held outputs are compared at each phase apart,
    because the track and hold phases leave them at different levels."""
    time = waves["time"]
    ends = np.array([end - END_OF_HOLD_S for _, end in hold_windows(time, waves["v(xdut.phi2)"], vdd)])
    edges = crossings(time, waves["v(xdut.phi1e)"], vdd / 2, "fall")
    return ends, edges


def recovery_time(time, wave, phases, release, error=ERROR_V):
    """From the release until the wave stays within error of its last value at every phase.

    A wave that is not within error at its last SETTLED_SAMPLES instants of a phase has not settled
    in the record, and reads as the whole record after the release, a lower bound.
    """
    worst = 0.0
    for instants in phases:
        instants = instants[instants > release]
        if instants.size < SETTLED_SAMPLES + 1:
            raise MeasureError(f"{instants.size} instants after the release, need {SETTLED_SAMPLES + 1}")
        values = np.interp(instants, time, wave)
        off = np.nonzero(np.abs(values - values[-1]) > error)[0]
        if off.size and off[-1] >= instants.size - SETTLED_SAMPLES:
            return time[-1] - release, False
        settled = instants[off[-1] + 1] if off.size else instants[0]
        worst = max(worst, settled - release)
    return worst, True


def measure(waves, vdd, release, after):
    missing = [name for name in ("time", "v(xdut.phi1e)", "v(xdut.phi2)", *OUTPUTS) if name not in waves]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not saved")
    time = waves["time"]
    if not time[0] < release < after < time[-1]:
        raise MeasureError(f"release at {release:.4g} s and settled part from {after:.4g} s do not fit "
                           f"the record of {time[-1]:.4g} s")
    phases = phase_instants(waves, vdd)
    recovery = {}
    for name in OUTPUTS:
        recovery[name] = recovery_time(time, waves[name], phases, release)
    ends = phases[0][phases[0] > after]
    if ends.size == 0:
        raise MeasureError(f"no hold ends after {after:.4g} s")
    return recovery, booster_errors_mv(waves, ends)


def report(waves, instant):
    """Node voltages at one instant, for a run that does not recover."""
    values = [f"{name[2:-1]} {np.interp(instant, waves['time'], waves[name]):.4f}"
              for name in REPORTED if name in waves]
    return f"at {instant * 1e6:.3f} us: " + ", ".join(values) + " V"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--raw", required=True, help="rawfile in the run folder")
    parser.add_argument("--release", type=float, required=True, help="time the holders open, s")
    parser.add_argument("--after", type=float, required=True, help="start of the settled part, s")
    args = parser.parse_args(argv)
    waves = read_raw(os.path.join(run_dir(), args.raw))
    recovery, (bp, bn) = measure(waves, supply(), args.release, args.after)

    for name, (seconds, settled) in recovery.items():
        state = "" if settled else ", not settled in the record"
        print(f"boost_start: {name[2:-1]} back within {ERROR_V * 1e3:g} mV after {seconds * 1e9:.1f} ns{state}",
              file=sys.stderr)
    print(f"boost_start: load drains off vbref by up to {bp:.3f} mV (bp) and {bn:.3f} mV (bn) "
          f"after {args.after * 1e6:g} us", file=sys.stderr)
    for instant in (args.release, waves["time"][-1]):
        print(f"boost_start: {report(waves, instant)}", file=sys.stderr)

    figure("recover_ns", 1e9 * max(seconds for seconds, _ in recovery.values()))
    figure("boost_reg_mv", max(bp, bn))


if __name__ == "__main__":
    command("boost_start", main)
