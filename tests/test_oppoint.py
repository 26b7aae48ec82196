import math

import pytest

from golf.oppoint import (CLASS_NAMES, Device, check_segments, class_margins, classify, conducting, devices, fingers,
                          furthest, judged_devices, margin, ratio_error, schematic_cells, tail_errors, tail_pairs,
                          value, with_wiring)
from golf.testbench import ROOT, BenchError, subcircuits

# the case netlist's level decode: segments gated by f5 and f6 of seven bits, five of them fine
CASE_BITS = {"1": "f5", "2": "f6"}
CASE_FBITS = 5


@pytest.fixture
def case_cells(cases):
    return subcircuits((cases / "oppoint_golf.spice").read_text())


def _device(path, model="sky130_fd_pr__nfet_01v8", words=("x", "w=1", "l=1")):
    return Device(path, "golf_ota", path.rsplit(".", 1)[-1], model, tuple(words))


def _values(device, vds, vdsat, current=1e-6):
    return {device.vector("vds"): vds, device.vector("vdsat"): vdsat, device.vector("id"): current}


# Margins

def test_pfet_margin_known_answer():
    assert margin(-0.9, -0.2) * 1e3 == pytest.approx(700)


def test_nfet_margin_known_answer():
    assert margin(0.1, 0.15) * 1e3 == pytest.approx(-50)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_margin_picked_in_both_orders(order):
    first = _device("xdut.xcore.xota1.xcm")
    second = _device("xdut.xcore.xota2.xck")
    values = {**_values(first, 0.30, 0.10), **_values(second, 0.12, 0.10)}
    judged = [("copy", (first, second)[index]) for index in order]
    least, device = class_margins(judged, values)["copy"]
    assert least == pytest.approx(0.02)
    assert device is second


def test_margins_kept_apart_by_class():
    load = _device("xdut.xin.xlp", "sky130_fd_pr__pfet_01v8")
    tail = _device("xdut.xin.xt")
    values = {**_values(load, -0.5, -0.2), **_values(tail, 0.1, 0.15)}
    margins = class_margins([("load", load), ("tail", tail)], values)
    assert margins["load"][0] == pytest.approx(0.3)
    assert margins["tail"][0] == pytest.approx(-0.05)


def test_missing_vector_fails():
    device = _device("xdut.xcore.xota1.xt")
    values = _values(device, 0.3, 0.1)
    del values[device.vector("vdsat")]
    with pytest.raises(BenchError, match="no saved value"):
        class_margins([("tail", device)], values)


@pytest.mark.parametrize("garbled", [float("nan"), float("inf"), "0.1", None, True])
def test_garbled_vector_fails(garbled):
    device = _device("xdut.xcore.xota1.xt")
    values = _values(device, 0.3, 0.1)
    values[device.vector("vds")] = garbled
    with pytest.raises(BenchError, match="not a finite number"):
        class_margins([("tail", device)], values)


def test_value_reads_a_plain_number():
    assert value({"a": 0.25}, "a") == 0.25


# Tail against diode

def test_ratio_error_with_unequal_fingers():
    # 56 fingers at 0.95 uA against a diode of 2 at 1 uA a finger
    assert ratio_error(56 * 0.95e-6, 56, 2e-6, 2) * 100 == pytest.approx(-5)
    assert ratio_error(5 * 1.1e-6, 5, 4e-6, 4) * 100 == pytest.approx(10)


@pytest.mark.parametrize("diode_id", [0.0, -1e-6, float("nan")])
def test_ratio_error_without_a_diode_current_fails(diode_id):
    with pytest.raises(BenchError):
        ratio_error(10e-6, 10, diode_id, 1)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_largest_ratio_error_keeps_its_sign_in_both_orders(order):
    errors = [(0.01, "xdut.xcore.xota1"), (-0.03, "xdut.xcore.xota2"), (0.02, "xdut.xin")]
    assert furthest([errors[index] for index in order]) == (-0.03, "xdut.xcore.xota2")


def test_fingers_from_nf_and_m():
    assert fingers(("xt", "st", "ntail", "vss", "vss", "sky130_fd_pr__nfet_01v8", "w=6", "l=1", "nf=2", "m=2")) \
        == (4, 3.0, 1.0)


@pytest.mark.parametrize("words", [("xt", "w=6", "l=1", "nf=two"), ("xt", "l=1"), ("xt", "w=6", "l=1", "nf=0")])
def test_fingers_of_a_garbled_line_fail(words):
    with pytest.raises(BenchError):
        fingers(words)


def test_tail_errors_from_the_case_netlist(case_cells):
    pairs = tail_pairs(devices(case_cells))
    assert [ota for ota, _, _ in pairs] == ["xdut.xcore.xota1", "xdut.xin"]
    values = {}
    # xota1: 4 tail fingers at 1.02 uA against 2 diode fingers at 1 uA; xin: 5 at 0.97 against 1 at 1
    for (ota, tail, diode), (tail_id, diode_id) in zip(pairs, [(4.08e-6, 2e-6), (4.85e-6, 1e-6)]):
        values[tail.vector("id")] = tail_id
        values[diode.vector("id")] = diode_id
    errors = tail_errors(pairs, values)
    assert [error * 100 for error, _ in errors] == pytest.approx([2, -3])
    assert furthest(errors)[1] == "xdut.xin"


def test_tail_and_diode_of_other_fingers_fail(case_cells):
    body = case_cells["golf_ota"][1]
    index = next(index for index, words in enumerate(body) if words[0] == "xdt")
    body[index] = [word if not word.startswith("w=") else "w=8" for word in body[index]]
    with pytest.raises(BenchError, match="finger for finger"):
        tail_pairs(devices(case_cells))


# Classes and codes

def test_case_devices_classed(case_cells):
    classes = {device.path: classify(device.cell, device.name) for device in devices(case_cells)}
    assert classes["xdut.xcore.xota1.xt"] == "tail"
    assert classes["xdut.xin.xt"] == "tail"
    assert classes["xdut.xcore.xota1.xcc"] == "copy"
    assert classes["xdut.xcore.xota1.xdc0"] == "replica"
    assert classes["xdut.xcore.xota1.xdt"] == "tail"
    assert classes["xdut.xin.xlp"] == "load"
    assert classes["xdut.xcore.xnr1.xq1"] == "qdac"
    assert classes["xdut.xcore.xnr1.xdn"] == "qdac"
    assert classes["xdut.xcore.xcm1.xpg"] == "cmfb"
    assert classes["xdut.xcore.xota1.xb2"] == "pair"
    for switch in ("xdut.xcore.xota1.xw1", "xdut.xcore.xota1.xds1", "xdut.xcore.xota1.xjb5", "xdut.xcore.xnr1.xsq0",
                   "xdut.xcore.xnr1.xdq0", "xdut.xcore.xnr1.xkb0"):
        assert classes[switch] == "switch"
    for other in ("xdut.xcore.xota1.xpref", "xdut.xcore.xnr1.xna", "xdut.xbias.xm1"):
        assert classes[other] is None
    # resistors and capacitors are no fets
    assert "xdut.xcore.xcm1.xrp" not in classes and "xdut.xcore.xc1p0" not in classes


def test_devices_keep_model_and_vector_name(case_cells):
    load = next(device for device in devices(case_cells) if device.path == "xdut.xcore.xota1.xlp")
    assert load.kind == "pfet"
    assert load.vector("vdsat") == "@m.xdut.xcore.xota1.xlp.msky130_fd_pr__pfet_01v8[vdsat]"


def test_switched_off_segment_left_out():
    assert conducting("pair", "xa0", 0, 0, CASE_BITS, CASE_FBITS)
    assert not conducting("pair", "xa1", 0b0011111, 0, CASE_BITS, CASE_FBITS)
    assert conducting("pair", "xb1", 0b0100000, 0, CASE_BITS, CASE_FBITS)
    assert not conducting("pair", "xb2", 0b0100000, 0, CASE_BITS, CASE_FBITS)
    assert conducting("pair", "xa2", 0b1000000, 0, CASE_BITS, CASE_FBITS)
    assert not conducting("qdac", "xq1", 0, 0b01, CASE_BITS, CASE_FBITS)
    assert conducting("qdac", "xq1", 0, 0b10, CASE_BITS, CASE_FBITS)
    assert conducting("qdac", "xdn", 0, 0, CASE_BITS, CASE_FBITS)
    assert not conducting("replica", "xdc1", 0b0011111, 0, CASE_BITS, CASE_FBITS)
    assert conducting("replica", "xdc1", 0b0100000, 0, CASE_BITS, CASE_FBITS)
    assert conducting("replica", "xdc0", 0, 0, CASE_BITS, CASE_FBITS)
    assert conducting("copy", "xcc", 0, 0, CASE_BITS, CASE_FBITS)


def test_segment_without_a_level_fails():
    with pytest.raises(BenchError, match="no level in the bench"):
        conducting("pair", "xa3", 0, 0, CASE_BITS, CASE_FBITS)


def test_judged_devices_at_the_narrowest_level(case_cells):
    judged, off, unclassed = judged_devices(devices(case_cells), 0, 0, CASE_BITS, CASE_FBITS)
    paths = {device.path for _, device in judged}
    assert "xdut.xcore.xota1.xa0" in paths and "xdut.xin.xb0" in paths
    assert not any(path.endswith((".xa1", ".xb1", ".xa2", ".xb2")) for path in paths)
    assert "xdut.xcore.xnr1.xq0" in off and "xdut.xcore.xota1.xb2" in off and "xdut.xcore.xota1.xdc1" in off
    assert "xdut.xcore.xota1.xdc0" in paths and "xdut.xcore.xota1.xdt" in paths
    assert "golf_negr xna" in unclassed
    assert {kind for kind, _ in judged} == set(CLASS_NAMES)


def test_check_segments_against_the_bench_bits(case_cells):
    check_segments(case_cells, CASE_BITS)
    with pytest.raises(BenchError, match="not the bench's"):
        check_segments(case_cells, {"1": "f6", "2": "f7"})


def test_unknown_cell_fails(cases):
    cells = subcircuits((cases / "oppoint_unknown_cell.spice").read_text())
    with pytest.raises(BenchError, match="golf_negr"):
        devices(cells)


def test_extracted_core_fails(cases):
    with pytest.raises(BenchError, match="extracted"):
        schematic_cells((cases / "extracted_core_804b111.spice").read_text())


def test_netlist_without_core_fails(cases):
    with pytest.raises(BenchError, match="no golf_core"):
        schematic_cells((cases / "oppoint_golf.spice").read_text().replace("golf_core", "golf_kern"))


def test_cells_of_the_design_fall_in_every_class():
    netlist = "\n".join((ROOT / "cells" / f"{cell}.spice").read_text()
                        for cell in ("golf_bias", "golf_ota_in", "golf_buf", "golf_core", "golf_ota", "golf_negr",
                                     "golf_cmfb"))
    found = devices(schematic_cells(netlist))
    classes = {device.path: classify(device.cell, device.name) for device in found}
    for ota in ("xdut.xcore.xota1", "xdut.xcore.xota2"):
        assert classes[f"{ota}.xt"] == "tail"
        assert classes[f"{ota}.xcc"] == "copy" and classes[f"{ota}.xck"] == "copy"
        assert classes[f"{ota}.xlp"] == "load"
        assert classes[f"{ota}.xa0"] == "pair"
        assert classes[f"{ota}.xw1"] == "switch"
    assert classes["xdut.xin.xt"] == "tail"
    assert classes["xdut.xcore.xnr2.xq4"] == "qdac"
    assert classes["xdut.xcore.xcm2.xpk"] == "cmfb"
    assert len(tail_pairs(found)) == 3
    assert all(math.isfinite(fingers(device.words)[1]) for device in found if classes[device.path] == "tail")


# Wiring at the resonator nodes

def test_wiring_added_inside_golf_core_only():
    netlist = ".subckt golf_core vdd vss n1p n1n\nX1 a b c\n.ends golf_core\n.subckt golf_ota a\n.ends golf_ota\n"
    lines = with_wiring(netlist).splitlines()
    core = lines[:lines.index(".ends golf_core")]
    caps = [line.split() for line in lines if line.lower().startswith("cwiring")]
    assert [line.split() for line in core if line.lower().startswith("cwiring")] == caps
    assert sorted(words[1] for words in caps) == ["n1n", "n1p", "n2n", "n2p"]
    assert all(words[2] == "vss" and float(words[3]) == pytest.approx(0.8e-12) for words in caps)


@pytest.mark.parametrize("netlist", ["X1 a b c\n", ".ends golf_core\n.ends golf_core\n"])
def test_wiring_without_one_core_end_fails(netlist):
    with pytest.raises(BenchError):
        with_wiring(netlist)
