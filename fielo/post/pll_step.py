"""PLL step: overshoot, settling and slips from the waveform."""

from fielo import measure as waves
from fielo import pll


def measure(workdir, figures):
    missing = [name for name in ("vctrl_30_v", "vctrl_40_v", "vctrl_30b_v") if name not in figures]
    if missing:
        raise waves.MeasureError(f"the deck printed no {', '.join(missing)}")
    t, vctrl, ref, fb = waves.load(workdir / "pll_step.txt", ["v(vctrl)", "v(ref)", "v(fb)"])
    return pll.step_figures(t, vctrl, ref, fb, figures["vctrl_30_v"], figures["vctrl_40_v"], figures["vctrl_30b_v"])
