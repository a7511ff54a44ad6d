"""Squelch: margins of the window at the comparison, trip and release, delay and current."""

import os

from fielo import measure as waves
from fielo import squelch

DEFINES = squelch.DEFINES


def measure(workdir, figures):
    missing = [name for name in ("noise_rms_mv", "noise_30_nv", "noise_40_nv", "env_pole_mhz") if name not in figures]
    if missing:
        raise waves.MeasureError(f"the deck printed no {', '.join(missing)}")
    t, v_in, env, thr, carrier, current = waves.load(
        workdir / "squelch.txt", ["v(inj)", "v(xsq.env)", "v(xsq.thr)", "v(carrier)", "i(vsq)"])
    return squelch.figures(t, v_in, env, thr, carrier, -current, float(os.environ["SIGNOFF_VDD"]),
                           figures["noise_rms_mv"] * 1e-3,
                           max(figures["noise_30_nv"], figures["noise_40_nv"]) * 1e-9, figures["env_pole_mhz"] * 1e6)
