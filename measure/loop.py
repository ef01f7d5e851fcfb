"""Phase margins of the hold-state loops from Tian's two injections."""

import os

import numpy as np

from measure.waves import MeasureError, command, figure, read_state, read_wrdata, run_dir

STATES = (1, 2)
OP_TOLERANCE_V = 5e-3
STATE = {"tran": 2, "op": 2, "tf": 1}
# the control node's 1 Gohm holder still adds to the common-mode loop near 1 kHz
CM_PLATEAU_HZ = 100e3

# gain sweep across the swing, differential output levels
LEVELS = "loop_levels.txt"
SWING_V = 0.5
LEVEL_TOLERANCE_V = 5e-3
MIN_LEVELS = 5
# feedback factor read well above the holders' corner and well below the flip switches' pole
BETA_HZ = 10e6
BETA_PHASE_DEG = 10
BOOSTER_SIDES = ("p", "n")
# phase fall that marks the amplifier's second pole in the differential loop
SECOND_POLE_DROP_DEG = 135


def tian(voltage_driver, voltage_load, probe_current):
    """Loop gain from the voltage run (driver and load sides) and the current run (probe current)."""
    voltage_gain = -voltage_driver / voltage_load
    current_gain = probe_current / (1 - probe_current)
    return (voltage_gain * current_gain - 1) / (2 + voltage_gain + current_gain)


def margin(frequency, loop_gain, open_loop_rhp_poles=0):
    """(unity-gain frequency, phase margin in degrees) of a loop gain in the convention where
    negative feedback is positive at low frequency.

    With open_loop_rhp_poles=0 the loop gain must be above one and positive at low frequency.
    With open_loop_rhp_poles=1 the circuit opened at the probe has one real right-half-plane pole,
    as the first-stage loop has, opened while the input common-mode path stays closed: the loop
    gain is then below minus one at low frequency, and by Nyquist the closed loop is stable only
    if the locus leaves the negative real axis into the lower half-plane (one counterclockwise
    turn about -1). The margin in both cases is the angle between the locus at unity gain and -1."""
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below one at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if open_loop_rhp_poles == 0:
        if abs(phase[0]) > 90:
            raise MeasureError(f"loop phase {phase[0]:.0f} deg at the lowest frequency: positive feedback")
    elif open_loop_rhp_poles == 1:
        if abs(phase[0]) < 90:
            raise MeasureError(
                f"loop phase {phase[0]:.0f} deg at the lowest frequency: not the loop of a circuit "
                "with one open-loop right-half-plane pole")
    else:
        raise MeasureError(f"no margin rule for {open_loop_rhp_poles} open-loop right-half-plane poles")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to one")
    index = below[0]
    low, high = index - 1, index
    weight = np.log(magnitude[low]) / (np.log(magnitude[low]) - np.log(magnitude[high]))
    crossing = np.exp(np.log(frequency[low]) + weight * (np.log(frequency[high]) - np.log(frequency[low])))
    crossing_phase = phase[low] + weight * (phase[high] - phase[low])
    if open_loop_rhp_poles == 0:
        return crossing, 180.0 + crossing_phase
    wrapped = (crossing_phase + 180.0) % 360.0 - 180.0
    if wrapped > 0:
        # upper half-plane: a clockwise turn about -1, unstable; the margin is negative
        return crossing, wrapped - 180.0
    return crossing, 180.0 + wrapped


def amplifier_gain(transfer):
    """DC gain A from the transfer -A/(1 + A) of the holder's unity loop."""
    if not -1 < transfer < 0:
        raise MeasureError(f"holder loop transfer {transfer:.6g} is not that of a negative loop")
    return -transfer / (1 + transfer)


def check_operating_point(state):
    """The held operating point must reproduce the transient's outputs."""
    tran_p, tran_n = state["tran"]
    op_p, op_n = state["op"]
    common = abs((op_p + op_n) / 2 - (tran_p + tran_n) / 2)
    difference = abs((op_p - op_n) - (tran_p - tran_n))
    if common > OP_TOLERANCE_V or difference > OP_TOLERANCE_V:
        raise MeasureError(
            f"operating point off the transient: common mode {1e3 * common:.2f} mV, "
            f"differential {1e3 * difference:.2f} mV")


def column(table, *names):
    for name in names:
        if name in table:
            return table[name]
    raise MeasureError(f"none of {', '.join(names)} in the table")


def mode_part(positive, negative, mode):
    """Differential half-difference or common-mode mean of the two sides' small-signal values."""
    if mode == "dm":
        return (positive - negative) / 2
    if mode == "cm":
        return (positive + negative) / 2
    raise MeasureError(f"unknown loop mode {mode}")


def injections(folder, state, loop):
    """(frequency, voltage table, current table) of Tian's two injections into one loop."""
    voltage = read_wrdata(os.path.join(folder, f"loop_state{state}_{loop}_v.txt"))
    current = read_wrdata(os.path.join(folder, f"loop_state{state}_{loop}_i.txt"))
    frequency = np.real(column(voltage, "frequency"))
    if not np.allclose(frequency, np.real(column(current, "frequency"))):
        raise MeasureError("the two injections use different frequencies")
    return frequency, voltage, current


def loop_gain(folder, state, mode):
    """Loop gain of one mode, from both sides' probes, so that a state with a large differential
    output, where the two sides differ, still gives the loop of that mode alone."""
    frequency, voltage, current = injections(folder, state, mode)
    driver = mode_part(column(voltage, "v(drvp)"), column(voltage, "v(drvn)"), mode)
    load = mode_part(column(voltage, "v(outp)"), column(voltage, "v(outn)"), mode)
    probe = mode_part(column(current, "i(vprbp)", "vprbp#branch"),
                      column(current, "i(vprbn)", "vprbn#branch"), mode)
    return frequency, tian(driver, load, probe)


def first_stage_loop_gain(folder, state):
    """Loop gain of the amplifier's first-stage common-mode loop, opened between its mirror master
    (cm1d) and the load gates (cm1). Opened there, the first stage's common mode is left to the
    path through the hold capacitors: output common mode, top plates, input-pair sources, tail
    current, first-stage outputs, drivers, output common mode. That path is positive with a gain
    above one, so the opened circuit has one right-half-plane pole and the loop gain is below
    minus one at low frequency."""
    frequency, voltage, current = injections(folder, state, "cm1")
    return frequency, tian(column(voltage, "v(cm1d)"), column(voltage, "v(cm1)"),
                           column(current, "i(vprbc)", "vprbc#branch"))


def booster_loop_gain(folder, state, side):
    """Loop gain of one booster's regulated cascode, opened between the booster's output
    (bstp, bstn) and its cascode's gate (casp, casn)."""
    frequency, voltage, current = injections(folder, state, f"boost{side}")
    return frequency, tian(column(voltage, f"v(bst{side})"), column(voltage, f"v(cas{side})"),
                           column(current, f"i(vprbb{side})", f"vprbb{side}#branch"))


def second_pole(frequency, loop_gain, drop=SECOND_POLE_DROP_DEG):
    """Frequency at which the phase of a negative loop, zero at DC, has fallen to -`drop` degrees,
    interpolated on a log scale; for a loop of two real poles far apart with drop = 135 this is the
    second pole. The phase is taken from zero and not from the sweep's first point, which the
    dominant pole already turns at a few kilohertz."""
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop phase {phase[0]:.0f} deg at the lowest frequency: positive feedback")
    below = np.nonzero(phase <= -drop)[0]
    if below.size == 0:
        raise MeasureError(f"the loop's phase never falls {drop:g} deg")
    high = below[0]
    if high == 0:
        raise MeasureError(f"the loop's phase has fallen {drop:g} deg at the lowest frequency")
    low = high - 1
    target = -drop
    weight = (phase[low] - target) / (phase[low] - phase[high])
    return float(np.exp(np.log(frequency[low]) + weight * (np.log(frequency[high]) - np.log(frequency[low]))))


def plateau_gain_db(frequency, loop_gain, at=CM_PLATEAU_HZ):
    """Loop gain magnitude in dB at the frequency of the sweep nearest to `at`."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"the sweep does not reach {at:g} Hz")
    return 20 * np.log10(np.abs(loop_gain[np.argmin(np.abs(np.log(frequency / at)))]))


def worst_of_states(results):
    """Row figures from lists of one value per state: the lowest margins, unity-gain frequencies and
    common-mode plateau over the states, and the DC gain of each state."""
    return {
        "pm_dm_deg": min(results["pm_dm_deg"]),
        "pm_cm_deg": min(results["pm_cm_deg"]),
        "pm_cm1_deg": min(results["pm_cm1_deg"]),
        "ugf_mhz": 1e-6 * min(results["ugf"]),
        "gain_mid_db": results["gain"][0],
        "gain_end_db": results["gain"][1],
        "ugf_cm_mhz": 1e-6 * min(results["ugf_cm"]),
        "gain_cm_db": min(results["gain_cm"]),
        "pm_boost_deg": min(results["pm_boost_deg"]),
        "ugf_boost_mhz": 1e-6 * min(results["ugf_boost"]),
        "ugf_boost_max_mhz": 1e-6 * max(results["ugf_boost"]),
        "second_pole_mhz": 1e-6 * min(results["second_pole"]),
        "boost_above_loop": min(results["boost_above"]),
        "boost_below_pole": min(results["boost_below"]),
    }


def read_levels(path):
    """(targets, levels, gains) of the gain sweep: a first line "levels", then for each level an
    "op target level" line and a "gain value" line."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["levels"]:
        raise MeasureError(f"{path}: no levels header")
    rows = []
    body = lines[1:]
    if len(body) % 2:
        raise MeasureError(f"{path}: a level without its gain")
    for op_line, gain_line in zip(body[::2], body[1::2]):
        if len(op_line) != 3 or op_line[0] != "op" or len(gain_line) != 2 or gain_line[0] != "gain":
            raise MeasureError(f"{path}: garbled lines {' '.join(op_line)!r}, {' '.join(gain_line)!r}")
        try:
            rows.append([float(op_line[1]), float(op_line[2]), float(gain_line[1])])
        except ValueError:
            raise MeasureError(f"{path}: garbled lines {' '.join(op_line)!r}, {' '.join(gain_line)!r}")
    if not rows:
        raise MeasureError(f"{path}: no levels")
    targets, levels, gains = np.array(rows).T
    return targets, levels, gains


def level_gains(folder, swing=SWING_V):
    """(levels, gains) of the amplifier across the swing. Fails unless every level lies where the
    holder put it, every gain is above one, and the levels reach both ends of the swing."""
    targets, levels, gains = read_levels(os.path.join(folder, LEVELS))
    off = np.abs(levels - targets)
    if off.max() > LEVEL_TOLERANCE_V:
        raise MeasureError(f"output {1e3 * off.max():.2f} mV away from its level")
    if not np.all(np.isfinite(gains)) or np.any(gains <= 1):
        raise MeasureError("an amplifier gain is not above one")
    if levels.size < MIN_LEVELS or levels.min() > -swing + LEVEL_TOLERANCE_V or levels.max() < swing - LEVEL_TOLERANCE_V:
        raise MeasureError(f"the levels do not span +-{swing:g} V in {MIN_LEVELS} steps")
    return levels, gains


def lowest_gain_db(levels, gains, swing=SWING_V):
    """Lowest gain in dB at any level within the swing."""
    inside = np.abs(levels) <= swing + LEVEL_TOLERANCE_V
    if not inside.any():
        raise MeasureError("no level within the swing")
    return float(20 * np.log10(np.min(gains[inside])))


def level_name(level):
    """gain_m250mv_db for -0.25 V, gain_p500mv_db for +0.5 V, gain_0mv_db at mid-scale."""
    millivolts = int(round(1e3 * level))
    sign = "m" if millivolts < 0 else "p" if millivolts > 0 else ""
    return f"gain_{sign}{abs(millivolts)}mv_db"


def feedback_factor(folder, state, at=BETA_HZ):
    """Top-plate difference over output difference in the differential voltage injection."""
    table = read_wrdata(os.path.join(folder, f"loop_state{state}_dm_v.txt"))
    frequency = np.real(column(table, "frequency"))
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"the sweep does not reach {at:g} Hz")
    index = np.argmin(np.abs(np.log(frequency / at)))
    ratio = (column(table, "v(topp)")[index] - column(table, "v(topn)")[index]) / (
        column(table, "v(outp)")[index] - column(table, "v(outn)")[index])
    phase = np.degrees(np.angle(ratio))
    if min(abs(phase), 180 - abs(phase)) > BETA_PHASE_DEG:
        raise MeasureError(f"feedback factor has a phase of {phase:.1f} deg at {at:g} Hz")
    beta = float(abs(ratio))
    if not 0 < beta < 1:
        raise MeasureError(f"feedback factor {beta:.4g} is not between 0 and 1")
    return beta


def measure(folder):
    results = {"pm_dm_deg": [], "pm_cm_deg": [], "pm_cm1_deg": [], "ugf": [], "gain": [],
               "ugf_cm": [], "gain_cm": [], "pm_boost_deg": [], "ugf_boost": [], "second_pole": [],
               "boost_above": [], "boost_below": []}
    for state in STATES:
        values = read_state(os.path.join(folder, f"loop_state{state}.txt"), STATE)
        check_operating_point(values)
        results["gain"].append(20 * np.log10(amplifier_gain(values["tf"][0])))
        frequency, differential = loop_gain(folder, state, "dm")
        ugf, phase_margin = margin(frequency, differential)
        results["ugf"].append(ugf)
        results["pm_dm_deg"].append(phase_margin)
        pole = second_pole(frequency, differential)
        results["second_pole"].append(pole)
        for side in BOOSTER_SIDES:
            ugf_boost, phase_margin_boost = margin(*booster_loop_gain(folder, state, side))
            results["pm_boost_deg"].append(phase_margin_boost)
            results["ugf_boost"].append(ugf_boost)
            results["boost_above"].append(ugf_boost / ugf)
            results["boost_below"].append(pole / ugf_boost)
        frequency, common = loop_gain(folder, state, "cm")
        ugf_cm, phase_margin_cm = margin(frequency, common)
        results["pm_cm_deg"].append(phase_margin_cm)
        results["ugf_cm"].append(ugf_cm)
        results["gain_cm"].append(plateau_gain_db(frequency, common))
        results["pm_cm1_deg"].append(margin(*first_stage_loop_gain(folder, state), open_loop_rhp_poles=1)[1])
    levels, gains = level_gains(folder)
    figures = worst_of_states(results)
    figures.update({
        "ugf_mid_mhz": 1e-6 * results["ugf"][0],
        "beta": feedback_factor(folder, STATES[0]),
        "gain_min_db": lowest_gain_db(levels, gains),
    })
    for level, gain in zip(levels, gains):
        figures[level_name(level)] = 20 * np.log10(gain)
    return figures


def main():
    for name, value in measure(run_dir()).items():
        figure(name, value)


if __name__ == "__main__":
    command("loop", main)
