"""Lavix column model

The column's output for inputs x and weights w (each from -1 to +1):

    I_k  = sum_ij c_k[i, j] x_k^i w_k^j            synapse k, its own fit
    G_k  = sum_ij g_k[i, j] x_k^i w_k^j            its conductance between the wires
    I_0  = sum_j t[j] w_0^j                        bias synapse at its trim
    dI   = sum_k (I_k - I_k(0, 0) + G_k Vw) + I_0 - I_0(0)
    Vw   = Vw_readout(dI)                          wires apart by the loop's finite gain
    Vout = V_readout(dI)                           transimpedance with its limits

c_k[1, 1] is the synapse's gain, x (Ip - In) / (Ip + In) times the weight stage's
dVw / Rs_eff. c_k[1, 0] and c_k[0, 1] are its weight and input offsets times
the gain, and the higher terms are the translinear input's error, the weight
stage's compression and the quad tails' share of both. V_readout carries
Rf, the loop's finite gain, the output limits and the offset. The readout's
finite gain leaves the wires a few millivolts apart at full scale, and the
quads' drain conductance G_k turns that into a current that the wires lose.

A chopped read takes each vector twice, the second time with every signal
synapse's input and weight swapped, and averages:

    Vchop = (Vout(x + dx, w + dw) + Vout(-x + dx, -w + dw)) / 2

Each synapse's offsets dx and dw sit behind the swap, so they keep their sign
while x and w change theirs. For a bilinear synapse the mean is
g (x w + dx dw), and the constant dx dw goes into the fit's offset. What is
left is each synapse's own gain (1 + dg_k) against the others', which scales
its I_k, and the terms of even degree in x and w. The bias synapse is never
swapped.
"""

import numpy as np

INPUTS = 8


class ModelError(Exception):
    pass


def polynomial_fit(x, w, current, degree_x, degree_w):
    """Least-squares c[i, j] of current = sum c[i, j] x^i w^j."""
    x, w, current = (np.asarray(value, dtype=float) for value in (x, w, current))
    if not x.shape == w.shape == current.shape:
        raise ModelError("grid columns differ in length")
    terms = (degree_x + 1) * (degree_w + 1)
    if x.size < terms or np.unique(x).size <= degree_x or np.unique(w).size <= degree_w:
        raise ModelError(f"{x.size} grid points can't fit {terms} terms")
    basis = np.column_stack([x ** i * w ** j for i in range(degree_x + 1) for j in range(degree_w + 1)])
    coefficients, *_ = np.linalg.lstsq(basis, current, rcond=None)
    return coefficients.reshape(degree_x + 1, degree_w + 1)


def polynomial(coefficients, x, w):
    """sum c[i, j] x^i w^j by Horner's rule, first in w for each power of x, then in x."""
    x, w = np.broadcast_arrays(np.asarray(x, dtype=float), np.asarray(w, dtype=float))
    shape = (-1,) + (1,) * x.ndim
    rows = np.zeros((coefficients.shape[0],) + x.shape)
    for j in reversed(range(coefficients.shape[1])):
        rows = rows * w + coefficients[:, j].reshape(shape)
    total = np.zeros(x.shape)
    for i in reversed(range(coefficients.shape[0])):
        total = total * x + rows[i]
    return total


class Readout:
    """Output voltage and wire voltage against the differential wire current, from a DC sweep."""

    def __init__(self, current, vout, wire_voltage=None):
        current = np.asarray(current, dtype=float)
        vout = np.asarray(vout, dtype=float)
        if current.size < 5 or current.shape != vout.shape:
            raise ModelError("readout sweep too short or uneven")
        wire_voltage = np.zeros_like(current) if wire_voltage is None else np.asarray(wire_voltage, dtype=float)
        if wire_voltage.shape != current.shape:
            raise ModelError("readout wire voltage uneven")
        self.wire_voltage_table = wire_voltage
        if np.any(np.diff(current) <= 0):
            raise ModelError("readout sweep current is not increasing")
        self.current = current
        self.vout = vout
        near = np.abs(current) <= 0.25 * np.max(np.abs(current))
        self.gain, self.offset = np.polyfit(current[near], vout[near], 1)

    def __call__(self, current):
        # Beyond the sweep the output holds its end value, which is the
        # output limit when the sweep reaches it.
        return np.interp(np.asarray(current, dtype=float), self.current, self.vout)

    def wire_voltage(self, current):
        return np.interp(np.asarray(current, dtype=float), self.current, self.wire_voltage_table)


class Column:
    def __init__(self, synapses, trim, readout, conductances=None):
        if len(synapses) != INPUTS:
            raise ModelError(f"{len(synapses)} synapse fits, not {INPUTS}")
        if conductances is not None and len(conductances) != INPUTS:
            raise ModelError(f"{len(conductances)} conductance fits, not {INPUTS}")
        self.synapses = synapses
        self.trim = trim
        self.readout = readout
        self.conductances = conductances or [np.zeros((1, 1))] * INPUTS

    def wire_current(self, x, w, trim=0.0, input_offsets=None, weight_offsets=None, gain_errors=None):
        """dI for rows of x and w (vectors by synapse), with optional per-synapse offsets and gain errors."""
        x = np.atleast_2d(x)
        w = np.atleast_2d(w)
        dx = np.zeros(INPUTS) if input_offsets is None else np.asarray(input_offsets)
        dw = np.zeros(INPUTS) if weight_offsets is None else np.asarray(weight_offsets)
        dg = np.zeros(INPUTS) if gain_errors is None else np.asarray(gain_errors)
        # Each synapse's fits hold the whole array with the others at zero, so
        # the array's conductance is counted once at zero and each synapse
        # adds its own change.
        total = np.polyval(self.trim, trim) - np.polyval(self.trim, 0.0)
        conductance = np.mean([polynomial(wires, 0.0, 0.0) for wires in self.conductances])
        for k, (coefficients, wires) in enumerate(zip(self.synapses, self.conductances)):
            own = polynomial(coefficients, x[:, k] + dx[k], w[:, k] + dw[k]) - polynomial(coefficients, 0.0, 0.0)
            total = total + (1 + dg[k]) * own
            conductance = conductance + polynomial(wires, x[:, k] + dx[k], w[:, k] + dw[k])
            conductance = conductance - polynomial(wires, 0.0, 0.0)

        # solve for the wires' voltage, which moves the current by well under 1%
        current = total
        for _ in range(4):
            current = total + conductance * self.readout.wire_voltage(current)
        return current

    def output(self, x, w, chopped=False, **offsets):
        single = self.readout(self.wire_current(x, w, **offsets))
        if not chopped:
            return single
        swapped = self.readout(self.wire_current(-np.asarray(x), -np.asarray(w), **offsets))
        return 0.5 * (single + swapped)

    def fullscale(self, chopped=False):
        ones = np.ones((1, INPUTS))
        return float(self.output(ones, ones, chopped)[0] - self.output(0 * ones, 0 * ones, chopped)[0])


def ideal_dots(x, w):
    return np.sum(np.atleast_2d(x) * np.atleast_2d(w), axis=1) / INPUTS


def residuals_pct(ideal, outputs, fullscale):
    """Residuals after a gain and offset fit, in percent of full scale."""
    ideal = np.asarray(ideal, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if ideal.shape != outputs.shape or ideal.size < 3 or np.ptp(ideal) == 0:
        raise ModelError("the fit needs three or more vectors with differing dot products")
    if not fullscale > 0:
        raise ModelError(f"full scale {fullscale} is not positive")
    gain, offset = np.polyfit(ideal, outputs, 1)
    return 100.0 * (outputs - gain * ideal - offset) / fullscale


def gap_pct(model_residuals, transistor_residuals):
    """Largest difference of two sets of per-vector residuals."""
    model_residuals = np.asarray(model_residuals, dtype=float)
    transistor_residuals = np.asarray(transistor_residuals, dtype=float)
    if model_residuals.shape != transistor_residuals.shape or model_residuals.size == 0:
        raise ModelError("residual sets differ in length")
    return float(np.max(np.abs(model_residuals - transistor_residuals)))


def random_vectors(seed, count):
    """Seeded vectors whose dot products spread over the whole output range.

    Uniform inputs and weights would keep every dot product within about half
    of full scale. Here each vector's magnitudes are uniform from a floor to 1,
    with the floor itself uniform from 0 to 1, and each weight's sign agrees
    with its input's with a probability drawn for each vector.
    """
    rng = np.random.default_rng(seed)
    floor = rng.uniform(0, 1, (count, 1))
    x = rng.choice([-1.0, 1.0], (count, INPUTS)) * rng.uniform(floor, 1, (count, INPUTS))
    agree = rng.uniform(0, 1, (count, 1))
    signs = np.where(rng.uniform(0, 1, (count, INPUTS)) < agree, 1.0, -1.0)
    w = np.sign(x) * signs * rng.uniform(floor, 1, (count, INPUTS))
    return x, w


def error_pct(column, x, w, chopped=False, **offsets):
    outputs = column.output(x, w, chopped, **offsets)
    return float(np.max(np.abs(residuals_pct(ideal_dots(x, w), outputs, column.fullscale(chopped)))))


def output_noise(frequency, wire_noise, transimpedance, readout_noise):
    """Integrated output noise, V rms: the wires' current noise through the
    readout's transimpedance plus the readout's own."""
    arrays = [np.asarray(value, dtype=float) for value in (frequency, wire_noise, transimpedance, readout_noise)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].size < 2:
        raise ModelError("noise spectra differ in length")
    frequency, wire_noise, transimpedance, readout_noise = arrays
    density = (transimpedance * wire_noise) ** 2 + readout_noise ** 2
    return float(np.sqrt(np.trapezoid(density, frequency)))
