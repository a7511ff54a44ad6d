"""Row 5: the bias settles and the ILRO locks to a 40 MHz tone after the supply ramp."""

import os

from fielo import lock
from fielo import measure as waves
from fielo.stimulus import number


def measure(workdir, figures):
    ramp_end = number(os.environ["FIELO_RAMP"])
    t, out, tone, front_end, vco = waves.load(workdir / "startup.txt", ["v(out)", "v(tone)", "i(vfe_meter)", "i(vvco_meter)"])
    settle = max(waves.settle_time(t, front_end, ramp_end), waves.settle_time(t, vco, ramp_end))
    return {"bias_settle_us": settle * 1e6, "lock_us": lock.lock_time(workdir / "startup.txt", ramp_end) * 1e6}
