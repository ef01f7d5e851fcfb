import numpy as np
import pytest

from measure import loop
from measure.waves import MeasureError

LEVELS = (-0.5, -0.375, -0.25, -0.125, 0.0, 0.125, 0.25, 0.375, 0.5)


def write_levels(folder, gains, levels=LEVELS, offset=0.0):
    lines = ["levels"]
    for level, gain in zip(levels, gains):
        lines += [f"op {level} {level + offset}", f"gain {gain}"]
    (folder / "loop_levels.txt").write_text("\n".join(lines) + "\n")


def test_gains_across_the_swing_and_the_lowest_within_it(tmp_path):
    gains = [5100, 5400, 5700, 5800, 5850, 5800, 5700, 5400, 5000]
    write_levels(tmp_path, gains)
    levels, read = loop.level_gains(str(tmp_path))
    assert levels == pytest.approx(LEVELS) and read == pytest.approx(gains)
    assert loop.lowest_gain_db(levels, read) == pytest.approx(20 * np.log10(5000))
    # the same lowest gain at the other end of the swing
    assert loop.lowest_gain_db(levels, read[::-1]) == pytest.approx(20 * np.log10(5000))


def test_lowest_gain_leaves_out_levels_beyond_the_swing():
    levels = np.array([-0.6, -0.25, 0.0, 0.25, 0.6])
    gains = np.array([900.0, 5600.0, 5800.0, 5500.0, 1000.0])
    assert loop.lowest_gain_db(levels, gains) == pytest.approx(20 * np.log10(5500))
    assert loop.lowest_gain_db(levels, gains[::-1]) == pytest.approx(20 * np.log10(5500))


def test_level_names():
    assert [loop.level_name(level) for level in (-0.5, -0.25, 0.0, 0.249957, 0.5)] == [
        "gain_m500mv_db", "gain_m250mv_db", "gain_0mv_db", "gain_p250mv_db", "gain_p500mv_db"]


@pytest.mark.parametrize("case", ["off_level", "gain_below_one", "short_swing", "too_few"])
def test_levels_that_cannot_serve_fail(tmp_path, case):
    gains = [5000.0] * len(LEVELS)
    if case == "off_level":
        write_levels(tmp_path, gains, offset=0.01)
    elif case == "gain_below_one":
        write_levels(tmp_path, gains[:4] + [0.5] + gains[5:])
    elif case == "short_swing":
        write_levels(tmp_path, gains[:7], LEVELS[:7])
    else:
        write_levels(tmp_path, gains[:3], (-0.5, 0.0, 0.5))
    with pytest.raises(MeasureError):
        loop.level_gains(str(tmp_path))


@pytest.mark.parametrize("text", [None, "", "levels\nop -0.5 -0.5\n", "levels\nop -0.5 x\ngain 5000\n",
                                  "op -0.5 -0.5\ngain 5000\n", "levels\ngain 5000\nop -0.5 -0.5\n"])
def test_missing_or_garbled_level_file_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "loop_levels.txt").write_text(text)
    with pytest.raises(MeasureError):
        loop.read_levels(str(tmp_path / "loop_levels.txt"))


def write_injection(folder, ratio, state=1):
    frequency = np.logspace(3, 10, 141)
    columns = {"v(drvp)": -0.5 + 0j, "v(drvn)": 0.5 + 0j, "v(outp)": 0.5 + 0j, "v(outn)": -0.5 + 0j,
               "v(topp)": 0.5 * ratio, "v(topn)": -0.5 * ratio}
    header = " frequency " + " ".join(f"{name} {name}" for name in columns)
    rows = []
    for value in frequency:
        fields = [value]
        for column in columns.values():
            fields += [np.real(column), np.imag(column)]
        rows.append(" ".join(f"{field:.10e}" for field in fields))
    (folder / f"loop_state{state}_dm_v.txt").write_text(header + "\n" + "\n".join(rows) + "\n")


def test_feedback_factor_from_the_top_plates(tmp_path):
    write_injection(tmp_path, 0.857 + 0j)
    assert loop.feedback_factor(str(tmp_path), 1) == pytest.approx(0.857, rel=1e-9)
    write_injection(tmp_path, -0.62 + 0j)
    assert loop.feedback_factor(str(tmp_path), 1) == pytest.approx(0.62, rel=1e-9)


@pytest.mark.parametrize("ratio", [0.6 + 0.3j, 1.2 + 0j])
def test_feedback_factor_with_a_phase_or_above_one_fails(tmp_path, ratio):
    write_injection(tmp_path, ratio)
    with pytest.raises(MeasureError):
        loop.feedback_factor(str(tmp_path), 1)
