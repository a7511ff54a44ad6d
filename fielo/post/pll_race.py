"""PLL race check: vctrl after the step, and slips, at a fine time step."""

from fielo import measure as waves
from fielo import pll

STEP = 2e-6
STOP = 3.5e-6
SETTLED = 0.6e-6


def measure(workdir, figures):
    t, vctrl, ref, fb = waves.load(workdir / "pll_race.txt", ["v(vctrl)", "v(ref)", "v(fb)"])
    raw, averaged = pll.excursion(t, vctrl, STEP + SETTLED, STOP, 1 / pll.HIGH)
    before = (t >= STEP - 0.25e-6) & (t < STEP)
    after = t >= STOP - 0.25e-6
    return {
        "vctrl_30_mv": vctrl[before].mean() * 1e3,
        "vctrl_40_mv": vctrl[after].mean() * 1e3,
        "excursion_mv": raw * 1e3,
        "averaged_excursion_mv": averaged * 1e3,
        "slips": pll.slips(t, ref, fb, STEP - 0.5 / pll.LOW, STOP - 0.5 / pll.HIGH),
    }
