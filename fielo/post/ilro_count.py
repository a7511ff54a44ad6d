"""Row 6: the test-mode count against ngspice's frequency."""

import os

from fielo import count
from fielo import measure as waves


def measure(workdir, figures):
    vdd = float(os.environ["SIGNOFF_VDD"])
    t, out, gate, sclk, sdo = waves.load(workdir / "ilro_count.txt", ["v(out)", "v(gate_src)", "v(sclk)", "v(sdo)"])
    gate_edges = waves.crossings(t, gate, vdd / 2)
    gate_fall = waves.crossings(t, gate, vdd / 2, rising=False)
    if gate_edges.size != 1 or gate_fall.size != 1:
        raise waves.MeasureError("the gate must rise and fall once")
    window = gate_fall[0] - gate_edges[0]
    frequency = waves.frequency(t, out, vdd / 2, gate_edges[0], gate_fall[0])
    value = count.readout(t, gate, sclk, sdo, vdd / 2)
    counted = value / window
    return {
        "count": value,
        "count_freq_mhz": counted / 1e6,
        "spice_freq_mhz": frequency / 1e6,
        "count_err_pct": abs(counted - frequency) / frequency * 100,
    }

