import json

import numpy as np
import pytest

from golf import model
from golf.model import Block, ModelError, OddPolynomial, Resonator
from golf.model_bench import NODE_2, NODES, least, opened, triangle_curves
from golf.testbench import FBITS, QBITS, ROOT, BenchError

SPAN = 0.5
GRID = np.linspace(-SPAN, SPAN, 201)


# Odd fits

def test_fit_recovers_a_known_cubic():
    x, y = model.odd_part(GRID, 3e-6 + 80e-6 * GRID + 5e-6 * GRID ** 2 - 40e-6 * GRID ** 3)
    polynomial, error = model.fit_odd(x, y, 3)
    assert polynomial.coefficients == pytest.approx((80e-6, -40e-6), rel=1e-9)
    assert error < 1e-9
    assert model.lowest_order(x, y) == 3


def test_fit_order_rises_until_one_percent():
    x, y = model.odd_part(GRID, 30e-6 * np.tanh(GRID / 0.2))
    order = model.lowest_order(x, y)
    _, below = model.fit_odd(x, y, order - 2)
    _, at = model.fit_odd(x, y, order)
    assert order > 3
    assert below > 0.01 >= at


def test_a_sign_flipped_cubic_flips_the_fitted_curve():
    x, y = model.odd_part(GRID, 80e-6 * GRID - 40e-6 * GRID ** 3)
    _, flipped = model.odd_part(GRID, 80e-6 * GRID + 40e-6 * GRID ** 3)
    assert model.fit_odd(x, y, 5)[0].coefficients[1] == pytest.approx(-40e-6, rel=1e-6)
    assert model.fit_odd(x, flipped, 5)[0].coefficients[1] == pytest.approx(40e-6, rel=1e-6)


@pytest.mark.parametrize("x, y, match", [
    (np.linspace(-0.4, 0.5, 201), np.zeros(201), "symmetric"),
    (np.linspace(-0.5, 0.5, 200), np.zeros(200), "zero"),
    (GRID[::-1], GRID, "rise"),
    (GRID, np.where(GRID > 0.3, np.nan, GRID), "NaN"),
    (GRID[:5], GRID[:5], "short"),
    (GRID, GRID[:-1], "shape"),
    (GRID, ["a"] * GRID.size, "not numbers"),
])
def test_garbled_sweeps_fail(x, y, match):
    with pytest.raises(ModelError, match=match):
        model.odd_part(x, y)


def test_a_curve_no_polynomial_fits_fails():
    x, y = model.odd_part(GRID, np.sign(GRID) * 1e-6)
    with pytest.raises(ModelError, match="no odd polynomial"):
        model.lowest_order(x, y, max_order=9)


# Fit orders against IM3

def test_orders_rise_until_im3_settles():
    steps = iter([-25.0, -28.0, -29.2, -29.5, -40.0])
    orders, im3, history = model.settle_orders({"a": 3, "b": 7}, lambda orders: next(steps))
    assert orders == {"a": 9, "b": 13}
    assert im3 == -29.5
    assert history == [-25.0, -28.0, -29.2, -29.5]


@pytest.mark.parametrize("first", [{"a": 3, "b": 21}, {"a": 21, "b": 3}])
def test_orders_stop_at_the_highest_allowed_whichever_block_holds_it(first):
    calls = []

    def moving(orders):
        calls.append(dict(orders))
        return -20.0 - 5 * len(calls)

    with pytest.raises(ModelError, match="order 23"):
        model.settle_orders(first, moving, max_order=23)
    assert max(calls[-1].values()) == 23


# The resonator

C = 5.85e-12
GM = 77.7e-6
LOSS = GM / 20


def gyrator(output=OddPolynomial((0.85,)), blocks=()):
    return Resonator(capacitance=np.diag([C, C]), conductance=np.array([[LOSS, -GM], [GM, LOSS]]),
                     input_conductance=np.array([GM / 10, 0.0]), input_capacitance=np.zeros(2),
                     output=output, blocks=tuple(blocks))


def test_linear_resonator_has_its_f0_and_q():
    resonance = gyrator().resonance()
    assert resonance.f0 == pytest.approx(np.hypot(GM, LOSS) / C / (2 * np.pi), rel=1e-4)
    assert resonance.q == pytest.approx(np.hypot(GM, LOSS) / (2 * LOSS), rel=1e-4)
    assert resonance.gain == pytest.approx(0.85 * (GM / 10) / (2 * LOSS), rel=2e-3)


def test_im3_of_an_output_cubic_has_its_closed_form():
    k, k3 = 0.85, -2.0
    resonator = gyrator(output=OddPolynomial((k, k3)))
    levels = np.array([0.004, 0.005])
    amplitudes = np.abs(gyrator(output=OddPolynomial((1.0,))).response(np.array(model.TONES))) * levels
    products = 0.75 * abs(k3) * np.array([amplitudes[0] ** 2 * amplitudes[1], amplitudes[0] * amplitudes[1] ** 2])
    expected = 20 * np.log10(products.max() / (k * amplitudes.mean()))
    assert resonator.im3(levels).im3_dbc == pytest.approx(expected, abs=0.1)


def test_sign_of_an_ota_cubic_moves_f0_with_amplitude():
    """gm falling with amplitude pulls f0 down toward the tones, which lie below it here, so their
    gain rises; gm rising pushes f0 away."""
    def gain(a3):
        resonator = gyrator(blocks=[Block("ota1", 1, "v1", OddPolynomial((GM, a3))),
                                    Block("ota2", 0, "v2", OddPolynomial((-GM, -a3)))])
        small = resonator.im3([1e-4, 1e-4])
        large = resonator.im3([0.05, 0.05])
        return (large.a1 / 0.05) / (small.a1 / 1e-4)

    assert gain(+4 * GM) < 0.99
    assert gain(-4 * GM) > 1.01


def test_noise_of_one_node_has_its_closed_form():
    resonator = gyrator(output=OddPolynomial((0.5,)))
    freq = np.linspace(1e6, 3e6, 5)
    currents = np.array([np.full(5, 2e-12), np.zeros(5)])
    density = resonator.noise_density(freq, currents, np.zeros(5))
    w = 2 * np.pi * freq
    z11 = (LOSS + 1j * w * C) / ((LOSS + 1j * w * C) ** 2 + GM ** 2)
    assert density == pytest.approx(0.5 * np.abs(z11) * 2e-12, rel=1e-9)
    assert resonator.noise_density(freq, 2 * currents, np.zeros(5)) == pytest.approx(2 * density, rel=1e-12)


def test_block_on_a_wrong_node_or_drive_fails():
    with pytest.raises(ModelError, match="node"):
        Block("x", 2, "v1", OddPolynomial((1.0,)))
    with pytest.raises(ModelError, match="drive"):
        Block("x", 0, "v3", OddPolynomial((1.0,)))


# The record

def test_record_round_trip(tmp_path):
    resonator = gyrator(blocks=[Block("ota1", 1, "v1", OddPolynomial((GM, -GM)))])
    model.save(tmp_path / "model.json", resonator, fcode=34)
    again, record = model.load(tmp_path / "model.json")
    assert record == {"fcode": 34}
    assert again.im3([0.02, 0.02]).im3_dbc == pytest.approx(resonator.im3([0.02, 0.02]).im3_dbc, abs=1e-9)


def test_truncated_record_fails(tmp_path):
    model.save(tmp_path / "model.json", gyrator())
    text = (tmp_path / "model.json").read_text()
    (tmp_path / "model.json").write_text(text[: len(text) // 2])
    with pytest.raises(ModelError, match="not whole JSON"):
        model.load(tmp_path / "model.json")


@pytest.mark.parametrize("change, match", [
    (lambda d: d["model"].pop("conductance"), "conductance"),
    (lambda d: d["model"].update(capacitance=[[1e-12, 0.0]]), "shape"),
    (lambda d: d["model"].update(output=[]), "linear term"),
    (lambda d: d.pop("model"), "no model"),
])
def test_garbled_record_fails(tmp_path, change, match):
    model.save(tmp_path / "model.json", gyrator())
    data = json.loads((tmp_path / "model.json").read_text())
    change(data)
    (tmp_path / "model.json").write_text(json.dumps(data))
    with pytest.raises(ModelError, match=match):
        model.load(tmp_path / "model.json")


def test_missing_record_fails(tmp_path):
    with pytest.raises(ModelError, match="no model record"):
        model.load(tmp_path / "model.json")


# The bench's pure parts

def triangle(span=0.5, leg=100e-6, points=400):
    time = np.linspace(0, 4 * leg, 4 * points + 1)
    ramp = np.interp(time, [0, leg, 2 * leg, 3 * leg, 4 * leg], [0, span, 0, -span, 0])
    slope = np.gradient(ramp, time)
    return time, ramp, slope


def test_triangle_cancels_a_capacitive_current():
    time, ramp, slope = triangle()
    trace = 80e-6 * ramp - 40e-6 * ramp ** 3 + 6e-12 * slope
    grid, (curve,) = triangle_curves(time, ramp, [trace])
    assert curve == pytest.approx(80e-6 * grid - 40e-6 * grid ** 3, abs=1e-12)


@pytest.mark.parametrize("cut, match", [(0.6, "stops"), (None, "too few points")])
def test_short_or_sparse_triangle_fails(cut, match):
    time, ramp, _ = triangle(points=10) if cut is None else triangle()
    if cut is not None:
        keep = time <= cut * time[-1]
        time, ramp = time[keep], ramp[keep]
    with pytest.raises(BenchError, match=match):
        triangle_curves(time, ramp, [ramp])


def test_triangle_trace_with_nan_fails():
    time, ramp, _ = triangle()
    trace = ramp.copy()
    trace[7] = np.nan
    with pytest.raises(BenchError, match="NaN"):
        triangle_curves(time, ramp, [trace])


@pytest.mark.parametrize("values", [[9.0e-6, 4.5e-6], [4.5e-6, 9.0e-6]])
def test_least_cancelled_conductance_in_either_order(values):
    assert least(values) == 4.5e-6


def test_least_of_nothing_fails():
    with pytest.raises(BenchError):
        least([])


def test_core_gets_node_two_as_ports(cases):
    text = (cases / "extracted_core_804b111.spice").read_text()
    lines = opened(text, "golf_core", NODE_2).splitlines()
    assert lines[0].startswith(".subckt golf_core_nodes vdd vss")
    assert lines[0].endswith(" n2p n2n")
    assert lines[-1] == ".ends golf_core_nodes"


def test_filter_gets_both_nodes_as_ports_and_the_open_core():
    text = (ROOT / "cells/golf.spice").read_text()
    lines = opened(text, "golf", NODES, inner="golf_core").splitlines()
    assert lines[1].endswith(" n1p n1n n2p n2n")
    assert lines[0].startswith(".subckt golf_nodes vdd vss inp inn")
    core = [line for line in lines if line.endswith("golf_core_nodes")]
    codes = [f"fcode{index}" for index in range(FBITS)] + [f"qcode{index}" for index in range(QBITS)]
    assert core == ["+ " + " ".join(codes) + " n2p n2n golf_core_nodes"]
    assert "fcode7" in codes


def test_core_with_continued_header_gets_node_two_last():
    text = ".subckt golf_core vdd vss n1p\n+ n1n qcode0\nX0 n2p n1p a vss nfet\nX1 n2n n1n a vss nfet\n.ends\n"
    lines = opened(text, "golf_core", NODE_2).splitlines()
    assert lines[:2] == [".subckt golf_core_nodes vdd vss n1p", "+ n1n qcode0 n2p n2n"]


@pytest.mark.parametrize("text, inner, match", [
    (".subckt golf_ota a b\n.ends\n", None, "no golf_core"),
    (".subckt golf_core a b\nX0 n2p a b c nfet\n", None, "no .ends"),
    (".subckt golf_core a b\nX0 n2p a b c nfet\n.ends\n", None, "no net n2n"),
    (".subckt golf_core a b\nX0 n2p n2n b c nfet\n.ends\n", "golf_ota", "no instance of golf_ota"),
])
def test_core_without_its_nodes_fails(text, inner, match):
    with pytest.raises(BenchError, match=match):
        opened(text, "golf_core", NODE_2, inner=inner)
