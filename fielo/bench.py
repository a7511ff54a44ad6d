"""Runs one command bench: expands its deck, simulates it and prints its figures."""

import argparse
import importlib
import os
import re
import subprocess
import sys
from pathlib import Path

from .stimulus import expand_fsk

ROOT = Path.cwd()
INCLUDE = re.compile(r"^\*@include\s+(\S+)\s*$")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^(Error|ERROR)\b|failed!$|simulation\(s\) aborted|doAnalyses: TRAN:\s+Timestep too small")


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


def compose(template, header, netlist, temp, vdd, root=ROOT):
    body = expand(template, root)
    title, _, rest = body.partition("\n")
    rest = expand_fsk(rest)
    rest = rest.replace("@TEMP@", str(temp)).replace("@VDD@", str(vdd)).replace("@ROOT@", str(root))
    leftover = re.findall(r"@[A-Z_]+@", rest)
    if leftover:
        raise BenchError(f"unknown placeholders {sorted(set(leftover))}")
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}\n"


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


def run(name, workdir, header, netlist, temp, vdd, timeout=3600):
    template = ROOT / "benches" / f"{name}.sp"
    if not template.is_file():
        raise BenchError(f"no deck benches/{name}.sp")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    deck.write_text(compose(template.read_text(), header, netlist, temp, vdd))

    spiceinit = workdir / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\nset xtrtol=7\n")
    log_path = workdir / f"{name}.log"
    with open(log_path, "w") as log_file:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=log_file,
                                stderr=subprocess.STDOUT, text=True, timeout=timeout)
    log = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}; see {workdir / (name + '.log')}")

    found = figures(log)
    try:
        post = importlib.import_module(f"fielo.post.{name}")
    except ModuleNotFoundError as missing:
        if missing.name != f"fielo.post.{name}":
            raise
        post = None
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
    args = parser.parse_args(argv)
    for key in ("dir", "header", "netlist", "temp", "vdd"):
        if getattr(args, key) in (None, ""):
            parser.error(f"--{key} is not given and its SIGNOFF_ variable is not set")

    try:
        found = run(args.bench, args.dir, args.header, args.netlist, args.temp, args.vdd)
    except (BenchError, subprocess.TimeoutExpired, ValueError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
