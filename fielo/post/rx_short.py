"""Row 2: the preamble and four data bits at every corner."""

import os

from fielo import rx


def measure(workdir, figures):
    found, lines = rx.measure_frame(workdir / "rx_short.txt", "0011", float(os.environ["SIGNOFF_VDD"]), figures)
    print("\n".join(lines))
    return found
