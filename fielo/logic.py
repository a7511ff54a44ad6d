"""Runs the logic's Icarus benches and prints their figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/fielo_wake.sv", "rtl/fielo_count.sv", "rtl/fielo_logic.sv"]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(.*)$")
NUMBER = re.compile(r"^-?[0-9]+$")


class LogicError(RuntimeError):
    pass


class Bench:
    def __init__(self, top, figures):
        self.top = top
        self.figures = figures

    @property
    def sources(self):
        return [f"benches/{self.top}.sv"] + RTL


BENCHES = {
    "tb": Bench("logic_tb", ["checks", "failures"]),
    "reset": Bench("logic_reset", ["x_outputs"]),
}


def figures(log, names):
    """The named figures in a bench's log, each printed exactly once as a whole number."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match is None or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise LogicError(f"figure {name} is printed twice")
        if not NUMBER.match(value.strip()):
            raise LogicError(f"figure {name} is not a whole number: {value.strip()!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"no figure {', '.join(missing)} in the log")
    return found


def run(bench, workdir, root=ROOT, timeout=300):
    """Compiles and runs one bench in workdir, keeping both logs there."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / f"{bench.top}.vvp"
    sources = [str(root / source) for source in bench.sources]

    compile_log = workdir / f"{bench.top}.compile.log"
    with open(compile_log, "w") as log_file:
        command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", bench.top, "-o", str(image)] + sources
        result = subprocess.run(command, stdout=log_file, stderr=subprocess.STDOUT, timeout=timeout)
    if result.returncode != 0:
        raise LogicError(f"iverilog exited {result.returncode}; see {compile_log}")

    log_path = workdir / f"{bench.top}.log"
    with open(log_path, "w") as log_file:
        result = subprocess.run(["vvp", "-n", str(image)], cwd=workdir, stdout=log_file,
                                stderr=subprocess.STDOUT, timeout=timeout)
    if result.returncode != 0:
        raise LogicError(f"vvp exited {result.returncode}; see {log_path}")
    return figures(log_path.read_text(errors="replace"), bench.figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--timeout", type=float, default=300, help="seconds for each of iverilog and vvp")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("--dir is not given and SIGNOFF_DIR is not set")

    try:
        found = run(BENCHES[args.bench], args.dir, timeout=args.timeout)
    except (LogicError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
