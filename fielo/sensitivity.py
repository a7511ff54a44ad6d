"""Lowest level at which the wake frame decodes, on transistors and on the model, by bisection."""

import argparse
import os
import sys
import time

import numpy as np

from . import baseband, bench, measure, model

FRAME = "00001111"
HIGHEST = -45.0
LOWEST = -65.0
STEP = 0.5

# Each view's level is known to one step of the grid, so the two together can be a whole
# step further apart than their true levels.
UNCERTAINTY = STEP

# A whole-receiver run takes 20 to 35 minutes, twice that at the ff corners' finer step.
RUN_MINUTES = 150

# As in CI's rx_short, the ff corners take half the maximum step, where the detector's
# reset can race a feedback edge at 0.25 ns.
FINE_PROCESSES = ("ff",)
FINE_STEP = "0.125n"

# the model's frame opens after this much of the 35 MHz tone at the same level
MODEL_LEAD = 1e-6

# block figures printed beside the model's level
MODEL_FIGURES = ("trim_code", "ilro_free_mhz", "fe_gain_30_db", "fe_gain_40_db")
ILRO_FIGURES = ("ilro_lock_", "ilro_below_", "ilro_above_")


def grid_levels(highest=HIGHEST, lowest=LOWEST, step=STEP):
    count = int(round((highest - lowest) / step))
    return [highest - index * step for index in range(count + 1)]


def bisect(decodes, highest=HIGHEST, lowest=LOWEST, step=STEP):
    """Lowest level on the grid that decodes, with the next one down that did not.

    The frame is taken to decode at highest and not at lowest; neither end is run. Returns
    (lowest level that decoded, the level step below it that failed, [(level, decoded)] in
    the order run).
    """
    passing, failing, runs = highest, lowest, []
    while passing - failing > step + 1e-9:
        middle = failing + step * (int(round((passing - failing) / step)) // 2)
        decoded = bool(decodes(middle))
        runs.append((middle, decoded))
        if decoded:
            passing = middle
        else:
            failing = middle
    return passing, failing, runs


def failed_figure(name, failed, runs):
    """The level below the lowest that decoded, where it was run rather than taken as the grid's end."""
    return {f"{name}_failed_dbm": failed} if any(dbm == failed for dbm, _ in runs) else {}


def level_name(dbm):
    return f"{abs(dbm):g}".replace(".", "p") + "dbm"


def frame_bits():
    return [int(bit) for bit in "10101010" + FRAME]


def transistors(corner, dbm, log):
    """One rx_frame run at dbm; (decoded, figures) with every bit of the frame right."""
    defines = {"FRAME": FRAME, "LEVEL_DBM": f"{dbm:g}"}
    if os.environ.get("SIGNOFF_PROCESS") in FINE_PROCESSES:
        defines["STEP"] = FINE_STEP
    start = time.time()
    found = bench.run("rx_frame", corner.folder / f"rx_frame_{level_name(dbm)}", corner.header, corner.netlist,
                      corner.temp, corner.vdd, timeout=RUN_MINUTES * 60, defines=defines)
    minutes = (time.time() - start) / 60
    right, sent, wake = model.need(found, ["bits_correct", "bits_sent", "wake"], "rx_frame")
    decoded = right == sent
    log.append(f"transistors {dbm:g} dBm: {right:.0f} of {sent:.0f} bits right, wake "
               f"{'raised' if wake else 'low'}, {minutes:.1f} minutes")
    return decoded, {"right": right, "wake": wake, "minutes": minutes}


def model_frame(corner, parameters, osdi, dbm):
    """Bits of the preamble and frame that the model decides right at dbm, with no noise."""
    sent = np.array(frame_bits())
    stop = MODEL_LEAD + sent.size * baseband.BIT_TIME
    defines = {"FREQ": baseband.frequency_pwl(baseband.bit_segments(sent, MODEL_LEAD)),
               "AMP": f"{baseband.dbm_to_peak(dbm):.6g}", "STOP": f"{stop:.6g}", "NOISE": "0",
               "NOISE_STEP": f"{model.NOISE_STEP:.6g}", "SEED": str(model.NOISE_SEED)}
    folder = f"model_{level_name(dbm)}"
    model.model_run(corner, "model_ber", parameters, osdi, defines, folder)
    t, vctrl, vavg = measure.load(corner.folder / folder / "model_ber.txt", ["v(vctrl)", "v(vavg)"])
    decided, _ = baseband.decide(t, vctrl, vavg, MODEL_LEAD, sent.size)
    return int(np.count_nonzero(decided == sent))


def model_side(corner, log):
    """The model's lowest decoding level by bisection, and its decoding at every level of the grid."""
    figures, parameters, _, _ = model.blocks(corner)
    osdi = model.compile_model(corner.folder / "model_va")
    bits = len(frame_bits())
    right = {}

    def decodes(dbm):
        if dbm not in right:
            right[dbm] = model_frame(corner, parameters, osdi, dbm)
        return right[dbm] == bits

    level, failed, runs = bisect(decodes)
    for dbm, decoded in runs:
        log.append(f"model {dbm:g} dBm: {right[dbm]} of {bits} bits right")

    # The whole grid shows whether a level that fails between two that pass could have misled the bisection
    failing = [dbm for dbm in grid_levels() if not decodes(dbm)]
    log.append("model grid from -45 dBm down, bits right: " + " ".join(str(right[dbm]) for dbm in grid_levels()))
    found = {key: value for key, value in figures.items() if key in MODEL_FIGURES or key.startswith(ILRO_FIGURES)}
    found.update({"model_dbm": level, "model_runs": len(runs),
                  "model_grid_dbm": max(failing) + STEP if failing else LOWEST})
    found.update(failed_figure("model", failed, runs))
    return found


def transistor_side(corner, log, levels=None):
    """The transistors' lowest decoding level by bisection, or their results at given levels only."""
    results = {}

    def decodes(dbm):
        decoded, results[dbm] = transistors(corner, dbm, log)
        return decoded

    if levels:
        for dbm in levels:
            decodes(dbm)
        found = {f"transistors_{level_name(dbm)}_bits": results[dbm]["right"] for dbm in levels}
        found.update({f"transistors_{level_name(dbm)}_wake": results[dbm]["wake"] for dbm in levels})
    else:
        level, failed, runs = bisect(decodes)
        found = {"transistors_dbm": level, "transistor_runs": len(runs), **failed_figure("transistors", failed, runs)}
        if level in results:
            found["transistors_wake"] = results[level]["wake"]
    found["transistor_run_minutes"] = float(np.mean([result["minutes"] for result in results.values()]))
    return found


def characterise(corner, levels=None):
    log = []
    try:
        found = model_side(corner, log)
        found.update(transistor_side(corner, log, levels))
    finally:
        print("\n".join(log), file=sys.stderr)
    if "transistors_dbm" in found:
        difference = found["model_dbm"] - found["transistors_dbm"]
        found.update({"difference_db": difference, "gap_db": abs(difference) + UNCERTAINTY})
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--levels", type=lambda text: [float(item) for item in text.split(",")],
                        help="run the transistors at these levels in dBm only, with no bisection")
    args, rest = parser.parse_known_args(argv)
    corner = model.corner_from_arguments(__doc__, rest, timeout=RUN_MINUTES * 60)
    return model.report("sensitivity", lambda corner: characterise(corner, args.levels), corner)


if __name__ == "__main__":
    sys.exit(main())
