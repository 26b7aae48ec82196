import math
from pathlib import Path

import numpy as np
import pytest

from golf.im3_split import (BLOCKS, PORTS, PRODUCT, TONES, WINDOW, Fet, Injection, Port, Share, Split,
                            bench_devices, flatten, header, injections, make_corner, nonlinear, phasors, port_currents,
                            report, shares, subcircuits, table, with_sources)
from golf.measure import MeasureError
from golf.testbench import FBITS, QBITS, ROOT, BenchError

CASES = Path(__file__).resolve().parent / "cases"
START = 21e-6
FREQUENCIES = (TONES[0], TONES[1], PRODUCT)


def uneven_time(start=20e-6, stop=START + WINDOW + 1e-6, seed=3):
    """A transient's time points: steps of 0.5 to 2 ns, one breakpoint written twice."""
    steps = np.random.default_rng(seed).uniform(0.5e-9, 2e-9, int((stop - start) / 1e-9))
    time = start + np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    return np.insert(time, 5000, time[5000])


def cosine(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * (time - START) + phase)


# Phasors

def test_phasors_of_known_tones():
    time = uneven_time()
    record = (0.3 + 2e3 * (time - START) + cosine(time, 0.05, TONES[0], 0.4)
              + cosine(time, 0.02, TONES[1], -1.1) + cosine(time, 1e-4, PRODUCT, 2.5)
              + cosine(time, 0.01, 3 * TONES[0]))
    scales = np.arange(1, 41)
    found = phasors(time, scales[:, None] * record, FREQUENCIES, START, START + WINDOW)
    expected = np.array([0.05 * np.exp(0.4j), 0.02 * np.exp(-1.1j), 1e-4 * np.exp(2.5j)])
    assert found.shape == (40, 3)
    for scale, row in zip(scales, found):
        assert row == pytest.approx(scale * expected, abs=scale * 1e-8)


# Linear part removal on a cubic transconductor: i = g1 v + g3 v^3 + gds vds

G1 = 100e-6
G3 = -40e-6
GDS = 2e-6
GMBS = 20e-6


def transconductor(time, tones, product):
    """Device records (id, vgs, vds, vbs) with an IM3-frequency voltage of its own on every terminal."""
    (a1, phase1), (a2, phase2) = tones
    b, phase3 = product
    vgs = (1.1 + cosine(time, a1, TONES[0], phase1) + cosine(time, a2, TONES[1], phase2)
           + cosine(time, b, PRODUCT, phase3))
    vds = 1.0 + cosine(time, 0.03, TONES[1], 0.7) + cosine(time, 5e-4, PRODUCT, -2.0)
    vbs = -0.15 + cosine(time, 2e-4, PRODUCT, 1.0)
    signal = vgs - 1.1
    current = 20e-6 + G1 * signal + G3 * signal ** 3 + GDS * (vds - 1.0) + GMBS * (vbs + 0.15)
    return current, vgs, vds, vbs


@pytest.mark.parametrize("tones, product", [
    (((0.05, 0.0), (0.05, 0.0)), (0.0, 0.0)),
    (((0.06, 0.3), (0.04, -1.2)), (0.002, 2.2)),
    (((0.1, -2.0), (0.1, 1.0)), (0.01, -0.5)),
])
def test_cubic_transconductor_leaves_its_known_im3_current(tones, product):
    time = uneven_time()
    records = transconductor(time, tones, product)
    found = phasors(time, records, FREQUENCIES, START, START + WINDOW)
    current = nonlinear(found[None, None, 0], found[None, 1:], [[[G1, GDS, GMBS]]])[0, 0]

    # the v^3 term at 2 f1 - f2: 3/4 a1^2 a2 from the tones, 3/2 (a1^2 + a2^2) B + 3/4 B^3 from the product
    (a1, phase1), (a2, phase2) = tones
    b, phase3 = product
    from_tones = 0.75 * a1 ** 2 * a2 * np.exp(1j * (2 * phase1 - phase2))
    from_product = (1.5 * (a1 ** 2 + a2 ** 2) + 0.75 * b ** 2) * b * np.exp(1j * phase3)
    expected = G3 * (from_tones + from_product)
    assert abs(current[2] - expected) < 1e-3 * abs(expected)

    # the linear part at the product frequency is far larger than what is left
    assert abs(G1 * found[1, 2]) > 5 * abs(expected) or b == 0


def test_linear_device_leaves_nothing():
    time = uneven_time()
    vgs = 1.1 + cosine(time, 0.05, TONES[0]) + cosine(time, 0.05, TONES[1]) + cosine(time, 1e-3, PRODUCT, 1.0)
    vds = 0.9 + cosine(time, 0.02, PRODUCT, -0.3)
    vbs = -0.2 + cosine(time, 0.01, TONES[0], 0.5)
    current = 30e-6 + G1 * (vgs - 1.1) + GDS * (vds - 0.9) + GMBS * (vbs + 0.2)
    found = phasors(time, [current, vgs, vds, vbs], FREQUENCIES, START, START + WINDOW)
    left = nonlinear(found[None, None, 0], found[None, 1:], [[[G1, GDS, GMBS]]])[0, 0]
    assert np.all(np.abs(left) < 1e-6 * np.abs(found[0, :2]).max())


# Garbled records

def _record():
    time = uneven_time()
    return time, cosine(time, 0.05, TONES[0]) + cosine(time, 1e-4, PRODUCT)


def test_nan_in_a_record_fails():
    time, record = _record()
    record[9000] = math.nan
    with pytest.raises(MeasureError, match="NaN"):
        phasors(time, record, FREQUENCIES, START, START + WINDOW)


def test_truncated_record_fails():
    time, record = _record()
    keep = time < START + 30e-6
    with pytest.raises(MeasureError, match="truncated"):
        phasors(time[keep], record[keep], FREQUENCIES, START, START + WINDOW)


def test_window_without_whole_periods_fails():
    time, record = _record()
    with pytest.raises(MeasureError, match="whole periods"):
        phasors(time, record, FREQUENCIES, START, START + 49.7e-6)


def test_records_of_another_length_fail():
    time, record = _record()
    with pytest.raises(MeasureError, match="shape"):
        phasors(time, record[:-10], FREQUENCIES, START, START + WINDOW)


def test_time_running_backwards_fails():
    time, record = _record()
    time[7000], time[7001] = time[7001], time[7000]
    with pytest.raises(MeasureError, match="backwards"):
        phasors(time, record, FREQUENCIES, START, START + WINDOW)


def test_swings_that_do_not_match_the_slopes_fail():
    with pytest.raises(MeasureError, match="do not match"):
        nonlinear(np.ones((2, 4, 3), complex), np.ones((2, 2, 3), complex), np.ones((2, 4, 3)))
    with pytest.raises(MeasureError, match="do not match"):
        nonlinear(np.ones((2, 4, 3), complex), np.ones((2, 3, 3), complex), np.ones((2, 3, 3)))


def test_nan_slope_fails():
    slopes = np.ones((1, 4, 3))
    slopes[0, 2, 1] = math.nan
    with pytest.raises(MeasureError, match="NaN"):
        nonlinear(np.ones((1, 4, 3), complex), np.ones((1, 3, 3), complex), slopes)


# Currents into the ports

@pytest.mark.parametrize("kind, terminal, side, channel, charge", [
    ("nfet", 0, 1, -0.5, -0.5),     # pair drain on the positive node: current out of it
    ("pfet", 0, -1, -0.5, -0.5),    # load drain on the negative node: current into it
    ("nfet", 2, 1, 0.5, -0.5),      # follower source: current into it
    ("nfet", 1, -1, 0.0, 0.5),      # gate: charge alone
    ("pfet", 2, 1, -0.5, 0.5),
])
def test_port_currents_follow_terminal_and_polarity(kind, terminal, side, channel, charge):
    fet = Fet("xdut.x", kind, ("a", "b", "c", "0"))
    quantities = np.array([[2e-9], [1e-15], [3e-15], [5e-15]], complex)
    found = port_currents(Injection(fet, "block", ((terminal, "node 1", side),)), quantities, [PRODUCT])
    assert set(found) == {"node 1"}
    assert found["node 1"][0][0] == pytest.approx(channel * 2e-9)
    assert found["node 1"][1][0] == pytest.approx(charge * 2j * np.pi * PRODUCT * quantities[1 + terminal, 0])


# Shares

def test_shares_add_up_and_keep_their_sign():
    simulated = 1e-3 * np.exp(0.7j)
    contributions = [1.2 * simulated, -0.3 * simulated, 0.1j * simulated]
    found = shares(contributions, simulated)
    assert found == pytest.approx([1.2, -0.3, 0.0], abs=1e-12)
    assert found.sum() == pytest.approx(shares([sum(contributions)], simulated)[0])


def test_share_of_no_product_fails():
    with pytest.raises(MeasureError, match="zero"):
        shares([1e-6], 0.0)


# Netlist and hierarchy of the bench

@pytest.fixture(scope="module")
def tt_corner(tmp_path_factory):
    return make_corner("tt", tmp_path_factory.mktemp("tt"))


def test_every_block_reaches_its_node(tt_corner):
    found = {(injection.fet.instance, injection.block): injection for injection in bench_devices(tt_corner)}
    count = {block.label: sum(1 for _, label in found if label == block.label) for block in BLOCKS}
    assert count == {"OTA1 pairs": 8, "OTA2 pairs": 8, "OTA1 loads": 2, "OTA2 loads": 2,
                     "NR1 cross-coupled pair": 2, "NR2 cross-coupled pair": 2, "input OTA": 10, "followers": 2}

    # OTA2 drives node 1 crossed from node 2, OTA1 drives node 2 straight from node 1
    assert found["xdut.xcore.xota2.xa0", "OTA2 pairs"].terminals == ((0, "node 1", 1), (1, "node 2", 1))
    assert found["xdut.xcore.xota1.xa0", "OTA1 pairs"].terminals == ((0, "node 2", -1), (1, "node 1", 1))
    assert found["xdut.xcore.xota2.xlp", "OTA2 loads"].terminals == ((0, "node 1", -1),)
    assert found["xdut.xcore.xnr2.xna", "NR2 cross-coupled pair"].terminals == ((0, "node 1", 1), (1, "node 1", -1))
    assert found["xdut.xin.xb0", "input OTA"].terminals == ((0, "node 1", 1),)
    assert found["xdut.xbuf.xfn", "followers"].terminals == ((1, "node 1", -1), (2, "output", -1))


def test_port_sources_are_idle(tt_corner):
    text = tt_corner.netlist.read_text().lower()
    for port in PORTS:
        assert f"{port.source} {port.negative} {port.positive} dc 0 ac 0" in text


def test_cell_without_its_end_fails():
    with pytest.raises(BenchError, match="end of golf_buf"):
        with_sources(".subckt golf_buf vdd vss inp inn outp outn\n", "golf_buf")


def _cells(replace=None, extra=""):
    texts = []
    for cell in ("golf", "golf_bias", "golf_ota_in", "golf_ota", "golf_negr", "golf_cmfb", "golf_buf", "golf_core"):
        text = (ROOT / "cells" / f"{cell}.spice").read_text()
        if replace and cell in replace:
            text = (CASES / replace[cell]).read_text()
        texts.append(text)
    return subcircuits("\n".join(texts) + extra)


TOP = ("Xdut vdd 0 inp inn outp outn vcm iref " + " ".join(f"fcode{index}" for index in range(FBITS)) + " "
       + " ".join(f"qcode{index}" for index in range(QBITS)) + " golf")


def test_flat_names_follow_ngspice():
    fets, maps = flatten(_cells(), TOP)
    assert maps["xdut.xcore"]("n1p") == "xdut.n1p"
    assert maps["xdut.xcore"]("n2p") == "xdut.xcore.n2p"
    assert maps["xdut.xbuf"]("outn") == "outn"
    assert maps["xdut.xcore.xota1"]("vss") == "0"
    pair = next(fet for fet in fets if fet.instance == "xdut.xcore.xota1.xb0")
    assert pair == Fet("xdut.xcore.xota1.xb0", "nfet", ("xdut.xcore.n2p", "xdut.n1n", "xdut.xcore.xota1.st", "0"))


def test_unknown_cell_fails():
    with pytest.raises(BenchError, match="no subcircuit golf_negr_old"):
        flatten(_cells({"golf_core": "im3_split_missing_cell.spice"}), TOP)


def test_instance_with_missing_nets_fails():
    cells = _cells(extra="\n.subckt golf_spare a b\nXS a golf_buf\n.ends golf_spare\n")
    with pytest.raises(BenchError, match="1 nets on golf_buf"):
        flatten(cells, "Xs a b golf_spare")


def test_fet_on_a_node_in_no_block_fails():
    fets, maps = flatten(_cells({"golf_cmfb": "im3_split_stray_fet.spice"}), TOP)
    with pytest.raises(BenchError, match="in no block: xdut.xcore.xcm1.xstray"):
        injections(fets, maps)


def test_block_without_fets_on_a_port_fails():
    fets, maps = flatten(_cells(), TOP)
    ports = [port for port in PORTS if port.name == "output"]
    with pytest.raises(BenchError, match="no fet of OTA1 pairs"):
        injections(fets, maps, ports=ports)


def test_port_of_no_instance_fails():
    fets, maps = flatten(_cells(), TOP)
    with pytest.raises(BenchError, match="no instance xdut.xcore.xspare"):
        injections(fets, maps, ports=PORTS + (Port("spare", "golf_core", "xdut.xcore.xspare", "a", "b"),))


# Corners

def test_header_of_ss_cold():
    text, vdd, temp = header("ss_cold", pdk_root="/kit")
    assert (vdd, temp) == (1.62, -40.0)
    assert ".include /kit/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice" in text
    assert ".include /kit/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice" in text
    assert ".temp -40\n" in text and ".param vdd=1.62\n" in text


def test_header_of_tt_takes_the_typical_rescap():
    text, vdd, _ = header("tt", pdk_root="/kit")
    assert vdd == 1.8
    assert "parameters_res_nom.spice" in text and "res_typical__cap_typical.spice" in text


def test_unknown_corner_fails():
    with pytest.raises(BenchError, match="no corner 'tt_hot'"):
        header("tt_hot")


def test_garbled_corner_table_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n temp = [27\n')
    with pytest.raises(BenchError, match="can't read the corners"):
        header("tt", limits=limits)


# Table

def test_table_rows_add_up():
    product = 1e-3 * np.exp(0.5j)
    blocks = {"OTA1 pairs": Share(0.9 * product, -0.02 * product, 0.8 * product, 0.003),
              "followers": Share(0.1 * product * np.exp(1j), 0j, 0.2 * product, 0.004)}
    result = Split(corner="tt", fcode=26, qcode=3, inputs=(0.05, 0.05), outputs=(0.05, 0.05), im3_dbc=-34.6,
                   node_tones=(0.06, 0.06), node=product, output=product, blocks=blocks)
    rows = {label: numbers for label, *numbers in (line.rsplit(None, 5) for line in table(result)[1:])}
    assert rows["OTA1 pairs"] == ["900.0", "+0", "+90.0", "-2.0", "+80.0"]
    assert rows["followers"] == ["100.0", "+57", f"{100 * 0.1 * np.cos(1.0):+.1f}", "+0.0", "+20.0"]
    assert rows["simulated"][:3] == ["1000.0", "+0", "+100.0"]
    assert float(rows["sum of blocks"][2]) == pytest.approx(90 + 10 * np.cos(1.0), abs=0.05)
    assert "-34.60 dBc" in report(result)[0]
