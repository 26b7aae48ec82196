import math
import re

import numpy as np
import pytest

from golf import codes, measure, mismatch
from golf.measure import Resonance, Ringing
from golf.ngspice import SpiceError
from golf.testbench import BenchError, Corner, main

# Q of the stand-in tank is this over its differential loss at node 1
GYRATOR = 125.664e-6
LINE = codes.Line("ss_cold", 1.62, fcode=50, qcode=4)


@pytest.fixture
def corner(tmp_path, cases):
    """A corner on the stand-in filter; keywords set the header's parameters."""
    def make(q=10.0, node_offset=0.0, common_conductance=100e-6, mismatch_switch=1, netlist=None, extra=""):
        header = tmp_path / "header.spice"
        header.write_text(f".param mc_mm_switch={mismatch_switch}\n"
                          f".param tank_conductance={GYRATOR / q!r}\n"
                          f".param node_offset={node_offset!r}\n"
                          f".param common_conductance={common_conductance!r}\n" + extra)
        return Corner(name="ss_cold", vdd=1.62, temp=-40.0, header=header,
                      netlist=netlist or cases / "yield_filter.spice", folder=tmp_path, seed="1")
    return make


def printed(text):
    """Figures printed in the form name = value."""
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def kicked(corner):
    """Ringing after a kick from the operating point, whatever the AC reading."""
    sample = mismatch.Sample(corner, LINE.fcode, LINE.qcode)
    try:
        sample.operating_point(sample.ramp())
        time, differential, start = sample.kicked(from_ramp=False)
    finally:
        sample.close()
    return measure.ringing(time, differential, start)


# Samples on the stand-in filter

def test_lossy_sample_passes(corner, capsys):
    outcome = mismatch.judge(corner(q=10.0), LINE)
    assert outcome.passed
    assert outcome.resonance.q == pytest.approx(10.0, rel=1e-3)
    assert outcome.resonance.f0 == pytest.approx(2.0e6, rel=1e-3)
    assert outcome.resonance.gain == pytest.approx(1.0, rel=1e-3)
    assert outcome.offset == pytest.approx(1e-3, rel=1e-3)
    assert outcome.ringing is None
    figures = printed(capsys.readouterr().out)
    assert figures["q_sample"] == pytest.approx(10.0, rel=1e-3)
    assert figures["f0_sample_mhz"] == pytest.approx(2.0, rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(1.0, rel=1e-3)
    assert (figures["fcode"], figures["qcode"]) == (50, 4)
    assert (figures["kicked"], figures["pass"]) == (0, 1)
    assert "ringing_mv" not in figures and "growth" not in figures


def test_oscillating_sample_reads_unstable(corner, capsys):
    outcome = mismatch.judge(corner(q=-30.0), LINE)
    assert not outcome.passed
    assert outcome.resonance.q == pytest.approx(-30.0, rel=1e-3)
    assert outcome.ringing is None
    figures = printed(capsys.readouterr().out)
    assert figures["q_sample"] == pytest.approx(-30.0, rel=1e-3)
    assert (figures["kicked"], figures["pass"]) == (0, 0)


def test_kick_grows_on_the_oscillating_sample_and_decays_on_the_lossy_one(corner):
    growing = kicked(corner(q=-30.0))
    decaying = kicked(corner(q=10.0))
    # e-fold in 4.8 us (30 / pi f0) until the cubic loss holds it near 0.2 V
    assert growing.growth > 3
    assert growing.peak > 10e-3
    assert decaying.growth < 0.05
    assert decaying.peak < 1e-4


@pytest.mark.parametrize("q, stable", [(125.0, True), (-125.0, False)])
def test_sample_near_the_edge_is_kicked(corner, capsys, q, stable):
    outcome = mismatch.judge(corner(q=q), LINE)
    assert outcome.resonance.q == pytest.approx(q, rel=1e-3)
    assert not outcome.passed
    assert (outcome.ringing.growth < 1) == stable
    figures = printed(capsys.readouterr().out)
    assert figures["kicked"] == 1
    assert figures["growth"] == pytest.approx(outcome.ringing.growth, rel=1e-3)
    assert figures["ringing_mv"] == pytest.approx(outcome.ringing.peak * 1e3, rel=1e-3)


def test_operating_point_away_from_the_ramp_kicks_from_the_ramp(corner, capsys, tmp_path):
    # Node 2's common mode lags the ramp by about 0.3 V with a 3.3 us time constant.
    outcome = mismatch.judge(corner(q=10.0, common_conductance=3e-6), LINE)
    assert outcome.passed
    assert outcome.ringing.growth < 0.05
    assert "pwl(0 0 5e-06 1.62)" in (tmp_path / "yield_kicked.spice").read_text()
    figures = printed(capsys.readouterr().out)
    assert (figures["kicked"], figures["pass"]) == (1, 1)


@pytest.mark.parametrize("node_offset, latched", [(5e-6, False), (10e-6, True)])
def test_latched_resonator_node_fails(corner, capsys, node_offset, latched):
    # node_offset / 62.832u across node 2: 80 mV, then 159 mV
    outcome = mismatch.judge(corner(q=10.0, node_offset=node_offset), LINE)
    assert outcome.passed != latched
    assert ("latched" in outcome.reason) == latched
    figures = printed(capsys.readouterr().out)
    assert figures["pass"] == (0 if latched else 1)
    assert ("q_sample" in figures) != latched


def test_untrimmable_line_fails_with_its_offset(corner, capsys):
    line = codes.Line("ss_cold", 1.62, untrimmable="no level brackets 2 MHz")
    outcome = mismatch.judge(corner(q=10.0), line)
    assert not outcome.passed
    assert outcome.resonance is None
    output = capsys.readouterr().out
    figures = printed(output)
    assert figures["offset_mv"] == pytest.approx(1.0, rel=1e-3)
    assert figures["pass"] == 0
    assert "q_sample" not in figures and "fcode" not in figures
    assert "no level brackets 2 MHz" in output


def test_sample_without_mismatch_fails_the_bench(corner, capsys):
    with pytest.raises(BenchError, match="mismatch is not applied"):
        mismatch.judge(corner(q=10.0, mismatch_switch=0), LINE)
    assert "pass" not in printed(capsys.readouterr().out)


@pytest.mark.parametrize("failure", ["stuck transient", "missing cell"])
def test_simulator_error_ends_the_sample(corner, capsys, cases, tmp_path, failure):
    if failure == "stuck transient":
        broken = corner(q=10.0, extra=f".include {cases / 'yield_stuck_transient.spice'}\n")
        message = "(?i)timestep too small"
    else:
        netlist = tmp_path / "no_followers.spice"
        netlist.write_text((cases / "yield_filter.spice").read_text().split(".subckt golf_buf")[0])
        broken = corner(q=10.0, netlist=netlist)
        message = "(?i)golf_buf"
    with pytest.raises(SpiceError, match=message):
        mismatch.judge(broken, LINE)
    assert "pass" not in printed(capsys.readouterr().out)


def run_by_signoff(monkeypatch, corner, table):
    """The bench as signoff runs it, from the environment, with its own table of trimmed codes."""
    for name, value in (("CORNER", corner.name), ("VDD", corner.vdd), ("TEMP", corner.temp),
                        ("HEADER", corner.header), ("NETLIST", corner.netlist), ("DIR", corner.folder),
                        ("SEED", corner.seed)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    main(lambda corner: mismatch.bench(corner, table))


def test_simulator_error_exits_non_zero(corner, capsys, cases, tmp_path, monkeypatch):
    table = tmp_path / "table.toml"
    table.write_text('[[point]]\ncorner = "ss_cold"\nvdd = 1.62\nfcode = 50\nqcode = 4\nends = []\n')
    broken = corner(q=10.0, extra=f".include {cases / 'yield_stuck_transient.spice'}\n")
    with pytest.raises(SystemExit) as ended:
        run_by_signoff(monkeypatch, broken, table)
    assert ended.value.code == 1
    output = capsys.readouterr()
    assert "bench failed" in output.err and "imestep too small" in output.err
    assert "pass" not in printed(output.out)


def test_untrimmable_line_exits_zero(corner, capsys, tmp_path, monkeypatch):
    table = tmp_path / "table.toml"
    table.write_text('[[point]]\ncorner = "ss_cold"\nvdd = 1.62\nuntrimmable = "native Q below 4"\nends = []\n')
    run_by_signoff(monkeypatch, corner(q=10.0), table)
    figures = printed(capsys.readouterr().out)
    assert figures["pass"] == 0
    assert figures["offset_mv"] == pytest.approx(1.0, rel=1e-3)


def test_bench_needs_a_sample_and_its_table_line(corner, tmp_path):
    table = tmp_path / "table.toml"
    table.write_text('[[point]]\ncorner = "tt"\nvdd = 1.8\nfcode = 58\nqcode = 2\nends = []\n')
    with pytest.raises(BenchError, match="holds 0 lines for ss_cold at 1.62 V"):
        mismatch.bench(corner(), table)
    table.write_text('[[point]]\ncorner = "ss_cold"\nvdd = 1.62\nfcode = \n')
    with pytest.raises(BenchError, match="garbled"):
        mismatch.bench(corner(), table)
    unseeded = corner()
    unseeded = Corner(**{**vars(unseeded), "seed": ""})
    with pytest.raises(BenchError, match="mismatch samples only"):
        mismatch.bench(unseeded, table)


# Node voltages

PAIRS = (("a", "b"), ("c", "d"))


def test_difference_and_common_mode():
    nodes = {"a": 0.9, "b": 0.7}
    assert mismatch.difference(nodes, ("a", "b")) == pytest.approx(0.2)
    assert mismatch.difference(nodes, ("b", "a")) == pytest.approx(-0.2)
    assert mismatch.common_mode(nodes, ("a", "b")) == pytest.approx(0.8)


@pytest.mark.parametrize("values", [(0.85, 0.8, 0.68, 0.8), (0.68, 0.8, 0.85, 0.8)])
def test_largest_offset_takes_the_larger_by_size(values):
    nodes = dict(zip("abcd", values))
    assert mismatch.largest_offset(nodes, PAIRS) == pytest.approx(0.12)
    assert mismatch.largest_offset(nodes, PAIRS[::-1]) == pytest.approx(0.12)


@pytest.mark.parametrize("pairs", [PAIRS, PAIRS[::-1]])
def test_largest_move_of_difference_and_common_mode(pairs):
    before = {"a": 0.8, "b": 0.8, "c": 0.8, "d": 0.8}
    # pair a, b: difference -0.02, common mode -0.01; pair c, d: common mode +0.03 alone
    after = {"a": 0.78, "b": 0.8, "c": 0.83, "d": 0.83}
    assert mismatch.largest_move(before, after, pairs) == pytest.approx(0.03)
    assert mismatch.largest_move(after, before, pairs) == pytest.approx(0.03)
    # a difference of 0.05 outgrows it
    after["b"] = 0.83
    assert mismatch.largest_move(before, after, pairs) == pytest.approx(0.05)


def test_largest_change_over_the_named_nodes():
    first = {"a": 0.8, "b": 0.6, "c": 5.0}
    second = {"a": 0.7995, "b": 0.6002, "c": -5.0}
    assert mismatch.largest_change(first, second, ("a", "b")) == pytest.approx(0.5e-3)
    assert mismatch.largest_change(second, first, ("b", "a")) == pytest.approx(0.5e-3)
    with pytest.raises(BenchError, match="no voltage of node d"):
        mismatch.largest_change(first, second, ("a", "d"))
    with pytest.raises(BenchError, match="no node named"):
        mismatch.largest_change(first, second, ())


def test_node_voltages_missing_or_garbled():
    with pytest.raises(BenchError, match="no voltage of node d"):
        mismatch.largest_offset({"a": 0.8, "b": 0.8, "c": 0.8}, PAIRS)
    with pytest.raises(BenchError, match="not a number"):
        mismatch.difference({"a": "0.8 V", "b": 0.8}, ("a", "b"))
    with pytest.raises(BenchError, match="nan"):
        mismatch.largest_move({"a": 0.8, "b": 0.8}, {"a": math.nan, "b": 0.8}, PAIRS[:1])
    with pytest.raises(BenchError, match="not a number"):
        mismatch.largest_change({"a": None}, {"a": 0.8}, ("a",))


def test_settled_offset_is_the_mean_after_start():
    time = np.concatenate([np.linspace(0.0, 4e-6, 7), np.linspace(4.5e-6, 10e-6, 300)])
    record = 2e-3 + 1e3 * time
    # mean of 2 mV + t (1 mV/us) over 4.5 to 10 us
    assert mismatch.settled_offset(time, record, 4.5e-6) == pytest.approx(2e-3 + 7.25e-3, rel=1e-9)
    assert mismatch.settled_offset(time, -record, 4.5e-6) == pytest.approx(-9.25e-3, rel=1e-9)


def test_settled_offset_bad_records():
    time = np.linspace(0.0, 10e-6, 101)
    with pytest.raises(BenchError, match="differ in shape"):
        mismatch.settled_offset(time, np.zeros(100), 5e-6)
    with pytest.raises(BenchError, match="no record after"):
        mismatch.settled_offset(time, np.zeros(101), 11e-6)
    broken = np.zeros(101)
    broken[80] = np.nan
    with pytest.raises(BenchError, match="NaN"):
        mismatch.settled_offset(time, broken, 5e-6)


# Judgement

def resonance(q):
    return Resonance(f0=2.0e6, q=q, gain=1.0)


@pytest.mark.parametrize("reading, move, clear", [
    (resonance(10.0), 0.004, True),
    (resonance(-10.0), 0.004, True),
    (resonance(39.0), 0.0, True),
    (resonance(41.0), 0.0, False),
    (resonance(-41.0), 0.0, False),
    (None, 0.0, False),
    (resonance(10.0), 0.026, False),
    (resonance(10.0), 0.024, True),
])
def test_unclear(reading, move, clear):
    assert (mismatch.unclear(reading, move) == "") == clear


def test_unclear_names_its_reason():
    assert "no Q" in mismatch.unclear(None, 0.0)
    assert "130" in mismatch.unclear(resonance(-130.0), 0.0)
    # the move comes first: a reading of the wrong state says nothing either way
    assert "30.0 mV" in mismatch.unclear(resonance(-130.0), 0.03)
    with pytest.raises(BenchError, match="nan"):
        mismatch.unclear(resonance(10.0), math.nan)
    with pytest.raises(BenchError, match="Q is not a number"):
        mismatch.unclear(resonance("ten"), 0.0)


@pytest.mark.parametrize("q, ringing, passed", [
    (10.0, None, True),
    (7.0, None, True),
    (14.0, None, True),
    (6.99, None, False),
    (14.01, None, False),
    (-10.0, None, False),
    (10.0, Ringing(peak=0.5e-3, growth=0.2), True),
    (10.0, Ringing(peak=0.5e-3, growth=1.2), False),
    (10.0, Ringing(peak=2e-3, growth=0.2), False),
])
def test_passes(q, ringing, passed):
    assert mismatch.passes(resonance(q), ringing) == passed


def test_passes_without_a_reading_or_with_a_garbled_one():
    assert not mismatch.passes(None)
    assert not mismatch.passes(None, Ringing(peak=0.0, growth=0.0))
    with pytest.raises(BenchError, match="nan"):
        mismatch.passes(resonance(math.nan))
    with pytest.raises(BenchError, match="growth"):
        mismatch.passes(resonance(10.0), Ringing(peak=0.0, growth=None))
