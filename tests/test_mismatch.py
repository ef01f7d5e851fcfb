import os

import pytest

from measure import mismatch
from measure.waves import MeasureError


def write_runs(folder, corner, sfdr):
    """A nominal run and one sample for each SFDR after the first, as signoff sim leaves them."""
    labels = [corner] + [f"{corner}_sample_{index}" for index in range(1, len(sfdr))]
    for label, value in zip(labels, sfdr):
        run = os.path.join(folder, "spec", "sfdr", label)
        os.makedirs(run)
        with open(os.path.join(run, "post.log"), "w") as handle:
            handle.write(f"sfdr_db = {value}\nsndr_db = {value - 2}\nthd_db = {-value - 1}\nvocm_err_mv = 1.5\n")


def test_worst_sample_in_either_order(tmp_path, capsys):
    for order, sfdr in enumerate(((80.0, 78.0, 71.5), (80.0, 71.5, 78.0))):
        folder = tmp_path / str(order)
        write_runs(str(folder), "ss_hot", sfdr)
        assert not mismatch.report(mismatch.collect(str(folder), "ss_hot", 2), 74)
        assert "sfdr_db = 71.50 at ss_hot_sample_" in capsys.readouterr().out


def test_nominal_run_is_not_a_sample(tmp_path):
    write_runs(str(tmp_path), "ss_hot", (60.0, 78.0, 77.0))
    assert mismatch.report(mismatch.collect(str(tmp_path), "ss_hot", 2), 74)


def test_figures_of_each_run_are_read(tmp_path):
    write_runs(str(tmp_path), "tt", (90.0, 88.0))
    (label, nominal), (_, sample) = mismatch.collect(str(tmp_path), "tt", 1)
    assert label == "tt"
    assert nominal == {"sfdr_db": 90.0, "sndr_db": 88.0, "thd_db": -91.0, "vocm_err_mv": 1.5}
    assert sample["sfdr_db"] == 88.0


def test_missing_sample_fails(tmp_path):
    write_runs(str(tmp_path), "ss_hot", (80.0, 78.0))
    with pytest.raises(MeasureError, match="missing"):
        mismatch.collect(str(tmp_path), "ss_hot", 2)


def test_garbled_or_short_log_fails(tmp_path):
    write_runs(str(tmp_path), "ss_hot", (80.0, 78.0))
    log = tmp_path / "spec" / "sfdr" / "ss_hot_sample_1" / "post.log"
    log.write_text("sfdr_db = nan-ish\n")
    with pytest.raises(MeasureError, match="garbled"):
        mismatch.collect(str(tmp_path), "ss_hot", 1)
    log.write_text("sfdr_db = 78.0\n")
    with pytest.raises(MeasureError, match="no sndr_db"):
        mismatch.collect(str(tmp_path), "ss_hot", 1)
