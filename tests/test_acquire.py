import numpy as np
import pytest

NAMES = ["time", "v(vin)", "v(vcap)", "v(vtrack)"]
PIN_NAMES = NAMES + ["v(g0)", "v(g1)"]
LEVELS = (0.15, 0.65, 0.40)
OUTPUTS = (0.3, 1.3, 0.8)


def acquisitions(bench, errors, vdd=1.8, gain=2, pins=None, pin_levels=None, switch_at=None):
    """One acquisition per input level, the switch opening 250 ns into each.

    The opening falls between samples and vcap slews 1 mV/ns through it, so a
    reading at the nearest sample is off by about 0.15 mV. Without pins, vcap
    follows gain times vin and the file has four columns. With pins, a gain per
    acquisition, vin takes the outputs 0.3, 1.3 and 0.8 V in turn over that
    gain, and gain0 and gain1 carry its code (00, 01, 10). pin_levels maps an
    acquisition's number to the level, as a share of vdd, of its high pin, and
    switch_at maps one to a time into it where its code turns to gain 2.
    """
    step_time = 0.3e-9
    time = np.arange(0, 300e-9 * len(errors), step_time)
    vin = np.zeros_like(time)
    vcap = np.zeros_like(time)
    vtrack = np.zeros_like(time)
    gain0 = np.zeros_like(time)
    gain1 = np.zeros_like(time)
    for number, error in enumerate(errors):
        start = 300e-9 * number
        opening = start + 250.05e-9
        inside = (time >= start) & (time < start + 300e-9)
        if pins is None:
            level, each = LEVELS[number % len(LEVELS)], gain
        else:
            each = pins[number]
            level = OUTPUTS[number % len(OUTPUTS)] / each
            high = (pin_levels or {}).get(number + 1, 1.0) * vdd
            pin = gain1 if each == 8 else gain0 if each == 4 else None
            if pin is not None:
                pin[inside] = high
                if switch_at and number + 1 in switch_at:
                    pin[inside & (time >= start + switch_at[number + 1])] = 0
        vin[inside] = level
        vcap[inside] = each * level + error + 1e6 * (time[inside] - opening)
        vtrack[inside] = np.interp(time[inside], [start, start + 10e-9, opening - 1e-9, opening + 1e-9],
                                   [0, vdd, vdd, 0])
    if pins is None:
        bench.write("acquire.dat", NAMES, [time, vin, vcap, vtrack])
    else:
        bench.write("acquire.dat", PIN_NAMES, [time, vin, vcap, vtrack, gain0, gain1])


@pytest.mark.parametrize("errors, largest", [
    ((0.4e-3, -1.3e-3, 0.9e-3), 1.3),
    ((-1.3e-3, 0.4e-3, 0.9e-3), 1.3),
    ((0.2e-3, 0.4e-3, 2.1e-3), 2.1),
])
def test_largest_error_at_the_openings(bench, errors, largest):
    acquisitions(bench, errors)
    result = bench.run("acquire", "--count", "3")
    assert result.returncode == 0
    assert result.figures["err_mv"] == pytest.approx(largest, abs=0.01)


def test_opening_count_follows_the_argument(bench):
    acquisitions(bench, (0.1e-3, 0.2e-3, 0.3e-3, 0.5e-3, 0.4e-3, 0.2e-3))
    assert bench.run("acquire", "--count", "6").figures["err_mv"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("count", ["2", "4"])
def test_wrong_count_prints_nothing(bench, count):
    acquisitions(bench, (0.4e-3, -1.3e-3, 0.9e-3))
    result = bench.run("acquire", "--count", count)
    assert result.returncode == 0
    assert not result.figures
    assert "found 3 switch openings" in result.stdout


def test_switch_that_never_opens_prints_nothing(bench):
    time = np.linspace(0, 1e-6, 201)
    bench.write("acquire.dat", NAMES, [time, np.full_like(time, 0.4), np.full_like(time, 0.8), np.full_like(time, 1.8)])
    result = bench.run("acquire", "--count", "3")
    assert result.returncode == 0
    assert not result.figures


def test_missing_file_fails(bench):
    assert bench.run("acquire", "--count", "3").failed


def test_garbled_file_fails(bench):
    acquisitions(bench, (0.4e-3, -1.3e-3, 0.9e-3))
    bench.garble("acquire.dat")
    assert bench.run("acquire", "--count", "3").failed


@pytest.mark.parametrize("gain", ["4", "8"])
def test_deck_gain_sets_the_target(bench, monkeypatch, gain):
    acquisitions(bench, (0.4e-3, -1.3e-3, 0.9e-3), gain=int(gain))
    monkeypatch.setenv("SIGNOFF_GAIN", gain)
    result = bench.run("acquire", "--count", "3")
    assert result.returncode == 0
    assert result.figures == {"err_mv": pytest.approx(1.3, abs=0.01)}


def test_deck_gain_other_than_the_data_shows_as_error(bench):
    # vcap is 4*vin, judged against 2*vin where no row sets the gain: the acquisition at 0.65 V is 1.3 V off
    acquisitions(bench, (0.0, 0.0, 0.0), gain=4)
    result = bench.run("acquire", "--count", "3")
    assert result.figures["err_mv"] == pytest.approx(2 * 650, abs=0.5)


def test_unknown_deck_gain_fails(bench, monkeypatch):
    acquisitions(bench, (0.4e-3, -1.3e-3, 0.9e-3))
    monkeypatch.setenv("SIGNOFF_GAIN", "3")
    assert bench.run("acquire", "--count", "3").failed


@pytest.mark.parametrize("errors, largest, by_gain", [
    ((0.4e-3, -1.3e-3, 0.9e-3, 0.2e-3, 0.3e-3, -2.2e-3, 0.1e-3, 0.5e-3, 0.6e-3),
     2.2, {2: 0.4, 4: 1.3, 8: 2.2}),
    ((-2.2e-3, 0.3e-3, 0.9e-3, 0.2e-3, -1.3e-3, 0.4e-3, 0.1e-3, 0.5e-3, 0.6e-3),
     2.2, {2: 2.2, 4: 1.3, 8: 0.9}),
])
def test_pins_set_the_target_of_each_acquisition(bench, errors, largest, by_gain):
    acquisitions(bench, errors, pins=(2, 4, 8) * 3)
    result = bench.run("acquire", "--count", "9")
    assert result.returncode == 0
    assert result.figures["err_mv"] == pytest.approx(largest, abs=0.01)
    for gain, worst in by_gain.items():
        assert result.figures[f"err_g{gain}_mv"] == pytest.approx(worst, abs=0.01)


def test_pins_override_the_deck_gain(bench, monkeypatch):
    acquisitions(bench, (0.4e-3, -1.3e-3, 0.9e-3), pins=(8, 8, 4))
    monkeypatch.setenv("SIGNOFF_GAIN", "2")
    result = bench.run("acquire", "--count", "3")
    assert result.figures == {"err_mv": pytest.approx(1.3, abs=0.01), "err_g4_mv": pytest.approx(0.9, abs=0.01),
                              "err_g8_mv": pytest.approx(1.3, abs=0.01)}


def test_pins_read_high_a_little_below_vdd(bench):
    acquisitions(bench, (0.4e-3, -1.3e-3, 0.9e-3), pins=(4, 8, 2), pin_levels={1: 0.95, 2: 0.95})
    assert bench.run("acquire", "--count", "3").figures["err_mv"] == pytest.approx(1.3, abs=0.01)


def test_ambiguous_code_prints_nothing(bench):
    acquisitions(bench, (0.4e-3, -1.3e-3, 0.9e-3), pins=(2, 4, 8), pin_levels={2: 0.5})
    result = bench.run("acquire", "--count", "3")
    assert result.returncode == 0
    assert not result.figures
    assert "gain code at acquisition 2 is ambiguous" in result.stdout


def test_code_change_during_an_acquisition_prints_nothing(bench):
    acquisitions(bench, (0.4e-3, -1.3e-3, 0.9e-3), pins=(2, 4, 8), switch_at={3: 100e-9})
    result = bench.run("acquire", "--count", "3")
    assert result.returncode == 0
    assert not result.figures
    assert "gain code changes during acquisition 3" in result.stdout


def test_garbled_file_with_pins_fails(bench):
    acquisitions(bench, (0.4e-3, -1.3e-3, 0.9e-3), pins=(2, 4, 8))
    bench.garble("acquire.dat")
    assert bench.run("acquire", "--count", "3").failed


def test_file_of_five_columns_fails(bench):
    time = np.linspace(0, 1e-6, 201)
    bench.write("acquire.dat", NAMES + ["v(g0)"], [time] + [np.full_like(time, 0.4)] * 4)
    result = bench.run("acquire", "--count", "3")
    assert result.failed
    assert "header names 5 columns, expected 4" in result.stderr
