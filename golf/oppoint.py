"""Operating points at the codes of our own trim search: python3 -m golf.oppoint, run by signoff.

The core is the schematic (benches/oppoints.toml), so every device keeps its instance name and falls
in a class by its cell and name. For each class we print the least saturation margin over its
conducting devices, and for each OTA its tail's current a finger against its diode's.
"""

import math
import numbers
import re
from dataclasses import dataclass, replace

import numpy as np

from golf.bench import SEGMENT_GATES
from golf.ngspice import SpiceError, spice_number
from golf.testbench import (FINE_BITS, LEVELS, QBITS, ROOT, Bench, BenchError, bits, figure, has_core, instance_nets,
                            main, note, print_trim, subcircuits)

# Device classes: class, subcircuit, instance name (a regular expression over the whole lower-case name)
CLASSES = (
    ("tail", "golf_ota", r"xt|xdt"),
    ("tail", "golf_ota_in", r"xt|xdt"),
    ("copy", "golf_ota", r"xc[mnck]"),
    ("replica", "golf_ota", r"xdc\d+"),
    ("replica", "golf_ota_in", r"xdc\d+"),
    ("load", "golf_ota", r"xl[pn]"),
    ("load", "golf_ota_in", r"xl[pn]"),
    ("qdac", "golf_negr", r"xq\d+|xdn|xpc|xpm"),
    ("cmfb", "golf_cmfb", r"x\w+"),
    ("pair", "golf_ota", r"x[ab]\d+"),
    ("pair", "golf_ota_in", r"x[ab]\d+"),
)
CLASS_NAMES = ("tail", "copy", "replica", "load", "qdac", "cmfb", "pair")

# Code buffers, the level decode and switches, in triode or off by design, and the input pair's lower
# devices, in triode under the upper ones of each series pair: not judged
SWITCHES = (
    ("golf_ota", r"x[ij][bt]\d+|xw\d+|xds\d+|x[su]f\d+|x[np]t[13][ab]"),
    ("golf_ota_in", r"x[ij][bt]\d+|xw\d+|xds\d+|x[su]f\d+|x[np]t[13][ab]|x[ab]\d+s"),
    ("golf_negr", r"x[kl][bt]\d+|xsq\d+|xdq\d+"),
)

# A pair segment and the diode replica's segment by their digit (segment k conducts on coarse levels k
# and above, segment 0 always; a diode device without a digit always), a DAC finger by its qcode bit
PAIR_SEGMENT = re.compile(r"x[ab](\d+)")
DIODE_SEGMENT = re.compile(r"xdc(\d+)")
QDAC_BIT = re.compile(r"xq(\d+)")
# source switches of the pair segments and the diode's cascode segments
SEGMENT_SWITCH = re.compile(r"x(?:w|ds)(\d+)")
SEGMENT_CELLS = ("golf_ota", "golf_ota_in")

# each OTA's tail and the diode that sets it
TAILS = {"golf_ota": ("xt", "xdt"), "golf_ota_in": ("xt", "xdt")}

# the bench deck's instance of golf
TOP = "golf"
TOP_PATH = "xdut"
PRIMITIVE = re.compile(r"sky130_fd_pr__\w+")
FET = re.compile(r"sky130_fd_pr__[np]fet\w*")

QUANTITIES = ("vds", "vdsat", "id")

# A judged device below this current may be switched off by a bit that the tables don't know: named.
IDLE = 1e-9


@dataclass(frozen=True)
class Device:
    """A fet of the schematic: its instance path in the bench, its subcircuit, name and netlist words."""
    path: str
    cell: str
    name: str
    model: str
    words: tuple

    @property
    def kind(self):
        return "pfet" if "pfet" in self.model else "nfet"

    def vector(self, quantity):
        return f"@m.{self.path}.m{self.model}[{quantity}]"


# Netlist

# The drawn core's wiring at each resonator node, by Magic's extraction: 0.79 to 0.81 pF on the
# core of commit 0ecb7c1. Without it the schematic leaves the low-R crossings at 1.62 V between levels.
NODE_WIRING = 0.8e-12
RESONATOR_NODES = ("n1p", "n1n", "n2p", "n2n")


def with_wiring(netlist):
    """The netlist with NODE_WIRING from each resonator node to vss inside the schematic golf_core."""
    end = re.compile(r"^\.ends\s+golf_core\s*$", re.M | re.I)
    found = end.findall(netlist)
    if len(found) != 1:
        raise BenchError(f"{len(found)} ends of golf_core in the netlist, not one")
    caps = "".join(f"Cwiring_{node} {node} vss {NODE_WIRING!r}\n" for node in RESONATOR_NODES)
    return end.sub(lambda match: caps + match.group(0), netlist)


def schematic_cells(netlist):
    """Subcircuits of the bench: the netlist that signoff wrote, with golf_core as a schematic, and the
    levels above it from cells/."""
    if not has_core(netlist):
        raise BenchError("the netlist holds no golf_core: list it as a library cell, from cells/")
    cells = subcircuits(netlist)
    if not any(instance_nets(words)[1] == "golf_ota" for words in cells["golf_core"][1]):
        raise BenchError("the netlist's golf_core holds no golf_ota: it is extracted, and this bench "
                         "names devices by the schematic")
    for level in LEVELS:
        if level.endswith("golf_core.spice"):
            continue
        for name, cell in subcircuits((ROOT / level).read_text()).items():
            cells.setdefault(name, cell)
    return cells


def devices(cells, top=TOP, prefix=TOP_PATH):
    """Every fet under top, with its instance path below prefix."""
    if top not in cells:
        raise BenchError(f"no subcircuit {top}")
    found = []
    for words in cells[top][1]:
        _, cell = instance_nets(words)
        path = f"{prefix}.{words[0]}"
        if cell in cells:
            found += devices(cells, cell, path)
        elif FET.fullmatch(cell):
            found.append(Device(path, top, words[0], cell, tuple(words)))
        elif not PRIMITIVE.fullmatch(cell):
            raise BenchError(f"{path} is an instance of {cell}, which the netlist does not define")
    return found


def classify(cell, name):
    """The class of a device, "switch", or None for a device in no table."""
    classes = [kind for kind, where, pattern in CLASSES if where == cell and re.fullmatch(pattern, name)]
    if len(classes) > 1:
        raise BenchError(f"{cell} {name} falls in {' and '.join(classes)}")
    if classes:
        return classes[0]
    if any(where == cell and re.fullmatch(pattern, name) for where, pattern in SWITCHES):
        return "switch"
    return None


def check_segments(cells, segment_gates=SEGMENT_GATES):
    """Each segment's switch (a pair segment's XW, a diode replica segment's XDS) must be gated by the
    level decode's net of its segment, as the bench reads the levels."""
    for cell in SEGMENT_CELLS:
        if cell not in cells:
            raise BenchError(f"the schematic holds no {cell}")
        for words in cells[cell][1]:
            match = SEGMENT_SWITCH.fullmatch(words[0])
            if not match:
                continue
            segment = match.group(1)
            if segment not in segment_gates:
                raise BenchError(f"{cell} {words[0]}: segment {segment} has no level in the bench")
            gate = instance_nets(words)[0][1]
            if gate != segment_gates[segment]:
                raise BenchError(f"{cell} {words[0]} has its gate on {gate}, not on {segment_gates[segment]}: "
                                 "the netlist's level decode is not the bench's")


def conducting(kind, name, fcode, qcode, segment_gates=SEGMENT_GATES, fine_bits=FINE_BITS, qbits=QBITS):
    """Whether the codes give a device of a class its current: pair segments and the diode replica's
    segments by the coarse level (segment k on levels k and above), DAC fingers by their qcode bit,
    every other device always."""
    if kind == "qdac":
        match = QDAC_BIT.fullmatch(name)
        if match is None:
            return True
        index = int(match.group(1))
        if index >= qbits:
            raise BenchError(f"DAC finger {name} has no qcode bit: qcode has {qbits}")
        return bool(bits(qcode, qbits)[index])
    if kind == "pair":
        match = PAIR_SEGMENT.fullmatch(name)
        if match is None:
            raise BenchError(f"pair device {name} names no segment")
    elif kind == "replica":
        match = DIODE_SEGMENT.fullmatch(name)
        if match is None:
            return True
    else:
        return True
    segment = str(int(match.group(1)))
    if segment == "0":
        return True
    if segment not in segment_gates:
        raise BenchError(f"segment {segment} ({name}) has no level in the bench")
    return fcode >> fine_bits >= int(segment)


def fingers(words):
    """Fingers (nf times m), width a finger and length of a device line; w is the width of the nf
    fingers, and m copies them."""
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    try:
        nf = int(parameters.get("nf", "1"))
        copies = int(parameters.get("m", "1"))
        width = spice_number(parameters["w"])
        length = spice_number(parameters["l"])
    except (KeyError, ValueError, SpiceError):
        raise BenchError(f"{words[0]}: no whole number of fingers, or no w and l: {' '.join(words)}") from None
    if nf < 1 or copies < 1 or width <= 0 or length <= 0:
        raise BenchError(f"{words[0]}: {nf} fingers, m = {copies}, of {width:g} by {length:g}")
    return nf * copies, width / nf, length


def tail_pairs(found):
    """(OTA path, tail, diode) of each OTA among the devices; the two must share their finger."""
    otas = {}
    for device in found:
        if device.cell in TAILS and device.name in TAILS[device.cell]:
            ota = device.path.rsplit(".", 1)[0]
            otas.setdefault(ota, {})[device.name] = device
    pairs = []
    for ota, named in sorted(otas.items()):
        tail_name, diode_name = TAILS[next(iter(named.values())).cell]
        if tail_name not in named or diode_name not in named:
            raise BenchError(f"{ota} lacks its tail {tail_name} or its diode {diode_name}")
        tail, diode = named[tail_name], named[diode_name]
        _, tail_width, tail_length = fingers(tail.words)
        _, diode_width, diode_length = fingers(diode.words)
        if not (math.isclose(tail_width, diode_width) and math.isclose(tail_length, diode_length)):
            raise BenchError(f"{ota}: tail fingers of {tail_width:g}/{tail_length:g} against diode fingers of "
                             f"{diode_width:g}/{diode_length:g}, so their currents don't compare finger for finger")
        pairs.append((ota, tail, diode))
    if not pairs:
        raise BenchError("no OTA tail found")
    return pairs


# Figures

def value(values, name):
    """A saved operating-point value: missing, not a number or not finite fails."""
    if name not in values:
        raise BenchError(f"no saved value {name}")
    number = values[name]
    if isinstance(number, bool) or not isinstance(number, numbers.Real) or not math.isfinite(number):
        raise BenchError(f"saved value {name} is {number!r}, not a finite number")
    return float(number)


def margin(vds, vdsat):
    """Saturation margin vds - vdsat (V), on magnitudes, so either sign convention of a pfet reads the same."""
    return abs(vds) - abs(vdsat)


def class_margins(judged, values):
    """Least margin of each class: {class: (margin in V, Device)}, judged as (class, Device) pairs."""
    margins = {}
    for kind, device in judged:
        entry = (margin(value(values, device.vector("vds")), value(values, device.vector("vdsat"))), device)
        if kind not in margins or entry[0] < margins[kind][0]:
            margins[kind] = entry
    return margins


def ratio_error(tail_id, tail_fingers, diode_id, diode_fingers):
    """Tail current a finger against the diode's, less 1."""
    for current in (tail_id, diode_id):
        if not math.isfinite(current):
            raise BenchError(f"current {current!r} is not a number")
    if tail_fingers < 1 or diode_fingers < 1:
        raise BenchError(f"{tail_fingers} tail and {diode_fingers} diode fingers")
    if diode_id == 0 or tail_id * diode_id < 0:
        raise BenchError(f"tail current {tail_id:.4g} A against diode current {diode_id:.4g} A")
    return (tail_id / tail_fingers) / (diode_id / diode_fingers) - 1


def tail_errors(pairs, values):
    """(error, OTA path) of each OTA's tail against its diode."""
    errors = []
    for ota, tail, diode in pairs:
        errors.append((ratio_error(value(values, tail.vector("id")), fingers(tail.words)[0],
                                   value(values, diode.vector("id")), fingers(diode.words)[0]), ota))
    return errors


def furthest(errors):
    """The (error, name) pair furthest from zero, its sign kept."""
    if not errors:
        raise BenchError("no tail ratio")
    return max(errors, key=lambda pair: abs(pair[0]))


# Bench

def judged_devices(found, fcode, qcode, segment_gates=SEGMENT_GATES, fine_bits=FINE_BITS):
    """(class, Device) of every conducting device in a class, the devices switched off, and the fets of
    the classes' cells in no table."""
    judged, off, unclassed = [], [], []
    cells = {cell for _, cell, _ in CLASSES}
    for device in found:
        kind = classify(device.cell, device.name)
        if kind in CLASS_NAMES:
            if conducting(kind, device.name, fcode, qcode, segment_gates, fine_bits):
                judged.append((kind, device))
            else:
                off.append(device.path)
        elif kind is None and device.cell in cells:
            unclassed.append(f"{device.cell} {device.name}")
    missing = [kind for kind in CLASS_NAMES if kind not in {kind for kind, _ in judged}]
    if missing:
        raise BenchError("no conducting device in class " + ", ".join(missing) + ": the table matches no device")
    return judged, off, sorted(set(unclassed))


def oppoint(corner):
    cells = schematic_cells(corner.netlist.read_text())
    found = devices(cells)
    check_segments(cells)
    pairs = tail_pairs(found)

    # the trim on the schematic with the drawn core's wiring, so that it lands where the drawn core's does
    wired = corner.folder / "cells_wired.spice"
    wired.write_text(with_wiring(corner.netlist.read_text()))
    note(f"the schematic core with {NODE_WIRING * 1e12:g} pF of wiring at each resonator node")
    bench = Bench(replace(corner, netlist=wired))
    try:
        result = bench.search()
        print_trim(result)
        judged, off, unclassed = judged_devices(found, result.fcode, result.qcode)
        saved = {device for _, device in judged} | {device for _, tail, diode in pairs for device in (tail, diode)}
        for device in sorted(saved, key=lambda device: device.path):
            bench.session.command("save " + " ".join(device.vector(quantity) for quantity in QUANTITIES))
        bench.session.run("op")
        values = {}
        for device in saved:
            for quantity in QUANTITIES:
                data = np.real(bench.session.vector(device.vector(quantity)))
                if len(data) != 1:
                    raise BenchError(f"{device.vector(quantity)} holds {len(data)} values, not one")
                values[device.vector(quantity)] = float(data[0])
    finally:
        bench.close()

    if off:
        note(f"off at fcode {result.fcode}, qcode {result.qcode}, not judged: " + ", ".join(off))
    if unclassed:
        note("in no class, not judged: " + ", ".join(unclassed))
    note(f"{len(judged)} devices judged for saturation")
    idle = [device.path for _, device in judged if abs(value(values, device.vector("id"))) < IDLE]
    if idle:
        note(f"judged at under {IDLE * 1e9:g} nA: " + ", ".join(idle))

    margins = class_margins(judged, values)
    for kind in CLASS_NAMES:
        least, device = margins[kind]
        current = abs(value(values, device.vector("id")))
        note(f"least {kind} margin: {least * 1e3:.1f} mV, {device.path} at {current * 1e6:.3g} uA")
        figure(f"{kind}_margin_mv", least * 1e3, 4)

    errors = tail_errors(pairs, values)
    for (error, ota), (_, tail, diode) in zip(errors, pairs):
        note(f"{ota}: tail {abs(value(values, tail.vector('id'))) * 1e6:.2f} uA on {fingers(tail.words)[0]} fingers, "
             f"diode {abs(value(values, diode.vector('id'))) * 1e6:.3f} uA on {fingers(diode.words)[0]}: "
             f"{error * 100:+.2f}%")
    figure("tail_ratio_error_pct", furthest(errors)[0] * 100, 4)


if __name__ == "__main__":
    main(oppoint)
