import numpy as np
import pytest

from measure import ramp
from measure.waves import MeasureError


def triangle_waves(peak_p, peak_n, current_p=2e-9, current_n=1e-9):
    time = np.linspace(0, 400e-9, 4001)
    shape = np.clip(1 - np.abs(time - 100e-9) / 50e-9, 0, None)
    return {
        "time": time,
        "v(vdd)": np.full(time.size, 1.2),
        "v(xdut.xsw.cbtopp)": 1.2 - peak_p * shape,
        "v(xdut.xsw.cbtopn)": 1.2 - peak_n * shape,
        "i(vjbp)": -current_p * shape,
        "i(vjbn)": -current_n * shape,
    }


def test_saturation_current_at_the_reference_temperature():
    # 0.68 um2 at 2.6746e-8 A/m2 and 4.68 um at 1.1115e-15 A/m
    assert ramp.saturation_current(27.0) == pytest.approx(2.3389e-20, rel=1e-4)


def test_saturation_current_rises_some_three_thousandfold_to_85_c():
    ratio = ramp.saturation_current(85.0) / ramp.saturation_current(27.0)
    assert 2.5e3 < ratio < 4e3
    assert ramp.saturation_current(-20.0) < ramp.saturation_current(27.0) * 1e-3


def test_junction_current_known_answer():
    thermal = 8.617333e-5 * 300.15
    expected = 2.3389e-20 * (np.exp(0.56 / thermal) - 1)
    assert ramp.junction_current(0.56, 27.0) == pytest.approx(expected, rel=1e-3)
    assert ramp.junction_current(0.0, 27.0) == 0.0


def test_side_figures_known_triangle():
    waves = triangle_waves(0.5, 0.4)
    forward, instant, above, current, charge, replica = ramp.side_figures(waves, "p", 27.0)
    assert forward == pytest.approx(0.5, abs=1e-6)
    assert instant == pytest.approx(100e-9, abs=0.2e-9)
    # above 0.3 V for the middle 40 % of the 100 ns base
    assert above == pytest.approx(40e-9, abs=0.3e-9)
    assert current == pytest.approx(float(ramp.junction_current(0.5, 27.0)), rel=1e-3)
    assert replica == pytest.approx(2e-9, rel=1e-3)
    # an exponential of the bias integrates to its peak times about n Vt over the slope
    slope = 0.5 / 50e-9
    thermal = 8.617333e-5 * 300.15
    assert charge == pytest.approx(current * 2 * thermal / slope, rel=2e-2)


def test_side_figures_reads_its_own_side():
    waves = triangle_waves(0.5, 0.4)
    assert ramp.side_figures(waves, "n", 27.0)[0] == pytest.approx(0.4, abs=1e-6)


def test_replica_current_is_read_at_the_forward_peak_not_at_a_displacement_spike():
    waves = triangle_waves(0.5, 0.4)
    waves["i(vjbp)"][3000] = -50e-9
    assert ramp.side_figures(waves, "p", 27.0)[5] == pytest.approx(2e-9, rel=1e-3)


def test_time_above_counts_every_interval():
    time = np.arange(10.0)
    values = np.array([0, 1, 1, 0, 0, 1, 1, 1, 0, 0], dtype=float)
    assert ramp.time_above(time, values, 0.5) == pytest.approx(3.0)


@pytest.mark.parametrize("first, second", [((0.5, 40.0, 3.0, 1.0), (0.4, 50.0, 2.0, 2.0)),
                                           ((0.4, 50.0, 2.0, 2.0), (0.5, 40.0, 3.0, 1.0))])
def test_worst_of_takes_the_larger_of_each_figure_in_either_order(first, second):
    assert ramp.worst_of(ramp.worst_of(None, first), second) == (0.5, 50.0, 3.0, 2.0)


def test_powerup_ends_when_the_clock_starts():
    waves = triangle_waves(0.5, 0.4)
    cut = ramp.powerup(waves, 50e-9)
    assert cut["time"][-1] <= 350e-9
    assert cut["time"][-1] > 349e-9


def test_powerup_refuses_a_record_without_it():
    waves = triangle_waves(0.5, 0.4)
    waves = {name: values[-5:] for name, values in waves.items()}
    with pytest.raises(MeasureError):
        ramp.powerup(waves, 50e-9)


def test_missing_top_plate_fails():
    waves = triangle_waves(0.5, 0.4)
    del waves["v(xdut.xsw.cbtopn)"]
    with pytest.raises(KeyError):
        ramp.side_figures(waves, "n", 27.0)
