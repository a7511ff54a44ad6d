"""Baseband model against the transistors: block parameters, tone separation and bit errors."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import baseband, bench, correlator, falsewake, measure, pfd

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "fielo_bb.va"

# ILRO sweeps: source amplitudes behind 5 kohm, the tone held at 12 MHz and then swept to 70 MHz
# at the rate the 19 to 57 MHz sweep had. The push-pull injection locks the ring at ss_cold and
# 150 mV from about 17 to 61 MHz, past both ends of that older sweep.
# The model takes its lock edges at exactly these two amplitudes.
AMPLITUDES = (0.1, 0.15)
CHIRP_START = 12e6
CHIRP_HOLD = 0.3e-6
CHIRP_RATE = 38e6 / 2.4e-6
CHIRP_STOP = CHIRP_HOLD + (70e6 - CHIRP_START) / CHIRP_RATE

# One chirp reads the lower edge only to a few MHz, as the beat's phase there falls (at tt and
# 100 mV, 29.05 to 32.58 MHz over five starts 0.2 MHz apart), so each amplitude takes the mean
# of chirps that start this far from CHIRP_START.
CHIRP_OFFSETS = (0.0, -0.3e6, -0.6e6)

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

# Idle runs open with IDLE_LEAD of a 35 MHz tone at IDLE_DBM, the operating point that the
# separation run solves at every corner, and the tone then stops.
IDLE_LEAD = 4e-6
IDLE_DBM = -45

# Idle statistics: noise alone with the ring at its own free-running frequency, read once
# the loop and the average have followed the ring (IDLE_SETTLE), with the slicer's offset
# swept over the slicer rows' limits.
IDLE_TIME = 4e-3
IDLE_SETTLE = 100e-6
OFFSET_LIMIT = 15e-3
OFFSET_STEP = 0.25e-3
PRINTED_OFFSETS = (-15e-3, -10e-3, -5e-3, 0.0, 5e-3, 10e-3, 15e-3)
RIPPLE_SEED = 11

SQUELCH_FIGURES = ("trip_mv", "release_mv", "idle_peak_mv", "noise_rms_mv", "env_pole_mhz")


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
    chirps = [(amplitude, CHIRP_START + offset, CHIRP_RATE, CHIRP_STOP)
              for amplitude in AMPLITUDES for offset in CHIRP_OFFSETS]
    code, free, ratio, waves = ring_runs(corner, chirps)
    level = float(corner.vdd) / 2
    edges = [baseband.lock_span(t, out, level, start, rate, CHIRP_HOLD)
             for (_, start, rate, _), (t, out) in zip(chirps, waves)]
    figures = {"trim_code": code, "ilro_free_mhz": free, "ilro_inj_ratio": ratio}
    parameters = {"ilro_f_free": free * 1e6}
    for index, amplitude in enumerate(AMPLITUDES):
        low, high = np.mean(edges[index * len(CHIRP_OFFSETS):(index + 1) * len(CHIRP_OFFSETS)], axis=0)
        below, above, miss = baseband.edge_fit(free * 1e6, low, high, CHIRP_START, CHIRP_RATE, CHIRP_HOLD,
                                               CHIRP_STOP)
        millivolts = round(amplitude * 1e3)
        figures.update({f"ilro_lock_low_{millivolts}mv_mhz": low / 1e6,
                        f"ilro_lock_high_{millivolts}mv_mhz": high / 1e6,
                        f"ilro_below_{millivolts}mv_mhz": below / 1e6,
                        f"ilro_above_{millivolts}mv_mhz": above / 1e6,
                        f"ilro_fit_miss_{millivolts}mv_mhz": miss / 1e6})
        parameters.update({f"ilro_amp_{index + 1}": amplitude * ratio, f"ilro_below_{index + 1}": below,
                           f"ilro_above_{index + 1}": above})
    return int(round(code)), figures, parameters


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
    figures = {"loop_vctrl_30_v": low, "loop_vctrl_40_v": high, "loop_drift_40_mv": drift * 1e3}

    # the pump's ripple once locked at each tone, the larger of the two kept for the idle
    ripples = [baseband.ripple(t, vctrl, LOOP_STEP, 1 / 30e6), baseband.ripple(t, vctrl, LOOP_STOP, 1 / 40e6)]
    figures["loop_ripple_30_mv"], figures["loop_ripple_40_mv"] = (1e3 * float(np.ptp(wave)) for wave in ripples)
    ripple = max(ripples, key=np.ptp)
    return high - low, figures, ripple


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
    code, found, ilro = ring(corner)
    figures.update(found)
    fit, found = oscillator(corner, code)
    figures.update(found)
    gain, found = pump(corner)
    figures.update(found)
    transistors, found, ripple = transistor_loop(corner, code, fit)
    figures.update(found)
    figures["loop_tone_sep_mv"] = transistors * 1e3
    if not transistors > 0:
        raise measure.MeasureError(f"vctrl is not higher at 40 MHz than at 30 MHz ({transistors * 1e3:.1f} mV)")

    parameters = {
        "fe_gain_30": fe["fe_gain_30"], "fe_gain_40": fe["fe_gain_40"],
        **ilro,
        "cp_gain": gain,
        "vco_v0": fit[0], "vco_f0": fit[1], "vco_k1": fit[2], "vco_k2": fit[3], "vco_k3": fit[4],
        "vco_v_low": fit[6], "vco_v_high": fit[7],
    }
    return figures, parameters, transistors, ripple


def squelch(corner):
    """The squelch bench's thresholds, idle feedthrough and noise at inj in mV, and its envelope's pole."""
    found = corner.run("squelch")
    return dict(zip(SQUELCH_FIGURES, need(found, SQUELCH_FIGURES, "squelch")))


def carrier(amplitudes, trip, release):
    """The squelch's carrier at each decision, from the tone's amplitude at inj there, starting low."""
    if not trip >= release > 0:
        raise measure.MeasureError(f"the squelch trips at {trip} and releases at {release}")
    high, flags = False, []
    for amplitude in amplitudes:
        high = amplitude > (release if high else trip)
        flags.append(int(high))
    return np.array(flags, int)


def offset_name(offset):
    millivolts = round(offset * 1e3)
    return f"minus{-millivolts}mv" if millivolts < 0 else f"plus{millivolts}mv" if millivolts else "0mv"


def idle_defines(noise_nv, free, idle, frame=()):
    """model_ber's stimulus: the lead tone, idle with noise alone, then frame at IDLE_DBM."""
    end = IDLE_LEAD + idle
    stop = end + len(frame) * baseband.BIT_TIME
    amplitude = f"{baseband.dbm_to_peak(IDLE_DBM):.6g}"
    sigma = noise_nv * 1e-9 / np.sqrt(NOISE_STEP)
    # the tone's frequency is only a phase reference while its amplitude is zero
    segments = [(IDLE_LEAD, 35e6)] + baseband.bit_segments(frame, idle, idle=free)
    steps = f"0 {amplitude} {IDLE_LEAD:.9g} {amplitude} {IDLE_LEAD + 1e-9:.9g} 0"
    if frame:
        steps += f" {end:.9g} 0 {end + 1e-9:.9g} {amplitude}"
    return {"FREQ": baseband.frequency_pwl(segments), "AMP": f"PWL({steps})", "STOP": f"{stop:.6g}",
            "NOISE": f"{sigma:.6g}", "NOISE_STEP": f"{NOISE_STEP:.6g}", "SEED": str(NOISE_SEED)}


def idle_chains(differences, ripple, seed=RIPPLE_SEED):
    """(offset, ripple mixed in, chain) of the idle decisions over the offset sweep.

    The pump's ripple is sampled at a phase that moves from one decision to the next by
    however far the free-running ring is from a multiple of the bit rate. Where it hardly
    moves, the ripple adds to the offset, so that sweep runs the ripple's extremes further.
    Where it moves fast, each decision sees the ripple at another phase, which is drawn at
    random here.
    """
    differences = np.asarray(differences, float)
    ripple = np.asarray(ripple, float)
    if differences.size < 2 or ripple.size == 0:
        raise measure.MeasureError("idle statistics need idle decisions and the pump's ripple")

    def sweep(low, high):
        return np.arange(np.ceil(low / OFFSET_STEP - 1e-9), np.floor(high / OFFSET_STEP + 1e-9) + 1) * OFFSET_STEP

    chains = [(offset, False, falsewake.chain_of((differences + offset > 0).astype(int)))
              for offset in sweep(-OFFSET_LIMIT + ripple.min(), OFFSET_LIMIT + ripple.max())]
    drawn = np.random.default_rng(seed).choice(ripple, size=differences.size)
    chains += [(offset, True, falsewake.chain_of((differences + drawn + offset > 0).astype(int)))
               for offset in sweep(-OFFSET_LIMIT, OFFSET_LIMIT)]
    return chains


def false_wakes(chains, squelch_figures):
    """False wakes a day at the worst pins and at the defaults, each at its worst point of the sweep."""
    if not falsewake.worst_settings_hold():
        raise measure.MeasureError("a longer word may take more errors than an 8-bit one, so the shortest word "
                                   "need not be the worst")
    passing, margin = falsewake.squelch_pass(*(squelch_figures[name] for name in SQUELCH_FIGURES[:4]))
    memory = falsewake.decision_correlation(squelch_figures["env_pole_mhz"] * 1e6)
    if memory > falsewake.INDEPENDENT:
        raise measure.MeasureError(f"the squelch's envelope keeps a correlation of {memory:.3g} from one decision "
                                   "to the next, so its passes are not independent")
    default = correlator.Settings()
    worst, usual = None, None
    for offset, mixed, chain in chains:
        settings, match = falsewake.likeliest_word(chain)
        rate = falsewake.log10_per_day(passing, settings, match)
        if worst is None or rate > worst[0]:
            worst = (rate, offset, mixed, chain, settings, match)
        match = falsewake.match_probability(default, chain)
        rate = falsewake.log10_per_day(passing, default, match)
        if usual is None or rate > usual[0]:
            usual = (rate, offset, mixed, chain, default, match)
    if worst is None or not np.isfinite(worst[0]) or not np.isfinite(usual[0]):
        raise measure.MeasureError("no point of the offset sweep gave both levels in a row, so no match can be "
                                   "counted")

    figures = {"sq_margin_sigma": margin, "sq_pass_per_decision": passing, "sq_decision_corr": memory}
    for name, (rate, offset, mixed, chain, settings, match) in (("worst", worst), ("default", usual)):
        figures.update({f"fw_{name}_offset_mv": offset * 1e3, f"fw_{name}_ripple_mixed": int(mixed),
                        f"fw_{name}_p1": chain.ones, f"fw_{name}_corr": chain.correlation,
                        f"fw_{name}_word": settings.word, f"fw_{name}_match": match,
                        f"false_wakes_day_{name}": falsewake.plain(rate), f"false_wakes_day_{name}_log10": rate})
    shortest = correlator.Settings(alternating=0)
    figures["false_wakes_day_squelch_log10"] = falsewake.log10_per_day(passing, shortest, 1.0)
    return figures


def idle_statistics(corner, parameters, osdi, noise_nv, ripple, squelch_figures):
    """Idle decisions of the model with its noise, the transistors' ripple and the squelch, and the false wakes."""
    defines = idle_defines(noise_nv, parameters["ilro_f_free"], IDLE_TIME)
    model_run(corner, "model_ber", parameters, osdi, defines, "model_idle")
    t, vctrl, vavg = measure.load(corner.folder / "model_idle" / "model_ber.txt", ["v(vctrl)", "v(vavg)"])
    start = IDLE_LEAD + IDLE_SETTLE
    count = int(np.floor((IDLE_TIME - IDLE_SETTLE) / baseband.BIT_TIME + 1e-9))
    _, differences = baseband.decide(t, vctrl, vavg, start, count)

    figures = {f"sq_{name}": value for name, value in squelch_figures.items()}
    figures.update({"idle_decisions": count, "idle_spread_mv": float(np.std(differences)) * 1e3,
                    "idle_corr": float(np.corrcoef(differences[:-1], differences[1:])[0, 1])})
    chains = idle_chains(differences, ripple)
    printed = {round(offset * 1e3, 6): chain for offset, mixed, chain in chains if not mixed}
    for offset in PRINTED_OFFSETS:
        chain = printed[round(offset * 1e3, 6)]
        figures[f"idle_p1_{offset_name(offset)}"] = chain.ones
        figures[f"idle_corr_{offset_name(offset)}"] = chain.correlation
    figures.update(false_wakes(chains, squelch_figures))
    return figures


def characterise(corner):
    figures, parameters, transistors, ripple = blocks(corner)
    squelch_figures = squelch(corner)
    osdi = compile_model(corner.folder / "model_va")
    modelled, found = separation(corner, parameters, osdi)
    figures.update(found)
    figures["model_tone_sep_mv"] = modelled * 1e3
    figures["tone_sep_err_pct"] = 100 * abs(modelled - transistors) / transistors
    figures.update(bit_errors(corner, parameters, osdi, figures["fe_noise_in_nv"]))
    figures.update(idle_statistics(corner, parameters, osdi, figures["fe_noise_in_nv"], ripple, squelch_figures))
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
        # a figure given as text is a number written out in full, such as a rate below float's range
        try:
            finite = np.isfinite(float(value))
        except (TypeError, ValueError):
            finite = False
        if not finite:
            print(f"{name}: {key} is {value}", file=sys.stderr)
            return 1
    for key, value in figures.items():
        print(f"{key} = {value}" if isinstance(value, str) else f"{key} = {value:.6g}")
    return 0


def main(argv=None):
    return report("model", characterise, corner_from_arguments(__doc__, argv))


if __name__ == "__main__":
    sys.exit(main())
