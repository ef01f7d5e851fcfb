"""Block simulations for the real-number model, its parameters, and the spectra it produces."""

import math
import os
import re
import subprocess

import numpy as np

from measure import noise, spectrum
from measure.samples import END_OF_HOLD_S, hold_windows
from measure.waves import (MeasureError, command, crossings, figure, read_raw, read_wrdata, run_dir, supply,
                           value_at)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = ("benches/model/switch.sp", "benches/model/amplifier.sp", "benches/model/hold.sp", "benches/noise.sp")
SOURCES = ("model/trackhold.sv", "model/bench.sv")

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector"
                     r"|unable to open|undefined parameter", re.IGNORECASE | re.MULTILINE)

# windows of the switch run: vcmi settles within about 8 samples of the first clock (switch deck, tt)
SETTLED_S = 0.8e-6
LAW_AFTER_S = 1.3e-6
LAW_SAMPLES = 16
TRACK_MARGIN_S = (6e-9, 0.5e-9)
RON_CURRENT_SHARE = 0.3
VCMI_BEFORE_EDGE_S = 0.3e-9
SLOPE_STEP_S = 0.1e-9
HOLD_AFTER_S = 1.2e-6
SLEW_MIN_STEP_V = 0.15

RECORD = {"samples": 64, "cycles": 31}
LONG_RECORD = {"samples": 4096, "cycles": 1983}
LONG_SEED = 1

ORDER = ("source_ohm", "ron_center_v", "ron_ohm", "ron_ohm_per_v", "ron_ohm_per_v2",
         "track_farad", "sampling_farad", "top_ohm", "top_ohm_per_v",
         "vcmi_v", "vcmi_level_per_v2", "vcmi_cross_per_v2", "vcmi_radps",
         "gain_inv0", "gain_inv1", "gain_inv2", "beta",
         "loop_ugf_hz", "slew_v_per_s", "sampled_noise_v", "hold_noise_v")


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


def track_mask(time, phi1, phi1e, vdd, after):
    """Settled part of every track phase after `after`: from 6 ns after phi1 rises to 0.5 ns before phi1e falls."""
    mask = np.zeros(time.shape, dtype=bool)
    rises = crossings(time, phi1, vdd / 2, "rise")
    falls = crossings(time, phi1e, vdd / 2, "fall")
    for rise in rises[rises > after]:
        later = falls[falls > rise]
        if later.size:
            mask |= (time > rise + TRACK_MARGIN_S[0]) & (time < later[0] - TRACK_MARGIN_S[1])
    if not mask.any():
        raise MeasureError("no settled track phase in the record")
    return mask


def fit_ron(level, drop, current, center):
    """Quadratic on-resistance against the level at the switch, from the drop across it where the current is large."""
    level, drop, current = (np.asarray(value, dtype=float) for value in (level, drop, current))
    large = np.abs(current) > RON_CURRENT_SHARE * np.abs(current).max()
    if large.sum() < 20:
        raise MeasureError("too few points with signal current for the on-resistance")
    second, first, zeroth = np.polyfit(level[large] - center, drop[large] / current[large], 2)
    if zeroth <= 0:
        raise MeasureError(f"on-resistance {zeroth:.4g} ohm is not positive")
    return zeroth, first, second


def fit_capacitance(current, voltage, time, mask):
    """C of i = C dv/dt over the mask, by least squares."""
    rate = np.gradient(np.asarray(voltage, dtype=float), np.asarray(time, dtype=float))[mask]
    current = np.asarray(current, dtype=float)[mask]
    energy = np.sum(rate * rate)
    if energy <= 0:
        raise MeasureError("the voltage does not move")
    value = np.sum(current * rate) / energy
    if value <= 0:
        raise MeasureError(f"capacitance {value:.4g} F is not positive")
    return value


def fit_vcmi(level, slope, vcmi):
    """vcmi = v0 + k_level (v^2 - s^2) + k_cross v s over the sampling instants, with v the differential
    input and s its slope over the angular frequency: the even part of the signal state, at that frequency."""
    level, slope, vcmi = (np.asarray(value, dtype=float) for value in (level, slope, vcmi))
    matrix = np.column_stack([np.ones(level.size), level ** 2 - slope ** 2, level * slope])
    if level.size < 3 or np.linalg.matrix_rank(matrix) < 3:
        raise MeasureError("the sampling instants do not span the input's phases")
    (center, per_level, per_cross), *_ = np.linalg.lstsq(matrix, vcmi, rcond=None)
    return center, per_level, per_cross


def top_resistance(vcmi_sweep, resistance, at, span=0.03):
    """Top-plate switch resistance and its slope against vcmi at `at`, from a quadratic over +-span."""
    vcmi_sweep, resistance = np.asarray(vcmi_sweep, dtype=float), np.asarray(resistance, dtype=float)
    near = np.abs(vcmi_sweep - at) <= span
    if near.sum() < 5 or not vcmi_sweep.min() < at < vcmi_sweep.max():
        raise MeasureError(f"vcmi {at:.4g} V lies outside the top-switch sweep")
    if np.any(resistance[near] <= 0):
        raise MeasureError("top-switch resistance is not positive")
    second, first, zeroth = np.polyfit(vcmi_sweep[near] - at, resistance[near], 2)
    return zeroth, first


def static_inverse_gain(levels, gains):
    """Coefficients of the static 1/A(v) = g0 + g1 v + g2 v^2 from small-signal gains a(v).
    The input that the amplifier needs is the integral of 1/a, so each coefficient of 1/a
    is divided by its power plus one."""
    levels, gains = np.asarray(levels, dtype=float), np.asarray(gains, dtype=float)
    if levels.size < 5:
        raise MeasureError(f"{levels.size} gain levels, at least 5 needed")
    if np.any(gains <= 1):
        raise MeasureError("an amplifier gain is not above one")
    second, first, zeroth = np.polyfit(levels, 1 / gains, 2)
    return zeroth, first / 2, second / 3


def slew_rate(time, outp, outn, phi2, vdd, after):
    """Per-side slew between 20 % and 80 % of each large output step in hold, averaged, V/s."""
    rates = []
    for start, end in hold_windows(time, phi2, vdd):
        if start < after:
            continue
        for side in (outp, outn):
            first, last = value_at(time, side, [start, end - END_OF_HOLD_S])
            if abs(last - first) < SLEW_MIN_STEP_V:
                continue
            edge = "rise" if last > first else "fall"
            window = (time >= start) & (time <= end)
            low = crossings(time[window], side[window], first + 0.2 * (last - first), edge)
            high = crossings(time[window], side[window], first + 0.8 * (last - first), edge)
            if low.size and high.size and high[0] > low[0]:
                rates.append(0.6 * abs(last - first) / (high[0] - low[0]))
    if not rates:
        raise MeasureError("no full-scale step in hold to read the slew from")
    return float(np.mean(rates))


def read_amplifier(path):
    """ugf, beta and (level, gain) rows written by the amplifier deck."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    values, rows = {}, []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            try:
                numbers = [float(word) for word in words[1:]]
            except ValueError:
                raise MeasureError(f"{path}: garbled line {line.strip()!r}")
            if words[0] == "gain" and len(numbers) == 2:
                rows.append(numbers)
            elif words[0] in ("ugf", "beta") and len(numbers) == 1:
                values[words[0]] = numbers[0]
            else:
                raise MeasureError(f"{path}: garbled line {line.strip()!r}")
    for key in ("ugf", "beta"):
        if key not in values:
            raise MeasureError(f"{path}: no {key} line")
    return values["ugf"], values["beta"], np.array(rows).reshape(-1, 2)


def read_sweep(path):
    """Sweep values and the top switch's resistance, from the switch deck's wrdata table."""
    table = read_wrdata(path)
    if set(table) != {"v-sweep", "ron_top"} or table["v-sweep"].size < 5:
        raise MeasureError(f"{path}: no sweep of ron_top")
    return table["v-sweep"], table["ron_top"]


def switch_parameters(folder, vdd):
    waves = read_raw(os.path.join(folder, "switch.raw"))
    time = waves["time"]
    mask = track_mask(time, waves["v(phi1)"], waves["v(phi1e)"], vdd, SETTLED_S)
    center = float(np.mean((waves["v(inp)"][mask] + waves["v(inn)"][mask]) / 2))

    # sampling switch: drop and current of both sides together
    level = np.concatenate([waves["v(inp)"][mask], waves["v(inn)"][mask]])
    drop = np.concatenate([(waves["v(inp)"] - waves["v(botp)"])[mask], (waves["v(inn)"] - waves["v(botn)"])[mask]])
    current = np.concatenate([waves["i(vswp)"][mask], waves["i(vswn)"][mask]])
    ron = fit_ron(level, drop, current, center)

    # capacitance behind the switch, and the sampling capacitor alone from the top-plate current
    track = np.mean([fit_capacitance(waves[f"i(vsw{side})"], waves[f"v(bot{side})"], time, mask) for side in "pn"])
    sampling = np.mean([fit_capacitance(waves[f"i(vtop{side})"], waves[f"v(bot{side})"] - waves[f"v(top{side})"],
                                        time, mask) for side in "pn"])

    # vcmi at the sampling instants against the input's level and slope
    source = waves["v(inpsrc)"] - waves["v(innsrc)"]
    zeros = crossings(time, source, 0.0, "rise")
    zeros = zeros[zeros > SETTLED_S]
    if zeros.size < 2:
        raise MeasureError("the input sine is not in the switch record")
    radps = 2 * math.pi / np.mean(np.diff(zeros))
    edges = crossings(time, waves["v(phi1e)"], vdd / 2, "fall")
    edges = edges[edges > LAW_AFTER_S]
    if edges.size < LAW_SAMPLES:
        raise MeasureError(f"{edges.size} sampling edges after {LAW_AFTER_S:g} s, {LAW_SAMPLES} needed")
    level = value_at(time, source, edges)
    slope = (value_at(time, source, edges + SLOPE_STEP_S) - value_at(time, source, edges - SLOPE_STEP_S)) / (
        2 * SLOPE_STEP_S * radps)
    vcmi = value_at(time, waves["v(vcmi)"], edges - VCMI_BEFORE_EDGE_S)
    vcmi_center, per_level, per_cross = fit_vcmi(level, slope, vcmi)

    sweep, resistance = read_sweep(os.path.join(folder, "switch_top.txt"))
    top, top_slope = top_resistance(sweep, resistance, vcmi_center)

    # clock phases, from phi1 rising
    rises = crossings(time, waves["v(phi1)"], vdd / 2, "rise")
    rises = rises[(rises > SETTLED_S) & (rises < time[-1] - 100e-9)]
    if rises.size == 0:
        raise MeasureError("no complete period in the switch record")
    timing = {}
    for key, signal, edge in (("sample_ps", "v(phi1e)", "fall"), ("hold_start_ps", "v(phi2)", "rise"),
                              ("hold_end_ps", "v(phi2)", "fall")):
        found = crossings(time, waves[signal], vdd / 2, edge)
        timing[key] = 1e12 * np.mean([found[found > rise][0] - rise for rise in rises])

    parameters = {
        "ron_center_v": center, "ron_ohm": ron[0], "ron_ohm_per_v": ron[1], "ron_ohm_per_v2": ron[2],
        "track_farad": track, "sampling_farad": sampling, "top_ohm": top, "top_ohm_per_v": top_slope,
        "vcmi_v": vcmi_center, "vcmi_level_per_v2": per_level, "vcmi_cross_per_v2": per_cross, "vcmi_radps": radps,
    }
    return parameters, timing


def amplifier_parameters(folder):
    ugf, beta, rows = read_amplifier(os.path.join(folder, "amplifier.txt"))
    inverse = static_inverse_gain(rows[:, 0], rows[:, 1])
    if not 0 < beta < 1:
        raise MeasureError(f"feedback factor {beta:.4g} is not between 0 and 1")
    return {"gain_inv0": inverse[0], "gain_inv1": inverse[1], "gain_inv2": inverse[2], "beta": beta,
            "loop_ugf_hz": ugf}


def hold_parameters(folder, vdd):
    waves = read_raw(os.path.join(folder, "hold.raw"))
    rate = slew_rate(waves["time"], waves["v(outp)"], waves["v(outn)"], waves["v(xdut.phi2)"], vdd, HOLD_AFTER_S)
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


def run_model(program, folder, parameters_path, timing, samples, cycles, noisy=False, seed=1):
    """The held outputs of one record of the model."""
    output = os.path.join(folder, f"model_{samples}{'_noise' if noisy else ''}.txt")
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
    if os.path.exists(output):
        held = np.loadtxt(output, ndmin=1)
    else:
        held = np.array([])
    if held.size != samples:
        raise MeasureError(f"model wrote {held.size} samples, {samples} expected")
    return held


def main():
    folder = run_dir()
    vdd = supply()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    for deck in DECKS:
        simulate(deck, folder, header, netlist)
    parameters = {"source_ohm": 50.0}
    switch, timing = switch_parameters(folder, vdd)
    parameters.update(switch)
    parameters.update(amplifier_parameters(folder))
    parameters.update(hold_parameters(folder, vdd))
    parameters.update(noise_parameters(folder))
    parameters_path = os.path.join(folder, "trackhold.par")
    write_parameters(parameters_path, parameters)

    program = build_model(folder)
    short = spectrum.figures(run_model(program, folder, parameters_path, timing, **RECORD))
    long = spectrum.figures(run_model(program, folder, parameters_path, timing, noisy=True, seed=LONG_SEED,
                                      **LONG_RECORD))

    ripple = 0.25 * math.hypot(parameters["vcmi_level_per_v2"], parameters["vcmi_cross_per_v2"] / 2)
    figure("ron_ohm", parameters["ron_ohm"])
    figure("ron_ohm_per_v2", parameters["ron_ohm_per_v2"])
    figure("top_ohm", parameters["top_ohm"])
    figure("top_ohm_per_mv", 1e-3 * parameters["top_ohm_per_v"])
    figure("vcmi_ripple_mv", 1e3 * ripple)
    figure("gain_mid_db", -20 * math.log10(parameters["gain_inv0"]))
    figure("ugf_mhz", 1e-6 * parameters["loop_ugf_hz"])
    figure("slew_vus", 1e-6 * parameters["slew_v_per_s"])
    figure("sampled_uv", 1e6 * parameters["sampled_noise_v"])
    figure("hold_uv", 1e6 * parameters["hold_noise_v"])
    figure("sfdr_db", short["sfdr_db"])
    figure("long_sfdr_db", long["sfdr_db"])
    figure("sndr_db", long["sndr_db"])


if __name__ == "__main__":
    command("model", main)
