import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from golf import fine_steps, measure
from golf.fine_steps import Steps, steps, worst
from golf.measure import MeasureError, Resonance
from golf.ngspice import FallbackError
from golf.testbench import FINE_BITS, LEVEL_TOPS, SWEEP, BenchError


# Steps of one level

def test_steps_of_the_fine_law_are_known():
    # f0 = bottom (1 + fine/88)^0.5: the first step is the largest
    f0s = [1.6e6 * (1 + fine / 88) ** 0.5 for fine in range(64)]
    found = steps(f0s)
    assert found.largest_pct == pytest.approx((math.sqrt(1 + 1 / 88) - 1) * 100)
    assert found.largest_pct == pytest.approx(0.5666, abs=1e-4)
    assert (found.start, found.monotonic) == (0, True)


def test_the_largest_step_is_found_where_it_lies():
    found = steps([1.000e6, 1.004e6, 1.010e6, 1.013e6])
    assert found.largest_pct == pytest.approx(0.5976, abs=1e-4)
    assert (found.start, found.monotonic) == (1, True)


@pytest.mark.parametrize("f0s, largest, start, falls", [
    ([2.0e6, 2.01e6, 2.005e6, 2.02e6], 0.7481, 2, (1,)),
    # the fall itself is the largest step
    ([2.0e6, 2.002e6, 1.98e6, 1.99e6], 1.0989, 1, (1,)),
    # a flat step does not rise
    ([2.0e6, 2.01e6, 2.01e6], 0.5, 0, (1,)),
    ([2.0e6, 1.99e6, 2.0e6, 1.995e6], 0.5025, 1, (0, 2)),
])
def test_a_falling_or_flat_step_is_not_monotonic(f0s, largest, start, falls):
    found = steps(f0s)
    assert found.largest_pct == pytest.approx(largest, abs=1e-4)
    assert (found.start, found.monotonic, found.falls) == (start, False, falls)


@pytest.mark.parametrize("f0s, message", [
    ([], "0 f0 values"),
    ([2e6], "1 f0 values"),
    ([2e6, math.nan], "fine 1 is nan"),
    ([2e6, math.inf], "fine 1 is inf"),
    ([-2e6, 2.01e6], "fine 0 is -2000000.0"),
    ([2e6, 0.0], "fine 1 is 0.0"),
    ([2e6, "2.01e6"], "fine 1 is '2.01e6'"),
    ([2e6, None], "fine 1 is None"),
    ([2e6, True], "fine 1 is True"),
])
def test_an_empty_or_garbled_sweep_fails(f0s, message):
    with pytest.raises(BenchError, match=re.escape(message)):
        steps(f0s)


# The worst level

@pytest.mark.parametrize("levels", [
    {0: Steps(0.41, 0, True), 1: Steps(0.57, 0, True), 2: Steps(0.33, 5, True)},
    {2: Steps(0.33, 5, True), 1: Steps(0.57, 0, True), 0: Steps(0.41, 0, True)},
])
def test_the_worst_level_in_either_order(levels):
    assert worst(levels) == (0.57, 1, True)


@pytest.mark.parametrize("levels", [
    {0: Steps(0.41, 0, False), 1: Steps(0.57, 0, True)},
    {1: Steps(0.57, 0, True), 0: Steps(0.41, 0, False)},
])
def test_one_level_that_does_not_rise_makes_all_not_monotonic(levels):
    assert worst(levels) == (0.57, 1, False)


def test_no_level_fails():
    with pytest.raises(BenchError, match="no level swept"):
        worst({})


# Resolution of ac_peak on the bench's sweep

def _sweep_points():
    words = SWEEP.split()
    assert words[:2] == ["ac", "dec"]

    def value(text):
        for suffix, scale in (("meg", 1e6), ("k", 1e3)):
            if text.endswith(suffix):
                return float(text[:-len(suffix)]) * scale
        return float(text)

    count, start, stop = int(words[2]), value(words[3]), value(words[4])
    return start * 10 ** (np.arange(int(math.floor(count * math.log10(stop / start) + 1e-9)) + 1) / count)


def test_ac_peak_resolves_a_fine_step_on_the_sweep():
    # a band-pass biquad with a follower pole at 12 MHz and a small zero, moved by the fine law across
    # the sweep's points: the steps read from ac_peak match the true ones within 0.005% of f0
    freq = _sweep_points()
    true, read = [], []
    for fine in range(64):
        f0 = 1.6e6 * (1 + fine / 88) ** 0.6
        s = 1j * freq / f0
        h = (s / 10) / (s * s + s / 10 + 1) / (1 + 1j * freq / 12e6) * (1 + 0.05j * freq / f0)
        true.append(f0)
        read.append(measure.ac_peak(freq, h).f0)
    changes = np.diff(read) / read[:-1] - np.diff(true) / true[:-1]
    assert np.max(np.abs(changes)) * 100 < 0.005
    assert steps(read).largest_pct == pytest.approx(steps(true).largest_pct, abs=0.005)


# The bench body on a stand-in

class StandIn:
    """Bench whose f0 follows the fine law on each level; dead levels can't be measured.

    The codes in fallback need ngspice's transient fallback until the deck restarts from the
    operating point of a code in settles.
    """

    def __init__(self, dead=(), fall=None, fallback=(), settles=()):
        self.dead = dead
        self.fall = fall
        self.fallback = fallback
        self.settles = settles
        self.restarted = None
        self.codes = []

    def __call__(self, corner):
        return self

    def restart(self, fcode, qcode):
        self.restarted = fcode

    def resonance(self, fcode, qcode, strict_op=False):
        assert strict_op
        self.codes.append((fcode, qcode))
        if fcode in self.fallback and self.restarted not in self.settles:
            raise FallbackError("'op': the operating point needed the transient fallback")
        level, fine = fcode >> FINE_BITS, fcode & (2 ** FINE_BITS - 1)
        if level in self.dead:
            raise MeasureError("the -3 dB band runs off the sweep")
        f0 = 1.3e6 * (1 + 0.25 * level) * (1 + fine / 88) ** 0.6
        if self.fall == (level, fine):
            f0 *= 0.99
        return Resonance(f0=f0, q=10.0, gain=1.0)

    def close(self):
        pass


def _corner(name, vdd):
    return SimpleNamespace(name=name, vdd=vdd)


def _printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def test_the_bench_sweeps_every_fine_code_to_each_top(monkeypatch, capsys, cases):
    bench = StandIn()
    monkeypatch.setattr(fine_steps, "Bench", bench)
    fine_steps.fine_steps(_corner("tt", 1.8), cases / "trimmed_codes.toml")
    figures = _printed(capsys.readouterr().out)
    assert {qcode for _, qcode in bench.codes} == {2}
    assert len(bench.codes) == sum(top + 1 for top in LEVEL_TOPS)
    # the stand-in's first step, the same on every level
    assert figures["max_step_pct"] == pytest.approx(((1 + 1 / 88) ** 0.6 - 1) * 100, abs=1e-3)
    assert figures["level0_max_step_pct"] == pytest.approx(0.6803, abs=1e-4)
    assert figures["monotonic"] == 1
    assert figures["level3_monotonic"] == 1


def test_a_fall_on_one_level_is_printed(monkeypatch, capsys, cases):
    monkeypatch.setattr(fine_steps, "Bench", StandIn(fall=(2, 10)))
    fine_steps.fine_steps(_corner("tt", 1.8), cases / "trimmed_codes.toml")
    figures = _printed(capsys.readouterr().out)
    assert (figures["monotonic"], figures["level2_monotonic"], figures["level1_monotonic"]) == (0, 0, 1)
    assert figures["max_step_pct"] > 0.9


def test_a_level_without_ends_in_the_table_is_left_out(monkeypatch, capsys, cases):
    # the table's ss_cold line at 1.62 V has no ends for level 1
    monkeypatch.setattr(fine_steps, "Bench", StandIn(dead=(1,)))
    fine_steps.fine_steps(_corner("ss_cold", 1.62), cases / "trimmed_codes.toml")
    out = capsys.readouterr().out
    assert "level 1 left out: fine 0 at qcode 4" in out
    figures = _printed(out)
    assert "level1_max_step_pct" not in figures and figures["monotonic"] == 1


def test_a_level_with_ends_in_the_table_must_measure(monkeypatch, cases):
    monkeypatch.setattr(fine_steps, "Bench", StandIn(dead=(1,)))
    with pytest.raises(BenchError, match="level 1, fine 0, qcode 2: the -3 dB band"):
        fine_steps.fine_steps(_corner("tt", 1.8), cases / "trimmed_codes.toml")


@pytest.mark.parametrize("name, vdd, message", [
    ("ff_hot", 1.98, "holds 0 lines for ff_hot at 1.98 V"),
    ("ss_cold", 1.55, "untrimmable at ss_cold, 1.55 V"),
])
def test_a_corner_without_a_trimmed_line_fails(monkeypatch, cases, name, vdd, message):
    bench = StandIn()
    monkeypatch.setattr(fine_steps, "Bench", bench)
    with pytest.raises(BenchError, match=message):
        fine_steps.fine_steps(_corner(name, vdd), cases / "trimmed_codes.toml")
    assert bench.codes == []


def test_a_line_with_another_count_of_levels_fails(monkeypatch, tmp_path):
    table = tmp_path / "table.toml"
    table.write_text('[[point]]\ncorner = "tt"\nvdd = 1.8\nfcode = 90\nqcode = 2\n'
                     'ends = [[1e6, 2e6], [1.2e6, 2.4e6], [1.5e6, 3e6]]\n')
    bench = StandIn()
    monkeypatch.setattr(fine_steps, "Bench", bench)
    with pytest.raises(BenchError, match="holds 3 levels, not 4"):
        fine_steps.fine_steps(_corner("tt", 1.8), table)
    assert bench.codes == []


# Operating points from the transient fallback

def test_a_fallback_is_measured_again_from_the_last_settled_code(monkeypatch, capsys, cases):
    bench = StandIn(fallback=(2 << FINE_BITS | 5,), settles=(2 << FINE_BITS | 4,))
    monkeypatch.setattr(fine_steps, "Bench", bench)
    fine_steps.fine_steps(_corner("tt", 1.8), cases / "trimmed_codes.toml")
    out = capsys.readouterr().out
    assert bench.restarted == 2 << FINE_BITS | 4
    assert bench.codes.count((2 << FINE_BITS | 5, 2)) == 2
    assert f"1 codes measured again from a neighbouring code's operating point: fcode {2 << FINE_BITS | 5}" in out
    assert _printed(out)["monotonic"] == 1


def test_a_fallback_from_the_settled_code_too_fails(monkeypatch, cases):
    monkeypatch.setattr(fine_steps, "Bench", StandIn(fallback=(3 << FINE_BITS,)))
    settled = 2 << FINE_BITS | LEVEL_TOPS[2]
    message = rf"fcode {3 << FINE_BITS}, qcode 2: .*transient fallback, also from that of fcode {settled}"
    with pytest.raises(BenchError, match=message):
        fine_steps.fine_steps(_corner("tt", 1.8), cases / "trimmed_codes.toml")


def test_a_fallback_at_the_first_code_fails(monkeypatch, cases):
    monkeypatch.setattr(fine_steps, "Bench", StandIn(fallback=(0,)))
    with pytest.raises(FallbackError):
        fine_steps.fine_steps(_corner("tt", 1.8), cases / "trimmed_codes.toml")
