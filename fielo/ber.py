"""Bit errors against input level and false wakes in a long idle, on the baseband model."""

import sys

import numpy as np

from . import baseband, correlator, measure, model

# waterfall
LEVELS = tuple(range(-45, -67, -2))
BITS = 4000

# Long idle: noise alone for IDLE, then the preamble and the wake code at -45 dBm. The ring
# runs free at the ends of its drift budget, and at 35 +/- 1.2 MHz, about the largest drift
# of the held code that ilro_trim measured at the corners (CI 195ab2a, 1.21 MHz at ss).
# A 35 MHz tone locks the ring for the model's IDLE_LEAD first, because with no tone the
# operating point has to solve the VCO's fitted curve for the free-running frequency, and
# Newton's method cycled between the ends of that curve at ss_cold and 39.5 MHz.
IDLE = 1e-3
IDLE_FREE = (30.5e6, 33.8e6, 36.2e6, 39.5e6)
OFFSETS = (-0.02, 0.0, 0.02)
WAKE_CODE = (0, 0, 0, 0, 1, 1, 1, 1)
TRAILER = (0, 1, 0, 1)

offset_name = model.offset_name


def idle_decisions(t, vctrl, vavg, idle, frame):
    """vctrl - vavg at mid-bit through the idle and the frame that follows it.

    The bit clock runs through the idle, in step with the frame, so the idle holds
    floor(idle / BIT_TIME) whole bits before the frame's first one.
    """
    count = int(np.floor(idle / baseband.BIT_TIME + 1e-9))
    first = idle - count * baseband.BIT_TIME
    _, difference = baseband.decide(t, vctrl, vavg, first, count + frame)
    return difference[:count], difference[count:]


def tone_at_inj(parameters, idle_count, frame):
    """The tone's peak amplitude at inj in mV at each decision: the lead, the idle and the frame."""
    source = baseband.dbm_to_peak(model.IDLE_DBM) * 1e3

    def gain(frequency):
        low, high = parameters["fe_gain_30"], parameters["fe_gain_40"]
        return low + (high - low) * (frequency - 30e6) / 10e6

    end = model.IDLE_LEAD + IDLE
    first = end - idle_count * baseband.BIT_TIME
    times = first + np.arange(idle_count) * baseband.BIT_TIME + baseband.DECISION
    lead = np.where(times < model.IDLE_LEAD, source * gain(35e6), 0.0)
    bits = np.array([source * gain(40e6 if bit else 30e6) for bit in frame])
    return np.concatenate([lead, bits])


def wake_check(idle_difference, frame_difference, offset, counted):
    """The correlator over the idle and the frame, with the slicer's offset added.

    Returns false wakes, whether it woke on the wake code's last bit, the first preamble
    bit's margin, the frame's smallest margin, the share of ones in the idle and the
    failed words.
    """
    pattern = model.PREAMBLE + WAKE_CODE
    idle_decided = (idle_difference + offset > 0).astype(int)
    frame_decided = (frame_difference + offset > 0).astype(int)
    stream = correlator.stream_of(np.concatenate([idle_decided, frame_decided]).tolist(), list(counted))
    outcome = correlator.detect(stream)
    woke = outcome.wake == idle_decided.size + len(pattern) - 1
    false_wakes = int(outcome.wake is not None and not woke)
    sent = np.array(pattern, int)
    margin = np.where(sent == 1, frame_difference[:len(pattern)] + offset, -(frame_difference[:len(pattern)] + offset))
    ones = float(np.mean(idle_decided)) if idle_decided.size else float("nan")
    return false_wakes, woke, float(margin[0]), float(margin.min()), ones, outcome.failed


def long_idle(corner, parameters, osdi, noise_nv, free, squelch):
    """One run per free-running frequency, judged at every slicer offset."""
    parameters = dict(parameters, ilro_f_free=free)
    frame = model.PREAMBLE + WAKE_CODE + TRAILER
    defines = model.idle_defines(noise_nv, free, IDLE, frame)
    name = f"idle_{free / 1e5:.0f}"
    model.model_run(corner, "model_ber", parameters, osdi, defines, name)
    t, vctrl, vavg = measure.load(corner.folder / name / "model_ber.txt", ["v(vctrl)", "v(vavg)"])
    idle_difference, frame_difference = idle_decisions(t, vctrl, vavg, model.IDLE_LEAD + IDLE, len(frame))
    counted = model.carrier(tone_at_inj(parameters, idle_difference.size, frame), squelch["trip_mv"],
                            squelch["release_mv"])

    # spread once the average has caught up with the free-running ring
    figures = {f"{name}_idle_spread_mv": float(np.std(idle_difference[idle_difference.size // 2:])) * 1e3,
               f"{name}_idle_counted": int(np.sum(counted[:idle_difference.size]))}
    for offset in OFFSETS:
        false_wakes, woke, first, worst, ones, failed = wake_check(idle_difference, frame_difference, offset, counted)
        key = f"{name}_{offset_name(offset)}"
        figures.update({f"{key}_false_wakes": false_wakes, f"{key}_woke": int(woke),
                        f"{key}_first_margin_mv": first * 1e3, f"{key}_frame_margin_mv": worst * 1e3,
                        f"{key}_idle_ones_pct": 100 * ones, f"{key}_failed_words": failed})
    return figures


def sweep(corner):
    figures, parameters, _, _ = model.blocks(corner)
    squelch = model.squelch(corner)
    noise = figures["fe_noise_in_nv"]
    found = {"trim_code": figures["trim_code"], "ilro_free_mhz": figures["ilro_free_mhz"], "fe_noise_in_nv": noise,
             "bits": BITS}
    found.update({f"sq_{name}": value for name, value in squelch.items()})
    osdi = model.compile_model(corner.folder / "model_va")

    misses, false_wakes = 0, 0
    for free in IDLE_FREE:
        result = long_idle(corner, parameters, osdi, noise, free, squelch)
        (corner.folder / f"idle_{free / 1e5:.0f}" / "model_ber.txt").unlink()
        found.update(result)
        misses += sum(1 for key, value in result.items() if key.endswith("_woke") and not value)
        false_wakes += sum(value for key, value in result.items() if key.endswith("_false_wakes"))
    found.update({"idle_false_wakes": false_wakes, "idle_wakes_missed": misses})

    for dbm in LEVELS:
        result = model.bit_errors(corner, parameters, osdi, noise, dbm, BITS, f"ber_{abs(dbm)}dbm")
        (corner.folder / f"ber_{abs(dbm)}dbm" / "model_ber.txt").unlink()
        found["noise_sigma_uv"] = result.pop(f"noise_sigma_{abs(dbm)}dbm_uv")
        found.update(result)
    return found


def main(argv=None):
    return model.report("ber", sweep, model.corner_from_arguments(__doc__, argv))


if __name__ == "__main__":
    sys.exit(main())
