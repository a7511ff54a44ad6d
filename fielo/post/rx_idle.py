"""Whole receiver in idle: the squelch's release threshold above all that it saw, and carrier's time high."""

import os

import numpy as np

from fielo import bench, model, squelch
from fielo import measure as waves

NOISE_STEP = 2.5e-9
NOISE_SEED = 7

DEFINES = {"LEVEL": " ".join(f"{t:.9g} {level:g}" for t, level in squelch.IDLE_LEVEL),
           "STOP": f"{squelch.IDLE_STOP:.9g}", "IDLE_START": f"{squelch.IDLE_RUN[0]:.9g}",
           "IDLE_STOP": f"{squelch.IDLE_RUN[1]:.9g}", "NOISE_STEP": f"{NOISE_STEP:.6g}", "SEED": str(NOISE_SEED)}


def prepare(workdir, header, netlist, temp, vdd):
    """The noise source's sigma from the front end's input-referred density at 35 MHz."""
    found = bench.run("model_fe", workdir / "model_fe", header, netlist, temp, vdd)
    density = model.need(found, ["fe_noise_in_35_nv"], "model_fe")[0] * 1e-9
    if not density > 0:
        raise waves.MeasureError(f"the front end's noise density is {density:g} V/rtHz")
    return {"NOISE": f"{density / np.sqrt(NOISE_STEP):.6g}"}


def measure(workdir, figures):
    t, env, thr, carrier = waves.load(workdir / "rx_idle.txt", ["v(xrx.xsq.env)", "v(xrx.xsq.thr)", "v(carrier)"])
    return squelch.idle_run(t, env, thr, carrier, float(os.environ["SIGNOFF_VDD"]))
