"""Slicer offset with the receiver's source impedances, kickback included."""

import os

from fielo import measure as waves
from fielo import slicer


def measure(workdir, figures):
    vdd = float(os.environ["SIGNOFF_VDD"])
    t, inp, inn, clock, q = waves.load(workdir / "slicer.txt", ["v(vctrl)", "v(vavg)", "v(clk)", "v(q)"])
    value, flips = slicer.offset(t, inp, inn, clock, q, vdd / 2)
    return {"offset_mv": value, "flips": flips}
