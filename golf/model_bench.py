"""The model's blocks measured where they sit, for the im3 and noise benches, and the bench of the
negative-conductance cells: python3 -m golf.model_bench negr, run by signoff.

The blocks are measured where they sit: the filter's blocks are wired as in golf, with floating
sources across node 1 and node 2 that hold each node's differential voltage while the CMFB sets
its common mode. The current through a hold is what the node's blocks draw.

A DC sweep of a hold needs gmin stepping at most points here, so each i(v) is traced in time
instead: the hold follows a slow triangle 0, +SPAN, 0, -SPAN, 0, and the rising and falling legs
are averaged at each voltage, which cancels the capacitive current and the bias loops' lag.
"""

import re
import sys

import numpy as np

from golf import measure, model
from golf.model import TONES, Block, ModelError, OddPolynomial, Resonator
from golf.ngspice import Session
from golf.testbench import (DEFAULT_FCODE, FBITS, NOISE_SWEEP, QBITS, ROOT, BenchError, bits, figure, finish_deck,
                            main, note, operating_nodes)

# fit range, differential, its grid step, and the triangle's leg
SPAN = 0.5
STEP = 0.005
LEG = 100e-6
LEG_STEP = 1e-6

# the negative conductance is read at full qcode, at the default fcode
FULL_QCODE = 2 ** QBITS - 1

NODE_2 = ("n2p", "n2n")
NODES = ("n1p", "n1n") + NODE_2
END = re.compile(r"^\.ends\b[^\n]*", re.MULTILINE | re.IGNORECASE)


def opened(text, name, nets, inner=None):
    """Subcircuit `name` again as NAME_nodes, with inner nets added to its ports.

    With inner, each instance of that subcircuit in it becomes one of INNER_nodes, and the nets of
    NODE_2 are added to the instance.
    """
    header = re.search(rf"^\.subckt\s+{name}\s[^\n]*(?:\n\+[^\n]*)*", text, re.MULTILINE | re.IGNORECASE)
    if header is None:
        raise BenchError(f"the netlist holds no {name}")
    end = END.search(text, header.end())
    if end is None:
        raise BenchError(f"{name} has no .ends")
    body = text[header.end():end.start()]
    if inner:
        body, count = re.subn(rf"^(X[^\n]*(?:\n\+[^\n]*)*?)\s+{inner}[ \t]*$",
                              rf"\1 {' '.join(NODE_2)} {inner}_nodes", body,
                              flags=re.MULTILINE | re.IGNORECASE)
        if count == 0:
            raise BenchError(f"{name} holds no instance of {inner}")
    for net in nets:
        if not re.search(rf"\s{net}(\s|$)", body, re.MULTILINE):
            raise BenchError(f"{name} has no net {net}")
    renamed = re.sub(name, f"{name}_nodes", header.group(0), count=1, flags=re.IGNORECASE)
    return f"{renamed} {' '.join(nets)}{body}.ends {name}_nodes\n"


def held_deck(corner, codes, nodesets=None, klu=True):
    """The filter with both nodes held; returns the deck's path.

    golf and golf_core come again with the nodes as ports, so the wiring is golf's own.
    """
    netlist = corner.netlist.read_text()
    netlist_path = corner.folder / "model_netlist.spice"
    netlist_path.write_text("\n".join([netlist, opened(netlist, "golf_core", NODE_2),
                                       opened((ROOT / "cells/golf.spice").read_text(), "golf", NODES,
                                              inner="golf_core")]))
    pins = [f"fcode{i}" for i in range(FBITS)] + [f"qcode{i}" for i in range(QBITS)]
    lines = ["* golf model bench: the filter, both nodes held",
             f".include {corner.header}",
             f".include {netlist_path}",
             f"Vdd vdd 0 dc {corner.vdd:.9g}",
             "Iref vdd iref dc 10u",
             f"Xdut vdd 0 inp inn outp outn vcm iref {' '.join(pins)} {' '.join(NODES)} golf_nodes",
             "Clp outp 0 2p",
             "Cln outn 0 2p",
             # the triangle, which a selector passes to one hold or the input
             f"Vramp ramp 0 dc 0 pwl(0 0 {LEG:.9g} {SPAN:.9g} {2 * LEG:.9g} 0 "
             f"{3 * LEG:.9g} {-SPAN:.9g} {4 * LEG:.9g} 0)",
             "Vsel1 sel1 0 dc 0",
             "Vsel2 sel2 0 dc 0",
             "Vseli seli 0 dc 0",
             # differential input around vcm through 500 ohm a side
             "Ecm cm 0 vcm 0 1",
             "Bip bi cm v = 0.5 * v(seli) * v(ramp)",
             "Vip ip bi dc 0 ac 0",
             "Ein in cm cm ip 1",
             "Rsp ip inp 500",
             "Rsn in inn 500",
             # the holds, and their currents as voltages for .noise
             "Vh1 n1p h1 dc 0 ac 0",
             "Bh1 h1 n1n v = v(sel1) * v(ramp)",
             "Vh2 n2p h2 dc 0 ac 0",
             "Bh2 h2 n2n v = v(sel2) * v(ramp)",
             "Hj1 j1 0 vh1 1",
             "Hj2 j2 0 vh2 1"]
    for pin, bit in zip(pins, bits(codes[0], FBITS) + bits(codes[1], QBITS)):
        lines.append(f"V{pin} {pin} 0 dc {bit * corner.vdd:.9g}")
    return finish_deck(lines, corner.folder / ("held_started.spice" if nodesets else "held.spice"),
                       nodesets, klu)


class HeldBench:
    """One ngspice session on the held deck."""

    def __init__(self, corner, codes, klu=True):
        self.corner = corner
        self.session = Session().start(("set ngbehavior=hsa", "set ng_nomodcheck"))
        self.session.source(held_deck(corner, codes, klu=klu))
        # Newton's method needs gmin stepping at every point from scratch; nodesets from one
        # operating point leave it a few iterations.
        self.session.run("op")
        self.session.source(held_deck(corner, codes, operating_nodes(self.session), klu=klu))

    def close(self):
        self.session.close()

    def set_qcode(self, qcode):
        for index, bit in enumerate(bits(qcode, QBITS)):
            self.session.alter(f"vqcode{index}", bit * self.corner.vdd)

    def _currents(self):
        """Each node's current into its blocks and the differential output."""
        return (-self.session.vector("vh1#branch"), -self.session.vector("vh2#branch"),
                self.session.vector("v(outp)") - self.session.vector("v(outn)"))

    def sweep(self, drive):
        """i(v) of the nodes and the output with one hold (sel1, sel2) or the input (seli) on the
        triangle, on a grid over +-SPAN."""
        for selector in ("vsel1", "vsel2", "vseli"):
            self.session.alter(selector, 1.0 if selector == "v" + drive else 0.0)
        self.session.command("save v(ramp) vh1#branch vh2#branch v(outp) v(outn)")
        self.session.run(f"tran {LEG_STEP:.9g} {4 * LEG:.9g} 0 {LEG_STEP:.9g}")
        time = np.real(self.session.vector("time"))
        ramp = np.real(self.session.vector("v(ramp)"))
        return triangle_curves(time, ramp, [np.real(values) for values in self._currents()])

    def admittance(self, source, frequency):
        """Node currents and output for a unit differential drive at one frequency."""
        for other in ("vh1", "vh2", "vip"):
            self.session.alter(other, 0.0, "acmag")
        self.session.alter(source, 0.5 if source == "vip" else 1.0, "acmag")
        self.session.run(f"ac lin 1 {frequency:.9g} {frequency:.9g}")
        return [complex(values[0]) for values in self._currents()]

    def noise(self, output):
        return self.session.noise(output, "vip", NOISE_SWEEP)


def triangle_curves(time, ramp, traces, span=SPAN, step=STEP, leg=LEG):
    """Traces taken along the triangle 0, +span, 0, -span, 0 (legs of `leg` seconds), as curves on
    a grid of `step` over +-span: at each voltage, the mean of the rising and the falling leg."""
    time = np.asarray(time, dtype=float)
    ramp = np.asarray(ramp, dtype=float)
    if time.ndim != 1 or time.shape != ramp.shape or not np.all(np.isfinite(ramp)):
        raise BenchError("the triangle's time and ramp differ in shape or hold NaN")
    if time[-1] < 4 * leg * (1 - 1e-9):
        raise BenchError(f"the triangle stops at {time[-1]:.6g} s, before its end at {4 * leg:.6g} s")
    grid = span * np.linspace(-1.0, 1.0, int(round(2 * span / step)) + 1)
    legs = [(time >= k * leg * (1 - 1e-9)) & (time <= (k + 1) * leg * (1 + 1e-9)) for k in range(4)]
    for k, points in enumerate(legs):
        reach = np.max(np.abs(ramp[points])) if np.any(points) else 0.0
        if np.count_nonzero(points) < span / step / 4 or reach < span * (1 - 1e-6):
            raise BenchError(f"leg {k + 1} of the triangle has too few points or misses {span:.6g} V")

    def along(points, values, at):
        order = np.argsort(ramp[points])
        return np.interp(at, ramp[points][order], values[points][order])

    positive = grid >= 0
    curves = []
    for values in traces:
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise BenchError("a trace differs in shape from the triangle or holds NaN")
        curve = np.empty_like(grid)
        for side, first, second in ((positive, 0, 1), (~positive, 2, 3)):
            curve[side] = 0.5 * (along(legs[first], values, grid[side]) + along(legs[second], values, grid[side]))
        curves.append(curve)
    return grid, curves


def _blocks(sweeps):
    """Each block's curve as (x, y) on x >= 0, from the sweeps at the trimmed and zero qcode."""
    x_in, (in1, _, _) = sweeps["seli"]
    x1, (self1, ota1, out) = sweeps["sel1"]
    x2, (ota2, self2, _) = sweeps["sel2"]
    _, (loss1, _, _) = sweeps["sel1_q0"]
    _, (_, loss2, _) = sweeps["sel2_q0"]
    # name: node drawn from, drive, curve
    return {"ota_in": (0, "vin", model.odd_part(x_in, in1)),
            "ota1": (1, "v1", model.odd_part(x1, ota1)),
            "ota2": (0, "v2", model.odd_part(x2, ota2)),
            "loss1": (0, "v1", model.odd_part(x1, loss1)),
            "nr2": (0, "v1", model.odd_part(x1, self1 - loss1)),
            "loss2": (1, "v2", model.odd_part(x2, loss2)),
            "nr1": (1, "v2", model.odd_part(x2, self2 - loss2)),
            "buffer": (None, "v1", model.odd_part(x1, out))}


def build(curves, orders, linear):
    """The resonator from the block curves at the given orders and the linear data at the tones."""
    blocks = []
    output = None
    for name, (node, drive, (x, y)) in curves.items():
        polynomial, _ = model.fit_odd(x, y, orders[name])
        if name == "buffer":
            output = OddPolynomial((linear["buffer_gain"],) + polynomial.coefficients[1:])
        else:
            blocks.append(Block(name, node, drive, polynomial))
    return Resonator(capacitance=linear["capacitance"], conductance=linear["conductance"],
                     input_conductance=linear["input_conductance"],
                     input_capacitance=linear["input_capacitance"], output=output, blocks=tuple(blocks))


def linear_part(held, frequency):
    """G and C of both nodes, the input's injection and the buffer's gain at one frequency."""
    w = 2 * np.pi * frequency
    j1a, j2a, out = held.admittance("vh1", frequency)
    j1b, j2b, _ = held.admittance("vh2", frequency)
    j1in, j2in, _ = held.admittance("vip", frequency)
    admittance = np.array([[j1a, j1b], [j2a, j2b]])
    injection = np.array([j1in, j2in])
    return {"conductance": admittance.real, "capacitance": admittance.imag / w,
            "input_conductance": injection.real, "input_capacitance": injection.imag / w,
            "buffer_gain": float(np.sign(out.real) * abs(out))}


def measure_blocks(corner, codes):
    """Sweeps at codes and at qcode 0, the linear part at the tones' centre."""
    held = HeldBench(corner, codes)
    sweeps = {drive: held.sweep(drive) for drive in ("seli", "sel1", "sel2")}
    held.set_qcode(0)
    sweeps["sel1_q0"] = held.sweep("sel1")
    sweeps["sel2_q0"] = held.sweep("sel2")
    held.set_qcode(codes[1])
    linear = linear_part(held, float(np.mean(TONES)))
    held.close()
    return _blocks(sweeps), linear


def noise_estimate(corner, codes):
    """The model's output noise from 1 to 3 MHz: the nodes' short-circuit current densities through the
    linear part of both nodes, with the output's own density with both nodes held."""
    held = HeldBench(corner, codes, klu=False)
    linear = linear_part(held, float(np.mean(TONES)))
    node1 = held.noise("v(j1)")
    node2 = held.noise("v(j2)")
    output = held.noise("v(outp,outn)")
    held.close()
    resonator = Resonator(capacitance=linear["capacitance"], conductance=linear["conductance"],
                          input_conductance=linear["input_conductance"],
                          input_capacitance=linear["input_capacitance"],
                          output=OddPolynomial((linear["buffer_gain"],)))
    density = resonator.noise_density(node1.freq, np.array([node1.output, node2.output]), output.output)
    return measure.noise_rms(node1.freq, density, 1e6, 3e6)


def model_im3(corner, codes, levels):
    """The model's IM3 at codes for the input levels of a transistor two-tone run, its resonator and
    its fit orders; prints the orders, gm and the model's f0 and Q."""
    curves, linear = measure_blocks(corner, codes)
    first = {name: model.lowest_order(*curve) for name, (_, _, curve) in curves.items()}

    def im3_of(orders):
        return build(curves, orders, linear).im3(levels).im3_dbc

    try:
        orders, predicted, history = model.settle_orders(first, im3_of)
        resonator = build(curves, orders, linear)
        resonance = resonator.resonance()
    except ModelError as error:
        raise BenchError(f"model: {error}") from None
    note("model IM3 as the orders rise: " + ", ".join(f"{value:.2f}" for value in history) + " dBc")
    for name in curves:
        figure(f"order_{name}", orders[name])
    figure("ota1_gm_us", abs(linear["conductance"][1, 0]) * 1e6, 4)
    figure("ota2_gm_us", abs(linear["conductance"][0, 1]) * 1e6, 4)
    figure("model_f0_mhz", resonance.f0 / 1e6, 5)
    figure("model_q", resonance.q, 4)
    return predicted, resonator, orders


def negr(corner):
    """Each golf_negr's conductance at full qcode, fitted where it sits at the default fcode."""
    held = HeldBench(corner, (DEFAULT_FCODE, FULL_QCODE))
    on = {drive: held.sweep(drive) for drive in ("sel1", "sel2")}
    held.set_qcode(0)
    off = {drive: held.sweep(drive) for drive in ("sel1", "sel2")}
    held.close()

    # per side: a device's share, which is twice the differential slope
    cancelled = {}
    for cell, drive, index in (("nr2", "sel1", 0), ("nr1", "sel2", 1)):
        x, currents = on[drive]
        x, curve = model.odd_part(x, currents[index] - off[drive][1][index])
        polynomial, _ = model.fit_odd(x, curve, model.lowest_order(x, curve))
        cancelled[cell] = -2 * polynomial.slope
        figure(f"{cell}_us", cancelled[cell] * 1e6, 4)
    figure("cancelled_us", least(cancelled.values()) * 1e6, 4)


def least(values):
    values = list(values)
    if not values:
        raise BenchError("no values to pick the least of")
    return min(values)


if __name__ == "__main__":
    if sys.argv[1:] != ["negr"]:
        print("usage: python3 -m golf.model_bench negr", file=sys.stderr)
        sys.exit(2)

    def guarded(corner):
        try:
            negr(corner)
        except ModelError as error:
            raise BenchError(f"model: {error}") from None

    main(guarded)
