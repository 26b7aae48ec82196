import math
import re
from pathlib import Path

import pytest

from golf.bench import (LEVEL_CORRECTIONS, SIGNAL_PATH, SWITCH, Device, break_loops, extracted_devices,
                        largest_offset, named_device, settle_levels, signal_path, switched_off)
from golf.testbench import ROOT, BenchError

CELLS = Path(__file__).resolve().parents[1] / "cells"
TARGET = 0.05


# Two-tone level correction

class Amplifier:
    """Output tones from input levels: a gain per tone and an optional cubic compression."""

    def __init__(self, gains, compression=0.0):
        self.gains = gains
        self.compression = compression
        self.calls = []

    def __call__(self, levels):
        self.calls.append(list(levels))
        outputs = []
        for gain, level in zip(self.gains, levels):
            linear = gain * level
            outputs.append(linear * (1 - self.compression * linear ** 2))
        return outputs


def test_levels_within_tolerance_run_once():
    amplifier = Amplifier([0.9, 1.1])
    levels = settle_levels(amplifier, [TARGET / 0.9 * 1.015, TARGET / 1.1 * 0.985], TARGET)
    assert levels.runs == 1
    assert levels.inputs == pytest.approx([TARGET / 0.9 * 1.015, TARGET / 1.1 * 0.985])
    assert levels.outputs == pytest.approx([TARGET * 1.015, TARGET * 0.985])


def test_linear_gain_error_is_corrected_in_one_step():
    amplifier = Amplifier([0.9, 1.1])
    levels = settle_levels(amplifier, [TARGET / 0.81, TARGET / 1.21], TARGET)
    assert levels.runs == 2
    assert levels.inputs == pytest.approx([TARGET / 0.9, TARGET / 1.1], rel=1e-12)
    assert levels.outputs == pytest.approx([TARGET, TARGET], rel=1e-12)
    assert amplifier.calls[0] == pytest.approx([TARGET / 0.81, TARGET / 1.21])


@pytest.mark.parametrize("gains", [(1.0, 1.08), (1.08, 1.0)])
def test_one_tone_off_corrects_that_tone(gains):
    amplifier = Amplifier(list(gains))
    levels = settle_levels(amplifier, [TARGET, TARGET], TARGET)
    assert levels.runs == 2
    assert levels.inputs == pytest.approx([TARGET / gains[0], TARGET / gains[1]], rel=1e-12)


def test_compression_converges_within_two_percent():
    # 10% compression at 50 mV: the first correction still lands a few percent low
    amplifier = Amplifier([1.0, 1.0], compression=0.1 / TARGET ** 2)
    levels = settle_levels(amplifier, [TARGET, TARGET], TARGET)
    assert 2 < levels.runs <= LEVEL_CORRECTIONS + 1
    assert all(abs(output / TARGET - 1) <= 0.02 for output in levels.outputs)
    assert levels.inputs[0] > TARGET * 1.1


def test_stuck_output_fails_after_the_corrections():
    amplifier = Amplifier([1.0, 1.0])

    def stuck(levels):
        amplifier(levels)
        return [0.046, 0.049]

    with pytest.raises(BenchError, match=r"46 and 49 mV after 3 level corrections, not 50 mV within 2%"):
        settle_levels(stuck, [TARGET, TARGET], TARGET)
    assert len(amplifier.calls) == LEVEL_CORRECTIONS + 1


@pytest.mark.parametrize("outputs, message", [
    ([math.nan, 0.05], "not all positive"),
    ([0.0, 0.05], "not all positive"),
    ([-0.05, 0.05], "not all positive"),
    ([0.05], "1 output tones for 2 input tones"),
    ([0.05, 0.05, 0.05], "3 output tones for 2 input tones"),
])
def test_garbled_outputs_fail(outputs, message):
    with pytest.raises(BenchError, match=message):
        settle_levels(lambda levels: outputs, [TARGET, TARGET], TARGET)


@pytest.mark.parametrize("levels, target", [
    ([TARGET, -TARGET], TARGET),
    ([TARGET, math.inf], TARGET),
    ([], TARGET),
    ([TARGET, TARGET], 0.0),
    ([TARGET, TARGET], math.nan),
])
def test_garbled_levels_fail(levels, target):
    with pytest.raises(BenchError, match="not"):
        settle_levels(Amplifier([1.0, 1.0]), levels, target)


# Saturation list

def _instances(cell, pattern):
    text = (CELLS / f"{cell}.spice").read_text()
    return {name.lower() for name in re.findall(rf"^({pattern})\s", text, re.MULTILINE | re.IGNORECASE)}


@pytest.mark.parametrize("cell, blocks", [
    ("golf_ota", ("xdut.xcore.xota1", "xdut.xcore.xota2")),
    ("golf_ota_in", ("xdut.xin",)),
])
def test_every_ota_segment_switch_tail_and_load_is_listed(cell, blocks):
    devices = _instances(cell, r"X[AB]\d+|XW\d+|XT|XL[pn]")
    assert {"xa0", "xb0", "xa1", "xw1", "xt", "xlp", "xln"} <= devices
    for block in blocks:
        for device in devices:
            assert f"{block}.{device}" in SIGNAL_PATH


def test_cross_coupled_pairs_and_followers_are_listed():
    for device in _instances("golf_negr", r"XN[ab]"):
        assert f"xdut.xcore.xnr1.{device}" in SIGNAL_PATH
        assert f"xdut.xcore.xnr2.{device}" in SIGNAL_PATH
    for device in _instances("golf_buf", r"XF[pn]"):
        assert f"xdut.xbuf.{device}" in SIGNAL_PATH


@pytest.mark.parametrize("fcode, first, second", [(0, False, False), (16, True, False), (32, False, True),
                                                  (63, True, True), (30, True, False), (47, False, True)])
def test_segments_follow_fcode4_and_fcode5(fcode, first, second):
    for device in ("xa1", "xb1", "xw1"):
        assert switched_off(named_device(f"xdut.xcore.xota2.{device}"), fcode) is not first
    for device in ("xa2", "xb2", "xw2"):
        assert switched_off(named_device(f"xdut.xin.{device}"), fcode) is not second
    for device in ("xa0", "xb0", "xt", "xlp", "xln"):
        assert not switched_off(named_device(f"xdut.xcore.xota1.{device}"), fcode)
    assert not switched_off(named_device("xdut.xcore.xnr1.xna"), fcode)


def test_only_source_switches_are_judged_by_their_drop():
    switches = [device for device in SIGNAL_PATH if SWITCH.search(device)]
    assert len(switches) == 6
    assert all(device.rsplit(".", 1)[1] in ("xw1", "xw2") for device in switches)


# Common mode held at a rail

@pytest.mark.parametrize("pairs, offset", [
    ([(1.80, 1.78), (0.01, 0.01)], -1.31),
    ([(0.01, 0.01), (1.80, 1.78)], -1.31),
    ([(1.33, 1.31), (1.30, 1.34)], 0.0),
    ([(1.50, 1.52), (1.30, 1.30)], 0.19),
    ([(1.30, 1.30), (1.50, 1.52)], 0.19),
])
def test_largest_offset_keeps_its_sign(pairs, offset):
    assert largest_offset(pairs, 1.32) == pytest.approx(offset, abs=1e-12)


@pytest.mark.parametrize("pairs", [[], [(1.3, math.nan)], [(1.3, 1.3), (math.inf, 1.3)]])
def test_largest_offset_of_garbled_voltages_fails(pairs):
    with pytest.raises(BenchError, match="not all numbers"):
        largest_offset(pairs, 1.32)


# The extracted core

EXTRACTED = (ROOT / "tests/cases/extracted_core.spice").read_text()


def test_extracted_devices_are_classed_by_their_nets():
    devices = {device.instance.rsplit(".", 1)[1]: device for device in extracted_devices(EXTRACTED)}
    assert set(devices) == {"x0", "x1", "x2", "x3", "x4", "x5", "x9"}
    assert devices["x1"].segment == "1" and not devices["x1"].switch
    assert devices["x2"] == Device("xdut.xcore.x2", "nfet", "1", True)
    assert devices["x0"].segment == "" and devices["x5"].segment == ""
    assert devices["x4"].kind == "pfet" and devices["x9"].kind == "pfet"
    assert devices["x3"].model == "@m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8"


def test_signal_path_of_an_extracted_core_keeps_the_blocks_outside_it():
    instances = [device.instance for device in signal_path(EXTRACTED)]
    assert "xdut.xin.xa0" in instances and "xdut.xbuf.xfp" in instances
    assert not any(instance.startswith("xdut.xcore.xota") for instance in instances)


def test_extracted_core_without_signal_path_fails():
    with pytest.raises(BenchError, match="no signal-path device"):
        extracted_devices(".subckt golf_core vdd vss\nX0 a b vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends\n")


def _line(text, name):
    return next(line for line in text.split("\n") if line.startswith(name + " "))


def test_break_loops_moves_only_the_cmfb_side_of_a_flat_core():
    text = break_loops(EXTRACTED)
    assert _line(text, "X6").split()[2] == "gl1_cmfb"
    assert _line(text, "X7").split()[1] == "gl1_cmfb"
    assert _line(text, "X8").split()[3] == "gl1_cmfb"
    assert _line(text, "X11").split()[1] == "gl2_cmfb"
    assert _line(text, "X12").split()[2] == "gl2_cmfb"
    for name, position, net in (("X9", 2, "gl1"), ("X10", 3, "gl1"), ("X4", 2, "gl2"), ("Cw0", 1, "gl1")):
        assert _line(text, name).split()[position] == net
    assert "Vprobe_gl1 gl1 gl1_cmfb dc 0 ac 0" in text and "Iprobe_gl2 0 gl2 dc 0 ac 0" in text
    assert text.index("Vprobe_gl2") < text.index(".ends")


def test_break_loops_moves_the_cmfb_pin_of_a_hierarchical_core():
    text = break_loops((ROOT / "cells/golf_core.spice").read_text())
    assert " gl1_cmfb " in _line(text, "XCM1") and " gl2_cmfb " in _line(text, "XCM2")
    assert " gl1 " in _line(text, "XOTA2")


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace("xcm2_", "xcmx_"), "output of XCM2"),
    ("* no core\n.subckt golf_bias vdd vss\n.ends\n", "no golf_core"),
])
def test_break_loops_fails_without_a_cmfb_or_a_core(text, message):
    with pytest.raises(BenchError, match=message):
        break_loops(text)
