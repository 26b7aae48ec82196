"""Measurements on ngspice results."""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline


class MeasureError(ValueError):
    """A record that can't give the figure asked for."""


@dataclass(frozen=True)
class Resonance:
    f0: float
    q: float
    gain: float


@dataclass(frozen=True)
class Intermodulation:
    a1: float
    a2: float
    a_low: float
    a_high: float
    im3_dbc: float


@dataclass(frozen=True)
class Ringing:
    peak: float
    growth: float


# Input checks

def _vector(name, values, minimum=2, complex_allowed=False):
    if values is None:
        raise MeasureError(f"{name}: missing")
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: not a numeric vector ({exc})") from None
    if array.dtype.kind not in "biufc":
        raise MeasureError(f"{name}: not numeric (dtype {array.dtype})")
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected one dimension, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name}: {array.size} points, at least {minimum} needed")
    if array.dtype.kind == "c":
        if not complex_allowed:
            raise MeasureError(f"{name}: complex values where real ones are expected")
        array = array.astype(complex)
    else:
        array = array.astype(float)
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{name}: NaN or infinity at index {bad[0]} ({bad.size} such points)")
    return array


def _pair(xname, x, yname, y, minimum, complex_allowed=False):
    x = _vector(xname, x, minimum)
    y = _vector(yname, y, minimum, complex_allowed)
    if x.size != y.size:
        raise MeasureError(f"{xname} and {yname} differ in length ({x.size} and {y.size})")
    return x, y


def _rising(name, x):
    step = np.diff(x)
    bad = np.flatnonzero(step <= 0)
    if bad.size:
        i = bad[0]
        raise MeasureError(f"{name}: must rise strictly, but {name}[{i + 1}] = {x[i + 1]:.6g} "
                           f"follows {x[i]:.6g}")


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number ({value!r})") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name}: not finite ({number})")
    return number


def _record(t, v, minimum=8):
    t, v = _pair("t", t, "v", v, minimum)
    step = np.diff(t)
    bad = np.flatnonzero(step < 0)
    if bad.size:
        i = bad[0]
        raise MeasureError(f"t: time runs backwards at index {i + 1} ({t[i + 1]:.6g} after {t[i]:.6g})")

    # ngspice can write the same time twice at a breakpoint; keep the later sample
    keep = np.append(step > 0, True)
    return t[keep], v[keep]


def _window(t, t_start, t_stop):
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    if t_stop <= t_start:
        raise MeasureError(f"window: t_stop {t_stop:.6g} s is not after t_start {t_start:.6g} s")
    slack = 1e-9 * (t[-1] - t[0])
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise MeasureError(f"window {t_start:.6g} to {t_stop:.6g} s is not inside the record "
                           f"({t[0]:.6g} to {t[-1]:.6g} s): truncated run?")
    return t_start, t_stop


def _resample(t, v, t_start, t_stop, count, endpoint=True):
    first = max(np.searchsorted(t, t_start, side="right") - 3, 0)
    last = min(np.searchsorted(t, t_stop, side="left") + 3, t.size)
    if last - first < 4:
        raise MeasureError(f"window {t_start:.6g} to {t_stop:.6g} s holds too few samples "
                           f"({last - first}) to resample")
    spline = CubicSpline(t[first:last], v[first:last])
    grid = np.linspace(t_start, t_stop, count, endpoint=endpoint)
    return grid, spline(grid)


def _points_in(t, t_start, t_stop):
    return int(np.count_nonzero((t >= t_start) & (t <= t_stop)))


# AC resonance

def ac_peak(freq, h):
    """Centre frequency, signed Q and peak gain of a band-pass resonance.

    freq is in Hz and rises, h is the complex response. f0, |Q| and the gain
    come from a band-pass biquad fitted to |h| across the -3 dB band, so |Q|
    is f0 over the -3 dB bandwidth. The sign of Q is the sign of the phase
    fall through that band: a stable resonator's phase falls, one with poles
    in the right half plane has the same magnitude but a rising phase, and
    gets Q < 0.
    """
    freq, h = _pair("freq", freq, "h", h, 5, complex_allowed=True)
    if h.dtype.kind != "c":
        raise MeasureError("h: real values, but the sign of Q needs the complex response")
    _rising("freq", freq)
    if freq[0] <= 0:
        raise MeasureError(f"freq: must be positive, starts at {freq[0]:.6g} Hz")

    magnitude = np.abs(h)
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == freq.size - 1:
        end = "first" if peak == 0 else "last"
        raise MeasureError(f"|h| peaks at the {end} point of the sweep ({freq[peak]:.6g} Hz), "
                           "so f0 lies outside it")
    if magnitude[peak] == 0:
        raise MeasureError("h: zero everywhere")

    # -3 dB band around the peak, plus one point beyond each edge
    inside = magnitude >= magnitude[peak] / np.sqrt(2.0)
    low = peak
    while low > 0 and inside[low - 1]:
        low -= 1
    high = peak
    while high < freq.size - 1 and inside[high + 1]:
        high += 1
    if low == 0 or high == freq.size - 1:
        raise MeasureError(f"the -3 dB band around {freq[peak]:.6g} Hz runs off the sweep "
                           f"({freq[0]:.6g} to {freq[-1]:.6g} Hz)")
    band = slice(low - 1, high + 2)

    # z / |h|^2 is a parabola in z = (f / f_peak)^2 for a band-pass biquad
    z = (freq[band] / freq[peak]) ** 2
    g = z / magnitude[band] ** 2
    weight = 1.0 / g
    design = np.column_stack([z * z, z, np.ones_like(z)]) * weight[:, None]
    (p2, p1, p0), *_ = np.linalg.lstsq(design, g * weight, rcond=None)
    if not (p2 > 0 and p0 > 0):
        raise MeasureError(f"|h| around {freq[peak]:.6g} Hz does not fit a band-pass resonance")
    z0 = np.sqrt(p0 / p2)
    beta = p1 + 2.0 * p2 * z0
    if not beta > 0:
        raise MeasureError(f"|h| around {freq[peak]:.6g} Hz does not fit a band-pass resonance")
    f0 = freq[peak] * np.sqrt(z0)
    q_size = np.sqrt(p2 * z0 / beta)
    gain = 1.0 / np.sqrt(beta)

    # sign from the phase across the band
    phase = np.degrees(np.unwrap(np.angle(h[band])))
    turn = phase[-1] - phase[0]
    if abs(turn) < 30.0:
        raise MeasureError(f"the phase turns only {turn:.1f} deg across the peak at {f0:.6g} Hz, "
                           "so the sign of Q can't be read")
    q = -np.sign(turn) * q_size
    return Resonance(f0=float(f0), q=float(q), gain=float(gain))


# Tones in a transient

def _tone_fit(t, v, freqs, t_start, t_stop):
    t, v = _record(t, v)
    freqs = _vector("freqs", freqs, 1)
    if np.any(freqs <= 0):
        raise MeasureError(f"freqs: must be positive, got {freqs.tolist()}")
    t_start, t_stop = _window(t, t_start, t_stop)
    duration = t_stop - t_start

    ordered = np.sort(freqs)
    spacing = np.min(np.diff(ordered)) if freqs.size > 1 else ordered[0]
    if spacing == 0:
        raise MeasureError(f"freqs: the same frequency twice ({freqs.tolist()})")
    resolution = min(spacing, ordered[0])
    if duration * resolution < 1.0 - 1e-9:
        raise MeasureError(f"window of {duration:.6g} s is shorter than one period of "
                           f"{resolution:.6g} Hz, so the tones can't be separated")

    count = max(_points_in(t, t_start, t_stop), int(np.ceil(32 * ordered[-1] * duration)), 256)
    grid, samples = _resample(t, v, t_start, t_stop, count)

    # constant and linear trend absorb slow settling
    phase = 2.0 * np.pi * np.outer(grid - t_start, freqs)
    ramp = (grid - t_start) / duration
    design = np.column_stack([np.ones_like(grid), ramp, np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(design, samples, rcond=None)
    n = freqs.size
    return np.hypot(coefficients[2:2 + n], coefficients[2 + n:])


def tone_amplitudes(t, v, freqs, t_start, t_stop):
    """Peak amplitudes of sinusoids at known frequencies between t_start and t_stop.

    The record may be sampled unevenly. It is resampled uniformly by a cubic
    spline, and the amplitudes come from a least-squares fit of all tones
    together with a constant and a linear trend.
    """
    return _tone_fit(t, v, np.atleast_1d(freqs) if freqs is not None else None, t_start, t_stop)


def rejection_db(t, v, f_pass, f_rejects, t_start, t_stop):
    """Worst rejection in dB: the least of 20 log10(A_pass / A_reject) over the rejected tones."""
    f_pass = _scalar("f_pass", f_pass)
    if f_rejects is None:
        raise MeasureError("f_rejects: missing")
    rejects = _vector("f_rejects", np.atleast_1d(f_rejects), 1)
    amplitudes = _tone_fit(t, v, np.concatenate([[f_pass], rejects]), t_start, t_stop)
    if amplitudes[0] == 0:
        raise MeasureError(f"no signal at the pass frequency {f_pass:.6g} Hz")
    with np.errstate(divide="ignore"):
        ratios = 20.0 * np.log10(amplitudes[0] / amplitudes[1:])
    return float(np.min(ratios))


def _intermodulation(a1, a2, a_low, a_high):
    """The larger product against the mean of the two tones."""
    carrier = 0.5 * (a1 + a2)
    if carrier == 0:
        raise MeasureError("no signal at either tone")
    worst = max(a_low, a_high)
    im3_dbc = 20.0 * np.log10(worst / carrier) if worst > 0 else -np.inf
    return Intermodulation(a1=float(a1), a2=float(a2), a_low=float(a_low), a_high=float(a_high),
                           im3_dbc=float(im3_dbc))


def im3(t, v, f1, f2, t_start, t_stop):
    """Two-tone third-order intermodulation from an FFT over a coherent window.

    The window must hold a whole number of periods of both tones (and so of
    the products at 2 f1 - f2 and 2 f2 - f1). a_low is the product below
    the tones, a_high the one above, and im3_dbc compares the larger of them
    with the mean of the two tones.
    """
    t, v = _record(t, v)
    f1 = _scalar("f1", f1)
    f2 = _scalar("f2", f2)
    t_start, t_stop = _window(t, t_start, t_stop)
    duration = t_stop - t_start

    bins = []
    for name, frequency in (("f1", f1), ("f2", f2)):
        if frequency <= 0:
            raise MeasureError(f"{name}: must be positive, got {frequency:.6g} Hz")
        cycles = frequency * duration
        if abs(cycles - round(cycles)) > 1e-4:
            raise MeasureError(f"window of {duration:.6g} s holds {cycles:.4f} periods of "
                               f"{name} = {frequency:.6g} Hz; IM3 needs a coherent window with a "
                               "whole number of periods of both tones")
        bins.append(int(round(cycles)))
    k1, k2 = bins
    if k1 == k2:
        raise MeasureError(f"f1 and f2 fall in the same bin ({f1:.6g} and {f2:.6g} Hz)")
    k_low = 2 * min(k1, k2) - max(k1, k2)
    k_high = 2 * max(k1, k2) - min(k1, k2)
    if k_low < 1:
        raise MeasureError(f"a product of {f1:.6g} and {f2:.6g} Hz falls at or below 0 Hz")

    count = max(_points_in(t, t_start, t_stop), 16 * k_high, 1024)
    _, samples = _resample(t, v, t_start, t_stop, count, endpoint=False)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) * 2.0 / count

    return _intermodulation(spectrum[k1], spectrum[k2], spectrum[k_low], spectrum[k_high])


def im3_fit(t, v, f1, f2, t_start, t_stop):
    """Two-tone IM3 from a least-squares fit of the tones and their third- and fifth-order products.

    Unlike im3, the window need not hold whole periods; it must hold one period of the tones'
    spacing. The figures are as im3's.
    """
    f1 = _scalar("f1", f1)
    f2 = _scalar("f2", f2)
    if f1 == f2:
        raise MeasureError(f"f1 and f2 are the same frequency ({f1:.6g} Hz)")
    low, high = 2 * f1 - f2, 2 * f2 - f1
    fifth = (3 * f1 - 2 * f2, 3 * f2 - 2 * f1)
    if min(low, high, *fifth) <= 0:
        raise MeasureError(f"a product of {f1:.6g} and {f2:.6g} Hz falls at or below 0 Hz")
    a1, a2, a_low, a_high, *_ = _tone_fit(t, v, [f1, f2, low, high, *fifth], t_start, t_stop)
    return _intermodulation(a1, a2, a_low, a_high)


# Noise

def noise_rms(freq, density, f_lo, f_hi):
    """RMS of a noise density (V/sqrt(Hz), as ngspice's onoise_spectrum) from f_lo to f_hi.

    The power density is integrated over ln(f), so log-spaced sweeps are
    handled well; the band edges are interpolated.
    """
    freq, density = _pair("freq", freq, "density", density, 2)
    _rising("freq", freq)
    if freq[0] <= 0:
        raise MeasureError(f"freq: must be positive, starts at {freq[0]:.6g} Hz")
    if np.any(density < 0):
        raise MeasureError("density: negative values")
    f_lo = _scalar("f_lo", f_lo)
    f_hi = _scalar("f_hi", f_hi)
    if not 0 < f_lo < f_hi:
        raise MeasureError(f"band {f_lo:.6g} to {f_hi:.6g} Hz is empty or not positive")
    slack = 1e-9
    if freq[0] > f_lo * (1 + slack) or freq[-1] < f_hi * (1 - slack):
        raise MeasureError(f"sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz does not cover the band "
                           f"{f_lo:.6g} to {f_hi:.6g} Hz")

    log_f = np.log(freq)
    per_log = density ** 2 * freq
    edges = np.log([f_lo, f_hi])
    inner = (log_f > edges[0]) & (log_f < edges[1])
    x = np.concatenate([[edges[0]], log_f[inner], [edges[1]]])
    y = np.interp(x, log_f, per_log)
    return float(np.sqrt(np.trapezoid(y, x)))


# Decay after a kick

def _after(t, v, t_start, minimum):
    """The record from t_start on, with at least minimum samples."""
    t, v = _record(t, v)
    t_start = _scalar("t_start", t_start)
    if t_start < t[0] or t_start >= t[-1]:
        raise MeasureError(f"t_start {t_start:.6g} s is outside the record ({t[0]:.6g} to {t[-1]:.6g} s)")
    inside = t >= t_start
    if np.count_nonzero(inside) < minimum:
        raise MeasureError(f"only {np.count_nonzero(inside)} samples after t_start {t_start:.6g} s")
    return t[inside], v[inside]


def ringing(t, v, t_start):
    """Ringing of v about its own mean from t_start to the end of the record.

    peak is the largest |v - mean|. growth is the largest |v - mean| in the
    last third of the window over that in the first third: well below 1 for
    a decaying resonator, about 1 or more for one that oscillates.
    """
    t, v = _after(t, v, t_start, 12)

    duration = t[-1] - t[0]
    mean = np.trapezoid(v, t) / duration
    deviation = np.abs(v - mean)
    first = deviation[t <= t[0] + duration / 3.0].max()
    last = deviation[t >= t[-1] - duration / 3.0].max()
    if first == 0:
        growth = 0.0 if last == 0 else np.inf
    else:
        growth = last / first
    return Ringing(peak=float(deviation.max()), growth=float(growth))


def peak_abs(t, v, t_start):
    """Largest |v| from t_start to the end of the record."""
    t, v = _after(t, v, t_start, 2)
    return float(np.abs(v).max())


# Loop gain

def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain T by Tian's double injection, from two AC runs.

    The loop wire is broken by a probe source Vi with its + terminal at node
    x, and a current source Ii drives node x from ground:

        Vi x y dc 0 ac 1      (ac 0 in the second run)
        Ii 0 x dc 0 ac 0      (ac 1 in the second run)

    v1, i1 are V(x) and I(Vi) of the run with Vi at ac 1; v2, i2 those of the
    run with Ii at ac 1. I(Vi) is ngspice's branch current, positive into
    the + terminal. Which way the loop runs through the probe does not
    matter, but Ii must drive the node at the + terminal of Vi. T is defined
    so that 1 + T = 0 marks instability, so T is positive at low frequency
    for negative feedback.
    """
    v1 = _vector("v1", v1, 1, complex_allowed=True)
    size = v1.size
    vectors = [v1]
    for name, values in (("i1", i1), ("v2", v2), ("i2", i2)):
        vector = _vector(name, values, 1, complex_allowed=True)
        if vector.size != size:
            raise MeasureError(f"v1 and {name} differ in length ({size} and {vector.size})")
        vectors.append(vector)
    v1, i1, v2, i2 = (vector.astype(complex) for vector in vectors)

    with np.errstate(divide="ignore", invalid="ignore"):
        double = 2.0 * (i1 * v2 - v1 * i2) + v1 + i2
        gain = -1.0 / (1.0 - 1.0 / double)
    bad = np.flatnonzero(~np.isfinite(gain))
    if bad.size:
        raise MeasureError(f"loop gain is not finite at index {bad[0]}: check the probe runs")
    return gain


def phase_margin(freq, loop_gain):
    """Phase margin in degrees at the first unity crossing of |T|.

    The phase is unwrapped from the lowest frequency. There it must lie within
    90 deg of zero (negative feedback), or near 180 deg with the phase then
    turning towards -90 deg: that is a loop whose open-loop response has a
    right-half-plane pole (an inner positive loop, such as the two OTAs' tail
    output conductance around the gyrator in common mode), which a loop gain
    above one holds stable. A phase near 180 deg that turns the other way is
    positive feedback and fails.
    """
    freq, loop_gain = _pair("freq", freq, "loop_gain", loop_gain, 2, complex_allowed=True)
    _rising("freq", freq)
    if freq[0] <= 0:
        raise MeasureError(f"freq: must be positive, starts at {freq[0]:.6g} Hz")
    loop_gain = loop_gain.astype(complex)
    magnitude = np.abs(loop_gain)
    if magnitude[0] < 1:
        raise MeasureError(f"|T| starts below 1 ({magnitude[0]:.4g} at {freq[0]:.6g} Hz), "
                           "so there is no unity crossing to judge")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasureError(f"|T| never falls below 1 up to {freq[-1]:.6g} Hz")
    k = below[0]

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 90:
        phase -= 360.0 * np.round((phase[0] + 180.0) / 360.0)
        if abs(phase[0] + 180.0) > 90 or np.max(phase[:k + 1]) < -170.0:
            raise MeasureError(f"loop gain phase is {phase[0]:.1f} deg at {freq[0]:.6g} Hz and does not "
                               "turn towards -90 deg: positive feedback at low frequency, or a misplaced probe")
    log_magnitude = np.log(magnitude[k - 1:k + 1])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return float(180.0 + crossing_phase)
