import math

import pytest

from golf.measure import MeasureError, Resonance
from golf.ngspice import Session, SpiceError
from golf.trim import TrimError, Unstable, search

F_TARGET = 2.0e6
FINE = 16


class Resonator:
    """Segmented tail-current code, Q from a cancelled share of the node loss.

    The relative gm of coarse level c runs from (3 + c) to (1 + span) (3 + c)
    over the fine code, so with span 0.39 the top of a level lies above the
    bottom of the next. f0 follows gm, scaled so that gm_target gives the
    target at qcode 0, and shifts by f_pull over the qcode range.
    Q = native_q / (1 - share), so it passes through infinity and turns
    negative once the share passes 1.
    """

    def __init__(self, gm_target=5.5, span=0.39, native_q=5.0, share_per_code=0.5 / 13.6, f_pull=-0.05):
        self.gm_target = gm_target
        self.span = span
        self.native_q = native_q
        self.share_per_code = share_per_code
        self.f_pull = f_pull
        self.calls = 0

    def gm(self, fcode):
        level, fine = divmod(fcode, FINE)
        return (3 + level) * (1 + self.span * fine / (FINE - 1))

    def f0(self, fcode, qcode):
        return F_TARGET * self.gm(fcode) / self.gm_target * (1 + self.f_pull * qcode / 31)

    def q(self, fcode, qcode):
        native = self.native_q * (1 + 0.003 * (fcode - 32))
        return native / (1 - self.share_per_code * qcode)

    def __call__(self, fcode, qcode):
        self.calls += 1
        return Resonance(f0=self.f0(fcode, qcode), q=self.q(fcode, qcode), gain=1.0)


class Table(Resonator):
    """Q from a table over qcode, the rest as Resonator."""

    def __init__(self, q_by_code, **kwargs):
        super().__init__(**kwargs)
        self.q_by_code = q_by_code

    def q(self, fcode, qcode):
        return self.q_by_code[qcode]


class Failing(Table):
    """Table that raises the given exception from qcode first_bad upwards."""

    def __init__(self, q_by_code, first_bad, error, **kwargs):
        super().__init__(q_by_code, **kwargs)
        self.first_bad = first_bad
        self.error = error

    def __call__(self, fcode, qcode):
        if qcode >= self.first_bad:
            self.calls += 1
            raise self.error
        return super().__call__(fcode, qcode)


# Exhaustive plan

def _distance(model, fcode, qcode):
    return abs(math.log(model.f0(fcode, qcode) / F_TARGET))


def _ends(model, level, qcode):
    return model.f0(level * FINE, qcode), model.f0(level * FINE + FINE - 1, qcode)


def _margin(model, level, qcode):
    bottom, top = _ends(model, level, qcode)
    return min(math.log(F_TARGET / bottom), math.log(top / F_TARGET))


def _choose(model, qcode, order=range(4)):
    holding = [level for level in order if _margin(model, level, qcode) >= 0]
    if holding:
        level = holding[0]
        codes = range(level * FINE, level * FINE + FINE)
        return min(codes, key=lambda c: _distance(model, c, qcode)), level
    ends = [level * FINE + fine for level in range(4) for fine in (0, FINE - 1)]
    return min(ends, key=lambda c: _distance(model, c, qcode)), None


def plan(model, q_limit=100.0):
    """Codes the search must find, by exhaustive evaluation of each step."""
    first, level = _choose(model, 0)
    stable = [c for c in range(32) if 0 < model.q(first, c) <= q_limit]
    qcode = min(stable, key=lambda c: abs(model.q(first, c) - 10.0))
    if level is not None and _margin(model, level, qcode) >= 0:
        codes = range(level * FINE, level * FINE + FINE)
        return min(codes, key=lambda c: _distance(model, c, qcode)), qcode
    return _choose(model, qcode)[0], qcode


# f0 over the coarse levels

@pytest.mark.parametrize("gm_target", [5.5, 4.1, 4.02, 3.5, 7.5, 6.9, 4.6])
@pytest.mark.parametrize("f_pull", [-0.05, 0.05])
def test_search_finds_the_planned_codes(gm_target, f_pull):
    model = Resonator(gm_target=gm_target, f_pull=f_pull)
    result = search(model)
    assert (result.fcode, result.qcode) == plan(model)
    assert result.f0 == pytest.approx(F_TARGET, rel=0.015)
    assert result.q == pytest.approx(10.0, abs=0.5)
    assert result.calls == model.calls
    assert result.calls <= 30


@pytest.mark.parametrize("gm_target, fcode", [
    (5.5, 30),   # overlap of levels 1 and 2, the first in order
    (4.1, 14),   # overlap of levels 0 and 1, the first in order
    (4.02, 13),  # just above the bottom of level 1, so level 0
    (3.5, 6),    # level 0 only
    (7.5, 58),   # level 3 only
])
def test_level_choice_gives_the_known_code(gm_target, fcode):
    result = search(Resonator(gm_target=gm_target, f_pull=0.0))
    assert result.fcode == fcode


def test_search_reports_range_figures():
    model = Resonator()
    result = search(model)
    assert result.native_q == pytest.approx(model.q(result.fcode, 0))
    assert result.f0_low == pytest.approx(model.f0(0, 0))
    assert result.f0_high == pytest.approx(model.f0(63, 0))
    assert result.f0 == pytest.approx(model.f0(result.fcode, result.qcode))
    assert result.q == pytest.approx(model.q(result.fcode, result.qcode))


def test_q_trim_moves_f0_within_the_level():
    model = Resonator(f_pull=0.2)
    result = search(model)
    assert (result.fcode, result.qcode) == plan(model)
    assert result.fcode // FINE == 1
    assert result.fcode != search(Resonator(f_pull=0.0)).fcode


def test_q_trim_moves_f0_out_of_the_level():
    # level 1 holds the target at qcode 0; after f0 rises with qcode, level 0 does and comes first
    model = Resonator(gm_target=4.2, f_pull=0.15)
    first = search(Resonator(gm_target=4.2, f_pull=0.0))
    assert first.fcode // FINE == 1
    result = search(model)
    assert (result.fcode, result.qcode) == plan(model)
    assert result.fcode // FINE == 0
    assert result.f0 == pytest.approx(F_TARGET, rel=0.015)


@pytest.mark.parametrize("order, fcode", [((3, 2, 1, 0), 36), ((2, 1, 0, 3), 36), ((1, 0, 2, 3), 30)])
def test_given_order_takes_its_first_bracketing_level(order, fcode):
    # 5.5 lies in levels 1 and 2
    model = Resonator(f_pull=0.0)
    assert search(model, order=order).fcode == fcode
    assert _choose(model, 0, order)[0] == fcode


@pytest.mark.parametrize("order", [(0, 1, 2), (0, 1, 1, 3), (0, 1, 2, 4)])
def test_order_must_name_each_level_once(order):
    with pytest.raises(ValueError, match="level order"):
        search(Resonator(), order=order)


def test_native_q_below_the_floor_is_refused():
    # native Q 3.9 and 4.1 at fcode 30; a larger share per code still reaches Q 10
    def model(native_q):
        return Resonator(native_q=native_q / (1 + 0.003 * (30 - 32)), f_pull=0.0,
                         share_per_code=0.6 / 13.6)

    with pytest.raises(TrimError, match=r"native Q 3\.9 at fcode 30 is below 4"):
        search(model(3.9))
    assert search(model(4.1)).native_q == pytest.approx(4.1)


class LowNative(Resonator):
    """Resonator whose native Q is low on the levels given, on the others as Resonator."""

    def __init__(self, low_levels, low_q=3.0, **kwargs):
        super().__init__(**kwargs)
        self.low_levels = low_levels
        self.low_q = low_q

    def q(self, fcode, qcode):
        if fcode // FINE in self.low_levels:
            return self.low_q / (1 - self.share_per_code * qcode)
        return super().q(fcode, qcode)


@pytest.mark.parametrize("order, low, level", [((0, 1, 2, 3), {1}, 2), ((0, 2, 1, 3), {2}, 1),
                                               ((0, 1, 2, 3), set(), 1), ((0, 2, 1, 3), set(), 2)])
def test_a_level_whose_native_q_is_low_is_refused_for_the_next(order, low, level):
    # 5.5 lies in levels 1 and 2; the first of them in order is refused when its native Q is 3
    model = LowNative(low, f_pull=0.0)
    result = search(model, order=order)
    assert result.fcode // FINE == level
    assert result.refused == tuple(sorted(low))
    assert result.native_q >= 4.0 and 8.0 <= result.q <= 12.0


def test_a_level_whose_q_cant_reach_the_window_is_refused():
    # level 1 reaches Q 5.4 at most; level 2 trims
    model = LowNative({1}, low_q=3.0, share_per_code=0.15 / 13.6, f_pull=0.0)
    model.q = lambda fcode, qcode: (3.0 if fcode // FINE == 1 else 5.0) / (1 - (0.15 if fcode // FINE == 1 else 0.5)
                                                                          / 13.6 * qcode)
    result = search(model)
    assert result.fcode // FINE == 2 and result.refused == (1,)


def test_every_bracketing_level_refused_fails():
    with pytest.raises(TrimError, match=r"every level that brackets the target was refused: level 1: native Q 3 .*; "
                                        r"level 2: native Q 3"):
        search(LowNative({1, 2}, f_pull=0.0))


@pytest.mark.parametrize("gm_target, fcode", [(3.75, 15), (3.9, 16)])
def test_target_in_a_gap_takes_the_nearest_end(gm_target, fcode):
    # levels 3 to 3.6 and 4 to 4.8 leave a gap
    model = Resonator(gm_target=gm_target, span=0.2, f_pull=0.0)
    result = search(model)
    assert result.fcode == fcode


def test_f0_target_above_top_fcode():
    message = r"above the fcode range: fcode 63 \(top end\) gives f0 = 1\.853"
    with pytest.raises(TrimError, match=message):
        search(Resonator(gm_target=9.0))


def test_f0_target_below_bottom_fcode():
    message = r"below the fcode range: fcode 0 \(bottom end\) gives f0 = 2\.400"
    with pytest.raises(TrimError, match=message):
        search(Resonator(gm_target=2.5))


@pytest.mark.parametrize("gm_target, fcode", [(6 * 1.39 + 0.07, 63), (3 - 0.05, 0)])
def test_f0_within_one_step_of_an_end_is_kept(gm_target, fcode):
    result = search(Resonator(gm_target=gm_target, f_pull=0.0))
    assert result.fcode == fcode


# Level tops

class Logged(Resonator):
    """Resonator that keeps every fcode it was asked for."""

    def __init__(self, **kwargs):
        super().__init__(**kwargs)
        self.fcodes = set()

    def __call__(self, fcode, qcode):
        self.fcodes.add(fcode)
        return super().__call__(fcode, qcode)


def _within_tops(model, tops):
    return all(fcode % FINE <= tops[fcode // FINE] for fcode in model.fcodes)


def test_a_capped_level_that_no_longer_brackets_passes_to_the_next():
    # 5.5 lies in levels 1 and 2; level 1 reaches 5.25 at fine 12
    tops = (15, 12, 15, 15)
    assert search(Resonator(f_pull=0.0)).fcode == 30
    model = Logged(f_pull=0.0)
    result = search(model, tops=tops)
    assert result.fcode == 36
    assert _within_tops(model, tops)
    assert 16 + 12 in model.fcodes and 16 + 13 not in model.fcodes


def test_a_capped_level_still_bracketing_is_bisected_below_its_top():
    # 5.3 needs fine 12.5 on level 1, whose top 13 gives 5.35
    tops = (15, 13, 15, 15)
    model = Logged(gm_target=5.3, f_pull=0.0)
    result = search(model, tops=tops)
    assert result.fcode // FINE == 1 and result.fcode % FINE in (12, 13)
    assert _within_tops(model, tops)


def test_the_refine_walk_stops_at_the_top():
    # At the trimmed qcode f0 falls by about 2%, so level 1 would need fine 14: past its top of 13,
    # the search moves to level 2.
    tops = (15, 13, 15, 15)
    assert search(Resonator(gm_target=5.3)).fcode // FINE == 1
    model = Logged(gm_target=5.3)
    result = search(model, tops=tops)
    assert result.fcode // FINE == 2
    assert result.f0 == pytest.approx(F_TARGET, rel=0.015)
    assert _within_tops(model, tops)


def test_f0_high_is_read_at_the_highest_level_top():
    model = Resonator()
    result = search(model, tops=(15, 15, 15, 9))
    assert result.f0_high == pytest.approx(model.f0(3 * FINE + 9, 0))


def test_f0_target_above_a_capped_top_fails_there():
    message = r"above the fcode range: fcode 57 \(top end\)"
    with pytest.raises(TrimError, match=message):
        search(Resonator(gm_target=8.0), tops=(15, 15, 15, 9))


@pytest.mark.parametrize("tops", [(15, 15, 15), (15, 15, 15, 15, 15), (15, 0, 15, 15), (15, 16, 15, 15),
                                  (15, 12.0, 15, 15)])
def test_tops_must_be_one_fine_code_a_level(tops):
    with pytest.raises(ValueError, match="level tops"):
        search(Resonator(), tops=tops)


# Q over the stable codes

def test_search_stays_on_the_stable_side():
    # qcode 11 is unstable with |q| nearer 10 than the last stable code
    table = [6.0 + 0.3 * c for c in range(11)] + [-10.05] + [-8.0] * 20
    result = search(Table(table))
    assert result.qcode == 10
    assert result.q == pytest.approx(9.0)


def test_search_skips_absurd_q():
    table = [6.0 + 0.35 * c for c in range(11)] + [400.0] + [-50.0] * 20
    result = search(Table(table))
    assert result.qcode == 10


@pytest.mark.parametrize("error", [Unstable("latched DC point"), MeasureError("|h| peaks at the end")])
def test_raising_codes_count_as_unstable(error):
    # qcode 13 would give Q = 9.9 if it were stable
    model = Failing([6.0 + 0.3 * c for c in range(32)], 12, error)
    result = search(model)
    assert result.qcode == 11
    assert result.q == pytest.approx(9.3)
    assert result.calls == model.calls


def test_growing_share_turns_unstable_and_search_stays_below():
    # Q reaches infinity near qcode 27 and is negative above it
    model = Resonator(share_per_code=1.0 / 26.7)
    assert model.q(32, 28) < 0
    result = search(model)
    assert 0 < result.q < 11
    assert (result.fcode, result.qcode) == plan(model)


def test_no_stable_code_reaches_q():
    table = [4.0 + 0.3 * c for c in range(12)] + [-9.9] * 20
    message = (r"no stable qcode reaches Q target 10 .*qcode 11 gives Q = 7\.3 "
               r".*qcode 12 is unstable \(q = -9\.9\)")
    with pytest.raises(TrimError, match=message):
        search(Table(table))


def test_no_code_below_a_latch_reaches_q():
    model = Failing([5.0 + 0.3 * c for c in range(32)], 8, Unstable("latched DC point"))
    message = r"qcode 7 gives Q = 7\.1 .*qcode 8 is unstable \(latched DC point\)"
    with pytest.raises(TrimError, match=message):
        search(model)


def test_top_qcode_short_of_target():
    table = [4.0 + 0.1 * c for c in range(32)]
    with pytest.raises(TrimError, match=r"qcode 31 \(top end\) gives Q = 7\.1"):
        search(Table(table))


def test_native_q_above_target():
    with pytest.raises(TrimError, match=r"qcode 0 \(bottom end\) already gives Q = 12\.5"):
        search(Table([12.5 + 0.2 * c for c in range(32)]))


def test_native_q_at_the_window_is_taken():
    result = search(Table([12.0 + 0.2 * c for c in range(32)]))
    assert (result.qcode, result.q) == (0, 12.0)


# A coarse first step, finding 43: Q 8.65 at qcode 0 and 11.77 at qcode 1, both inside 8 to 12

@pytest.mark.parametrize("table, qcode", [
    ([8.65, 11.77] + [14.0 + c for c in range(30)], 0),
    ([7.0, 8.65, 11.77] + [14.0 + c for c in range(29)], 1),
])
def test_a_coarse_first_step_takes_the_nearer_stable_code(table, qcode):
    result = search(Table(table))
    assert result.qcode == qcode
    assert result.q == pytest.approx(8.65)


@pytest.mark.parametrize("table, qcode, q", [
    ([6.0, 8.4, 10.9] + [14.0 + c for c in range(29)], 2, 10.9),
    ([6.0, 9.1, 11.6] + [14.0 + c for c in range(29)], 1, 9.1),
])
def test_the_nearer_of_both_sides_is_taken_in_either_order(table, qcode, q):
    result = search(Table(table))
    assert (result.qcode, result.q) == (qcode, q)


@pytest.mark.parametrize("table, message", [
    ([7.6, 12.6] + [14.0 + c for c in range(30)],
     r"no qcode gives Q within 8 to 12 at fcode \d+: qcode 0 gives Q = 7\.6 and the stable qcode 1 "
     r"overshoots to Q = 12\.6"),
    # the code above is nearer, yet outside the window
    ([6.9, 7.0, 12.3] + [14.0 + c for c in range(29)],
     r"qcode 1 gives Q = 7 and the stable qcode 2 overshoots to Q = 12\.3"),
])
def test_an_overshoot_is_named_not_called_unstable(table, message):
    with pytest.raises(TrimError, match=message) as error:
        search(Table(table))
    assert "unstable" not in str(error.value)


def test_the_window_follows_q_window():
    table = [8.65, 11.77] + [14.0 + c for c in range(30)]
    with pytest.raises(TrimError, match=r"within 9 to 11 .*overshoots to Q = 11\.77"):
        search(Table(table), q_window=1.0)


@pytest.mark.parametrize("model", [Table([-20.0] * 32), Table([150.0] * 32),
                                   Failing([6.0] * 32, 0, Unstable("latched DC point"))])
def test_unstable_at_qcode_zero(model):
    with pytest.raises(TrimError, match=r"unstable at qcode 0 \(bottom end\)"):
        search(model)


class Detuned(Resonator):
    """Resonator whose fcodes other than 30, the first fcode, turn unstable above qcode 5."""

    def __init__(self, raising, **kwargs):
        super().__init__(**kwargs)
        self.raising = raising

    def __call__(self, fcode, qcode):
        if fcode != 30 and qcode > 5 and self.raising:
            self.calls += 1
            raise Unstable("latched DC point")
        return super().__call__(fcode, qcode)

    def q(self, fcode, qcode):
        return -20.0 if fcode != 30 and qcode > 5 else super().q(fcode, qcode)


def test_unstable_trimmed_codes_are_refused():
    # f0 rises with qcode, so the second f0 search leaves fcode 30
    message = r"unstable at the trimmed codes fcode 2\d, qcode 1\d: q = -20"
    with pytest.raises(TrimError, match=message):
        search(Detuned(False, f_pull=0.2))


def test_latch_in_the_second_f0_search_is_refused():
    message = r"no f0 at fcode 2\d, qcode 1\d: unstable \(latched DC point\)"
    with pytest.raises(TrimError, match=message):
        search(Detuned(True, f_pull=0.2))


# Measurements

def test_failed_measurement_names_the_codes():
    def measure(fcode, qcode):
        raise MeasureError("|h| peaks at the last point of the sweep")

    with pytest.raises(TrimError, match=r"fcode 0, qcode 0 failed: \|h\| peaks"):
        search(measure)


@pytest.mark.parametrize("reading, figure", [
    (Resonance(f0=math.nan, q=10.0, gain=1.0), "f0"),
    (Resonance(f0=2e6, q=math.inf, gain=1.0), "q"),
    (Resonance(f0=-2e6, q=10.0, gain=1.0), "f0"),
    (Resonance(f0=2e6, q=None, gain=1.0), "q"),
    ("2 MHz", "f0"),
])
def test_garbled_measurement_is_refused(reading, figure):
    with pytest.raises(TrimError, match=rf"fcode 0, qcode 0 gave {figure} ="):
        search(lambda fcode, qcode: reading)


def test_call_budget_is_enforced():
    with pytest.raises(TrimError, match="more than 5 measurements"):
        search(Resonator(), max_calls=5)


def test_call_budget_is_exact():
    calls = search(Resonator()).calls
    assert search(Resonator(), max_calls=calls).calls == calls
    with pytest.raises(TrimError, match=f"more than {calls - 1} measurements"):
        search(Resonator(), max_calls=calls - 1)


class DeadLevel(Resonator):
    """Resonator whose coarse levels in dead fail to show a peak at qcode 0."""

    def __init__(self, dead, **kwargs):
        super().__init__(**kwargs)
        self.dead = dead

    def __call__(self, fcode, qcode):
        if fcode // FINE in self.dead:
            self.calls += 1
            raise MeasureError("the -3 dB band runs off the sweep")
        return super().__call__(fcode, qcode)


@pytest.mark.parametrize("dead", [(0,), (3,), (0, 3)])
def test_dead_levels_are_left_out(dead):
    model = DeadLevel(dead)
    result = search(model)
    assert result.skipped == dead
    assert abs(result.f0 / F_TARGET - 1) < 0.02
    assert result.fcode // FINE not in dead
    low = min(set(range(4)) - set(dead))
    high = max(set(range(4)) - set(dead))
    assert result.f0_low == pytest.approx(model.f0(low * FINE, 0))
    assert result.f0_high == pytest.approx(model.f0(high * FINE + FINE - 1, 0))


def test_every_level_dead_fails():
    with pytest.raises(TrimError, match=r"fcode 0, qcode 0 failed: the -3 dB band"):
        search(DeadLevel((0, 1, 2, 3)))


def test_search_without_dead_levels_skips_none():
    assert search(Resonator()).skipped == ()


# Simulator errors

@pytest.mark.parametrize("first_bad", [0, 12])
def test_a_simulator_error_ends_the_search(first_bad):
    model = Failing([6.0 + 0.3 * c for c in range(32)], first_bad,
                    SpiceError("ngspice failed on 'ac dec 400 500k 6meg': timestep too small"))
    with pytest.raises(SpiceError, match="timestep too small"):
        search(model)


def test_a_failing_ngspice_deck_ends_the_search(cases):
    # from qcode 12 the measurement runs a deck whose transient can't converge
    table = Table([6.0 + 0.3 * c for c in range(32)])

    def measure(fcode, qcode):
        if qcode < 12:
            return table(fcode, qcode)
        with Session() as spice:
            spice.source(cases / "stuck_transient.cir")
            spice.run("tran 1n 3u")
        raise AssertionError("the stuck transient ran to its end")

    with pytest.raises(SpiceError):
        search(measure)
