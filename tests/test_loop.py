import numpy as np
import pytest

from measure import loop
from measure.waves import MeasureError, read_state


def probe_runs(gain, driver_impedance, load_impedance):
    """Tian's two runs on a driver v_a = -gain*v_b - Z_a*i feeding a load Z_L."""
    ratio = 1 + gain + driver_impedance / load_impedance
    load_voltage = 1 / ratio
    driver_voltage = load_voltage - 1
    node = driver_impedance / ratio
    probe_current = -(node / load_impedance - 1)
    return driver_voltage, load_voltage, probe_current


@pytest.mark.parametrize("driver_impedance, load_impedance", [(1e3, 50.0), (50.0, 1e3), (1e3 + 2e3j, 5e2 - 1e3j)])
def test_tian_returns_the_loop_gain(driver_impedance, load_impedance):
    gain = 300 * np.exp(-0.7j)
    expected = gain * load_impedance / (load_impedance + driver_impedance)
    result = loop.tian(*probe_runs(gain, driver_impedance, load_impedance))
    assert result == pytest.approx(expected, rel=1e-9)


def two_pole(frequency, dc_gain=1e4, first=1e4, second=150e6):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 10, 141)
    crossing, phase_margin = loop.margin(frequency, two_pole(frequency))
    # unity gain near 1e4 * 1e4 / sqrt(1 + (f/150e6)^2), solved on a fine grid
    fine = np.logspace(7, 9, 200001)
    exact = fine[np.argmin(np.abs(np.abs(two_pole(fine)) - 1))]
    exact_margin = 180 + np.degrees(np.angle(two_pole(exact)))
    assert crossing == pytest.approx(exact, rel=0.01)
    assert phase_margin == pytest.approx(exact_margin, abs=0.5)


def test_wrong_sign_loop_fails():
    frequency = np.logspace(3, 10, 141)
    with pytest.raises(MeasureError):
        loop.margin(frequency, -two_pole(frequency))


def unstable_open(frequency, dc_gain=6.0, pole=2e5, second=20e6):
    """Loop gain of a loop whose opened circuit has one right-half-plane pole at `pole`."""
    return dc_gain / ((1j * frequency / pole - 1) * (1 + 1j * frequency / second))


def test_margin_of_a_loop_with_one_open_loop_rhp_pole():
    frequency = np.logspace(3, 10, 141)
    crossing, phase_margin = loop.margin(frequency, unstable_open(frequency), open_loop_rhp_poles=1)
    fine = np.logspace(5, 8, 300001)
    exact = fine[np.argmin(np.abs(np.abs(unstable_open(fine)) - 1))]
    # the rhp pole gives lead from -180 towards -90, the second pole takes lag back
    exact_margin = np.degrees(np.arctan(exact / 2e5)) - np.degrees(np.arctan(exact / 20e6))
    assert crossing == pytest.approx(exact, rel=0.01)
    assert phase_margin == pytest.approx(exact_margin, abs=0.5)
    assert 40 < phase_margin < 90


def test_rhp_margin_rule_rejects_a_loop_of_the_other_kind():
    frequency = np.logspace(3, 10, 141)
    with pytest.raises(MeasureError):
        loop.margin(frequency, two_pole(frequency), open_loop_rhp_poles=1)
    with pytest.raises(MeasureError):
        loop.margin(frequency, unstable_open(frequency))


def test_positive_feedback_around_a_stable_open_loop_has_no_margin():
    # -K/(1 + s/p): the locus leaves -K into the upper half-plane, a clockwise turn about -1
    frequency = np.logspace(3, 10, 141)
    gain = -6.0 / ((1 + 1j * frequency / 2e5) * (1 + 1j * frequency / 20e6))
    _, phase_margin = loop.margin(frequency, gain, open_loop_rhp_poles=1)
    assert phase_margin < 0


def test_loop_that_never_reaches_unity_fails():
    frequency = np.logspace(3, 6, 61)
    with pytest.raises(MeasureError):
        loop.margin(frequency, two_pole(frequency))


def test_operating_point_check_in_both_directions():
    good = {"tran": [0.85, 0.35], "op": [0.852, 0.349], "tf": [-0.99975]}
    loop.check_operating_point(good)
    for op in ([0.862, 0.35], [0.85, 0.338], [0.844, 0.344]):
        with pytest.raises(MeasureError):
            loop.check_operating_point({"tran": [0.85, 0.35], "op": op, "tf": [-0.99975]})


def test_state_file_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        read_state(str(tmp_path / "none.txt"), loop.STATE)
    path = tmp_path / "state.txt"
    path.write_text("tran 0.85 0.35\nop 0.85\ntf -0.99975\n")
    with pytest.raises(MeasureError):
        read_state(str(path), loop.STATE)


def test_amplifier_gain_from_the_holder_loop():
    assert loop.amplifier_gain(-4000.0 / 4001.0) == pytest.approx(4000.0, rel=1e-9)
    with pytest.raises(MeasureError):
        loop.amplifier_gain(0.5)
    with pytest.raises(MeasureError):
        loop.amplifier_gain(-1.2)


def write_complex(path, names, columns, frequency):
    """A table as ngspice's wrdata writes complex vectors: a real and an imaginary column each."""
    header = ["frequency"] + [name for name in names for _ in (0, 1)]
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in range(frequency.size):
            values = [frequency[row]]
            for column in columns:
                values += [column[row].real, column[row].imag]
            handle.write(" ".join(f"{value:.12e}" for value in values) + "\n")


def write_probe_runs(folder, mode, differential, common):
    """Both sides' probes, each the sum of a differential part (opposite on the two sides) and a
    common part (equal on both)."""
    frequency = np.array([1e3, 1e4, 1e5])
    ones = np.ones(frequency.size)
    driver_d, load_d, current_d = (value * ones for value in differential)
    driver_c, load_c, current_c = (value * ones for value in common)
    write_complex(folder / f"loop_state1_{mode}_v.txt", ["v(drvp)", "v(drvn)", "v(outp)", "v(outn)"],
                  [driver_d + driver_c, -driver_d + driver_c, load_d + load_c, -load_d + load_c],
                  frequency)
    write_complex(folder / f"loop_state1_{mode}_i.txt", ["i(vprbp)", "i(vprbn)"],
                  [current_d + current_c, -current_d + current_c], frequency)


def test_each_mode_takes_only_its_own_part_of_unequal_sides(tmp_path):
    gain = 300 * np.exp(-0.7j)
    differential = probe_runs(gain, 1e3, 50.0)
    common = probe_runs(3 * np.exp(-0.2j), 50.0, 1e3)
    write_probe_runs(tmp_path, "dm", differential, common)
    _, result = loop.loop_gain(str(tmp_path), 1, "dm")
    assert result == pytest.approx(np.full(3, loop.tian(*differential)), rel=1e-9)
    write_probe_runs(tmp_path, "cm", differential, common)
    _, result = loop.loop_gain(str(tmp_path), 1, "cm")
    assert result == pytest.approx(np.full(3, loop.tian(*common)), rel=1e-9)


def test_a_table_without_the_second_side_fails(tmp_path):
    frequency = np.array([1e3, 1e4])
    ones = np.ones(2, dtype=complex)
    write_complex(tmp_path / "loop_state1_dm_v.txt", ["v(drvp)", "v(outp)"], [ones, ones], frequency)
    write_complex(tmp_path / "loop_state1_dm_i.txt", ["i(vprbp)"], [ones], frequency)
    with pytest.raises(MeasureError):
        loop.loop_gain(str(tmp_path), 1, "dm")


def test_first_stage_loop_reads_its_own_probes(tmp_path):
    runs = probe_runs(40 * np.exp(-0.3j), 2e3, 1e2)
    frequency = np.array([1e3, 1e4, 1e5])
    ones = np.ones(frequency.size)
    driver, load, current = (value * ones for value in runs)
    write_complex(tmp_path / "loop_state2_cm1_v.txt", ["v(cm1d)", "v(cm1)"], [driver, load], frequency)
    write_complex(tmp_path / "loop_state2_cm1_i.txt", ["i(vprbc)"], [current], frequency)
    _, result = loop.first_stage_loop_gain(str(tmp_path), 2)
    assert result == pytest.approx(np.full(3, loop.tian(*runs)), rel=1e-9)


def test_first_stage_loop_without_its_files_fails(tmp_path):
    with pytest.raises(MeasureError):
        loop.first_stage_loop_gain(str(tmp_path), 1)


def test_plateau_gain_reads_the_flat_part_of_the_loop():
    frequency = np.logspace(3, 9, 121)
    gain = 4.0 / ((1 + 1j * frequency / 10e6) * (1 + 1j * frequency / 1e9))
    assert loop.plateau_gain_db(frequency, gain) == pytest.approx(20 * np.log10(4.0), abs=0.01)
    assert loop.plateau_gain_db(frequency, 0.5 * gain) == pytest.approx(20 * np.log10(2.0), abs=0.01)


def test_plateau_gain_outside_the_sweep_fails():
    frequency = np.logspace(6, 9, 61)
    with pytest.raises(MeasureError):
        loop.plateau_gain_db(frequency, np.full(frequency.size, 4.0 + 0j))


def test_booster_loop_reads_its_own_side(tmp_path):
    frequency = np.array([1e3, 1e4, 1e5])
    ones = np.ones(frequency.size)
    runs = {"p": probe_runs(12 * np.exp(-0.4j), 3e3, 2e2), "n": probe_runs(20 * np.exp(-0.1j), 1e2, 4e3)}
    for side, (driver, load, current) in runs.items():
        write_complex(tmp_path / f"loop_state1_boost{side}_v.txt", [f"v(bst{side})", f"v(cas{side})"],
                      [driver * ones, load * ones], frequency)
        write_complex(tmp_path / f"loop_state1_boost{side}_i.txt", [f"i(vprbb{side})"], [current * ones], frequency)
    for side in "pn":
        _, result = loop.booster_loop_gain(str(tmp_path), 1, side)
        assert result == pytest.approx(np.full(3, loop.tian(*runs[side])), rel=1e-9)


def test_booster_loop_without_its_files_fails(tmp_path):
    with pytest.raises(MeasureError):
        loop.booster_loop_gain(str(tmp_path), 1, "p")


def test_second_pole_of_a_two_pole_loop():
    frequency = np.logspace(3, 10, 141)
    assert loop.second_pole(frequency, two_pole(frequency)) == pytest.approx(150e6, rel=0.02)
    assert loop.second_pole(frequency, two_pole(frequency, second=75e6)) == pytest.approx(75e6, rel=0.02)


def test_second_pole_of_a_loop_whose_phase_stays_up_fails():
    frequency = np.logspace(3, 10, 141)
    single = 1e4 / (1 + 1j * frequency / 1e4)
    with pytest.raises(MeasureError):
        loop.second_pole(frequency, single)
