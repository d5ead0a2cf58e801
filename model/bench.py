import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from model import amplifier, fit
from model.amplifier import Chopper, Driver
from model.simulate import ROOT, Runner, SimulationError, divider_units

sys.path.insert(0, str(ROOT / "benches" / "post"))
import datafile  # noqa: E402
import divider as divider_bench  # noqa: E402

MODES = {"fast": 1, "monitor": 0}
DECKS = {
    "divider": ROOT / "benches" / "divider.sp",
    "closedloop": ROOT / "model" / "decks" / "closedloop.sp",
    "edges": ROOT / "model" / "decks" / "edges.sp",
    "offset": ROOT / "benches" / "offset.sp",
    "noise": ROOT / "benches" / "noise.sp",
    "step": ROOT / "benches" / "step.sp",
    "rz": ROOT / "benches" / "rz.sp",
    "miller": ROOT / "model" / "decks" / "miller.sp",
}
# the chopped residual, monitoring mode only, with the offset deck run again in chopper state b
FOLDING_DECK = ROOT / "model" / "decks" / "folding.sp"
# a conversion is sampled no sooner after a chop edge than the settling bar of the chop edge
CHOP_DELAY = 2e-6
# decks run again at the higher gain codes, where the model is scaled rather than fitted
GAIN_DECKS = ("divider", "step")
HIGHER_GAINS = (4, 8)
TAGS = {0.3: "0p3", 0.8: "0p8", 1.3: "1p3"}
MILLER_FREQUENCY = 1e6
NOISE_BAND = 1e5
TRANSFER_HALF_POWER = 0.5**0.5
# an infinite zero, or one beyond 1 THz, prints at this magnitude with its sign
ZERO_CEILING_MHZ = 1e6


def complex_columns(data, first):
    return data[:, first] + 1j * data[:, first + 1]


def bandwidth(frequency, transfer):
    """-3 dB frequency of a closed-loop transfer against its low-frequency value."""
    relative = np.abs(transfer) / abs(transfer[0])
    below = np.flatnonzero(relative < TRANSFER_HALF_POWER)
    if below.size == 0:
        raise fit.FitError("the closed-loop transfer never falls 3 dB")
    return float(frequency[below[0]])


def zero_mhz(zero):
    """A signed zero in rad/s as MHz, held within the printing ceiling."""
    value = zero / (2e6 * math.pi)
    return math.copysign(min(abs(value), ZERO_CEILING_MHZ), value)


def nulling(folder, miller):
    """Rz and gm6 of the running driver from the rz bench, and the zero they give with the Miller capacitance."""
    printed = datafile.read_printed("rz.txt", folder)
    missing = [name for name in ("rz", "gm6") if name not in printed]
    if missing:
        raise fit.FitError(f"{folder}: no {' or '.join(missing)} in rz.txt")
    rz, gm6 = printed["rz"], printed["gm6"]
    if rz <= 0 or gm6 <= 0:
        raise fit.FitError(f"{folder}: Rz {rz:.4g} ohm and gm6 {gm6:.4g} S must be positive")
    return rz, gm6, amplifier.miller_zero(rz, gm6, miller)


def divider_fit(folder, top=divider_bench.FIT_TOP):
    """The divider's feedback factor, fitted at and below top, by default the divider bench's top frequency."""
    beta = datafile.read_scaled("divider.dat", 3, folder)
    inside = beta[:, 0] <= top
    return fit.divider(beta[inside, 0], complex_columns(beta[inside], 1))


def fit_mode(folders):
    """The driver model of one mode from its block runs, and the loop's dc gain at the three levels."""
    closed = datafile.read_scaled("closedloop.dat", 8, folders["closedloop"])
    frequency = closed[:, 0]
    vout, vinp, vinn = (complex_columns(closed, column) for column in (1, 3, 5))
    at_miller = int(np.argmin(np.abs(frequency - MILLER_FREQUENCY)))
    miller = closed[at_miller, 7] * 1e-12
    currents = datafile.read_printed("edge_currents.txt", folders["edges"])
    missing = [name for name in ("rise_current", "fall_current") if name not in currents]
    if missing:
        raise fit.FitError(f"{folders['edges']}: no {' or '.join(missing)} in edge_currents.txt")
    rise, fall = currents["rise_current"], currents["fall_current"]
    if rise <= 0 or fall <= 0 or miller <= 0:
        raise fit.FitError(f"edge currents {rise:.3g} A and {fall:.3g} A and Miller capacitance {miller:.3g} F "
                           "must be positive")

    # the op-amp as the running loop drives it, common-mode response included
    gain = vout / (vinp - vinn)
    opamp = fit.open_loop(frequency, gain, slew=rise / miller, slew_fall=fall / miller)

    # the zero of Rz and Cc is a comparison only: held in the fit, it leaves the monitoring mode a right-half-plane pole
    rz, gm6, zero = nulling(folders["rz"], miller)

    # the offset bench's two points also give the loop's gain at 0.3 and 1.3 V out
    offset = datafile.read("offset.dat", 4, folders["offset"])
    _, offset_vin, offset_vout, offset_gain = offset.T
    opamp.vos = fit.offset(offset_vin, offset_vout, offset_gain)
    a0_levels = {0.8: opamp.a0, **{round(float(level), 1): gain for level, gain in zip(offset_vout, offset_gain)}}

    divider = divider_fit(folders["divider"])

    highest = bandwidth(frequency, vout) / 3
    tau_in = fit.input_pole(frequency, vinp, highest)

    spectrum = datafile.read_scaled("noise.dat", 3, folders["noise"])
    noise = fit.noise(spectrum[:, 0], spectrum[:, 1], NOISE_BAND)

    driver = Driver(opamp=opamp, divider=divider, tau_in=tau_in, noise=noise)
    return driver, a0_levels, {"rise_current_ua": rise * 1e6, "fall_current_ua": fall * 1e6,
                               "miller_pf": miller * 1e12, "rz_ohm": rz, "gm6_us": gm6 * 1e6, "rz_gm6": rz * gm6,
                               "rz_zero_mhz": zero_mhz(zero)}


def miller_ratios(folder):
    """Cc at each higher gain code over Cc at gain 2, from the copies of the Miller units."""
    printed = datafile.read_printed("miller.txt", folder)
    names = [f"cc_{gain}" for gain in (int(amplifier.GAIN), *HIGHER_GAINS)]
    missing = [name for name in names if name not in printed]
    if missing:
        raise fit.FitError(f"{folder}: no {' or '.join(missing)} in miller.txt")
    if any(printed[name] <= 0 for name in names):
        raise fit.FitError(f"{folder}: a Miller capacitance in miller.txt is not positive")
    return {gain: printed[f"cc_{gain}"] / printed[f"cc_{int(amplifier.GAIN)}"] for gain in HIGHER_GAINS}


def step_figures(driver, folder, suffix):
    """Model and transistor 0.1% settling of each edge of the step in folder, with their gap."""
    result = {}
    step = datafile.read_scaled("step.dat", 3, folder)
    time, vin, vout = step.T
    model_vout = driver.step(time, vin)
    np.savetxt(folder / "model_step.dat", np.column_stack([time, vin, model_vout]),
               header="time vin vout_model", comments="")
    for edge, sign in (("", 1), ("_fall", -1)):
        # the falling edge is the rising edge of the inverted waveforms
        transistors = amplifier.settling_time(time, sign * vin, sign * vout)
        model = amplifier.settling_time(time, sign * vin, sign * model_vout)
        if transistors is None or model is None:
            which = "transistors" if transistors is None else "model"
            raise fit.FitError(f"{folder.name} step: the {which} output does not settle within its plateau")
        result[f"transistor_settle{edge}_ns_{suffix}"] = transistors * 1e9
        result[f"model_settle{edge}_ns_{suffix}"] = model * 1e9
        result[f"settle{edge}_error_pct_{suffix}"] = 100 * (model - transistors) / transistors
    return result


def gain_error_figures(driver, a0_levels, suffix):
    """Model gain error and DC output error at 0.3, 0.8 and 1.3 V out, with the worst gain error."""
    result = {}
    for level, tag in TAGS.items():
        match = [value for target, value in a0_levels.items() if abs(target - level) < 1e-6]
        if len(match) != 1:
            raise fit.FitError(f"the loop's gain at {level} V out is missing from the offset and closed-loop runs")
        result[f"model_gain_error_pct_{tag}_{suffix}"] = 100 * driver.gain_error(match[0])
        vin = level / driver.gain
        result[f"model_output_error_mv_{tag}_{suffix}"] = 1e3 * (driver.dc_output(vin, match[0]) - level)
    result[f"model_gain_error_pct_worst_{suffix}"] = amplifier.worst(
        [result[f"model_gain_error_pct_{tag}_{suffix}"] for tag in TAGS.values()])
    return result


def higher_gain_figures(mode, driver, a0_levels, folders):
    """Model figures at gains 4 and 8: Cc from the units in force, beta from the divider run at that code."""
    result = {}
    ratios = miller_ratios(folders["miller"])
    for gain in HIGHER_GAINS:
        # the doublet's corners lie above 20 MHz at these codes, so the whole sweep is fitted
        divider = divider_fit(folders[f"divider_gain{gain}"], top=math.inf)
        scaled = driver.at_gain(gain, divider, ratios[gain])
        suffix = f"{mode}_gain{gain}"
        result[f"model_miller_ratio_{suffix}"] = ratios[gain]
        result[f"fit_beta0_{suffix}"] = divider.beta0
        result.update(gain_error_figures(scaled, a0_levels, suffix))
        result.update(step_figures(scaled, folders[f"step_gain{gain}"], suffix))
    return result


def figures(mode, driver, a0_levels, measured, folders):
    """Model figures of one mode, with the transistors' settling of the same step beside them."""
    amp, divider = driver.opamp, driver.divider
    result = {
        f"model_rz_gm6_{mode}": measured["rz_gm6"],
        f"model_zero_mhz_{mode}": measured["rz_zero_mhz"],
        f"fit_a0_db_{mode}": 20 * math.log10(amp.a0),
        f"fit_p1_hz_{mode}": amp.p1 / (2 * math.pi),
        f"fit_p2_mhz_{mode}": abs(amp.p2) / (2e6 * math.pi),
        f"fit_zero_mhz_{mode}": zero_mhz(amp.z),
        f"fit_doublet_pole_mhz_{mode}": abs(amp.pd) / (2e6 * math.pi),
        f"fit_doublet_zero_mhz_{mode}": amp.zd / (2e6 * math.pi),
        f"fit_unity_mhz_{mode}": amp.unity / (2e6 * math.pi),
        f"fit_slew_rise_v_per_us_{mode}": amp.slew * 1e-6,
        f"fit_slew_fall_v_per_us_{mode}": amp.slew_fall * 1e-6,
        f"fit_vos_mv_{mode}": amp.vos * 1e3,
        f"fit_beta0_{mode}": divider.beta0,
        f"fit_divider_tz_ns_{mode}": divider.tz * 1e9,
        f"fit_divider_tp_ns_{mode}": divider.tp * 1e9,
        f"fit_tau_in_ns_{mode}": driver.tau_in * 1e9,
        f"fit_white_nv_{mode}": driver.noise.white * 1e9,
        f"fit_flicker_corner_hz_{mode}": driver.noise.corner,
    }

    result.update(gain_error_figures(driver, a0_levels, mode))
    result[f"model_noise_nv_{mode}"] = float(driver.noise.density(amplifier.NOISE_FREQUENCY)) * 1e9
    result.update(step_figures(driver, folders["step"], mode))
    return result


def chopper_figures(driver, a0_levels, folders):
    """The model's chopped residual and its parts, beside the mean of the transistors' two offsets."""
    folding = datafile.read("folding.dat", 8, folders["folding"])[0]
    _, half_ng, half_n1, gm1, gate, switch, overdrive, vout = folding
    if gm1 <= 0 or gate <= 0 or switch <= 0:
        raise fit.FitError(f"gm1 {gm1:.3g} S, gate {gate:.3g} F and switch {switch:.3g} F must be positive")
    tau = amplifier.chopper_tau(driver.opamp, driver.divider.beta0)
    chopper = Chopper(half_ng, half_n1, gm1, vout, a0_levels[0.8], switch * max(overdrive, 0.0), gate, tau)

    states = []
    for name in ("offset", "offset_chopped"):
        _, vin, vout, gain = datafile.read("offset.dat", 4, folders[name]).T
        states.append(fit.offset(vin, vout, gain))
    measured = sum(states) / 2
    model = chopper.residual(CHOP_DELAY)
    return {
        "model_chop_outside_uv": 1e6 * chopper.outside(),
        "model_chop_injection_uv": 1e6 * chopper.injection(CHOP_DELAY),
        "model_chop_residual_uv": 1e6 * model,
        "chop_vos_a_uv": 1e6 * states[0],
        "chop_vos_b_uv": 1e6 * states[1],
        "chop_residual_uv": 1e6 * measured,
        "chop_residual_gap_uv": 1e6 * (model - measured),
    }


def divider_mismatch(netlist):
    """Sigma of the closed-loop gain at each code from the mismatch of the divider's units, in percent."""
    result = {}
    for gain, tap in amplifier.TAPS.items():
        top, bottom = divider_units(netlist, tap)
        legs = [[(length / width, amplifier.unit_sigma(width, length)) for width, length in leg] for leg in (top, bottom)]
        suffix = "" if gain == amplifier.GAIN else f"_gain{gain}"
        result[f"model_gain_sigma_pct{suffix}"] = 100 * amplifier.gain_sigma(*legs)
        if gain == amplifier.GAIN:
            result["model_divider_unit_sigma_pct"] = 100 * max(sigma for leg in legs for _, sigma in leg)
    return result


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        print(f"model: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])

    try:
        runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        results, models = {}, {}
        for mode, fast in MODES.items():
            folders = {name: runner.run(deck, fast, f"{name}_{mode}") for name, deck in DECKS.items()}
            if not fast:
                folders["folding"] = runner.run(FOLDING_DECK, fast, f"folding_{mode}")
                folders["offset_chopped"] = runner.run(DECKS["offset"], fast, f"offset_{mode}_chopped", chop=1)
            for gain in HIGHER_GAINS:
                for name in GAIN_DECKS:
                    folders[f"{name}_gain{gain}"] = runner.run(DECKS[name], fast, f"{name}_{mode}_gain{gain}", gain)
            driver, a0_levels, measured = fit_mode(folders)
            models[mode] = {"opamp": driver.opamp.record(), "divider": vars(driver.divider),
                            "tau_in": driver.tau_in, "noise": vars(driver.noise), **measured}
            results.update(figures(mode, driver, a0_levels, measured, folders))
            results.update(higher_gain_figures(mode, driver, a0_levels, folders))
            if not fast:
                results.update(chopper_figures(driver, a0_levels, folders))
        results.update(divider_mismatch(os.environ["SIGNOFF_NETLIST"]))
    except (SimulationError, fit.FitError, datafile.DataError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    report = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "source": "model fitted to block runs at this corner",
              "models": models, "figures": results}
    (folder / "model.json").write_text(json.dumps(report, indent=1))

    # the row's figure, the fast-mode settling of the model against the transistors
    print(f"settle_error_pct = {abs(results['settle_error_pct_fast']):.6g}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
