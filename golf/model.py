"""The GOLF model: the gyrator resonator's two node equations, each block a fitted odd polynomial.

Differential quantities throughout: v is a node's differential voltage (p minus n), and a block's
current is half the difference of the currents it draws from the p and n sides. The linear part
of both nodes is the admittance matrix Y = G + j w C read at the tones' centre; each block then
adds what its DC curve holds beyond its slope:

    C dv/dt = -G v - sum_b e_b h_b(v_b) - (g_in + c_in d/dt) vin - e_1 h_in(vin)
    vout    = k v1 + h_out(v1)

with h(x) = p(x) - p'(0) x for the block's odd polynomial p, e_b the node it draws from, and v_b the
node (or the input) that drives it.
"""

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp

from golf import measure

# fit-order rule: 1% of full scale, then IM3 steady to 0.5 dB
FIT_TOLERANCE = 0.01
IM3_STEP_DB = 0.5
FIRST_ORDER = 3
MAX_ORDER = 25

# The IM3 row's tones. They settle for 20 us against a ringing time constant of 1.6 us at Q = 10,
# and the 50 us window holds 99 and 101 periods of them, 97 and 103 of the products.
TONES = (1.98e6, 2.02e6)
SETTLE = 20e-6
WINDOW = 50e-6

# the drives a block can have: node 1, node 2, the input
DRIVES = ("v1", "v2", "vin")


class ModelError(ValueError):
    """Data the model can't be fitted to or built from."""


def _finite(name, values, shape=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name}: not numbers ({error})") from None
    if shape is not None and array.shape != shape:
        raise ModelError(f"{name}: shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name}: NaN or infinity")
    return array


# Odd polynomials

@dataclass(frozen=True)
class OddPolynomial:
    """p(x) = a1 x + a3 x^3 + ..., coefficients in order of rising power."""
    coefficients: tuple

    def __post_init__(self):
        if not self.coefficients:
            raise ModelError("an odd polynomial needs at least its linear term")
        _finite("coefficients", self.coefficients)

    @property
    def order(self):
        return 2 * len(self.coefficients) - 1

    @property
    def slope(self):
        return self.coefficients[0]

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        return sum(a * x ** (2 * k + 1) for k, a in enumerate(self.coefficients))

    def nonlinear(self, x):
        return self(x) - self.slope * np.asarray(x, dtype=float)


def odd_part(x, y):
    """The odd part (y(x) - y(-x)) / 2 of a sweep symmetric about zero, on x >= 0."""
    x = _finite("sweep", x)
    y = _finite("current", y)
    if x.ndim != 1 or x.shape != y.shape:
        raise ModelError(f"sweep and current differ in shape: {x.shape} and {y.shape}")
    if x.size < 9:
        raise ModelError(f"sweep of {x.size} points is too short to fit")
    if np.any(np.diff(x) <= 0):
        raise ModelError("sweep does not rise")
    span = x[-1]
    if not (span > 0 and abs(x[0] + span) <= 1e-9 * span and np.allclose(x, -x[::-1], atol=1e-9 * span)):
        raise ModelError(f"sweep from {x[0]:.6g} to {x[-1]:.6g} is not symmetric about zero")
    middle = x.size // 2
    if x.size % 2 == 0 or abs(x[middle]) > 1e-9 * span:
        raise ModelError("sweep has no point at zero")
    return x[middle:], 0.5 * (y[middle:] - y[middle::-1])


def fit_odd(x, y, order):
    """Least-squares odd polynomial of the given order to y(x), x >= 0; returns it and its error.

    The error is the worst |fit - y| over the sweep as a share of the full-scale |y|.
    """
    if order < 1 or order % 2 == 0:
        raise ModelError(f"order {order} is not odd and positive")
    x = _finite("sweep", x)
    y = _finite("current", y, x.shape)
    span = np.max(np.abs(x))
    full_scale = np.max(np.abs(y))
    if span == 0 or full_scale == 0:
        raise ModelError("sweep or current is zero everywhere")
    powers = np.arange(1, order + 1, 2)
    design = (x[:, None] / span) ** powers
    scaled, *_ = np.linalg.lstsq(design, y, rcond=None)
    polynomial = OddPolynomial(tuple(scaled / span ** powers))
    error = np.max(np.abs(polynomial(x) - y)) / full_scale
    return polynomial, float(error)


def lowest_order(x, y, tolerance=FIT_TOLERANCE, max_order=MAX_ORDER):
    """The lowest odd order whose fit stays within tolerance of full scale."""
    for order in range(FIRST_ORDER, max_order + 1, 2):
        _, error = fit_odd(x, y, order)
        if error <= tolerance:
            return order
    raise ModelError(f"no odd polynomial up to order {max_order} fits within {tolerance:.0%} "
                     f"(error {error:.2%})")


def settle_orders(first, im3_of, step_db=IM3_STEP_DB, max_order=MAX_ORDER):
    """Raise every order by 2 until the predicted IM3 moves by less than step_db.

    first maps block names to their orders from the 1% rule; im3_of(orders) predicts IM3 in dBc.
    Returns the final orders, their IM3 and the IM3 of each step.
    """
    orders = dict(first)
    history = [float(im3_of(orders))]
    while True:
        raised = {name: order + 2 for name, order in orders.items()}
        if max(raised.values()) > max_order:
            steps = ", ".join(f"{value:.2f}" for value in history)
            raise ModelError(f"IM3 still moving at order {max(orders.values())}, the highest allowed "
                             f"({steps} dBc as the orders rose)")
        history.append(float(im3_of(raised)))
        orders = raised
        if abs(history[-1] - history[-2]) < step_db:
            return orders, history[-1], history


# The resonator

@dataclass(frozen=True)
class Block:
    """A block's DC curve: it draws current from node `node` (0 or 1), driven by `drive`."""
    name: str
    node: int
    drive: str
    curve: OddPolynomial

    def __post_init__(self):
        if self.node not in (0, 1):
            raise ModelError(f"block {self.name}: node {self.node} is not 0 or 1")
        if self.drive not in DRIVES:
            raise ModelError(f"block {self.name}: drive {self.drive!r} is not one of {DRIVES}")


@dataclass(frozen=True)
class Resonator:
    capacitance: np.ndarray       # C, 2 x 2, F
    conductance: np.ndarray       # G, 2 x 2, S
    input_conductance: np.ndarray  # g_in, 2, S
    input_capacitance: np.ndarray  # c_in, 2, F
    output: OddPolynomial         # vout against v1, slope k at the tones
    blocks: tuple = field(default_factory=tuple)

    def __post_init__(self):
        for name, shape in (("capacitance", (2, 2)), ("conductance", (2, 2)),
                            ("input_conductance", (2,)), ("input_capacitance", (2,))):
            object.__setattr__(self, name, _finite(name, getattr(self, name), shape))
        if np.linalg.cond(self.capacitance) > 1e6:
            raise ModelError("capacitance matrix is singular")

    # linear part

    def admittance(self, freq):
        """Y(f) of the two nodes, shape (n, 2, 2)."""
        w = 2 * np.pi * np.atleast_1d(freq)
        return self.conductance[None] + 1j * w[:, None, None] * self.capacitance[None]

    def response(self, freq):
        """Small-signal vout / vin."""
        w = 2 * np.pi * np.atleast_1d(freq)
        injected = self.input_conductance[None] + 1j * w[:, None] * self.input_capacitance[None]
        nodes = np.linalg.solve(self.admittance(freq), -injected[..., None])[..., 0]
        return self.output.slope * nodes[:, 0]

    def resonance(self, freq=None):
        freq = np.linspace(1.0e6, 4.0e6, 3001) if freq is None else freq
        return measure.ac_peak(freq, self.response(freq))

    # in time

    def _derivative(self, tones, levels):
        inverse = np.linalg.inv(self.capacitance)
        w = 2 * np.pi * np.asarray(tones)
        levels = np.asarray(levels)
        by_drive = {drive: [b for b in self.blocks if b.drive == drive] for drive in DRIVES}

        def derivative(t, v):
            vin = np.sum(levels * np.sin(w * t))
            dvin = np.sum(levels * w * np.cos(w * t))
            drives = {"v1": v[0], "v2": v[1], "vin": vin}
            current = self.conductance @ v + self.input_conductance * vin + self.input_capacitance * dvin
            for drive, blocks in by_drive.items():
                for block in blocks:
                    current[block.node] += block.curve.nonlinear(drives[drive])
            return -inverse @ current

        return derivative

    def two_tone(self, levels, tones=TONES, settle=SETTLE, window=WINDOW, points=8192):
        """vout over the window after settle, with tones of peak levels[i] starting at t = 0."""
        levels = _finite("levels", levels, (len(tones),))
        grid = settle + window * np.arange(points + 1) / points
        solution = solve_ivp(self._derivative(tones, levels), (0.0, grid[-1]), [0.0, 0.0],
                             method="DOP853", t_eval=grid, rtol=1e-9, atol=1e-12,
                             max_step=0.05 / max(tones))
        if not solution.success:
            raise ModelError(f"time integration failed: {solution.message}")
        return solution.t, self.output(solution.y[0])

    def im3(self, levels, tones=TONES, settle=SETTLE, window=WINDOW):
        t, vout = self.two_tone(levels, tones, settle, window)
        return measure.im3(t, vout, *tones, settle, settle + window)

    # noise

    def noise_density(self, freq, node_current, output_voltage):
        """Output noise density from the nodes' short-circuit current densities (A/sqrt(Hz), 2 x n)
        and the output's own density with both nodes held (V/sqrt(Hz)), taken as uncorrelated."""
        freq = _finite("freq", freq)
        node_current = _finite("node current density", node_current, (2, freq.size))
        output_voltage = _finite("output density", output_voltage, (freq.size,))
        impedance = np.linalg.inv(self.admittance(freq))
        power = (np.abs(impedance[:, 0, 0]) ** 2 * node_current[0] ** 2
                 + np.abs(impedance[:, 0, 1]) ** 2 * node_current[1] ** 2)
        return np.sqrt(self.output.slope ** 2 * power + output_voltage ** 2)

    # record

    def to_dict(self):
        return {"capacitance": self.capacitance.tolist(),
                "conductance": self.conductance.tolist(),
                "input_conductance": self.input_conductance.tolist(),
                "input_capacitance": self.input_capacitance.tolist(),
                "output": list(self.output.coefficients),
                "blocks": [{"name": b.name, "node": b.node, "drive": b.drive,
                            "coefficients": list(b.curve.coefficients)} for b in self.blocks]}

    @classmethod
    def from_dict(cls, data):
        try:
            blocks = tuple(Block(name=str(b["name"]), node=int(b["node"]), drive=str(b["drive"]),
                                 curve=OddPolynomial(tuple(b["coefficients"])))
                           for b in data["blocks"])
            return cls(capacitance=data["capacitance"], conductance=data["conductance"],
                       input_conductance=data["input_conductance"],
                       input_capacitance=data["input_capacitance"],
                       output=OddPolynomial(tuple(data["output"])), blocks=blocks)
        except (KeyError, TypeError) as error:
            raise ModelError(f"model record lacks or garbles {error}") from None


def save(path, resonator, **record):
    """Write the model and any plain figures beside it as JSON."""
    Path(path).write_text(json.dumps({"model": resonator.to_dict(), **record}, indent=1) + "\n")


def load(path):
    """Read a record written by save: the model and the plain figures."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no model record at {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"model record {path} is not whole JSON: {error}") from None
    if not isinstance(data, dict) or "model" not in data:
        raise ModelError(f"model record {path} holds no model")
    record = dict(data)
    return Resonator.from_dict(record.pop("model")), record
