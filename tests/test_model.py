import math
import os

import numpy as np
import pytest

from conftest import CASES
from measure import model, spectrum
from measure.waves import MeasureError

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


def test_ron_fit_recovers_its_curve():
    level = 0.6 + 0.25 * np.sin(np.linspace(0, 20, 2000))
    current = 20e-6 * np.cos(np.linspace(0, 20, 2000))
    resistance = 50 + 16 * (level - 0.6) + 40 * (level - 0.6) ** 2
    assert model.fit_ron(level, resistance * current, current, 0.6) == pytest.approx((50, 16, 40), rel=1e-6)
    with pytest.raises(MeasureError):
        model.fit_ron(level, -resistance * current, current, 0.6)


def test_capacitance_fit():
    time = np.linspace(0, 1e-6, 5001)
    voltage = 0.25 * np.sin(2 * np.pi * 4.84e6 * time)
    current = 3e-12 * np.gradient(voltage, time)
    mask = np.ones(time.size, dtype=bool)
    assert model.fit_capacitance(current, voltage, time, mask) == pytest.approx(3e-12, rel=1e-9)
    with pytest.raises(MeasureError):
        model.fit_capacitance(-current, voltage, time, mask)


def test_vcmi_law_recovers_its_coefficients():
    phase = 2 * np.pi * 31 / 64 * np.arange(24) + 0.3
    level, slope = 0.5 * np.sin(phase), 0.5 * np.cos(phase)
    vcmi = 0.46 - 0.003 * (level ** 2 - slope ** 2) + 0.006 * level * slope
    assert model.fit_vcmi(level, slope, vcmi) == pytest.approx((0.46, -0.003, 0.006), abs=1e-12)
    with pytest.raises(MeasureError):
        model.fit_vcmi(level[:1], slope[:1], vcmi[:1])


def test_top_resistance_and_slope():
    sweep = np.arange(0.3, 0.6, 0.005)
    resistance = 175 + 1100 * (sweep - 0.466) + 5000 * (sweep - 0.466) ** 2
    assert model.top_resistance(sweep, resistance, 0.466) == pytest.approx((175, 1100), rel=1e-6)
    with pytest.raises(MeasureError):
        model.top_resistance(sweep, resistance, 0.7)


def test_static_gain_from_small_signal_gain():
    levels = np.linspace(-0.6, 0.6, 9)
    gains = 1 / (1 / 5800 + 2e-4 * levels ** 2 + 1e-5 * levels)
    zeroth, first, second = model.static_inverse_gain(levels, gains)
    assert (zeroth, first, second) == pytest.approx((1 / 5800, 0.5e-5, 2e-4 / 3), rel=1e-6)
    with pytest.raises(MeasureError):
        model.static_inverse_gain(levels[:3], gains[:3])


def test_slew_rate_of_steps():
    period, vdd = 100e-9, 1.2
    time = np.arange(0, 4 * period, 0.05e-9)
    phase = np.mod(time, period)
    phi2 = np.interp(phase, [0, 50e-9, 50.1e-9, 98e-9, 98.1e-9, period], [0, 0, vdd, vdd, 0, 0])
    sign = np.where(np.floor(time / period) % 2 == 0, 1.0, -1.0)
    ramp = np.clip((phase - 50.1e-9) * 40e6, 0, 0.25) * (phase < 98.1e-9)
    outp, outn = 0.6 + sign * ramp, 0.6 - sign * ramp
    assert model.slew_rate(time, outp, outn, phi2, vdd, 0.0) == pytest.approx(40e6, rel=0.01)
    with pytest.raises(MeasureError):
        model.slew_rate(time, 0.6 + 0 * time, 0.6 + 0 * time, phi2, vdd, 0.0)


def test_amplifier_file_readers(tmp_path):
    path = tmp_path / "amplifier.txt"
    path.write_text("ugf 8.4e7\nbeta 0.867\n" + "".join(f"gain {v} {5000 - v * v}\n" for v in (-0.5, 0, 0.5)))
    ugf, beta, rows = model.read_amplifier(str(path))
    assert (ugf, beta, rows.shape) == (8.4e7, 0.867, (3, 2))
    path.write_text("ugf 8.4e7\ngain 0 x\n")
    with pytest.raises(MeasureError):
        model.read_amplifier(str(path))
    path.write_text("gain 0 5000\n")
    with pytest.raises(MeasureError):
        model.read_amplifier(str(path))
    with pytest.raises(MeasureError):
        model.read_amplifier(str(tmp_path / "none.txt"))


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
