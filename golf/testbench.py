"""The test bench around the whole filter, shared by the command benches."""

import os
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from golf import measure, trim
from golf.ngspice import Session, SpiceError

ROOT = Path(__file__).resolve().parent.parent
FBITS = 8
FINE_BITS = 6
# a fine step, a share of the tail current
FINE_STEPS = 88
# Each coarse level's top, its highest legal fine code, level 0 first: fixed in the design and shared
# by the trim and the tuning loop. At tt the trim lands on level 2 at fine 40; its top of 45 holds the
# supply within 235 uA at any code of that level, and level 1's top of 50 keeps tt off level 1, where
# the top fine codes would take 250 uA, and ff_hot too, where the noise row leaves no room for them.
LEVEL_TOPS = (63, 50, 45, 63)
# default codes, the trim at tt with the core extracted
DEFAULT_FCODE = 168
DEFAULT_QCODE = 3
QBITS = 5
RAMP = 5e-6
KICK = 1e-6
SWEEP = "ac dec 400 500k 6meg"
NOISE_SWEEP = "lin 401 0.9meg 3.1meg"

# Nets that a code swings from rail to rail (code pins and buffers, switch gates, the sources of
# switched segments), and the supply: no nodeset may hold them.
SWITCHED = re.compile(r"(^|[._])(vdd|[fq]\d+b?|[fq]code\d|bit_\w+|[ptlcqr]g\d|s[12])$")

# the two resonator nodes inside golf; node 1 reaches outp and outn through followers
NODES = (("xdut.n1p", "xdut.n1n"), ("xdut.xcore.n2p", "xdut.xcore.n2n"))

# A mismatch sample has a few mV of offset; a latched cross-coupled pair has hundreds.
LATCHED = 0.1

# The block levels above the listed leaves, which signoff does not write out.
LEVELS = ("cells/golf_core.spice", "cells/golf.spice")
CORE_SUBCKT = re.compile(r"^\.subckt\s+golf_core\s", re.MULTILINE | re.IGNORECASE)


class BenchError(RuntimeError):
    """A bench that can't give its figures."""


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    seed: str

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                 "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
        corner = cls(name=os.environ["SIGNOFF_CORNER"],
                     vdd=float(os.environ["SIGNOFF_VDD"]),
                     temp=float(os.environ["SIGNOFF_TEMP"]),
                     header=Path(os.environ["SIGNOFF_HEADER"]),
                     netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                     folder=Path(os.environ["SIGNOFF_DIR"]),
                     seed=os.environ.get("SIGNOFF_SEED", ""))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise BenchError(f"missing file {path}")
        return corner


@dataclass
class Stimulus:
    """Transient input: differential tones and an optional differential kick.

    With ramp, the supply and the reference current rise from zero in RAMP;
    without, the transient starts from the operating point. Tones are
    (frequency, differential peak) pairs, starting when the stimulus starts.
    A kick holds the input at kick volts (differential) until then and steps
    to zero, so the differential mode is excited.
    """
    tones: list = field(default_factory=list)
    kick: float = 0.0
    ramp: bool = False

    @property
    def start(self):
        return RAMP if self.ramp else KICK


def bits(code, count):
    if not 0 <= code < 2 ** count:
        raise BenchError(f"code {code} does not fit {count} bits")
    return [(code >> index) & 1 for index in range(count)]


def _number(value):
    return f"{float(value):.9g}"


def _side(name, sign, stimulus):
    """Series sources of one input side, from the common mode to the source resistor."""
    lines = []
    node = "cm"
    start = stimulus.start
    if stimulus.kick:
        level = sign * stimulus.kick / 2
        lines.append(f"Vk{name} k{name} {node} dc 0 pwl(0 {_number(level)} {_number(start)} "
                     f"{_number(level)} {_number(start + 10e-9)} 0)")
        node = f"k{name}"
    for index, (frequency, peak) in enumerate(stimulus.tones):
        lines.append(f"Vt{name}{index} t{name}{index} {node} dc 0 "
                     f"sin(0 {_number(sign * peak / 2)} {_number(frequency)} {_number(start)})")
        node = f"t{name}{index}"
    lines.append(f"Vi{name} i{name} {node} dc 0 ac {_number(0.5 * sign)}")
    lines.append(f"Rs{name} i{name} in{name} 500")
    return lines


def has_core(text):
    """Whether a netlist text defines golf_core (signoff lists it once the core is drawn)."""
    return CORE_SUBCKT.search(text) is not None


def deck(corner, stimulus=None, netlist=None, nodesets=None, klu=True):
    """Write the bench deck into the run folder and return its path.

    netlist replaces the corner's netlist with another text (the stability
    bench breaks the CMFB loops in a copy). golf_core comes from the
    netlist where it is there, else from cells/. nodesets maps node names
    to voltages that start every operating point. klu selects ngspice's
    KLU solver, which is faster on the extracted core but breaks .noise.
    """
    stimulus = stimulus or Stimulus()
    netlist_path = corner.netlist
    if netlist is not None:
        netlist_path = corner.folder / "netlist_bench.spice"
        netlist_path.write_text(netlist)
    lines = ["* golf command bench",
             f".include {corner.header}",
             f".include {netlist_path}"]
    core_listed = has_core(netlist_path.read_text())
    for level in LEVELS:
        if core_listed and level.endswith("golf_core.spice"):
            continue
        lines.append(f".include {ROOT / level}")

    # supply and reference, ramped together or steady
    vdd = _number(corner.vdd)
    if stimulus.ramp:
        lines += [f"Vdd vdd 0 dc {vdd} pwl(0 0 {_number(RAMP)} {vdd})",
                  f"Iref vdd iref dc 10u pwl(0 0 {_number(RAMP)} 10u)"]
    else:
        lines += [f"Vdd vdd 0 dc {vdd}", "Iref vdd iref dc 10u"]

    # source, 500 ohm a side, common mode from vcm
    lines.append("Ecm cm 0 vcm 0 1")
    lines += _side("p", 1, stimulus)
    lines += _side("n", -1, stimulus)

    # ADC sampling capacitors
    lines += ["Clp outp 0 2p", "Cln outn 0 2p"]

    # static codes, following the supply during its ramp
    pins = []
    for prefix, count in (("fcode", FBITS), ("qcode", QBITS)):
        for index in range(count):
            pin = f"{prefix}{index}"
            lines.append(f"B{pin} {pin} 0 v = v(vdd)*v(bit_{pin})")
            lines.append(f"Vbit_{pin} bit_{pin} 0 dc 0")
            pins.append(pin)

    lines.append("Xdut vdd 0 inp inn outp outn vcm iref " + " ".join(pins) + " golf")
    return finish_deck(lines, corner.folder / ("bench_started.spice" if nodesets else "bench.spice"),
                       nodesets, klu)


def finish_deck(lines, path, nodesets, klu):
    """Options, nodesets and the end of a deck; writes it to path and returns path."""
    # The shunt (0.1 nS a node, far below any loss here) ties the floating sources of switched-off
    # segments.
    lines = lines + [".options rshunt=1e10"]
    if klu:
        lines.append(".options klu")
    lines += nodeset_lines(nodesets)
    lines.append(".end")
    path.write_text("\n".join(lines) + "\n")
    return path


def nodeset_lines(nodesets):
    """.nodeset lines, six nodes a line."""
    names = sorted(nodesets or {})
    return [".nodeset " + " ".join(f"v({name})={_number(nodesets[name])}" for name in names[first:first + 6])
            for first in range(0, len(names), 6)]


def operating_nodes(session):
    """Node voltages of the last operating point, less the supply and the nets a code swings."""
    return {name: float(np.real(session.vector(name))[0])
            for name in session.vectors()
            if "#" not in name and not name.startswith("@") and not SWITCHED.search(name)}


def response(session, strict_op=False):
    """Differential AC response of a bench deck from the source to outp-outn; with strict_op an
    operating point from ngspice's transient fallback raises FallbackError."""
    session.run(SWEEP, strict_op=strict_op)
    frequency = np.real(session.vector("frequency"))
    output = session.vector("v(outp)") - session.vector("v(outn)")
    source = session.vector("v(ip)") - session.vector("v(in)")
    return frequency, output / source


class Bench:
    """One ngspice session on the bench deck."""

    def __init__(self, corner, stimulus=None, netlist=None, klu=True):
        self.corner = corner
        self.session = Session().start(("set ngbehavior=hsa", "set ng_nomodcheck"))
        stimulus = stimulus or Stimulus()
        self.stimulus, self.netlist, self.klu = stimulus, netlist, klu
        self.deck = deck(corner, stimulus, netlist, klu=klu)
        self.session.source(self.deck)

        # From scratch, Newton's method rarely converges here and gmin stepping takes seconds.
        # One such operating point at codes 0 starts every later one through nodesets, which
        # leaves Newton's method a few iterations. A ramped deck needs none: its transient
        # starts from a dead supply.
        if not stimulus.ramp:
            self.set_codes(0, 0)
            self.session.run("op")
            nodesets = operating_nodes(self.session)
            # a circuit left loaded slows the next source
            self.session.remove_circuit()
            self.session.source(deck(corner, stimulus, netlist, nodesets, klu=klu))

    def close(self):
        self.session.close()

    def restart(self, fcode, qcode):
        """Load the deck again with the operating point at these codes as its nodesets, which start
        Newton's method near codes where those of codes 0 no longer do."""
        self.set_codes(fcode, qcode)
        self.session.run("op", strict_op=True)
        nodesets = operating_nodes(self.session)
        self.session.remove_circuit()
        self.session.source(deck(self.corner, self.stimulus, self.netlist, nodesets, klu=self.klu))

    def set_codes(self, fcode, qcode):
        for prefix, code, count in (("fcode", fcode, FBITS), ("qcode", qcode, QBITS)):
            for index, bit in enumerate(bits(code, count)):
                self.session.alter(f"vbit_{prefix}{index}", float(bit))

    def response(self, strict_op=False):
        return response(self.session, strict_op)

    def latched(self, strict_op=False):
        """Whether the DC point holds a differential offset that only a latch can make."""
        self.session.run("op", strict_op=strict_op)
        for positive, negative in NODES:
            offset = self.session.vector(f"v({positive})") - self.session.vector(f"v({negative})")
            if abs(float(np.real(offset[0]))) > LATCHED:
                return True
        return False

    def resonance(self, fcode, qcode, strict_op=False):
        """f0, Q and gain at the codes; with strict_op an operating point that only ngspice's
        transient fallback found raises FallbackError."""
        self.set_codes(fcode, qcode)
        if self.latched(strict_op):
            raise trim.Unstable(f"DC point latched at fcode {fcode}, qcode {qcode}")
        return measure.ac_peak(*self.response(strict_op))

    def search(self):
        """The trim search on this deck, for runs outside CI that find their own codes; the session
        is left at the codes found."""
        result = trim.search(self.resonance, coarse_bits=FBITS - FINE_BITS, fine_bits=FINE_BITS,
                             qbits=QBITS, tops=LEVEL_TOPS)
        self.set_codes(result.fcode, result.qcode)
        return result

    def transient(self, step, stop, start=0.0, nodes=("outp", "outn")):
        self.session.command("save " + " ".join(f"v({node})" for node in nodes) + " i(vdd)")
        self.session.run(f"tran {_number(step)} {_number(stop)} {_number(start)} {_number(step)}")
        time = np.real(self.session.vector("time"))
        return time, {node: np.real(self.session.vector(f"v({node})")) for node in nodes}


# Netlists

def statements(text):
    """Lines of a netlist, continuations joined, comments dropped, lower case."""
    joined = []
    for line in text.lower().split("\n"):
        line = line.split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BenchError(f"continuation with nothing to continue: {line!r}")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subcircuits(text):
    """Ports and instance lines of every subcircuit in a netlist text, by name."""
    cells = {}
    current = None
    for statement in statements(text):
        words = statement.split()
        if words[0] == ".subckt":
            if current is not None:
                raise BenchError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            cells[current][1].append(words)
    return cells


def instance_nets(words):
    """Nets and cell of an instance line."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise BenchError(f"instance {words[0]} names no cell")
    return names[:-1], names[-1]


def figure(name, value, digits=6):
    """Print one figure in the form signoff reads."""
    if not np.isfinite(value):
        raise BenchError(f"{name} is not a number")
    print(f"{name} = {value:.{digits}g}", flush=True)


def note(text):
    """Print a line that is not a figure."""
    print(text.replace("=", ":"), flush=True)


def print_trim(result, prefix=""):
    """A trim search's codes and figures, each name behind prefix."""
    note(f"trim search: fcode {result.fcode}, qcode {result.qcode}, {result.calls} AC sweeps; "
         "native Q and the f0 range are read at qcode 0")
    figure(prefix + "fcode", result.fcode)
    figure(prefix + "qcode", result.qcode)
    figure(prefix + "native_q", result.native_q, 4)
    for level in result.refused:
        note(f"coarse level {level} refused: its native Q or its Q trim falls short of the window")
    for level in result.skipped:
        note(f"coarse level {level} left out: its ends could not be measured at qcode 0")
    figure(prefix + "f0_low_mhz", result.f0_low / 1e6, 5)
    figure(prefix + "f0_high_mhz", result.f0_high / 1e6, 5)


def main(body):
    """Run a bench body with the corner from signoff; any failure exits non-zero. The process's CPU
    time, ngspice's included, is printed at the end."""
    try:
        corner = Corner.from_environment()
        body(corner)
        usage = resource.getrusage(resource.RUSAGE_SELF)
        note(f"CPU time of this run: {usage.ru_utime + usage.ru_stime:.1f} s")
    except (BenchError, SpiceError, trim.TrimError, trim.Unstable, measure.MeasureError) as error:
        print(f"bench failed: {error}".replace("=", ":"), file=sys.stderr, flush=True)
        sys.exit(1)
