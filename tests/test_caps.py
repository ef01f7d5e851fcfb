import pytest

from measure import caps
from measure.waves import MeasureError

DECK = """units case
xdut inp inn botp botn topp topn cbbotp cbbotn vdd 0 pair
.subckt pair inp inn botp botn topp topn cbbotp cbbotn vdd vss
x7 topp botp cap_cmim w=12.9u l=12.9u
x3 topp botp cap_cmim w=12.9u l=12.9u
x4 botn topn cap_cmim w=12.9u l=12.9u
x9 topn botn cap_cmim w=12.9u l=12.9u
x1 cbtopp cbbotp cap_cmim w=12.9u l=12.9u
x2 cbtopp cbbotp cap_cmim w=12.9u l=12.9u
x5 cbtopn cbbotn cap_cmim w=12.9u l=12.9u
x6 cbtopn cbbotn cap_cmim w=12.9u l=12.9u
c0 topp vss 3f
.ends pair
.end
"""

LOG = """ Capacitor: Fixed capacitor
     device          c.xdut.x7.c1          c.xdut.x3.c1          c.xdut.x4.c1          c.xdut.x9.c1
      model             cmim_core             cmim_core             cmim_core             cmim_core
capacitance              2.55e-13               2.5e-13              2.52e-13              2.52e-13
     device          c.xdut.x1.c1          c.xdut.x2.c1          c.xdut.x5.c1          c.xdut.x6.c1         c.xdut.c0
      model             cmim_core             cmim_core             cmim_core             cmim_core
capacitance              2.49e-13              2.51e-13               2.5e-13               2.6e-13             3e-15
"""


def run(tmp_path, monkeypatch, capsys, deck=DECK, log=LOG):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.sp").write_text(deck)
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    caps.main([])
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_units_group_by_their_nets_in_either_order(tmp_path, monkeypatch, capsys):
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["cs_p_units"] == "2"
    assert float(figures["cs_p_mean_ff"]) == pytest.approx(252.5)
    assert float(figures["cs_p_spread_pct"]) == pytest.approx(100 * 5 / 252.5, rel=1e-4)
    assert float(figures["cs_n_spread_pct"]) == 0
    assert float(figures["cb_n_spread_pct"]) == pytest.approx(100 * 10 / 255, rel=1e-4)


def test_unit_without_a_shown_value_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError, match="x9"):
        run(tmp_path, monkeypatch, capsys, log=LOG.replace("c.xdut.x9.c1", "c.xdut.x8.c1"))


def test_group_of_one_unit_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError, match="cb_p: 1 units"):
        run(tmp_path, monkeypatch, capsys, deck=DECK.replace("x2 cbtopp cbbotp", "x2 cbtopp botp"))


@pytest.mark.parametrize("log", [None, "", LOG.replace("2.55e-13", "n/a"), LOG.replace(" 2.5e-13", "")])
def test_missing_or_garbled_log_fails(tmp_path, monkeypatch, capsys, log):
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys, log=log)
