"""Detector and pump: the characteristic from each phase point's waveform."""

from fielo import measure as waves
from fielo import pfd


def measure(workdir, figures):
    if "supply_v" not in figures:
        raise waves.MeasureError("the deck printed no supply_v")
    level = figures["supply_v"] / 2
    log = (workdir / "pfd_cp.log").read_text(errors="replace")
    phases, currents, ups, dns = [], [], [], []
    idd = None
    for index, phase in pfd.points(log):
        t, current, up, dn, supply = waves.columns(workdir / f"pfd_cp_{index}", 4)
        mean, supply_mean, up_count, dn_count = pfd.point(t, current, up, dn, supply, phase, level)
        phases.append(phase)
        currents.append(mean)
        ups.append(up_count)
        dns.append(dn_count)
        if phase == 0:
            idd = supply_mean
    if idd is None:
        raise waves.MeasureError("no point at zero phase")
    found = pfd.characteristic(phases, currents, ups, dns)
    found["pfd_idd_ua"] = idd * 1e6
    return found
