#!/usr/bin/env python3
"""Worst device voltages of one block instance over ngspice transients.

The instance is flattened from the subcircuits that the deck includes from
spice/, and every npn13G2 and sg13_lv device inside it is read from the
binary raw files: the largest VCE, the smallest VCE once the clocks have
run for a nanosecond, the largest of |VGS|, |VGD| and |VDS|, and the smallest
drain-source voltage of the tails (NMOS gated by vbn).
"""
import argparse
import os
import sys

import numpy as np

HBT = "npn13g2"
LV = ("sg13_lv_nmos", "sg13_lv_pmos")
SETTLE = 1e-9


def logical_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip().lower()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line.strip())
    return lines


def read_subcircuits(deck):
    folder = os.path.dirname(os.path.abspath(deck))
    subcircuits = {}
    for line in logical_lines(deck):
        if not line.startswith(".include"):
            continue
        name = line.split()[1].strip("'\"")
        path = os.path.normpath(os.path.join(folder, name))
        if os.sep + "spice" + os.sep not in path:
            continue
        current = None
        for entry in logical_lines(path):
            words = entry.split()
            if words[0] == ".subckt":
                current = {"ports": words[2:], "devices": []}
                subcircuits[words[1]] = current
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0].startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                current["devices"].append((words[0], nodes[:-1], nodes[-1]))
    return subcircuits


def flatten(subcircuits, model, path, connections, devices):
    definition = subcircuits[model]
    mapping = dict(zip(definition["ports"], connections))

    def resolve(node):
        if node in mapping:
            return mapping[node]
        return f"{path}.{node}"

    for name, nodes, child in definition["devices"]:
        nodes = [resolve(node) for node in nodes]
        if child in subcircuits:
            flatten(subcircuits, child, f"{path}.{name}", nodes, devices)
        elif child == HBT or child in LV:
            devices.append((f"{path}.{name}", child, nodes))


def top_instance(deck, instance):
    for line in logical_lines(deck):
        words = line.split()
        if words[0] == instance:
            nodes = [word for word in words[1:] if "=" not in word]
            return nodes[:-1], nodes[-1]
    sys.exit(f"{deck}: no instance {instance}")


def read_raw(path):
    with open(path, "rb") as handle:
        content = handle.read()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        sys.exit(f"{path}: not a binary raw file")
    header = content[:marker].decode()
    points = int(header.split("No. Points:")[1].split()[0])
    listing = header.split("Variables:\n")[1].strip().split("\n")
    names = [entry.split()[1].lower() for entry in listing]
    data = np.frombuffer(content[marker + 8:], dtype=np.float64)
    if data.size != points * len(names):
        sys.exit(f"{path}: {data.size} values for {points} x {len(names)}")
    data = data.reshape(points, len(names))
    return {name: data[:, index] for index, name in enumerate(names)}


def voltage(raw, node):
    if node in ("0", "gnd"):
        return 0.0
    key = f"v({node})"
    if key not in raw:
        sys.exit(f"no vector {key}")
    return raw[key]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("instance")
    parser.add_argument("raws", nargs="+")
    args = parser.parse_args()

    subcircuits = read_subcircuits(args.deck)
    nodes, model = top_instance(args.deck, args.instance.lower())
    devices = []
    flatten(subcircuits, model, args.instance.lower(), nodes, devices)
    hbts = [device for device in devices if device[1] == HBT]
    mos = [device for device in devices if device[1] in LV]
    if not hbts:
        sys.exit("no npn13G2 found in the instance")

    vce_max = (-np.inf, "")
    vce_min = (np.inf, "")
    lv_max = (-np.inf, "")
    tail_min = (np.inf, "")
    for path in args.raws:
        raw = read_raw(path)
        running = raw["time"] > SETTLE
        for name, _, (collector, base, emitter, _) in hbts:
            vce = voltage(raw, collector) - voltage(raw, emitter)
            vce_max = max(vce_max, (float(np.max(vce)), name))
            vce_min = min(vce_min, (float(np.min(vce[running])), name))
        for name, _, (drain, gate, source, _) in mos:
            vd, vg, vs = (voltage(raw, node) for node in (drain, gate, source))
            worst = max(float(np.max(np.abs(vg - vs))),
                        float(np.max(np.abs(vg - vd))),
                        float(np.max(np.abs(vd - vs))))
            lv_max = max(lv_max, (worst, name))
            if gate.endswith("vbn"):
                tail_min = min(tail_min, (float(np.min(vd - vs)), name))

    print(f"# {len(hbts)} npn13G2 and {len(mos)} sg13_lv devices")
    print(f"# largest VCE in {vce_max[1]}, smallest in {vce_min[1]}")
    print(f"# largest sg13_lv voltage in {lv_max[1]}, "
          f"smallest tail voltage in {tail_min[1]}")
    print(f"demux_hbt_vce_max_v = {vce_max[0]:.3f}")
    print(f"demux_hbt_vce_min_v = {vce_min[0]:.3f}")
    print(f"demux_lv_max_v = {lv_max[0]:.3f}")
    print(f"demux_tail_v_min = {tail_min[0]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
