"""Row 5: lock to a 40 MHz tone after the supply ramp."""

from fielo import lock

RAMP_END = 10e-6


def measure(workdir, figures):
    return {"lock_us": lock.lock_time(workdir / "startup.txt", RAMP_END) * 1e6}
