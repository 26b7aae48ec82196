"""Each block's share of the IM3 product at node 1: python3 -m golf.im3_split CORNER."""

import argparse
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from golf import measure
from golf.bench import SETTLE, TWO_TONE_TARGET, settle_levels
from golf.measure import MeasureError
from golf.ngspice import SpiceError
from golf.testbench import (LEVELS, NODES, ROOT, Bench, BenchError, Corner, Stimulus, deck, has_core,
                            instance_nets, subcircuits)
from golf.trim import TrimError, Unstable

TONES = (1.98e6, 2.02e6)
PRODUCT = 2 * TONES[0] - TONES[1]
TARGET = TWO_TONE_TARGET

# 50 us window: 99 and 101 periods of the tones, 97 and 103 of the products
WINDOW = 50e-6
STEP = 2e-9

LIMITS = ROOT / "signoff/golf.limits.toml"
KIT = "sky130A/libs.tech/combined"
LEAVES = ("golf_bias", "golf_ota_in", "golf_ota", "golf_negr", "golf_cmfb", "golf_buf")
RESCAP = {"nom": "typical", "low": "low", "high": "high"}

# A device's quantities come in its own frame, where a pfet's id, vgs and charges read as an nfet's.
VOLTAGES = ("vgs", "vds", "vbs")
# channel current, then the charges of drain, gate and source, each with its slopes in vgs, vds and vbs
QUANTITIES = ("id", "qd", "qg", "qs")
SLOPES = (("gm", "gds", "gmbs"), ("cdg", "cdd", "cdb"), ("cgg", "cgd", "cgb"), ("csg", "csd", "csb"))
# drain, gate, source: the frame's channel current out of the fet there, and the terminal's charge
TERMINALS = ((-1, 1), (0, 2), (1, 3))


@dataclass(frozen=True)
class Port:
    """A differential node pair, with the current source that drives it in the AC runs."""
    name: str
    cell: str
    instance: str
    positive: str
    negative: str

    @property
    def source(self):
        return f"isplit_{self.positive}"

    @property
    def path(self):
        return f"i.{self.instance}.{self.source}"


PORTS = (Port("node 1", "golf_core", "xdut.xcore", "n1p", "n1n"),
         Port("node 2", "golf_core", "xdut.xcore", "n2p", "n2n"),
         Port("output", "golf_buf", "xdut.xbuf", "outp", "outn"))


@dataclass(frozen=True)
class Block:
    label: str
    instance: str
    kind: str = ""


# rows of the table; a fet belongs to the first block it matches
BLOCKS = (Block("OTA1 pairs", "xdut.xcore.xota1", "nfet"),
          Block("OTA2 pairs", "xdut.xcore.xota2", "nfet"),
          Block("OTA1 loads", "xdut.xcore.xota1", "pfet"),
          Block("OTA2 loads", "xdut.xcore.xota2", "pfet"),
          Block("NR1 cross-coupled pair", "xdut.xcore.xnr1", "nfet"),
          Block("NR2 cross-coupled pair", "xdut.xcore.xnr2", "nfet"),
          Block("input OTA", "xdut.xin"),
          Block("followers", "xdut.xbuf"))

# The followers' sinks are cascoded mirrors: a cascode's source feedback takes up most of a current
# between its drain and source, so a drain-to-ground injection would overstate it. They are left out.
LEFT_OUT = ("xdut.xbias.",)


@dataclass(frozen=True)
class Fet:
    """A MOSFET of the flat bench, with the flat names of its drain, gate, source and bulk."""
    instance: str
    kind: str
    nets: tuple

    @property
    def model(self):
        return f"@m.{self.instance}.msky130_fd_pr__{self.kind}_01v8"

    @property
    def polarity(self):
        return -1 if self.kind == "pfet" else 1


@dataclass(frozen=True)
class Injection:
    """A fet of a block with terminals on ports: (terminal, port, side) with 0, 1, 2 for drain, gate, source."""
    fet: Fet
    block: str
    terminals: tuple


# Corner and netlist

def header(name, limits=LIMITS, pdk_root=None):
    """Model header of a corner of the specification, and its supply and temperature."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"can't read the corners in {limits}: {error}") from None
    corners = {corner.get("name"): corner for corner in table.get("corner", [])}
    if name not in corners:
        raise BenchError(f"no corner {name!r} in {limits}; there are {', '.join(sorted(corners))}")
    corner = corners[name]
    process = corner.get("process")
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    if process not in ("tt", "ss", "ff", "sf", "fs") or res not in RESCAP or cap not in RESCAP:
        raise BenchError(f"corner {name}: process {process!r}, res {res!r}, cap {cap!r} not known")
    vdd = float(corner["vdd"])
    temp = float(corner["temp"])

    kit = Path(pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk") / KIT
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    models = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")
    lines = [f"* {name}",
             ".param MC_MM_SWITCH=0",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1",
             f".include {kit}/continuous/parameters_fet_{process}.spice",
             f".include {kit}/continuous/parameters_res_{res}.spice",
             f".include {kit}/continuous/parameters_cap_{cap}.spice"]
    lines += [f".include {kit}/continuous/models_{model}.spice" for model in models]
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/{rescap}.spice",
              f".include {kit}/rescap/{rescap}__lin.spice",
              ".option seed=1",
              f".temp {temp:g}",
              f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n", vdd, temp


def with_sources(text, cell, ports=PORTS):
    """A cell's text with a differential AC current source (idle: dc 0, ac 0) across each of its ports."""
    lines = text.rstrip("\n").split("\n")
    ends = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".ends", cell]]
    if len(ends) != 1:
        raise BenchError(f"can't find the end of {cell}")
    sources = [f"{port.source} {port.negative} {port.positive} dc 0 ac 0" for port in ports if port.cell == cell]
    return "\n".join(lines[:ends[0]] + sources + lines[ends[0]:]) + "\n"


def schematic(cells=ROOT / "cells"):
    """The leaf cells and golf_core as schematics, with the port sources added."""
    texts = []
    for cell in LEAVES + ("golf_core",):
        text = (Path(cells) / f"{cell}.spice").read_text()
        if any(port.cell == cell for port in PORTS):
            text = with_sources(text, cell)
        texts.append(text)
    return "\n".join(texts)


def make_corner(name, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, vdd, temp = header(name)
    header_path = folder / "header.spice"
    header_path.write_text(text)
    netlist_path = folder / "cells.spice"
    netlist_path.write_text(schematic())
    return Corner(name=name, vdd=vdd, temp=temp, header=header_path, netlist=netlist_path, folder=folder,
                  seed="")


# Hierarchy

def flatten(cells, top):
    """Every fet under the top instance line, and each instance's map from its nets to flat names."""
    fets = []
    maps = {}

    def visit(words, path, outer):
        nets, cell = instance_nets(words)
        nets = [outer(net) for net in nets]
        if cell in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
            if len(nets) != 4:
                raise BenchError(f"{path}: {len(nets)} nets on a fet")
            fets.append(Fet(path, cell[14:18], tuple(nets)))
            return
        if cell.startswith("sky130_fd_pr__") and "fet" in cell:
            raise BenchError(f"{path}: {cell} is not split here")
        if cell.startswith("sky130_fd_pr__"):
            return
        if cell not in cells:
            raise BenchError(f"{path}: no subcircuit {cell}")
        ports, body = cells[cell]
        if len(ports) != len(nets):
            raise BenchError(f"{path}: {len(nets)} nets on {cell}, which has {len(ports)} ports")
        local = dict(zip(ports, nets))

        def inner(net):
            return "0" if net in ("0", "gnd") else local.get(net, f"{path}.{net}")

        maps[path] = inner
        for element in body:
            visit(element, f"{path}.{element[0]}", inner)

    words = top.lower().split()
    visit(words, words[0], lambda net: net)
    return fets, maps


def injections(fets, maps, blocks=BLOCKS, ports=PORTS, left_out=LEFT_OUT):
    """Each fet with a drain, gate or source on a port, with its block and the side of each such terminal.

    A fet on a port that no block claims is an error, and so is a block with no fet on a port.
    """
    sides = {}
    for port in ports:
        if port.instance not in maps:
            raise BenchError(f"no instance {port.instance} for {port.name}")
        net = maps[port.instance]
        sides[net(port.positive)] = (port.name, 1)
        sides[net(port.negative)] = (port.name, -1)

    found = []
    unclaimed = []
    for fet in fets:
        terminals = tuple((terminal, *sides[net]) for terminal, net in enumerate(fet.nets[:3]) if net in sides)
        if not terminals or any(fet.instance.startswith(prefix) for prefix in left_out):
            continue
        block = next((block for block in blocks if fet.instance.startswith(block.instance + ".")
                      and block.kind in ("", fet.kind)), None)
        if block is None:
            unclaimed.append(fet.instance)
            continue
        found.append(Injection(fet, block.label, terminals))
    if unclaimed:
        raise BenchError("fets on the ports in no block: " + ", ".join(unclaimed))
    for block in blocks:
        if not any(injection.block == block.label for injection in found):
            raise BenchError(f"no fet of {block.label} on a port")
    return found


def bench_devices(corner):
    """The injections of the bench deck of a corner."""
    netlist = corner.netlist.read_text()
    texts = [netlist] + [(ROOT / level).read_text() for level in LEVELS
                         if not (has_core(netlist) and level.endswith("golf_core.spice"))]
    top = next((line for line in deck(corner).read_text().split("\n") if line.lower().startswith("xdut ")), None)
    if top is None:
        raise BenchError("no xdut in the bench deck")
    return injections(*flatten(subcircuits("\n".join(texts)), top))


# Phasors

def phasors(time, records, frequencies, start, stop):
    """Complex peak amplitudes of each record (a row) at each frequency, from start to stop.

    The window must hold whole periods of every frequency. The records are resampled uniformly by a
    cubic spline and fitted by least squares with a constant and a linear trend. A phasor X stands for
    Re(X exp(j 2 pi f (t - start))).
    """
    time = np.asarray(time, dtype=float)
    records = np.atleast_2d(np.asarray(records, dtype=float))
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if time.ndim != 1 or records.ndim != 2 or records.shape[1] != time.size:
        raise MeasureError(f"records of shape {records.shape} against {time.size} time points")
    if time.size < 8:
        raise MeasureError(f"{time.size} time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(records))):
        raise MeasureError("NaN or infinity in the records")
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError(f"time runs backwards at index {int(np.flatnonzero(step < 0)[0]) + 1}")
    # ngspice can write the same time twice at a breakpoint; keep the later sample
    keep = np.append(step > 0, True)
    time = time[keep]
    records = records[:, keep]

    duration = stop - start
    if not duration > 0:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is empty")
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is not inside the record "
                           f"({time[0]:.6g} to {time[-1]:.6g} s): truncated run?")
    cycles = frequencies * duration
    if np.any(frequencies <= 0) or np.any(np.abs(cycles - np.round(cycles)) > 1e-4):
        raise MeasureError(f"window of {duration:.6g} s does not hold whole periods of "
                           f"{', '.join(f'{f:.6g}' for f in frequencies)} Hz")

    inside = np.flatnonzero((time >= start) & (time <= stop))
    first = max(inside[0] - 3, 0) if inside.size else 0
    last = min(inside[-1] + 4, time.size) if inside.size else 0
    if last - first < 8:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s holds {last - first} samples")
    count = max(inside.size, int(np.ceil(32 * frequencies.max() * duration)), 1024)
    offset = duration * np.arange(count) / count
    phase = 2 * np.pi * np.outer(offset, frequencies)
    design = np.column_stack([np.ones(count), offset / duration, np.cos(phase), np.sin(phase)])
    size = frequencies.size

    # a few dozen records at a time keep the spline's memory small
    found = np.zeros((records.shape[0], size), complex)
    for row in range(0, records.shape[0], 32):
        rows = slice(row, row + 32)
        samples = CubicSpline(time[first:last], records[rows, first:last], axis=1)(start + offset)
        coefficients, *_ = np.linalg.lstsq(design, samples.T, rcond=None)
        found[rows] = (coefficients[2:2 + size] - 1j * coefficients[2 + size:]).T
    return found


def nonlinear(values, swings, slopes):
    """Phasors of device quantities less their linear part, the slopes times the vgs, vds, vbs phasors.

    values: (devices, quantities, frequencies), swings: (devices, 3, frequencies), slopes: (devices,
    quantities, 3).
    """
    values = np.asarray(values)
    swings = np.asarray(swings)
    slopes = np.asarray(slopes, dtype=float)
    if values.ndim != 3 or swings.shape != (values.shape[0], 3, values.shape[2]) or slopes.shape != (
            values.shape[0], values.shape[1], 3):
        raise MeasureError(f"quantities of shape {values.shape}, swings of shape {swings.shape} and slopes of "
                           f"shape {slopes.shape} do not match")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(swings)) and np.all(np.isfinite(slopes))):
        raise MeasureError("NaN or infinity in the quantities, swings or slopes")
    return values - np.einsum("dqv,dvf->dqf", slopes, swings)


def port_currents(injection, quantities, frequencies):
    """Differential current of one fet at each of its ports: channel and charge parts over frequency.

    quantities holds the fet's (id, qd, qg, qs) phasors. A terminal puts into its node the frame's channel
    current out of the fet there, less the rate of change of its charge, times the fet's polarity.
    """
    omega = 2j * np.pi * np.asarray(frequencies, dtype=float)
    found = {}
    for terminal, port, side in injection.terminals:
        channel, charge = TERMINALS[terminal]
        scale = injection.fet.polarity * side / 2
        parts = found.setdefault(port, [0j, 0j])
        parts[0] = parts[0] + scale * channel * quantities[0]
        parts[1] = parts[1] - scale * omega * quantities[charge]
    return found


def shares(contributions, simulated):
    """Each contribution's share of the simulated phasor: its projection on it, over its magnitude squared."""
    simulated = complex(simulated)
    if not (np.isfinite(simulated) and abs(simulated) > 0):
        raise MeasureError(f"simulated product {simulated} is zero or not a number")
    contributions = np.asarray(contributions, dtype=complex)
    return np.real(contributions * np.conj(simulated)) / abs(simulated) ** 2


# Runs

@dataclass(frozen=True)
class Split:
    corner: str
    fcode: int
    qcode: int
    inputs: tuple
    outputs: tuple
    im3_dbc: float
    node_tones: tuple
    node: complex
    output: complex
    blocks: dict


def small_signal(bench, fets):
    """Transimpedances at PRODUCT from each port's source to node 1 and the output, and each fet's slopes."""
    session = bench.session
    for source in ("vip", "vin"):
        session.alter(source, 0.0, "acmag")

    # One save a device: ngspice cuts a long command line short without a word. The slopes are read
    # from an AC run, since an operating point alone leaves the capacitances at zero.
    nodes = NODES[0] + ("outp", "outn")
    session.command("save " + " ".join(f"v({node})" for node in nodes))
    for fet in fets:
        session.command("save " + " ".join(f"{fet.model}[{name}]" for row in SLOPES for name in row))

    impedances = {}
    for port in PORTS:
        session.alter(port.path, 1.0, "acmag")
        session.run(f"ac lin 1 {PRODUCT:.9g} {PRODUCT:.9g}")
        voltage = {node: complex(session.vector(f"v({node})")[0]) for node in nodes}
        impedances[port.name] = (voltage[nodes[0]] - voltage[nodes[1]], voltage["outp"] - voltage["outn"])
        session.alter(port.path, 0.0, "acmag")
    slopes = np.array([[[float(np.real(session.vector(f"{fet.model}[{name}]"))[0]) for name in row]
                        for row in SLOPES] for fet in fets])
    return impedances, slopes


def two_tone(corner, fcode, qcode, levels, fets):
    """One two-tone run: the output's intermodulation, the window, node 1 and the device records."""
    stimulus = Stimulus(tones=list(zip(TONES, levels)))
    bench = Bench(corner, stimulus)
    names = QUANTITIES + VOLTAGES
    try:
        bench.set_codes(fcode, qcode)
        for fet in fets:
            bench.session.command("save " + " ".join(f"{fet.model}[{name}]" for name in names))
        settled = stimulus.start + SETTLE
        time, nodes = bench.transient(STEP, settled + WINDOW, start=settled - 1e-6,
                                      nodes=("outp", "outn") + NODES[0])
        records = np.zeros((len(fets), len(names), time.size))
        for index, fet in enumerate(fets):
            for column, name in enumerate(names):
                vector = np.real(bench.session.vector(f"{fet.model}[{name}]"))
                if vector.size != time.size:
                    raise BenchError(f"{fet.model}[{name}] was not saved in the transient")
                records[index, column] = vector
    finally:
        bench.close()
    window = (settled, settled + WINDOW)
    products = measure.im3(time, nodes["outp"] - nodes["outn"], *TONES, *window)
    return products, time, nodes, records, window


@dataclass(frozen=True)
class Share:
    """A block's product at node 1 and at the output, complex, with the part its charges make.

    tone_left is what the linear part leaves of the block's current at the first tone, as a fraction.
    """
    node: complex
    node_charge: complex
    output: complex
    tone_left: float


def split(name, folder):
    corner = make_corner(name, folder)
    found = bench_devices(corner)
    fets = [injection.fet for injection in found]

    # our own trim search (outside CI), first levels, transimpedances and slopes at its codes
    probe = Bench(corner)
    try:
        result = probe.search()
        frequency, response = probe.response()
        gains = [abs(np.interp(tone, frequency, response)) for tone in TONES]
        impedances, slopes = small_signal(probe, fets)
    finally:
        probe.close()
    print(f"{name}: fcode {result.fcode}, qcode {result.qcode}, f0 {result.f0 / 1e6:.4f} MHz, "
          f"Q {result.q:.2f}", flush=True)

    runs = []

    def tones(levels):
        runs[:] = [two_tone(corner, result.fcode, result.qcode, levels, fets)]
        products = runs[0][0]
        print(f"two-tone run: inputs {levels[0] * 1e3:.4g} and {levels[1] * 1e3:.4g} mV, "
              f"outputs {products.a1 * 1e3:.4g} and {products.a2 * 1e3:.4g} mV", flush=True)
        return products.a1, products.a2

    levels = settle_levels(tones, [TARGET / gain for gain in gains], TARGET)
    products, time, nodes, records, window = runs[0]

    # phasors of node 1, the output and every device record
    frequencies = (TONES[0], TONES[1], PRODUCT)
    positive, negative = NODES[0]
    voltages = phasors(time, [nodes[positive] - nodes[negative], nodes["outp"] - nodes["outn"]],
                       frequencies, *window)
    device = phasors(time, records.reshape(-1, time.size), frequencies, *window)
    device = device.reshape(len(fets), len(QUANTITIES) + len(VOLTAGES), len(frequencies))
    quantities = device[:, :len(QUANTITIES)]
    remainder = nonlinear(quantities, device[:, len(QUANTITIES):], slopes)

    # each block's differential currents at its ports, carried to node 1 and the output
    labels = [block.label for block in BLOCKS]
    node, charge, output, left, whole = ({label: 0j for label in labels} for _ in range(5))
    for injection, total, rest in zip(found, quantities, remainder):
        label = injection.block
        currents = port_currents(injection, total, frequencies)
        for port, (channel, charges) in port_currents(injection, rest, frequencies).items():
            to_node, to_output = impedances[port]
            node[label] += to_node * (channel[2] + charges[2])
            charge[label] += to_node * charges[2]
            output[label] += to_output * (channel[2] + charges[2])
            left[label] += channel[0] + charges[0]
            whole[label] += currents[port][0][0] + currents[port][1][0]
    blocks = {label: Share(node=node[label], node_charge=charge[label], output=output[label],
                           tone_left=abs(left[label]) / abs(whole[label]) if abs(whole[label]) else 0.0)
              for label in labels}
    return Split(corner=name, fcode=result.fcode, qcode=result.qcode, inputs=tuple(levels.inputs),
                 outputs=(products.a1, products.a2), im3_dbc=products.im3_dbc,
                 node_tones=(abs(voltages[0, 0]), abs(voltages[0, 1])), node=complex(voltages[0, 2]),
                 output=complex(voltages[1, 2]), blocks=blocks)


def _dbc(product, tones):
    return 20 * np.log10(abs(product) / np.mean(tones))


def table(result):
    """Rows of the split: each block at node 1 (its charges' part apart) and at the output, the sum and the
    simulated product. Shares are projections on the simulated product, so they may be negative."""
    blocks = result.blocks
    node_sum = sum(share.node for share in blocks.values())
    charge_sum = sum(share.node_charge for share in blocks.values())
    output_sum = sum(share.output for share in blocks.values())
    width = max(len(label) for label in (*blocks, "sum of blocks")) + 2

    def row(label, node, charge, output):
        phase = np.degrees(np.angle(node) - np.angle(result.node))
        phase = (phase + 180) % 360 - 180
        node_share, charge_share = shares([node, charge], result.node)
        output_share = shares([output], result.output)[0]
        return (f"{label:<{width}}{abs(node) * 1e6:9.1f}{phase:+7.0f}{node_share * 100:+10.1f}"
                f"{charge_share * 100:+10.1f}{output_share * 100:+10.1f}")

    lines = [f"{'block':<{width}}{'uV':>9}{'deg':>7}{'node 1 %':>10}{'charge %':>10}{'output %':>10}"]
    lines += [row(label, share.node, share.node_charge, share.output) for label, share in blocks.items()]
    lines.append(row("sum of blocks", node_sum, charge_sum, output_sum))
    lines.append(row("simulated", result.node, 0j, result.output))
    return lines


def report(result):
    lines = [f"corner {result.corner}: fcode {result.fcode}, qcode {result.qcode}; inputs "
             f"{result.inputs[0] * 1e3:.4g} and {result.inputs[1] * 1e3:.4g} mV, output tones "
             f"{result.outputs[0] * 1e3:.4g} and {result.outputs[1] * 1e3:.4g} mV, im3 {result.im3_dbc:.2f} dBc",
             f"node 1: tones {result.node_tones[0] * 1e3:.2f} and {result.node_tones[1] * 1e3:.2f} mV, "
             f"product at {PRODUCT / 1e6:.2f} MHz {abs(result.node) * 1e6:.1f} uV "
             f"({_dbc(result.node, result.node_tones):.2f} dBc); output product {abs(result.output) * 1e6:.1f} uV",
             "left at the first tone after the linear part: " + ", ".join(
                 f"{label} {share.tone_left * 100:.2f}%" for label, share in result.blocks.items())]
    return lines + table(result)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m golf.im3_split",
                                     description="each block's share of the IM3 product at node 1")
    parser.add_argument("corner")
    parser.add_argument("--folder", type=Path, help="run folder (default build/im3_split/CORNER)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or ROOT / "build/im3_split" / arguments.corner
    try:
        result = split(arguments.corner, folder)
    except (BenchError, SpiceError, TrimError, Unstable, MeasureError) as error:
        print(f"im3_split failed: {error}", file=sys.stderr, flush=True)
        return 1
    print("\n".join(report(result)), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
