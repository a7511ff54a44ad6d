"""Row 6: two test-mode counts after one reset against ngspice's frequency."""

import os

from fielo import count
from fielo import measure as waves

GATES = 2


def measure(workdir, figures):
    vdd = float(os.environ["SIGNOFF_VDD"])
    t, out, gate, sclk, sdo = waves.load(workdir / "ilro_count.txt", ["v(out)", "v(gate_src)", "v(sclk)", "v(sdo)"])
    rises = waves.crossings(t, gate, vdd / 2)
    falls = waves.crossings(t, gate, vdd / 2, rising=False)
    if rises.size != GATES or falls.size != GATES:
        raise waves.MeasureError(f"the gate must rise and fall {GATES} times")
    values = count.readouts(t, gate, sclk, sdo, vdd / 2)
    if len(values) != GATES:
        raise waves.MeasureError(f"{len(values)} counts read out for {GATES} gates")

    found = {}
    for number, (start, stop, value) in enumerate(zip(rises, falls, values), 1):
        frequency = waves.frequency(t, out, vdd / 2, start, stop)
        counted = value / (stop - start)
        found[f"count_{number}"] = value
        found[f"count_freq_{number}_mhz"] = counted / 1e6
        found[f"spice_freq_{number}_mhz"] = frequency / 1e6
        found[f"count_err_{number}_pct"] = abs(counted - frequency) / frequency * 100

    # the second count is judged, because only it shows a count left over from the first gate
    found["count_err_pct"] = found[f"count_err_{GATES}_pct"]
    return found
