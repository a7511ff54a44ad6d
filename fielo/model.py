"""Baseband model against the transistors: block parameters, tone separation and bit errors."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import baseband, bench, measure, pfd

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "fielo_bb.va"

# ILRO sweeps: source amplitudes behind 5 kohm, the tone held at 19 MHz and then swept to 57 MHz.
# At tt the ring held lock over the whole 18 to 58 MHz sweep at 300 mV, so the fit is taken lower.
AMPLITUDES = (0.1, 0.15)
CHIRP_START = 19e6
CHIRP_HOLD = 0.3e-6
CHIRP_STOP = 2.7e-6
CHIRP_RATE = 38e6 / (CHIRP_STOP - CHIRP_HOLD)

# VCO plateaus, the first one longer for the ring's start
VCO_LEVELS = tuple(round(0.45 + 0.05 * index, 2) for index in range(13))
VCO_LEAD = 0.2e-6
VCO_STEP = 0.35e-6
VCO_SETTLE = 0.1e-6

PUMP_PHASES = (-0.1, -0.05, 0, 0.05, 0.1)

# transistor loop and model: 30 MHz to LOOP_STEP, then 40 MHz to LOOP_STOP
LOOP_STEP = 1.5e-6
LOOP_STOP = 3.5e-6

SEPARATION_DBM = -45

# Random bits with the noise estimate. Each noise sample is held for NOISE_STEP, which
# covers about 20 MHz either side of the tone.
BER_DBM = -51
BER_BITS = 1000
BER_SEED = 1
NOISE_SEED = 7
NOISE_STEP = 25e-9
PREAMBLE = (1, 0, 1, 0, 1, 0, 1, 0)


class Corner:
    def __init__(self, folder, header, netlist, temp, vdd, timeout=1800):
        self.folder = Path(folder)
        self.header, self.netlist, self.temp, self.vdd = header, netlist, temp, vdd
        self.timeout = timeout

    def run(self, name, defines=None, folder=None):
        return bench.run(name, self.folder / (folder or name), self.header, self.netlist, self.temp, self.vdd,
                         timeout=self.timeout, defines=defines)


def need(found, names, deck):
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"{deck} printed no {', '.join(missing)}")
    return [found[name] for name in names]


def trim_defines(code):
    return {f"TRIM{bit}": str((code >> bit) & 1) for bit in range(4)}


def front_end(corner):
    found = corner.run("model_fe")
    gain_30, gain_40, noise = need(found, ["fe_gain_30", "fe_gain_40", "fe_noise_in_35_nv"], "model_fe")
    return {"fe_gain_30": gain_30, "fe_gain_40": gain_40, "fe_noise_in_nv": noise}


def chirp_lines(chirps):
    """Control lines for model_ilro: one transient for each (amplitude, start, rate, stop)."""
    lines = []
    for index, (amplitude, start, rate, stop) in enumerate(chirps):
        lines += [f"alterparam amp={amplitude:g}", f"alterparam fstart={start:.6g}", f"alterparam rate={rate:.6g}",
                  "reset", f"tran 0.2n {stop:.6g}", f'echo "chirp_point {index} {amplitude:g}"',
                  f"wrdata model_ilro_{index} v(out)"]
    return "\n".join(lines)


def ring_runs(corner, chirps):
    """Held code, free-running frequency and injection ratio of the ring, and (t, out) of each chirp's run."""
    found = corner.run("model_ilro", {"CHIRPS": chirp_lines(chirps)})
    code, free, ratio = need(found, ["trim_code", "ilro_free_mhz", "ilro_inj_ratio"], "model_ilro")
    if not chirps:
        return code, free, ratio, []
    folder = corner.folder / "model_ilro"

    log = folder / "model_ilro.log"
    if not log.is_file():
        raise measure.MeasureError(f"no log {log}")
    points = baseband.chirp_points(log.read_text(errors="replace"))
    planned = [(index, float(f"{chirp[0]:g}")) for index, chirp in enumerate(chirps)]
    if points != planned:
        raise measure.MeasureError(f"{len(points)} ILRO sweeps ran, {len(chirps)} asked for")
    waves = [measure.columns(folder / f"model_ilro_{index}", 1) for index, _ in points]
    return code, free, ratio, waves


def ring(corner):
    chirps = [(amplitude, CHIRP_START, CHIRP_RATE, CHIRP_STOP) for amplitude in AMPLITUDES]
    code, free, ratio, waves = ring_runs(corner, chirps)
    level = float(corner.vdd) / 2
    figures = {"trim_code": code, "ilro_free_mhz": free, "ilro_inj_ratio": ratio}
    injected, half_ranges = [], []
    for amplitude, (t, out) in zip(AMPLITUDES, waves):
        low, high = baseband.lock_span(t, out, level, CHIRP_START, CHIRP_RATE, CHIRP_HOLD)
        millivolts = round(amplitude * 1e3)
        figures[f"ilro_lock_low_{millivolts}mv_mhz"] = low / 1e6
        figures[f"ilro_lock_high_{millivolts}mv_mhz"] = high / 1e6
        injected.append(amplitude * ratio)
        half_ranges.append((high - low) / 2)
    lock_ref, amp_ref = baseband.lock_fit(injected, half_ranges)
    figures.update({"ilro_lock_ref_mhz": lock_ref / 1e6, "ilro_amp_ref_mv": amp_ref * 1e3})
    return int(round(code)), figures


def oscillator(corner, code):
    steps = [f"0 {VCO_LEVELS[0]}"]
    for index, level in enumerate(VCO_LEVELS):
        start = VCO_LEAD + index * VCO_STEP
        steps += [f"{start + (1e-9 if index else 0):.9g} {level}", f"{start + VCO_STEP:.9g} {level}"]
    stop = VCO_LEAD + len(VCO_LEVELS) * VCO_STEP
    defines = trim_defines(code)
    defines.update({"STEPS": " ".join(steps), "STEP": f"{VCO_STEP:.3g}", "STOP": f"{stop:.6g}"})
    corner.run("model_vco", defines)
    t, out, vctrl = measure.load(corner.folder / "model_vco" / "model_vco.txt", ["v(vco_out)", "v(vctrl)"])
    levels, frequencies = baseband.plateaus(t, out, vctrl, float(corner.vdd) / 2, VCO_STEP, len(VCO_LEVELS),
                                            VCO_SETTLE, VCO_LEAD)
    fit = baseband.vco_fit(levels, frequencies)
    figures = {f"vco_{round(level * 1000):04d}mv_mhz": f / 1e6 for level, f in zip(VCO_LEVELS, frequencies)}
    figures.update({"vco_v0_v": fit[0], "vco_f0_mhz": fit[1] / 1e6, "vco_k1_mhz_per_v": fit[2] / 1e6,
                    "vco_k2_mhz_per_v2": fit[3] / 1e6, "vco_k3_mhz_per_v3": fit[4] / 1e6,
                    "vco_fit_err_mhz": fit[5] / 1e6, "vco_fit_low_v": fit[6], "vco_fit_high_v": fit[7]})
    return fit, figures


def pump(corner):
    defines = {"PHASES": " ".join(f"{phase:g}" for phase in PUMP_PHASES)}
    found = corner.run("model_pump", defines)
    folder = corner.folder / "model_pump"
    level = float(corner.vdd) / 2
    phases, currents = [], []
    for index, phase in pfd.points((folder / "model_pump.log").read_text(errors="replace")):
        t, current, up, dn, supply = measure.columns(folder / f"model_pump_{index}", 4)
        phases.append(phase)
        currents.append(pfd.point(t, current, up, dn, supply, phase, level)[0])
    if len(phases) != len(PUMP_PHASES):
        raise measure.MeasureError(f"{len(phases)} pump points ran, {len(PUMP_PHASES)} asked for")
    gain = float(np.polyfit(phases, currents, 1)[0])
    if not gain > 0:
        raise measure.MeasureError(f"the pump's gain is {gain * 1e6:.3g} uA a cycle")
    return gain, {"cp_gain_ua_per_cycle": gain * 1e6}


def transistor_loop(corner, code, fit):
    start = baseband.vco_level(fit, 30e6, fit[6], fit[7])
    defines = trim_defines(code)
    defines.update({"TSTEP": f"{LOOP_STEP:.6g}", "STOP": f"{LOOP_STOP:.6g}", "VSTART": f"{start:.4f}"})
    corner.run("model_loop", defines)
    t, vctrl = measure.load(corner.folder / "model_loop" / "model_loop.txt", ["v(vctrl)"])
    low = baseband.window_mean(t, vctrl, LOOP_STEP)
    high = baseband.window_mean(t, vctrl, LOOP_STOP)
    drift = high - baseband.window_mean(t, vctrl, LOOP_STOP - 0.5e-6)
    return high - low, {"loop_vctrl_30_v": low, "loop_vctrl_40_v": high, "loop_drift_40_mv": drift * 1e3}


def card(parameters):
    lines = [".model fielo fielo_bb"]
    lines += [f"+ {name}={value:.9g}" for name, value in parameters.items()]
    return "\n".join(lines)


def model_run(corner, name, parameters, osdi, defines, folder=None):
    fit = [parameters[name] for name in ("vco_v0", "vco_f0", "vco_k1", "vco_k2", "vco_k3")]
    idle = baseband.vco_level(fit, 35e6, parameters["vco_v_low"], parameters["vco_v_high"])
    defines = dict(defines)
    defines.update({"MODEL": card(parameters), "OSDI": str(osdi), "IDLE": f"{idle:.4f}"})
    return corner.run(name, defines, folder)


def separation(corner, parameters, osdi):
    segments = [(0.2e-6, 35e6), (LOOP_STEP - 0.2e-6, 30e6), (LOOP_STOP - LOOP_STEP, 40e6)]
    defines = {"FREQ": baseband.frequency_pwl(segments), "AMP": f"{baseband.dbm_to_peak(SEPARATION_DBM):.6g}",
               "STOP": f"{LOOP_STOP:.6g}"}
    model_run(corner, "model_sep", parameters, osdi, defines)
    t, vctrl = measure.load(corner.folder / "model_sep" / "model_sep.txt", ["v(vctrl)"])
    low = baseband.window_mean(t, vctrl, LOOP_STEP)
    high = baseband.window_mean(t, vctrl, LOOP_STOP)
    return high - low, {"model_vctrl_30_v": low, "model_vctrl_40_v": high}


def bit_errors(corner, parameters, osdi, noise_nv, dbm=BER_DBM, count=BER_BITS, folder=None):
    """Errors in count random bits after the preamble at dbm, with the noise estimate."""
    bits = baseband.balanced_bits(count, BER_SEED)
    lead = 1e-6
    sent = np.concatenate([PREAMBLE, bits])
    stop = lead + sent.size * baseband.BIT_TIME
    sigma = noise_nv * 1e-9 / np.sqrt(NOISE_STEP)
    defines = {"FREQ": baseband.frequency_pwl(baseband.bit_segments(sent, lead)),
               "AMP": f"{baseband.dbm_to_peak(dbm):.6g}", "STOP": f"{stop:.6g}",
               "NOISE": f"{sigma:.6g}", "NOISE_STEP": f"{NOISE_STEP:.6g}", "SEED": str(NOISE_SEED)}
    folder = folder or "model_ber"
    model_run(corner, "model_ber", parameters, osdi, defines, folder)
    t, vctrl, vavg = measure.load(corner.folder / folder / "model_ber.txt", ["v(vctrl)", "v(vavg)"])
    decided, difference = baseband.decide(t, vctrl, vavg, lead + len(PREAMBLE) * baseband.BIT_TIME, count)
    errors = int(np.count_nonzero(decided != bits))
    margin = float(np.min(np.where(bits == 1, difference, -difference)))
    level = f"{abs(dbm):g}dbm"
    return {f"errors_{level}": errors, f"margin_{level}_mv": margin * 1e3, f"noise_sigma_{level}_uv": sigma * 1e6}


def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "fielo_bb.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise bench.BenchError(f"openvaf failed on {SOURCE.name}: {result.stderr.strip()[-400:]}")
    return osdi


def blocks(corner):
    """Figures of the block benches, the model's parameters from them, and the transistors' tone separation."""
    figures = {}
    fe = front_end(corner)
    figures.update({"fe_gain_30_db": 20 * np.log10(fe["fe_gain_30"]), "fe_gain_40_db": 20 * np.log10(fe["fe_gain_40"]),
                    "fe_noise_in_nv": fe["fe_noise_in_nv"]})
    code, found = ring(corner)
    figures.update(found)
    fit, found = oscillator(corner, code)
    figures.update(found)
    gain, found = pump(corner)
    figures.update(found)
    transistors, found = transistor_loop(corner, code, fit)
    figures.update(found)
    figures["loop_tone_sep_mv"] = transistors * 1e3
    if not transistors > 0:
        raise measure.MeasureError(f"vctrl is not higher at 40 MHz than at 30 MHz ({transistors * 1e3:.1f} mV)")

    parameters = {
        "fe_gain_30": fe["fe_gain_30"], "fe_gain_40": fe["fe_gain_40"],
        "ilro_f_free": figures["ilro_free_mhz"] * 1e6, "ilro_lock_ref": figures["ilro_lock_ref_mhz"] * 1e6,
        "ilro_amp_ref": figures["ilro_amp_ref_mv"] * 1e-3, "ilro_lock_exp": 1.0,
        "cp_gain": gain,
        "vco_v0": fit[0], "vco_f0": fit[1], "vco_k1": fit[2], "vco_k2": fit[3], "vco_k3": fit[4],
        "vco_v_low": fit[6], "vco_v_high": fit[7],
    }
    return figures, parameters, transistors


def characterise(corner):
    figures, parameters, transistors = blocks(corner)
    osdi = compile_model(corner.folder / "model_va")
    modelled, found = separation(corner, parameters, osdi)
    figures.update(found)
    figures["model_tone_sep_mv"] = modelled * 1e3
    figures["tone_sep_err_pct"] = 100 * abs(modelled - transistors) / transistors
    figures.update(bit_errors(corner, parameters, osdi, figures["fe_noise_in_nv"]))
    return figures


def corner_from_arguments(description, argv=None, timeout=1800):
    """The corner a command bench runs at, from its options or signoff's SIGNOFF_ variables."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--temp", default=os.environ.get("SIGNOFF_TEMP"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    for key in ("dir", "header", "netlist", "temp", "vdd"):
        if getattr(args, key) in (None, ""):
            parser.error(f"--{key} is not given and its SIGNOFF_ variable is not set")
    return Corner(args.dir, args.header, args.netlist, args.temp, args.vdd, timeout)


def report(name, characterise_corner, corner):
    """Prints the figures as name = value, or the reason on stderr and 1 when one can't be had."""
    try:
        figures = characterise_corner(corner)
    except (bench.BenchError, measure.MeasureError, subprocess.TimeoutExpired, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        if not np.isfinite(value):
            print(f"{name}: {key} is {value}", file=sys.stderr)
            return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


def main(argv=None):
    return report("model", characterise, corner_from_arguments(__doc__, argv))


if __name__ == "__main__":
    sys.exit(main())
