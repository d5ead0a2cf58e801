import math

import numpy as np
import pytest

NAMES = ["time", "v(vin)", "v(pin)", "v(cha)", "v(chb)", "v(vout)", "v(supply)"]
PLATEAU = 10e-6


def edges(bench, taus=(100e-9, 100e-9), depths=(4e-3, 4e-3), finals=(0.8, 0.8, 0.8), start_high=False,
          vdd=1.8, gain=2, vin=None, phases=None, supply=None, count=2):
    """Chop edges at 10 and 20 us, each followed by a kick of its depth that decays with its tau.

    The pin ramps through vdd/2 at each edge and the phases swap 1 ns later. From the crossing on,
    vout is the plateau's final plus the kick, so it is within 0.1% of the final
    tau*ln(depth/band) after the crossing. phases maps a plateau's number to its (cha, chb)
    levels as shares of vdd, in place of those that follow the pin.
    """
    time = np.arange(0, 3 * PLATEAU + 1e-9, 2e-9)
    centres = PLATEAU * np.arange(1, count + 1)
    high = [(number % 2 == 1) != start_high for number in range(count + 1)]
    pin = np.full_like(time, vdd * high[0])
    for centre, before, after in zip(centres, high, high[1:]):
        pin += vdd * (after - before) * np.clip((time - centre + 1e-9) / 2e-9, 0, 1)

    plateau = np.searchsorted(centres, time, side="right")
    lagged = np.searchsorted(centres + 1e-9, time, side="right")
    shares = [(phases or {}).get(number + 1, (0.0, 1.0) if each else (1.0, 0.0)) for number, each in enumerate(high)]
    cha = vdd * np.array([shares[number][0] for number in lagged])
    chb = vdd * np.array([shares[number][1] for number in lagged])

    since = time - np.concatenate([[0.0], centres])[plateau]
    kicks = np.concatenate([[0.0], depths])[plateau] * np.exp(-since / np.concatenate([[1.0], taus])[plateau])
    vout = np.array(finals)[plateau] + kicks
    drive = np.array(finals)[plateau] / gain if vin is None else np.full_like(time, vin)
    rail = np.full_like(time, vdd) if supply is None else supply
    bench.write("chopsettle.dat", NAMES, [time, drive, pin, cha, chb, vout, rail])


def settling(tau, depth, final=0.8):
    return 1e9 * tau * math.log(abs(depth) / (1e-3 * final))


def test_kick_settles_in_tau_ln_depth_over_band(bench):
    edges(bench)
    result = bench.run("chopsettle")
    assert result.returncode == 0
    for name in ("chop_settle_ns", "chop_settle_rise_ns", "chop_settle_fall_ns"):
        assert result.figures[name] == pytest.approx(settling(100e-9, 4e-3), abs=1.0)
    assert result.figures["chop_glitch_mv"] == pytest.approx(4.0, abs=0.01)
    assert result.figures["chop_shift_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("start_high", [False, True])
@pytest.mark.parametrize("taus", [(300e-9, 100e-9), (100e-9, 300e-9)])
def test_slower_edge_sets_the_figure(bench, start_high, taus):
    edges(bench, taus=taus, start_high=start_high)
    result = bench.run("chopsettle")
    rise, fall = taus[::-1] if start_high else taus
    assert result.figures["chop_settle_ns"] == pytest.approx(settling(300e-9, 4e-3), abs=1.0)
    assert result.figures["chop_settle_rise_ns"] == pytest.approx(settling(rise, 4e-3), abs=1.0)
    assert result.figures["chop_settle_fall_ns"] == pytest.approx(settling(fall, 4e-3), abs=1.0)


@pytest.mark.parametrize("depths", [(4e-3, -6e-3), (-6e-3, 4e-3)])
def test_larger_kick_sets_the_glitch(bench, depths):
    edges(bench, depths=depths)
    result = bench.run("chopsettle")
    assert result.figures["chop_glitch_mv"] == pytest.approx(6.0, abs=0.01)
    assert result.figures["chop_settle_ns"] == pytest.approx(settling(100e-9, 6e-3), abs=1.0)


def test_band_follows_the_output_level(bench):
    edges(bench, finals=(0.4, 0.4, 0.4))
    result = bench.run("chopsettle")
    assert result.figures["chop_settle_ns"] == pytest.approx(settling(100e-9, 4e-3, final=0.4), abs=1.0)


@pytest.mark.parametrize("shift", [2e-3, -2e-3])
def test_shift_between_the_states(bench, shift):
    edges(bench, finals=(0.8, 0.8 + shift, 0.8))
    result = bench.run("chopsettle")
    assert result.figures["chop_shift_mv"] == pytest.approx(1e3 * shift, abs=1e-3)
    assert result.figures["chop_glitch_mv"] == pytest.approx(4.0, abs=0.01)


def test_glitch_counts_the_old_level(bench):
    # with no kick the output still starts the edge 3 mV from its new final
    edges(bench, depths=(0.0, 0.0), finals=(0.8, 0.803, 0.8))
    result = bench.run("chopsettle")
    assert result.figures["chop_glitch_mv"] == pytest.approx(3.0, abs=0.01)
    assert result.figures["chop_settle_ns"] < 2.0


@pytest.mark.parametrize("gain", [4, 8])
def test_higher_gains(bench, monkeypatch, gain):
    monkeypatch.setenv("SIGNOFF_GAIN", str(gain))
    edges(bench, gain=gain)
    assert bench.run("chopsettle").figures["chop_settle_ns"] == pytest.approx(settling(100e-9, 4e-3), abs=1.0)


def test_phases_a_little_below_the_supply(bench):
    edges(bench, vdd=1.62, phases={1: (0.95, 0.0), 2: (0.0, 0.95), 3: (0.95, 0.0)})
    assert bench.run("chopsettle").figures["chop_settle_ns"] == pytest.approx(settling(100e-9, 4e-3), abs=1.0)


@pytest.mark.parametrize("count", [0, 1])
def test_missing_edges_print_nothing(bench, count):
    edges(bench, count=count)
    result = bench.run("chopsettle")
    assert result.returncode == 0
    assert not result.figures
    assert f"{count} chop edges found" in result.stdout


def test_chopper_that_does_not_switch_prints_nothing(bench):
    edges(bench, phases={2: (1.0, 0.0)})
    result = bench.run("chopsettle")
    assert result.returncode == 0
    assert not result.figures
    assert "stays in state a across edge 1" in result.stdout


@pytest.mark.parametrize("phases, plateau", [({3: (0.5, 0.5)}, 3), ({2: (1.0, 1.0)}, 2), ({1: (0.0, 0.0)}, 1)])
def test_unclear_phases_print_nothing(bench, phases, plateau):
    edges(bench, phases=phases)
    result = bench.run("chopsettle")
    assert result.returncode == 0
    assert not result.figures
    assert f"no clear chopper state at the end of plateau {plateau}" in result.stdout


def test_output_at_the_rail_prints_nothing(bench):
    edges(bench, depths=(0.0, 0.0), finals=(1.8, 1.8, 1.8), vin=0.4)
    result = bench.run("chopsettle")
    assert result.returncode == 0
    assert not result.figures
    assert "not near 2*vin" in result.stdout


def test_gain_two_output_read_at_gain_eight_prints_nothing(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_GAIN", "8")
    edges(bench)
    result = bench.run("chopsettle")
    assert result.returncode == 0
    assert not result.figures


def test_slow_tail_counts(bench):
    edges(bench, taus=(1.5e-6, 100e-9))
    result = bench.run("chopsettle")
    assert result.figures["chop_settle_rise_ns"] == pytest.approx(settling(1.5e-6, 4e-3), abs=30)
    assert result.figures["chop_settle_ns"] > 2000


SLOW_TAIL_MISS = ("a tail that moves less than the band over the last 1 us of its plateau is taken as settled, "
                  "and the settling time printed is then short by the tail left at the end")


@pytest.mark.parametrize("tau, depth", [
    (5e-6, 100e-3),
    pytest.param(5e-6, 50e-3, marks=pytest.mark.xfail(reason=SLOW_TAIL_MISS, strict=True)),
    pytest.param(20e-6, 4e-3, marks=pytest.mark.xfail(reason=SLOW_TAIL_MISS, strict=True)),
])
def test_output_still_moving_at_the_end_prints_nothing(bench, tau, depth):
    edges(bench, taus=(tau, 100e-9), depths=(depth, 4e-3))
    result = bench.run("chopsettle")
    assert result.returncode == 0
    assert not result.figures
    assert "not flat within 0.1% over the end of plateau 2" in result.stdout


def test_moving_supply_prints_nothing(bench):
    edges(bench, supply=np.linspace(1.8, 1.7, 15001))
    result = bench.run("chopsettle")
    assert result.returncode == 0
    assert not result.figures


def test_missing_file_fails(bench):
    assert bench.run("chopsettle").failed


def test_garbled_file_fails(bench):
    edges(bench)
    bench.garble("chopsettle.dat")
    assert bench.run("chopsettle").failed


def test_truncated_file_fails(bench):
    edges(bench)
    bench.truncate("chopsettle.dat")
    assert bench.run("chopsettle").failed


def test_file_of_the_step_bench_fails(bench):
    time = np.linspace(0, 1e-6, 201)
    columns = [time, np.full_like(time, 0.4), np.full_like(time, 0.8)]
    bench.write("chopsettle.dat", ["time", "v(vin)", "v(vout)"], columns)
    result = bench.run("chopsettle")
    assert result.failed
    assert "header names 3 columns, expected 7" in result.stderr
