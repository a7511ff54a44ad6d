"""Runs one command bench: expands its deck, simulates it and prints its figures."""

import argparse
import importlib
import os
import re
import subprocess
import sys
from pathlib import Path

from . import supply
from .stimulus import expand_fsk, wake_pins

ROOT = Path.cwd()
INCLUDE = re.compile(r"^\*@include\s+(\S+)\s*$")
DEFAULTED = re.compile(r"@([A-Z][A-Z0-9_]*)=([^@\s]*)@")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^(Error|ERROR)\b|failed!$|simulation\(s\) aborted|doAnalyses: TRAN:\s+Timestep too small"
                   r"|Transient op started")


class BenchError(RuntimeError):
    pass


def expand(text, root=ROOT, depth=0):
    """Splices '*@include FILE' lines and makes '.include' paths absolute."""
    if depth > 4:
        raise BenchError("includes nested too deep")
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            path = root / match.group(1)
            if not path.is_file():
                raise BenchError(f"missing include {match.group(1)}")
            lines.append(expand(path.read_text(), root, depth + 1))
            continue
        parts = line.split()
        if len(parts) == 2 and parts[0].lower() == ".include" and not parts[1].startswith(("/", '"/')):
            line = f".include {root / parts[1].strip(chr(34))}"
        lines.append(line)
    return "\n".join(lines)


def compose(template, header, netlist, temp, vdd, root=ROOT, defines=None, lines=(), meter_dir=None):
    """The deck as ngspice runs it; defines fill @NAME@ and lines go in ahead of .control."""
    body = expand(template, root)
    defines = dict(defines or {})
    # the correlator's pins: the register defaults unless the run sets WAKE ('word=HEX length=N ...')
    if "@WAKE_PINS@" in body:
        body = body.replace("@WAKE_PINS@", wake_pins(defines.pop("WAKE", "")))
    for key, value in defines.items():
        with_default = re.compile(rf"@{key}=[^@\s]*@")
        if f"@{key}@" not in body and not with_default.search(body):
            raise BenchError(f"the deck has no placeholder @{key}@")
        body = with_default.sub(lambda _: value, body.replace(f"@{key}@", value))
    # '@NAME=VALUE@' keeps its VALUE where the run gives no NAME
    body = DEFAULTED.sub(lambda match: match.group(2), body)
    title, _, rest = body.partition("\n")
    if lines:
        control = re.search(r"^\.control\b", rest, re.MULTILINE | re.IGNORECASE)
        if control is None:
            raise BenchError("the deck has no .control section to put lines ahead of")
        rest = rest[:control.start()] + "\n".join(lines) + "\n" + rest[control.start():]
    rest = expand_fsk(rest)
    rest, netlist = expand_supply(rest, netlist, root, meter_dir)
    rest = rest.replace("@TEMP@", str(temp)).replace("@VDD@", str(vdd)).replace("@ROOT@", str(root))
    leftover = re.findall(r"@[A-Z_]+@", rest)
    if leftover:
        raise BenchError(f"unknown placeholders {sorted(set(leftover))}")
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}\n"


def expand_supply(text, netlist, root=ROOT, meter_dir=None):
    """Fills '@SUPPLY_SAVE@' and '@SUPPLY from=.. to=..@' with each block's metered current.

    Returns the text and the cell netlist to include: where the deck asks for block
    currents, a copy of the netlist with a 0 V meter in each cell's supply, in meter_dir.
    """
    measures = list(re.finditer(r"@SUPPLY\s+from=(\S+)\s+to=(\S+)@", text))
    if "@SUPPLY_SAVE@" not in text and not measures:
        return text, netlist
    if not Path(netlist).is_file():
        raise BenchError(f"no cell netlist {netlist}")
    if meter_dir is None:
        raise BenchError("block currents need a run folder for the metered netlist")
    cells = Path(netlist).read_text()
    try:
        found = supply.blocks((root / "ip" / "rx.spice").read_text(), cells)
    except ValueError as error:
        raise BenchError(str(error)) from None
    copy = Path(meter_dir) / "cells_metered.spice"
    copy.write_text(supply.metered(cells))
    text = text.replace("@SUPPLY_SAVE@", supply.save_lines(found))
    for match in measures:
        text = text.replace(match.group(0), supply.measure_lines(found, match.group(1), match.group(2)))
    return text, copy


def figures(log):
    """Figures echoed by the deck, in order; a later value of a name wins."""
    found = {}
    for line in log.splitlines():
        if ERROR.search(line.strip()):
            raise BenchError(f"ngspice: {line.strip()}")
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"figure {match.group(1)} is not a number: {match.group(2)}") from None
    return found


# A run that passes 80 minutes fails here, whatever signoff's own limit for it; the
# longest CI run takes about 30 (doc/run_times.md). Recorded sweeps give longer runs their own.
def run(name, workdir, header, netlist, temp, vdd, timeout=4800, defines=None, lines=(), post_name=None):
    template = ROOT / "benches" / f"{name}.sp"
    if not template.is_file():
        raise BenchError(f"no deck benches/{name}.sp")
    post_name = post_name or name
    try:
        post = importlib.import_module(f"fielo.post.{post_name}")
    except ModuleNotFoundError as missing:
        if missing.name != f"fielo.post.{post_name}" or post_name != name:
            raise
        post = None

    # A measurement module may fill its deck's placeholders, from constants or from a run of its
    # own before the deck's (prepare); the command line wins
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    prepared = post.prepare(workdir, header, netlist, temp, vdd) if hasattr(post, "prepare") else {}
    defines = {**getattr(post, "DEFINES", {}), **prepared, **(defines or {})}
    deck = workdir / f"{name}.sp"
    deck.write_text(compose(template.read_text(), header, netlist, temp, vdd, defines=defines, lines=lines,
                            meter_dir=workdir))
    for key, value in (defines or {}).items():
        os.environ[f"FIELO_{key}"] = value

    spiceinit = workdir / ".spiceinit"
    if not spiceinit.exists():
        # XSPICE instances drop trtol to 1 and double a transient unless xtrtol keeps it at 7
        spiceinit.write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
                             "set xtrtol=7\n")
    log_path = workdir / f"{name}.log"
    with open(log_path, "w") as log_file:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=log_file,
                                stderr=subprocess.STDOUT, text=True, timeout=timeout)
    log = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}; see {workdir / (name + '.log')}")

    found = figures(log)
    if post is not None:
        found.update(post.measure(workdir, found))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--temp", default=os.environ.get("SIGNOFF_TEMP"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--define", action="append", default=[], metavar="NAME=VALUE",
                        help="fill the deck's @NAME@ placeholder, and set FIELO_NAME for its measurement")
    parser.add_argument("--process-define", action="append", default=[], metavar="PROCESS:NAME=VALUE",
                        help="as --define, only where the corner's process (SIGNOFF_PROCESS) is PROCESS")
    parser.add_argument("--line", action="append", default=[], metavar="TEXT",
                        help="a netlist line for this run's copy of the deck, such as an .ic")
    parser.add_argument("--post", help="the measurement module under fielo.post, if not the bench's own")
    parser.add_argument("--minutes", type=float, default=80,
                        help="time-out of the ngspice run, in minutes of wall time")
    args = parser.parse_args(argv)
    for key in ("dir", "header", "netlist", "temp", "vdd"):
        if getattr(args, key) in (None, ""):
            parser.error(f"--{key} is not given and its SIGNOFF_ variable is not set")

    defines = {}
    items = list(args.define)
    for item in args.process_define:
        process, colon, define = item.partition(":")
        key, equals, _ = define.partition("=")
        if not colon or not process or not equals or not re.fullmatch(r"[A-Z][A-Z0-9_]*", key):
            parser.error(f"--process-define takes PROCESS:NAME=VALUE with NAME in capitals, not {item!r}")
        if process == os.environ.get("SIGNOFF_PROCESS"):
            items.append(define)
    for item in items:
        key, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"[A-Z][A-Z0-9_]*", key):
            parser.error(f"--define takes NAME=VALUE with NAME in capitals, not {item!r}")
        defines[key] = value
    try:
        found = run(args.bench, args.dir, args.header, args.netlist, args.temp, args.vdd,
                    timeout=args.minutes * 60, defines=defines, lines=args.line, post_name=args.post)
    except (BenchError, subprocess.TimeoutExpired, ValueError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
