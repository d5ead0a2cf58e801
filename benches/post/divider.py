import math

import numpy as np

import datafile

# the output step of the settling rows and a tenth of their 0.5 mV band
STEP = 0.5
BAND = 0.05e-3
FIT_LIMIT = 0.02
BETA_TOLERANCE = 0.2

# the doublet matters inside the loop bandwidth (near 12 MHz), and above 20 MHz
# the extracted input load, coupled to n0 and tail, stops looking like one capacitor
FIT_TOP = 20e6


def fit(frequency, beta):
    """beta0, tau_zero, tau_pole of beta0 (1 + s tau_zero) / (1 + s tau_pole) by linear least squares."""
    omega = 2 * math.pi * frequency
    # beta (1 + j w tp) = b0 + j w b0 tz, unknowns b0, a = b0 tz, tp
    rows = np.column_stack([np.ones_like(omega), 1j * omega, -1j * omega * beta])
    matrix = np.vstack([rows.real, rows.imag])
    target = np.concatenate([beta.real, beta.imag])
    (beta0, product, tau_pole), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return beta0, product / beta0, tau_pole


def measure():
    data = datafile.read_scaled("divider.dat", 3)
    frequency, real, imaginary = data.T
    beta = real + 1j * imaginary
    inside = frequency <= FIT_TOP
    frequency, beta = frequency[inside], beta[inside]
    if frequency.size < 10 or frequency[0] <= 0:
        datafile.guard("divider: the sweep has fewer than ten points below 30 MHz or starts at dc")
        return

    # a flat ratio fixes no time constant, and leaves no tail either
    flatness = float(np.max(np.abs(beta / beta[0] - 1)))
    if STEP * flatness <= BAND:
        datafile.figure("beta0", float(np.mean(beta.real)))
        datafile.figure("doublet_ns", 0.0)
        return

    beta0, tau_zero, tau_pole = fit(frequency, beta)
    expected = 1 / datafile.closed_loop_gain()
    if abs(beta0 - expected) > BETA_TOLERANCE * expected or tau_zero <= 0 or tau_pole <= 0:
        datafile.guard(f"divider: fit gives beta0 {beta0:.4g}, zero {tau_zero:.4g} s, pole {tau_pole:.4g} s")
        return

    omega = 2 * math.pi * frequency
    model = beta0 * (1 + 1j * omega * tau_zero) / (1 + 1j * omega * tau_pole)
    misfit = float(np.max(np.abs(model - beta) / np.abs(beta)))
    if misfit > FIT_LIMIT:
        datafile.guard(f"divider: one doublet misses the sweep by {100 * misfit:.2g}%")
        return

    # inside the loop bandwidth vout follows 1 / beta, whose step carries a tail of
    # STEP (tau_pole / tau_zero - 1) exp(-t / tau_zero)
    tail = STEP * abs(tau_pole / tau_zero - 1)
    doublet = tau_zero * math.log(tail / BAND) if tail > BAND else 0.0

    datafile.figure("beta0", beta0)
    datafile.figure("tau_zero_ns", 1e9 * tau_zero)
    datafile.figure("tau_pole_ns", 1e9 * tau_pole)
    datafile.figure("doublet_ns", 1e9 * doublet)


if __name__ == "__main__":
    datafile.main(measure, "divider")
