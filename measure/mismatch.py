"""The sfdr bench's figures in each run of a fixed-seed mismatch set at one corner, and the worst."""

import argparse
import os
import sys

from measure.waves import MeasureError, command

FIGURES = ("sfdr_db", "sndr_db", "thd_db", "vocm_err_mv")


def read_figures(path):
    """The figures that a post script printed as 'name = value' in its log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition("=")
            if equals and name.strip() in FIGURES:
                try:
                    values[name.strip()] = float(value)
                except ValueError:
                    raise MeasureError(f"{path}: garbled line {line.strip()!r}")
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return values


def collect(folder, corner, samples):
    """(label, figures) for the nominal run and each sample, in order."""
    if samples < 1:
        raise MeasureError("no sample asked for")
    runs = os.path.join(folder, "spec", "sfdr")
    labels = [corner] + [f"{corner}_sample_{index}" for index in range(1, samples + 1)]
    return [(label, read_figures(os.path.join(runs, label, "post.log"))) for label in labels]


def report(runs, limit, out=None):
    """Print one line a run and the worst sample against limit; True when every sample meets it."""
    out = out or sys.stdout
    print(f"{'run':<20} {'sfdr_db':>8} {'sndr_db':>8} {'thd_db':>8} {'vocm_err_mv':>12}", file=out)
    for label, values in runs:
        print(f"{label:<20} {values['sfdr_db']:8.2f} {values['sndr_db']:8.2f} {values['thd_db']:8.2f} "
              f"{values['vocm_err_mv']:12.3f}", file=out)
    samples = runs[1:]
    label, values = min(samples, key=lambda run: run[1]["sfdr_db"])
    met = values["sfdr_db"] >= limit
    print(f"worst sample: sfdr_db = {values['sfdr_db']:.2f} at {label}, "
          f"{'met' if met else 'missed'} (at least {limit:g} dB)", file=out)
    return met


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--limit", type=float, required=True, help="least SFDR of every sample, dB")
    args = parser.parse_args(argv)
    if not report(collect(args.folder, args.corner, args.samples), args.limit):
        sys.exit(1)


if __name__ == "__main__":
    command("mismatch", main)
