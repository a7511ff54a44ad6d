"""Row 1: the preamble and frame 00001111 at typical."""

import os

from fielo import rx


def measure(workdir, figures):
    found, lines = rx.measure_frame(workdir / "rx_frame.txt", "00001111", float(os.environ["SIGNOFF_VDD"]), figures)
    print("\n".join(lines))
    return found
