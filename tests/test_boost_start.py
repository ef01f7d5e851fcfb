import numpy as np
import pytest

from measure import boost_start
from measure.waves import MeasureError
from test_samples import VDD, clocks

RELEASE = 200e-9
AFTER = 1.5e-6
SETTLED = 0.56


def recovering(time, tau, start=0.0):
    """A held output let go at RELEASE, settling exponentially from start to SETTLED."""
    gone = np.clip(time - RELEASE, 0, None)
    return np.where(time < RELEASE, start, SETTLED + (start - SETTLED) * np.exp(-gone / tau))


def case(tau_p=50e-9, tau_n=50e-9, start=0.0, drain_offset=3e-3):
    time, phi1e, phi2 = clocks(periods=20)
    return {
        "time": time, "v(xdut.phi1e)": phi1e, "v(xdut.phi2)": phi2,
        "v(xdut.casp)": recovering(time, tau_p, start), "v(xdut.casn)": recovering(time, tau_n, start),
        "v(xdut.xota.vbref)": np.full(time.size, 0.2),
        "v(xdut.xota.bp)": np.full(time.size, 0.2 + drain_offset),
        "v(xdut.xota.bn)": np.full(time.size, 0.2 - drain_offset / 2),
    }


def expected(tau, start=0.0):
    """First instant of either phase after the output is within 5 mV for good."""
    within = RELEASE + tau * np.log(abs(start - SETTLED) / boost_start.ERROR_V)
    period = 100e-9
    ends = 99.05e-9 - 0.2e-9 + period * np.arange(20)
    edges = 48.05e-9 + period * np.arange(20)
    return max(ends[ends > within][0], edges[edges > within][0]) - RELEASE


def test_recovery_from_ground_is_read_at_both_phases():
    recovery, _ = boost_start.measure(case(), VDD, RELEASE, AFTER)
    assert recovery["v(xdut.casp)"][0] == pytest.approx(expected(50e-9), abs=0.1e-9)
    assert recovery["v(xdut.casp)"][1]


def test_slower_recovery_reads_longer():
    fast, _ = boost_start.measure(case(tau_p=50e-9, tau_n=50e-9), VDD, RELEASE, AFTER)
    slow, _ = boost_start.measure(case(tau_p=100e-9, tau_n=100e-9), VDD, RELEASE, AFTER)
    assert slow["v(xdut.casp)"][0] == pytest.approx(expected(100e-9), abs=0.1e-9)
    assert slow["v(xdut.casp)"][0] > 1.8 * fast["v(xdut.casp)"][0]


def test_recovery_from_the_supply():
    recovery, _ = boost_start.measure(case(start=VDD), VDD, RELEASE, AFTER)
    assert recovery["v(xdut.casn)"][0] == pytest.approx(expected(50e-9, VDD), abs=0.1e-9)


@pytest.mark.parametrize("taus", [(50e-9, 120e-9), (120e-9, 50e-9)])
def test_slower_side_is_the_figure_in_either_order(taus, capsys):
    waves = case(*taus)
    recovery, _ = boost_start.measure(waves, VDD, RELEASE, AFTER)
    worst = max(seconds for seconds, _ in recovery.values())
    assert worst == pytest.approx(expected(120e-9), abs=0.1e-9)


def test_output_still_moving_reads_as_the_whole_record():
    waves = case(tau_p=2e-6)
    recovery, _ = boost_start.measure(waves, VDD, RELEASE, AFTER)
    seconds, settled = recovery["v(xdut.casp)"]
    assert not settled
    assert seconds == pytest.approx(waves["time"][-1] - RELEASE)


def test_railed_output_is_seen_in_the_regulation():
    _, (bp, bn) = boost_start.measure(case(drain_offset=-0.15), VDD, RELEASE, AFTER)
    assert bp == pytest.approx(150.0, rel=1e-6)
    assert bn == pytest.approx(75.0, rel=1e-6)


@pytest.mark.parametrize("offset", [4e-3, -4e-3])
def test_regulation_takes_the_larger_drain_error(offset):
    _, (bp, bn) = boost_start.measure(case(drain_offset=offset), VDD, RELEASE, AFTER)
    assert (bp, bn) == pytest.approx((4.0, 2.0), rel=1e-6)


def test_missing_output_fails():
    waves = case()
    del waves["v(xdut.casn)"]
    with pytest.raises(MeasureError):
        boost_start.measure(waves, VDD, RELEASE, AFTER)


def test_missing_drain_fails():
    waves = case()
    del waves["v(xdut.xota.bn)"]
    with pytest.raises(MeasureError):
        boost_start.measure(waves, VDD, RELEASE, AFTER)


def test_release_outside_the_record_fails():
    with pytest.raises(MeasureError):
        boost_start.measure(case(), VDD, 5e-6, 6e-6)


def test_missing_rawfile_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        boost_start.main(["--raw", "boost_start_gnd.raw", "--release", "1e-6", "--after", "2e-6"])
