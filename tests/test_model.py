import json
import math
import os

import numpy as np
import pytest

from conftest import CASES
from measure import model, spectrum
from measure.waves import MeasureError

VDD = 1.2
TIMING = {"sample_ps": 47500.0, "hold_start_ps": 50000.0, "hold_end_ps": 98300.0}
FIN_RADPS = 2 * math.pi * 31 / 64 * 10e6
AMPLITUDE = 0.25


def parameters(**changes):
    values = {}
    with open(os.path.join(CASES, "model_ideal.par")) as handle:
        for line in handle:
            name, value = line.split()
            values[name] = float(value)
    for name, value in changes.items():
        assert name in values
        values[name] = value
    return values


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model.build_model(str(tmp_path_factory.mktemp("model")))


def record(program, folder, values=None, samples=64, cycles=31, **options):
    path = os.path.join(folder, "case.par")
    model.write_parameters(path, values or parameters())
    return model.run_model(program, folder, path, TIMING, samples, cycles, **options)


def harmonic(held, order=3, fundamental=31):
    """Level of a harmonic against the fundamental, dB, and its phase less order times the fundamental's."""
    count = held.size
    coefficients = np.fft.rfft(held - held.mean())
    bin_ = spectrum.alias(order * fundamental, count)
    level = 20 * math.log10(abs(coefficients[bin_]) / abs(coefficients[fundamental]))
    phase = math.degrees(np.angle(coefficients[bin_]) - order * np.angle(coefficients[fundamental]))
    return level, (phase + 180) % 360 - 180


def test_ideal_parameters_leave_no_spur(program, tmp_path):
    held = record(program, str(tmp_path))
    assert spectrum.figures(held)["sfdr_db"] > 150
    assert np.max(np.abs(held)) == pytest.approx(0.5, abs=0.01)


def test_ideal_record_holds_the_input_at_the_sampling_edge(program, tmp_path):
    held = record(program, str(tmp_path))
    frequency = 31 / 64 * 10e6
    instants = np.arange(64) * 100e-9
    matrix = np.column_stack([np.sin(2 * np.pi * frequency * instants), np.cos(2 * np.pi * frequency * instants)])
    (in_phase, quadrature), *_ = np.linalg.lstsq(matrix, held, rcond=None)
    # the bottom plates lag the input by (source + ron) C, 0.3 ns
    delay = math.atan2(quadrature, in_phase) / (2 * np.pi * frequency)
    assert delay == pytest.approx(1e-12 * TIMING["sample_ps"] - 0.3e-9, abs=0.1e-9)


def test_ron_curvature_gives_the_sampling_equations_hd3(program, tmp_path):
    # differential error -2 C dv/dt (R0 + R2 v^2) on a per-side sine of amplitude A: HD3 = C R2 A^2 w / 4
    curvature = 1000.0
    expected = 20 * math.log10(3e-12 * curvature * AMPLITUDE ** 2 * FIN_RADPS / 4)
    level, phase = harmonic(record(program, str(tmp_path), parameters(ron_ohm_per_v2=curvature)))
    assert level == pytest.approx(expected, abs=1.0)
    assert phase == pytest.approx(-90, abs=20)
    level, phase = harmonic(record(program, str(tmp_path), parameters(ron_ohm_per_v2=-curvature)))
    assert level == pytest.approx(expected, abs=1.0)
    assert phase == pytest.approx(90, abs=20)


def test_input_node_capacitance_curvature_gives_its_hd3(program, tmp_path):
    # the source drops Rs C2 x^2 dv/dt more on each side, as a curvature of Ron does: Rs C2 A^2 w / 4
    curvature = 2e-11
    expected = 20 * math.log10(50 * curvature * AMPLITUDE ** 2 * FIN_RADPS / 4)
    level, phase = harmonic(record(program, str(tmp_path), parameters(input_farad=0.3e-12, input_farad_per_v2=curvature)))
    assert level == pytest.approx(expected, abs=1.0)
    assert phase == pytest.approx(-90, abs=20)
    level, phase = harmonic(record(program, str(tmp_path), parameters(input_farad=0.3e-12, input_farad_per_v2=-curvature)))
    assert level == pytest.approx(expected, abs=1.0)
    assert phase == pytest.approx(90, abs=20)


def test_vcmi_ripple_through_the_top_switch_gives_its_hd3(program, tmp_path):
    # vcmi moves by -k (2A)^2 cos 2wt; the top switch's drop rho dvcmi Cs dv/dt on each side
    # leaves rho k (2A)^2 Cs A w at 3w against a fundamental of 2A
    slope, per_level, top = 1000.0, 0.01, 175.0
    expected = 20 * math.log10(slope * per_level * (2 * AMPLITUDE) ** 2 * 3e-12 * FIN_RADPS / 2)
    values = parameters(top_ohm=top, top_ohm_per_v=slope, vcmi_level_per_v2=per_level)
    level, phase = harmonic(record(program, str(tmp_path), values))
    assert level == pytest.approx(expected, abs=1.0)
    assert phase == pytest.approx(-90, abs=20)
    values["top_ohm_per_v"] = -slope
    assert harmonic(record(program, str(tmp_path), values))[1] == pytest.approx(90, abs=20)


def test_finite_gain_scales_the_output(program, tmp_path):
    held = record(program, str(tmp_path), parameters(gain_inv0=0.01))
    amplitude = np.max(np.abs(held))
    ideal = np.max(np.abs(record(program, str(tmp_path))))
    assert amplitude / ideal == pytest.approx(1 / (1 + 0.01 / 0.85), rel=1e-4)


def test_gain_curvature_gives_its_hd3(program, tmp_path):
    # v (1 + g2 v^2 / beta) = held: the cubic term g2 (2A)^3 / (4 beta) at 3w against 2A
    inverse, beta = 0.01, 0.85
    expected = 20 * math.log10(inverse * (2 * AMPLITUDE) ** 2 / (4 * beta))
    level, _ = harmonic(record(program, str(tmp_path), parameters(gain_inv2=inverse, beta=beta)))
    assert level == pytest.approx(expected, abs=1.0)


def test_slew_limits_a_short_hold(program, tmp_path):
    timing = dict(TIMING, hold_end_ps=TIMING["hold_start_ps"] + 5000.0)
    path = os.path.join(str(tmp_path), "case.par")
    model.write_parameters(path, parameters(slew_v_per_s=30e6))
    held = model.run_model(program, str(tmp_path), path, timing, 64, 31)
    # two sides at 30 V/us for 5 ns reach 0.3 V at most
    assert np.max(np.abs(held)) == pytest.approx(0.3, abs=0.01)


def test_noise_has_its_measured_size(program, tmp_path):
    values = parameters(sampled_noise_v=300e-6, hold_noise_v=400e-6)
    noisy = record(program, str(tmp_path), values, samples=1024, cycles=497, noisy=True, seed=3)
    clean = record(program, str(tmp_path), values, samples=1024, cycles=497)
    assert np.std(noisy - clean) == pytest.approx(500e-6, rel=0.08)
    again = record(program, str(tmp_path), values, samples=1024, cycles=497, noisy=True, seed=3)
    assert np.array_equal(noisy, again)


@pytest.mark.parametrize("text", [
    None,
    "beta x\n",
    "beta 0.85 0.9\n",
    "betta 0.85\n",
    "beta 0.85\nbeta 0.85\n",
])
def test_missing_or_garbled_parameters_stop_the_model(program, tmp_path, text):
    path = os.path.join(str(tmp_path), "case.par")
    if text is not None:
        with open(os.path.join(CASES, "model_ideal.par")) as handle:
            lines = [line for line in handle if not line.startswith("beta ")]
        with open(path, "w") as handle:
            handle.write("".join(lines) + text)
    with pytest.raises(MeasureError):
        model.run_model(program, str(tmp_path), path, TIMING, 64, 31)


def test_missing_parameter_is_not_written():
    values = parameters()
    del values["beta"]
    with pytest.raises(MeasureError):
        model.write_parameters(os.devnull, values)


def synthetic():
    with open(os.path.join(CASES, "model_synthetic.json")) as handle:
        return json.load(handle)


def pulse(in_period, rise, fall, ramp=0.2e-9):
    """A clock level between rise and fall within each period, with linear edges centred on them."""
    return VDD * np.clip(np.minimum(in_period - rise, fall - in_period) / ramp + 0.5, 0.0, 1.0)


def clock_record(case, step=0.05e-9):
    """Time, phi1, phi1e, phi2 and the differential input of the synthetic switch record: phi1e falls
    at sample_s and phi1 1 ns later, both rising 0.5 ns into each period."""
    period = case["period_s"]
    time = np.arange(0.0, case["clock_start_s"] + case["samples"] * period, step)
    running = time >= case["clock_start_s"]
    in_period = np.where(running, np.mod(time - case["clock_start_s"], period), -1.0)
    phi1 = pulse(in_period, 0.5e-9, case["sample_s"] + 1e-9)
    phi1e = pulse(in_period, 0.5e-9, case["sample_s"])
    phi2 = pulse(in_period, case["hold_start_s"], case["hold_end_s"])
    radps = 2 * math.pi * case["cycles_per_sample"] / period
    return time, phi1, phi1e, phi2, case["amplitude_v"] * np.sin(radps * time), radps


def vcmi_record(case, law=None, settle=True, drift=None, noise_v=0.0):
    """vcmi held in each period at the law's value for that period's sampling instant, plus an
    exponential start-up, a slow drift or seeded noise."""
    time, _, phi1e, _, source, radps = clock_record(case)
    law = law or case["vcmi"]
    period = case["period_s"]
    edges = case["clock_start_s"] + period * np.arange(case["samples"]) + case["sample_s"]
    level = case["amplitude_v"] * np.sin(radps * edges)
    slope = case["amplitude_v"] * np.cos(radps * edges)
    values = law["center_v"] + law["per_level_per_v2"] * (level ** 2 - slope ** 2) + law["per_cross_per_v2"] * level * slope
    if settle:
        values = values + law["startup_v"] * np.exp(-(edges - edges[0]) / law["startup_s"])
    if drift:
        values = values + drift["drift_v"] * np.exp(-(edges - edges[0]) / drift["drift_s"])
    if noise_v:
        values = values + noise_v * np.random.default_rng(5).standard_normal(values.size)
    index = np.clip(np.floor((time - case["clock_start_s"]) / period).astype(int), 0, case["samples"] - 1)
    return time, source, phi1e, values[index], radps


@pytest.mark.parametrize("sign", [1, -1])
def test_vcmi_law_recovers_its_coefficients(sign):
    case = synthetic()
    law = dict(case["vcmi"], per_cross_per_v2=sign * case["vcmi"]["per_cross_per_v2"])
    time, source, phi1e, vcmi, radps = vcmi_record(case, law, settle=False)
    (center, per_level, per_cross), start = model.fit_vcmi(
        *model.sampling_instants(time, source, phi1e, vcmi, VDD, radps))
    assert start == 0
    assert (center, per_level, per_cross) == pytest.approx(
        (law["center_v"], law["per_level_per_v2"], law["per_cross_per_v2"]), rel=1e-4)


def test_vcmi_law_from_a_settling_record():
    case = synthetic()
    time, source, phi1e, vcmi, radps = vcmi_record(case)
    level, slope, held = model.sampling_instants(time, source, phi1e, vcmi, VDD, radps)
    (center, per_level, per_cross), start = model.fit_vcmi(level, slope, held)
    law = case["vcmi"]
    # the start-up, 50 mV falling e-fold in 1.5 samples, stays out of the window
    assert 6 <= start <= 16
    assert center == pytest.approx(law["center_v"], abs=5e-5)
    assert per_level == pytest.approx(law["per_level_per_v2"], rel=0.05)
    assert per_cross == pytest.approx(law["per_cross_per_v2"], rel=0.05)


def test_unsettled_vcmi_record_fails_the_fit():
    case = synthetic()
    time, source, phi1e, vcmi, radps = vcmi_record(case, drift=case["vcmi_unsettled"])
    with pytest.raises(MeasureError, match="not settled"):
        model.fit_vcmi(*model.sampling_instants(time, source, phi1e, vcmi, VDD, radps))


def test_vcmi_law_that_leaves_its_data_unexplained_fails():
    case = synthetic()
    time, source, phi1e, vcmi, radps = vcmi_record(case, noise_v=0.3e-3)
    with pytest.raises(MeasureError):
        model.fit_vcmi(*model.sampling_instants(time, source, phi1e, vcmi, VDD, radps))


def test_short_vcmi_record_fails():
    case = synthetic()
    time, source, phi1e, vcmi, radps = vcmi_record(case)
    level, slope, held = model.sampling_instants(time, source, phi1e, vcmi, VDD, radps)
    with pytest.raises(MeasureError):
        model.fit_vcmi(level[:60], slope[:60], held[:60])


def test_clock_timing_from_the_edges():
    case = synthetic()
    time, phi1, phi1e, phi2, _, _ = clock_record(case)
    timing = model.clock_timing(time, phi1, phi1e, phi2, VDD)
    # phi1 rises 0.5 ns into each period
    assert timing["sample_ps"] == pytest.approx(1e12 * case["sample_s"] - 500, abs=0.5)
    assert timing["hold_start_ps"] == pytest.approx(1e12 * case["hold_start_s"] - 500, abs=0.5)
    assert timing["hold_end_ps"] == pytest.approx(1e12 * case["hold_end_s"] - 500, abs=0.5)


def sampling_network(case):
    """Both sides of the synthetic track record, stacked: level, plate rate, lag, drop, current,
    groups and time. Cb's plate follows each input through the plate law, integrated finely."""
    time, phi1, phi1e, _, _, radps = clock_record(case)
    groups = model.track_periods(time, phi1, phi1e, VDD)
    ron, plate = case["ron"], case["plate"]
    conductance = [plate[key] for key in ("hz", "per_v", "per_v2", "per_v3", "per_v4")]
    levels, rates, lags = [], [], []
    for sign in (1, -1):
        level = ron["center_v"] + sign * case["amplitude_v"] / 2 * np.sin(radps * time)
        x = level - ron["center_v"]
        rate = np.polynomial.polynomial.polyval(x, conductance)
        # steady state of dp/dt = g (v - p) to second order in 1/g: p = v - v'/g + (v'/g)'/g
        slope = sign * case["amplitude_v"] / 2 * radps * np.cos(radps * time)
        lag = slope / rate - np.gradient(slope / rate, time) / rate
        levels.append(level)
        lags.append(lag)
        rates.append(rate * lag)
    level, plate_rate, lag = np.concatenate(levels), np.concatenate(rates), np.concatenate(lags)
    x = level - ron["center_v"]
    current = case["track_farad"] * np.concatenate([np.gradient(side, time) for side in levels])
    resistance = ron["ohm"] + ron["per_v"] * x + ron["per_v2"] * x * x + (ron["per_lag_v"] + ron["per_lag_v2"] * x) * lag
    return level, plate_rate, lag, resistance * current, current, np.concatenate([groups, groups]), time


def test_bottom_plate_lag_and_on_resistance_recover_their_laws():
    case = synthetic()
    level, plate_rate, lag, drop, current, groups, _ = sampling_network(case)
    conductance = model.fit_plate(level, plate_rate, lag, groups, case["ron"]["center_v"])
    expected = [case["plate"][key] for key in ("hz", "per_v", "per_v2", "per_v3", "per_v4")]
    assert conductance == pytest.approx(expected, rel=1e-6)
    ron = model.fit_ron(level, drop, current, lag, groups, case["ron"]["center_v"])
    expected = tuple(case["ron"][key] for key in ("ohm", "per_v", "per_v2", "per_lag_v", "per_lag_v2"))
    assert ron == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("share", [0.0, 0.2])
def test_plate_held_at_ground_is_named_as_such(share):
    # a clamp on in track holds the plate at ground, or, fighting the gate, at a share of the input
    case = synthetic()
    level, _, _, _, _, groups, time = sampling_network(case)
    plate = share * level
    rate = np.concatenate([np.gradient(side, time) for side in np.split(plate, 2)])
    with pytest.raises(MeasureError, match="does not follow the input"):
        model.fit_plate(level, rate, level - plate, groups, case["ron"]["center_v"])


def test_input_node_capacitance_law():
    # the source sees the switch's current and C(x) dv/dt besides, through its 50 ohm
    case = synthetic()
    level, _, _, _, current, groups, time = sampling_network(case)
    x = level - case["ron"]["center_v"]
    rate = np.concatenate([np.gradient(side, time) for side in np.split(level, 2)])
    law = (0.28e-12, 0.02e-12, -0.16e-12)
    other = (law[0] + law[1] * x + law[2] * x * x) * rate
    source = level + 50 * (current + other)
    found = model.fit_input(level, source, current, rate, groups, case["ron"]["center_v"], 50)
    assert found == pytest.approx(law, rel=1e-6)
    # the drop taken across the source the wrong way round gives a negative capacitance
    with pytest.raises(MeasureError):
        model.fit_input(level, level - 50 * (current + other), -current, rate, groups, case["ron"]["center_v"], 50)


def test_on_resistance_of_the_wrong_sign_fails():
    case = synthetic()
    level, _, lag, drop, current, groups, _ = sampling_network(case)
    with pytest.raises(MeasureError):
        model.fit_ron(level, -drop, current, lag, groups, case["ron"]["center_v"])


def test_capacitance_fit():
    case = synthetic()
    level, _, _, _, current, groups, time = sampling_network(case)
    stacked = np.concatenate([time, time])
    assert model.fit_capacitance(current, level, stacked, groups) == pytest.approx(case["track_farad"], rel=1e-3)
    with pytest.raises(MeasureError):
        model.fit_capacitance(-current, level, stacked, groups)


def test_top_resistance_and_slope():
    sweep = np.arange(0.3, 0.6, 0.005)
    resistance = 175 + 1100 * (sweep - 0.466) + 5000 * (sweep - 0.466) ** 2
    assert model.top_resistance(sweep, resistance, 0.466) == pytest.approx((175, 1100), rel=1e-6)
    with pytest.raises(MeasureError):
        model.top_resistance(sweep, resistance, 0.7)


def test_static_gain_from_small_signal_gain():
    levels = np.linspace(-0.5, 0.5, 9)
    gains = 1 / (1 / 5800 + 1e-5 * levels + 2e-4 * levels ** 2 + 3e-5 * levels ** 3 + 8e-4 * levels ** 4)
    inverse = model.static_inverse_gain(levels, gains)
    assert inverse == pytest.approx((1 / 5800, 1e-5 / 2, 2e-4 / 3, 3e-5 / 4, 8e-4 / 5), rel=1e-6)
    with pytest.raises(MeasureError):
        model.static_inverse_gain(levels[:5], gains[:5])


def test_gain_curve_that_the_law_cannot_follow_fails():
    levels = np.linspace(-0.5, 0.5, 9)
    gains = 1 / (1 / 5800 + 2e-1 * levels ** 10)
    with pytest.raises(MeasureError, match="residual"):
        model.static_inverse_gain(levels, gains)


def hold_record(rate, periods=8, vdd=VDD):
    """Outputs that step by 0.5 V each hold at a known rate per side (or a rate for each period),
    the sign alternating."""
    period = 100e-9
    time = np.arange(0, periods * period, 0.05e-9)
    phase = np.mod(time, period)
    index = np.floor(time / period).astype(int)
    rates = np.broadcast_to(np.asarray(rate, dtype=float), (periods,))[index]
    phi2 = np.interp(phase, [0, 50e-9, 50.1e-9, 98e-9, 98.1e-9, period], [0, 0, vdd, vdd, 0, 0])
    sign = np.where(index % 2 == 0, 1.0, -1.0)
    ramp = np.clip((phase - 50.1e-9) * rates, 0, 0.25) * (phase < 98.1e-9)
    return time, 0.6 + sign * ramp, 0.6 - sign * ramp, phi2


def test_slew_rate_of_steps():
    slew = synthetic()["slew_v_per_s"]
    time, outp, outn, phi2 = hold_record(slew)
    assert model.slew_rate(time, outp, outn, phi2, VDD) == pytest.approx(slew, rel=0.005)
    with pytest.raises(MeasureError):
        model.slew_rate(time, 0.6 + 0 * time, 0.6 + 0 * time, phi2, VDD)


def test_slew_that_still_changes_from_hold_to_hold_fails():
    slew = synthetic()["slew_v_per_s"]
    # the rate falls from twice its final value over the record
    time, outp, outn, phi2 = hold_record(slew * np.linspace(2.0, 1.0, 8))
    with pytest.raises(MeasureError, match="not settled"):
        model.slew_rate(time, outp, outn, phi2, VDD)


def test_noise_parameters_take_each_state_once():
    case = synthetic()["noise"]
    values = model.noise_parameters(os.path.join(CASES, "model_noise"))
    assert values["sampled_noise_v"] == pytest.approx(case["sampled_v"], rel=1e-6)
    assert values["hold_noise_v"] == pytest.approx(case["hold_v"], rel=1e-6)


def test_harmonic_phasor_of_a_known_record():
    count, fundamental = 64, 31
    phase = 2 * np.pi * fundamental * np.arange(count) / count
    record = 0.5 * np.cos(phase + 0.4) + 0.5e-4 * np.cos(3 * (phase + 0.4) + 1.0)
    value = model.harmonic(record)
    assert abs(value) == pytest.approx(1e-4, rel=1e-6)
    assert np.angle(value) == pytest.approx(1.0, abs=1e-6)


def test_each_mechanism_keeps_only_its_own_terms():
    values = parameters(ron_ohm_per_v2=3.0, ron_ohm_per_lag_v2=-100.0, top_ohm_per_v=1000.0, gain_inv4=1e-5)
    alone = model.mechanism_parameters(values, "top")
    assert alone["top_ohm_per_v"] == 1000.0
    assert alone["ron_ohm_per_v2"] == alone["ron_ohm_per_lag_v2"] == alone["gain_inv4"] == 0.0
    assert alone["slew_v_per_s"] > 1e12
    assert alone["ron_ohm"] == values["ron_ohm"] and alone["gain_inv0"] == values["gain_inv0"]
    with pytest.raises(MeasureError):
        model.mechanism_parameters(values, "nomechanism")


def test_deck_gets_models_and_netlist_under_its_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include circuits/trackhold.sp\n.end\n")
    lines = model.deck_text(str(deck), "/h.spice", "/n.spice").split("\n")
    assert lines[:4] == ["title line", '.include "/h.spice"', '.include "/n.spice"', ".include circuits/trackhold.sp"]


def test_top_switch_sweep_is_read_by_its_column_names(tmp_path):
    path = tmp_path / "switch_top.txt"
    rows = "\n".join(f" {0.3 + 0.005 * index:.4e}  {80 + index:.4e}" for index in range(6))
    path.write_text(" v-sweep ron_top\n" + rows + "\n")
    sweep, resistance = model.read_sweep(str(path))
    assert sweep[1] == pytest.approx(0.305) and resistance[1] == pytest.approx(81.0)
    path.write_text(" v-sweep other\n" + rows + "\n")
    with pytest.raises(MeasureError):
        model.read_sweep(str(path))
    with pytest.raises(MeasureError):
        model.read_sweep(str(tmp_path / "none.txt"))


def residue_record(program, folder, values, samples=64, cycles=31, **options):
    path = os.path.join(folder, "case.par")
    model.write_parameters(path, values)
    return model.run_model(program, folder, path, TIMING, samples, cycles, residue=True, **options)


def test_linear_settling_residue_of_every_hold(program, tmp_path):
    # no slewing: the output reaches (1 - e) of its target in a hold of T, e = exp(-T / tau)
    ugf = 8e6
    decay = math.exp(-2 * math.pi * ugf * 1e-12 * (TIMING["hold_end_ps"] - TIMING["hold_start_ps"]))
    held, residue = residue_record(program, str(tmp_path), parameters(loop_ugf_hz=ugf, slew_v_per_s=1e15))
    assert residue == pytest.approx(-held * decay / (1 - decay), rel=1e-6)
    assert np.max(np.abs(residue)) == pytest.approx(0.5 * decay, rel=0.01)


def test_slewing_residue_starts_from_the_end_of_the_slew(program, tmp_path):
    # each side at 10 V/us, so the difference slews at 20 V/us until tau before its target
    ugf, slew = 30e6, 10e6
    tau, rate = 1 / (2 * math.pi * ugf), 2 * slew
    hold = 1e-12 * (TIMING["hold_end_ps"] - TIMING["hold_start_ps"])
    held, residue = residue_record(program, str(tmp_path), parameters(loop_ugf_hz=ugf, slew_v_per_s=slew))
    target = held - residue
    large = np.abs(target) > rate * tau
    expected = -np.sign(target) * rate * tau * np.exp(-(hold - (np.abs(target) / rate - tau)) / tau)
    assert large.sum() > 40
    assert residue[large] == pytest.approx(expected[large], rel=1e-4)


def test_hold_noise_leaves_the_residue_alone(program, tmp_path):
    values = parameters(loop_ugf_hz=8e6, slew_v_per_s=1e15, hold_noise_v=1e-3)
    clean, clean_residue = residue_record(program, str(tmp_path), values)
    noisy, noisy_residue = residue_record(program, str(tmp_path), values, noisy=True, seed=3)
    assert np.std(noisy - clean) > 5e-4
    assert np.array_equal(noisy_residue, clean_residue)


def test_worst_residue_takes_either_sign_in_either_order():
    assert model.worst_residue_uv([-3e-6, 2e-6]) == pytest.approx(3.0)
    assert model.worst_residue_uv([2e-6, -3e-6]) == pytest.approx(3.0)
    assert model.worst_residue_uv([3e-6, -2e-6]) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        model.worst_residue_uv([])
    with pytest.raises(MeasureError):
        model.worst_residue_uv([1e-6, float("nan")])


def test_record_without_its_residue_column_fails(tmp_path):
    path = tmp_path / "model_4.txt"
    path.write_text("0.1 0\n0.2 0\n0.3 0\n0.4 0\n")
    assert model.read_record(str(path), 4).shape == (4, 2)
    path.write_text("0.1\n0.2\n0.3\n0.4\n")
    with pytest.raises(MeasureError):
        model.read_record(str(path), 4)
    with pytest.raises(MeasureError):
        model.read_record(str(tmp_path / "none.txt"), 4)
