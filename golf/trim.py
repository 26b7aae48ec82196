"""Frequency and Q trim search."""

import math
from dataclasses import dataclass

from golf.measure import MeasureError


class TrimError(RuntimeError):
    """A trim that can't reach its target within the code ranges."""


class Unstable(RuntimeError):
    """Raised by a measurement when the circuit latched or oscillates at the codes given."""


@dataclass(frozen=True)
class TrimResult:
    """Trimmed codes and the figures around them.

    f0 and q are at the trimmed codes. native_q is q at qcode 0 and the
    trimmed fcode. f0_low is f0 at the bottom of the lowest coarse level
    that works at qcode 0 and f0_high at the top fine code of the highest,
    so the lowest and the highest level unless skipped names levels whose
    ends could not be measured.
    """
    fcode: int
    qcode: int
    f0: float
    q: float
    calls: int
    native_q: float
    f0_low: float
    f0_high: float
    skipped: tuple = ()
    refused: tuple = ()


@dataclass(frozen=True)
class _Reading:
    f0: float = None
    q: float = None
    trouble: str = ""


class _Resonator:
    def __init__(self, measure, coarse_bits, fine_bits, qbits, q_limit, max_calls, order=None, tops=None):
        self.measure = measure
        self.order = tuple(range(2 ** coarse_bits)) if order is None else tuple(order)
        if sorted(self.order) != list(range(2 ** coarse_bits)):
            raise ValueError(f"level order {self.order} is not one of each of {2 ** coarse_bits} levels")
        self.fine_bits = fine_bits
        self.fine_top = 2 ** fine_bits - 1
        self.coarse_top = 2 ** coarse_bits - 1
        self.tops = (self.fine_top,) * 2 ** coarse_bits if tops is None else tuple(tops)
        if len(self.tops) != 2 ** coarse_bits or not all(
                isinstance(top, int) and 1 <= top <= self.fine_top for top in self.tops):
            raise ValueError(f"level tops {self.tops} are not {2 ** coarse_bits} fine codes from 1 to "
                             f"{self.fine_top}")
        self.fcode_top = 2 ** (coarse_bits + fine_bits) - 1
        self.qcode_top = 2 ** qbits - 1
        self.q_limit = q_limit
        self.max_calls = max_calls
        self.readings = {}
        self.skipped = {}

    def code(self, level, fine):
        return level << self.fine_bits | fine

    def read(self, fcode, qcode):
        key = (int(fcode), int(qcode))
        if key in self.readings:
            return self.readings[key]
        if not (0 <= key[0] <= self.fcode_top and 0 <= key[1] <= self.qcode_top):
            raise TrimError(f"code out of range: fcode {key[0]}, qcode {key[1]}")
        if len(self.readings) >= self.max_calls:
            raise TrimError(f"trim needed more than {self.max_calls} measurements")

        # qcode 0 is the native resonator, so trouble there is a failure, not instability
        try:
            result = self.measure(*key)
        except Unstable as exc:
            if key[1] == 0:
                raise TrimError(f"resonator is unstable at qcode 0 (bottom end) at fcode {key[0]}: "
                                f"{exc}") from exc
            reading = _Reading(trouble=str(exc) or "Unstable raised")
        except MeasureError as exc:
            # A response that can't be measured is the design's outcome; any other error, the
            # simulator's above all, ends the search.
            if key[1] == 0:
                raise TrimError(f"measurement at fcode {key[0]}, qcode 0 failed: {exc}") from exc
            reading = _Reading(trouble=f"measurement failed: {exc}")
        else:
            f0 = _number(getattr(result, "f0", None))
            q = _number(getattr(result, "q", None))
            if not (f0 is not None and f0 > 0):
                raise TrimError(f"measurement at fcode {key[0]}, qcode {key[1]} gave f0 = {result!r}")
            if not (q is not None and q != 0):
                raise TrimError(f"measurement at fcode {key[0]}, qcode {key[1]} gave q = {result!r}")
            reading = _Reading(f0=f0, q=q)
        self.readings[key] = reading
        return reading

    def f0(self, fcode, qcode):
        reading = self.read(fcode, qcode)
        if reading.f0 is None:
            raise TrimError(f"no f0 at fcode {fcode}, qcode {qcode}: unstable ({reading.trouble})")
        return reading.f0

    def stable(self, fcode, qcode):
        q = self.read(fcode, qcode).q
        return q is not None and 0 < q <= self.q_limit

    def state(self, fcode, qcode):
        reading = self.read(fcode, qcode)
        return reading.trouble if reading.q is None else f"q = {reading.q:.4g}"


def _number(value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        return None
    return number if math.isfinite(number) else None


def _distance(f0, target):
    return abs(math.log(f0 / target))


def _megahertz(frequency):
    return f"{frequency / 1e6:.4f} MHz"


def _first_true(predicate, low, high):
    """Lowest code in [low, high] where a rising predicate holds, or high + 1."""
    while low <= high:
        middle = (low + high) // 2
        if predicate(middle):
            high = middle - 1
        else:
            low = middle + 1
    return low


def _bisect_fine(resonator, qcode, target, level, low, high):
    """Fine code nearest target from low to high, whose f0 values bracket the target; both lie
    within the level's top."""
    def f0(fine):
        return resonator.f0(resonator.code(level, fine), qcode)

    while high - low > 1:
        middle = (low + high) // 2
        if f0(middle) >= target:
            high = middle
        else:
            low = middle
    return min({low, high}, key=lambda fine: _distance(f0(fine), target))


def _choose_fcode(resonator, qcode, target, refused=None):
    """fcode nearest target at qcode, and the coarse level holding the target (None if none does)."""
    tops = resonator.tops

    # ends of every coarse level: fine 0 and the level's top
    # At qcode 0 a level whose ends can't be measured (a resonator too lossy to show a peak, say) is
    # left out, as long as another level works; at other qcodes every failure stands.
    ends = {}
    for level in range(resonator.coarse_top + 1):
        if level in resonator.skipped:
            continue
        try:
            bottom = resonator.f0(resonator.code(level, 0), qcode)
            high = resonator.f0(resonator.code(level, tops[level]), qcode)
        except TrimError as error:
            if qcode != 0:
                raise
            resonator.skipped[level] = error
            continue
        if not high > bottom:
            raise TrimError(f"f0 does not rise over coarse level {level} at qcode {qcode}: fine 0 "
                            f"gives {_megahertz(bottom)}, fine {tops[level]} (top) gives {_megahertz(high)}")
        ends[level] = (bottom, high)

    if not ends:
        raise next(iter(resonator.skipped.values()))

    # first level in the fixed order whose ends bracket the target, as the tuning loop takes it
    holding = [level for level in resonator.order if level in ends
               and ends[level][0] <= target <= ends[level][1]]
    refused = refused or {}
    if holding and all(level in refused for level in holding):
        raise TrimError("every level that brackets the target was refused: " +
                        "; ".join(f"level {level}: {refused[level]}" for level in holding))
    holding = [level for level in holding if level not in refused]
    if holding:
        level = holding[0]
        fine = _bisect_fine(resonator, qcode, target, level, 0, tops[level])
        return resonator.code(level, fine), level

    # below every bottom: kept only within one step of the bottom end
    lowest = min(ends, key=lambda level: ends[level][0])
    if target < ends[lowest][0]:
        end = resonator.code(lowest, 0)
        f0 = ends[lowest][0]
        step = resonator.f0(end + 1, qcode) - f0
        if f0 - target > step:
            raise TrimError(f"f0 target {_megahertz(target)} is below the fcode range: fcode {end} "
                            f"(bottom end) gives f0 = {_megahertz(f0)} at qcode {qcode}")
        return end, None

    # above every top: kept only within one step of the top end
    highest = max(ends, key=lambda level: ends[level][1])
    if target > ends[highest][1]:
        end = resonator.code(highest, tops[highest])
        f0 = ends[highest][1]
        step = f0 - resonator.f0(end - 1, qcode)
        if target - f0 > step:
            raise TrimError(f"f0 target {_megahertz(target)} is above the fcode range: fcode {end} "
                            f"(top end) gives f0 = {_megahertz(f0)} at qcode {qcode}")
        return end, None

    # in a gap between levels
    codes = [resonator.code(level, fine) for level in ends for fine in (0, tops[level])]
    return min(codes, key=lambda code: _distance(resonator.f0(code, qcode), target)), None


def _refine_fcode(resonator, qcode, target, level, start):
    """Fine code in level nearest target at qcode, or None when the level misses the target there.

    The walk goes out from start in doubling steps until the target is
    bracketed, since the Q trim usually moves f0 by a few fine codes. It
    stays within fine 0 and the level's top.
    """
    def f0(fine):
        return resonator.f0(resonator.code(level, fine), qcode)

    top = resonator.tops[level]
    low = high = start
    step = 1
    if f0(start) < target:
        while f0(high) < target:
            if high == top:
                return None
            low, high = high, min(high + step, top)
            step *= 2
    else:
        while f0(low) > target:
            if low == 0:
                return None
            low, high = max(low - step, 0), low
            step *= 2
    return _bisect_fine(resonator, qcode, target, level, low, high)


def _q_code(resonator, fcode, target, window):
    """The stable qcode whose Q lies nearest target, which must lie within target +- window.

    Q rises with qcode while the resonator is stable, so the stable codes on both sides of target
    are the candidates. A stable code is never called unstable: where the code below target falls
    short and the next one overshoots, the error says so.
    """
    top = resonator.qcode_top
    if not resonator.stable(fcode, 0):
        raise TrimError(f"resonator is unstable at qcode 0 (bottom end): {resonator.state(fcode, 0)} "
                        f"at fcode {fcode}")

    def q(code):
        return resonator.read(fcode, code).q

    # first code that is unstable or reaches target; the stable codes on either side of target
    code = _first_true(lambda c: not resonator.stable(fcode, c) or q(c) >= target, 0, top)
    candidates = [c for c in (code - 1, code) if 0 <= c <= top and resonator.stable(fcode, c)]
    inside = [c for c in candidates if abs(q(c) - target) <= window]
    if inside:
        return min(inside, key=lambda c: abs(q(c) - target))

    span = f"{target - window:g} to {target + window:g}"
    if not candidates:
        # only where Q does not rise with qcode
        raise TrimError(f"no stable qcode next to Q target {target:g} at fcode {fcode}: qcode {code - 1} "
                        f"gives {resonator.state(fcode, code - 1)}, qcode {code} {resonator.state(fcode, code)}")
    if code == 0:
        raise TrimError(f"Q target {target:g} is below the qcode range: qcode 0 (bottom end) "
                        f"already gives Q = {q(0):.4g} at fcode {fcode}")
    short = code - 1
    if code > top:
        raise TrimError(f"Q target {target:g} is above the qcode range: qcode {top} (top end) "
                        f"gives Q = {q(top):.4g} at fcode {fcode}")
    if code in candidates:
        raise TrimError(f"no qcode gives Q within {span} at fcode {fcode}: qcode {short} gives "
                        f"Q = {q(short):.4g} and the stable qcode {code} overshoots to Q = {q(code):.4g}")
    raise TrimError(f"no stable qcode reaches Q target {target:g} at fcode {fcode}: qcode {short} gives "
                    f"Q = {q(short):.4g} and qcode {code} is unstable ({resonator.state(fcode, code)})")


def _trim_at(resonator, first_fcode, level, f_target, q_target, q_window, native_q_min):
    """Q, then f0 again, from the first fcode of a level; (fcode, qcode), or TrimError."""
    native_q = resonator.read(first_fcode, 0).q
    if native_q < native_q_min:
        raise TrimError(f"native Q {native_q:.4g} at fcode {first_fcode} is below {native_q_min:g}")
    qcode = _q_code(resonator, first_fcode, q_target, q_window)

    # f0 again in the same level, or over all levels if it no longer holds the target
    fcode = None
    if level is not None:
        fine = _refine_fcode(resonator, qcode, f_target, level, first_fcode & resonator.fine_top)
        if fine is not None:
            fcode = resonator.code(level, fine)
    if fcode is None:
        fcode, _ = _choose_fcode(resonator, qcode, f_target)
    if not resonator.stable(fcode, qcode):
        raise TrimError(f"resonator is unstable at the trimmed codes fcode {fcode}, qcode {qcode}: "
                        f"{resonator.state(fcode, qcode)}")
    native_q = resonator.read(fcode, 0).q
    if native_q < native_q_min:
        raise TrimError(f"native Q {native_q:.4g} at fcode {fcode} is below {native_q_min:g}: the level "
                        "leaves the negative conductance too much to cancel")
    return fcode, qcode


def search(measure, f_target=2.0e6, q_target=10.0, coarse_bits=2, fine_bits=4, qbits=5, q_window=2.0,
           q_limit=100.0, max_calls=40, order=None, native_q_min=4.0, tops=None):
    """Trim fcode for f0 and qcode for Q.

    measure(fcode, qcode) returns a Resonance with f0 in Hz and a signed q,
    or raises Unstable when the circuit latched or oscillates there. fcode
    is coarse << fine_bits | fine. tops gives each level's highest legal
    fine code, level 0 first (every fine code by default); a level's ends
    are fine 0 and its top, and no fine code above the top is measured.
    f0 rises with fine within one coarse level, and the levels overlap, so
    fcode as a whole is not monotonic. Q rises with qcode until the
    resonator turns unstable: Unstable raised, a q that is negative or
    above q_limit, or a failed measurement at a qcode above 0. The Q search
    never picks such a code.

    The steps are:
    1. f0 at qcode 0: the ends of every coarse level, the first level in
       order (narrowest pair first unless given) whose ends bracket
       f_target, then bisection of fine from 0 to its top. The tuning loop
       tries the levels in the same fixed order and keeps the first that
       brackets its reference. In a gap between levels the nearest end code
       is taken.
    2. Q over the stable qcodes at that fcode, the one nearest q_target,
       which must lie within q_target +- q_window.
    3. f0 again at the chosen qcode, within the same level from the first
       fine code, or over all levels again if that level no longer holds
       f_target.

    TrimError is raised when a measurement at qcode 0 fails or is unstable,
    when f_target lies beyond the lowest bottom or the highest top of the
    levels by more than one fine step, when Q at qcode 0 is above
    q_target + q_window, when no stable qcode reaches q_target - q_window,
    when the stable code below q_target falls short of the window and the
    next one overshoots it (named as overshoot, not instability),
    when the second f0 search meets an unstable code or ends on one, and
    when the native Q at the trimmed fcode is below native_q_min, and
    when the search needs more than max_calls measurements. Results are
    cached per (fcode, qcode). A coarse level whose ends fail at qcode 0 is
    left out of the search while another level works, and is named in
    skipped; f0_low and f0_high are then the ends of the working levels.
    A level that brackets f_target but whose native Q at its first fine
    code is below native_q_min, or whose Q can't be trimmed into the
    window, is refused and named in refused; the next level in order that
    brackets is taken, and the errors of all are raised when none is left.
    """
    if coarse_bits < 0 or fine_bits < 1 or qbits < 1:
        raise ValueError(f"bad code widths: coarse {coarse_bits}, fine {fine_bits}, q {qbits} bits")
    resonator = _Resonator(measure, coarse_bits, fine_bits, qbits, q_limit, max_calls, order, tops)

    # f0 at qcode 0, then Q over the stable codes, then f0 again at that qcode; a level whose native Q
    # is below native_q_min, or whose Q can't be trimmed into the window, is refused for the next one
    # in order that brackets
    refused = {}
    while True:
        first_fcode, level = _choose_fcode(resonator, 0, f_target, refused)
        # a native resonator that oscillates is the design's failure, not a level to pass over
        if not resonator.stable(first_fcode, 0):
            raise TrimError(f"resonator is unstable at qcode 0 (bottom end): {resonator.state(first_fcode, 0)} "
                            f"at fcode {first_fcode}")
        try:
            fcode, qcode = _trim_at(resonator, first_fcode, level, f_target, q_target, q_window, native_q_min)
            break
        except TrimError as error:
            if level is None:
                raise
            refused[level] = str(error)

    trimmed = resonator.read(fcode, qcode)
    native_q = resonator.read(fcode, 0).q
    working = [level for level in range(resonator.coarse_top + 1) if level not in resonator.skipped]
    f0_low = resonator.f0(resonator.code(working[0], 0), 0)
    f0_high = resonator.f0(resonator.code(working[-1], resonator.tops[working[-1]]), 0)
    return TrimResult(fcode=fcode, qcode=qcode, f0=trimmed.f0, q=trimmed.q,
                      calls=len(resonator.readings), native_q=native_q,
                      f0_low=f0_low, f0_high=f0_high, skipped=tuple(sorted(resonator.skipped)),
                      refused=tuple(sorted(refused)))
