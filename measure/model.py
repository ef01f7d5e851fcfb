"""Block simulations for the real-number model, its parameters, and the spectra it produces."""

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

from measure import loop, noise, spectrum
from measure.samples import END_OF_HOLD_S, hold_windows
from measure.waves import (MeasureError, command, crossings, figure, read_raw, read_wrdata, run_dir, supply,
                           value_at)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = ("benches/model/switch.sp", "benches/model/hold.sp", "benches/loop.sp", "benches/noise.sp")
SOURCES = ("model/trackhold.sv", "model/bench.sv")

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector"
                     r"|unable to open|undefined parameter", re.IGNORECASE | re.MULTILINE)

# a law is kept only where the halves of its window agree, and only if it explains its data
EFFECT_SHARE = 0.1
# twice the input frequency aliases to fs/32, so each half of the vcmi window holds a whole period of it
LAW_SAMPLES = 64
TRACK_PERIODS = 48
SLEW_HOLDS = 4
# a constant's effect is itself, and the slew rate creeps down by 15 % over the first holds at ss_cold
SLEW_DRIFT_SHARE = 0.01
TIMING_AFTER_S = 0.8e-6
# the bottom plate still settles from its jump 9 ns into track at ss_hot
TRACK_MARGIN_S = (12e-9, 1e-9)
RON_CURRENT_SHARE = 0.3
VCMI_BEFORE_EDGE_S = 0.3e-9
SLOPE_STEP_S = 0.1e-9
SLEW_MIN_STEP_V = 0.15
# ngspice crowds its points near the clock edges, so the switch record is fitted on a uniform grid
GRID_S = 0.05e-9

SOURCE_OHM = 50.0

RECORD = {"samples": 64, "cycles": 31}
LONG_RECORD = {"samples": 4096, "cycles": 1983}
LONG_SEED = 1

ORDER = ("source_ohm", "ron_center_v", "ron_ohm", "ron_ohm_per_v", "ron_ohm_per_v2",
         "plate_hz", "plate_hz_per_v", "plate_hz_per_v2", "plate_hz_per_v3", "plate_hz_per_v4",
         "ron_ohm_per_lag_v", "ron_ohm_per_lag_v2",
         "track_farad", "sampling_farad", "top_ohm", "top_ohm_per_v",
         "vcmi_v", "vcmi_level_per_v2", "vcmi_cross_per_v2", "vcmi_radps",
         "gain_inv0", "gain_inv1", "gain_inv2", "gain_inv3", "gain_inv4", "beta",
         "loop_ugf_hz", "slew_v_per_s", "sampled_noise_v", "hold_noise_v",
         "input_farad", "input_farad_per_v", "input_farad_per_v2")

# conductance per farad of the transmission gate that drives Cb's bottom plate, a polynomial in the
# level: at the slow corners both its devices are near threshold at mid-rail
PLATE_NAMES = ("plate_hz", "plate_hz_per_v", "plate_hz_per_v2", "plate_hz_per_v3", "plate_hz_per_v4")

# each mechanism of the third harmonic alone: the others' coefficients are set to these values, and
# a slew rate of 1e15 V/s leaves the hold to linear settling
MECHANISMS = {
    "ron": {"ron_ohm_per_v": 0.0, "ron_ohm_per_v2": 0.0},
    "lag": {"ron_ohm_per_lag_v": 0.0, "ron_ohm_per_lag_v2": 0.0},
    "top": {"top_ohm_per_v": 0.0},
    "gain": {"gain_inv1": 0.0, "gain_inv2": 0.0, "gain_inv3": 0.0, "gain_inv4": 0.0},
    "slew": {"slew_v_per_s": 1e15},
    "input": {"input_farad_per_v": 0.0, "input_farad_per_v2": 0.0},
}


def deck_text(path, header, netlist):
    """A bench deck with the corner's models and the run's netlist included under its title line."""
    with open(path) as handle:
        lines = handle.read().split("\n")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"'] + lines[1:])


def simulate(deck, folder, header, netlist):
    name = os.path.splitext(os.path.basename(deck))[0]
    path = os.path.join(folder, f"model_{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck_text(os.path.join(ROOT, deck), header, netlist))
    log = os.path.join(folder, f"model_{name}.log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    found = FAILURE.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise MeasureError(f"{deck}: ngspice failed ({reason}); see {log}")


def rms(values):
    values = np.asarray(values, dtype=float)
    return float(np.sqrt(np.mean(values * values))) if values.size else 0.0


def settled_law(name, target, regressors, groups, minimum, effect=None, drift_share=EFFECT_SHARE):
    """Least-squares law target = regressors . c over the settled end of a record.

    groups numbers each row by its clock period (or sample), and -1 leaves a row out. For each
    start, the law is fitted on the first and on the second half of the periods from there on, and
    the start is settled when the two fits' predictions differ by at most drift_share of the effect,
    in rms over those rows, and the law fitted on them all leaves at most a tenth of the effect. The
    window begins at the first start from which every later one is settled, with at least `minimum`
    periods. The effect is the rms variation of the law's prediction, or what
    `effect(coefficients, rows)` returns. Returns the coefficients, the first period of the window,
    the rms residual and the effect; fails when the record never settles or when the residual
    exceeds a tenth of the effect."""
    target = np.asarray(target, dtype=float)
    regressors = np.asarray(regressors, dtype=float).reshape(target.size, -1)
    groups = np.asarray(groups)
    count = int(groups.max()) + 1 if groups.size else 0
    if count < minimum:
        raise MeasureError(f"{name}: {count} periods in the record, {minimum} needed")

    def solve(rows):
        if rows.sum() < regressors.shape[1] or np.linalg.matrix_rank(regressors[rows]) < regressors.shape[1]:
            raise MeasureError(f"{name}: the data do not determine the law")
        return np.linalg.lstsq(regressors[rows], target[rows], rcond=None)[0]

    def size(coefficients, rows):
        if effect is not None:
            return effect(coefficients, rows)
        return float(np.std(regressors[rows] @ coefficients))

    drifts, residuals = [], []
    for start in range(count - minimum + 1):
        middle = start + (count - start) // 2
        rows = groups >= start
        first = solve(rows & (groups < middle))
        second = solve(groups >= middle)
        whole = solve(rows)
        limit = size(whole, rows)
        drifts.append(rms(regressors[rows] @ (first - second)) <= drift_share * limit)
        residuals.append(rms(target[rows] - regressors[rows] @ whole) <= EFFECT_SHARE * limit)
    steady = [start for start in range(len(drifts)) if all(drifts[start:])]
    if not steady:
        raise MeasureError(f"{name}: the record has not settled; its two halves disagree by more than "
                           f"a tenth of the effect from every start that leaves {minimum} periods")
    explained = [start for start in steady if all(residuals[start:])]
    start = explained[0] if explained else steady[0]
    rows = groups >= start
    coefficients, residual, size_of_effect = checked_fit(name, target[rows], regressors[rows],
                                                         None if effect is None else lambda c: effect(c, rows))
    return coefficients, start, residual, size_of_effect


def checked_fit(name, target, regressors, effect=None):
    """Least-squares law target = regressors . c, failing when its rms residual exceeds a tenth of
    the effect (the rms variation of its prediction, or effect(coefficients)). Returns the
    coefficients, the rms residual and the effect."""
    target = np.asarray(target, dtype=float)
    regressors = np.asarray(regressors, dtype=float).reshape(target.size, -1)
    if target.size < regressors.shape[1] or np.linalg.matrix_rank(regressors) < regressors.shape[1]:
        raise MeasureError(f"{name}: the data do not determine the law")
    coefficients = np.linalg.lstsq(regressors, target, rcond=None)[0]
    residual = rms(target - regressors @ coefficients)
    size_of_effect = effect(coefficients) if effect is not None else float(np.std(regressors @ coefficients))
    if not size_of_effect > 0:
        raise MeasureError(f"{name}: the law has no effect")
    if residual > EFFECT_SHARE * size_of_effect:
        raise MeasureError(f"{name}: rms residual {residual:.4g} is more than a tenth of the effect "
                           f"{size_of_effect:.4g}")
    return coefficients, residual, size_of_effect


def track_periods(time, phi1, phi1e, vdd):
    """Period number of every point in the settled part of a track phase (12 ns after phi1 rises to
    1 ns before phi1e falls), -1 elsewhere."""
    groups = np.full(time.shape, -1)
    rises = crossings(time, phi1, vdd / 2, "rise")
    falls = crossings(time, phi1e, vdd / 2, "fall")
    period = 0
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            groups[(time > rise + TRACK_MARGIN_S[0]) & (time < later[0] - TRACK_MARGIN_S[1])] = period
            period += 1
    if period == 0:
        raise MeasureError("no track phase in the record")
    return groups


def fit_capacitance(current, voltage, time, groups, name="capacitance"):
    """C of i = C dv/dt over the settled track phases."""
    rate = np.gradient(np.asarray(voltage, dtype=float), np.asarray(time, dtype=float))
    rows = groups >= 0
    if np.sum(rate[rows] ** 2) <= 0:
        raise MeasureError(f"{name}: the voltage does not move")
    (value,), *_ = settled_law(name, np.asarray(current)[rows], rate[rows], groups[rows], TRACK_PERIODS,
                               effect=lambda c, r: rms(np.asarray(current)[rows][r]))
    if value <= 0:
        raise MeasureError(f"{name}: {value:.4g} F is not positive")
    return value


def fit_plate(level, plate_rate, lag, groups, center):
    """dv_plate/dt = g(x) lag for Cb's bottom plate, with lag the input less the plate, x the input's
    level from centre and g a polynomial: the coefficients of g. Fails on a plate that is held off
    the input, whose lag is a static function of the level."""
    x = np.asarray(level, dtype=float) - center
    lag = np.asarray(lag, dtype=float)
    held_share = static_share(x, lag, groups)
    if held_share >= 1 - EFFECT_SHARE:
        raise MeasureError(
            f"Cb's bottom plate does not follow the input in track: a cubic in the level explains "
            f"{100 * held_share:.1f} % of its lag of {1e3 * rms(lag[np.asarray(groups) >= 0]):.1f} mV rms, so "
            f"something holds the plate off the input and the boost is lost")
    matrix = np.column_stack([lag * x ** power for power in range(len(PLATE_NAMES))])
    coefficients, *_ = settled_law("bottom-plate lag", plate_rate, matrix, groups, TRACK_PERIODS)
    return tuple(coefficients)


def static_share(x, lag, groups, degree=3):
    """Share of the lag's rms that a polynomial in the level explains over the track phases. A
    plate that follows lags by the input's slope over its conductance, which no function of the
    level explains over a whole sine period."""
    rows = np.asarray(groups) >= 0
    x, lag = np.asarray(x, dtype=float)[rows], np.asarray(lag, dtype=float)[rows]
    if rms(lag) == 0:
        raise MeasureError("Cb's bottom plate has no lag")
    matrix = np.column_stack([x ** power for power in range(degree + 1)])
    coefficients, *_ = np.linalg.lstsq(matrix, lag, rcond=None)
    return 1 - rms(lag - matrix @ coefficients) / rms(lag)


def fit_ron(level, drop, current, lag, groups, center):
    """drop = i (r0 + r1 x + r2 x^2 + (g0 + g1 x) lag) over the points with signal current, x the level
    from centre and lag that of Cb's bottom plate behind the input (or None): (r0, r1, r2, g0, g1)."""
    level, drop, current = (np.asarray(value, dtype=float) for value in (level, drop, current))
    groups = np.asarray(groups)
    large = (np.abs(current) > RON_CURRENT_SHARE * np.abs(current[groups >= 0]).max()) & (groups >= 0)
    if large.sum() < 20:
        raise MeasureError("too few points with signal current for the on-resistance")
    x = level[large] - center
    i = current[large]
    if lag is not None:
        plate = np.asarray(lag, dtype=float)[large]
        matrix = np.column_stack([i, i * x, i * x * x, i * plate, i * x * plate])
    else:
        matrix = np.column_stack([i, i * x, i * x * x])
    coefficients, *_ = settled_law("sampling switch on-resistance", drop[large], matrix, groups[large],
                                   TRACK_PERIODS, effect=lambda c, r: rms(drop[large][r]))
    coefficients = list(coefficients) + [0.0] * (5 - len(coefficients))
    if coefficients[0] <= 0:
        raise MeasureError(f"on-resistance {coefficients[0]:.4g} ohm is not positive")
    return tuple(coefficients)


def fit_input(level, source, switch_current, rate, groups, center, source_ohm):
    """i = C(x) dv/dt for the current that the input node draws besides the sampling switch (Cb's
    plate branch, the wires), from the drop across the source, with x the level from centre and C a
    quadratic: (c0, c1, c2)."""
    level, source, switch_current, rate = (np.asarray(value, dtype=float) for value in
                                            (level, source, switch_current, rate))
    groups = np.asarray(groups)
    rows = groups >= 0
    current = (source - level) / source_ohm - switch_current
    x = level - center
    matrix = np.column_stack([rate * x ** power for power in range(3)])
    coefficients, *_ = settled_law("input node capacitance", current[rows], matrix[rows], groups[rows],
                                   TRACK_PERIODS)
    if coefficients[0] <= 0:
        raise MeasureError(f"input node capacitance {coefficients[0]:.4g} F is not positive")
    return tuple(coefficients)


def vcmi_matrix(level, slope):
    level, slope = np.asarray(level, dtype=float), np.asarray(slope, dtype=float)
    return np.column_stack([np.ones(level.size), level ** 2 - slope ** 2, level * slope])


def fit_vcmi(level, slope, vcmi, minimum=LAW_SAMPLES):
    """vcmi = v0 + k_level (v^2 - s^2) + k_cross v s over the settled sampling instants, with v the
    differential input and s its slope over the angular frequency: the even part of the signal
    state, at that frequency. Returns (v0, k_level, k_cross) and the first sample of the window."""
    vcmi = np.asarray(vcmi, dtype=float)
    coefficients, start, *_ = settled_law("vcmi law", vcmi, vcmi_matrix(level, slope), np.arange(vcmi.size),
                                          minimum)
    return tuple(coefficients), start


def sampling_instants(time, source, phi1e, vcmi, vdd, radps):
    """Differential input, its slope over the angular frequency and vcmi at every fall of phi1e."""
    edges = crossings(time, phi1e, vdd / 2, "fall")
    edges = edges[(edges - SLOPE_STEP_S > time[0]) & (edges + SLOPE_STEP_S < time[-1])]
    level = value_at(time, source, edges)
    slope = (value_at(time, source, edges + SLOPE_STEP_S) - value_at(time, source, edges - SLOPE_STEP_S)) / (
        2 * SLOPE_STEP_S * radps)
    return level, slope, value_at(time, vcmi, edges - VCMI_BEFORE_EDGE_S)


def clock_timing(time, phi1, phi1e, phi2, vdd, after=TIMING_AFTER_S):
    """Sampling edge, start and end of hold, in ps after phi1 rises, averaged over the periods."""
    rises = crossings(time, phi1, vdd / 2, "rise")
    rises = rises[(rises > after) & (rises < time[-1] - 100e-9)]
    if rises.size == 0:
        raise MeasureError("no complete period in the switch record")
    timing = {}
    for key, signal, edge in (("sample_ps", phi1e, "fall"), ("hold_start_ps", phi2, "rise"),
                              ("hold_end_ps", phi2, "fall")):
        found = crossings(time, signal, vdd / 2, edge)
        timing[key] = 1e12 * np.mean([found[found > rise][0] - rise for rise in rises])
    return timing


def top_resistance(vcmi_sweep, resistance, at, span=0.03):
    """Top-plate switch resistance and its slope against vcmi at `at`, from a quadratic over +-span."""
    vcmi_sweep, resistance = np.asarray(vcmi_sweep, dtype=float), np.asarray(resistance, dtype=float)
    near = np.abs(vcmi_sweep - at) <= span
    if near.sum() < 5 or not vcmi_sweep.min() < at < vcmi_sweep.max():
        raise MeasureError(f"vcmi {at:.4g} V lies outside the top-switch sweep")
    if np.any(resistance[near] <= 0):
        raise MeasureError("top-switch resistance is not positive")
    offset = vcmi_sweep[near] - at
    (zeroth, first, _), *_ = checked_fit("top-plate switch", resistance[near],
                                         np.column_stack([np.ones(offset.size), offset, offset ** 2]))
    return zeroth, first


def static_inverse_gain(levels, gains, degree=4):
    """Coefficients of the static 1/A(v) = g0 + g1 v + ... + g4 v^4 from small-signal gains a(v).
    The input that the amplifier needs is the integral of 1/a, so each coefficient of 1/a is divided
    by its power plus one. A quadratic leaves a quarter of the variation unexplained at ss_hot,
    where the gain falls fastest at the ends of the swing."""
    levels, gains = np.asarray(levels, dtype=float), np.asarray(gains, dtype=float)
    if levels.size < degree + 3:
        raise MeasureError(f"{levels.size} gain levels, at least {degree + 3} needed")
    if np.any(gains <= 1):
        raise MeasureError("an amplifier gain is not above one")
    matrix = np.column_stack([levels ** power for power in range(degree + 1)])
    coefficients, *_ = checked_fit("amplifier gain", 1 / gains, matrix)
    return tuple(coefficient / (power + 1) for power, coefficient in enumerate(coefficients))


def hold_slews(time, outp, outn, phi2, vdd):
    """(hold index, slew) of every hold that starts a large step: each side's rate between 20 % and
    80 % of its step, the two sides averaged, since one rises while the other falls."""
    indices, rates = [], []
    for index, (start, end) in enumerate(hold_windows(time, phi2, vdd)):
        sides = []
        for side in (outp, outn):
            first, last = value_at(time, side, [start, end - END_OF_HOLD_S])
            if abs(last - first) < SLEW_MIN_STEP_V:
                break
            edge = "rise" if last > first else "fall"
            window = (time >= start) & (time <= end)
            low = crossings(time[window], side[window], first + 0.2 * (last - first), edge)
            high = crossings(time[window], side[window], first + 0.8 * (last - first), edge)
            if not (low.size and high.size and high[0] > low[0]):
                break
            sides.append(0.6 * abs(last - first) / (high[0] - low[0]))
        if len(sides) == 2:
            indices.append(index)
            rates.append(np.mean(sides))
    return np.array(indices, dtype=int), np.array(rates)


def slew_rate(time, outp, outn, phi2, vdd, minimum=SLEW_HOLDS):
    """Per-side slew over the settled holds, V/s."""
    indices, rates = hold_slews(time, outp, outn, phi2, vdd)
    if rates.size == 0:
        raise MeasureError("no full-scale step in hold to read the slew from")
    groups = np.searchsorted(np.unique(indices), indices)
    (rate,), *_ = settled_law("slew rate", rates, np.ones(rates.size), groups, minimum,
                              effect=lambda c, r: abs(c[0]), drift_share=SLEW_DRIFT_SHARE)
    return float(rate)


def read_sweep(path):
    """Sweep values and the top switch's resistance, from the switch deck's wrdata table."""
    table = read_wrdata(path)
    if set(table) != {"v-sweep", "ron_top"} or table["v-sweep"].size < 5:
        raise MeasureError(f"{path}: no sweep of ron_top")
    return table["v-sweep"], table["ron_top"]


def uniform(waves, step=GRID_S):
    """The record on a uniform time grid, so that every part of it weighs by its duration."""
    time = np.arange(waves["time"][0], waves["time"][-1], step)
    return {name: np.interp(time, waves["time"], values) for name, values in waves.items()}


def switch_parameters(folder, vdd):
    waves = uniform(read_raw(os.path.join(folder, "switch.raw")))
    time = waves["time"]
    groups = track_periods(time, waves["v(phi1)"], waves["v(phi1e)"], vdd)
    inside = groups >= 0
    center = float(np.mean((waves["v(inp)"][inside] + waves["v(inn)"][inside]) / 2))

    # both sides stacked
    def sides(*names):
        return [np.concatenate([waves[name.format(side=side)] for side in "pn"]) for name in names]

    stacked_time = np.concatenate([time, time])
    stacked_groups = np.concatenate([groups, groups])
    level, bottom, plate, swcurrent = sides("v(in{side})", "v(bot{side})", "v(cbbot{side})", "i(vsw{side})")
    plate_rate = np.concatenate([np.gradient(waves[f"v(cbbot{side})"], time) for side in "pn"])

    # capacitance behind the switch, and the sampling capacitor alone from the top-plate current
    track = fit_capacitance(swcurrent, np.concatenate([waves[f"v(bot{side})"] for side in "pn"]),
                            stacked_time, stacked_groups, "capacitance behind the switch")
    sampling = np.mean([fit_capacitance(waves[f"i(vtop{side})"], waves[f"v(bot{side})"] - waves[f"v(top{side})"],
                                        time, groups, "sampling capacitance") for side in "pn"])

    # cb bottom plate behind the input, then the sampling switch with it
    conductance = fit_plate(level, plate_rate, level - plate, stacked_groups, center)
    ron = fit_ron(level, level - bottom, swcurrent, level - plate, stacked_groups, center)
    source_side, = sides("v(in{side}src)")
    source_rate = np.concatenate([np.gradient(waves[f"v(in{side}src)"], time) for side in "pn"])
    node = fit_input(level, source_side, swcurrent, source_rate, stacked_groups, center, SOURCE_OHM)

    # vcmi at the sampling instants against the input's level and slope
    source = waves["v(inpsrc)"] - waves["v(innsrc)"]
    zeros = crossings(time, source, 0.0, "rise")
    zeros = zeros[zeros > TIMING_AFTER_S]
    if zeros.size < 2:
        raise MeasureError("the input sine is not in the switch record")
    radps = 2 * math.pi / np.mean(np.diff(zeros))
    law_level, law_slope, vcmi = sampling_instants(time, source, waves["v(phi1e)"], waves["v(vcmi)"], vdd, radps)
    (vcmi_center, per_level, per_cross), _ = fit_vcmi(law_level, law_slope, vcmi)

    sweep, resistance = read_sweep(os.path.join(folder, "switch_top.txt"))
    top, top_slope = top_resistance(sweep, resistance, vcmi_center)

    timing = clock_timing(time, waves["v(phi1)"], waves["v(phi1e)"], waves["v(phi2)"], vdd)
    parameters = {
        "ron_center_v": center, "ron_ohm": ron[0], "ron_ohm_per_v": ron[1], "ron_ohm_per_v2": ron[2],
        "ron_ohm_per_lag_v": ron[3], "ron_ohm_per_lag_v2": ron[4],
        "track_farad": track, "sampling_farad": sampling, "top_ohm": top, "top_ohm_per_v": top_slope,
        "vcmi_v": vcmi_center, "vcmi_level_per_v2": per_level, "vcmi_cross_per_v2": per_cross, "vcmi_radps": radps,
    }
    parameters.update(zip(PLATE_NAMES, conductance))
    parameters.update(zip(("input_farad", "input_farad_per_v", "input_farad_per_v2"), node))
    return parameters, timing


def amplifier_parameters(folder):
    """beta, the loop's unity-gain frequency and A(v) from the loop bench's run of the whole circuit
    in hold."""
    figures = loop.measure(folder)
    levels, gains = loop.level_gains(folder)
    parameters = {f"gain_inv{power}": value for power, value in enumerate(static_inverse_gain(levels, gains))}
    parameters.update(beta=figures["beta"], loop_ugf_hz=1e6 * figures["ugf_mid_mhz"])
    return parameters, figures


def hold_parameters(folder, vdd):
    waves = read_raw(os.path.join(folder, "hold.raw"))
    rate = slew_rate(waves["time"], waves["v(outp)"], waves["v(outn)"], waves["v(xdut.phi2)"], vdd)
    return {"slew_v_per_s": rate}


def noise_parameters(folder):
    result = noise.measure(folder)
    return {"sampled_noise_v": 1e-6 * result["sampled_uv"], "hold_noise_v": 1e-6 * result["hold_uv"]}


def write_parameters(path, parameters):
    missing = [name for name in ORDER if name not in parameters]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    with open(path, "w") as handle:
        for name in ORDER:
            value = parameters[name]
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not a finite number")
            handle.write(f"{name} {value:.9g}\n")


def build_model(folder):
    target = os.path.join(folder, "trackhold.vvp")
    try:
        done = subprocess.run(["iverilog", "-g2012", "-o", target] + [os.path.join(ROOT, path) for path in SOURCES],
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError("iverilog is not installed")
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed: {done.stderr.strip()[-500:]}")
    return target


def run_model(program, folder, parameters_path, timing, samples, cycles, noisy=False, seed=1, tag="",
              residue=False):
    """The held outputs of one record of the model, and with residue=True also each output's
    settling error at the end of hold, noise left out."""
    output = os.path.join(folder, f"model_{samples}{'_noise' if noisy else ''}{'_' + tag if tag else ''}.txt")
    arguments = [f"+parameters={parameters_path}", f"+samples={samples}", f"+cycles={cycles}", f"+out={output}",
                 f"+seed={seed}"] + [f"+{key}={value:.6f}" for key, value in timing.items()]
    if noisy:
        arguments.append("+noise")
    try:
        done = subprocess.run(["vvp", "-n", program] + arguments, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError("vvp is not installed")
    if done.returncode != 0 or "FATAL" in done.stdout or "FATAL" in done.stderr:
        raise MeasureError(f"model run failed: {(done.stdout + done.stderr).strip()[-500:]}")
    table = read_record(output, samples)
    return (table[:, 0], table[:, 1]) if residue else table[:, 0]


def read_record(path, samples):
    """The model's record: a held output and its settling residue on each line."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: the model wrote no record")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise MeasureError(f"{path}: garbled record")
    if table.shape != (samples, 2):
        raise MeasureError(f"{path}: {table.shape[0]} rows of {table.shape[1]}, {samples} of 2 expected")
    return table


def worst_residue_uv(residue):
    """Largest settling residue of a record, either sign, in uV."""
    residue = np.asarray(residue, dtype=float)
    if residue.size == 0 or not np.all(np.isfinite(residue)):
        raise MeasureError("no settling residue in the record")
    return 1e6 * float(np.max(np.abs(residue)))


def harmonic(record, order=3):
    """Complex amplitude of a harmonic over that of the fundamental (the largest bin)."""
    record = np.asarray(record, dtype=float)
    coefficients = np.fft.rfft(record - record.mean())
    fundamental = int(np.argmax(np.abs(coefficients[1:]))) + 1
    index = spectrum.alias(order * fundamental, record.size)
    # a harmonic that folds onto the lower half of the band comes back conjugated
    folded = (order * fundamental) % record.size > record.size // 2
    value = coefficients[index]
    return (np.conj(value) if folded else value) / coefficients[fundamental] ** order * abs(
        coefficients[fundamental]) ** (order - 1)


def mechanism_parameters(parameters, mechanism):
    """The parameters with every third-harmonic mechanism but one switched off."""
    if mechanism not in MECHANISMS:
        raise MeasureError(f"no mechanism {mechanism}")
    result = dict(parameters)
    for other, values in MECHANISMS.items():
        if other != mechanism:
            result.update(values)
    return result


def dbc(value):
    return 20 * math.log10(max(abs(value), 1e-15))


def elapsed(label, start):
    """Wall time of one step on stderr, which the bench's log keeps."""
    print(f"model: {label} took {time.monotonic() - start:.1f} s", file=sys.stderr)
    return time.monotonic()


def block_parameters(folder, vdd, run=None):
    """Each block deck, simulated by run(deck) when given, then its parameters, so that a law that
    cannot be fitted stops the bench before the next deck is simulated."""
    parameters = {"source_ohm": SOURCE_OHM}
    extractors = (lambda: switch_parameters(folder, vdd), lambda: (hold_parameters(folder, vdd), None),
                  lambda: amplifier_parameters(folder), lambda: (noise_parameters(folder), None))
    found = []
    for deck, extract in zip(DECKS, extractors):
        if run:
            run(deck)
        start = time.monotonic()
        values, other = extract()
        parameters.update(values)
        found.append(other)
        elapsed(f"fitting {os.path.basename(deck)}", start)
    timing, loop_figures = found[0], found[2]
    return parameters, timing, loop_figures


def model_figures(folder, vdd, run=None):
    """Parameters from the block records in folder, then the model's runs and figures."""
    parameters, timing, loop_figures = block_parameters(folder, vdd, run)
    parameters_path = os.path.join(folder, "trackhold.par")
    write_parameters(parameters_path, parameters)
    start = time.monotonic()

    program = build_model(folder)
    short_record = run_model(program, folder, parameters_path, timing, **RECORD)
    short = spectrum.figures(short_record)
    start = elapsed("the short record", start)
    long_record, residue = run_model(program, folder, parameters_path, timing, noisy=True, seed=LONG_SEED,
                                     residue=True, **LONG_RECORD)
    long = spectrum.figures(long_record)
    start = elapsed("the long record", start)

    # third harmonic of each mechanism alone, on the short record without noise
    split = {}
    for mechanism in MECHANISMS:
        path = os.path.join(folder, f"trackhold_{mechanism}.par")
        write_parameters(path, mechanism_parameters(parameters, mechanism))
        split[mechanism] = harmonic(run_model(program, folder, path, timing, tag=mechanism, **RECORD))
    elapsed("the mechanisms' records", start)

    ripple = 0.25 * math.hypot(parameters["vcmi_level_per_v2"], parameters["vcmi_cross_per_v2"] / 2)
    figure("ron_ohm", parameters["ron_ohm"])
    figure("ron_ohm_per_v2", parameters["ron_ohm_per_v2"])
    figure("plate_ns", 1e9 / parameters["plate_hz"])
    figure("top_ohm", parameters["top_ohm"])
    figure("top_ohm_per_mv", 1e-3 * parameters["top_ohm_per_v"])
    figure("vcmi_ripple_mv", 1e3 * ripple)
    figure("gain_mid_db", -20 * math.log10(parameters["gain_inv0"]))
    figure("gain_min_db", loop_figures["gain_min_db"])
    figure("beta", parameters["beta"])
    figure("ugf_mhz", 1e-6 * parameters["loop_ugf_hz"])
    figure("slew_vus", 1e-6 * parameters["slew_v_per_s"])
    figure("sampled_uv", 1e6 * parameters["sampled_noise_v"])
    figure("hold_uv", 1e6 * parameters["hold_noise_v"])
    figure("sfdr_db", short["sfdr_db"])
    figure("hd3_dbc", dbc(harmonic(short_record)))
    for mechanism, value in split.items():
        figure(f"hd3_{mechanism}_dbc", dbc(value))
    figure("hd3_sum_dbc", dbc(sum(split.values())))
    figure("long_sfdr_db", long["sfdr_db"])
    figure("long_hd3_dbc", dbc(harmonic(long_record)))
    figure("sndr_db", long["sndr_db"])
    figure("settle12_residue_uv", worst_residue_uv(residue))


def main():
    folder = run_dir()
    vdd = supply()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    def run(deck):
        start = time.monotonic()
        simulate(deck, folder, header, netlist)
        elapsed(deck, start)

    model_figures(folder, vdd, run)


if __name__ == "__main__":
    command("model", main)
