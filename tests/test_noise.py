import math
import os
import shutil

import pytest

from conftest import CASES
from measure import noise
from measure.waves import MeasureError

SOURCES = os.path.join(CASES, "noise_hold_sources.txt")
# the case's device totals are the garbage that ngspice 45 writes for OSDI devices; its sources give
# these groups in uV rms, and a total of sqrt(291) uV
SHARES = {"input_pair": 10.0, "first_stage_loads": 5.0, "second_stage": 7.0, "zero_resistors": 10.0,
          "flip_switches": 2.0, "boosters": 3.0, "rest": 2.0}
HOLD_UV = math.sqrt(291.0)


def write_case(folder, op_shift=0.0, hold_total=HOLD_UV * 1e-6, sources=None):
    (folder / "noise_hold.txt").write_text(f"tran 0.85 0.35\nop {0.85 + op_shift} 0.35\ntotal {hold_total:.6g}\n")
    (folder / "noise_track.txt").write_text("tran 0.6 0.6\nop 0.6 0.6\ntotal 62e-6\n")
    if sources is None:
        shutil.copy(SOURCES, folder / "noise_hold_sources.txt")
    else:
        (folder / "noise_hold_sources.txt").write_text(sources)


def edited(old, new):
    with open(SOURCES) as handle:
        text = handle.read()
    assert old in text
    return text.replace(old, new)


def test_root_sum_of_the_two_states(tmp_path):
    write_case(tmp_path)
    result = noise.measure(str(tmp_path))
    assert result["sampled_uv"] == pytest.approx(62.0)
    assert result["hold_uv"] == pytest.approx(HOLD_UV, rel=1e-5)
    assert result["total_uv"] == pytest.approx(math.hypot(62.0, HOLD_UV), rel=1e-5)


def test_groups_add_their_sources_and_skip_the_device_totals():
    total, entries = noise.read_sources(SOURCES)
    result = noise.split(total, entries)
    for group, value in SHARES.items():
        assert 1e6 * result[group] == pytest.approx(value, rel=1e-6), group
    assert 1e6 * result["sum"] == pytest.approx(HOLD_UV, rel=1e-6)


def test_both_flicker_sources_of_a_device_count():
    powers = noise.source_powers([("n.x1.nsg13_lv_nmos", 9.0), ("n.x1.nsg13_lv_nmos_flicker", 3.0),
                                  ("n.x1.nsg13_lv_nmos_flicker", 4.0), ("rvcm", 1.0), ("rvcm_thermal", 1.0)])
    assert powers == {"x1": pytest.approx(25.0), "rvcm": pytest.approx(1.0)}


def test_instance_paths():
    assert noise.instance_path("n.xdut.xota.xinp.nsg13_lv_pmos") == "xdut.xota.xinp"
    assert noise.instance_path("r.xloadp.r1") == "xloadp"
    assert noise.instance_path("rvcm") == "rvcm"


def test_sources_short_of_the_total_fail(tmp_path):
    # a total 12 % above the sources' sum in power
    text = edited("onoise_total = 1.7058722109e-05", f"onoise_total = {math.sqrt(1.12 * 291) * 1e-6:.10e}")
    write_case(tmp_path, hold_total=math.sqrt(1.12 * 291) * 1e-6, sources=text)
    with pytest.raises(MeasureError):
        noise.measure(str(tmp_path))


def test_sources_within_the_tolerance_pass(tmp_path):
    text = edited("onoise_total = 1.7058722109e-05", f"onoise_total = {math.sqrt(1.08 * 291) * 1e-6:.10e}")
    write_case(tmp_path, hold_total=math.sqrt(1.08 * 291) * 1e-6, sources=text)
    assert noise.measure(str(tmp_path))["share_sum_uv"] == pytest.approx(HOLD_UV, rel=1e-6)


def test_a_group_device_missing_fails():
    total, entries = noise.read_sources(SOURCES)
    entries = [(name, value) for name, value in entries if ".xrzn." not in name]
    with pytest.raises(MeasureError, match="xrzn"):
        noise.split(total, entries)


def test_source_list_of_another_run_fails(tmp_path):
    write_case(tmp_path, hold_total=20e-6)
    with pytest.raises(MeasureError):
        noise.measure(str(tmp_path))


def test_garbled_source_line_fails(tmp_path):
    write_case(tmp_path, sources=edited(".xldn.nsg13_lv_nmos_idid = 4.0000000000e-06",
                                        ".xldn.nsg13_lv_nmos_idid = 4.0e-06x"))
    with pytest.raises(MeasureError):
        noise.measure(str(tmp_path))
    write_case(tmp_path, sources="onoise_total = 1e-5\n")
    with pytest.raises(MeasureError):
        noise.measure(str(tmp_path))


def test_operating_point_off_the_transient_fails(tmp_path):
    write_case(tmp_path, op_shift=0.02)
    with pytest.raises(MeasureError):
        noise.measure(str(tmp_path))


def test_missing_or_empty_state_fails(tmp_path):
    write_case(tmp_path, hold_total=0.0)
    with pytest.raises(MeasureError):
        noise.measure(str(tmp_path))
    write_case(tmp_path)
    (tmp_path / "noise_hold_sources.txt").unlink()
    with pytest.raises(MeasureError):
        noise.measure(str(tmp_path))
    write_case(tmp_path)
    (tmp_path / "noise_track.txt").unlink()
    with pytest.raises(MeasureError):
        noise.measure(str(tmp_path))
