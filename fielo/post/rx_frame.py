"""Row 1: the preamble and a frame, 00001111 (the wake code) in the row's run."""

import os

from fielo import rx


def measure(workdir, figures):
    frame = os.environ.get("FIELO_FRAME")
    if not frame:
        raise rx.measure.MeasureError("the run names no frame (--define FRAME=...)")
    found, lines = rx.measure_frame(workdir / "rx_frame.txt", frame, float(os.environ["SIGNOFF_VDD"]), figures)
    print("\n".join(lines))
    return found
