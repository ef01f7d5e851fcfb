import itertools
import os

import numpy as np
import pytest

from conftest import CASES
from measure import caps, function, loop, startup, stress
from measure.netlist import devices_of_deck
from measure.waves import MeasureError, value_at

DECK = os.path.join(CASES, "stress_deck.sp")
VDD = 1.2


def pulses(**levels):
    """Every node of the stress case at 0 V, with (time in ns, level) pulses on the named nodes."""
    time = np.linspace(0, 10e-9, 11)
    nodes = ["in", "out", "vdd", "xdut.xsw.boost", "xdut.xsw.xcore.g", "xdut.xsw.xcore.c", "xdut.xsw.xcore.s1"]
    result = {"time": time}
    for node in nodes:
        result[f"v({node})"] = np.zeros(time.size)
    for name, points in levels.items():
        for instant, level in points:
            result[f"v({name.replace('_', '.')})"][instant] = level
    return result


# unit spread of the capacitor groups

@pytest.mark.parametrize("farads", [[2.60e-13, 2.50e-13, 2.52e-13, 2.55e-13], [2.55e-13, 2.52e-13, 2.50e-13, 2.60e-13]])
def test_spread_takes_both_extremes_in_either_order(farads):
    assert caps.spread_pct(farads) == pytest.approx(100 * 0.10 / 2.5425, rel=1e-9)


# held error and output common mode over the samples

@pytest.mark.parametrize("errors_mv", [[-5.0, 1.0, 2.0, 0.5], [0.5, 2.0, 1.0, -5.0], [5.0, -1.0, -2.0, -0.5]])
def test_held_error_is_the_largest_in_either_order_and_sign(errors_mv):
    sampled = np.array([0.1, -0.2, 0.3, 0.0])
    held = sampled + 1e-3 * np.array(errors_mv)
    assert function.held_error_mv(sampled, held) == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize("shifts_mv", [[-8.0, 3.0, 1.0], [1.0, 3.0, -8.0], [8.0, -3.0, -1.0]])
def test_output_common_mode_error_is_the_largest_in_either_order_and_sign(shifts_mv):
    time = np.linspace(0, 10e-9, 11)
    instants = np.array([2e-9, 5e-9, 8e-9])
    common = np.full(time.size, function.VCM)
    common[[2, 5, 8]] += 1e-3 * np.array(shifts_mv)
    waves = {"time": time, "v(outp)": common + 0.3, "v(outn)": common - 0.3}
    assert function.vocm_error_mv(waves, instants) == pytest.approx(8.0, abs=1e-9)


# device stress and junctions over devices, pairs and time

@pytest.mark.parametrize("devices_reversed", [False, True])
def test_worst_voltage_over_devices_and_time_in_either_order(devices_reversed):
    devices = devices_of_deck(DECK)
    if devices_reversed:
        devices = devices[::-1]
    # s1 stresses xmn's gate and drain negatively, boost stresses xmsp's gate positively
    first = pulses(xdut_xsw_xcore_s1=[(2, 1.3)], xdut_xsw_boost=[(8, 1.1)])
    assert stress.worst_voltage(devices, first) == (pytest.approx(1.3), "xdut.xsw.xcore.xmn", "gs", pytest.approx(2e-9))
    last = pulses(xdut_xsw_xcore_s1=[(2, 1.1)], xdut_xsw_boost=[(8, 1.3)])
    assert stress.worst_voltage(devices, last) == (pytest.approx(1.3), "xdut.xsw.xmsp", "gs", pytest.approx(8e-9))


def test_worst_voltage_over_time_of_one_device():
    devices = devices_of_deck(DECK)
    early = pulses(xdut_xsw_boost=[(1, 1.3), (9, 0.9)])
    late = pulses(xdut_xsw_boost=[(1, 0.9), (9, -1.3)])
    assert stress.worst_voltage(devices, early)[0::3] == (pytest.approx(1.3), pytest.approx(1e-9))
    assert stress.worst_voltage(devices, late)[0::3] == (pytest.approx(1.3), pytest.approx(9e-9))


@pytest.mark.parametrize("devices_reversed", [False, True])
def test_worst_junction_over_devices_terminals_and_time_in_either_order(devices_reversed):
    devices = devices_of_deck(DECK)
    if devices_reversed:
        devices = devices[::-1]
    first = pulses(xdut_xsw_xcore_s1=[(3, -0.35)], out=[(7, -0.2)])
    assert stress.worst_junction(devices, first, after=0.0) == (
        pytest.approx(0.35), "xdut.xsw.xcore.xmn", "source", pytest.approx(3e-9))
    last = pulses(xdut_xsw_xcore_s1=[(3, -0.2)], out=[(7, -0.35)])
    assert stress.worst_junction(devices, last, after=0.0) == (
        pytest.approx(0.35), "xdut.xsw.xmsp", "drain", pytest.approx(7e-9))
    # a pmos drain above its well beats both
    pmos = pulses(xdut_xsw_xcore_s1=[(3, -0.35)], out=[(7, -0.2)], **{"in": [(5, 0.4)]})
    assert stress.worst_junction(devices, pmos, after=0.0) == (
        pytest.approx(0.4), "xdut.xsw.xcore.xmp", "drain", pytest.approx(5e-9))


def test_worst_junction_time_counts_from_the_start_of_the_record():
    devices = devices_of_deck(DECK)
    case = pulses(xdut_xsw_xcore_s1=[(1, -0.5), (4, -0.25), (8, -0.1)])
    assert stress.worst_junction(devices, case, after=2.5e-9)[0::3] == (pytest.approx(0.25), pytest.approx(4e-9))


@pytest.mark.parametrize("forward, figure", [(0.2, 0.2), (-0.3, 0.0)])
def test_forward_figure_is_never_negative(forward, figure):
    assert stress.forward_figure(forward) == pytest.approx(figure, abs=1e-12)


# loop figures over the two hold states

STATE_VALUES = {
    "pm_dm_deg": [58.0, 67.0],
    "pm_cm_deg": [81.0, 74.0],
    "pm_cm1_deg": [64.5, 70.5],
    "ugf": [40e6, 55e6],
    "gain": [80.0, 74.0],
    "ugf_cm": [90e6, 60e6],
    "gain_cm": [12.0, 9.0],
    "pm_boost_deg": [72.0, 68.0, 70.0, 75.0],
    "ugf_boost": [90e6, 70e6, 95e6, 80e6],
    "second_pole": [120e6, 150e6],
    "boost_above": [1.6, 1.3, 1.1, 1.4],
    "boost_below": [1.2, 1.5, 1.05, 1.25],
}


@pytest.mark.parametrize("order", [1, -1])
def test_loop_figures_take_the_worse_state_in_either_order(order):
    figures = loop.worst_of_states({name: values[::order] for name, values in STATE_VALUES.items()})
    assert figures == {
        "pm_dm_deg": 58.0,
        "pm_cm_deg": 74.0,
        "pm_cm1_deg": 64.5,
        "ugf_mhz": pytest.approx(40.0),
        "gain_mid_db": 80.0 if order == 1 else 74.0,
        "gain_end_db": 74.0 if order == 1 else 80.0,
        "ugf_cm_mhz": pytest.approx(60.0),
        "gain_cm_db": 9.0,
        "pm_boost_deg": 68.0,
        "ugf_boost_mhz": pytest.approx(70.0),
        "ugf_boost_max_mhz": pytest.approx(95.0),
        "second_pole_mhz": pytest.approx(120.0),
        "boost_above_loop": 1.1,
        "boost_below_pole": 1.05,
    }


# start-up over the two ramps and the zero-current start

@pytest.mark.parametrize("times", list(itertools.permutations([0.3e-6, 2e-6, 0.05e-6])))
def test_start_up_is_the_slowest_case_in_any_order(times):
    assert startup.slowest(*times) == pytest.approx(2e-6, rel=1e-12)


def write_startup_table(path, fast_delay, slow_delay, zero_delay):
    time = np.linspace(0, 130e-6, 13001)
    fast_supply = np.clip((time - 1e-6) / 1e-6, 0, 1) * VDD
    slow_supply = np.clip((time - 1e-6) / 100e-6, 0, 1) * VDD
    columns = {
        "time": time,
        "v(vddf)": fast_supply, "i(vif)": np.where(time > 1.9e-6 + fast_delay, -20e-6, -1e-9),
        "v(vdds)": slow_supply, "i(vis)": np.where(time > 91e-6 + slow_delay, -20e-6, -1e-9),
        "v(vddc)": np.full(time.size, VDD), "i(vic)": np.where(time > zero_delay, -20e-6, -1e-12),
    }
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="")


@pytest.mark.parametrize("delays", [(2e-6, 0.3e-6, 0.05e-6), (0.3e-6, 0.05e-6, 2e-6)])
def test_start_up_row_prints_the_slowest_case(tmp_path, monkeypatch, capsys, delays):
    write_startup_table(tmp_path / "startup.txt", *delays)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    startup.main()
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "time_us"
    assert float(value) == pytest.approx(2.0, abs=0.02)


def test_start_up_row_without_its_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError):
        startup.main()


# instants checked against both ends of the record

@pytest.mark.parametrize("instants", [[-1e-9, 5e-9], [5e-9, 11e-9], [11e-9, 5e-9], [5e-9, -1e-9]])
def test_an_instant_outside_the_record_fails_at_either_end(instants):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        value_at(time, time, instants)


def test_instants_inside_the_record_are_read():
    time = np.linspace(0, 10e-9, 11)
    assert value_at(time, 2 * time, [10e-9, 0.0, 2.5e-9]) == pytest.approx([20e-9, 0.0, 5e-9])


# power over the last clock periods of the record

@pytest.mark.parametrize("early_current", [-5e-3, -0.2e-3])
def test_power_is_read_over_the_last_periods_only(early_current):
    time = np.arange(0, 2e-6, 0.05e-9)
    clock = np.where(np.mod(time, 100e-9) < 50e-9, VDD, 0.0)
    current = np.where(time < 250e-9, early_current, -1e-3)
    assert function.average_power(time, current, clock, VDD) == pytest.approx(1.2e-3, rel=1e-6)
