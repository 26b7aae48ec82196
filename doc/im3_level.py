"""IM3 against tone level: the model of each corner, and transistor two-tone points.

Reads the im3 bench's run folders (model.json, header.spice, cells.spice), draws the model's IM3
from 10 to 100 mV a tone at the output, and marks the im3 bench's own transistor run. With
--transistor CORNER it runs the whole filter's two-tone transient at more levels at that corner.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

# plots puts the project on the path
from plots import COLOURS, CORNERS, DPI, ROOT, SIZE, PlotError, _number, _read, pyplot

from golf import model
from golf.bench import TWO_TONE_TARGET, two_tone
from golf.testbench import Corner

LEVELS = np.array([0.01, 0.015, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07, 0.08, 0.1])
TRANSISTOR_LEVELS = (0.02, 0.1)


def corner_of(folder, record):
    path = folder / "header.spice"
    header = _read(path)
    temp = _number(header, r"^\.temp\s+(\S+)\s*$", path, "'.temp'")
    vdd = _number(header, r"^\.param\s+vdd\s*=\s*(\S+)\s*$", path, "'.param vdd'")
    scratch = ROOT / "build/im3_level" / record["corner"]
    scratch.mkdir(parents=True, exist_ok=True)
    return Corner(name=record["corner"], vdd=vdd, temp=temp, header=(folder / "header.spice").resolve(),
                  netlist=(folder / "cells.spice").resolve(), folder=scratch.resolve(), seed="")


def model_curve(resonator, levels):
    """Mean output tone and IM3 at inputs scaled from the im3 bench's levels, which give 50 mV a tone."""
    tones, im3 = [], []
    for target in LEVELS:
        products = resonator.im3(np.asarray(levels) * target / TWO_TONE_TARGET)
        tones.append(0.5 * (products.a1 + products.a2))
        im3.append(products.im3_dbc)
    return np.array(tones), np.array(im3)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="the im3 bench's run folder, one folder a corner")
    parser.add_argument("--transistor", default="", help="corner for transistor points at more levels")
    parser.add_argument("--output", type=Path, default=ROOT / "doc/im3_level.png")
    arguments = parser.parse_args()

    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    axes.grid(True, alpha=0.4)
    for name in CORNERS:
        folder = arguments.run / name
        try:
            resonator, record = model.load(folder / "model.json")
        except model.ModelError as error:
            sys.exit(f"im3 plot failed: {error}")
        tones, im3 = model_curve(resonator, record["levels"])
        axes.plot(tones * 1e3, im3, color=COLOURS[name], label=f"{name}, model")
        for tone, value in zip(tones, im3):
            print(f"{name}: model, {tone * 1e3:.1f} mV a tone: {value:.1f} dBc")
        transistor = np.mean(record["transistor_tones"])
        axes.plot(transistor * 1e3, record["transistor_im3_dbc"], "o", color=COLOURS[name])
        print(f"{name}: transistors, {transistor * 1e3:.1f} mV a tone: {record['transistor_im3_dbc']:.1f} dBc "
              f"(im3 bench, codes {record['fcode']}/{record['qcode']})")

        if name == arguments.transistor:
            try:
                corner = corner_of(folder, record)
            except PlotError as error:
                sys.exit(f"im3 plot failed: {error}")
            for target in TRANSISTOR_LEVELS:
                scaled = np.asarray(record["levels"]) * target / TWO_TONE_TARGET
                products, _ = two_tone(corner, (record["fcode"], record["qcode"]), scaled)
                tone = 0.5 * (products.a1 + products.a2)
                axes.plot(tone * 1e3, products.im3_dbc, "s", color=COLOURS[name], markerfacecolor="none")
                print(f"{name}: transistors, {tone * 1e3:.1f} mV a tone: {products.im3_dbc:.1f} dBc "
                      f"(this script, codes {record['fcode']}/{record['qcode']})")

    axes.axhline(-40, color="0.5", linestyle="--", linewidth=1)
    axes.set_xscale("log")
    axes.set_xticks([10, 20, 50, 100], labels=["10", "20", "50", "100"])
    axes.set_xlabel("Output tone (mV peak differential)")
    axes.set_ylabel("IM3 (dBc)")
    axes.legend(fontsize="small", title="dots: transistors", title_fontsize="small")
    figure.savefig(arguments.output, dpi=DPI)
    print(f"{arguments.output.name}: model lines from {arguments.run}; dots, the im3 bench's transistor "
          f"runs; squares, transistor runs of this script at {arguments.transistor or 'no corner'}")


if __name__ == "__main__":
    main()
