"""Datasheet plots, drawn from the run folders of a signoff run at one corner (make plots)."""

import argparse
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import loop, spectrum
from measure.samples import hold_windows, held_samples
from measure.waves import read_raw, read_wrdata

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


def plot_step(run, vdd, folder):
    waves = read_raw(os.path.join(run, "step.raw"))
    time = waves["time"]
    start, end = [window for window in hold_windows(time, waves["v(xdut.phi2)"], vdd) if window[0] > 1.2e-6][0]
    inside = (time > start - 5e-9) & (time < end - 0.5e-9)
    output = waves["v(outp)"] - waves["v(outn)"]
    final = np.interp(end - 0.2e-9, time, output)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(1e9 * (time[inside] - start), 1e3 * (output[inside] - final))
    axes.axhline(0.5, color="grey", linewidth=0.8)
    axes.axhline(-0.5, color="grey", linewidth=0.8)
    axes.set_ylim(-5, 5)
    axes.set_xlabel("time from start of hold (ns)")
    axes.set_ylabel("error to final value (mV)")
    axes.set_title("settling after a full-scale step, 0.1 % band")
    save(figure, folder, "settling.png")


def plot_loop(run, folder):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(5.0, 4.4), sharex=True)
    for mode, label in (("dm", "differential"), ("cm", "common mode")):
        frequency, gain = loop.loop_gain(run, 1, mode)
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=label)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend()
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("hold-state loop gain, mid-scale")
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
    held = np.loadtxt(os.path.join(run, "model_4096_noise.txt"), ndmin=1)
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
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    plot_spectrum(args.sfdr, args.vdd, 1.2e-6, args.out)
    plot_step(args.step, args.vdd, args.out)
    plot_loop(args.loop, args.out)
    plot_noise(args.noise, args.out)
    plot_model(args.model, args.out)


if __name__ == "__main__":
    main()
