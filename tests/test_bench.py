import math
import re
from pathlib import Path

import numpy as np
import pytest

from golf.bench import (LEVEL_CORRECTIONS, SEGMENT_GATES, SIGNAL_PATH, SWITCH, Bias, Device, bias_errors, break_loops,
                        extracted_devices, furthest, largest_offset, least, named_device, ota_tails, settle_levels,
                        signal_path, switched_off, windows_spread)
from golf.measure import Intermodulation
from golf.testbench import ROOT, BenchError, subcircuits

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
    assert {"xa0", "xb0", "xa1", "xw1", "xa3", "xb3", "xw3", "xt", "xlp", "xln"} <= devices
    for block in blocks:
        for device in devices:
            assert f"{block}.{device}" in SIGNAL_PATH


def test_cross_coupled_pairs_and_followers_are_listed():
    for device in _instances("golf_negr", r"XN[ab]"):
        assert f"xdut.xcore.xnr1.{device}" in SIGNAL_PATH
        assert f"xdut.xcore.xnr2.{device}" in SIGNAL_PATH
    for device in _instances("golf_buf", r"XF[pn]"):
        assert f"xdut.xbuf.{device}" in SIGNAL_PATH


@pytest.mark.parametrize("fcode, level", [(0, 0), (63, 0), (64, 1), (127, 1), (128, 2), (191, 2), (192, 3),
                                          (255, 3)])
def test_segments_follow_the_coarse_level(fcode, level):
    # segment k conducts on levels k and above
    for segment in (1, 2, 3):
        for device in (f"xa{segment}", f"xb{segment}", f"xw{segment}"):
            assert switched_off(named_device(f"xdut.xcore.xota2.{device}"), fcode) is (level < segment)
        assert switched_off(named_device(f"xdut.xin.xa{segment}"), fcode) is (level < segment)
    for device in ("xa0", "xb0", "xt", "xlp", "xln"):
        assert not switched_off(named_device(f"xdut.xcore.xota1.{device}"), fcode)
    assert not switched_off(named_device("xdut.xcore.xnr1.xna"), fcode)


@pytest.mark.parametrize("cell", ["golf_ota", "golf_ota_in"])
def test_segment_gates_are_the_switch_gates_of_the_schematic(cell):
    ports, body = subcircuits((CELLS / f"{cell}.spice").read_text())[cell]
    lines = {words[0]: words for words in body}
    for segment, gate in SEGMENT_GATES.items():
        assert lines[f"xw{segment}"][2] == gate
    assert SEGMENT_GATES == {"1": "t1", "2": "f7", "3": "t3"}
    # f7 is fcode7 through two inverters; f6b and f7b are the complements of fcode6 and fcode7
    assert lines["xjb7"][1:3] == ["f7", "f7b"] and lines["xib7"][1:3] == ["f7b", "fcode7"]
    assert lines["xib6"][1:3] == ["f6b", "fcode6"]
    # t1: a nand of the complements (nfets in series, pfets in parallel); t3: a nor of them
    assert lines["xnt1a"][1:4] == ["t1", "f6b", "nt1"] and lines["xnt1b"][1:4] == ["nt1", "f7b", "vss"]
    assert lines["xpt1a"][1:4] == ["t1", "f6b", "vdd"] and lines["xpt1b"][1:4] == ["t1", "f7b", "vdd"]
    assert lines["xnt3a"][1:4] == ["t3", "f6b", "vss"] and lines["xnt3b"][1:4] == ["t3", "f7b", "vss"]
    assert lines["xpt3a"][1:4] == ["pt3", "f6b", "vdd"] and lines["xpt3b"][1:4] == ["t3", "f7b", "pt3"]


def test_only_source_switches_are_judged_by_their_drop():
    switches = [device for device in SIGNAL_PATH if SWITCH.search(device)]
    assert len(switches) == 9
    assert all(device.rsplit(".", 1)[1] in ("xw1", "xw2", "xw3") for device in switches)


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


# Worst picks: stability, common-mode error, saturation

@pytest.mark.parametrize("margins, least_margin, loop", [
    ([(62.0, "gl1, fcode 34"), (48.5, "gl2, fcode 127")], 48.5, "gl2, fcode 127"),
    ([(48.5, "gl2, fcode 127"), (62.0, "gl1, fcode 34")], 48.5, "gl2, fcode 127"),
    ([(-12.0, "gl1, fcode 0"), (71.0, "gl2, fcode 0")], -12.0, "gl1, fcode 0"),
    ([(71.0, "gl2, fcode 0"), (-12.0, "gl1, fcode 0")], -12.0, "gl1, fcode 0"),
])
def test_least_phase_margin_in_either_order(margins, least_margin, loop):
    assert least(margins, "phase margins") == (least_margin, loop)


@pytest.mark.parametrize("margins, expected", [
    ([(0.193, "xdut.xcore.x201"), (0.126, "xdut.xcore.x6")], (0.126, "xdut.xcore.x6")),
    ([(0.126, "xdut.xcore.x6"), (0.193, "xdut.xcore.x201")], (0.126, "xdut.xcore.x6")),
    ([(0.05, "xdut.xin.xa0"), (-0.02, "xdut.xbuf.xfp"), (0.3, "xdut.xcore.x6")], (-0.02, "xdut.xbuf.xfp")),
    ([(0.3, "xdut.xcore.x6"), (-0.02, "xdut.xbuf.xfp"), (0.05, "xdut.xin.xa0")], (-0.02, "xdut.xbuf.xfp")),
])
def test_least_saturation_margin_in_either_order(margins, expected):
    assert least(margins, "saturation margins") == expected


@pytest.mark.parametrize("pairs, error", [
    ([(1.010, 1.014), (0.990, 0.996)], 0.010),
    ([(0.990, 0.996), (1.010, 1.014)], 0.010),
    ([(1.002, 1.000), (0.960, 0.970)], -0.037),
    ([(0.960, 0.970), (1.002, 1.000)], -0.037),
])
def test_common_mode_error_is_the_worst_node_in_either_order(pairs, error):
    # the start-up bench prints its magnitude, node 1 or node 2 whichever is further from vcm
    assert largest_offset(pairs, 1.002) == pytest.approx(error, abs=1e-12)


@pytest.mark.parametrize("pairs, expected", [
    ([(0.004, "vcm"), (-0.011, "output common mode")], (-0.011, "output common mode")),
    ([(-0.011, "output common mode"), (0.004, "vcm")], (-0.011, "output common mode")),
    ([(0.02, "vcm"), (-0.003, "output common mode")], (0.02, "vcm")),
])
def test_furthest_keeps_its_sign_in_either_order(pairs, expected):
    assert furthest(pairs, "bias errors") == expected


@pytest.mark.parametrize("pick", [least, furthest])
@pytest.mark.parametrize("pairs", [[], [(math.nan, "a")], [(1.0, "a"), (math.inf, "b")], [(None, "a")]])
def test_worst_of_garbled_values_fails(pick, pairs):
    with pytest.raises(BenchError, match="not all numbers"):
        pick(pairs, "margins")


# Start-up against the steady supply

def test_bias_errors_of_a_live_start_up():
    steady = Bias(vcm=1.000, output_cm=0.700, idd=230e-6)
    started = Bias(vcm=1.003, output_cm=0.692, idd=232.3e-6)
    voltages, idd_error = bias_errors(started, steady)
    assert voltages == [(pytest.approx(0.003), "vcm"), (pytest.approx(-0.008), "output common mode")]
    assert furthest(voltages, "bias errors") == (pytest.approx(-0.008), "output common mode")
    assert idd_error == pytest.approx(1.0)


def test_a_dead_bias_reads_as_large_errors():
    # nodes near vcm, but vcm and the current far from the steady point
    voltages, idd_error = bias_errors(Bias(0.35, 0.05, 12e-6), Bias(1.0, 0.7, 230e-6))
    assert furthest(voltages, "bias errors") == (pytest.approx(-0.65), "vcm")
    assert idd_error == pytest.approx(-94.78, abs=0.01)


@pytest.mark.parametrize("started, steady, message", [
    (Bias(1.0, 0.7, 230e-6), Bias(1.0, 0.7, 0.0), "supply current 0 uA"),
    (Bias(1.0, 0.7, 230e-6), Bias(1.0, 0.7, -5e-6), "supply current -5 uA"),
    (Bias(math.nan, 0.7, 230e-6), Bias(1.0, 0.7, 230e-6), "not all numbers"),
    (Bias(1.0, 0.7, 230e-6), Bias(1.0, math.inf, 230e-6), "not all numbers"),
])
def test_garbled_bias_fails(started, steady, message):
    with pytest.raises(BenchError, match=message):
        bias_errors(started, steady)


# IM3 over the record's windows

def _window(im3_dbc):
    return Intermodulation(a1=0.05, a2=0.05, a_low=1e-3, a_high=1e-3, im3_dbc=im3_dbc)


@pytest.mark.parametrize("values", [(-35.56, -35.60, -35.59), (-35.59, -35.60, -35.56), (-35.60, -35.56, -35.59)])
def test_window_spread_in_any_order(values):
    assert windows_spread([_window(value) for value in values]) == pytest.approx(0.04)


@pytest.mark.parametrize("values", [(), (-35.5,), (-35.5, math.nan), (-35.5, -math.inf)])
def test_window_spread_of_garbled_windows_fails(values):
    with pytest.raises(BenchError, match="not two or more numbers"):
        windows_spread([_window(value) for value in values])


# The extracted core: an excerpt of Magic's extraction at 804b111, whose switches take fcode4 and fcode5

EXTRACTED = (ROOT / "tests/cases/extracted_core_804b111.spice").read_text()
SIX_BITS = {"1": "f4", "2": "f5"}
TAIL = re.compile(r"^(X\d+) (?:vss ntail([12]) xota\2_st|xota([12])_st ntail\3 vss) vss sky130_fd_pr__nfet_01v8 ",
                  re.MULTILINE)


def _seven_bits(text):
    """The excerpt with the switch gates as the seven-bit core named them."""
    return re.sub(r"_f5(?=\s)", "_f6", re.sub(r"_f4(?=\s)", "_f5x", text)).replace("_f5x", "_f5")


def _eight_bits(text):
    """The excerpt with the switch gates as the eight-bit core names them: _t1 for s1, _f7 for s2."""
    return re.sub(r"_f4(?=\s)", "_t1", re.sub(r"_f5(?=\s)", "_f7", text))


def test_tails_come_from_the_schematic():
    tails = ota_tails(subcircuits((CELLS / "golf_core.spice").read_text() + (CELLS / "golf_ota.spice").read_text()))
    assert [tail.ota for tail in tails] == ["xota1", "xota2"]
    assert tails[0].gates == {"ntail1", "xota1_ntail"} and tails[0].ends == {"xota1_st", "vss"}
    assert tails[1].gates == {"ntail2", "xota2_ntail"} and tails[1].ends == {"xota2_st", "vss"}
    assert [tail.fingers for tail in tails] == [56, 56]


def test_every_tail_finger_of_the_extraction_is_found():
    tails = {name.lower() for name, *_ in TAIL.findall(EXTRACTED)}
    assert len(tails) == 112
    instances = {device.instance.rsplit(".", 1)[1] for device in extracted_devices(EXTRACTED, segment_gates=SIX_BITS)}
    assert tails <= instances
    # tail copies and diode fingers on the same gate are no tails
    assert not {"x49", "x33", "x58"} & instances


def test_extracted_devices_are_classed_by_their_nets():
    devices = extracted_devices(EXTRACTED, segment_gates=SIX_BITS)
    classes = {}
    for device in devices:
        key = (device.kind, device.segment, device.switch)
        classes[key] = classes.get(key, 0) + 1
    # 112 tails, 24 always-on pair fingers, 4 cross-coupled; 32 loads; 3 and 7 units a side of two OTAs
    assert classes == {("nfet", "", False): 140, ("pfet", "", False): 32, ("nfet", "1", False): 12,
                       ("nfet", "2", False): 28, ("nfet", "1", True): 4, ("nfet", "2", True): 8}
    named = {device.instance.rsplit(".", 1)[1]: device for device in devices}
    assert named["x168"] == Device("xdut.xcore.x168", "nfet", "2", True)
    assert named["x133"] == Device("xdut.xcore.x133", "nfet", "1")
    assert named["x67"].kind == "pfet" and named["x6"].model == "@m.xdut.xcore.x6.msky130_fd_pr__nfet_01v8"
    assert "x3" not in named


def test_eight_bit_switch_gates_are_taken():
    devices = extracted_devices(_eight_bits(EXTRACTED))
    assert sum(device.switch for device in devices) == 12
    assert {device.segment for device in devices if device.switch} == {"1", "2"}


@pytest.mark.parametrize("text, gate", [(EXTRACTED, r"_f[45]"), (_seven_bits(EXTRACTED), r"_f[56]")])
def test_switches_on_other_code_bits_fail(text, gate):
    message = rf"X\d+ of segment \d has its gate on xota\d{gate}, not on the level decode's (t1|f7)"
    with pytest.raises(BenchError, match=message):
        extracted_devices(text)


def _without(text, lines):
    return "\n".join(line for line in text.split("\n") if line.split(" ", 1)[0] not in lines)


@pytest.mark.parametrize("text, counts", [
    (_without(EXTRACTED, {"X6"}), r"111 tail fingers in the extracted golf_core \(55 on xota1, 56 on xota2\)"),
    (_without(EXTRACTED, {"X7", "X23"}), r"110 tail fingers .*\(56 on xota1, 54 on xota2\)"),
    (EXTRACTED.replace(" ntail1 ", " ntail_1 "), r"56 tail fingers .*\(0 on xota1, 56 on xota2\)"),
    (EXTRACTED.replace("xota2_st", "xota2_tail"), r"56 tail fingers .*\(56 on xota1, 0 on xota2\)"),
])
def test_a_missing_or_renamed_tail_finger_fails(text, counts):
    with pytest.raises(BenchError, match=counts + ", not 112: 56 a golf_ota as its XT"):
        extracted_devices(text, segment_gates=SIX_BITS)


def test_the_expected_count_follows_the_schematic():
    schematic = (CELLS / "golf_core.spice").read_text() + (CELLS / "golf_ota.spice").read_text()
    assert " nf=56 " in schematic
    with pytest.raises(BenchError, match="112 tail fingers .*, not 120: 60 a golf_ota"):
        extracted_devices(EXTRACTED, schematic=schematic.replace(" nf=56 ", " nf=60 "), segment_gates=SIX_BITS)


@pytest.mark.parametrize("schematic, message", [
    ((CELLS / "golf_ota.spice").read_text(), "no golf_core"),
    ((CELLS / "golf_core.spice").read_text(), "no golf_ota"),
    ((CELLS / "golf_core.spice").read_text() + (CELLS / "golf_ota.spice").read_text().replace("\nXT ", "\nXTT "),
     "no tail XT"),
])
def test_a_schematic_without_the_tail_fails(schematic, message):
    with pytest.raises(BenchError, match=message):
        extracted_devices(EXTRACTED, schematic=schematic, segment_gates=SIX_BITS)


def test_signal_path_of_an_extracted_core_keeps_the_blocks_outside_it():
    instances = [device.instance for device in signal_path(_eight_bits(EXTRACTED))]
    assert "xdut.xin.xa0" in instances and "xdut.xbuf.xfp" in instances
    assert not any(instance.startswith("xdut.xcore.xota") for instance in instances)


def test_signal_path_of_a_schematic_core_is_named():
    netlist = "\n".join((CELLS / f"{cell}.spice").read_text() for cell in ("golf_core", "golf_ota", "golf_negr"))
    assert [device.instance for device in signal_path(netlist)] == SIGNAL_PATH


def test_extracted_core_without_signal_path_fails():
    with pytest.raises(BenchError, match="no signal-path device"):
        extracted_devices(".subckt golf_core vdd vss\nX0 a b vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends\n")


def _line(text, name):
    return next(line for line in text.split("\n") if line.startswith(name + " "))


def test_break_loops_moves_only_the_cmfb_side_of_a_flat_core():
    text = break_loops(EXTRACTED)
    # the CMFB's output mirror, cascode and gate-line diode
    assert _line(text, "X20").split()[1] == "gl1_cmfb"
    assert _line(text, "X43").split()[3] == "gl1_cmfb"
    assert _line(text, "X171").split()[2] == "gl1_cmfb"
    assert _line(text, "X102").split()[2] == "gl2_cmfb"
    assert _line(text, "X328").split()[3] == "gl2_cmfb"
    # loads, negative-conductance legs and wiring stay on the gate line
    for name, position, net in (("X67", 2, "gl1"), ("X160", 3, "gl1"), ("X234", 2, "gl2"), ("X238", 1, "gl2"),
                                ("Cw36", 2, "gl1")):
        assert _line(text, name).split()[position] == net
    assert text.count("gl1_cmfb") == 11 and text.count("gl2_cmfb") == 11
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
