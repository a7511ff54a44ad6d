"""Runs a recorded sweep with signoff sim and writes what it printed into doc/."""

import argparse
import fcntl
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CROSSING_CORNERS = "slow_cold_nominal_rc,fast_hot_low_supply,slow_low_rc,fast_high_rc"
BLOCK_BENCHES = "fe_ac fe_loop slicer ilro_trim ilro_lock startup vco_tune ilro_count pll_step"

SWEEPS = {
    "crossings": ("doc/crossings.md", "Corner crossings",
                  "Each block's own benches once at the crossings of the specification's ranges.",
                  "sweeps/crossings.toml", BLOCK_BENCHES, CROSSING_CORNERS, "0"),
    "nodeset": ("doc/crossings.md", "Start from a rail",
                "rx_short with vctrl forced to 0 V and to vdd for the operating point (an .ic in the run's copy of the deck), then released at t = 0.",
                "sweeps/crossings.toml", "rx_start_0v rx_start_vdd", "tt,ss_cold,ff_hot", "0"),
    "ramp": ("doc/crossings.md", "Slow supply ramp",
             "The start-up bench on a 1 ms supply ramp: bias settling and ILRO lock to a 150 mV 40 MHz tone after the ramp's end.",
             "sweeps/crossings.toml", "startup_1ms", "ss_cold,ff_hot", "0"),
    "vco-seeds": ("doc/crossings.md", "VCO range over mismatch",
                  "vco_tune on 30 fixed mismatch seeds at the two corners that bound the VCO's range.",
                  "sweeps/crossings.toml", "vco_tune", "ss_cold,ff_hot", "30"),
    "frames": ("doc/frames.md", "Frames",
               "The preamble and each frame from the operating point, at -45 dBm. Only 00001111 is the wake code.",
               "sweeps/frames.toml", "frame_00001111 frame_11110000 frame_01100110", "tt,ss_hot,ff_cold", "0"),
    "frames-step": ("doc/frames.md", "Time step",
                    "The wake code at ff_cold with the whole-receiver benches' 0.25 ns maximum step and with 0.125 ns, "
                    "so that the decisions' spread against the step can be read run against run.",
                    "sweeps/frames.toml", "frame_00001111 frame_00001111_fine", "ff_cold", "0"),
    "words": ("doc/frames.md", "Long words",
              "The preamble and a 32-bit word that holds runs of eight equal bits (00FF35CA, sent MSB first), with "
              "the correlator set to that word and the average held from the preamble's end to the word's end.",
              "sweeps/words.toml", "word_32", "tt,ff_cold", "0"),
    "levels": ("doc/frames.md", "Input levels",
               "rx_short's preamble and data 0011 from the operating point at -35, -25 and -15 dBm of available "
               "power from 50 ohm (11.3, 35.6 and 112.6 mV peak open circuit), 10 to 30 dB above the sensitivity. "
               "The front end's second stage is clamped, so the swing at inj grows little above -45 dBm, and CI "
               "runs -15 dBm at ss_cold alone (rx_strong).",
               "sweeps/levels.toml", "level_35dbm level_25dbm rx_strong", "tt,ss_cold,ss_hot,ff_cold,ff_hot", "0"),
    "lock-range": ("doc/curves.md", "Lock range against amplitude",
                   "The lowest and highest tone frequency the ILRO holds lock to, with the trim code held at each "
                   "corner, against the source amplitude behind 5 kohm. Each amplitude has its own 5.5 us upward "
                   "chirp over three expected half ranges either side of the free-running frequency, so the low "
                   "edge is where the ring is pulled in and the high edge is where it lets go. Lock is judged at "
                   "0.5 MHz of phase drift at 25 and 50 mV and at CI's 1.5 MHz above.",
                   "sweeps/curves.toml", "lock_range", "tt,ss_cold,ss_hot,ff_cold,ff_hot", "0"),
    "ber": ("doc/curves.md", "Bit errors on the model",
            "The baseband model with its parameters measured at each corner: bit errors in 4000 random DC-balanced "
            "bits after the preamble against the available input power, and 1 ms of idle with noise alone, after "
            "4 us of a 35 MHz tone and before the preamble and the wake code at -45 dBm. In the idle the ring runs "
            "free at 30.5, 33.8, 36.2 and 39.5 MHz, and the slicer's offset is set to -20, 0 and +20 mV. The "
            "decisions go through the correlator's reference model at its default pins (six alternating bits, "
            "the word 00001111, no errors), and a decision counts only while the squelch's carrier is high, "
            "which it is while the tone's amplitude at inj (the front end's gain times the source) is above the "
            "squelch bench's trip, down to its release. The noise is an estimate scaled from the front end's "
            ".noise.",
            "sweeps/curves.toml", "ber", "tt,ss_cold,ss_hot,ff_cold,ff_hot", "0"),
    "sensitivity": ("doc/curves.md", "Sensitivity",
                    "The lowest available power from 50 ohm at which the preamble and the wake code 00001111 decode "
                    "with every bit right, with no noise, on the whole receiver (rx_frame with the ILRO extracted, "
                    "0.125 ns maximum step at the ff corners as in CI's rx_short) and on the model with its "
                    "parameters measured at the same corner. Each is bisected on a 0.5 dB grid between -45 and "
                    "-65 dBm, taking -45 dBm to decode and -65 dBm not to, so each level is known to a step and "
                    "the two agree when they differ by at most 1.5 dB, 2 dB less the grid's step. The model also "
                    "runs every level of the grid, which shows where a level that fails lies between two that pass.",
                    "sweeps/curves.toml", "sensitivity", "tt,ss_cold,ff_hot", "0"),
}

TITLES = {"crossings.md": "Corner crossings and recorded runs", "frames.md": "Frames", "curves.md": "Recorded curves"}

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$", re.MULTILINE)
LOCK_EDGE = re.compile(r"^lock_low_(\d+)mv_mhz$")

HEADER = """<!-- Generated by sweeps/record.py (make {targets}); each section is rewritten by its own target. Do not edit by hand. -->
# {title}

Every figure here is from the schematic, except the ILRO where the configuration gives it a layout, in which case
signoff simulates its extraction (each run's line says which). Rows that a bench misses are printed as missed, and
the runs that failed are listed as failed.
"""


def section_text(name, command, seconds, output, table, curve=""):
    _, heading, about, *_ = SWEEPS[name]
    lines = [f"## {heading}", "", about, "",
             f"Made by `make {name}`, which ran `{' '.join(command)}` in {seconds / 60:.0f} minutes on "
             f"{time.strftime('%Y-%m-%d', time.gmtime())} at {revision()}.", ""]
    if curve:
        lines += [curve.strip(), ""]
    if len(table.strip().splitlines()) > 2:
        lines += ["Rows as signoff printed them:", "", table.strip(), ""]
    lines += ["Figures and verdicts as printed:", "", "```", output.strip(), "```", ""]
    return "\n".join(lines)


def revision():
    """The commit a sweep ran on, and whether files other than the documents differed from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or not head.stdout.strip():
        return "no known commit"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"],
                             cwd=ROOT, capture_output=True, text=True)
    edited = changed.returncode != 0 or changed.stdout.strip()
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if edited else "")


def bench_figures(out, bench, corners):
    """Each corner's figures as the bench printed them into its own log, {} for a run that left none."""
    found = {}
    for corner in corners:
        log = out / "spec" / bench / corner / "command.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        found[corner] = {key: float(value) for key, value in FIGURE.findall(text)}
    return found


def lock_range_table(out, corners):
    figures = bench_figures(out, "lock_range", corners)
    amplitudes = sorted({int(match.group(1)) for corner in figures.values() for key in corner
                         if (match := LOCK_EDGE.match(key))})

    def cell(corner, *keys, text="{:.2f}"):
        values = [figures[corner].get(key) for key in keys]
        return "failed" if None in values else text.format(*values)

    lines = ["Frequencies are in MHz. Each lock range runs from the lowest to the highest tone frequency held.", "",
             "| Source amplitude | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|",
             "| held trim code | " + " | ".join(cell(corner, "trim_code", text="{:.0f}") for corner in corners) + " |",
             "| free-running | " + " | ".join(cell(corner, "ilro_free_mhz") for corner in corners) + " |"]
    for millivolts in amplitudes:
        keys = (f"lock_low_{millivolts:03d}mv_mhz", f"lock_high_{millivolts:03d}mv_mhz")
        cells = [cell(corner, *keys, text="{:.2f} to {:.2f}") for corner in corners]
        lines.append(f"| {millivolts} mV | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def figure_lines(out, bench, corners):
    """Every figure of each run, from its own log, because signoff prints only the first thirty."""
    lines = ["Every figure each run printed in its own log:", "", "```"]
    for corner, values in bench_figures(out, bench, corners).items():
        text = ", ".join(f"{key}={value:.6g}" for key, value in values.items()) if values else "no figures"
        lines.append(f"{bench} {corner}: {text}")
    return "\n".join(lines + ["```"])


def ber_tables(out, corners):
    figures = bench_figures(out, "ber", corners)
    levels = sorted({int(match.group(1)) for corner in figures.values() for key in corner
                     if (match := ERRORS.match(key))})
    cases = sorted({match.groups() for corner in figures.values() for key in corner if (match := IDLE.match(key))},
                   key=lambda case: (int(case[0]), signed_millivolts(case[1])))

    def bits(corner):
        count = figures[corner].get("bits")
        return f" of {count:.0f}" if count else ""

    lines = ["Bit errors at each level:", "",
             "| Level | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for level in levels:
        cells = []
        for corner in corners:
            errors = figures[corner].get(f"errors_{level}dbm")
            cells.append("failed" if errors is None else f"{errors:.0f}{bits(corner)}")
        lines.append(f"| -{level} dBm | " + " | ".join(cells) + " |")

    lines += ["", "After the idle: whether the correlator woke on the wake code's last bit, its false wakes, and the "
              "first preamble bit's margin (vctrl - vavg plus the offset, on the right side of the threshold).", "",
              "| Free-running, offset | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for free, offset in cases:
        stem = f"idle_{free}_{offset}"
        cells = []
        for corner in corners:
            woke, false_wakes, first = (figures[corner].get(f"{stem}_{name}")
                                        for name in ("woke", "false_wakes", "first_margin_mv"))
            if None in (woke, false_wakes, first):
                cells.append("failed")
            else:
                cells.append(f"{'woke' if woke else 'missed'}, {false_wakes:.0f} false, {first:.1f} mV")
        label = offset.replace("minus", "-").replace("plus", "+").replace("mv", " mV")
        lines.append(f"| {int(free) / 10:.1f} MHz, {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n\n" + figure_lines(out, "ber", corners)


ERRORS = re.compile(r"^errors_(\d+)dbm$")
IDLE = re.compile(r"^idle_(\d+)_(minus\d+mv|0mv|plus\d+mv)_woke$")


def signed_millivolts(name):
    """minus20mv, 0mv, plus20mv as -20, 0, 20."""
    value = int(re.sub(r"\D", "", name))
    return -value if name.startswith("minus") else value


def receiver_table(benches):
    """Each whole-receiver run's decisions and margins, from its own log."""

    def table(out, corners):
        lines = ["Each run's decisions and margins, from its own log (margins in mV at the decisions, vctrl - vavg "
                 "on the right side; net is less half the pump's ripple there):", "",
                 "| run | corner | bits right | wake | smallest margin | smallest net | largest ripple | hold |",
                 "|---|---|---|---|---|---|---|---|"]
        for bench in benches:
            for corner, values in bench_figures(out, bench, corners).items():
                keys = ("bits_correct", "bits_sent", "wake", "margin_min_mv", "margin_net_min_mv", "ripple_max_mv")
                if any(key not in values for key in keys):
                    lines.append(f"| {bench} | {corner} | failed | | | | | |")
                    continue
                rise, fall = values.get("hold_rise_us", -1), values.get("hold_fall_us", -1)
                hold = f"{rise:.1f} to {fall:.1f} us" if rise >= 0 and fall >= 0 else "from %.1f us" % rise if rise >= 0 else "never"
                lines.append(f"| {bench} | {corner} | {values['bits_correct']:.0f} of {values['bits_sent']:.0f} | "
                             f"{'raised' if values['wake'] else 'low'} | {values['margin_min_mv']:.1f} | "
                             f"{values['margin_net_min_mv']:.1f} | {values['ripple_max_mv']:.1f} | {hold} |")
        return "\n".join(lines)

    return table


LEVELS_DBM = {"level_35dbm": -35, "level_25dbm": -25, "rx_strong": -15}


def levels_table(out, corners):
    """Bits right at each level and corner, then each run's margins."""
    benches = SWEEPS["levels"][4].split()
    figures = {bench: bench_figures(out, bench, corners) for bench in benches}

    def cell(bench, corner):
        values = figures[bench][corner]
        if not (out / "spec" / bench / corner).is_dir():
            return "not run"
        if "bits_correct" not in values or "bits_sent" not in values:
            return "failed"
        net = values.get("margin_net_min_mv")
        margin = f", {net:.1f} mV" if net is not None else ""
        return f"{values['bits_correct']:.0f} of {values['bits_sent']:.0f}{margin}"

    lines = ["Bits decided right at each level, and the smallest net margin (mV):", "",
             "| Level | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for bench in benches:
        lines.append(f"| {LEVELS_DBM[bench]} dBm | " + " | ".join(cell(bench, corner) for corner in corners) + " |")
    ran = [bench for bench in benches if (out / "spec" / bench).is_dir()]
    return "\n".join(lines) + "\n\n" + receiver_table(ran)(out, corners)


# sweeps whose figures are also set out as a curve or a table, from each run's own log
def sensitivity_table(out, corners):
    figures = bench_figures(out, "sensitivity", corners)

    def level(corner, name):
        value = figures[corner].get(f"{name}_dbm")
        failed = figures[corner].get(f"{name}_failed_dbm")
        if value is None:
            return "failed"
        return f"{value:.1f} ({failed:.1f} failed)" if failed is not None else f"{value:.1f}"

    def cell(corner, name, text="{:.1f}"):
        value = figures[corner].get(name)
        return "failed" if value is None else text.format(value)

    def verdict(corner):
        gap = figures[corner].get("gap_db")
        return "failed" if gap is None else f"{gap:.1f} dB, {'met' if gap <= 2 else 'missed'}"

    rows = [("Transistors, lowest level decoded (dBm)", lambda corner: level(corner, "transistors")),
            ("Model, lowest level decoded (dBm)", lambda corner: level(corner, "model")),
            ("Model - transistors (dB)", lambda corner: cell(corner, "difference_db", "{:+.1f}")),
            ("With the grid's step, against 2 dB", verdict),
            ("Model, every level above this decodes (dBm)", lambda corner: cell(corner, "model_grid_dbm")),
            ("Transistor runs", lambda corner: cell(corner, "transistor_runs", "{:.0f}")),
            ("Minutes a transistor run", lambda corner: cell(corner, "transistor_run_minutes"))]
    lines = ["| | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    lines += [f"| {label} | " + " | ".join(value(corner) for corner in corners) + " |" for label, value in rows]

    runs = ["", "Each run as the bench logged it:", "", "```"]
    for corner in corners:
        log = out / "spec" / "sensitivity" / corner / "command.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        found = [line.strip() for line in text.splitlines() if line.startswith(("transistors ", "model "))]
        runs += [f"{corner}: {line}" for line in found] or [f"{corner}: no runs logged"]
    return "\n".join(lines + runs + ["```"]) + "\n\n" + figure_lines(out, "sensitivity", corners)


CURVES = {"lock-range": lock_range_table, "ber": ber_tables, "sensitivity": sensitivity_table,
          "frames-step": receiver_table(["frame_00001111", "frame_00001111_fine"]),
          "words": receiver_table(["word_32"]), "levels": levels_table}


def with_header(document, target):
    """The document with its first line naming every target that writes a section of it."""
    targets = " ".join(sorted(name for name, sweep in SWEEPS.items() if sweep[0] == target))
    first = HEADER.format(targets=targets, title="").splitlines()[0]
    lines = document.split("\n", 1)
    if lines[0].startswith("<!-- Generated by sweeps/record.py"):
        return first + "\n" + (lines[1] if len(lines) > 1 else "")
    return document


def rewrite_section(document, heading, curve):
    """The section with its table from the run's logs put in again, and all it recorded of the run kept."""
    pattern = re.compile(rf"^## {re.escape(heading)}\n.*?(?=^## |\Z)", re.MULTILINE | re.DOTALL)
    match = pattern.search(document)
    if match is None:
        raise SystemExit(f"no section {heading!r} to rewrite")
    text = match.group(0)
    made = re.search(r"^Made by .*$", text, re.MULTILINE)
    rest = [text.find(marker) for marker in ("Rows as signoff printed them:", "Figures and verdicts as printed:")]
    rest = [index for index in rest if index >= 0]
    if made is None or not rest:
        raise SystemExit(f"section {heading!r} is not one that record.py wrote")
    text = text[:made.end()] + "\n\n" + curve.strip() + "\n\n" + text[min(rest):]
    return document[:match.start()] + text + document[match.end():]


def replace_section(document, heading, text):
    pattern = re.compile(rf"^## {re.escape(heading)}\n.*?(?=^## |\Z)", re.MULTILINE | re.DOTALL)
    if pattern.search(document):
        return pattern.sub(lambda _: text, document)
    return document.rstrip("\n") + "\n\n" + text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("-j", "--jobs", default=os.environ.get("JOBS", "8"))
    parser.add_argument("--rewrite", metavar="RUN_FOLDER",
                        help="run nothing: set out the tables again from a finished run folder of this sweep, "
                             "keeping the section's own record of that run")
    parser.add_argument("--benches", help="run only these of the sweep's benches (space-separated), to try the target")
    parser.add_argument("--corners", help="run only these of the sweep's corners (comma-separated), to try the target")
    args = parser.parse_args(argv)
    target, heading, _, config, benches, corners, samples = SWEEPS[args.sweep]
    for given, whole, separator in ((args.benches, benches, " "), (args.corners, corners, ",")):
        unknown = set(given.split(separator)) - set(whole.split(separator)) if given else set()
        if unknown:
            raise SystemExit(f"{sorted(unknown)} not in the sweep {args.sweep}")
    benches, corners = args.benches or benches, args.corners or corners
    if args.rewrite:
        if args.sweep not in CURVES:
            raise SystemExit(f"{args.sweep} sets out no table to rewrite")
        path = ROOT / target
        curve = CURVES[args.sweep](Path(args.rewrite), corners.split(","))
        path.write_text(with_header(rewrite_section(path.read_text(), heading, curve), target))
        return 0
    out = ROOT / "build" / "sweeps" / args.sweep
    command = ["signoff", "sim", config, *benches.split(), "--corner", corners, "--samples", samples,
               "-j", str(args.jobs), "--out", str(out.relative_to(ROOT))]
    start = time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.time() - start
    output = result.stdout + (result.stderr if result.stderr.strip() else "")
    if result.returncode != 0:
        output += f"\nsignoff sim exited {result.returncode}"
    table_path = out / "spec" / "table.md"
    table = table_path.read_text() if table_path.is_file() else ""
    curve = CURVES[args.sweep](out, corners.split(",")) if args.sweep in CURVES else ""

    path = ROOT / target
    targets = " ".join(sorted(name for name, sweep in SWEEPS.items() if sweep[0] == target))
    title = TITLES[Path(target).name]
    with open(ROOT / "build" / "sweeps" / "doc.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        document = path.read_text() if path.is_file() else HEADER.format(targets=targets, title=title)
        text = section_text(args.sweep, command, seconds, output, table, curve)
        path.write_text(with_header(replace_section(document, heading, text), target))
    print(output)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
