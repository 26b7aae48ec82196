import numpy as np
import pytest
from scipy.optimize import brentq

from golf.measure import (MeasureError, ac_peak, im3, im3_fit, noise_rms, peak_abs, phase_margin,
                          rejection_db, ringing, tian_loop_gain, tone_amplitudes)


# Band-pass biquads

def sweep(start=1e6, stop=4e6, per_decade=200):
    count = int(round(per_decade * np.log10(stop / start))) + 1
    return np.logspace(np.log10(start), np.log10(stop), count)


def biquad(freq, f0, q, gain=1.0, delay=0.0):
    """Band-pass with peak gain at f0; q < 0 puts the poles in the right half plane."""
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return gain * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0) * np.exp(-s * delay)


@pytest.mark.parametrize("q", [10.0, -10.0, 4.0, -4.0, 30.0])
def test_ac_peak_recovers_signed_q(q):
    freq = sweep()
    result = ac_peak(freq, biquad(freq, 2.0137e6, q, gain=0.93))
    assert result.f0 == pytest.approx(2.0137e6, rel=1e-6)
    assert result.q == pytest.approx(q, rel=1e-5)
    assert result.gain == pytest.approx(0.93, rel=1e-6)


@pytest.mark.parametrize("q", [10.0, -10.0])
def test_ac_peak_sign_survives_inversion_and_delay(q):
    freq = sweep()
    response = -biquad(freq, 1.985e6, q, delay=20e-9)
    result = ac_peak(freq, response)
    assert result.q == pytest.approx(q, rel=1e-5)
    assert result.f0 == pytest.approx(1.985e6, rel=1e-6)


def test_ac_peak_high_q_on_coarse_grid():
    freq = sweep(per_decade=50)
    result = ac_peak(freq, biquad(freq, 2.01e6, 200.0))
    assert result.q == pytest.approx(200.0, rel=1e-4)
    assert result.f0 == pytest.approx(2.01e6, rel=1e-7)


def test_ac_peak_with_parasitic_pole():
    freq = sweep()
    response = biquad(freq, 2e6, 10.0) / (1 + 1j * freq / 200e6)
    result = ac_peak(freq, response)
    assert result.q == pytest.approx(10.0, rel=0.01)
    assert result.f0 == pytest.approx(2e6, rel=0.001)


@pytest.mark.parametrize("f0, end", [(5e6, "last"), (0.6e6, "first")])
def test_ac_peak_outside_sweep(f0, end):
    freq = sweep()
    with pytest.raises(MeasureError, match=end):
        ac_peak(freq, biquad(freq, f0, 10.0))


def test_ac_peak_band_off_sweep():
    freq = np.linspace(1.9e6, 2.1e6, 41)
    with pytest.raises(MeasureError, match="-3 dB band"):
        ac_peak(freq, biquad(freq, 2e6, 1.0))


def test_ac_peak_needs_phase():
    freq = sweep()
    with pytest.raises(MeasureError, match="complex"):
        ac_peak(freq, np.abs(biquad(freq, 2e6, 10.0)))
    with pytest.raises(MeasureError, match="sign of Q"):
        ac_peak(freq, np.abs(biquad(freq, 2e6, 10.0)).astype(complex))


def test_ac_peak_bad_input():
    freq = sweep()
    good = biquad(freq, 2e6, 10.0)
    broken = good.copy()
    broken[40] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        ac_peak(freq, broken)
    with pytest.raises(MeasureError, match="differ in length"):
        ac_peak(freq, good[:-5])
    with pytest.raises(MeasureError, match="rise"):
        ac_peak(freq[::-1], good[::-1])
    with pytest.raises(MeasureError, match="missing"):
        ac_peak(None, good)
    with pytest.raises(MeasureError, match="not numeric"):
        ac_peak(["1meg", "2meg", "3meg", "4meg", "5meg"], good[:5])
    with pytest.raises(MeasureError, match="at least"):
        ac_peak(freq[:3], good[:3])


# Tones in a transient

def uneven_time(stop, count, seed=1):
    rng = np.random.default_rng(seed)
    inner = np.sort(rng.uniform(0.0, stop, count))
    return np.concatenate([[0.0], inner, [stop]])


def test_tone_amplitudes_on_uneven_samples():
    t = uneven_time(20e-6, 20000)
    v = (0.05 + 0.3 * np.cos(2 * np.pi * 1e6 * t + 0.4) + 0.1 * np.sin(2 * np.pi * 2e6 * t)
         + 0.02 * np.cos(2 * np.pi * 3e6 * t + 1.0))
    amplitudes = tone_amplitudes(t, v, [1e6, 2e6, 3e6], 5e-6, 20e-6)
    assert amplitudes == pytest.approx([0.3, 0.1, 0.02], rel=1e-4)


@pytest.mark.parametrize("a1, a3", [(0.05, 0.1), (0.1, 0.05)])
def test_rejection_takes_the_worse_tone(a1, a3):
    t = uneven_time(20e-6, 20000, seed=2)
    v = (a1 * np.cos(2 * np.pi * 1e6 * t) + 0.5 * np.cos(2 * np.pi * 2e6 * t + 0.3)
         + a3 * np.cos(2 * np.pi * 3e6 * t + 2.0))
    result = rejection_db(t, v, 2e6, [1e6, 3e6], 4e-6, 20e-6)
    assert result == pytest.approx(20 * np.log10(0.5 / 0.1), abs=1e-3)


def test_tones_bad_input():
    t = uneven_time(20e-6, 5000)
    v = np.cos(2 * np.pi * 2e6 * t)
    with pytest.raises(MeasureError, match="not inside the record"):
        rejection_db(t, v, 2e6, [1e6, 3e6], 4e-6, 25e-6)
    with pytest.raises(MeasureError, match="shorter than one period"):
        rejection_db(t, v, 2e6, [1e6, 3e6], 4e-6, 4.5e-6)
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        rejection_db(t, broken, 2e6, [1e6, 3e6], 4e-6, 20e-6)
    with pytest.raises(MeasureError, match="backwards"):
        tone_amplitudes(t[::-1], v, [2e6], 4e-6, 20e-6)
    with pytest.raises(MeasureError, match="missing"):
        rejection_db(t, v, 2e6, None, 4e-6, 20e-6)


# Two-tone intermodulation

F1, F2 = 1.98e6, 2.02e6


def two_tone(t, a1, a2, a_low, a_high):
    return (a1 * np.cos(2 * np.pi * F1 * t) + a2 * np.cos(2 * np.pi * F2 * t + 0.7)
            + a_low * np.cos(2 * np.pi * (2 * F1 - F2) * t + 1.1)
            + a_high * np.cos(2 * np.pi * (2 * F2 - F1) * t - 0.5))


@pytest.mark.parametrize("a_low, a_high", [(2e-4, 5e-4), (5e-4, 2e-4)])
def test_im3_takes_the_worse_product(a_low, a_high):
    t = uneven_time(70e-6, 35000, seed=3)
    result = im3(t, two_tone(t, 0.05, 0.048, a_low, a_high), F1, F2, 20e-6, 70e-6)
    assert result.a1 == pytest.approx(0.05, rel=1e-4)
    assert result.a2 == pytest.approx(0.048, rel=1e-4)
    assert result.a_low == pytest.approx(a_low, rel=1e-3)
    assert result.a_high == pytest.approx(a_high, rel=1e-3)
    assert result.im3_dbc == pytest.approx(20 * np.log10(5e-4 / 0.049), abs=0.01)


def test_im3_of_a_cubic():
    t = uneven_time(70e-6, 35000, seed=4)
    amplitude, cubic = 0.05, -2.0
    x = amplitude * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t))
    result = im3(t, x + cubic * x ** 3, F1, F2, 20e-6, 70e-6)
    product = 0.75 * abs(cubic) * amplitude ** 3
    tone = amplitude + 2.25 * cubic * amplitude ** 3
    assert result.a_low == pytest.approx(product, rel=1e-3)
    assert result.a_high == pytest.approx(product, rel=1e-3)
    assert result.im3_dbc == pytest.approx(20 * np.log10(product / tone), abs=0.01)


def test_im3_bad_input():
    t = uneven_time(70e-6, 35000, seed=5)
    v = two_tone(t, 0.05, 0.05, 1e-4, 1e-4)
    with pytest.raises(MeasureError, match="coherent"):
        im3(t, v, F1, F2, 20e-6, 69.3e-6)
    with pytest.raises(MeasureError, match="same bin"):
        im3(t, v, F1, F1, 20e-6, 70e-6)
    with pytest.raises(MeasureError, match="not inside the record"):
        im3(t[: t.size // 2], v[: t.size // 2], F1, F2, 20e-6, 70e-6)
    broken = v.copy()
    broken[7] = np.inf
    with pytest.raises(MeasureError, match="NaN or infinity"):
        im3(t, broken, F1, F2, 20e-6, 70e-6)


@pytest.mark.parametrize("a_low, a_high", [(5e-4, 2e-4), (2e-4, 5e-4)])
@pytest.mark.parametrize("start", [20e-6, 27.3e-6])
def test_im3_fit_takes_the_worse_product_in_any_window(a_low, a_high, start):
    t = uneven_time(70e-6, 35000, seed=6)
    result = im3_fit(t, two_tone(t, 0.05, 0.048, a_low, a_high), F1, F2, start, start + 25e-6)
    assert result.a1 == pytest.approx(0.05, rel=1e-3)
    assert result.a2 == pytest.approx(0.048, rel=1e-3)
    assert result.a_low == pytest.approx(a_low, rel=1e-2)
    assert result.a_high == pytest.approx(a_high, rel=1e-2)
    assert result.im3_dbc == pytest.approx(20 * np.log10(5e-4 / 0.049), abs=0.05)


def test_im3_fit_of_a_cubic_agrees_with_the_coherent_window():
    t = uneven_time(70e-6, 35000, seed=7)
    amplitude, cubic = 0.05, -2.0
    x = amplitude * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t))
    coherent = im3(t, x + cubic * x ** 3, F1, F2, 20e-6, 70e-6)
    fitted = im3_fit(t, x + cubic * x ** 3, F1, F2, 31e-6, 56e-6)
    assert fitted.im3_dbc == pytest.approx(coherent.im3_dbc, abs=0.01)


def test_im3_fit_bad_input():
    t = uneven_time(70e-6, 35000, seed=8)
    v = two_tone(t, 0.05, 0.05, 1e-4, 1e-4)
    with pytest.raises(MeasureError, match="can't be separated"):
        im3_fit(t, v, F1, F2, 20e-6, 40e-6)
    with pytest.raises(MeasureError, match="same frequency"):
        im3_fit(t, v, F1, F1, 20e-6, 70e-6)
    with pytest.raises(MeasureError, match="not inside the record"):
        im3_fit(t[: t.size // 2], v[: t.size // 2], F1, F2, 20e-6, 45e-6)
    broken = v.copy()
    broken[7] = np.nan
    with pytest.raises(MeasureError, match="NaN or infinity"):
        im3_fit(t, broken, F1, F2, 20e-6, 45e-6)


# Noise

def test_noise_of_white_density():
    freq = sweep(100e3, 10e6, 100)
    result = noise_rms(freq, np.full(freq.size, 20e-9), 1e6, 3e6)
    assert result == pytest.approx(20e-9 * np.sqrt(2e6), rel=1e-4)


def test_noise_of_flicker_density_with_edges_off_grid():
    freq = sweep(100e3, 10e6, 13)
    density = np.sqrt(1e-9 / freq)
    result = noise_rms(freq, density, 1.1e6, 2.9e6)
    assert result == pytest.approx(np.sqrt(1e-9 * np.log(2.9 / 1.1)), rel=1e-9)


def test_noise_of_single_pole_density():
    freq = sweep(100e3, 10e6, 100)
    corner = 500e3
    density = 30e-9 / np.sqrt(1 + (freq / corner) ** 2)
    expected = 30e-9 * np.sqrt(corner * (np.arctan(3e6 / corner) - np.arctan(1e6 / corner)))
    assert noise_rms(freq, density, 1e6, 3e6) == pytest.approx(expected, rel=1e-4)


def test_noise_bad_input():
    freq = sweep(1.5e6, 10e6, 100)
    density = np.full(freq.size, 20e-9)
    with pytest.raises(MeasureError, match="does not cover"):
        noise_rms(freq, density, 1e6, 3e6)
    broken = density.copy()
    broken[3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        noise_rms(freq, broken, 2e6, 3e6)
    with pytest.raises(MeasureError, match="negative"):
        noise_rms(freq, -density, 2e6, 3e6)
    with pytest.raises(MeasureError, match="empty"):
        noise_rms(freq, density, 3e6, 2e6)
    with pytest.raises(MeasureError, match="differ in length"):
        noise_rms(freq, density[:-1], 2e6, 3e6)


# Ringing after a kick

def kicked(growth_time, offset, stop=30e-6, start=10e-6):
    t = uneven_time(stop, 60000, seed=6)
    after = np.clip(t - start, 0.0, None)
    envelope = np.exp(after / growth_time) if growth_time else np.ones_like(after)
    return t, offset + 2e-3 * envelope * np.sin(2 * np.pi * 2e6 * after)


def test_ringing_of_a_decay_about_its_offset():
    t, v = kicked(-2e-6, 5e-3)
    result = ringing(t, v, 10e-6)
    assert result.peak == pytest.approx(2e-3 * np.exp(-0.125e-6 / 2e-6), rel=0.02)
    assert result.growth < 0.01


def test_ringing_growth_follows_the_envelope():
    t, v = kicked(-10e-6, 5e-3)
    expected = np.exp(-(20e-6 * 2 / 3) / 10e-6) / np.exp(-0.125e-6 / 10e-6)
    assert ringing(t, v, 10e-6).growth == pytest.approx(expected, rel=0.02)


def test_ringing_of_growing_and_sustained_oscillations():
    t, v = kicked(4e-6, -3e-3)
    assert ringing(t, v, 10e-6).growth > 10
    t, v = kicked(0.0, 3e-3)
    assert ringing(t, v, 10e-6).growth == pytest.approx(1.0, rel=0.02)


@pytest.mark.parametrize("offset, first_extreme", [(5e-3, 0.125e-6), (-5e-3, 0.375e-6)])
def test_peak_abs_keeps_the_offset(offset, first_extreme):
    t, v = kicked(-2e-6, offset)
    expected = 5e-3 + 2e-3 * np.exp(-first_extreme / 2e-6)
    assert peak_abs(t, v, 10e-6) == pytest.approx(expected, rel=0.002)


def test_ringing_bad_input():
    t, v = kicked(-2e-6, 5e-3)
    with pytest.raises(MeasureError, match="outside the record"):
        ringing(t, v, 40e-6)
    with pytest.raises(MeasureError, match="outside the record"):
        peak_abs(t, v, 40e-6)
    with pytest.raises(MeasureError, match="only"):
        ringing(t[:1000], v[:1000], t[995])
    broken = v.copy()
    broken[500] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        ringing(t, broken, 10e-6)


# Loop gain

def probe_runs(freq, plus_at_input, current_at_plus=True):
    """Tian's two runs on a loop of admittances, solved by nodal analysis.

    Node a is the loop input (admittance Yin), node b the output of a
    transconductance gm(s) loaded by YL. The probe Vi joins them, and Ii
    drives the node at its + terminal (or, if current_at_plus is false, the
    other one).
    """
    s = 2j * np.pi * freq
    y_in = 1 / 20e3 + s * 2e-12
    y_load = 1 / 5e3 + s * 10e-12
    gm = 2e-3 / (1 + s / (2 * np.pi * 30e3))
    plus = 0 if plus_at_input else 1
    minus = 1 - plus
    node = plus if current_at_plus else minus
    runs = []
    for vi, ii in ((1.0, 0.0), (0.0, 1.0)):
        v_x, i_v = [], []
        for k in range(freq.size):
            admittance = np.array([[y_in[k], 0], [gm[k], y_load[k]]])
            matrix = np.zeros((3, 3), complex)
            right = np.zeros(3, complex)
            matrix[:2, :2] = admittance
            matrix[plus, 2] += 1
            matrix[minus, 2] -= 1
            right[node] += ii
            matrix[2, plus], matrix[2, minus], right[2] = 1, -1, vi
            solution = np.linalg.solve(matrix, right)
            v_x.append(solution[node])
            i_v.append(solution[2])
        runs += [np.array(v_x), np.array(i_v)]
    return runs, gm / (y_in + y_load)


@pytest.mark.parametrize("plus_at_input", [True, False])
def test_tian_loop_gain_either_way_round(plus_at_input):
    freq = sweep(1e3, 100e6, 20)
    runs, expected = probe_runs(freq, plus_at_input)
    assert np.allclose(tian_loop_gain(*runs), expected, rtol=1e-9)


def test_tian_loop_gain_current_at_wrong_node():
    freq = sweep(1e3, 100e6, 20)
    runs, expected = probe_runs(freq, True, current_at_plus=False)
    assert not np.allclose(tian_loop_gain(*runs), expected, rtol=1e-2)


def two_pole(freq, gain, poles):
    response = np.full(freq.size, gain, complex)
    for pole in poles:
        response = response / (1 + 1j * freq / pole)
    return response


def exact_margin(gain, poles):
    crossing = brentq(lambda f: abs(two_pole(np.array([f]), gain, poles)[0]) - 1, 1.0, 1e10)
    phase = -sum(np.degrees(np.arctan(crossing / pole)) for pole in poles)
    return 180.0 + phase


@pytest.mark.parametrize("gain, poles", [(100.0, [10e3, 1e6]), (1000.0, [10e3, 100e3, 200e3])])
def test_phase_margin(gain, poles):
    freq = sweep(10.0, 1e9, 100)
    expected = exact_margin(gain, poles)
    assert phase_margin(freq, two_pole(freq, gain, poles)) == pytest.approx(expected, abs=0.2)


def test_phase_margin_three_poles_goes_negative():
    freq = sweep(10.0, 1e9, 100)
    assert phase_margin(freq, two_pole(freq, 1000.0, [10e3, 100e3, 200e3])) < -30


def test_phase_margin_open_loop_right_half_plane_pole():
    # T = -A / ((1 - s/p1)(1 + s/p2)): an inner positive loop held by a gain above one
    freq = sweep(10.0, 1e9, 100)
    gain, unstable, pole = 800.0, 8e3, 3e6
    loop = -gain / ((1 - 1j * freq / unstable) * (1 + 1j * freq / pole))
    crossing = brentq(lambda f: gain / abs((1 - 1j * f / unstable) * (1 + 1j * f / pole)) - 1, 1e4, 1e10)
    expected = 180.0 + (-180.0 + np.degrees(np.arctan(crossing / unstable))
                        - np.degrees(np.arctan(crossing / pole)))
    assert phase_margin(freq, loop) == pytest.approx(expected, abs=0.2)
    assert 30 < expected < 45


def test_phase_margin_bad_input():
    freq = sweep(10.0, 1e9, 100)
    loop = two_pole(freq, 100.0, [10e3, 1e6])
    with pytest.raises(MeasureError, match="positive feedback"):
        phase_margin(freq, -loop)
    with pytest.raises(MeasureError, match="starts below 1"):
        phase_margin(freq, loop / 200)
    with pytest.raises(MeasureError, match="never falls below 1"):
        phase_margin(freq[:200], loop[:200])
    broken = loop.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        phase_margin(freq, broken)
    with pytest.raises(MeasureError, match="differ in length"):
        tian_loop_gain(loop, loop, loop[:-1], loop)
