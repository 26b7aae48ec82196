"""The yield bench: one mismatch sample at the table's codes, python3 -m golf.mismatch, run by signoff."""

from dataclasses import dataclass

import numpy as np

from golf import codes, measure
from golf.measure import MeasureError
from golf.ngspice import Session
from golf.testbench import (DEFAULT_FCODE, DEFAULT_QCODE, FBITS, LATCHED, NODES, QBITS, RAMP, SWITCHED,
                            BenchError, Stimulus, bits, deck, figure, main, note, response)
from golf.trim import Unstable

OUTPUTS = ("outp", "outn")
PAIRS = NODES + (OUTPUTS,)

# ramp transient, six microseconds past the ramp: with the CMFB retuned for the loads' gate line, the
# resonator common modes still moved by about 0.7 V one microsecond after the ramp at ss_cold, and by
# about 1.5 mV after six
RAMP_END = RAMP + 6e-6
RAMP_STEP = 100e-9

# Most samples lie within a few mV of their operating point at the ramp's end. One this far from it,
# in a pair's difference or common mode, may not power up there: at ss_cold a few samples' common
# modes still settle for up to 15 us after the ramp, and the kick from the ramp shows where they go.
MOVED = 0.025

# Above this |Q| the -3 dB band spans four points of the sweep (400 a decade) or fewer, so Q rests
# on a fit through a handful of points and its sign on the phase between neighbours, and the
# resonator sits so near the edge that what a kick does is the better judge.
Q_CLEAR = 40.0

Q_LOW = 7.0
Q_HIGH = 14.0

# differential kick; ringing judged over 15 us from 10 us after it
KICK_VOLTS = 0.02
KICK_SETTLE = 10e-6
KICK_WINDOW = 15e-6
KICK_STEP = 10e-9
RINGING_LIMIT = 1e-3

# Mismatch moves the resonator's and the outputs' nodes by mV; the same circuit solved twice from
# the same start moves none this far.
NOMINAL = 1e-4


@dataclass(frozen=True)
class Outcome:
    offset: float
    resonance: measure.Resonance = None
    ringing: measure.Ringing = None
    passed: bool = False
    reason: str = ""


# Node voltages

def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BenchError(f"{name} is not a number ({value!r})") from None
    if not np.isfinite(number):
        raise BenchError(f"{name} is {number}")
    return number


def _voltage(nodes, name):
    if name not in nodes:
        raise BenchError(f"no voltage of node {name}")
    return _finite(f"voltage of node {name}", nodes[name])


def difference(nodes, pair):
    positive, negative = (_voltage(nodes, name) for name in pair)
    return positive - negative


def common_mode(nodes, pair):
    positive, negative = (_voltage(nodes, name) for name in pair)
    return (positive + negative) / 2


def largest_offset(nodes, pairs=NODES):
    """Largest difference across a node pair, by size (V)."""
    return max(abs(difference(nodes, pair)) for pair in pairs)


def largest_move(before, after, pairs=PAIRS):
    """Largest change of a pair's difference or common mode from one set of node voltages to another (V)."""
    return max(max(abs(difference(after, pair) - difference(before, pair)),
                   abs(common_mode(after, pair) - common_mode(before, pair)))
               for pair in pairs)


def largest_change(first, second, names):
    """Largest change of the named node voltages from one set to another (V)."""
    if not names:
        raise BenchError("no node named to compare")
    return max(abs(_voltage(second, name) - _voltage(first, name)) for name in names)


def settled_offset(time, differential, start):
    """Mean of a record from start to its end."""
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if time.ndim != 1 or time.shape != differential.shape:
        raise BenchError(f"time and record differ in shape ({time.shape} and {differential.shape})")
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise BenchError(f"no record after {start * 1e6:.4g} us to take the offset from")
    if not np.all(np.isfinite(differential[after])):
        raise BenchError("the record holds NaN or infinity")
    span = time[after][-1] - time[after][0]
    if not span > 0:
        raise BenchError(f"the record after {start * 1e6:.4g} us spans no time")
    return float(np.trapezoid(differential[after], time[after]) / span)


# Judgement

def unclear(resonance, move):
    """Why the AC reading can't judge the sample alone, or an empty string when it can.

    resonance is None where the AC response gave no reading; move is how far the operating point
    lies from the ramp's end (V).
    """
    move = _finite("the move from the ramp's end", move)
    if move > MOVED:
        return (f"the operating point lies {move * 1e3:.1f} mV from the ramp's end, so the AC reading "
                "may be of a state the part does not power up in")
    if resonance is None:
        return "the AC response gives no Q"
    q = _finite("Q", resonance.q)
    if abs(q) > Q_CLEAR:
        return f"|Q| {abs(q):.4g} lies above {Q_CLEAR:g}, too near the edge for the phase to settle stability"
    return ""


def passes(resonance, ringing=None):
    """Q from 7 to 14 and stable: Q positive, and a kick that decays under 1 mV where one ran."""
    if resonance is None:
        return False
    q = _finite("Q", resonance.q)
    if not Q_LOW <= q <= Q_HIGH:
        return False
    if ringing is None:
        return True
    growth = _finite("growth", ringing.growth)
    peak = _finite("ringing", ringing.peak)
    return growth < 1 and peak < RINGING_LIMIT


# Simulation

class Sample:
    """One ngspice session on the decks of a mismatch sample at fixed codes."""

    def __init__(self, corner, fcode, qcode):
        self.corner = corner
        self.codes = (("fcode", bits(fcode, FBITS)), ("qcode", bits(qcode, QBITS)))
        self.session = Session().start(("set ngbehavior=hsa", "set ng_nomodcheck"))
        self.steady = None

    def close(self):
        self.session.close()

    def _set_codes(self):
        for prefix, values in self.codes:
            for index, bit in enumerate(values):
                self.session.alter(f"vbit_{prefix}{index}", float(bit))

    def _source(self, path):
        # No circuit is used again once the next is sourced, and one left loaded doubles the
        # next source's cost (most of it in the kernel, mapping fresh memory).
        if self.session.circuits:
            self.session.remove_circuit()
        self.session.source(path)
        self._set_codes()

    def _deck(self, stimulus, nodesets, name):
        """Write a bench deck under its own name in the run folder."""
        return deck(self.corner, stimulus, nodesets=nodesets).replace(self.corner.folder / name)

    def _nodes(self, index):
        """Node voltages at one point of the current plot, less the supply and the nets a code swings."""
        return {name: float(np.real(self.session.vector(name))[index])
                for name in self.session.vectors()
                if name != "time" and "#" not in name and not name.startswith("@") and not SWITCHED.search(name)}

    def ramp(self):
        """Node voltages at the end of a ramp of the supply and the reference from zero."""
        self._source(self._deck(Stimulus(ramp=True), None, "yield_ramp.spice"))
        self.session.run(f"tran {RAMP_STEP:.9g} {RAMP_END:.9g}")
        return self._nodes(-1)

    def operating_point(self, ends):
        """The operating point of steady supplies, started from the node voltages given.

        The deck carries the kick's sources, which are at zero here, so that a kicked transient
        can run on the same deck.
        """
        self.steady = self._deck(Stimulus(kick=KICK_VOLTS), ends, "yield_steady.spice")
        self._source(self.steady)
        self.session.run("op")
        return self._nodes(0)

    def response(self):
        return response(self.session)

    def nominal(self):
        """Node voltages of the steady deck's operating point with mismatch switched off.

        The switch stays off on this deck; a deck sourced afterwards reads the header again and
        has the sample's draws.
        """
        if self.steady is None:
            raise BenchError("the nominal operating point needs the steady deck first")
        self.session.command("alterparam mc_mm_switch=0")
        self.session.command("reset")
        self._set_codes()
        self.session.run("op")
        return self._nodes(0)

    def kicked(self, from_ramp):
        """outp-outn after a differential kick: time, the record and the start of the ringing window.

        From the ramp, the kick ends with the ramp; otherwise the steady deck starts from its
        operating point and the kick ends KICK after it.
        """
        stimulus = Stimulus(kick=KICK_VOLTS, ramp=from_ramp)
        if from_ramp:
            self._source(self._deck(stimulus, None, "yield_kicked.spice"))
        elif self.steady is not None:
            self._source(self.steady)
        else:
            raise BenchError("the kick from the operating point needs the steady deck first")
        start = stimulus.start + KICK_SETTLE
        self.session.command("save " + " ".join(f"v({node})" for node in OUTPUTS))
        self.session.run(f"tran {KICK_STEP:.9g} {start + KICK_WINDOW:.9g} 0 {KICK_STEP:.9g}")
        time = np.real(self.session.vector("time"))
        positive, negative = (np.real(self.session.vector(f"v({node})")) for node in OUTPUTS)
        return time, positive - negative, start


def _reading(sample, ends, point):
    """Q and f0 from the AC response, or None where it gives none, and the operating point's move
    from the ramp's end; a latched resonator node raises Unstable."""
    for where, nodes in (("the ramp's end", ends), ("the operating point", point)):
        offset = largest_offset(nodes)
        if offset > LATCHED:
            raise Unstable(f"{offset * 1e3:.0f} mV across a resonator node at {where}: latched")
    move = largest_move(ends, point)
    note(f"operating point {move * 1e3:.2f} mV from the ramp's end, in a pair's difference or common mode")
    try:
        resonance = measure.ac_peak(*sample.response())
    except MeasureError as error:
        note(f"no AC reading: {error}")
        resonance = None
    return resonance, move


def judge(corner, line):
    """One mismatch sample at its table line's codes: prints its figures and returns its outcome.

    Simulator errors end it; a latched or oscillating sample, a response that can't be measured
    and an untrimmable line are the sample's outcome.
    """
    if line.trimmable:
        codes.print_codes(line)
        fcode, qcode = line.fcode, line.qcode
    else:
        note(f"the nominal part is untrimmable at {line.corner}, {line.vdd:g} V ({line.untrimmable}); "
             f"the sample fails, its offset taken at the default codes, fcode {DEFAULT_FCODE}, qcode {DEFAULT_QCODE}")
        fcode, qcode = DEFAULT_FCODE, DEFAULT_QCODE

    sample = Sample(corner, fcode, qcode)
    try:
        ends = sample.ramp()
        point = sample.operating_point(ends)
        offset = difference(point, OUTPUTS)
        figure("offset_mv", offset * 1e3, 4)

        resonance, move, doubt, reason = None, 0.0, "", ""
        if not line.trimmable:
            reason = "untrimmable"
        else:
            try:
                resonance, move = _reading(sample, ends, point)
            except Unstable as error:
                reason = str(error)
            else:
                doubt = unclear(resonance, move)
        if resonance is not None:
            figure("q_sample", resonance.q, 4)
            figure("f0_sample_mhz", resonance.f0 / 1e6, 5)

        # mismatch applied
        change = largest_change(point, sample.nominal(), sum(PAIRS, ()))
        note(f"mismatch moves a resonator or output node by up to {change * 1e3:.3g} mV")
        if change < NOMINAL:
            raise BenchError(f"no resonator or output node moves by {NOMINAL * 1e6:.0f} uV with mismatch "
                             f"switched off (largest {change * 1e6:.3g} uV); mismatch is not applied")

        ringing = None
        if doubt:
            note(f"kicked transient: {doubt}")
            time, differential, start = sample.kicked(from_ramp=move > MOVED)
            ringing = measure.ringing(time, differential, start)
            figure("ringing_mv", ringing.peak * 1e3, 4)
            figure("growth", ringing.growth, 4)
            settled = settled_offset(time, differential, start)
            if abs(settled - offset) > MOVED:
                reason = (f"the kicked output settles at {settled * 1e3:.1f} mV, not at the operating "
                          f"point's {offset * 1e3:.1f} mV")
    finally:
        sample.close()

    passed = not reason and passes(resonance, ringing)
    if not passed:
        note("sample fails: " + (reason or _failure(resonance, ringing)))
    figure("kicked", 1 if ringing is not None else 0)
    figure("pass", 1.0 if passed else 0.0)
    return Outcome(offset=offset, resonance=resonance, ringing=ringing, passed=passed, reason=reason)


def _failure(resonance, ringing):
    if resonance is None:
        return "no Q from the AC response"
    if resonance.q < 0:
        return f"unstable, Q {resonance.q:.4g} (the phase rises through the peak)"
    if not Q_LOW <= resonance.q <= Q_HIGH:
        return f"Q {resonance.q:.4g} outside {Q_LOW:g} to {Q_HIGH:g}"
    return (f"the kick rings {ringing.peak * 1e3:.3g} mV with growth {ringing.growth:.3g} "
            f"(under {RINGING_LIMIT * 1e3:g} mV and 1 needed)")


def bench(corner, table=codes.TABLE):
    if not corner.seed:
        raise BenchError("the yield bench runs on mismatch samples only")
    judge(corner, codes.line_for(corner, table))


if __name__ == "__main__":
    main(bench)
