import math

import numpy as np
import pytest

LN_1000 = math.log(1000)
NAMES = ["time", "v(vin)", "v(g0)", "v(g1)", "v(vout)", "v(supply)"]
MID, LOW = 0.1, 0.0375


def kick_shape(time, start, depth, length=6e-9):
    """A triangle of depth that peaks length/3 after start and is gone length after it."""
    return depth * np.interp(time, [start, start + length / 3, start + length], [0, 1, 0], left=0, right=0)


def changes(bench, taus=(10e-9,) * 4, plateau=1e-6, step_time=0.5e-9, vdd=1.8, edges=(1, 2, 4, 5),
            pin_high=1.0, follow=True, kicks=None):
    """Gain 2 to 8 and back at vin = 0.1 V, the input to 0.0375 V at 3 plateaus, then 2 to 8 and back.

    The gain1 pin ramps through vdd/2 at each whole plateau in edges, and vout moves from its old
    to its new final as an exponential from that crossing, so that the 0.1% band is reached
    ln(1000) tau after it. kicks maps an edge's number to a triangle's depth added after it.
    """
    time = np.arange(0, 6 * plateau + step_time / 2, step_time)
    drop = 3 * plateau
    vin = np.interp(time, [0, drop - 1e-9, drop + 1e-9, time[-1]], [MID, MID, LOW, LOW])

    corners, levels, high = [0.0], [0.0], False
    for edge in edges:
        corners += [edge * plateau - 1e-9, edge * plateau + 1e-9]
        levels += [levels[-1], 0.0 if high else pin_high * vdd]
        high = not high
    corners.append(time[-1])
    levels.append(levels[-1])
    gain1 = np.interp(time, corners, levels)
    gain0 = np.zeros_like(time)

    # finals follow the code in force, with the input edge as an edge of tau 10 ns
    moves = sorted([(edge * plateau, tau) for edge, tau in zip(edges, taus)] + [(drop, 10e-9)])
    vout = np.full_like(time, 2 * MID)
    for start, tau in moves:
        level = LOW if start >= drop else MID
        gain = 8 if np.interp(start + plateau / 2, time, gain1) > vdd / 2 and follow else 2
        after = time >= start
        old = np.interp(start, time, vout)
        vout[after] = gain * level + (old - gain * level) * np.exp(-(time[after] - start) / tau)
    for number, depth in (kicks or {}).items():
        vout += kick_shape(time, edges[number - 1] * plateau, depth)

    bench.write("gainchange.dat", NAMES, [time, vin, gain0, gain1, vout, np.full_like(time, vdd)])
    return vout


def test_exponential_settles_in_ln1000_tau(bench):
    changes(bench)
    result = bench.run("gainchange")
    assert result.returncode == 0
    assert result.figures["gainchange_ns"] == pytest.approx(10 * LN_1000, abs=1.0)
    for number in range(1, 5):
        assert result.figures[f"gainchange_{number}_ns"] == pytest.approx(10 * LN_1000, abs=1.0)
    assert result.figures["vout_min_v"] == pytest.approx(2 * LOW, abs=1e-6)
    assert result.figures["vout_max_v"] == pytest.approx(8 * MID, abs=1e-6)
    assert result.figures["headroom_v"] == pytest.approx(1.8 - 8 * MID, abs=1e-6)


@pytest.mark.parametrize("taus, worst", [
    ((30e-9, 10e-9, 10e-9, 10e-9), 1),
    ((10e-9, 10e-9, 10e-9, 30e-9), 4),
    ((10e-9, 20e-9, 30e-9, 10e-9), 3),
])
def test_slowest_change_sets_the_figure(bench, taus, worst):
    changes(bench, taus)
    result = bench.run("gainchange")
    assert result.figures["gainchange_ns"] == pytest.approx(30 * LN_1000, abs=1.0)
    assert result.figures[f"gainchange_{worst}_ns"] == pytest.approx(30 * LN_1000, abs=1.0)


def test_monitoring_plateaus(bench):
    changes(bench, (100e-9, 300e-9, 100e-9, 100e-9), plateau=10e-6, step_time=2e-9)
    result = bench.run("gainchange")
    assert result.figures["gainchange_ns"] == pytest.approx(300 * LN_1000, abs=3.0)
    assert result.figures["gainchange_3_ns"] == pytest.approx(100 * LN_1000, abs=3.0)


def test_kicks_set_the_extremes(bench):
    vout = changes(bench, kicks={2: 0.2, 3: -0.15})
    result = bench.run("gainchange")
    assert result.returncode == 0
    # the kick below ground at the bottom, and the one above the gain-8 level at mid-scale
    assert result.figures["vout_min_v"] == pytest.approx(vout.min(), abs=1e-6)
    assert result.figures["vout_min_v"] < 0
    assert result.figures["vout_max_v"] == pytest.approx(vout.max(), abs=1e-6)
    assert result.figures["vout_max_v"] > 8 * MID + 0.05
    assert result.figures["headroom_v"] == pytest.approx(1.8 - vout.max(), abs=1e-6)
    # short kicks leave the settling time of the exponential
    assert result.figures["gainchange_ns"] == pytest.approx(10 * LN_1000, abs=1.0)


def test_headroom_takes_vdd_from_the_data(bench):
    changes(bench, vdd=1.62)
    result = bench.run("gainchange")
    assert result.figures["headroom_v"] == pytest.approx(1.62 - 8 * MID, abs=1e-6)


@pytest.mark.parametrize("edges", [(1, 2, 4), (1, 2, 4, 5, 5.5)])
def test_wrong_edge_count_prints_nothing(bench, edges):
    changes(bench, edges=edges)
    result = bench.run("gainchange")
    assert result.returncode == 0
    assert not result.figures
    assert f"{len(edges)} gain code edges found, expected 4" in result.stdout


def test_output_still_moving_prints_nothing(bench):
    changes(bench, (10e-9, 10e-9, 10e-9, 300e-9))
    result = bench.run("gainchange")
    assert result.returncode == 0
    assert not result.figures
    assert "not flat" in result.stdout and "code edge 4" in result.stdout


def test_ambiguous_code_prints_nothing(bench):
    changes(bench, pin_high=0.6)
    result = bench.run("gainchange")
    assert result.returncode == 0
    assert not result.figures
    assert "ambiguous on plateau 2" in result.stdout


def test_output_that_ignores_the_code_prints_nothing(bench):
    changes(bench, follow=False)
    result = bench.run("gainchange")
    assert result.returncode == 0
    assert not result.figures
    assert "vout moves 0.0 mV at code edge 1 (gain 2 to 8), expected 600.0 mV" in result.stdout


def test_moving_supply_prints_nothing(bench):
    changes(bench)
    path = bench.folder / "gainchange.dat"
    lines = path.read_text().splitlines()
    fields = lines[-1].split()
    fields[-1] = "1.70000000e+00"
    lines[-1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result = bench.run("gainchange")
    assert result.returncode == 0
    assert not result.figures
    assert "supply column moves" in result.stdout


def test_missing_file_fails(bench):
    assert bench.run("gainchange").failed


def test_garbled_file_fails(bench):
    changes(bench)
    bench.garble("gainchange.dat")
    assert bench.run("gainchange").failed


def test_truncated_file_fails(bench):
    changes(bench)
    bench.truncate("gainchange.dat")
    assert bench.run("gainchange").failed
