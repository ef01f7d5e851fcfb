import numpy as np
import pytest

from measure import function
from measure.waves import MeasureError
from test_samples import VDD, clocks


def case(offset=0.0, common=0.6, current=-1e-3):
    time, phi1e, phi2 = clocks(periods=20)
    clock = np.where(np.mod(time, 100e-9) < 50e-9, VDD, 0.0)
    signal = 0.25 * np.sin(2 * np.pi * 1e6 * time)
    held = np.interp(np.floor(time / 100e-9) * 100e-9 + 48.05e-9, time, signal)
    return {
        "time": time, "v(xdut.phi1e)": phi1e, "v(xdut.phi2)": phi2, "v(clk)": clock,
        "v(inp)": 0.6 + signal, "v(inn)": 0.6 - signal,
        "v(outp)": common + held + offset / 2, "v(outn)": common - held - offset / 2,
        "i(vdd)": np.full(time.size, current),
        "v(xdut.xota.vbref)": np.full(time.size, 0.2),
        "v(xdut.xota.bp)": np.full(time.size, 0.2), "v(xdut.xota.bn)": np.full(time.size, 0.2),
    }


def test_exact_hold_has_no_error():
    result = function.measure(case(), VDD, after=0.0)
    assert result["held_err_mv"] < 0.05
    assert result["vocm_err_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["samples"] == 20


def test_offset_and_common_mode_are_read_in_millivolts():
    result = function.measure(case(offset=4e-3, common=0.612), VDD, after=0.0)
    assert result["held_err_mv"] == pytest.approx(4.0, abs=0.05)
    assert result["vocm_err_mv"] == pytest.approx(12.0, abs=1e-6)


def test_power_is_supply_current_times_supply():
    result = function.measure(case(current=-0.5e-3), VDD, after=0.0)
    assert result["power_mw"] == pytest.approx(0.6, rel=1e-6)


def test_power_of_a_sinking_supply_fails():
    with pytest.raises(MeasureError):
        function.measure(case(current=1e-3), VDD, after=0.0)


def test_short_record_fails():
    waves = case()
    with pytest.raises(MeasureError):
        function.average_power(waves["time"], waves["i(vdd)"], waves["v(clk)"], VDD, periods=40)


def drains(waves, p_offset, n_offset):
    waves["v(xdut.xota.bp)"] = np.full(waves["time"].size, 0.2 + p_offset)
    waves["v(xdut.xota.bn)"] = np.full(waves["time"].size, 0.2 + n_offset)
    return waves


@pytest.mark.parametrize("offsets", [(3e-3, -0.2), (-0.2, 3e-3)])
def test_booster_regulation_reads_each_drain(offsets):
    result = function.measure(drains(case(), *offsets), VDD, after=0.0)
    expected = [abs(offset) * 1e3 for offset in offsets]
    assert result["boost_err_mv"] == pytest.approx(expected, rel=1e-6)


def test_drain_off_only_before_start_up_is_left_out():
    waves = drains(case(), 2e-3, -2e-3)
    waves["v(xdut.xota.bp)"] = np.where(waves["time"] < 1e-6, 0.0, waves["v(xdut.xota.bp)"])
    result = function.measure(waves, VDD, after=1e-6)
    assert result["boost_err_mv"] == pytest.approx([2.0, 2.0], rel=1e-6)


def test_missing_booster_node_fails():
    waves = drains(case(), 0.0, 0.0)
    del waves["v(xdut.xota.vbref)"]
    with pytest.raises(MeasureError):
        function.measure(waves, VDD, after=0.0)
