import os
import subprocess
import sys

import pytest

from conftest import copy_case
from measure import junction
from measure.netlist import read_deck
from measure.waves import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_missing_raw_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.sp").write_text("title\n.end\n")
    with pytest.raises(MeasureError):
        junction.main(["--raw", "swpair_step.raw", "--after", "250e-9"])


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        junction.main(["--raw", "swpair_step.raw", "--after", "250e-9"])


def write_raw(path, levels):
    """ASCII rawfile of two points, every vector held at its level."""
    names = ["time", *levels]
    lines = ["Title: case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 2", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, time in enumerate((0.0, 1e-9)):
        lines.append(f" {point}\t{time:.6e}")
        lines += [f"\t{value:.6e}" for value in levels.values()]
    path.write_text("\n".join(lines) + "\n")


def run_folder(folder, edits=()):
    """The extracted block case as run.sp, with vdd 0.2 V above the top plates of cb."""
    deck = read_deck(copy_case(folder, "renumbered_block.sp", edits, name="run.sp"))
    nodes = {node for _, _, names in deck.devices for node in names} - {"0"}
    levels = {f"v({node})": 0.6 for node in sorted(nodes)} | {"v(vdd)": 0.8, "v(vss)": 0.0}
    write_raw(folder / "case.raw", levels)


def test_extracted_pair_logs_its_switches_and_worst_junction(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    junction.main(["--raw", "case.raw", "--after", "0"])
    out, err = capsys.readouterr()
    assert err.split("\n")[:2] == [
        "junction: sampling switches xdut.x7 and xdut.x3",
        "junction: worst junction xdut.x1 source 0.2000 V forward at 0.0000e+00 s",
    ]
    assert out == "vfwd_v = 0.2\n"


def test_two_candidates_exit_non_zero(tmp_path):
    run_folder(tmp_path, [("X9 botp vss inp", "X9 botp gaten inp")])
    done = subprocess.run([sys.executable, "-m", "measure.junction", "--raw", "case.raw", "--after", "0"],
                          cwd=ROOT, env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 1
    assert "junction: xdut: 2 sampling NMOS between inp and botp" in done.stderr
    assert "vfwd_v" not in done.stdout


def test_garbled_run_deck_fails(tmp_path, monkeypatch):
    run_folder(tmp_path)
    (tmp_path / "run.sp").write_text((tmp_path / "run.sp").read_text().replace("xtgn cbbotn", "mtgn cbbotn"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="element not understood"):
        junction.main(["--raw", "case.raw", "--after", "0"])


def test_missing_run_deck_fails(tmp_path, monkeypatch):
    run_folder(tmp_path)
    (tmp_path / "run.sp").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="missing"):
        junction.main(["--raw", "case.raw", "--after", "0"])
