"""Each block's share of the supply current, summed over its devices on vdd."""

import re

from .measure import MeasureError

MOSFET = re.compile(r"sky130_fd_pr__([np])fet_01v8", re.IGNORECASE)
SUPPLY = "vdd"


def subcircuits(text):
    """Ports and devices on the supply of each subcircuit in a netlist.

    Returns {cell: (ports, [(instance, model, sign)])}. BSIM4's id is positive from
    source to drain in a PMOS and from drain to source in an NMOS, so sign turns it
    into current drawn from the supply.
    """
    found = {}
    cell = None
    for raw in text.splitlines():
        words = raw.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            cell = words[1].lower()
            found[cell] = ([word.lower() for word in words[2:] if "=" not in word], [])
            continue
        if head == ".ends":
            cell = None
            continue
        if cell is None or not head.startswith("x") or len(words) < 6:
            continue
        match = MOSFET.fullmatch(words[5])
        if not match:
            continue
        drain, source = words[1].lower(), words[3].lower()
        if (drain == SUPPLY) == (source == SUPPLY):
            continue
        pmos = match.group(1).lower() == "p"
        sign = 1 if (source == SUPPLY) == pmos else -1
        found[cell][1].append((head, words[5].lower(), sign))
    return found


def blocks(top_text, cells_text, top="fielo_rx", prefix="xrx"):
    """Vectors to sum for each block instance of the top: {instance: [(vector, sign)]}."""
    cells = subcircuits(cells_text)
    tops = subcircuits(top_text)
    if top not in tops:
        raise MeasureError(f"no subcircuit {top} in the top netlist")
    result = {}
    cell = None
    for raw in top_text.splitlines():
        words = raw.split("$")[0].split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            cell = words[1].lower()
            continue
        if head == ".ends":
            cell = None
            continue
        if cell != top or not head.startswith("x"):
            continue
        master = words[-1].lower()
        if master not in cells:
            raise MeasureError(f"{head} instantiates {master}, which the cell netlist lacks")
        ports, devices = cells[master]
        pins = [word.lower() for word in words[1:-1]]
        if SUPPLY not in ports:
            continue
        if len(pins) != len(ports) or pins[ports.index(SUPPLY)] != SUPPLY:
            raise MeasureError(f"{head} does not take its supply from {SUPPLY}")
        if not devices:
            raise MeasureError(f"{master} has no device on {SUPPLY} that can be read")
        result[head] = [(f"@m.{prefix}.{head}.{instance}.m{model}[id]", sign) for instance, model, sign in devices]
    if not result:
        raise MeasureError(f"{top} has no block on {SUPPLY}")
    return result


def save_lines(found):
    vectors = [vector for devices in found.values() for vector, _ in devices]
    return "\n".join(f".save {vector}" for vector in vectors)


def measure_lines(found, start, stop):
    """Control lines that print idd_BLOCK_ua for each block and the unassigned rest."""
    lines = []
    totals = []
    index = 0
    for instance, devices in found.items():
        terms = []
        for vector, sign in devices:
            index += 1
            lines.append(f"meas tran supply_{index} avg {vector} from={start} to={stop}")
            terms.append(f"{'+' if sign > 0 else '-'}supply_{index}")
        name = f"idd_{instance[1:]}_ua"
        lines.append(f"let {name} = 1e6*(0{''.join(terms)})")
        lines.append(f'echo "{name} = $&{name}"')
        totals.append(name)
    lines.append(f"meas tran supply_total avg i(vdd) from={start} to={stop}")
    lines.append(f"let idd_unassigned_ua = -1e6*supply_total - ({' + '.join(totals)})")
    lines.append('echo "idd_unassigned_ua = $&idd_unassigned_ua"')
    return "\n".join(lines)
