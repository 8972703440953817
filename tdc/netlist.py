# =============================================================================
# netlist.py  idle rail load of an extracted subcircuit
# =============================================================================

import re

from tdc.measure import MeasureError


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def subcircuit(text, name):
    """Ports and element lines of one subcircuit, continuation lines joined."""
    lines, ports, inside = [], None, False
    for raw_line in text.split("\n"):
        line = raw_line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:].strip()
            elif inside and ports is not None and not lines:
                ports += line[1:].split()
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if ports is not None:
                raise MeasureError(f"subcircuit {name} is defined twice")
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append(line)
    if ports is None:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    if inside:
        raise MeasureError(f"subcircuit {name} has no .ends")
    return ports, lines


def terminals(line):
    """Element name, its nets and the rest of the line (model and parameters)."""
    words = line.split()
    kind = words[0][0].lower()
    if kind in "cr":
        if len(words) < 4:
            raise MeasureError(f"two-terminal element without a value: {line}")
        return words[0], words[1:3], words[3:]
    if kind == "x":
        named = [index for index, word in enumerate(words) if "=" in word]
        model = (named[0] if named else len(words)) - 1
        if model < 2:
            raise MeasureError(f"subcircuit call without nets: {line}")
        return words[0], words[1:model], words[model:]
    raise MeasureError(f"element kind '{kind}' is not read here: {line}")


# -----------------------------------------------------------------------------
# Idle rail load
# -----------------------------------------------------------------------------
def rail_load(text, cell, rails, idle, name):
    """Every element of 'cell' that touches a rail, as a subcircuit of its own.

    'idle' maps a regular expression of an internal net name to the port that
    holds its idle level. A capacitor's far net, when no pattern matches, is
    any quiet net and goes to the last port of 'idle' order (ground). A device
    with a net of unknown idle level can't be placed, so it is an error.
    """
    ports, lines = subcircuit(text, cell)
    keep = set(rails) | set(idle.values())
    missing = [net for net in keep if net not in ports]
    if missing:
        raise MeasureError(f"{cell} has no port {', '.join(sorted(missing))}")
    quiet = list(idle.values())[-1]
    body, devices, capacitors, touched = [], {}, {}, 0
    for line in lines:
        element, nets, rest = terminals(line)
        if not set(nets) & set(rails):
            continue
        touched += 1
        placed = []
        for net in nets:
            if net in keep:
                placed.append(net)
                continue
            level = [port for pattern, port in idle.items() if re.search(pattern, net, re.IGNORECASE)]
            if level:
                placed.append(level[0])
            elif element[0].lower() == "c":
                placed.append(quiet)
            else:
                raise MeasureError(f"{element} of {cell} reaches net {net}, whose idle level is not known")

        # Capacitors between the same two nets add up. A transistor whose
        # drain, source and body sit on one net is a gate load alone, so
        # equal ones are one device with a multiplier.
        if element[0].lower() == "c":
            pair = tuple(sorted(placed))
            capacitors[pair] = capacitors.get(pair, 0.0) + value(rest[0], line)
        elif len(placed) == 4 and placed[0] == placed[2] == placed[3]:
            size = tuple(word for word in rest[1:] if word.split("=")[0].lower() in ("w", "l"))
            key = (tuple(placed), rest[0], size)
            devices[key] = devices.get(key, 0) + 1
        else:
            body.append(" ".join([element] + placed + rest))
    if touched == 0:
        raise MeasureError(f"no element of {cell} touches {', '.join(rails)}")
    for index, ((nets, model, size), count) in enumerate(devices.items()):
        body.append(" ".join([f"xload{index}", *nets, model, *size, f"m={count}"]))
    for index, (pair, farads) in enumerate(capacitors.items()):
        if pair[0] != pair[1]:
            body.append(f"cload{index} {pair[0]} {pair[1]} {farads:.6e}")
    order = list(rails) + [port for port in dict.fromkeys(idle.values()) if port not in rails]
    return "\n".join([f".subckt {name} {' '.join(order)}"] + body + [".ends", ""])


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6, "k": 1e3}


def value(text, line):
    """A SPICE number, with the usual scale suffixes."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk]?)[a-z]*", text.strip(), re.IGNORECASE)
    if not match:
        raise MeasureError(f"capacitor value '{text}' is not a number: {line}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2).lower(), 1.0)
