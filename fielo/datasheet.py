"""Writes the datasheet and its curves from a finished signoff run of the receiver.

    python3 -m fielo.datasheet build/signoff/fielo --run "CI 2b7ccc2" [--out doc]
"""

import argparse
import csv
import fnmatch
import json
import re
import statistics
import struct
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/fielo.toml"
PENDING = "signoff/pending"
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
VCO_POINT = re.compile(r"^point (\d+): (\S+) MHz, vref (\S+) V\s*$")
VCO_CONTROL = re.compile(r"^\s*alterparam control=(\S+)\s*$")
RECORDED_LINE = re.compile(r"^([a-z][a-z0-9_]*) ([a-z][a-z0-9_]*): (.*)$")
MADE_BY = re.compile(r"^Made by `make ([a-z-]+)`, which ran `[^`]+` in (\d+) minutes on ([0-9-]+)(?: at ([^.]+))?\.$")
CURVES = "doc/curves.md"
# What a bench's rows hold beyond their corners or seeds, where the figures differ from what
# the receiver shows: ilro_trim reads each code 0.25 to 0.7 us into its transient, with its
# injection input held by 5 kohm, while a tester counts the receiver's ring for 20 us.
BENCH_CONDITIONS = {"ilro_trim": "ILRO testbench, read before the ring settles"}
IDLE_CASE = re.compile(r"^idle_(\d+)_(minus\d+mv|plus\d+mv|0mv)_woke$")
PICTURE = (6, 4)
STYLES = ["-", "--", ":", "-.", (0, (5, 1, 1, 1, 1, 1))]
DPI = 100

# blocks metered in the whole-receiver run, in signal order
BLOCKS = [
    ("idd_fe_ua", "front end", "fielo_fe"),
    ("idd_ilro_ua", "ILRO", "fielo_ilro"),
    ("idd_pfd_ua", "phase detector", "fielo_pfd"),
    ("idd_cp_ua", "charge pump", "fielo_cp"),
    ("idd_vco_ua", "VCO", "fielo_vco"),
    ("idd_avg_ua", "RC average and follower", "fielo_avg"),
    ("idd_slicer_ua", "slicer", "fielo_slicer"),
    ("idd_bias_ua", "bias", "fielo_bias"),
    ("idd_sq_ua", "squelch", "fielo_sq"),
    ("idd_logic_estimate_ua", "logic (estimate)", "fielo_logic"),
]

# pins of the analog top, in the order of its subcircuit line
RX_PINS = {
    "vdd": ("supply", "supply, the same for the logic"),
    "vss": ("ground", "ground"),
    "rf_in": ("analog input", "body-channel signal into a high-impedance input, specified from a 50 ohm source"),
    "t0": ("input", "trim code, bit 0 (LSB), shared by the ILRO and the VCO's tail"),
    "t1": ("input", "trim code, bit 1"),
    "t2": ("input", "trim code, bit 2"),
    "t3": ("input", "trim code, bit 3 (MSB)"),
    "test_en": ("input", "test mode, enables the ILRO's count output ilro_cnt"),
    "clk_s": ("input", "bit clock at 500 kHz, rising once in each bit, and the slicer decides on its rising edge"),
    "settle": ("input", "from fielo_logic, which holds it high to stop the pump, park vctrl at vref and preset "
                        "the average"),
    "data": ("output", "the slicer's decision, to fielo_logic"),
    "hold": ("input", "from fielo_logic, which holds it high from the preamble's end to the word's end to hold the "
                      "slicer's average"),
    "carrier": ("output", "the squelch, high while a carrier is on the front end's output, to fielo_logic"),
    "ilro_cnt": ("output", "the ILRO's output gated by test_en, to fielo_logic's cnt"),
    "carrier": ("output", "the squelch, high while a tone is present on the front end's output, to fielo_logic"),
}

LOGIC_PINS = {
    "rst_n": "reset, active low, asynchronous",
    "clk_s": "bit clock, the same as fielo_rx's",
    "data": "from fielo_rx's data",
    "carrier": "from fielo_rx's carrier, sampled on the rising edge of clk_s with each decision",
    "clear": "high drops wake; when it falls, settle runs again without a reset (sampled on clk_s)",
    "word": "the wake word, word[L-1:0] sent MSB first, beginning with 0",
    "length": "word length L = 8 (length + 1) bits",
    "errors": "allowed errors per copy of the word, read as at most 1",
    "alternating": "alternating bits needed before the word, 4 + alternating (5 to 7 read as 8)",
    "doubled": "the word is sent twice back to back",
    "settle": "to fielo_rx's settle, high for the first four clk_s cycles after reset or clear",
    "hold": "to fielo_rx's hold, high from the alternating bits' end to the word's end",
    "wake": "wake line, rises on the word's last bit and stays high until clear or reset",
    "cnt": "from fielo_rx's ilro_cnt",
    "test_en": "test mode, the same as fielo_rx's",
    "gate": "counter gate from the tester, high for exactly 20 us",
    "sclk": "readout clock from the tester",
    "sdo": "the 12-bit count, then the 8-bit false wake-up counter, MSB first",
}


WAKE_SETTINGS = [
    ("wake word", "`word[31:0]`", "the word is word[L-1:0], MSB first, and begins with 0", "`0000000F` (00001111)"),
    ("word length L", "`length[1:0]`", "8, 16, 24 or 32 bits (0 to 3)", "8 bits (0)"),
    ("allowed errors", "`errors[1:0]`", "0 to 3 per copy of the word, read as at most the cap below", "0"),
    ("alternating bits before the word", "`alternating[2:0]`", "4 to 8 (0 to 4; 5 to 7 read as 8)", "6 (2)"),
    ("doubled word", "`doubled`", "the word twice back to back, both copies within the allowed errors", "off"),
]
ERROR_CAPS = (1, 1, 1, 1)
FALSE_WAKE_ROWS = [
    ("false_wakes_day_default", "false wake-ups a day in idle, default setting", "max"),
    ("false_wakes_day_worst", "false wake-ups a day in idle, worst setting the pins allow", "max"),
    ("squelch_idle_margin", "squelch: threshold above the largest idle input (mV)", "min"),
    ("squelch_signal_margin", "squelch: input at -51 dBm above the threshold (mV)", "min"),
]


class DatasheetError(ValueError):
    pass


# ---- reading the run -------------------------------------------------------

def read_figures(path):
    """The 'name = number' lines of a command log; other lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{path}: {match.group(1)} is {match.group(2)!r}, not a number") from None
    return found


def read_values(path):
    """Every value of values.csv, by row, with where it fell."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value", "unit"} <= set(reader.fieldnames or []):
            raise DatasheetError(f"{path}: no row, where, value and unit columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: row {record['row']} has the value {record['value']!r}") from None
            rows.setdefault(record["row"], []).append((record["where"], value))
    return rows


def read_report(path):
    """The verdict and the spec check's items, by row."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        verdict = report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no verdict or spec items ({error})") from None
    faults = report["checks"].get("faults", {}).get("items", [])
    items = {item["name"]: item for item in items}

    # A stretch row is only noted, not listed among the items, whether met or not.
    for note in report["checks"]["spec"].get("notes", []):
        match = re.match(r"^stretch row (\w+), (not measured|met|missed)[^:]*: (.*)$", note)
        if match and match.group(1) not in items:
            status = {"not measured": "not measured", "met": "pass", "missed": "fail"}[match.group(2)]
            items[match.group(1)] = {"name": match.group(1), "status": status, "text": match.group(3)}
    return verdict, items, faults


def read_pending(path):
    """Rows of the pending list as (key, reason)."""
    path = Path(path)
    if not path.is_file():
        return []
    rows = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        rows.append((key, reason.strip()))
    return rows


def pending_reason(pending, config_name, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatch(config_name, parts[0]) \
                and fnmatch.fnmatch(row, parts[2]):
            return reason
    return None


def gds_bbox(path):
    """Bounding box in um of a flat GDS cell, from its boundaries, boxes, paths and labels."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    data = path.read_bytes()
    position, element, width, unit, ended = 0, None, 0, None, False
    points = []
    while position + 4 <= len(data):
        length, record, _ = struct.unpack(">HBB", data[position:position + 4])
        if length < 4 or position + length > len(data):
            raise DatasheetError(f"{path.name}: broken record at byte {position}")
        body = data[position + 4:position + length]
        position += length
        if record == 0x03:
            unit = gds_real(body[8:16]) * 1e6
        elif record in (0x0A, 0x0B):
            raise DatasheetError(f"{path.name}: holds cell references, and only a flat cell is read")
        elif record in (0x08, 0x09, 0x0C, 0x2D):
            element, width = record, 0
        elif record == 0x0F:
            width = abs(struct.unpack(">i", body[:4])[0])
        elif record == 0x10:
            values = struct.unpack(f">{len(body) // 4}i", body)
            grow = width / 2 if element == 0x09 else 0
            for x, y in zip(values[0::2], values[1::2]):
                points += [(x - grow, y - grow), (x + grow, y + grow)]
        elif record == 0x04:
            ended = True
            break
    if not ended:
        raise DatasheetError(f"{path.name}: ends before the end of its library")
    if unit is None or not points:
        raise DatasheetError(f"{path.name}: no units or no shapes")
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return min(xs) * unit, min(ys) * unit, max(xs) * unit, max(ys) * unit


def gds_real(raw):
    """GDSII eight-byte real: sign, excess-64 exponent of 16, 56-bit mantissa."""
    sign = -1 if raw[0] & 0x80 else 1
    exponent = (raw[0] & 0x7F) - 64
    mantissa = int.from_bytes(raw[1:8], "big") / 2 ** 56
    return sign * mantissa * 16 ** exponent


def recorded_section(path, heading):
    """How one section of a recorded-sweep document was made, and its printed figures by bench and corner.

    Returns (target, minutes, date, revision or None, {bench: {corner: figures}}, failed) with failed
    the 'bench corner' pairs whose line held something other than figures.
    """
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    text = path.read_text()
    match = re.search(rf"^## {re.escape(heading)}\n(.*?)(?=^## |\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"{path.name} has no section {heading!r}")
    section = match.group(1)
    made = next(filter(None, map(MADE_BY.match, section.splitlines())), None)
    if made is None:
        raise DatasheetError(f"{path.name}, {heading}: no line saying how it was made")
    # signoff prints only a bench's first thirty figures, so the runs' own logs come first where recorded
    block = (re.search(r"^Every figure each run printed in its own log:\n\n```\n(.*?)^```", section,
                       re.MULTILINE | re.DOTALL)
             or re.search(r"^```\n(.*?)^```", section, re.MULTILINE | re.DOTALL))
    if block is None:
        raise DatasheetError(f"{path.name}, {heading}: no printed figures")

    figures, failed = {}, []
    for line in block.group(1).splitlines():
        found = RECORDED_LINE.match(line.strip())
        if not found or found.group(1) in ("row", "stretch"):
            continue
        bench, corner, rest = found.groups()
        values = {}
        for item in rest.split(", "):
            key, equals, value = item.partition("=")
            try:
                values[key.strip()] = float(value) if equals else None
            except ValueError:
                values[key.strip()] = None
        if not values or None in values.values():
            failed.append(f"{bench} {corner}")
            continue
        figures.setdefault(bench, {})[corner] = values
    target, minutes, date, revision = made.groups()
    return target, int(minutes), date, revision, figures, failed


def fe_gain(folder):
    """(frequency, gain in dB) that fe_ac wrote in one run folder."""
    try:
        frequency, gain = measure.load(Path(folder) / "fe_ac.txt", ["gain"])
    except measure.MeasureError as error:
        raise DatasheetError(f"fe_ac at {Path(folder).name}: {error}") from None
    return frequency, gain


def signed_millivolts(name):
    """The slicer offset in mV from its name in the long-idle figures (minus20mv, 0mv, plus20mv)."""
    match = re.match(r"^(minus|plus)?(\d+)mv$", name)
    if not match:
        raise DatasheetError(f"{name!r} is not an offset")
    return -int(match.group(2)) if match.group(1) == "minus" else int(match.group(2))


def lock_table(path):
    """Lock ranges by corner from the recorded lock-range table: [(source mV, lowest MHz, highest MHz)].

    Returns the ranges and the (corner, mV) cells that the sweep marked failed. The
    table is read rather than the printed figures, because signoff prints no figures
    for a run with one miss although its other amplitudes were measured.
    """
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    match = re.search(r"^## Lock range against amplitude\n(.*?)(?=^## |\Z)", path.read_text(), re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"{path.name} has no lock-range section")
    lines = [line for line in match.group(1).splitlines() if line.startswith("| ")]
    if not lines or not lines[0].startswith("| Source amplitude |"):
        raise DatasheetError(f"{path.name}: no lock-range table")
    corners = [cell.strip() for cell in lines[0].strip("|").split("|")[1:]]
    ranges, failed = {corner: [] for corner in corners}, []
    for line in lines[1:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        amplitude = re.match(r"^(\d+) mV$", cells[0])
        if not amplitude:
            continue
        if len(cells) != len(corners) + 1:
            raise DatasheetError(f"{path.name}: the {cells[0]} row has {len(cells) - 1} cells for {len(corners)} corners")
        for corner, cell in zip(corners, cells[1:]):
            edges = re.match(r"^(\S+) to (\S+)$", cell)
            if cell == "failed":
                failed.append((corner, int(amplitude.group(1))))
                continue
            if not edges:
                raise DatasheetError(f"{path.name}: {cell!r} at {corner}, {cells[0]} is not a range")
            ranges[corner].append((int(amplitude.group(1)), float(edges.group(1)), float(edges.group(2))))
    if not any(ranges.values()):
        raise DatasheetError(f"{path.name}: the lock-range table holds no range")
    return {corner: points for corner, points in ranges.items() if points}, failed


def error_points(figures):
    """(level in dBm, bit errors, bits) of each level that the bit-error bench printed."""
    bits = figures.get("bits")
    if not bits:
        raise DatasheetError("the bit-error figures have no bit count")
    points = []
    for key, errors in figures.items():
        match = re.match(r"^errors_(\d+)dbm$", key)
        if match:
            points.append((-int(match.group(1)), int(errors), int(bits)))
    if not points:
        raise DatasheetError("no errors_*dbm figures")
    return sorted(points)


# ---- configuration ---------------------------------------------------------

@dataclass
class Config:
    name: str
    specs: list
    benches: dict
    cells: list
    drawn: set
    corners: list
    root: Path


def load_config(path, root=None):
    path = Path(path)
    root = Path(root) if root else path.resolve().parent.parent
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    main = tomllib.loads(path.read_text())
    parts = []
    includes = main.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        parts.append(tomllib.loads((root / include).read_text()))
    parts.append(main)
    specs, benches, corners, drawn = [], {}, [], set()
    for part in parts:
        specs += part.get("spec", [])
        corners += part.get("corner", [])
        for bench in part.get("bench", []):
            benches[bench["name"]] = bench
        for cell in part.get("cell", []):
            if cell.get("layout"):
                drawn.add(cell["name"])
    cells = main.get("library", {}).get("cells", [])
    return Config(main.get("name", path.stem), specs, benches, cells, drawn, corners, root)


def typical_corner(config):
    for corner in config.corners:
        if corner.get("process") == "tt":
            return corner
    raise DatasheetError("no corner on the typical process")


def bench_cells(config, name):
    """The library cells a bench simulates: its cell list, or what its deck instantiates."""
    bench = config.benches[name]
    cells = bench.get("cell")
    if cells is not None:
        return [cells] if isinstance(cells, str) else list(cells)
    deck = config.root / bench.get("deck", "")
    if not bench.get("deck") or not deck.is_file():
        return None
    found = []
    for line in deck.read_text().splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX" and words[-1] in config.cells and words[-1] not in found:
            found.append(words[-1])
    return found


def netlist(config, bench):
    """model, logic, extraction or schematic, for the rows of one bench."""
    if bench.startswith("model"):
        return "model"
    if bench not in config.benches:
        return "no bench"
    if "no_corners" in config.benches[bench]:
        return "logic"
    cells = bench_cells(config, bench)
    if cells is None:
        return "unknown"
    return "extraction" if config.drawn & set(cells) else "schematic"


# ---- electrical characteristics --------------------------------------------

@dataclass
class Row:
    name: str
    about: str
    figure: str
    conditions: str
    low: str
    typical: str
    high: str
    limit: str
    unit: str
    netlist: str
    status: str
    reason: str = ""
    gaps: str = ""


def number(value):
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    return text.replace("e-0", "e-").replace("e+0", "e")


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    return "none"


def conditions_text(config, spec):
    samples = spec.get("samples")
    statistic = spec.get("statistic")
    if samples:
        text = f"{samples} seeds at {typical_corner(config)['name']}"
        if statistic == "3sigma":
            text += ", mean +/- 3 sigma"
        elif statistic:
            text += f", {statistic}"
    elif spec.get("corners"):
        text = ", ".join(spec["corners"])
    else:
        text = f"{len(config.corners)} corners"
    bench = BENCH_CONDITIONS.get(spec["figure"].split(".")[0])
    return f"{text}; {bench}" if bench else text


def expected_places(config, spec):
    if spec.get("statistic"):
        return None
    if spec.get("samples"):
        return {f"{typical_corner(config)['name']} sample {index}" for index in range(1, spec["samples"] + 1)}
    return set(spec.get("corners") or [corner["name"] for corner in config.corners])


def summarise(config, spec, values, item, pending):
    """One row of the table from its values, the run's verdict on it and the pending list."""
    bench = spec["figure"].split(".")[0]
    typical = typical_corner(config)["name"]
    low = typ = high = "-"
    gaps = ""
    cornerless = "no_corners" in config.benches.get(bench, {})
    if values:
        numbers = [value for _, value in values]
        low, high = number(min(numbers)), number(max(numbers))
        if cornerless:
            typ = " / ".join(dict.fromkeys(number(value) for value in numbers))
        elif spec.get("statistic"):
            typ = "-"
        elif spec.get("samples"):
            typ = f"{number(statistics.mean(numbers))} (mean)"
        else:
            at_typical = [number(value) for where, value in values if where == typical]
            typ = " / ".join(dict.fromkeys(at_typical)) or "-"
        expected = None if cornerless else expected_places(config, spec)
        if expected:
            absent = sorted(expected - {where for where, _ in values})
            if absent:
                gaps = f"no value at {', '.join(absent)}"

    reason = pending_reason(pending, config.name, spec["name"])
    if item is None:
        status = "missing from this run"
    elif not values:
        status = "not built" if "no [[bench]]" in item.get("text", "") else "not measured"
        reason = reason or item.get("pending") or item.get("text", "")
    elif item.get("status") == "pass":
        status = "met in this run, still open" if reason else "met"
    elif item.get("status") == "fail":
        status = "not met"
        reason = reason or item.get("pending") or item.get("text", "")
    else:
        status = str(item.get("status"))
    if spec.get("stretch"):
        status += ", stretch row"
    return Row(spec["name"], spec.get("about", spec["name"]), spec["figure"], conditions_text(config, spec),
               low, typ, high, limit_text(spec), spec.get("unit", ""), netlist(config, bench), status,
               reason, gaps)


def table_order(config, spec):
    """Whole-receiver rows first, then the benches in the configuration's order, unknown ones last."""
    bench = spec["figure"].split(".")[0]
    names = list(config.benches)
    if bench not in config.benches:
        return (2, len(names))
    whole = set(config.cells) <= set(bench_cells(config, bench) or [])
    return (0 if whole else 1, names.index(bench))


def characteristics(config, values, items, pending):
    specs = sorted(config.specs, key=lambda spec: table_order(config, spec))
    rows = [summarise(config, spec, values.get(spec["name"], []), items.get(spec["name"]), pending)
            for spec in specs]
    known = {spec["name"] for spec in config.specs}
    extra = [name for name in items if name not in known]
    return rows, extra


# ---- power and trim from the run folders -----------------------------------

def block_currents(log):
    """Each block's current in uA at the typical corner, None where the log has none."""
    figures = read_figures(log)
    return [(label, cell, figures.get(key)) for key, label, cell in BLOCKS], figures


def trim_sweeps(spec_folder, corners):
    """freq_code_0..15 of ilro_trim at each corner, with the code the search kept."""
    sweeps, missing = {}, []
    for corner in corners:
        log = Path(spec_folder) / "ilro_trim" / corner / "command.log"
        if not log.is_file():
            missing.append(f"the log of ilro_trim at {corner}")
            continue
        figures = read_figures(log)
        codes = {code: figures.get(f"freq_code_{code}") for code in range(16)}
        absent = [code for code, value in codes.items() if value is None]
        if absent:
            more = f" and {len(absent) - 1} more" if len(absent) > 1 else ""
            missing.append(f"freq_code_{absent[0]}{more} of ilro_trim at {corner}")
            continue
        sweeps[corner] = (codes, figures.get("trim_code"), figures.get("trim_freq_mhz"))
    return sweeps, missing


def coinciding(sweeps):
    """Groups of corners whose trim sweeps are the same, such as the two of one process."""
    groups = {}
    for corner, (codes, _, _) in sweeps.items():
        groups.setdefault(tuple(codes.values()), []).append(corner)
    return [group for group in groups.values() if len(group) > 1]


def vco_points(folder):
    """(vctrl, f) of vco_tune's points in one run folder, and vref with its frequency."""
    folder = Path(folder)
    deck, log = folder / "vco_tune.sp", folder / "vco_tune.log"
    if not deck.is_file() or not log.is_file():
        raise DatasheetError(f"the deck or the log of vco_tune at {folder.name}")
    controls = [float(match.group(1)) for match in map(VCO_CONTROL.match, deck.read_text().splitlines())
                if match and not match.group(1).startswith("$")]
    points = {}
    for line in log.read_text().splitlines():
        match = VCO_POINT.match(line.strip())
        if match:
            points[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    if not points or len(points) < len(controls) + 1:
        raise DatasheetError(f"vco_tune at {folder.name} printed {len(points)} points, {len(controls) + 1} expected")
    sweep = [(controls[index], points[index + 1][0]) for index in range(len(controls))]
    last = points[len(controls) + 1]
    return sweep, (last[1], last[0])


# ---- pictures --------------------------------------------------------------

def new_picture(rows=1, ratios=None):
    figure, axes = plt.subplots(rows, 1, figsize=PICTURE, sharex=rows > 1,
                                height_ratios=ratios if rows > 1 else None)
    return figure, axes


def save_picture(figure, path, note):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Description": note})
    plt.close(figure)


def finish(figure, axis, xlabel, ylabel, title, path, note, which="major"):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=10)
    axis.legend(fontsize=7)
    axis.grid(linewidth=0.3, which=which)
    save_picture(figure, path, note)


def plot_trim(sweeps, path, label, note):
    figure, (top, bottom) = new_picture(2, [2, 1])
    for index, (corner, (codes, kept, _)) in enumerate(sweeps.items()):
        x = list(codes)
        style = {"linestyle": STYLES[index % len(STYLES)], "marker": ".", "linewidth": 0.8}
        line, = top.plot(x, list(codes.values()), label=corner, **style)
        if kept is not None:
            top.plot([kept], [codes[int(kept)]], marker="o", markerfacecolor="none", color=line.get_color())
        bottom.plot(x[1:], [codes[code] - codes[code - 1] for code in x[1:]], color=line.get_color(), **style)
    top.axhline(35, color="grey", linewidth=0.6, linestyle="--")
    top.set_ylabel("f (MHz)")
    top.set_title(f"ILRO trim at 27 C, 1.8 V ({label})", fontsize=10)
    top.legend(fontsize=7, ncol=3)
    bottom.set_ylabel("step (MHz)")
    bottom.set_xlabel("trim code t[3:0]")
    bottom.set_xticks(range(16))
    save_picture(figure, path, note)


def plot_vco(curves, path, label, note):
    figure, axis = new_picture()
    for corner, (sweep, (vref, fref)) in curves.items():
        line, = axis.plot(*zip(*sweep), marker=".", linewidth=0.8, label=corner)
        axis.plot([vref], [fref], marker="x", color=line.get_color())
    finish(figure, axis, "vctrl (V)", "f (MHz)", f"VCO tuning with the held trim code, x at vref ({label})",
           path, note)


def plot_frame(source, path, label, note):
    t, vctrl, vavg, clock, data, settle, wake = measure.load(
        source, ["v(xrx.vctrl)", "v(xrx.vavg)", "v(clk_s)", "v(data)", "v(settle)", "v(wake)"])
    us = t * 1e6
    figure, (top, bottom) = new_picture(2, [2, 1])
    top.plot(us, vctrl, linewidth=0.4, label="vctrl")
    top.plot(us, vavg, linewidth=1.0, label="vavg")
    top.set_ylabel("V")
    top.set_title(f"Frame at -45 dBm, tt ({label})", fontsize=10)
    top.legend(fontsize=7, loc="upper right")

    # vctrl starts from the rail, so scale to the decisions after settle
    released = measure.crossings(t, settle, settle.max() / 2, rising=False)
    if released.size:
        after = t > released[0]
        low, high = min(vctrl[after].min(), vavg[after].min()), max(vctrl[after].max(), vavg[after].max())
        top.set_ylim(low - 0.1 * (high - low), high + 0.25 * (high - low))
        top.annotate("vctrl from vdd, off scale", (us[0], low + 0.9 * (high - low)), fontsize=7)

    names = ["clk_s", "data", "settle", "wake"]
    for offset, trace in enumerate((clock, data, settle, wake)):
        bottom.plot(us, trace / max(trace.max(), 1e-3) * 0.8 + 1.2 * (3 - offset), linewidth=0.6)
    bottom.set_yticks([1.2 * (3 - offset) + 0.4 for offset in range(4)], names, fontsize=7)
    bottom.set_xlabel("time (us)")
    save_picture(figure, path, note)


def plot_fe_gain(curves, path, label, note):
    figure, axis = new_picture()
    for index, (corner, (frequency, gain)) in enumerate(curves.items()):
        axis.semilogx(frequency / 1e6, gain, linestyle=STYLES[index % len(STYLES)], linewidth=0.9, label=corner)
    for tone in (30, 40):
        axis.axvline(tone, color="grey", linewidth=0.6, linestyle="--")
    axis.axhline(34, color="red", linewidth=0.6, linestyle=":", label="34 dB limit")
    finish(figure, axis, "frequency (MHz)", "gain (dB)",
           f"Front-end gain from the source's open-circuit voltage to inj ({label})", path, note, which="both")


def plot_lock_range(curves, path, label, note):
    figure, axis = new_picture()
    for index, (corner, points) in enumerate(curves.items()):
        injected, low, high = zip(*points)
        style = {"linestyle": STYLES[index % len(STYLES)], "marker": ".", "linewidth": 0.9}
        line, = axis.plot(injected, high, label=corner, **style)
        axis.plot(injected, low, color=line.get_color(), **style)
    for tone in (30, 40):
        axis.axhline(tone, color="grey", linewidth=0.6, linestyle="--")
    axis.axvline(150, color="grey", linewidth=0.6, linestyle=":")
    finish(figure, axis, "source amplitude behind 5 kohm (mV peak)", "tone frequency (MHz)",
           f"ILRO lock range with the held trim code ({label})", path, note)


def plot_errors(curves, path, label, note):
    """Bit-error ratio against level; a level with no error is drawn at one error, open, as a bound."""
    figure, axis = new_picture()
    for index, (corner, points) in enumerate(curves.items()):
        levels = [level for level, _, _ in points]
        ratios = [max(errors, 1) / bits for _, errors, bits in points]
        line, = axis.semilogy(levels, ratios, linestyle=STYLES[index % len(STYLES)], linewidth=0.9, label=corner)
        for level, errors, bits in points:
            axis.plot([level], [max(errors, 1) / bits], marker="o", color=line.get_color(),
                      markerfacecolor=line.get_color() if errors else "none", markersize=4)
    axis.axvline(-45, color="grey", linewidth=0.6, linestyle="--")
    finish(figure, axis, "available input power (dBm)", "bit-error ratio",
           f"Bit errors, open marks are bounds with no error ({label})", path, note, which="both")


# ---- the document ----------------------------------------------------------

def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        lines.append("| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |")
    return lines


def subckt_pins(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise DatasheetError(f"no subcircuit {name} in {path}")


def module_ports(path):
    """(direction, width, name) of each port of a SystemVerilog module header."""
    text = Path(path).read_text()
    header = re.search(r"module\s+\w+\s*\((.*?)\);", text, re.S)
    if not header:
        raise DatasheetError(f"no module header in {path}")
    ports = []
    for line in header.group(1).splitlines():
        match = re.match(r"\s*(input|output)\s+logic\s*(\[[^\]]+\])?\s*(\w+)", line)
        if match:
            ports.append((match.group(1), match.group(2) or "", match.group(3)))
    return ports


def count_width(path):
    match = re.search(r"localparam\s+int\s+WIDTH\s*=\s*(\d+)", Path(path).read_text())
    if not match:
        raise DatasheetError(f"no WIDTH in {path}")
    return int(match.group(1))


class Datasheet:
    def __init__(self, build, run, out, root=ROOT, config=CONFIG, pending=PENDING):
        self.build = Path(build)
        self.run = run
        self.out = Path(out)
        self.root = Path(root)
        self.config = load_config(self.root / config, self.root)
        self.pending = read_pending(self.root / pending)
        self.missing = []
        self.lines = []

    def say(self, *lines):
        self.lines += lines

    def lack(self, what):
        self.missing.append(what)
        return f"Missing: {what}."

    def where(self, path):
        """A run file's path inside the run folder, for captions."""
        try:
            return str(Path(path).relative_to(self.build))
        except ValueError:
            return str(path)

    def write(self, command):
        spec_folder = self.build / "spec"
        pictures = self.out / "datasheet"
        pictures.mkdir(parents=True, exist_ok=True)
        values = read_values(spec_folder / "values.csv")
        verdict, items, faults = read_report(self.build / "report.json")
        typical = typical_corner(self.config)

        self.say(f"<!-- Generated by `{command}` from {self.run}; edit the generator, not this file. -->",
                 "# Fielo wake-up receiver", "",
                 f"Generated by `{command}` from the signoff run {self.run}, whose verdict was {verdict}.", "")
        self.describe()
        self.pins()
        self.wake_protocol(values)
        self.conditions()
        self.electrical(values, items, verdict, faults)
        self.power(spec_folder, typical)
        self.area()
        self.trim(spec_folder)
        self.curves(spec_folder, pictures)
        self.open_items()
        if self.missing:
            self.say("## Missing inputs", "",
                     "The generator expected the following and did not find them:", "")
            self.say(*[f"- {item}" for item in self.missing])
            self.say("")
        text = "\n".join(self.lines).rstrip("\n") + "\n"
        (self.out / "datasheet.md").write_text(text)
        return text

    def describe(self):
        self.say(
            "Fielo is an always-on body-channel wake-up receiver for SKY130. It decodes 500 kb/s binary FSK "
            "(a 1 at 40 MHz, a 0 at 30 MHz) at -45 dBm available from a 50 ohm source and raises a wake line "
            "when it hears alternating preamble bits followed by its programmable wake word. A small front end lifts the "
            "tone just far enough to injection-lock a three-stage ring oscillator (the ILRO), trimmed to "
            "35 MHz with a 4-bit code. A charge-pump PLL follows the ring's full-swing edges, so its control "
            "voltage vctrl moves with the tone, and a clocked StrongARM slicer compares vctrl with its own RC "
            "average once per bit, which is held from the preamble's end to the word's end. A squelch on the "
            "front end's output passes decisions only while a carrier is there. The frame-aligned correlator "
            "and a test-mode counter, which the tester uses to trim the ring, are synthesised logic.", "",
            "The IP is delivered as two parts: the analog macro `fielo_rx` and the logic `fielo_logic`. "
            "They are connected to each other by `data`, `carrier`, `settle`, `hold` and the ILRO's count output, "
            "and the SoC supplies the bit clock, the trim code, the correlator's settings, `clear` and the test "
            "pins.", "")

    def pins(self):
        self.say("## Pins", "", "### Analog macro fielo_rx", "")
        try:
            names = subckt_pins(self.root / "ip" / "rx.spice", "fielo_rx")
        except (DatasheetError, OSError) as error:
            self.say(self.lack(str(error)), "")
            names = []
        rows = []
        for name in names:
            if name in RX_PINS:
                direction, function = RX_PINS[name]
            else:
                direction, function = "-", self.lack(f"a description of fielo_rx pin {name}")
            rows.append((f"`{name}`", direction, function))
        if rows:
            self.say(*markdown_table(["pin", "direction", "function"], rows), "")

        self.say("### Logic fielo_logic", "")
        try:
            ports = module_ports(self.root / "rtl" / "fielo_logic.sv")
        except (DatasheetError, OSError) as error:
            self.say(self.lack(str(error)), "")
            ports = []
        rows = []
        for direction, width, name in ports:
            function = LOGIC_PINS.get(name) or self.lack(f"a description of fielo_logic port {name}")
            rows.append((f"`{name}{width}`", direction, function))
        if rows:
            self.say(*markdown_table(["port", "direction", "function"], rows), "")
        self.say("The logic runs from the same supply on sky130hd cells. `data` is shifted in on the falling "
                 "edge of `clk_s`, half a bit after the slicer's decision, and `wake` stays high until `clear` "
                 "or the next reset.", "")

    def wake_protocol(self, values):
        self.say("## Wake-up protocol", "",
                 "A frame is a run of alternating bits (the preamble 10101010) followed by the wake word. The "
                 "squelch passes decisions to the correlator only while it sees a carrier, and a decision it "
                 "does not pass starts the search again. The word starts at the first repeated bit after at "
                 "least the set number of alternating bits: words begin with 0, so the preamble's final 0 and "
                 "the word's first bit make the first 00, and that bit must be exact. Exactly that word is "
                 "compared, once, with up to the allowed errors; a word that fails counts as a false wake-up in "
                 "the counter and the search starts again. A run of nine or more alternating bits is a preamble "
                 "followed by another station's word that begins with 1, so the correlator lets that word's "
                 "bits pass and starts again after them. A preamble whose first bit was lost after a long "
                 "idle still has seven alternating bits. From the end of the alternating bits to the end of the "
                 "word the slicer's average is held, so the threshold stays at the preamble's mean over runs of "
                 "equal bits.", "")
        self.say(*markdown_table(["setting", "pins", "values", "default"], WAKE_SETTINGS), "")
        self.say(*markdown_table(["word length (bits)", "8", "16", "24", "32"],
                                 [["largest allowed errors"] + [str(cap) for cap in ERROR_CAPS]]), "")
        self.say("The allowed errors are capped because other traffic must not wake the receiver. Two balanced "
                 "8-bit codes differ in an even number of bits, so two allowed errors would let some other codes "
                 "wake an 8-bit word, and a longer word may itself hold a code followed by the preamble byte, so "
                 "the same holds at every length. A higher setting on `errors` is read as the cap.", "",
                 "`wake` stays high until `clear` or a reset. While `clear` is high `wake` is low, and when it "
                 "falls the receiver runs its settle phase again (four `clk_s` cycles) without a reset. The "
                 "false wake-up counter (8 bits, saturating, cleared only by reset) is read in test mode after "
                 "the count: `sdo` shifts out the count's 12 bits and then the counter's 8, MSB first.", "")
        rows = []
        for row, what, worst in FALSE_WAKE_ROWS:
            found = values.get(row)
            if not found:
                rows.append((what, self.lack(f"row {row} in this run")))
                continue
            where, value = (max if worst == "max" else min)(found, key=lambda item: item[1])
            rows.append((what, f"{number(value)} ({where})"))
        self.say(*markdown_table(["figure", f"worst over the corners, {self.run}"], rows), "")
        self.say("The false wake-up rate is computed, not counted: the model's idle noise, with the offsets and "
                 "ripple that the transistor benches measure at the same corner, gives the squelch's pass rate "
                 "and the statistics of the decisions it passes, and the correlator's combinatorics turn them "
                 "into wake-ups a day. The squelch's margins are from its transistor bench with the noise from "
                 "`.noise`, an estimate.", "")

    def conditions(self):
        corners = self.config.corners
        supplies = [corner["vdd"] for corner in corners]
        temperatures = [corner["temp"] for corner in corners]
        self.say("## Operating conditions", "",
                 f"The receiver works from {number(min(supplies))} to {number(max(supplies))} V over "
                 f"{number(min(temperatures))} to {number(max(temperatures))} C. Its input is 500 kb/s FSK with "
                 "tones at 30 MHz (0) and 40 MHz (1) around a 35 MHz carrier, at -45 dBm available from a 50 ohm "
                 "source, which is 3.56 mV peak open circuit. Frames open with the preamble 10101010 and carry "
                 "eight DC-balanced bits, MSB first. The bit clock `clk_s` runs at 500 kHz and rises at a fixed "
                 "delay into each bit (1 us in the testbenches). The trim code is found once at 27 C and 1.8 V "
                 "and then held.", "",
                 "Every figure below was simulated at the following corners:", "")
        rows = []
        for corner in corners:
            passives = corner.get("res", "nominal")
            rows.append((corner["name"], corner["process"], number(corner["vdd"]), number(corner["temp"]),
                         passives if corner.get("cap", passives) == passives else f"{passives} R, {corner['cap']} C"))
        self.say(*markdown_table(["corner", "process", "supply (V)", "temperature (C)", "resistors and capacitors"],
                                 rows), "")
        self.say("Mismatch runs use fixed seeds at the typical corner, and each seed is retrimmed on its own "
                 "devices before it is judged.", "")

    def electrical(self, values, items, verdict, faults):
        rows, extra = characteristics(self.config, values, items, self.pending)
        self.say("## Electrical characteristics", "",
                 f"Each figure was made by {self.run} and is held to the limit that the Fielo specification "
                 "sets for it. Min and max are taken over the corners or seeds in the conditions column, and "
                 "typ is the typical corner (the mean for a row over seeds). A row marked extraction comes from "
                 "a testbench that holds the ILRO's capacitance-only extraction, with every other block as its "
                 "schematic. A schematic row has no drawn block in its testbench, and a logic row comes from the "
                 "SystemVerilog in Icarus or from its routed netlist.", "")
        table = []
        for row in rows:
            status = f"**{row.status}**" if row.status != "met" else row.status
            table.append((f"{row.about} (`{row.figure}`)", row.conditions, row.low, row.typical, row.high,
                          row.limit, row.unit, row.netlist, self.run, status))
        self.say(*markdown_table(["parameter", "conditions", "min", "typ", "max", "limit", "unit", "netlist", "run",
                                  "status"], table), "")
        for row in rows:
            if row.gaps:
                self.lack(f"values of `{row.figure}` ({row.gaps})")
        for name in extra:
            self.lack(f"row {name}, judged in the run, is not in the configuration")
        unmet = [row for row in rows if row.status not in ("met", "met, stretch row")]
        if unmet:
            self.say("Rows not met, not built or still open:", "")
            self.say(*[f"- `{row.name}` ({row.status}): {row.reason or 'no reason recorded'}." for row in unmet])
            self.say("")
        caught = [item for item in faults if item.get("status") == "pass"]
        self.say(f"The run's verdict was {verdict}, and it caught {len(caught)} of {len(faults)} planted faults.", "")

    def power(self, spec_folder, typical):
        self.say("## Power", "")
        log = spec_folder / "rx_frame" / typical["name"] / "command.log"
        try:
            blocks, figures = block_currents(log)
        except DatasheetError as error:
            self.say(self.lack(str(error)), "")
            return
        vdd = typical["vdd"]
        rows = []
        for label, cell, current in blocks:
            if current is None:
                rows.append((label, f"`{cell}`", self.lack(f"{label} current in {self.where(log)}"), "-"))
            else:
                rows.append((label, f"`{cell}`", number(current), number(current * vdd)))
        total = figures.get("idd_ua")
        if total is None:
            rows.append(("**total**", "", self.lack(f"idd_ua in {self.where(log)}"), "-"))
        else:
            rows.append(("**total**", "", number(total), number(total * vdd)))
        self.say(f"Each block's supply current was read through its own meter while the whole receiver decoded "
                 f"the frame at {typical['name']} ({number(vdd)} V, {number(typical['temp'])} C), in "
                 f"{self.run} (ILRO extraction, every other block schematic, `{self.where(log)}`). The logic's "
                 "figure is the estimate that the run adds (`idd_logic_estimate_ua`), not a simulation of the "
                 "logic.", "")
        self.say(*markdown_table(["block", "cell", "current (uA)", f"power at {number(vdd)} V (uW)"], rows), "")
        unmetered = figures.get("idd_unmetered_ua")
        if unmetered is not None:
            self.say(f"Current outside the meters was {unmetered:.2g} uA.", "")

        flows = sorted((spec_folder / "logic_flow").glob("*/command.log"))
        flow = read_figures(flows[0]) if flows else {}
        if "idd_ua" in flow:
            self.say(f"The OpenROAD flow's power report in {self.run} gives {flow['idd_ua']:.3g} uA for the routed "
                     f"logic at its typical corner (`{self.where(flows[0])}`).", "")
        else:
            self.say("The logic's current from the OpenROAD flow's power report: not in this run.", "")

    def area(self):
        self.say("## Area", "")
        gds = self.build / "cells" / "fielo_ilro" / "flat.gds"
        try:
            left, bottom, right, top = gds_bbox(gds)
        except DatasheetError as error:
            self.say(self.lack(f"the ILRO's layout ({error})"), "")
            return
        width, height = right - left, top - bottom
        self.say(f"The ILRO's bounding box is {width:.2f} um x {height:.2f} um, {width * height:.0f} um2. The "
                 f"figure is read from the layout that {self.run} extracted (`{self.where(gds)}`). It is "
                 "reported only, and the specification sets no limit on it.", "")
        undrawn = [cell for cell in self.config.cells if cell not in self.config.drawn]
        if undrawn:
            self.say(f"The other {len(undrawn)} blocks ({', '.join(f'`{cell}`' for cell in undrawn)}) are not "
                     "drawn yet, so the macro has no area figure.", "")

    def trim(self, spec_folder):
        width = count_width(self.root / "rtl" / "fielo_count.sv")
        self.say(
            "## Trim procedure", "",
            "Every die is trimmed once at 27 C and 1.8 V, and the code is then held on `t[3:0]`. The ILRO is "
            "counted through `fielo_count`: with `test_en` high, the ring's count output runs the counter, which "
            "counts its rising edges while `gate` is high. The gate reaches the count domain through two flops, "
            f"and the count starts again from zero each time the gate rises. After the gate falls, a {width}-bit "
            "shift register takes the count and puts it out on `sdo`, MSB first. The frequency is the count "
            "divided by the 20 us gate, so one count is 50 kHz.", "",
            "The tester searches the code as the testbenches do. It sets the bits one at a time from t3 down, "
            "starting at 1000, and keeps each bit if the frequency stays at or below 35 MHz. It then counts the "
            "next code up and keeps whichever of the two is nearer 35 MHz.", "")
        rows = [
            ("1", "power-up", "Raise `test_en` and assert `rst_n` once."),
            ("2", "each code", "Set `t[3:0]` (t3 is the MSB)."),
            ("3", "count", "Raise `gate` for exactly 20 us with `sclk` running, so that at least one rising "
                           "`sclk` edge sees `gate` high, then lower it."),
            ("4", "load", "The count loads on the third rising `sclk` edge that sees `gate` low."),
            ("5", "read", f"The MSB is on `sdo` after that edge, and each of the next {width - 1} rising edges "
                          "brings the next bit."),
            ("6", "next code", "Set the next code and raise `gate` again once the count has loaded. The shift "
                               "register holds the count while the new gate counts, and no reset is needed."),
        ]
        self.say(*markdown_table(["step", "phase", "action"], rows), "")
        self.say("`ilro_count` runs exactly this for two codes after one reset, with a 5 MHz `sclk`, and holds "
                 "the second count to ngspice's frequency (binding row 6 of the Fielo specification).", "")
        readings = self.count_example(spec_folder)

        sweeps, missing = trim_sweeps(spec_folder, [corner["name"] for corner in self.config.corners])
        for item in missing:
            self.say(self.lack(item), "")
        rows = []
        for corner, (codes, kept, frequency) in sweeps.items():
            if kept is None or frequency is None:
                rows.append((corner, self.lack(f"trim_code or trim_freq_mhz of ilro_trim at {corner}"), "-", "-"))
                continue
            steps = [codes[code] - codes[code - 1] for code in range(1, 16)]
            rows.append((corner, f"{int(kept):04b}", f"{frequency:.2f}", f"{min(steps):.2f} to {max(steps):.2f}"))
        if rows:
            self.say(f"The search in {self.run} (ILRO extraction, `ilro_trim`) kept these codes:", "")
            self.say(*markdown_table(["corner", "code kept", "f (MHz)", "step between codes (MHz)"], rows), "")
            self.say(self.settling_note(sweeps, readings), "")

    def count_example(self, spec_folder):
        """Says what ilro_count read at the typical corner, and returns its two readings, or None."""
        log = spec_folder / "ilro_count" / typical_corner(self.config)["name"] / "command.log"
        try:
            figures = read_figures(log)
            readings = [(int(figures[f"count_code_{index}"]), int(figures[f"count_{index}"]),
                         figures[f"count_freq_{index}_mhz"], figures[f"spice_freq_{index}_mhz"]) for index in (1, 2)]
        except (DatasheetError, KeyError) as error:
            self.say(self.lack(f"the counts of ilro_count ({error})"), "")
            return None
        first, second = readings
        self.say(f"For example, in {self.run} at the typical corner (ILRO extraction) the counter read "
                 f"{first[1]} at code {first[0]:04b}, which is {first[2]:.2f} MHz against ngspice's "
                 f"{first[3]:.2f} MHz, and {second[1]} at {second[0]:04b} ({second[2]:.2f} MHz against "
                 f"{second[3]:.2f} MHz).", "")
        return readings

    def settling_note(self, sweeps, readings):
        """The kept codes' frequencies against a tester's count, with ilro_trim's kept code at typical beside
        ilro_count's count of its own searched code, the same code where both searches agree."""
        typical = typical_corner(self.config)["name"]
        example = ""
        if typical in sweeps and readings:
            _, kept, frequency = sweeps[typical]
            code, _, counted, _ = readings[0]
            if code == kept and frequency is not None:
                example = (f" (at {typical}, {frequency:.2f} MHz against the counter's {counted:.2f} MHz at code "
                           f"{code:04b})")
            else:
                kept_text = "no code" if kept is None else f"{int(kept):04b}"
                self.lack(f"the settling example: ilro_count searched code {code:04b} at {typical}, ilro_trim "
                          f"kept {kept_text}")
        return ("The ILRO testbench reads each code 0.25 to 0.7 us after the ring starts, before it has settled, "
                "with its injection input held by 5 kohm. Its frequencies run above a tester's 20 us count"
                f"{example}, so a tester can keep a neighbouring code.")

    def curves(self, spec_folder, pictures):
        self.say("## Curves", "")
        corners = [corner["name"] for corner in self.config.corners]
        note = f"Generated by fielo.datasheet from {self.run}"

        curves = self.each_corner(fe_gain, spec_folder / "fe_ac")
        if curves:
            plot_fe_gain(curves, pictures / "fe_gain.png", f"{self.run}, schematic", note)
            self.say("![Front-end gain](datasheet/fe_gain.png)", "",
                     f"Front-end gain against frequency at each corner, loaded by the ILRO, from the 50 ohm source's "
                     f"open-circuit voltage to the ring's input. Source: {self.run}, `fe_ac` (the front end's "
                     "schematic with the ILRO's extraction as its load), the sweep it wrote in each corner's run "
                     "folder.", "")
        self.lock_range(pictures)

        sweeps, _ = trim_sweeps(spec_folder, corners)
        if sweeps:
            plot_trim(sweeps, pictures / "trim.png", f"{self.run}, extraction", note)
            groups = coinciding(sweeps)
            same = ""
            if groups:
                same = (" The sweeps of " + ", and of ".join(" and ".join(group) for group in groups)
                        + " are the same, because the search runs at 27 C and 1.8 V on the corner's process, "
                        "so their lines lie on each other.")
            self.say("![ILRO trim](datasheet/trim.png)", "",
                     f"ILRO frequency against trim code at each corner at 27 C and 1.8 V (ILRO testbench, read "
                     f"before the ring settles), with the step between "
                     f"neighbouring codes below and the kept code circled.{same} Source: {self.run}, ILRO "
                     "extraction, `freq_code_0` to `freq_code_15` in each corner's `ilro_trim` log.", "")
        else:
            self.say(self.lack("the trim sweep (ilro_trim's freq_code_0..15 at every corner)"), "")

        curves = self.each_corner(vco_points, spec_folder / "vco_tune")
        if curves:
            plot_vco(curves, pictures / "vco.png", f"{self.run}, extraction", note)
            self.say("![VCO tuning](datasheet/vco.png)", "",
                     f"VCO frequency against vctrl with the trim code held, and the point at vref (x). Source: "
                     f"{self.run}, `vco_tune` (its testbench holds the ILRO's extraction for the trim search, and "
                     "the VCO is its schematic), the points printed in each corner's ngspice log.", "")

        frame = spec_folder / "rx_frame" / "tt" / "rx_frame.txt"
        sent = re.search(r"FRAME=([01]+)", self.config.benches.get("rx_frame", {}).get("command", ""))
        sent = f"the frame {sent.group(1)}" if sent else "its frame"
        try:
            plot_frame(frame, pictures / "frame.png", f"{self.run}, extraction", note)
            self.say("![Decoded frame](datasheet/frame.png)", "",
                     f"The preamble and {sent} at -45 dBm at tt, with vctrl and its average above, and the bit "
                     f"clock, the decisions, settle and wake below. Source: {self.run}, whole receiver with the "
                     f"ILRO's extraction, `{self.where(frame)}`.", "")
        except measure.MeasureError as error:
            self.say(self.lack(f"the decoded frame ({error})"), "")

        layout = self.out / "ilro_layout.png"
        if layout.is_file():
            self.say("![ILRO layout](ilro_layout.png)", "",
                     "The ILRO as drawn in Magic from the kit's device generators, the tail mirror's 35 units in a "
                     "common-centroid array with dummies. The picture is made by the layout's own script from the "
                     "same drawing, not by this run.", "")
        else:
            self.say(self.lack(f"the layout picture {layout.name} beside the datasheet"), "")
        self.bit_errors(pictures)

    def each_corner(self, read, folder):
        """read(the run folder) at every corner, with each corner it fails at listed as missing."""
        found = {}
        for corner in (corner["name"] for corner in self.config.corners):
            try:
                found[corner] = read(folder / corner)
            except DatasheetError as error:
                self.say(self.lack(str(error)), "")
        return found

    def recorded(self, heading):
        """One section of the recorded curves, or None with the gap listed."""
        try:
            target, minutes, date, revision, figures, failed = recorded_section(self.root / CURVES, heading)
        except DatasheetError as error:
            self.say(self.lack(f"the recorded curves' section {heading!r} ({error})"), "")
            return None
        run = f"`make {target}` on {date}" + (f" at {revision}" if revision else "")
        if failed:
            self.say(f"In {run}, these runs printed no figures and are left out: {', '.join(failed)}.", "")
        corners = [corner["name"] for corner in self.config.corners]
        for bench, values in figures.items():
            absent = [corner for corner in corners if corner not in values]
            if absent:
                self.say(f"{run} has no `{bench}` figures at {', '.join(absent)}.", "")
        return run, figures

    def lock_range(self, pictures):
        try:
            target, _, date, revision, _, _ = recorded_section(self.root / CURVES, "Lock range against amplitude")
            curves, failed = lock_table(self.root / CURVES)
        except DatasheetError as error:
            self.say(self.lack(f"the recorded lock range ({error})"), "")
        else:
            run = f"`make {target}` on {date}" + (f" at {revision}" if revision else "")
            plot_lock_range(curves, pictures / "lock_range.png", "extraction", f"Generated by fielo.datasheet from {run}")
            misses = "".join(f" The sweep could not read the range at {corner} and {millivolts} mV, where the tone "
                             "stopped the ring, so that point is left out." for corner, millivolts in failed)
            self.say("![ILRO lock range](datasheet/lock_range.png)", "",
                     "Lowest and highest tone frequency that the ILRO holds lock to, against the source amplitude "
                     "behind 5 kohm (the ring's input sees 0.99 of it at 35 MHz), with the trim code held at each "
                     "corner. The tones are dashed and the 150 mV of the lock row is dotted." + misses +
                     f" Source: {run} (Recorded curves, Lock range against amplitude), the ILRO's extraction under a "
                     "slowly swept tone.", "")

    def bit_errors(self, pictures):
        found = self.recorded("Bit errors on the model")
        if not found:
            return
        run, figures = found
        note = f"Generated by fielo.datasheet from {run}"
        values = figures.get("ber", {})
        try:
            curves = {corner: error_points(corner_values) for corner, corner_values in values.items()}
        except DatasheetError as error:
            curves = {}
            self.say(self.lack(f"bit-error points ({error})"), "")
        if curves:
            plot_errors(curves, pictures / "ber.png", "model, noise estimate", note)
            self.say("![Bit errors](datasheet/ber.png)", "",
                     "Bit-error ratio of random DC-balanced bits after the preamble against the available input "
                     "power. These are model figures. The model takes its parameters from the block testbenches "
                     "at each corner (schematic, with the ILRO's extraction), and its noise is an estimate scaled "
                     f"from the front end's .noise. Source: {run} (Recorded curves, Bit errors on the model).", "")
        self.idle_table(run, values)

    def idle_table(self, run, values):
        rows = []
        for corner, figures in values.items():
            cases = [match for match in map(IDLE_CASE.match, figures) if match]
            for match in sorted(cases, key=lambda case: (int(case.group(1)), signed_millivolts(case.group(2)))):
                key = match.group(0)
                stem = key[:-len("_woke")]
                free = f"{int(match.group(1)) / 10:.1f}"
                offset = match.group(2).replace("minus", "-").replace("plus", "+").replace("mv", "")
                rows.append((corner, free, offset, f"{figures.get(stem + '_false_wakes', float('nan')):.0f}",
                             "yes" if figures[key] else "no",
                             f"{figures.get(stem + '_first_margin_mv', float('nan')):.1f}",
                             f"{figures.get(stem + '_frame_margin_mv', float('nan')):.1f}"))
        if not rows:
            self.say(self.lack("the long-idle figures (idle_*_woke)"), "")
            return
        self.say("### Long idle", "",
                 "With no signal the ring runs free, the loop follows it and the average settles onto vctrl, so "
                 "the slicer decides on noise. In these runs a 35 MHz tone stops, 1 ms of noise follows, and the "
                 "preamble and wake code then arrive at -45 dBm. The ring runs free at the ends of its drift budget "
                 "(30.5 and 39.5 MHz) and at 35 +/- 1.2 MHz (about the largest drift measured with the held code), "
                 "and the slicer's offset is set to -20, 0 and +20 mV. The decisions go through the correlator at "
                 "its default pins, and count only while the squelch's carrier is high. A false wake is a wake "
                 "anywhere but on the wake code's last bit. The margins are the decision's distance from the "
                 "threshold on the right side, for the first preamble bit and the worst of the 16. Model figures "
                 f"with the noise estimate, from {run}.", "",
                 "Note that in idle about half the decisions are 1 when the slicer's offset is within a few mV of "
                 "zero, so a 1 ms run cannot show a rate of false wakes. The squelch keeps those decisions from "
                 "the correlator, and the model bench bounds the rate (rows false_wakes_day_worst and "
                 "false_wakes_day_default). After a long idle the first preamble bit carries the ring's drift, and "
                 "at 39.5 MHz with -20 mV of offset it can be decided wrong, which still leaves a run of seven "
                 "alternating bits.", "")
        self.say(*markdown_table(["Corner", "Free-running (MHz)", "Offset (mV)", "False wakes", "Woke",
                                  "First bit (mV)", "Worst bit (mV)"], rows), "")

    def open_items(self):
        own = [(key, reason) for key, reason in self.pending if ":" not in key]
        if not own:
            return
        self.say("## Open items", "",
                 "The project's pending list holds these items besides the rows above. None of them is in the "
                 "table, and each stands until it is made or mended:", "")
        self.say(*[f"- `{key}`: {reason}." for key, reason in own])
        self.say("")


def shown_folder(build):
    """The run folder as the run's own clone names it, never a path of the machine that made it."""
    parts = Path(build).parts
    if "build" in parts:
        return str(Path(*parts[len(parts) - 1 - parts[::-1].index("build"):]))
    return Path(build).name


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("build", help="a finished signoff run folder, such as build/signoff/fielo")
    parser.add_argument("--run", required=True, help='the run\'s name, such as "CI 2b7ccc2"')
    parser.add_argument("--out", default="doc", help="folder for datasheet.md and datasheet/*.png")
    args = parser.parse_args(argv)
    command = f'python3 -m fielo.datasheet {shown_folder(args.build)} --run "{args.run}" --out {args.out}'
    sheet = Datasheet(args.build, args.run, args.out)
    try:
        sheet.write(command)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for item in sheet.missing:
        print(f"datasheet: missing {item}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
