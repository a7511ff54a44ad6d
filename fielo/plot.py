"""Plots vctrl, its average and the slicer's decisions from a whole-receiver run."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from fielo import measure  # noqa: E402


def main(source, target):
    t, vctrl, vavg, clock, data, settle, wake = measure.load(
        source, ["v(xrx.vctrl)", "v(xrx.vavg)", "v(clk_s)", "v(data)", "v(settle)", "v(wake)"])
    us = t * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), height_ratios=[3, 1])
    top.plot(us, vctrl, label="vctrl", linewidth=0.6)
    top.plot(us, vavg, label="vavg", linewidth=1.2)
    top.set_ylabel("V")
    top.legend(loc="upper left")
    top.set_title("Fielo receiver, frame at -45 dBm, tt (schematic)")
    bottom.plot(us, data, label="data", linewidth=0.8)
    bottom.plot(us, settle, label="settle", linewidth=0.8)
    bottom.plot(us, wake, label="wake", linewidth=0.8)
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left", ncol=3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
