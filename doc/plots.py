"""Datasheet plots, drawn from the run folders of a signoff run at one corner (make plots)."""

import argparse
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import loop, spectrum, step
from measure.samples import END_OF_HOLD_S, held_samples
from measure.waves import MeasureError, command, read_raw, read_wrdata

SIZE = (5.0, 3.2)


def save(figure, folder, name):
    figure.tight_layout()
    figure.savefig(os.path.join(folder, name), dpi=100)
    plt.close(figure)


def levels_dbc(record):
    power = spectrum.bin_powers(record)
    return 10 * np.log10(np.maximum(power / power.max(), 1e-16))


def plot_spectrum(run, vdd, after, folder):
    waves = read_raw(os.path.join(run, "sfdr.raw"))
    _, held, _ = held_samples(
        waves["time"], waves["v(xdut.phi1e)"], waves["v(xdut.phi2)"],
        waves["v(inp)"] - waves["v(inn)"], waves["v(outp)"] - waves["v(outn)"], vdd, after)
    level = levels_dbc(held)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.stem(np.arange(level.size) / held.size * 10, level, bottom=-140, basefmt=" ")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-140, 5)
    axes.set_title(f"held output, 64 samples, SFDR {spectrum.figures(held)['sfdr_db']:.1f} dB")
    save(figure, folder, "spectrum.png")


def slowest_hold(run, vdd, after, band=None):
    """(time, output difference, start and end of the hold that sets the settling row, its settling
    time, the output's final value) of the step bench's record."""
    waves = read_raw(os.path.join(run, "step.raw"))
    time = waves["time"]
    output = waves["v(outp)"] - waves["v(outn)"]
    settling = {hold: step.settling_time(time, output, *hold, band)
                for hold in step.long_holds(time, waves["v(xdut.phi2)"], vdd, after)}
    (start, end), settle = max(settling.items(), key=lambda item: item[1])
    final = np.interp(end - END_OF_HOLD_S, time, output)
    return time, output, start, end, settle, final


def plot_step(run, vdd, after, folder):
    time, output, start, end, settle, final = slowest_hold(run, vdd, after)
    band = 1e3 * step.TOLERANCE * abs(final)

    inside = (time > start - 5e-9) & (time < end - END_OF_HOLD_S)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(1e9 * (time[inside] - start), 1e3 * (output[inside] - final))
    for level in (band, -band):
        axes.axhline(level, color="grey", linewidth=0.8)
    axes.axvline(1e9 * settle, color="tab:red", linewidth=0.8, linestyle="--")
    axes.annotate(f"settled at {1e9 * settle:.1f} ns", (1e9 * settle, -4 * band), xytext=(6, 0),
                  textcoords="offset points", color="tab:red", va="center")
    axes.set_ylim(-10 * band, 10 * band)
    axes.set_xlabel("time from start of hold (ns)")
    axes.set_ylabel("error to final value (mV)")
    axes.set_title(f"settling after a full-scale step, 0.1 % band (\u00b1{band:.2f} mV)", fontsize=10)
    save(figure, folder, "settling.png")


def plot_settle12(run, vdd, after, folder, corner):
    time, output, start, end, settle, final = slowest_hold(run, vdd, after, step.HALF_LSB_12_V)

    inside = (time > start) & (time < end - END_OF_HOLD_S)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogy(1e9 * (time[inside] - start), np.maximum(np.abs(output[inside] - final), 1e-7))
    axes.axhline(step.HALF_LSB_12_V, color="grey", linewidth=0.8)
    axes.axhline(step.TOLERANCE * abs(final), color="grey", linewidth=0.8, linestyle=":")
    axes.axvline(1e9 * settle, color="tab:red", linewidth=0.8, linestyle="--")
    axes.annotate(f"within 122 \u00b5V at {1e9 * settle:.1f} ns", (1e9 * settle, 3e-3), xytext=(6, 0),
                  textcoords="offset points", color="tab:red", va="center")
    axes.set_ylim(1e-6, 1)
    axes.set_xlabel("time from the rise of phi2 (ns)")
    axes.set_ylabel("|error to final value| (V)")
    axes.set_title(f"settling to 0.0122 % at {corner}, 0.1 % dotted", fontsize=10)
    save(figure, folder, "settle12.png")


def plot_loop(run, folder):
    loops = (
        ("differential", *loop.loop_gain(run, 1, "dm"), 0),
        ("output common mode", *loop.loop_gain(run, 1, "cm"), 0),
        ("first-stage common mode", *loop.first_stage_loop_gain(run, 1), 1),
        ("booster, p side", *loop.booster_loop_gain(run, 1, "p"), 0),
    )
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(5.0, 5.0), sharex=True)
    for label, frequency, gain, rhp_poles in loops:
        crossing, phase_margin = loop.margin(frequency, gain, open_loop_rhp_poles=rhp_poles)
        degrees = np.degrees(np.unwrap(np.angle(gain)))

        # the first-stage loop starts near +-180 deg, drawn from -180 so that every margin is read against -180
        if rhp_poles:
            degrees -= 360 * np.round((degrees[0] + 180) / 360)
        line, = magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=f"{label}, PM {phase_margin:.1f}\u00b0")
        phase.semilogx(frequency, degrees, color=line.get_color())
        magnitude.plot(crossing, 0, "o", color=line.get_color(), markersize=4)
        phase.vlines(crossing, -180, phase_margin - 180, color=line.get_color(), linewidth=2)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(-270, 45)
    magnitude.set_title("hold-state loops at mid-scale, phase margin at unity gain", fontsize=10)
    save(figure, folder, "loop.png")


def plot_noise(run, folder):
    figure, axes = plt.subplots(figsize=SIZE)
    for name, label in (("noise_track_spectrum.txt", "track, across Cs"), ("noise_hold_spectrum.txt", "hold, output")):
        table = read_wrdata(os.path.join(run, name))
        axes.loglog(table["frequency"], table["onoise_spectrum"], label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("V/sqrt(Hz)")
    axes.legend()
    axes.set_title("differential noise density at 85 C")
    save(figure, folder, "noise.png")


def plot_model(run, folder):
    path = os.path.join(run, "model_4096_noise.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    # the model writes each held sample beside its settling residue
    held = np.loadtxt(path, ndmin=2)[:, 0]
    level = levels_dbc(held)
    figures = spectrum.figures(held)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(np.arange(level.size) / held.size * 10, level, linewidth=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-160, 5)
    axes.set_title(f"model, {held.size} samples with noise, SFDR {figures['sfdr_db']:.1f} dB, "
                   f"SNDR {figures['sndr_db']:.1f} dB", fontsize=9)
    save(figure, folder, "model.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sfdr", required=True)
    parser.add_argument("--step", required=True)
    parser.add_argument("--loop", required=True)
    parser.add_argument("--noise", required=True)
    parser.add_argument("--model", required=True)
    parser.add_argument("--step12", required=True, help="step run at the corner of the 12-bit settling curve")
    parser.add_argument("--step12-corner", default="ss_hot")
    parser.add_argument("--step12-vdd", type=float, default=1.08)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    plot_spectrum(args.sfdr, args.vdd, 2e-6, args.out)
    plot_step(args.step, args.vdd, 1.2e-6, args.out)
    plot_loop(args.loop, args.out)
    plot_noise(args.noise, args.out)
    plot_model(args.model, args.out)
    plot_settle12(args.step12, args.step12_vdd, 1.2e-6, args.out, args.step12_corner)


if __name__ == "__main__":
    command("plots", main)
