import numpy as np
import pytest

from measure import step
from measure.waves import MeasureError

VDD = 1.2
TAU = 3e-9


def record(first_sign=1.0, taus=(TAU, TAU), ripple=0.0):
    """Two 200 ns holds with exponential settling of known time constants, and an optional 50 MHz ripple."""
    time = np.arange(0, 600e-9, 0.02e-9)
    phi2 = np.zeros_like(time)
    output = np.zeros_like(time)
    for index, (start, tau) in enumerate(zip((50e-9, 300e-9), taus)):
        sign = first_sign * (-1) ** index
        inside = (time >= start) & (time < start + 200e-9)
        phi2[inside] = VDD
        output[inside] = sign * 0.5 * (1 - np.exp(-(time[inside] - start) / tau))
    output += ripple * np.sin(2 * np.pi * 50e6 * time)
    return {"time": time, "v(xdut.phi2)": phi2, "v(outp)": output / 2, "v(outn)": -output / 2}


def test_settling_of_an_exponential():
    settle, settle12 = step.measure(record(), VDD, after=0.0)
    assert settle == pytest.approx(TAU * np.log(1e3), abs=0.1e-9)
    assert settle12 == pytest.approx(TAU * np.log(0.5 / 122e-6), abs=0.1e-9)


def test_slower_hold_counts_in_either_order():
    for first_sign, taus in ((1.0, (TAU, 2 * TAU)), (-1.0, (2 * TAU, TAU))):
        settle, settle12 = step.measure(record(first_sign, taus), VDD, after=0.0)
        assert settle == pytest.approx(2 * TAU * np.log(1e3), abs=0.1e-9)
        assert settle12 == pytest.approx(2 * TAU * np.log(0.5 / 122e-6), abs=0.1e-9)


def test_holds_before_start_up_do_not_count():
    with pytest.raises(MeasureError):
        step.measure(record(), VDD, after=100e-9)


def test_output_still_moving_reads_as_the_whole_hold():
    settle, settle12 = step.measure(record(taus=(TAU, 100e-9)), VDD, after=0.0)
    assert settle > 190e-9
    assert settle12 > 190e-9


def test_ripple_inside_the_coarse_band_never_settles_to_half_an_lsb():
    settle, settle12 = step.measure(record(ripple=200e-6), VDD, after=0.0)
    assert settle < TAU * np.log(0.5 / 300e-6)
    assert settle12 > 190e-9
