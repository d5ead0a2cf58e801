import math
from dataclasses import dataclass

import numpy as np

GAIN = 2.0
# string tap that each gain code joins to the op-amp's input
TAPS = {2: "tap4", 4: "tap2", 8: "tap1"}
# Miller units in force at each gain code, by the net of their cz-side plate
MILLER_PLATES = {2: ("cz", "cz3", "cz4"), 4: ("cz", "cz3"), 8: ("cz",)}
BAND = 0.5e-3
# res_high_po unit mismatch, sigma(dR/R) sqrt(W L): 0.076% for a 5.73 um by 139 um unit, 200 samples at tt
RESISTOR_PELGROM = 0.076e-2 * math.sqrt(5.73 * 139)
NOISE_FREQUENCY = 1e3
STEPS_PER_TAU = 8
MAX_STEPS = 2_000_000


@dataclass
class OpAmp:
    """Two-stage Miller op-amp: A(s) = a0 (1 - s/z) / ((1 + s/p1) (1 + s/p2)) times a doublet (1 + s/zd) / (1 + s/pd).

    Frequencies are in rad/s. z is signed: positive for a right-half-plane zero,
    negative once Rz has moved it into the left half-plane, infinite for none.
    The doublet is a left-half-plane pole and zero a few percent apart, which
    leave a slow tail near zd once the loop is closed. Where the doublet's pole
    meets p2 the two form a complex pair, and p2 and pd are then conjugates.

    slew bounds the rate of the Miller integrator on a rising output edge and
    slew_fall on a falling one, each the first stage's current on that edge
    over Cc, in V/s. A missing slew_fall takes the rising edge's.
    """

    a0: float
    p1: float
    p2: float
    z: float
    slew: float
    pd: float = math.inf
    zd: float = math.inf
    vos: float = 0.0
    slew_fall: float = None

    def __post_init__(self):
        if self.slew_fall is None:
            self.slew_fall = self.slew

    @classmethod
    def from_record(cls, record):
        """An op-amp from its stored fields, where a complex pole is a pair [real, imaginary]."""
        fields = {name: complex(*value) if isinstance(value, list) else value for name, value in record.items()}
        return cls(**fields)

    def record(self):
        """Fields for storage as JSON, a complex pole as a pair [real, imaginary]."""
        return {name: [value.real, value.imag] if isinstance(value, complex) else value
                for name, value in vars(self).items()}

    def section(self):
        """Real coefficients (b1, b2, a1, a2) of (1 + b1 s + b2 s^2) / (1 + a1 s + a2 s^2) behind the integrator.

        The section holds p2 with the zero of Rz and Cc and the doublet. A zero
        is dropped with its pole, so the section stays proper.
        """
        pairs = [(self.p2, -self.z), (self.pd, self.zd)]
        # time constants of the factors (1 + s tau)
        poles = [1 / pole for pole, _ in pairs if np.isfinite(abs(pole))]
        zeros = [1 / zero for pole, zero in pairs if np.isfinite(abs(pole)) and np.isfinite(abs(zero))]
        a, b = (np.zeros(3) for _ in range(2))
        for coefficients, constants in ((a, poles), (b, zeros)):
            product = np.polynomial.polynomial.polyfromroots([-1 / constant for constant in constants]) * np.prod(constants)
            coefficients[: len(product)] = product.real
        return b[1], b[2], a[1], a[2]

    @property
    def unity(self):
        return self.a0 * self.p1

    def doublet(self, s):
        return (1 + s / self.zd) / (1 + s / self.pd)

    def gain(self, s):
        return self.a0 * (1 - s / self.z) / ((1 + s / self.p1) * (1 + s / self.p2)) * self.doublet(s)


def miller_zero(rz, gm6, cc):
    """Zero of the nulling resistor and Cc, z = 1 / (Cc (1/gm6 - Rz)) in rad/s, signed as OpAmp.z.

    It lies in the right half-plane for Rz below 1/gm6, in the left above it,
    and at infinity for Rz = 1/gm6.
    """
    if rz <= 0 or gm6 <= 0 or cc <= 0:
        raise ValueError(f"Rz {rz:.4g} ohm, gm6 {gm6:.4g} S and Cc {cc:.4g} F must be positive")
    lag = cc * (1 / gm6 - rz)
    return math.inf if lag == 0 else 1 / lag


@dataclass
class Divider:
    """Feedback factor beta(s) = beta0 (1 + s tz) / (1 + s tp), Cf across Rf with the input load on the tap.

    tz = tp = 0 is a flat divider, where Cf exactly balances the input load.
    """

    beta0: float
    tz: float
    tp: float

    def beta(self, s):
        return self.beta0 * (1 + s * self.tz) / (1 + s * self.tp)


@dataclass
class Noise:
    """Input-referred density e^2(f) = white^2 + flicker / f^slope, in V^2/Hz."""

    white: float
    flicker: float
    slope: float = 1.0

    def density(self, frequency):
        return np.sqrt(self.white**2 + self.flicker / np.asarray(frequency, dtype=float) ** self.slope)

    @property
    def corner(self):
        return (self.flicker / self.white**2) ** (1 / self.slope)


@dataclass
class Driver:
    """The op-amp closed by the divider, fed through the 1 kohm source (tau_in) and loaded by the SAR input."""

    opamp: OpAmp
    divider: Divider
    tau_in: float
    noise: Noise
    gain: float = GAIN

    def loop_gain(self, s):
        return self.opamp.gain(s) * self.divider.beta(s)

    def closed_loop(self, s):
        source = 1 / (1 + s * self.tau_in)
        return source * self.opamp.gain(s) / (1 + self.loop_gain(s))

    def dc_output(self, vin, a0):
        """Output at DC for an input vin with open-loop gain a0 at that level."""
        beta0 = self.divider.beta0
        return (vin + self.opamp.vos) * a0 / (1 + a0 * beta0)

    def gain_error(self, a0):
        """Relative error of the closed-loop gain against its code's gain, offset aside."""
        beta0 = self.divider.beta0
        return a0 / (1 + a0 * beta0) / self.gain - 1

    def at_gain(self, gain, divider, miller_ratio):
        """The driver at another gain code, its divider fitted at that code and Cc scaled by miller_ratio.

        The first stage's gm1/Cc sets the integrator, so p1, the slew rates and
        the zero of Rz and Cc scale by 1/miller_ratio, while a0, p2 and the
        doublet are held. p2 = gm6 / (C2 + C1 + C1 C2 / Cc) falls a little as Cc
        shrinks, which the held p2 leaves out.
        """
        if miller_ratio <= 0:
            raise ValueError(f"Miller capacitance ratio {miller_ratio:.4g} must be positive")
        amp = self.opamp
        scaled = OpAmp(a0=amp.a0, p1=amp.p1 / miller_ratio, p2=amp.p2, z=amp.z / miller_ratio,
                       slew=amp.slew / miller_ratio, pd=amp.pd, zd=amp.zd, vos=amp.vos,
                       slew_fall=amp.slew_fall / miller_ratio)
        return Driver(opamp=scaled, divider=divider, tau_in=self.tau_in, noise=self.noise, gain=gain)

    def step(self, time, vdrive, vout_start=None):
        """Output for the drive waveform vdrive(time), starting at the DC point of vdrive[0].

        States: v1 (Miller integrator), w and its rate (the section of p2, the
        zero and the doublet) and xb (divider pole). The first stage gives
        gm1 vd, limited to the current of the edge, so v1 moves at (a0 p1) vd
        but never faster than that edge's slew rate. The source RC is solved
        ahead, since its time constant is far below the loop's.
        """
        amp, div = self.opamp, self.divider
        time = np.asarray(time, dtype=float)
        vinp_trace = source_filter(time, np.asarray(vdrive, dtype=float), self.tau_in)
        b1, b2, a1, a2 = amp.section()

        def section(state):
            """Output and the rates of w and its rate."""
            v1, w, w_rate = state[:3]
            if a2 > 0:
                w_acceleration = (v1 - w - a1 * w_rate) / a2
                return w + b1 * w_rate + b2 * w_acceleration, w_rate, w_acceleration
            if a1 > 0:
                rate = (v1 - w) / a1
                return w + b1 * rate, rate, 0.0
            return v1, 0.0, 0.0

        def derivatives(t, state):
            vinp = np.interp(t, time, vinp_trace)
            vout, w_rate, w_acceleration = section(state)
            v1, xb = state[0], state[3]
            if div.tp > 0:
                xb_rate = (vout - xb) / div.tp
                vinn = div.beta0 * (xb + div.tz * xb_rate)
            else:
                xb_rate = 0.0
                vinn = div.beta0 * vout
            vd = vinp - vinn
            limit = amp.slew if vd >= 0 else amp.slew_fall
            integrator = limit * np.tanh(amp.unity * vd / limit) - amp.p1 * v1
            return np.array([integrator, w_rate, w_acceleration, xb_rate])

        # start at the dc point, at rest
        if vout_start is None:
            vout_start = amp.a0 * vinp_trace[0] / (1 + amp.a0 * div.beta0)
        state = np.array([vout_start, vout_start, 0.0, vout_start])

        # fixed-step rk4, finer than the fastest time constant
        fastest = amp.unity
        for pole, zero in ((amp.p2, amp.z), (amp.pd, amp.zd)):
            if np.isfinite(abs(pole)):
                fastest = max(fastest, abs(pole), amp.unity * abs(pole) / abs(zero))
        if div.tp > 0:
            fastest = max(fastest, 1 / div.tp)
        dt = 1 / (STEPS_PER_TAU * fastest)
        steps = int((time[-1] - time[0]) / dt) + 2
        if steps > MAX_STEPS:
            raise ValueError(f"the step needs {steps} integration steps, more than {MAX_STEPS}")
        grid = time[0] + dt * np.arange(steps)
        result = np.empty(len(grid))
        for index, t in enumerate(grid):
            result[index] = section(state)[0]
            k1 = derivatives(t, state)
            k2 = derivatives(t + dt / 2, state + dt / 2 * k1)
            k3 = derivatives(t + dt / 2, state + dt / 2 * k2)
            k4 = derivatives(t + dt, state + dt * k3)
            state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        return np.interp(time, grid, result)


@dataclass
class Chopper:
    """What the mean of a conversion in each chopper state leaves at the input, in volts.

    Everything between the two choppers changes sign with chop and cancels in
    the mean. Each half of the first stage stays on its own cascode, but the
    diode side's cascode drain sits at V(ng) in both states and the output
    side's at V(n1), so the difference of the current that a half gives out at
    those two drain levels, over gm1, does not change sign. Of that, vout / a0
    is the part that holds the output where it is, which the loop's finite
    gain already counts, and the rest stays in the mean.

    The input switches' channel charge lands on the pair's gates at each edge
    and decays with the closed loop's time constant. What is left of it at the
    sample is bounded by the whole charge of one switch, without the
    cancellation between the switch that opens and the one that closes.
    """

    half_ng: float
    half_n1: float
    gm1: float
    vout: float
    a0: float
    charge: float
    gate_capacitance: float
    tau: float

    def outside(self):
        return (self.half_ng - self.half_n1) / self.gm1 + self.vout / self.a0

    def injection(self, delay):
        return self.charge / self.gate_capacitance * math.exp(-delay / self.tau)

    def residual(self, delay):
        return self.outside() + self.injection(delay)


def chopper_tau(opamp, beta0):
    """Closed-loop time constant 1 / (beta0 a0 p1) that clears a chop edge's charge."""
    return 1 / (beta0 * opamp.unity)


def source_filter(time, vdrive, tau):
    """vdrive through a first-order RC of time constant tau, exact for a drive that is linear between samples."""
    if tau == 0:
        return vdrive.copy()
    result = np.empty(len(time))
    result[0] = vdrive[0]
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        slope = (vdrive[index] - vdrive[index - 1]) / step if step > 0 else 0.0
        lag = result[index - 1] - vdrive[index - 1] + slope * tau
        result[index] = vdrive[index] - slope * tau + lag * math.exp(-step / tau)
    return result


def settling_time(time, vin, vout, band=BAND, final_share=0.1):
    """0.1% settling of the rising input edge: from its mid-level crossing until vout stays within band of its final value.

    The final value is the mean of vout over the last final_share of the high
    plateau, which ends where vin next leaves its high level. Returns None when
    vout is still outside the band at the end of the plateau.
    """
    time, vin, vout = (np.asarray(values, dtype=float) for values in (time, vin, vout))
    low, high = vin.min(), vin.max()
    if high - low <= 0:
        raise ValueError("the input has no step")
    middle = (low + high) / 2
    above = vin > middle
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if rises.size == 0:
        raise ValueError("the input has no rising edge")
    rise = rises[0]
    edge = time[rise] + (middle - vin[rise]) / (vin[rise + 1] - vin[rise]) * (time[rise + 1] - time[rise])

    falls = np.flatnonzero(above[:-1] & ~above[1:])
    falls = falls[falls > rise]
    near_high = np.abs(vin - high) <= 0.01 * (high - low)
    end = np.flatnonzero(near_high[: falls[0] + 1])[-1] if falls.size else len(time) - 1
    if end <= rise:
        raise ValueError("the input has no high plateau")

    window = time >= time[end] - final_share * (time[end] - edge)
    window[end + 1 :] = False
    final = float(np.mean(vout[window]))

    # last exit from the band, interpolated between samples
    span_time = time[rise + 1 : end + 1]
    excess = np.abs(vout[rise + 1 : end + 1] - final) - band
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(excess) - 1:
        return None
    fraction = excess[last] / (excess[last] - excess[last + 1])
    settled = span_time[last] + fraction * (span_time[last + 1] - span_time[last])
    return float(max(settled - edge, 0.0))


def unit_sigma(width, length):
    """Relative sigma of one poly unit of width by length in um, by Pelgrom's law."""
    return RESISTOR_PELGROM / math.sqrt(width * length)


def gain_sigma(top, bottom):
    """Relative sigma of the gain 1 + Rt/Rb for independent units, each given as (resistance, relative sigma).

    dG/G = Rt/(Rt + Rb) (dRt/Rt - dRb/Rb), and each leg's relative error is its
    units' errors weighted by their share of the leg.
    """
    if not top or not bottom:
        raise ValueError("the divider needs units above and below its tap")
    legs = []
    for units in (top, bottom):
        total = sum(resistance for resistance, _ in units)
        legs.append((total, sum((resistance * sigma) ** 2 for resistance, sigma in units) / total**2))
    (rt, vt), (rb, vb) = legs
    return rt / (rt + rb) * math.sqrt(vt + vb)


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    return max(values, key=abs)
