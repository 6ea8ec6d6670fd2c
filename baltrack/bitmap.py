"""Reads the bit map table from doc/bit_map.md."""

import re

DATA = [f"data{i}" for i in range(8)]
EDGE = [f"edge{i}" for i in range(8)]


class BitMapError(ValueError):
    pass


def read(path):
    """Frame position of every output line: data lines their bit, edge lines the bit their crossing follows."""
    with open(path) as handle:
        text = handle.read()
    positions = {}
    in_table = False
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[:2] == ["line", "position"]:
            in_table = True
            continue
        if not in_table:
            continue
        if not line.startswith("|"):
            break
        if set(cells[0]) <= set("-: "):
            continue
        name = cells[0].strip("`")
        if not re.fullmatch(r"(data|edge)[0-7]", name) or not re.fullmatch(r"[0-7]", cells[1]):
            raise BitMapError(f"{path}: unparsed bit map row {line!r}")
        if name in positions:
            raise BitMapError(f"{path}: {name} appears twice")
        positions[name] = int(cells[1])
    missing = [n for n in DATA + EDGE if n not in positions]
    if missing:
        raise BitMapError(f"{path}: no row for {', '.join(missing)}")
    if sorted(positions[n] for n in DATA) != list(range(8)):
        raise BitMapError(f"{path}: data lines must take each position once")
    if sorted(positions[n] for n in EDGE) != list(range(8)):
        raise BitMapError(f"{path}: edge lines must take each position once")
    return positions
