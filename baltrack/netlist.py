"""Flattens our SPICE hierarchy far enough to list every kit transistor with its nets."""

import re

HBT = {"npn13g2"}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}

# kit devices that carry no stress figure of their own
PASSIVE = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "cparasitic",
           "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv"}


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[$;]", raw)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def parse(text):
    """Subcircuit bodies and top-level lines, keyed by lower-case name.

    A subcircuit defined inside another is kept under its own name, so local
    definitions must not reuse a name.
    """
    subcircuits = {}
    top = []
    stack = []
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
            stack.append((words[1].lower(), [p.lower() for p in ports], []))
        elif keyword == ".ends":
            if not stack:
                raise NetlistError(".ends without .subckt")
            name, ports, body = stack.pop()
            if name in subcircuits:
                raise NetlistError(f"subcircuit {name} defined twice")
            subcircuits[name] = (ports, body)
        elif stack:
            stack[-1][2].append(line)
        else:
            top.append(line)
    if stack:
        raise NetlistError(f".subckt {stack[-1][0]} has no .ends")
    return subcircuits, top


def extracted_cells(text):
    """Cells that the sign-off's netlist gives as extracted, from their "* NAME, extracted by ..." headers."""
    names = []
    for line in text.splitlines():
        match = re.fullmatch(r"\*\s*(\w+),\s*extracted by \w+\s*", line)
        if match:
            names.append(match.group(1).lower())
    return names


def _instance(line):
    words = [w for w in line.split() if "=" not in w]
    return words[0].lower(), [w.lower() for w in words[1:-1]], words[-1].lower()


def devices(text, top_lines=None):
    """HBTs as (name, c, e) and MOS devices as (name, d, g, s), nets in ngspice's flat names."""
    subcircuits, top = parse(text)
    hbts, moses = [], []

    def walk(lines, prefix, nets):
        for line in lines:
            if not line.lower().startswith("x"):
                continue
            name, pins, model = _instance(line)
            flat = [nets.get(p, prefix + p) for p in pins]
            full = prefix + name
            if model in HBT:
                if len(flat) != 4:
                    raise NetlistError(f"{full}: npn13G2 needs four nets")
                hbts.append((full, flat[0], flat[2]))
            elif model in MOS:
                if len(flat) != 4:
                    raise NetlistError(f"{full}: {model} needs four nets")
                moses.append((full, flat[0], flat[1], flat[2]))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(flat):
                    raise NetlistError(f"{full}: {len(flat)} nets for {len(ports)} ports of {model}")
                walk(body, full + ".", dict(zip(ports, flat)))
            elif model not in PASSIVE:
                raise NetlistError(f"{full}: unknown device or subcircuit {model}")

    walk(top if top_lines is None else top_lines, "", {})
    return hbts, moses
