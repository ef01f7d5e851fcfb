"""Worst forward-biased MOS source or drain junction of a block bench after its start-up."""

import argparse
import os

from measure import stress
from measure.netlist import read_deck
from measure.waves import command, figure, read_raw, run_dir


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--raw", required=True, help="raw file that the deck writes in its run folder")
    parser.add_argument("--after", type=float, required=True, help="end of start-up, s")
    args = parser.parse_args(argv)
    folder = run_dir()
    waves = read_raw(os.path.join(folder, args.raw))
    deck = read_deck(os.path.join(folder, "run.sp"))
    stress.switch_report(deck, name="junction")
    forward = stress.junction_report(deck.devices, waves, args.after, name="junction")
    figure("vfwd_v", stress.forward_figure(forward))


if __name__ == "__main__":
    command("junction", main)
