import math
import os
import subprocess
import sys

import numpy as np
import pytest

from model import amplifier, fit, simulate
from model.amplifier import Divider, Driver, Noise, OpAmp

ROOT = simulate.ROOT
LN_1000 = math.log(1000)
FLAT = Divider(beta0=0.5, tz=0.0, tp=0.0)
QUIET = Noise(white=10e-9, flicker=0.0)
FAST_SLEW = 1e15


def driver(unity, p2=math.inf, slew=FAST_SLEW, z=math.inf, a0=1e6, divider=FLAT, pd=math.inf, zd=math.inf):
    opamp = OpAmp(a0=a0, p1=unity / a0, p2=p2, z=z, slew=slew, pd=pd, zd=zd)
    return Driver(opamp=opamp, divider=divider, tau_in=0.0, noise=QUIET)


def step_input(plateau=2e-6, low=0.30, high=0.55, points=20001):
    time = np.linspace(0, 2 * plateau, points)
    vin = np.where(time < plateau, low, high)
    vin[np.argmax(time >= plateau)] = (low + high) / 2
    return time, vin


# settling


def test_single_pole_settles_in_ln1000_tau():
    tau = 20e-9
    drive = driver(unity=1 / (0.5 * tau))
    time, vin = step_input()
    vout = drive.step(time, vin)
    settled = amplifier.settling_time(time, vin, vout)
    assert settled == pytest.approx(tau * LN_1000, rel=0.02)


def test_slew_limited_step_takes_its_ramp_and_a_linear_tail():
    tau, slew = 10e-9, 2e6
    drive = driver(unity=1 / (0.5 * tau), slew=slew)
    time, vin = step_input()
    vout = drive.step(time, vin)

    # the tanh stage leaves the rate limit gradually, so the tail starts near slew * tau from the end
    swing = 0.5
    expected = (swing - slew * tau) / slew + tau * math.log(slew * tau / amplifier.BAND)
    settled = amplifier.settling_time(time, vin, vout)
    assert settled == pytest.approx(expected, rel=0.05)
    assert settled > 2 * tau * LN_1000


def ramp_rate(time, vout, low, high):
    """Mean rate between the 20% and 80% levels of an edge from low to high."""
    span = high - low
    first = time[np.argmax((vout - low) / span >= 0.2)]
    second = time[np.argmax((vout - low) / span >= 0.8)]
    return 0.6 * span / (second - first)


@pytest.mark.parametrize("rise, fall", [(20e6, 5e6), (5e6, 20e6)])
def test_each_edge_slews_at_its_own_rate(rise, fall):
    unity = 1 / (0.5 * 2e-9)
    opamp = OpAmp(a0=1e6, p1=unity / 1e6, p2=math.inf, z=math.inf, slew=rise, slew_fall=fall)
    drive = Driver(opamp=opamp, divider=FLAT, tau_in=0.0, noise=QUIET)
    time = np.linspace(0, 1.2e-6, 24001)
    vin = np.where((time >= 0.2e-6) & (time < 0.7e-6), 0.55, 0.30)
    vout = drive.step(time, vin)

    up = (time >= 0.2e-6) & (time < 0.7e-6)
    down = time >= 0.7e-6
    assert ramp_rate(time[up], vout[up], 0.6, 1.1) == pytest.approx(rise, rel=0.03)
    assert ramp_rate(time[down], -vout[down], -1.1, -0.6) == pytest.approx(fall, rel=0.03)


def test_a_missing_falling_rate_takes_the_rising_one():
    opamp = OpAmp(a0=1e4, p1=1e3, p2=math.inf, z=math.inf, slew=7e6)
    assert opamp.slew_fall == 7e6


@pytest.mark.parametrize("zeta", [0.42, 0.6])
def test_two_pole_loop_overshoots_as_its_phase_margin_says(zeta):
    # loop gain (a0 p1 beta) / (s (1 + s/p2)) closes to a second-order response of this damping
    p2 = 2 * math.pi * 50e6
    drive = driver(unity=p2 / (2 * zeta**2), p2=p2)

    frequency = np.logspace(5, 9, 40001)
    loop = drive.loop_gain(2j * math.pi * frequency)
    crossing = np.argmin(np.abs(np.abs(loop) - 1))
    margin = 180 + math.degrees(np.angle(loop[crossing]))
    textbook = math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)))
    assert margin == pytest.approx(textbook, abs=0.2)

    time, vin = step_input(plateau=1e-6, low=0.40, high=0.41)
    vout = drive.step(time, vin)
    final = vout[-1]
    overshoot = (vout.max() - final) / (final - vout[0])
    assert overshoot == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2)), abs=0.01)


def test_later_excursion_sets_the_settling_time_in_both_orders():
    time = np.linspace(0, 2e-6, 20001)
    vin = np.where(time < 1e-6, 0.30, 0.55)
    for early, late in ((3e-3, 1e-3), (1e-3, 3e-3)):
        vout = np.full_like(time, 1.1)
        vout[time < 1e-6] = 0.6
        vout[(time > 1.1e-6) & (time < 1.12e-6)] += early
        vout[(time > 1.3e-6) & (time < 1.32e-6)] += late
        assert amplifier.settling_time(time, vin, vout) == pytest.approx(0.32e-6, abs=1e-9)


def test_falling_edge_is_not_taken_for_the_rising_one():
    time = np.linspace(0, 3e-6, 30001)
    vin = np.interp(time, [0, 1e-6, 1.001e-6, 2e-6, 2.001e-6, 3e-6], [0.30, 0.30, 0.55, 0.55, 0.30, 0.30])
    vout = np.where(time < 1e-6, 0.6, 1.1)
    late = time >= 1e-6
    vout = np.where(late, 1.1 - 0.5 * np.exp(-(time - 1e-6) / 10e-9), vout)
    falling = time >= 2e-6
    vout = np.where(falling, 0.6 + 0.5 * np.exp(-(time - 2e-6) / 40e-9), vout)
    assert amplifier.settling_time(time, vin, vout) == pytest.approx(10e-9 * LN_1000, rel=0.02)


def test_unsettled_output_gives_none():
    time, vin = step_input()
    vout = np.where(time < 2e-6, 0.6, 1.1) + np.where(time > 3.9e-6, 2e-3, 0.0)
    assert amplifier.settling_time(time, vin, vout) is None


def test_flat_input_is_refused():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(ValueError):
        amplifier.settling_time(time, np.full_like(time, 0.3), np.full_like(time, 0.6))


def test_source_filter_follows_a_ramp_one_tau_late():
    tau = 1e-9
    time = np.linspace(0, 50e-9, 501)
    vdrive = 1e6 * time
    filtered = amplifier.source_filter(time, vdrive, tau)
    assert filtered[-1] == pytest.approx(1e6 * (time[-1] - tau), rel=1e-6)


def test_source_filter_settles_a_step_by_its_time_constant():
    tau = 2e-9
    time = np.array([0, 1e-9, 1e-9 + 1e-15, 3e-9, 11e-9])
    vdrive = np.array([0.0, 0.0, 1.0, 1.0, 1.0])
    filtered = amplifier.source_filter(time, vdrive, tau)
    assert filtered[3] == pytest.approx(1 - math.exp(-1), rel=1e-3)
    assert filtered[4] == pytest.approx(1 - math.exp(-5), rel=1e-3)


# worst of several


@pytest.mark.parametrize("values", [[0.01, -0.05, 0.02], [0.02, -0.05, 0.01], [-0.05, 0.02, 0.01]])
def test_worst_keeps_the_largest_magnitude_with_its_sign(values):
    assert amplifier.worst(values) == -0.05


# closed loop at dc and over frequency


def test_gain_error_follows_one_over_a_beta():
    drive = driver(unity=1e9, a0=1000)
    assert drive.gain_error(1000) == pytest.approx(-1 / (1 + 1000 * 0.5), rel=1e-6)
    assert drive.gain_error(1e4) > drive.gain_error(1e3)


@pytest.mark.parametrize("gain", [4, 8])
def test_gain_error_at_a_higher_code_follows_its_beta(gain):
    drive = driver(unity=1e9, a0=1000).at_gain(gain, Divider(beta0=1 / gain, tz=0.0, tp=0.0), 0.5)
    assert drive.gain_error(1000) == pytest.approx(-1 / (1 + 1000 / gain), rel=1e-6)


def test_higher_code_scales_the_integrator_and_slew_by_the_miller_ratio():
    base = driver(unity=1e8, a0=1e4, p2=5e8, slew=1e7, z=-3e9)
    scaled = base.at_gain(8, FLAT, 0.5)
    assert scaled.opamp.unity == pytest.approx(2 * base.opamp.unity, rel=1e-12)
    assert scaled.opamp.slew == pytest.approx(2e7, rel=1e-12)
    assert scaled.opamp.slew_fall == pytest.approx(2e7, rel=1e-12)
    assert scaled.opamp.z == pytest.approx(-6e9, rel=1e-12)
    assert scaled.opamp.a0 == base.opamp.a0 and scaled.opamp.p2 == base.opamp.p2
    assert base.opamp.unity == pytest.approx(1e8, rel=1e-12)


def test_halved_miller_settles_a_single_pole_loop_twice_as_fast():
    tau = 20e-9
    base = driver(unity=1 / (0.5 * tau))
    time, vin = step_input()
    slow = amplifier.settling_time(time, vin, base.step(time, vin))
    fast = amplifier.settling_time(time, vin, base.at_gain(2, FLAT, 0.5).step(time, vin))
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_miller_ratio_that_is_not_positive_is_refused():
    with pytest.raises(ValueError):
        driver(unity=1e9).at_gain(8, FLAT, 0.0)


def test_offset_moves_the_dc_output_by_the_closed_loop_gain():
    drive = driver(unity=1e9, a0=1e6)
    drive.opamp.vos = 1e-3
    assert drive.dc_output(0.4, 1e6) - 0.8 == pytest.approx(2e-3, rel=1e-3)


def test_doublet_leaves_a_slow_tail_of_its_size():
    # closed loop of b/s (1 + s/zd) / (1 + s/pd): the slow pole and its residue give the tail
    tau, pole, zero = 10e-9, 2 * math.pi * 1e6, 2 * math.pi * 1.2e6
    loop = 1 / tau
    plain = driver(unity=2 * loop)
    slow = driver(unity=2 * loop, pd=pole, zd=zero)
    time, vin = step_input(plateau=4e-6)
    fast_settle = amplifier.settling_time(time, vin, plain.step(time, vin))
    slow_settle = amplifier.settling_time(time, vin, slow.step(time, vin))

    denominator = np.array([1 / pole, 1 + loop / zero, loop])
    slowest = max(np.roots(denominator), key=lambda root: root.real).real
    residue = loop * (1 + slowest / zero) / (slowest * np.polyval(np.polyder(denominator), slowest))
    expected = math.log(abs(residue) * 0.5 / amplifier.BAND) / -slowest
    assert slow_settle == pytest.approx(expected, rel=0.03)
    assert slow_settle > 2 * fast_settle


# zero of rz and cc


@pytest.mark.parametrize("rz, expected", [(500.0, 1e9), (1500.0, -1e9)])
def test_miller_zero_follows_rz_against_one_over_gm6(rz, expected):
    # cc (1/gm6 - rz) = 2 pF times +-500 ohm
    assert amplifier.miller_zero(rz, 1e-3, 2e-12) == pytest.approx(expected, rel=1e-9)


def test_miller_zero_is_infinite_at_rz_gm6_of_one():
    assert amplifier.miller_zero(1000.0, 1e-3, 2e-12) == math.inf


def test_miller_zero_below_one_over_gm6_lags_like_a_right_half_plane_zero():
    zero = amplifier.miller_zero(500.0, 1e-3, 2e-12)
    opamp = OpAmp(a0=1.0, p1=1e15, p2=math.inf, z=zero, slew=1e15)
    assert math.degrees(np.angle(opamp.gain(1j * abs(zero)))) == pytest.approx(-45, abs=0.01)


@pytest.mark.parametrize("rz, gm6, cc", [(0.0, 1e-3, 2e-12), (500.0, -1e-3, 2e-12), (500.0, 1e-3, 0.0)])
def test_miller_zero_refuses_a_value_that_is_not_positive(rz, gm6, cc):
    with pytest.raises(ValueError):
        amplifier.miller_zero(rz, gm6, cc)


# fits


FREQUENCY = np.logspace(0, 9, 361)


@pytest.mark.parametrize("zero_hz", [300e6, -80e6])
@pytest.mark.parametrize("doublet_hz", [(0.8e6, 0.82e6), (10.5e6, 10.2e6)])
def test_open_loop_fit_returns_the_poles_zero_and_doublet(zero_hz, doublet_hz):
    pole, zero = (2 * math.pi * value for value in doublet_hz)
    known = OpAmp(a0=2e4, p1=2 * math.pi * 2e3, p2=2 * math.pi * 90e6, z=2 * math.pi * zero_hz, slew=3e7, pd=pole, zd=zero)
    found = fit.open_loop(FREQUENCY, known.gain(2j * math.pi * FREQUENCY), slew=3e7)
    for name in ("a0", "p1", "p2", "z", "pd", "zd"):
        assert getattr(found, name) == pytest.approx(getattr(known, name), rel=1e-3), name


PAIR = 2 * math.pi * 28.8e6 * complex(math.cos(0.19), math.sin(0.19))


def test_open_loop_fit_returns_a_complex_pair_as_p2_and_the_doublet_pole():
    known = OpAmp(a0=2e4, p1=2 * math.pi * 1.2e3, p2=PAIR, z=2 * math.pi * 290e6, slew=3e7, pd=PAIR.conjugate(),
                  zd=2 * math.pi * 23.5e6)
    found = fit.open_loop(FREQUENCY, known.gain(2j * math.pi * FREQUENCY), slew=3e7)
    assert found.p2 == pytest.approx(PAIR, rel=1e-3)
    assert found.pd == pytest.approx(PAIR.conjugate(), rel=1e-3)
    for name in ("a0", "p1", "z", "zd"):
        assert getattr(found, name) == pytest.approx(getattr(known, name), rel=1e-3), name


@pytest.mark.parametrize("zero_hz", [300e6, -80e6, math.inf])
def test_open_loop_fit_with_a_held_zero_returns_the_rest(zero_hz):
    known = OpAmp(a0=2e4, p1=2 * math.pi * 2e3, p2=2 * math.pi * 90e6, z=2 * math.pi * zero_hz, slew=3e7,
                  pd=2 * math.pi * 10.5e6, zd=2 * math.pi * 10.2e6)
    found = fit.open_loop(FREQUENCY, known.gain(2j * math.pi * FREQUENCY), slew=3e7, zero=known.z)
    assert found.z == known.z
    for name in ("a0", "p1", "p2", "pd", "zd"):
        assert getattr(found, name) == pytest.approx(getattr(known, name), rel=1e-3), name


def test_open_loop_fit_with_a_wrong_held_zero_misses_p2():
    known = OpAmp(a0=2e4, p1=2 * math.pi * 2e3, p2=2 * math.pi * 90e6, z=2 * math.pi * 300e6, slew=3e7,
                  pd=2 * math.pi * 10.5e6, zd=2 * math.pi * 10.2e6)
    found = fit.open_loop(FREQUENCY, known.gain(2j * math.pi * FREQUENCY), slew=3e7, zero=-known.z)
    assert abs(found.p2) != pytest.approx(known.p2, rel=0.05)


def linear_step(opamp, beta, time):
    """Step response of A / (1 + A beta) to a unit input, from the residues of its poles."""
    factors = [(opamp.p1, None), (opamp.p2, -opamp.z), (opamp.pd, opamp.zd)]
    numerator, denominator = np.array([opamp.a0 + 0j]), np.array([1 + 0j])
    for pole, zero in factors:
        denominator = np.polymul(denominator, [1 / pole, 1])
        if zero is not None:
            numerator = np.polymul(numerator, [1 / zero, 1])
    closed = np.polyadd(denominator, beta * numerator)
    poles = np.roots(closed)
    response = np.full(time.shape, numerator[-1] / closed[-1], dtype=complex)
    for pole in poles:
        residue = np.polyval(numerator, pole) / (pole * np.polyval(np.polyder(closed), pole))
        response += residue * np.exp(pole * time)
    return response.real


@pytest.mark.parametrize("p2, pd", [(2 * math.pi * 40e6, 2 * math.pi * 15e6), (PAIR, PAIR.conjugate())])
def test_small_step_follows_the_closed_loop_poles(p2, pd):
    opamp = OpAmp(a0=2e4, p1=2 * math.pi * 1.2e3, p2=p2, z=2 * math.pi * 290e6, slew=1e15, pd=pd,
                  zd=2 * math.pi * 17e6)
    drive = Driver(opamp=opamp, divider=FLAT, tau_in=0.0, noise=QUIET)
    time, vin = step_input(plateau=1e-6, low=0.40, high=0.41, points=40001)
    vout = drive.step(time, vin)

    after = time >= 1e-6
    expected = 0.40 * opamp.a0 / (1 + 0.5 * opamp.a0) + 0.01 * linear_step(opamp, 0.5, time[after] - 1e-6)
    assert np.max(np.abs(vout[after] - expected)) < 0.01 * 0.02


def test_open_loop_fit_refuses_a_response_that_starts_inverted():
    known = OpAmp(a0=2e4, p1=2 * math.pi * 2e3, p2=2 * math.pi * 90e6, z=math.inf, slew=3e7,
                  pd=2 * math.pi * 1e6, zd=2 * math.pi * 1.02e6)
    with pytest.raises(fit.FitError):
        fit.open_loop(FREQUENCY, -known.gain(2j * math.pi * FREQUENCY), slew=3e7)


def test_divider_fit_returns_its_time_constants():
    known = Divider(beta0=0.5, tz=15e-9, tp=18e-9)
    frequency = np.logspace(3, 8, 101)
    found = fit.divider(frequency, known.beta(2j * math.pi * frequency))
    assert found.beta0 == pytest.approx(0.5, rel=1e-6)
    assert found.tz == pytest.approx(15e-9, rel=1e-3)
    assert found.tp == pytest.approx(18e-9, rel=1e-3)


def test_divider_without_cf_keeps_its_pole_alone():
    known = Divider(beta0=0.5, tz=0.0, tp=8e-9)
    frequency = np.logspace(3, 8, 101)
    found = fit.divider(frequency, known.beta(2j * math.pi * frequency))
    assert found.tz == 0.0
    assert found.tp == pytest.approx(8e-9, rel=1e-3)


def test_balanced_divider_is_flat():
    frequency = np.logspace(3, 8, 101)
    found = fit.divider(frequency, np.full(frequency.size, 0.5 + 0j))
    assert (found.tz, found.tp) == (0.0, 0.0)


def test_input_pole_fit_returns_its_time_constant():
    frequency = np.logspace(0, 6, 61)
    transfer = 1 / (1 + 2j * math.pi * frequency * 0.4e-9)
    assert fit.input_pole(frequency, transfer, 1e6) == pytest.approx(0.4e-9, rel=1e-6)


def test_noise_fit_returns_white_flicker_and_slope():
    known = Noise(white=20e-9, flicker=4e-12, slope=0.9)
    frequency = np.logspace(0, 5, 101)
    found = fit.noise(frequency, known.density(frequency), 1e5)
    assert found.white == pytest.approx(20e-9, rel=1e-3)
    assert found.slope == pytest.approx(0.9, abs=0.005)
    assert float(found.density(1e3)) == pytest.approx(float(known.density(1e3)), rel=1e-3)


def test_noise_fit_refuses_a_spectrum_with_a_zero():
    frequency = np.logspace(0, 5, 101)
    density = np.full(frequency.size, 20e-9)
    density[10] = 0.0
    with pytest.raises(fit.FitError):
        fit.noise(frequency, density, 1e5)


@pytest.mark.parametrize("vos", [1e-3, -2e-3])
def test_offset_from_two_points_keeps_its_sign(vos):
    gain = np.array([2e4, 3e4])
    vin = np.array([0.15, 0.65])
    # the ideal amplifier sees vin + vos and its finite gain adds vout / A at each point
    vout = 2 * (vin + vos) / (1 + 2 / gain)
    assert fit.offset(vin, vout, gain) == pytest.approx(vos, rel=2e-3)


# simulation outputs and netlists


CORE = """.subckt jiabuf_opamp vdd vss inp inn out vbp vrz rzen rzen_b vcn vbb
X1 vdd vbp tail vdd sky130_fd_pr__pfet_01v8 w=13 l=1
X2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1
X3 n0 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=34 l=2
X4 cz out sky130_fd_pr__cap_mim_m3_1 l=17 w=17
C1 out cz 1.2f
C2 out vss 3f
X5 cz3 out sky130_fd_pr__cap_mim_m3_1 l=17 w=17
X6 out cz4 sky130_fd_pr__cap_mim_m3_1 l=17 w=17
C3 cz4 out 0.7f
X7 cz cc3 cz3 vss sky130_fd_pr__nfet_01v8 w=200 l=0.15
.ends
"""


def copies(text):
    """Element names of each miller copy in a replicas text."""
    found, name = {}, None
    for line in text.splitlines():
        fields = line.split()
        if fields[0] == ".subckt":
            name = fields[1]
            found[name] = []
        elif fields[0] != ".ends":
            found[name].append(fields[0])
    return found


def test_replicas_copy_the_miller_units_in_force_at_each_gain(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    text, capacitors = simulate.replicas(netlist)
    assert capacitors == 5
    assert copies(text) == {"miller_copy": ["X4", "C1", "X5", "X6", "C3"], "miller_copy_4": ["X4", "C1", "X5"],
                            "miller_copy_8": ["X4", "C1"]}
    assert "cz3" not in text and "cz4" not in text


def test_replicas_refuse_a_core_without_a_miller_capacitor(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE.replace("cz out", "cz nowhere").replace("out cz", "nowhere cz"))
    with pytest.raises(simulate.SimulationError, match="cz to out"):
        simulate.replicas(netlist)


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(simulate.SimulationError, match="no such file"):
        simulate.replicas(tmp_path / "absent.spice")


DIVIDER = """.subckt jiabuf_divider out mid vss
XR1 out t3 vss sky130_fd_pr__res_high_po_5p73 l=139 mult=1 m=1
XR2 t3 tap4 vss sky130_fd_pr__res_high_po_5p73 l=139 mult=1 m=1
XR3 tap4 t1 vss sky130_fd_pr__res_high_po_5p73 l=139 mult=1 m=1
XR4 vss t1 vss sky130_fd_pr__res_high_po_5p73 l=139 mult=1 m=1
XRD vss vss vss sky130_fd_pr__res_high_po_5p73 l=139 mult=1 m=1
XCF out mid sky130_fd_pr__cap_mim_m3_1 w=15 l=15 mf=1 m=1
XMT4 tap4 sel2 mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends
"""


def test_divider_units_follow_each_leg_from_its_end(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DIVIDER.replace("XR2 t3 tap4", "XR2 t3 t2").replace("XCF", "XR5 t2 tap4 vss sky130_fd_pr__res_high_po_0p35 l=15\nXCF"))
    top, bottom = simulate.divider_units(netlist)
    assert top == [(5.73, 139.0), (5.73, 139.0), (0.35, 15.0)]
    assert bottom == [(5.73, 139.0), (5.73, 139.0)]


def test_divider_units_at_a_lower_tap(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DIVIDER)
    top, bottom = simulate.divider_units(netlist, "t1")
    assert len(top) == 3 and len(bottom) == 1


def test_divider_with_a_branch_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DIVIDER.replace("XCF", "XR9 t1 vss vss sky130_fd_pr__res_high_po_5p73 l=139\nXCF"))
    with pytest.raises(simulate.SimulationError, match="2 units at"):
        simulate.divider_units(netlist)


def test_divider_unit_with_copies_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DIVIDER.replace("l=139 mult=1 m=1", "l=139 mult=2 m=1", 1))
    with pytest.raises(simulate.SimulationError, match="XR1"):
        simulate.divider_units(netlist)


def test_gain_sigma_of_equal_halves():
    # two units a leg: each leg's error is sigma / sqrt(2), and half of their difference reaches the gain
    sigma = 1e-3
    units = [(8e3, sigma)] * 2
    assert amplifier.gain_sigma(units, units) == pytest.approx(0.5 * sigma, rel=1e-9)


@pytest.mark.parametrize("top, bottom, expected", [(3, 1, 0.75 * math.sqrt(1 / 3 + 1)), (1, 3, 0.25 * math.sqrt(1 + 1 / 3))])
def test_gain_sigma_weights_the_legs_by_their_share(top, bottom, expected):
    sigma = 1e-3
    found = amplifier.gain_sigma([(1.0, sigma)] * top, [(1.0, sigma)] * bottom)
    assert found == pytest.approx(expected * sigma, rel=1e-9)


def test_unit_sigma_follows_the_area():
    assert amplifier.unit_sigma(5.73, 139) == pytest.approx(0.076e-2, rel=1e-9)
    assert amplifier.unit_sigma(5.73 / 4, 139) == pytest.approx(2 * 0.076e-2, rel=1e-9)


def run_bench(tmp_path, **environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment)
    return subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_bench_without_its_run_folder_fails(tmp_path):
    completed = run_bench(tmp_path)
    assert completed.returncode != 0
    assert "SIGNOFF_DIR" in completed.stderr
    assert " = " not in completed.stdout


def test_bench_with_a_missing_header_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    completed = run_bench(tmp_path, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "absent.spice"),
                          SIGNOFF_NETLIST=str(netlist))
    assert completed.returncode != 0
    assert "absent.spice" in completed.stderr
    assert " = " not in completed.stdout


def closed_loop_folder(tmp_path, rows):
    folder = tmp_path / "closedloop_fast"
    folder.mkdir()
    names = ["frequency", "out_re", "out_im", "in_re", "in_im", "fb_re", "fb_im", "miller_pf"]
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f" {value: .8e}" for value in row) for row in rows]
    (folder / "closedloop.dat").write_text("\n".join(lines) + "\n")
    return folder


def test_garbled_closed_loop_output_fails_with_its_file_name(tmp_path):
    from model import bench

    rows = [[10.0**k, 2, 0, 1, 0, 1, 0, 2.4] for k in range(10)]
    folder = closed_loop_folder(tmp_path, rows)
    text = (folder / "closedloop.dat").read_text().splitlines()
    text[4] = text[4].replace("e+00", "e+0x", 1)
    (folder / "closedloop.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(bench.datafile.DataError, match="closedloop.dat: line 5"):
        bench.fit_mode({"closedloop": folder, "edges": edges_folder(tmp_path, "rise_current = 6.2e-05\n")})


def edges_folder(tmp_path, text):
    folder = tmp_path / "edges_fast"
    folder.mkdir()
    (folder / "edge_currents.txt").write_text(text)
    return folder


def test_missing_edge_currents_fail_with_their_file_name(tmp_path):
    from model import bench

    rows = [[10.0**k, 2, 0, 1, 0, 1, 0, 2.4] for k in range(10)]
    folders = {"closedloop": closed_loop_folder(tmp_path, rows), "edges": tmp_path / "edges_fast"}
    folders["edges"].mkdir()
    with pytest.raises(bench.datafile.DataError, match="edge_currents.txt"):
        bench.fit_mode(folders)


@pytest.mark.parametrize("text, missing", [("rise_current = 6.2e-05\n", "fall_current"),
                                           ("fall_current = 4.0e-05\n", "rise_current")])
def test_an_edge_current_left_out_fails(tmp_path, text, missing):
    from model import bench

    rows = [[10.0**k, 2, 0, 1, 0, 1, 0, 2.4] for k in range(10)]
    folders = {"closedloop": closed_loop_folder(tmp_path, rows), "edges": edges_folder(tmp_path, text)}
    with pytest.raises(bench.fit.FitError, match=missing):
        bench.fit_mode(folders)


def test_a_reversed_edge_current_fails(tmp_path):
    from model import bench

    rows = [[10.0**k, 2, 0, 1, 0, 1, 0, 2.4] for k in range(10)]
    text = "rise_current = 6.2e-05\nfall_current = -4.0e-05\n"
    folders = {"closedloop": closed_loop_folder(tmp_path, rows), "edges": edges_folder(tmp_path, text)}
    with pytest.raises(bench.fit.FitError, match="positive"):
        bench.fit_mode(folders)


def rz_folder(tmp_path, text):
    folder = tmp_path / "rz_fast"
    folder.mkdir()
    if text is not None:
        (folder / "rz.txt").write_text(text)
    return folder


def test_nulling_gives_rz_gm6_and_their_zero(tmp_path):
    from model import bench

    folder = rz_folder(tmp_path, "rz = 5.0000000000e+02\ngm6 = 1.0000000000e-03\n")
    rz, gm6, zero = bench.nulling(folder, 2e-12)
    assert (rz, gm6) == (500.0, 1e-3)
    assert zero == pytest.approx(1e9, rel=1e-9)


def test_missing_rz_output_fails_with_its_file_name(tmp_path):
    from model import bench

    with pytest.raises(bench.datafile.DataError, match="rz.txt: no such file"):
        bench.nulling(rz_folder(tmp_path, None), 2e-12)


def test_garbled_rz_output_fails(tmp_path):
    from model import bench

    folder = rz_folder(tmp_path, "rz = 5.0000000000e+0x\ngm6 = 1.0000000000e-03\n")
    with pytest.raises(bench.datafile.DataError, match="line 1"):
        bench.nulling(folder, 2e-12)


@pytest.mark.parametrize("text, missing", [("rz = 500\n", "gm6"), ("gm6 = 1e-3\n", "rz")])
def test_rz_output_with_a_figure_left_out_fails(tmp_path, text, missing):
    from model import bench

    with pytest.raises(bench.fit.FitError, match=f"no {missing} in rz.txt"):
        bench.nulling(rz_folder(tmp_path, text), 2e-12)


def test_rz_output_with_a_negative_gm6_fails(tmp_path):
    from model import bench

    with pytest.raises(bench.fit.FitError, match="positive"):
        bench.nulling(rz_folder(tmp_path, "rz = 500\ngm6 = -1e-3\n"), 2e-12)


@pytest.mark.parametrize("zero, expected", [(2 * math.pi * 253e6, 253.0), (-2 * math.pi * 18e9, -18e3),
                                            (math.inf, 1e6), (-math.inf, -1e6), (-2 * math.pi * 5e12, -1e6)])
def test_zero_prints_in_mhz_with_its_sign_below_the_ceiling(zero, expected):
    from model import bench

    assert bench.zero_mhz(zero) == pytest.approx(expected, rel=1e-9)


SMALL_DECK = """small deck
.include build/jiabuf.spice
v1 a 0 {fast}
r1 a 0 1k
.control
op
print v(a) > level.txt
.endc
.end
"""


def small_runner(tmp_path, monkeypatch):
    monkeypatch.setattr(simulate, "top_cells", lambda: "")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text(CORE)
    deck = tmp_path / "small.sp"
    deck.write_text(SMALL_DECK)
    return simulate.Runner(tmp_path / "runs", header, netlist), deck


def test_runner_drops_the_deck_end_so_that_fast_is_set(tmp_path, monkeypatch):
    runner, deck = small_runner(tmp_path, monkeypatch)
    lines = runner.deck(deck, 1).splitlines()
    assert [line for line in lines if line.strip().lower() == ".end"] == [".end"] and lines[-1] == ".end"
    assert lines.index(".param fast=1") < lines.index(".end")
    assert "build/jiabuf.spice" not in "\n".join(lines)


def test_runner_leaves_no_output_of_an_earlier_run(tmp_path, monkeypatch):
    runner, deck = small_runner(tmp_path, monkeypatch)
    stale = tmp_path / "runs" / "small_fast"
    stale.mkdir(parents=True)
    (stale / "rz.txt").write_text("rz = 500\ngm6 = 1e-3\n")
    folder = runner.run(deck, 1, "small_fast")
    assert not (folder / "rz.txt").exists()
    assert "= 1" in (folder / "level.txt").read_text()


def test_miller_ratios_take_each_code_against_gain_two(tmp_path):
    from model import bench
    (tmp_path / "miller.txt").write_text("cc_2 = 2.4e-12\ncc_4 = 1.8e-12\ncc_8 = 1.2e-12\n")
    assert bench.miller_ratios(tmp_path) == {4: pytest.approx(0.75), 8: pytest.approx(0.5)}


def test_miller_ratios_without_a_code_fail(tmp_path):
    from model import bench
    (tmp_path / "miller.txt").write_text("cc_2 = 2.4e-12\ncc_8 = 1.2e-12\n")
    with pytest.raises(fit.FitError, match="cc_4"):
        bench.miller_ratios(tmp_path)


def test_miller_ratios_refuse_a_capacitance_that_is_not_positive(tmp_path):
    from model import bench
    (tmp_path / "miller.txt").write_text("cc_2 = 2.4e-12\ncc_4 = -1.8e-12\ncc_8 = 1.2e-12\n")
    with pytest.raises(fit.FitError, match="not positive"):
        bench.miller_ratios(tmp_path)


def chopper(**changes):
    values = dict(half_ng=1.0e-9, half_n1=3.0e-9, gm1=100e-6, vout=0.8, a0=40_000.0,
                  charge=20e-15, gate_capacitance=2e-12, tau=100e-9)
    values.update(changes)
    return amplifier.Chopper(**values)


def test_chopper_keeps_the_halves_difference_less_the_finite_gain_part():
    # -2 nA over 100 uS is -20 uV, and 0.8 V over 40000 gives back 20 uV
    assert chopper().outside() == pytest.approx(0.0, abs=1e-12)
    assert chopper(a0=80_000.0).outside() == pytest.approx(-10e-6, rel=1e-9)


@pytest.mark.parametrize("ng, n1, expected", [(3.0e-9, 1.0e-9, 40e-6), (1.0e-9, 3.0e-9, 0.0)])
def test_chopper_outside_part_follows_the_sign_of_the_halves(ng, n1, expected):
    assert chopper(half_ng=ng, half_n1=n1).outside() == pytest.approx(expected, abs=1e-12)


def test_chopper_charge_decays_with_the_closed_loop():
    # 20 fC on 2 pF is 10 mV, and ten time constants later exp(-10) of it is left
    part = chopper().injection(1e-6)
    assert part == pytest.approx(10e-3 * math.exp(-10), rel=1e-9)
    assert chopper().injection(0.0) == pytest.approx(10e-3, rel=1e-9)
    assert chopper().residual(1e-6) == pytest.approx(part, abs=1e-12)


def test_chopper_time_constant_is_one_over_beta_a0_p1():
    opamp = OpAmp(a0=1e4, p1=2 * math.pi * 1e3, p2=math.inf, z=math.inf, slew=1e7)
    assert amplifier.chopper_tau(opamp, 0.5) == pytest.approx(1 / (0.5 * 2 * math.pi * 1e7), rel=1e-12)


def folding_folder(tmp_path, row):
    folder = tmp_path / "folding_monitor"
    folder.mkdir()
    names = ["index", "half_ng", "half_n1", "gm1", "gate_f", "switch_f", "overdrive", "vout"]
    lines = ["".join(f" {name:<15}" for name in names)]
    if row is not None:
        lines.append("".join(f" {value: .8e}" for value in row))
    (folder / "folding.dat").write_text("\n".join(lines) + "\n")
    return folder


def offset_folder(tmp_path, name, vos):
    folder = tmp_path / name
    folder.mkdir()
    gain = 1e9
    rows = [[0, vin, 2 * (vin + vos), gain] for vin in (0.15, 0.65)]
    lines = ["".join(f" {item:<15}" for item in ("index", "vin", "vout", "gain"))]
    lines += ["".join(f" {value: .10e}" for value in row) for row in rows]
    (folder / "offset.dat").write_text("\n".join(lines) + "\n")
    return folder


def chopper_driver():
    opamp = OpAmp(a0=1e4, p1=2 * math.pi * 1e3, p2=math.inf, z=math.inf, slew=1e7)
    return Driver(opamp=opamp, divider=Divider(beta0=0.5, tz=0.0, tp=0.0), tau_in=0.0, noise=Noise(1e-8, 0.0))


@pytest.mark.parametrize("state_a, state_b", [(1.2e-3, -1.1e-3), (-1.1e-3, 1.2e-3)])
def test_chopper_figures_take_the_mean_of_the_two_states(tmp_path, state_a, state_b):
    from model import bench

    folders = {
        "folding": folding_folder(tmp_path, [0, 1e-9, 3e-9, 100e-6, 2e-12, 20e-15, 1.0, 0.8]),
        "offset": offset_folder(tmp_path, "offset_monitor", state_a),
        "offset_chopped": offset_folder(tmp_path, "offset_monitor_chopped", state_b),
    }
    figures = bench.chopper_figures(chopper_driver(), {0.8: 40_000.0}, folders)
    assert figures["chop_vos_a_uv"] == pytest.approx(1e6 * state_a, rel=1e-6)
    assert figures["chop_vos_b_uv"] == pytest.approx(1e6 * state_b, rel=1e-6)
    assert figures["chop_residual_uv"] == pytest.approx(50.0, rel=1e-6)
    assert figures["model_chop_outside_uv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["chop_residual_gap_uv"] == pytest.approx(figures["model_chop_residual_uv"] - 50.0, rel=1e-9)


def test_chopper_figures_refuse_a_gm1_that_is_not_positive(tmp_path):
    from model import bench

    folders = {"folding": folding_folder(tmp_path, [0, 1e-9, 3e-9, 0.0, 2e-12, 20e-15, 1.0, 0.8])}
    with pytest.raises(bench.fit.FitError, match="gm1"):
        bench.chopper_figures(chopper_driver(), {0.8: 40_000.0}, folders)


def test_chopper_figures_fail_without_a_row(tmp_path):
    from model import bench

    folders = {"folding": folding_folder(tmp_path, None)}
    with pytest.raises(bench.datafile.DataError, match="folding.dat"):
        bench.chopper_figures(chopper_driver(), {0.8: 40_000.0}, folders)
