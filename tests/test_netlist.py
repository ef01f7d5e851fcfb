import os

import pytest

from conftest import CASES, copy_case
from measure.netlist import read_deck
from measure.waves import MeasureError

BLOCK = "renumbered_block.sp"


def test_extracted_pair_is_read_with_its_renumbered_names():
    deck = read_deck(os.path.join(CASES, BLOCK))
    devices = {path: (kind, nodes) for path, kind, nodes in deck.devices}
    assert len(devices) == 15
    assert devices["xdut.x7"] == ("n", ["botp", "xdut.gatep", "inp", "vss"])
    assert devices["xdut.x3"] == ("n", ["inn", "xdut.gaten", "botn", "vss"])
    assert devices["xdut.x1"] == ("p", ["xdut.cbtopp", "xdut.gatep", "vdd", "xdut.cbtopp"])
    assert devices["xdut.x12"] == ("c", ["topp", "botp"])
    assert devices["xtgp"] == ("n", ["cbbotp", "trk", "inp", "vss"])
    [(path, cell, ports)] = deck.blocks
    assert (path, cell, ports["inn"], ports["botn"]) == ("xdut", "swpair", "inn", "botn")


GARBLED = {
    "bare_mos": ("X7 botp gatep inp vss sg13_lv_nmos", "M7 botp gatep inp vss sg13_lv_nmos", "element not understood"),
    "parameter_among_nodes": ("X7 botp gatep inp vss", "X7 botp gatep w=16u inp vss", "instance line not understood"),
    "unknown_cell": ("X9 botp vss inp vss sg13_lv_nmos", "X9 botp vss inp vss nokit", "cell nokit"),
    "mos_with_three_nodes": ("X6 gatep vdd dnp vss", "X6 gatep vdd dnp", "four nodes"),
    "diode": ("Cw3 botn gaten 1.33f", "D3 botn vss dantenna", "element not understood"),
    "unknown_card": ("Cw3 botn gaten 1.33f", ".global vss", "card not understood"),
    "no_ends": (".ends swpair", "", "no .ends"),
    "ports_short": ("xdut inp inn botp", "xdut inn botp", "13 nodes for 14 ports"),
    "include_missing": (".include renumbered_swpair.spice", ".include lost_swpair.spice", "missing"),
}


@pytest.mark.parametrize("old, new, message", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_netlist_fails(tmp_path, old, new, message):
    deck = copy_case(tmp_path, BLOCK, [(old, new)])
    with pytest.raises(MeasureError, match=message):
        read_deck(deck)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_deck(str(tmp_path / "run.sp"))
