"""The datasheet's curves from a trim run of signoff."""

import argparse
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from multiprocessing import get_context
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402
from matplotlib.ticker import NullFormatter, ScalarFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from golf import measure, trim  # noqa: E402
from golf.ngspice import SpiceError  # noqa: E402
from golf.testbench import FBITS, FINE_BITS, LEVEL_TOPS, QBITS, Bench, BenchError, Corner, has_core  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green",
           "ff_hot": "tab:orange"}
WORKERS = 2

BAND = (1.96e6, 2.04e6)
PLOTTED = (1e6, 3e6)
NOISE_SWEEP = "dec 100 100k 10meg"

# 640 x 400 pixels
SIZE = (6.4, 4.0)
DPI = 100


class PlotError(RuntimeError):
    """A run folder that can't give the curves."""


@dataclass(frozen=True)
class Trimmed:
    corner: Corner
    fcode: int
    qcode: int
    extracted: bool


@dataclass
class Curves:
    frequency: np.ndarray
    response: np.ndarray
    peak: measure.Resonance
    f0: dict
    missed: dict
    noise_frequency: np.ndarray
    noise: np.ndarray
    seconds: float


def _read(path):
    if not path.is_file():
        raise PlotError(f"missing file {path}")
    return path.read_text()


def _value(text, pattern, path, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        count = "no" if not found else f"{len(found)}"
        raise PlotError(f"{path}: {count} lines of {what}, one expected")
    return found[0]


def _code(text, name, bits, path):
    value = _value(text, rf"^{name} = (.*)$", path, f"'{name} = N'")
    if not re.fullmatch(r"\d+", value.strip()) or int(value) >= 2 ** bits:
        raise PlotError(f"{path}: {name} reads {value!r}, not a code from 0 to {2 ** bits - 1}")
    return int(value)


def _number(text, pattern, path, what):
    value = _value(text, pattern, path, what)
    try:
        return float(value)
    except ValueError:
        raise PlotError(f"{path}: {what} reads {value!r}, not a number") from None


def load(run, scratch, names=CORNERS):
    """Each corner of a trim run: its header, netlist and trimmed codes, simulated under scratch."""
    if not run.is_dir():
        raise PlotError(f"no run folder {run}")
    corners = []
    for name in names:
        folder = run / name
        header = folder / "header.spice"
        netlist = folder / "cells.spice"
        log = folder / "command.log"
        header_text = _read(header)
        netlist_text = _read(netlist)
        log_text = _read(log)
        temp = _number(header_text, r"^\.temp\s+(\S+)\s*$", header, "'.temp'")
        vdd = _number(header_text, r"^\.param\s+vdd\s*=\s*(\S+)\s*$", header, "'.param vdd'")
        # the trim bench's own search, not the table it is held to
        fcode = _code(log_text, "search_fcode", FBITS, log)
        qcode = _code(log_text, "search_qcode", QBITS, log)
        work = scratch / name
        work.mkdir(parents=True, exist_ok=True)
        corner = Corner(name=name, vdd=vdd, temp=temp, header=header.resolve(),
                        netlist=netlist.resolve(), folder=work.resolve(), seed="")
        corners.append(Trimmed(corner, fcode, qcode, has_core(netlist_text)))
    if len({trimmed.extracted for trimmed in corners}) > 1:
        raise PlotError(f"{run}: the core is extracted at some corners and a schematic at others")
    return corners


def simulate(trimmed):
    """Response, f0 over every fcode and output noise of one corner; runs in a process of its own."""
    started = time.monotonic()
    corner, fcode, qcode = trimmed.corner, trimmed.fcode, trimmed.qcode

    bench = Bench(corner)
    try:
        peak = bench.resonance(fcode, qcode)
        frequency, response = bench.response()
        f0 = {}
        missed = {}
        # every legal code: each level's fine codes up to its top
        legal = [level << FINE_BITS | fine for level, top in enumerate(LEVEL_TOPS) for fine in range(top + 1)]
        for code in legal:
            try:
                f0[code] = bench.resonance(code, qcode).f0
            except (trim.Unstable, measure.MeasureError) as error:
                missed[code] = str(error)
    finally:
        bench.close()

    # KLU breaks .noise, so the noise has a session of its own on the default solver
    bench = Bench(corner, klu=False)
    try:
        bench.set_codes(fcode, qcode)
        spectrum = bench.session.noise("v(outp,outn)", "vip", NOISE_SWEEP)
    finally:
        bench.close()

    return Curves(frequency=frequency, response=response, peak=peak, f0=f0, missed=missed,
                  noise_frequency=spectrum.freq, noise=spectrum.output,
                  seconds=time.monotonic() - started)


def run_all(corners):
    curves = {}
    context = get_context("spawn")
    with ProcessPoolExecutor(max_workers=WORKERS, mp_context=context, max_tasks_per_child=1) as pool:
        jobs = {pool.submit(simulate, trimmed): trimmed.corner.name for trimmed in corners}
        for job in as_completed(jobs):
            name = jobs[job]
            try:
                curves[name] = job.result()
            except (BenchError, SpiceError, trim.Unstable, measure.MeasureError) as error:
                for other in jobs:
                    other.cancel()
                raise PlotError(f"{name}: {error}") from None
            print(f"{name}: simulated in {curves[name].seconds:.0f} s", flush=True)
    return curves


def _label(trimmed):
    corner = trimmed.corner
    return f"{corner.name} ({corner.vdd:g} V, {corner.temp:g} C)"


def _figure():
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    axes.grid(True, which="major", alpha=0.4)
    return figure, axes


def _finish(figure, axes, path, xlabel, ylabel):
    """Axis labels and legend, then the PNG."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.legend(fontsize="small")
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def plot_response(corners, curves, path):
    figure, axes = _figure()
    for trimmed in corners:
        name = trimmed.corner.name
        result = curves[name]
        inside = (result.frequency >= PLOTTED[0]) & (result.frequency <= PLOTTED[1])
        magnitude = 20 * np.log10(np.abs(result.response[inside]))
        axes.plot(result.frequency[inside] / 1e6, magnitude, color=COLOURS[name], label=_label(trimmed))
    axes.set_xlim(PLOTTED[0] / 1e6, PLOTTED[1] / 1e6)
    _finish(figure, axes, path, "Frequency (MHz)", "|H| (dB)")


def plot_f0_range(corners, curves, path):
    figure, axes = _figure()
    axes.axhspan(BAND[0] / 1e6, BAND[1] / 1e6, color="0.8", label="1.96 to 2.04 MHz")
    for trimmed in corners:
        name = trimmed.corner.name
        result = curves[name]
        codes = sorted(result.f0)
        values = [result.f0[code] / 1e6 for code in codes]
        axes.plot(codes, values, color=COLOURS[name], marker=".", markersize=4, linewidth=1,
                  label=_label(trimmed))
        if trimmed.fcode in result.f0:
            axes.plot(trimmed.fcode, result.f0[trimmed.fcode] / 1e6, linestyle="none", marker="o",
                      markersize=8, markerfacecolor="none", color=COLOURS[name])
    axes.set_xlim(-1, 2 ** FBITS)
    _finish(figure, axes, path, "fcode", "f0 (MHz)")


def plot_noise(corners, curves, path):
    figure, axes = _figure()
    for edge in PLOTTED:
        axes.axvline(edge / 1e6, color="0.5", linestyle="--", linewidth=1)
    for trimmed in corners:
        name = trimmed.corner.name
        result = curves[name]
        axes.loglog(result.noise_frequency / 1e6, result.noise * 1e9, color=COLOURS[name],
                    label=_label(trimmed))
    axes.set_xlim(result.noise_frequency[0] / 1e6, result.noise_frequency[-1] / 1e6)
    axes.set_xticks([0.1, 0.3, 1, 3, 10], labels=["0.1", "0.3", "1", "3", "10"])
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    low, high = axes.get_ylim()
    axes.set_yticks([tick for tick in (10, 20, 50, 100, 200, 400, 1000) if low <= tick <= high])
    _finish(figure, axes, path, "Frequency (MHz)", "Output noise (nV/\u221aHz)")


def _shown(path):
    path = path.resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main():
    parser = argparse.ArgumentParser(description="The datasheet's curves from a trim run of signoff.")
    parser.add_argument("run", type=Path, help="a trim run's folder, holding one folder a corner")
    parser.add_argument("--scratch", type=Path, default=ROOT / "build/plots", help="simulation folder")
    parser.add_argument("--output", type=Path, default=ROOT / "doc", help="folder of the PNGs")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners with commas between them, a few for a quick look")
    arguments = parser.parse_args()
    names = arguments.corners.split(",")
    unknown = [name for name in names if name not in CORNERS]
    if unknown:
        parser.error(f"corners are some of {', '.join(CORNERS)}, not {', '.join(unknown)}")

    try:
        corners = load(arguments.run, arguments.scratch, names)
        curves = run_all(corners)
    except PlotError as error:
        sys.exit(f"plots failed: {error}")

    # figures at the trimmed codes, to compare with the trim and noise benches
    for trimmed in corners:
        result = curves[trimmed.corner.name]
        total = measure.noise_rms(result.noise_frequency, result.noise, *PLOTTED)
        print(f"{trimmed.corner.name}: fcode {trimmed.fcode}, qcode {trimmed.qcode}: "
              f"f0 {result.peak.f0 / 1e6:.4f} MHz, Q {result.peak.q:.2f}, "
              f"gain {20 * np.log10(result.peak.gain):.2f} dB, "
              f"noise {total * 1e6:.1f} uV rms from 1 to 3 MHz")
        covered = [code for code, f0 in result.f0.items() if BAND[0] <= f0 <= BAND[1]]
        if not covered:
            print(f"{trimmed.corner.name}: no fcode puts f0 within 1.96 to 2.04 MHz")
        for code, reason in sorted(result.missed.items()):
            print(f"{trimmed.corner.name}: fcode {code} left out of f0_range.png: {reason}")

    arguments.output.mkdir(parents=True, exist_ok=True)
    plot_response(corners, curves, arguments.output / "response.png")
    plot_f0_range(corners, curves, arguments.output / "f0_range.png")
    plot_noise(corners, curves, arguments.output / "noise.png")

    run = _shown(arguments.run)
    codes = ", ".join(f"{trimmed.corner.name} {trimmed.fcode}/{trimmed.qcode}" for trimmed in corners)
    qcodes = ", ".join(f"{trimmed.corner.name} {trimmed.qcode}" for trimmed in corners)
    source = "core extracted from the layout, other blocks schematic" if corners[0].extracted \
        else "all blocks schematic"
    print(f"response.png: |H| from the source to outp-outn at the trimmed fcode/qcode ({codes}); "
          f"{source}; trim run {run}")
    print(f"f0_range.png: f0 against fcode at the trimmed qcode ({qcodes}), rings at the trimmed "
          f"fcode; {source}; trim run {run}")
    print(f"noise.png: output noise density of outp-outn at the trimmed fcode/qcode ({codes}); "
          f"{source}; trim run {run}")


if __name__ == "__main__":
    main()
