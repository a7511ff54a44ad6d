"""Row 3: cycles locked at the end of the 30 and 40 MHz runs."""

from fielo import lock


def measure(workdir, figures):
    return {f"cycles_{tone}": lock.cycles(workdir / f"lock_{tone}.txt") for tone in (30, 40)}
