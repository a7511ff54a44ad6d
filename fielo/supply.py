"""Each block's share of the supply current, through a 0 V meter in the run's copy of the cells.

BSIM4's id is not the terminal current of a device that conducts both ways (dynamic
nodes that return charge to the supply), so summing device currents overcounts. A
meter between a cell's vdd port and its devices, as ngspice's .probe inserts at the
top level, reads the block's current exactly and is a wire to the circuit.
"""

from .measure import MeasureError

SUPPLY = "vdd"
METER = "vsupply_meter"
INNER = "supply_meter_node"


def metered(cells_text):
    """The cell netlist with a 0 V meter from each subcircuit's vdd port to its devices."""
    lines = []
    inside = False
    for raw in cells_text.splitlines():
        words = raw.split("$")[0].split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            inside = SUPPLY in ports
            lines.append(raw)
            if inside:
                lines.append(f"{METER} {SUPPLY} {INNER} 0")
            continue
        if head == ".ends":
            inside = False
            lines.append(raw)
            continue
        if inside and words and not head.startswith(("*", ".")):
            first = 0 if head == "+" else 1
            words = words[:first] + [INNER if word.lower() == SUPPLY else word for word in words[first:]]
            lines.append(" ".join(words))
            continue
        lines.append(raw)
    return "\n".join(lines) + "\n"


def blocks(top_text, cells_text, top="fielo_rx", prefix="xrx"):
    """The meter of each block instance of the top that takes its supply from vdd."""
    cells = {}
    for raw in cells_text.splitlines():
        words = raw.split()
        if words and words[0].lower() == ".subckt":
            cells[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    result = {}
    cell = None
    found_top = False
    for raw in top_text.splitlines():
        words = raw.split("$")[0].split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            cell = words[1].lower()
            found_top = found_top or cell == top
            continue
        if head == ".ends":
            cell = None
            continue
        if cell != top or not head.startswith("x"):
            continue
        master = words[-1].lower()
        if master not in cells:
            raise MeasureError(f"{head} instantiates {master}, which the cell netlist lacks")
        ports = cells[master]
        if SUPPLY not in ports:
            continue
        pins = [word.lower() for word in words[1:-1]]
        if len(pins) != len(ports) or pins[ports.index(SUPPLY)] != SUPPLY:
            raise MeasureError(f"{head} does not take its supply from {SUPPLY}")
        result[head] = f"v.{prefix}.{head}.{METER}#branch"
    if not found_top:
        raise MeasureError(f"no subcircuit {top} in the top netlist")
    if not result:
        raise MeasureError(f"{top} has no block on {SUPPLY}")
    return result


def save_lines(found):
    return "\n".join(f".save {vector}" for vector in found.values())


def measure_lines(found, start, stop):
    """Control lines that print idd_BLOCK_ua for each block and the unmetered rest."""
    lines = []
    names = []
    for instance, vector in found.items():
        name = f"idd_{instance[1:]}_ua"
        lines.append(f"meas tran {name}_avg avg {vector} from={start} to={stop}")
        lines.append(f"let {name} = 1e6*{name}_avg")
        lines.append(f'echo "{name} = $&{name}"')
        names.append(name)
    lines.append(f"meas tran supply_total avg i(vdd) from={start} to={stop}")
    lines.append(f"let idd_unmetered_ua = -1e6*supply_total - ({' + '.join(names)})")
    lines.append('echo "idd_unmetered_ua = $&idd_unmetered_ua"')
    return "\n".join(lines)
