import numpy as np

from model.amplifier import Divider, Noise, OpAmp

ITERATIONS = 20
NOISE_SLOPES = np.round(np.arange(0.5, 1.501, 0.01), 2)


class FitError(Exception):
    pass


def rational(frequency, response, zeros, poles, dc=None):
    """Fit response(s) = (b0 + b1 s + ...) / (1 + a1 s + ...) by Sanathanan-Koerner iteration.

    Returns the numerator and denominator coefficients, lowest order first, in
    s scaled by the geometric mean of the band so that the least squares stay
    well conditioned, together with that scale. A given dc fixes b0.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    scale = 2 * np.pi * np.exp(np.mean(np.log(frequency)))
    s = 2j * np.pi * frequency / scale
    first = 0 if dc is None else 1

    denominator = np.ones(len(s), dtype=complex)
    for _ in range(ITERATIONS):
        # response * (1 + a1 s + ...) = b0 + b1 s + ..., in relative terms against the previous denominator
        columns = [s**order for order in range(first, zeros + 1)]
        columns += [-response * s**order for order in range(1, poles + 1)]
        matrix = np.column_stack(columns) / (denominator * response)[:, None]
        target = (response - (dc or 0)) / (denominator * response)
        real_matrix = np.vstack([matrix.real, matrix.imag])
        real_target = np.concatenate([target.real, target.imag])
        solution, *_ = np.linalg.lstsq(real_matrix, real_target, rcond=None)
        free = zeros + 1 - first
        numerator = np.concatenate([[dc] if dc is not None else [], solution[:free]])
        coefficients = np.concatenate([[1.0], solution[free:]])
        denominator = np.polyval(coefficients[::-1], s)
    return numerator, coefficients, scale


def real_roots(coefficients, scale, what):
    """Roots of a polynomial in scaled s, lowest order first, as real frequencies in rad/s."""
    roots = np.roots(coefficients[::-1]) * scale
    if np.any(np.abs(roots.imag) > 1e-6 * np.abs(roots)):
        raise FitError(f"the {what} fit gives a complex pair {roots[0]:.4g}")
    return np.sort_complex(roots).real


def open_loop(frequency, gain, slew, slew_fall=None, zero=None):
    """Three poles and two zeros of A(s), fitted over the band where |A| is above one.

    The smallest pole is p1 and the largest p2. The middle pole and the zero
    nearest to it form the doublet, and the other zero takes the place of the
    zero of Rz and Cc. Where the two upper poles come out as a complex pair, p2
    and the doublet's pole are that pair.

    A given zero (rad/s, signed as OpAmp.z, infinite for none) is held as the
    zero of Rz and Cc: A is divided by (1 - s/zero), and the rest is fitted with
    one zero, the doublet's.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 8 or np.any(frequency <= 0):
        raise FitError("the open-loop sweep needs eight or more positive frequencies")
    band = np.abs(gain) >= 1
    if np.count_nonzero(band) < 12:
        raise FitError("the open-loop sweep has fewer than twelve points above unity gain")
    if abs(np.angle(gain[0], deg=True)) > 30:
        raise FitError(f"the open-loop gain starts at {np.angle(gain[0], deg=True):.0f} deg, not near 0")

    held = 1.0 if zero is None else 1 - 2j * np.pi * frequency[band] / zero
    free_zeros = 2 if zero is None else 1
    numerator, denominator, scale = rational(frequency[band], gain[band] / held, zeros=free_zeros, poles=3)
    poles = -np.roots(denominator[::-1]) * scale
    if np.any(poles.real <= 0):
        raise FitError("the open-loop fit has a pole in the right half-plane")
    paired = np.abs(poles.imag) > 1e-6 * np.abs(poles)
    if np.count_nonzero(paired) not in (0, 2) or (paired.any() and paired[np.argmin(np.abs(poles))]):
        raise FitError(f"the open-loop fit gives a complex pair below the dominant pole {poles}")
    if paired.any():
        p1 = float(poles[~paired][0].real)
        p2 = complex(poles[paired][np.argmax(poles[paired].imag)])
        pd = p2.conjugate()
    else:
        p1, pd, p2 = (float(pole) for pole in np.sort(poles.real))
    zeros = -real_roots(numerator, scale, "zero")
    if zero is None:
        nearest = int(np.argmin(np.abs(np.log(np.abs(zeros) / abs(pd)))))
        zd, z = zeros[nearest], -zeros[1 - nearest]
    else:
        zd, z = zeros[0], zero
    if zd <= 0:
        raise FitError(f"the doublet's zero at {zd / (2 * np.pi):.4g} Hz is in the right half-plane")
    return OpAmp(a0=float(numerator[0]), p1=p1, p2=p2, z=float(z), slew=slew, pd=pd, zd=float(zd),
                 slew_fall=slew_fall)


def divider(frequency, beta):
    """beta0 at the lowest frequency, then the time constants of the feedback factor loaded by the op-amp input.

    A time constant whose corner lies above the top of the sweep, of either
    sign, is set to zero. Both go to zero for a flat divider whose zero and
    pole cancel, and the zero alone for a divider with no Cf.
    """
    frequency = np.asarray(frequency, dtype=float)
    beta = np.asarray(beta, dtype=complex)
    if frequency.size < 4:
        raise FitError("the divider sweep needs four or more frequencies")
    beta0 = beta[0].real
    if not 0 < beta0 < 1:
        raise FitError(f"the divider gives beta0 = {beta0:.4g}")
    numerator, denominator, scale = rational(frequency, beta, zeros=1, poles=1, dc=beta0)
    tz = numerator[1] / beta0 / scale
    tp = denominator[1] / scale
    shortest = 1 / (2 * np.pi * frequency.max())
    tz = tz if abs(tz) >= shortest else 0.0
    tp = tp if abs(tp) >= shortest else 0.0
    if tz < 0 or tp < 0:
        raise FitError(f"the divider fit gives negative time constants {tz:.3g} s and {tp:.3g} s")
    return Divider(beta0=float(beta0), tz=float(tz), tp=float(tp))


def input_pole(frequency, transfer, highest):
    """Time constant of the source resistor and the closed-loop input, from vin / vdrive = 1 / (1 + s tau)."""
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    band = frequency <= highest
    if np.count_nonzero(band) < 4:
        raise FitError("the input sweep has fewer than four points below the closed-loop bandwidth")
    omega = 2 * np.pi * frequency[band]
    lag = (1 / transfer[band]).imag
    tau = float(np.dot(omega, lag) / np.dot(omega, omega))
    if tau < 0:
        raise FitError(f"the input fit gives a negative time constant {tau:.4g} s")
    return tau


def noise(frequency, density, highest):
    """White density, flicker coefficient and flicker slope from the input-referred spectrum below highest.

    For each slope on a grid the two powers follow from linear least squares in
    relative terms, and the slope with the least residual is kept.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    band = (frequency > 0) & (frequency <= highest)
    if np.count_nonzero(band) < 4:
        raise FitError("the noise spectrum has fewer than four points in the fit band")
    if not np.all(np.isfinite(density[band])) or np.any(density[band] <= 0):
        raise FitError("the noise spectrum holds a density that is not positive")
    power = density[band] ** 2

    best = None
    for slope in NOISE_SLOPES:
        matrix = np.column_stack([np.ones(power.size), frequency[band] ** -slope]) / power[:, None]
        (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones(power.size), rcond=None)
        residual = np.sum((matrix @ [white, flicker] - 1) ** 2)
        if white > 0 and flicker >= 0 and (best is None or residual < best[0]):
            best = (residual, white, flicker, slope)
    if best is None:
        raise FitError("the noise fit finds no positive white and flicker powers")
    _, white, flicker, slope = best
    return Noise(white=float(np.sqrt(white)), flicker=float(flicker), slope=float(slope))


def offset(vin, vout, gain):
    """Input offset from two closed-loop DC points, each referred to the ideal input by its open-loop gain."""
    vin, vout, gain = (np.asarray(values, dtype=float) for values in (vin, vout, gain))
    if vin.size != 2 or np.any(gain <= 0):
        raise FitError("the offset needs two points with positive open-loop gain")
    ideal = vin - vout / gain
    slope = (vout[1] - vout[0]) / (ideal[1] - ideal[0])
    return float((vout[0] - slope * ideal[0]) / slope)
