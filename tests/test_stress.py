import glob
import io
import os

import numpy as np
import pytest

from conftest import CASES, copy_case
from measure import stress
from measure.netlist import devices_of_deck, read_deck
from measure.waves import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(CASES, "stress_deck.sp")
BLOCK = "renumbered_block.sp"

# track in the extracted block case, both gates boosted to 2 V
TRACK = {
    "vdd": 1.2, "inp": 0.85, "botp": 0.85, "inn": 0.85, "botn": 0.85, "cbbotp": 0.85, "cbbotn": 0.85,
    "serp": 0.85, "sern": 0.85, "dnp": 1.2, "dnn": 1.2, "topp": 0.3, "topn": 0.3, "trk": 1.2,
    "xdut.gatep": 2.0, "xdut.gaten": 2.0, "xdut.cbtopp": 2.0, "xdut.cbtopn": 2.0,
}
NODES = ["in", "out", "vdd", "xdut.xsw.boost", "xdut.xsw.xcore.g", "xdut.xsw.xcore.c", "xdut.xsw.xcore.s1"]


def waves(**levels):
    time = np.linspace(0, 10e-9, 11)
    result = {"time": time}
    for node in NODES:
        result[f"v({node})"] = np.full(time.size, levels.get(node.replace(".", "_"), 0.0))
    return result


def test_flattened_names_follow_ngspice():
    devices = {path: (kind, nodes) for path, kind, nodes in devices_of_deck(DECK)}
    assert set(devices) == {"xdut.xsw.xmsp", "xdut.xsw.xcore.xmn", "xdut.xsw.xcore.xmp", "xdut.xsw.xcore.xc1"}
    assert devices["xdut.xsw.xmsp"] == ("n", ["out", "xdut.xsw.boost", "in", "0"])
    assert devices["xdut.xsw.xcore.xmp"] == ("p", ["in", "xdut.xsw.xcore.g", "vdd", "vdd"])
    assert devices["xdut.xsw.xcore.xmn"] == ("n", ["xdut.xsw.xcore.c", "xdut.xsw.xcore.g", "xdut.xsw.xcore.s1", "0"])
    assert devices["xdut.xsw.xcore.xc1"] == ("c", ["out", "xdut.xsw.xcore.c"])


def test_worst_pair_is_found_in_either_order():
    devices = devices_of_deck(DECK)
    case = waves(vdd=1.2, xdut_xsw_xcore_g=1.3, xdut_xsw_xcore_s1=0.4, xdut_xsw_xcore_c=0.3, **{"in": 0.5})
    value, path, pair, _ = stress.worst_voltage(devices, case, exempt=())
    assert (path, pair) == ("xdut.xsw.xcore.xmn", "gb")
    assert value == pytest.approx(1.3)
    value, path, _, _ = stress.worst_voltage(list(reversed(devices)), case, exempt=())
    assert path == "xdut.xsw.xcore.xmn"


def test_capacitor_voltage_counts():
    devices = devices_of_deck(DECK)
    value, path, pair, _ = stress.worst_voltage(
        devices, waves(xdut_xsw_xcore_c=1.5, xdut_xsw_xcore_s1=1.0, xdut_xsw_xcore_g=1.0), exempt=())
    assert (path, pair, value) == ("xdut.xsw.xcore.xc1", "plates", pytest.approx(1.5))


def test_gate_bulk_exempt_only_for_the_sampling_switch_while_on():
    devices = devices_of_deck(DECK)
    exempt = ("xdut.xsw.xmsp",)
    on = waves(vdd=1.2, xdut_xsw_boost=2.0, **{"in": 0.85, "out": 0.85})
    value, path, pair, _ = stress.worst_voltage(devices, on, exempt=exempt)
    assert value == pytest.approx(1.2)
    assert pair != "gb"
    # a boosted gate with the channel off is not exempt
    off = waves(vdd=1.2, xdut_xsw_boost=1.5, **{"in": 1.4, "out": 1.4})
    value, path, pair, _ = stress.worst_voltage(devices, off, exempt=exempt)
    assert (path, pair, value) == ("xdut.xsw.xmsp", "gb", pytest.approx(1.5))


def test_gate_bulk_over_the_limit_on_another_device_is_reported():
    devices = devices_of_deck(DECK)
    case = waves(vdd=1.2, xdut_xsw_xcore_g=2.0, xdut_xsw_xcore_s1=0.7, xdut_xsw_xcore_c=0.85,
                 **{"in": 0.85, "out": 0.85})
    value, path, pair, _ = stress.worst_voltage(devices, case, exempt=("xdut.xsw.xmsp",))
    assert (path, pair, value) == ("xdut.xsw.xcore.xmn", "gb", pytest.approx(2.0))


def test_forward_junction_of_a_pmos_on_a_low_well():
    devices = devices_of_deck(DECK)
    case = waves(vdd=0.8, **{"in": 1.25})
    forward, path, terminal, _ = stress.worst_junction(devices, case, after=0.0)
    assert (path, terminal) == ("xdut.xsw.xcore.xmp", "drain")
    assert forward == pytest.approx(0.45)


def test_forward_junction_of_an_nmos_with_a_negative_source():
    devices = devices_of_deck(DECK)
    case = waves(vdd=1.2, **{"in": -0.4, "out": 0.3})
    forward, path, terminal, _ = stress.worst_junction(devices, case, after=0.0)
    assert (path, terminal, forward) == ("xdut.xsw.xmsp", "source", pytest.approx(0.4))


def test_junction_window_starts_after_start_up():
    devices = devices_of_deck(DECK)
    case = waves(vdd=1.2)
    case["v(in)"] = np.where(case["time"] < 5e-9, -0.6, 0.0)
    forward, _, _, _ = stress.worst_junction(devices, case, after=6e-9)
    assert forward == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        stress.worst_junction(devices, case, after=1.0)


def test_unsaved_node_fails():
    devices = devices_of_deck(DECK)
    case = waves()
    del case["v(xdut.xsw.boost)"]
    with pytest.raises(MeasureError):
        stress.worst_voltage(devices, case)


def test_missing_deck_fails():
    with pytest.raises(MeasureError):
        devices_of_deck(os.path.join(CASES, "none.sp"))


def held(devices, levels):
    """Every node of the devices at a constant level, 0 V unless given."""
    time = np.linspace(0, 10e-9, 11)
    result = {"time": time}
    for _, _, nodes in devices:
        for node in nodes:
            result[f"v({node})"] = np.full(time.size, levels.get(node, 0.0))
    return result


def schematic_deck(folder, bench):
    """A bench after the schematics of every block, as run.sp holds them."""
    with open(os.path.join(ROOT, bench)) as handle:
        body = [line for line in handle.read().split("\n")[1:] if not line.lower().startswith(".include")]
    includes = [f".include {path}" for path in sorted(glob.glob(os.path.join(ROOT, "circuits", "*.sp")))]
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(["* schematic case", *includes, *body]))
    return path


@pytest.mark.parametrize("deck, expected", [
    ("renumbered_block.sp", (("xdut.x7",), ("xdut.x3",))),
    ("renumbered_top.sp", (("xdut.xsw.x7",), ("xdut.xsw.x3",))),
])
def test_switches_of_an_extracted_pair_are_found_by_their_nets(deck, expected):
    assert stress.sampling_switches(read_deck(os.path.join(CASES, deck))) == expected


@pytest.mark.parametrize("bench, expected", [
    ("benches/blocks/swpair_step.sp", (("xdut.xmsp",), ("xdut.xmsn",))),
    ("benches/step.sp", (("xdut.xsw.xmsp",), ("xdut.xsw.xmsn",))),
])
def test_switches_of_the_schematic_are_xmsp_and_xmsn(tmp_path, bench, expected):
    assert stress.sampling_switches(read_deck(schematic_deck(tmp_path, bench))) == expected


NOT_ONE = {
    "gate_on_a_port": ("X7 botp gatep inp", "X7 botp serp inp", "0 sampling NMOS between inp and botp"),
    "channel_elsewhere": ("X3 inn gaten botn", "X3 inn gaten topn", "0 sampling NMOS between inn and botn"),
    "pmos_only": ("X7 botp gatep inp vss sg13_lv_nmos", "X7 botp gatep inp vss sg13_lv_pmos",
                  "0 sampling NMOS between inp and botp"),
    "two_gates": ("X9 botp vss inp", "X9 botp gaten inp", "2 sampling NMOS between inp and botp"),
    "two_pairs": ("xdut inp", "xpair inp inn botp botn topp topn cbbotp cbbotn serp sern dnp dnn vdd vss swpair\nxdut inp",
                  "2 instances of swpair"),
}

FINGERS = "\n".join(f"X{20 + index} {'inp gatep botp' if index % 2 else 'botp gatep inp'} vss sg13_lv_nmos w=2u l=0.13u"
                     for index in range(7))


@pytest.mark.parametrize("old, new, expected", [
    ("X7 botp gatep inp vss sg13_lv_nmos w=16u l=0.13u ng=8", "X7 botp gatep inp vss sg13_lv_nmos w=2u l=0.13u\n" + FINGERS,
     ("xdut.x7", *(f"xdut.x{20 + index}" for index in range(7)))),
    ("X9 botp vss inp", "X9 botp gatep inp", ("xdut.x7", "xdut.x9")),
], ids=["eight_fingers", "parallel_device_on_the_gate"])
def test_parallel_devices_of_one_switch_are_its_fingers(tmp_path, old, new, expected):
    switches = stress.sampling_switches(read_deck(copy_case(tmp_path, BLOCK, [(old, new)])))
    assert switches == (expected, ("xdut.x3",))


@pytest.mark.parametrize("old, new, message", NOT_ONE.values(), ids=NOT_ONE.keys())
def test_a_side_without_exactly_one_switch_fails(tmp_path, old, new, message):
    deck = read_deck(copy_case(tmp_path, BLOCK, [(old, new)]))
    with pytest.raises(MeasureError, match=message):
        stress.sampling_switches(deck)


def test_gate_bulk_exempt_for_the_found_switches_only_while_on():
    deck = read_deck(os.path.join(CASES, BLOCK))
    switches = stress.sampling_switches(deck)
    value, path, pair, _ = stress.worst_voltage(deck.devices, held(deck.devices, TRACK), exempt=switches[0] + switches[1])
    assert value == pytest.approx(1.2)
    assert not (path in switches[0] + switches[1] and pair == "gb")
    value, path, pair, _ = stress.worst_voltage(deck.devices, held(deck.devices, TRACK), exempt=())
    assert (path in switches[0] + switches[1], pair, value) == (True, "gb", pytest.approx(2.0))
    # the p side boosted with its channel off
    off = TRACK | {"xdut.gatep": 1.5, "inp": 1.4, "botp": 1.4}
    value, path, pair, _ = stress.worst_voltage(deck.devices, held(deck.devices, off), exempt=switches[0] + switches[1])
    assert (path, pair, value) == ("xdut.x7", "gb", pytest.approx(1.5))


def test_gate_bulk_over_the_limit_beside_the_switches_is_reported():
    deck = read_deck(os.path.join(CASES, BLOCK))
    case = held(deck.devices, TRACK | {"trk": 2.0})
    value, path, pair, _ = stress.worst_voltage(deck.devices, case, exempt=sum(stress.sampling_switches(deck), ()))
    assert (path in ("xtgp", "xtgn"), pair, value) == (True, "gb", pytest.approx(2.0))


def test_report_names_the_switches_it_exempts():
    deck = os.path.join(CASES, BLOCK)
    log = io.StringIO()
    value, _ = stress.report(deck, held(read_deck(deck).devices, TRACK), after=0.0, log=log)
    assert log.getvalue().split("\n")[0] == "stress: sampling switches xdut.x7 and xdut.x3"
    assert value == pytest.approx(1.2)


# rail overshoot

def test_overshoot_known_answer_names_the_node():
    devices = devices_of_deck(DECK)
    case = waves(vdd=1.2, out=1.23, xdut_xsw_xcore_s1=-0.012)
    over, node, side, _ = stress.worst_overshoot(devices, case, after=0.0)
    assert (node, side) == ("out", "above vdd")
    assert over == pytest.approx(0.03, abs=1e-9)


@pytest.mark.parametrize("high, low, expected", [
    (1.23, -0.05, ("xdut.xsw.xcore.s1", "below ground", 0.05)),
    (1.25, -0.03, ("out", "above vdd", 0.05)),
])
def test_overshoot_worst_of_unequal_values_in_both_orders(high, low, expected):
    devices = devices_of_deck(DECK)
    case = waves(vdd=1.2, out=high, xdut_xsw_xcore_s1=low)
    for order in (devices, list(reversed(devices))):
        over, node, side, _ = stress.worst_overshoot(order, case, after=0.0)
        assert (node, side, over) == (expected[0], expected[1], pytest.approx(expected[2], abs=1e-9))


def test_overshoot_follows_the_supply_and_the_window():
    devices = devices_of_deck(DECK)
    case = waves(vdd=1.2, out=1.2)
    case["v(vdd)"] = np.where(case["time"] < 5e-9, 1.0, 1.2)
    case["v(out)"] = np.where(case["time"] < 5e-9, 1.18, 1.21)
    over, node, _, instant = stress.worst_overshoot(devices, case, after=0.0)
    assert (node, over) == ("out", pytest.approx(0.18))
    over, node, _, instant = stress.worst_overshoot(devices, case, after=6e-9)
    assert (node, over) == ("out", pytest.approx(0.01))
    assert instant >= 6e-9
    with pytest.raises(MeasureError):
        stress.worst_overshoot(devices, case, after=1.0)


def test_overshoot_leaves_out_only_the_exempt_nodes():
    devices = devices_of_deck(DECK)
    case = waves(vdd=1.2, xdut_xsw_boost=2.0, out=1.22)
    over, node, _, _ = stress.worst_overshoot(devices, case, after=0.0)
    assert (node, over) == ("xdut.xsw.boost", pytest.approx(0.8))
    over, node, _, _ = stress.worst_overshoot(devices, case, after=0.0, exempt={"xdut.xsw.boost"})
    assert (node, over) == ("out", pytest.approx(0.02))


def test_overshoot_of_a_missing_node_fails():
    devices = devices_of_deck(DECK)
    case = waves(vdd=1.2)
    del case["v(xdut.xsw.xcore.c)"]
    with pytest.raises(MeasureError):
        stress.worst_overshoot(devices, case, after=0.0)


def test_boosted_nodes_are_the_switch_gates_and_the_wells_off_the_supply():
    deck = read_deck(os.path.join(CASES, BLOCK))
    boosted = stress.boosted_nodes(deck, sum(stress.sampling_switches(deck), ()))
    assert boosted == {"xdut.gatep", "xdut.gaten", "xdut.cbtopp", "xdut.cbtopn"}
    # a track-phase transmission gate is judged like any other node
    case = held(deck.devices, TRACK | {"trk": 1.25})
    over, node, side, _ = stress.worst_overshoot(deck.devices, case, after=0.0, exempt=boosted)
    assert (node, side, over) == ("trk", "above vdd", pytest.approx(0.05))


def test_a_pmos_well_off_the_supply_is_left_out_only_when_switched(tmp_path):
    wells = ("xdut inp inn",
             "xflip botp vss outp wellp sg13_lv_pmos w=2u l=0.13u\n"
             "xpair drp vss src src sg13_lv_pmos w=2u l=0.13u\nxdut inp inn")
    deck = read_deck(copy_case(tmp_path, BLOCK, [wells]))
    boosted = stress.boosted_nodes(deck, sum(stress.sampling_switches(deck), ()))
    assert "wellp" in boosted and "src" not in boosted


def test_overshoot_report_logs_the_node():
    deck = os.path.join(CASES, BLOCK)
    log = io.StringIO()
    over = stress.overshoot_report(deck, held(read_deck(deck).devices, TRACK | {"serp": -0.03}), after=0.0, log=log)
    lines = log.getvalue().split("\n")
    assert lines[0] == "stress: left out of the overshoot as boosted: xdut.cbtopn xdut.cbtopp xdut.gaten xdut.gatep"
    assert lines[1].startswith("stress: worst overshoot serp 30.0 mV below ground")
    assert over == pytest.approx(0.03)
