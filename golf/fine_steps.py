"""Command bench of the fine steps: python3 -m golf.fine_steps, run by signoff.

At the qcode of the corner's line in the table of trimmed codes, f0 by AC at every fine code from 0
to the top of every coarse level; for each level its largest step in percent of f0 and whether f0
rises at every step, then the largest step over the levels and whether all rise.

A step is 0.3 to 0.6% of f0. On the bench's SWEEP (400 points a decade) ac_peak's biquad fit gave the
same f0 as a local sweep at 0.1% spacing within 0.001% at tt, so one AC sweep a code is enough.

Every operating point must come from Newton's method. On levels 2 and 3 at tt (schematic core) the
nodesets of codes 0 no longer carry it there, and ngspice's transient fallback gave vcm up to 33 mV
off and 112 to 242 uA of supply at neighbouring codes, so such a code is measured again from the
operating point of the last code that converged, and fails the bench if it still needs the fallback.
"""

import math
from dataclasses import dataclass

from golf import codes
from golf.measure import MeasureError
from golf.ngspice import FallbackError
from golf.testbench import FINE_BITS, LEVEL_TOPS, Bench, BenchError, figure, main, note
from golf.trim import Unstable


@dataclass(frozen=True)
class Steps:
    """f0 over a level's fine codes: the largest step between neighbours in percent of the lower
    one's f0, the fine code it starts from, whether f0 rises at every step, and the fine codes from
    which it does not."""
    largest_pct: float
    start: int
    monotonic: bool
    falls: tuple = ()


def steps(f0s):
    """Steps of f0 (Hz) given at fine codes 0, 1, 2 ... in order; a fall counts by its size."""
    values = list(f0s)
    if len(values) < 2:
        raise BenchError(f"{len(values)} f0 values, not a sweep of two or more fine codes")
    for fine, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"f0 at fine {fine} is {value!r}, not a positive number")
    changes = [(upper / lower - 1) * 100 for lower, upper in zip(values, values[1:])]
    start = max(range(len(changes)), key=lambda index: abs(changes[index]))
    falls = tuple(fine for fine, change in enumerate(changes) if not change > 0)
    return Steps(abs(changes[start]), start, not falls, falls)


def worst(levels):
    """The largest step over levels ({level: Steps}), its level, and whether every level rises."""
    if not levels:
        raise BenchError("no level swept")
    level = max(levels, key=lambda key: levels[key].largest_pct)
    return levels[level].largest_pct, level, all(found.monotonic for found in levels.values())


class Sweep:
    """f0 by AC at codes on one bench, each operating point from Newton's method (module note)."""

    def __init__(self, bench, qcode):
        self.bench = bench
        self.qcode = qcode
        self.settled = None
        self.restarted = []

    def f0(self, fcode):
        try:
            reading = self.bench.resonance(fcode, self.qcode, strict_op=True)
        except FallbackError:
            if self.settled is None:
                raise
            self.bench.restart(self.settled, self.qcode)
            self.restarted.append(fcode)
            try:
                reading = self.bench.resonance(fcode, self.qcode, strict_op=True)
            except FallbackError:
                raise BenchError(f"fcode {fcode}, qcode {self.qcode}: the operating point needs ngspice's "
                                 f"transient fallback, also from that of fcode {self.settled}") from None
        self.settled = fcode
        return reading.f0

    def level(self, level, top):
        """f0 at fine 0 to top; the fine code reached and the error where a reading fails."""
        f0s = []
        for fine in range(top + 1):
            try:
                f0s.append(self.f0(level << FINE_BITS | fine))
            except (Unstable, MeasureError) as error:
                return f0s, fine, error
        return f0s, None, None


def fine_steps(corner, table=codes.TABLE):
    _, qcode = codes.codes_for(corner, table)
    line = codes.line_for(corner, table)
    if len(line.ends) != len(LEVEL_TOPS):
        raise BenchError(f"the table's line at {corner.name} holds {len(line.ends)} levels, not {len(LEVEL_TOPS)}")
    note(f"f0 at every fine code from 0 to each level's top ({', '.join(map(str, LEVEL_TOPS))}) at qcode {qcode}")

    bench = Bench(corner)
    sweep = Sweep(bench, qcode)
    found = {}
    for level, top in enumerate(LEVEL_TOPS):
        f0s, failed, error = sweep.level(level, top)
        if failed is not None:
            # A level that the table's own search could not measure either is no tuning range here.
            if line.ends[level] is None:
                note(f"level {level} left out: fine {failed} at qcode {qcode} can't be measured ({error}), "
                     "and the table has no ends for it")
                continue
            raise BenchError(f"level {level}, fine {failed}, qcode {qcode}: {error}")
        found[level] = steps(f0s)
        rises = ("f0 rises at every step" if found[level].monotonic
                 else "f0 does NOT rise from fine " + ", ".join(map(str, found[level].falls)))
        note(f"level {level}: f0 {f0s[0] / 1e6:.5f} to {f0s[-1] / 1e6:.5f} MHz over fine 0 to {top}; largest step "
             f"{found[level].largest_pct:.4f}% from fine {found[level].start}; {rises}")
        figure(f"level{level}_max_step_pct", found[level].largest_pct, 4)
        figure(f"level{level}_monotonic", int(found[level].monotonic))
    bench.close()
    note(f"{len(sweep.restarted)} codes measured again from a neighbouring code's operating point"
         + (": fcode " + ", ".join(map(str, sweep.restarted)) if sweep.restarted else ""))

    largest, level, monotonic = worst(found)
    note(f"largest step on level {level}")
    figure("max_step_pct", largest, 4)
    figure("monotonic", int(monotonic))


if __name__ == "__main__":
    main(fine_steps)
