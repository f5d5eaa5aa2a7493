"""Net names inside a listed cell, on the schematic or on the flat extracted netlist."""

import os


class NetError(RuntimeError):
    """A netlist that is missing or garbled, or a net that is not in it."""


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetError("a continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, [element lines])} of every .subckt in text, names lower-cased."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetError(f".subckt {words[1]} opens inside .subckt {current}")
            if len(words) < 2:
                raise NetError("a .subckt line without a name")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetError(".ends outside a .subckt")
            current = None
        elif current is not None and not keyword.startswith("."):
            found[current][1].append(line)
    if current is not None:
        raise NetError(f".subckt {current} has no .ends")
    return found


def element_nodes(line):
    """(instance name, nodes, subcircuit or model name or None) of one element line."""
    words = [word.lower() for word in line.split()]
    name = words[0]
    plain = [word for word in words[1:] if "=" not in word]
    kind = name[0]
    if kind == "x":
        if len(plain) < 2:
            raise NetError(f"instance {name} has no nodes")
        return name, plain[:-1], plain[-1]
    if kind == "m":
        return name, plain[:4], plain[4] if len(plain) > 4 else None
    if kind in "rcldvi":
        return name, plain[:2], None
    raise NetError(f"element {name} is of a kind this reader does not know")


def nodes_of(cells, cell):
    ports, lines = cells[cell]
    nodes = set(ports)
    for line in lines:
        nodes.update(element_nodes(line)[1])
    return nodes


def resolve(text, cell, path):
    """The ngspice path, inside an instance of cell, of the net written x1.x2.net.

    A flat extraction names the schematic net x1/x2/net as x1_x2_net, and the schematic keeps
    the hierarchy, so both are tried. A net in neither raises NetError, never a default.
    """
    cells = subcircuits(text)
    cell = cell.lower()
    if cell not in cells:
        raise NetError(f"no .subckt {cell} in the netlist")
    parts = path.lower().split(".")

    flat = "_".join(parts)
    if flat in nodes_of(cells, cell):
        return flat

    current, found = cell, []
    for index, part in enumerate(parts):
        if index == len(parts) - 1:
            if part not in nodes_of(cells, current):
                break
            return ".".join(found + [part])
        child = None
        for line in cells[current][1]:
            name, _, master = element_nodes(line)
            if name == part and master in cells:
                child = master
        if child is None:
            break
        found.append(part)
        current = child
    raise NetError(f"net {path} is not in .subckt {cell} (tried {flat} and the hierarchy)")


def read(path):
    if not path or not os.path.exists(path):
        raise NetError(f"{path}: no netlist")
    with open(path, errors="replace") as handle:
        text = handle.read()
    if not text.strip():
        raise NetError(f"{path}: empty netlist")
    return text


JUNCTION_KEYS = {"ad", "as", "pd", "ps"}


def require_listed(cells, names, path):
    """Fail unless each named kit cell is in the listed netlist with junction areas on every device.

    The kit's own SPICE of sky130_fd_sc_hd gives its devices no ad, as, pd or ps and its nets no
    wire, so a gate taken from it switches faster than its layout. The benches take every kit
    gate from its extracted layout, which signoff gives for a cell listed with parasitics = "c".
    """
    for name in sorted(names):
        if name not in cells:
            raise NetError(f"{path}: kit cell {name} is not in the listed netlist")
        for line in cells[name][1]:
            words = line.lower().split()
            if not any(word.startswith("sky130_fd_pr__") for word in words):
                continue
            keys = {word.split("=")[0] for word in words if "=" in word}
            if not JUNCTION_KEYS <= keys:
                raise NetError(f"{path}: device {words[0]} of kit cell {name} has no junction "
                               "areas, so the cell is not from its extracted layout")
