"""Draws phase_interpolator (spice/phase_interpolator.sp) as GDS with the kit's cells and PCells."""

import os
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_PYTHON = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

KIT_CELLS = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]

# DAC cell weights in tail width (um), cell k and cell 31 - k equal
TAIL_WIDTHS = [7.49, 6.85, 6.32, 5.88, 5.50, 5.19, 4.92, 4.70, 4.51, 4.36, 4.23, 4.13, 4.05, 3.99, 3.95, 3.93]
TAIL_WIDTHS = TAIL_WIDTHS + TAIL_WIDTHS[::-1]


class Drawing:
    def __init__(self, top_name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top_name)
        self.kit = db.Layout()
        self.kit.read(KIT_CELLS)
        self.cells = {}
        self.plane_taps = []
        self.clear = []

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    # shapes
    def rect(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, name, x1, y1, x2, y2, width):
        """Straight wire between two points, ends extended by half the width."""
        half = width / 2
        self.rect(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def path(self, name, points, width):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.wire(name, x1, y1, x2, y2, width)

    def via(self, x, y, low, high, along="y"):
        """Via stack from metal low to metal high, with pads that meet the end-cap and area rules."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last):
            lower, upper, cut = METALS[level], METALS[level + 1], VIAS[level]
            if cut == "topvia1":
                self.rect(cut, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
                self.rect("m5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
                self.rect("tm1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
                continue
            self.rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            for metal in (lower, upper):
                # lone middle pads need 0.144 um2, end pads keep the 0.05 end cap along the wire
                if first < METALS.index(metal) < last:
                    self.rect(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
                elif along == "y":
                    self.rect(metal, x - 0.115, y - 0.2, x + 0.115, y + 0.2)
                else:
                    self.rect(metal, x - 0.2, y - 0.115, x + 0.2, y + 0.115)

    def via_block(self, x1, y1, x2, y2, low, high, plane=False):
        """Arrays of vias over a rectangle from metal low to metal high, for wires that carry supply current.
        With plane set, the Metal5 on top is a tap that the ground plane joins."""
        first, last = METALS.index(low), METALS.index(high)
        if plane:
            self.plane_taps.append((x1, y1, x2, y2))
        for metal in METALS[first:last + 1]:
            if metal == "tm1":
                grow = max(0.3, (1.64 - (x2 - x1)) / 2, (1.64 - (y2 - y1)) / 2)
                self.rect(metal, x1 - grow, y1 - grow, x2 + grow, y2 + grow)
            else:
                self.rect(metal, x1, y1, x2, y2)
        for cut in VIAS[first:last]:
            size, pitch, inset = (0.42, 0.84, 0.12) if cut == "topvia1" else (0.19, 0.41, 0.06)
            columns = max(1, int((x2 - x1 - 2 * inset - size) / pitch) + 1)
            rows = max(1, int((y2 - y1 - 2 * inset - size) / pitch) + 1)
            # arrays larger than 3 by 3 need wider spacing, so stay at three in one direction
            if columns > 3 and rows > 3:
                if rows <= columns:
                    rows = 3
                else:
                    columns = 3
            x0 = (x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2
            y0 = (y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2
            for i in range(columns):
                for j in range(rows):
                    self.rect(cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)

    def keep_clear(self, x1, y1, x2, y2):
        """Marks an area of clock wiring that the ground plane must leave open."""
        self.clear.append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, net, metal, x, y):
        number, _ = LAYERS[metal]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(net, db.DTrans(x, y)))

    # devices
    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def kit_cell(self, name):
        if name not in self.cells:
            cell = self.layout.create_cell(name + "_kit")
            cell.copy_tree(self.kit.cell(name))
            self.cells[name] = cell
        return self.cells[name]

    def place(self, cell, x, y, rotation=0, mirror=False):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, mirror, x, y)))

    def npn(self, x, y, nx=1, flip=False):
        """npn13G2 with emitter 0 at (x, y): the kit's cell for Nx=1, the PCell above that."""
        cell = self.kit_cell("npn13G2") if nx == 1 else self.pcell("npn13G2", {"Nx": nx})
        self.place(cell, x, y, 0, flip)
        centre = x + 0.925 * (nx - 1)
        sign = -1 if flip else 1
        collector = 1.13 if nx == 1 else 1.24
        return {"x": centre, "c": y + sign * collector, "b": y - sign * 1.14, "e": y,
                "left": x - 3.15, "right": x + 3.15 + 1.85 * (nx - 1)}

    def ring_ties(self, npn, flip=False):
        """Contacts and Metal1 on the two sides of an npn's p+ ring, the substrate tie and guard."""
        sign = -1 if flip else 1
        y1, y2 = npn["e"] + sign * -2.6, npn["e"] + sign * 3.0
        for x in (npn["left"] + 0.25, npn["right"] - 0.25):
            self.rect("m1", x - 0.15, min(y1, y2) - 0.1, x + 0.15, max(y1, y2) + 0.1)
            y = min(y1, y2)
            while y + 0.16 <= max(y1, y2):
                self.rect("cont", x - 0.08, y, x + 0.08, y + 0.16)
                y += 0.4

    def substrate_tie(self, x1, x2, y):
        """p+ Activ strip in the substrate from x1 to x2 centred on y, with contacts and
        Metal1 over it 0.4 um wide."""
        self.rect("activ", x1, y - 0.15, x2, y + 0.15)
        self.rect("psd", x1 - 0.1, y - 0.2, x2 + 0.1, y + 0.2)
        self.rect("m1", x1, y - 0.2, x2, y + 0.2)
        x = x1 + 0.15
        while x + 0.16 <= x2 - 0.07:
            self.rect("cont", x, y - 0.08, x + 0.16, y + 0.08)
            x += 0.6

    def rppd(self, x, y, w, l):
        """Upright rppd with its body from (x, y); returns the bottom and top pin centres."""
        self.place(self.pcell("rppd", {"w": f"{w}u", "l": f"{l}u"}), x, y)
        return (x + w / 2, y - 0.28), (x + w / 2, y + l + 0.28)

    def cmim(self, x, y, side):
        """Square MIM with its lower left corner at (x, y)."""
        self.place(self.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}), x, y)

    def mos_comb(self, kind, x, y, w, l, ng, source_width=0.3, drain_width=0.3):
        """MOS with its fingers joined: gate bar above (Metal1), sources to a bar below (Metal1),
        drains to a bar across the middle (Metal2). Returns the three bar heights and the x span."""
        self.mos(kind, x, y, w, l, ng)
        finger = w / ng
        pitch = l + 0.38
        strips = [x + 0.15 + k * pitch for k in range(ng + 1)]
        gates = [x + 0.34 + l / 2 + k * pitch for k in range(ng)]
        top = y + finger

        x1, x2 = gates[0] - max(l, 0.3) / 2, gates[-1] + max(l, 0.3) / 2
        self.rect("poly", x1, top + 0.1, x2, top + 0.52)
        self.rect("m1", x1, top + 0.2, x2, top + 0.5)
        contact = x1 + 0.07
        while contact + 0.16 <= x2 - 0.07 + 1e-6:
            self.rect("cont", contact, top + 0.27, contact + 0.16, top + 0.43)
            contact += 0.36

        bottom = y - 0.3 - source_width / 2
        for strip in strips[::2]:
            self.rect("m1", strip - 0.08, bottom, strip + 0.08, y + 0.3)
        self.wire("m1", strips[0], bottom, strips[-1 if ng % 2 == 0 else -2], bottom, source_width)
        middle = y + finger / 2
        for strip in strips[1::2]:
            self.via(strip, middle, "m1", "m2")
            self.rect("m2", strip - 0.15, middle - 0.25, strip + 0.15, middle + 0.25)
        self.wire("m2", strips[1], middle, strips[-1 if ng % 2 == 1 else -2], middle, drain_width)
        return {"gate": top + 0.35, "source": bottom, "drain": middle, "left": x, "right": x + 0.3 + ng * pitch,
                "strips": strips}

    def stub(self, x, y, track, metal="m1", width=0.3):
        """Vertical wire from a pin to a Metal3 track, and the via onto it."""
        self.wire(metal, x, y, x, track, width)
        self.via(x, track, metal, "m3")

    def trunk(self, x, y1, y2, width=0.6, ends=("m3", "m3")):
        """Metal4 vertical between two points, with vias down to the given metals."""
        self.wire("m4", x, y1, x, y2, width)
        for y, metal in zip((y1, y2), ends):
            if metal != "m4":
                self.via(x, y, metal, "m4")

    def mos(self, kind, x, y, w, l, ng=1, mirror=False):
        """MOS with its lower left Activ corner at (x, y) and the gate running up; mirrored in x on request."""
        cell = self.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        if mirror:
            self.place(cell, x + 0.3 + ng * (l + 0.38), y, 180, True)
        else:
            self.place(cell, x, y)

    def gate_contact(self, x_gate, y, length):
        """Poly pad and contact above a gate that ends at y (the PCell's poly stops 0.18 past the Activ)."""
        width = max(length, 0.30)
        self.rect("poly", x_gate - length / 2, y - 0.05, x_gate + length / 2, y + 0.30)
        self.rect("poly", x_gate - width / 2, y + 0.30, x_gate + width / 2, y + 0.60)
        self.rect("cont", x_gate - 0.08, y + 0.37, x_gate + 0.08, y + 0.53)
        self.rect("m1", x_gate - 0.15, y + 0.30, x_gate + 0.15, y + 0.60)


# DAC cell column, pitch 5.6 um, origin at its lower left
DAC_PITCH = 5.6
DAC_Y = {"gnd_bus": -1.4, "strap": -0.45, "vbn": 8.5, "sum_low": 10.1, "sum_high": 11.5,
         "inv_gnd": 12.5, "nmos": 13.1, "pmos": 15.2, "inv_vdd": 17.9, "cap": 19.0, "top": 24.9}


# The sums swap tracks at the axis, so each runs beside vbn for half the row
SUM_TRACKS = {"sum_i": (DAC_Y["sum_low"], DAC_Y["sum_high"]), "sum_q": (DAC_Y["sum_high"], DAC_Y["sum_low"])}


def dac_cell(drawing, x0, y0, tail_width):
    """One phase_interpolator_cell: tail, two steering switches, the c inverter and the c_b capacitor."""
    w = tail_width
    tail_x, switch_i_x, switch_q_x = x0 + 0.3, x0 + 2.4, x0 + 3.7
    drawing.mos("nmos", tail_x, y0, w, 1.0)
    drawing.mos("nmos", switch_i_x, y0, w, 0.13)
    # The Q switch is mirrored so the two drains sit side by side, each between
    # the other sum and its own source, and the sums see the same cell.
    drawing.mos("nmos", switch_q_x, y0, w, 0.13, mirror=True)

    # tail node strap under the devices
    strap = y0 + DAC_Y["strap"]
    drawing.wire("m1", tail_x + 1.53, strap, switch_q_x + 0.66, strap, 0.3)
    for x in (tail_x + 1.53, switch_i_x + 0.15, switch_q_x + 0.66):
        drawing.wire("m1", x, strap, x, y0 + 0.2, 0.16)

    # tail source down to the ground bus
    gnd_bus = y0 + DAC_Y["gnd_bus"]
    x = tail_x + 0.15
    drawing.via(x, y0 + 0.4, "m1", "m2")
    drawing.wire("m2", x, y0 + 0.4, x, gnd_bus, 0.26)
    drawing.via(x, gnd_bus, "m2", "m3")

    # gates
    gate_top = y0 + w + 0.18
    drawing.gate_contact(tail_x + 0.84, gate_top, 1.0)
    drawing.gate_contact(switch_i_x + 0.405, gate_top, 0.13)
    drawing.gate_contact(switch_q_x + 0.405, gate_top, 0.13)
    pad = gate_top + 0.45

    vbn_x = tail_x + 0.84
    drawing.via(vbn_x, pad, "m1", "m2")
    drawing.wire("m2", vbn_x, pad, vbn_x, y0 + DAC_Y["vbn"], 0.26)
    drawing.via(vbn_x, y0 + DAC_Y["vbn"], "m2", "m3")

    # switch drains up to the sums, stepped apart and each as far from its own gate wire
    for x, riser_x, bus in ((switch_i_x + 0.66, x0 + 2.83, "sum_i"), (switch_q_x + 0.15, x0 + 4.08, "sum_q")):
        bus_y = y0 + track_at(SUM_TRACKS, bus, x0 + DAC_PITCH / 2)
        drawing.via(x, y0 + w - 0.4, "m1", "m2")
        drawing.path("m2", [(x, y0 + w - 0.4), (riser_x, y0 + w - 0.4), (riser_x, bus_y)], 0.26)
        drawing.via(riser_x, bus_y, "m2", "m3")

    # c_b to the switch on the I side, c to the switch on the Q side
    c_b_x, c_x = x0 + 2.0, x0 + 4.91
    drawing.wire("m1", switch_i_x + 0.405, pad, c_b_x, pad, 0.30)
    drawing.via(c_b_x, pad, "m1", "m2")
    drawing.wire("m1", switch_q_x + 0.405, pad, c_x, pad, 0.30)
    drawing.via(c_x, pad, "m1", "m2")

    # inverter, the drain on the left strip
    inv_x = x0 + 2.4
    nmos_y, pmos_y = y0 + DAC_Y["nmos"], y0 + DAC_Y["pmos"]
    drawing.mos("nmos", inv_x, nmos_y, 1.0, 0.13)
    drawing.mos("pmos", inv_x, pmos_y, 2.0, 0.13)
    drawing.rect("poly", inv_x + 0.34, nmos_y + 1.1, inv_x + 0.47, pmos_y - 0.1)
    gate_y = nmos_y + 1.5
    drawing.rect("poly", inv_x + 0.255, gate_y - 0.15, inv_x + 0.555, gate_y + 0.15)
    drawing.rect("cont", inv_x + 0.325, gate_y - 0.08, inv_x + 0.485, gate_y + 0.08)
    drawing.wire("m1", inv_x + 0.405, gate_y, c_x, gate_y, 0.30)
    drawing.via(c_x, gate_y, "m1", "m2")
    drawing.wire("m2", c_x, pad, c_x, y0 + DAC_Y["top"], 0.26)

    drain_x = inv_x + 0.15
    drawing.via(drain_x, nmos_y + 0.5, "m1", "m2")
    drawing.via(drain_x, pmos_y + 1.0, "m1", "m2")
    jog = nmos_y - 0.15
    drawing.path("m2", [(c_b_x, pad), (c_b_x, jog), (drain_x, jog), (drain_x, y0 + DAC_Y["cap"] + 5.0)], 0.26)

    source_x = inv_x + 0.66
    drawing.wire("m1", source_x, nmos_y + 0.5, source_x, y0 + DAC_Y["inv_gnd"], 0.16)
    drawing.wire("m1", source_x, pmos_y + 1.0, source_x, y0 + DAC_Y["inv_vdd"], 0.16)

    # c_b capacitor, top plate up to a via stack past the Metal5 plate
    cap_x, cap_y = x0 + 1.0, y0 + DAC_Y["cap"]
    drawing.place(drawing.pcell("cmim", {"w": "3.6u", "l": "3.6u"}), cap_x, cap_y)
    drawing.wire("tm1", drain_x, cap_y + 2.4, drain_x, cap_y + 5.0, 1.64)
    drawing.via(drain_x, cap_y + 5.0, "m2", "tm1")
    return c_x, y0 + DAC_Y["top"]


def dac_row(drawing, x0, y0):
    """The 32 cells in code order, so cell k and cell 31 - k sit mirrored about the row's centre."""
    pins = []
    for k, width in enumerate(TAIL_WIDTHS):
        pins.append(dac_cell(drawing, x0 + k * DAC_PITCH, y0, width))
    x1 = x0 + len(TAIL_WIDTHS) * DAC_PITCH

    # buses and rails along the row, ground tied together at both ends
    drawing.wire("m3", x0, y0 + DAC_Y["vbn"], x1, y0 + DAC_Y["vbn"], 0.6)
    twisted_pair(drawing, SUM_TRACKS, ("sum_i", "sum_q"), x0, x1, 0.8, "m4")
    drawing.wire("m3", x0 - 1.4, y0 + DAC_Y["gnd_bus"], x1 + 1.4, y0 + DAC_Y["gnd_bus"], 0.8)
    drawing.wire("m1", x0 - 1.4, y0 + DAC_Y["inv_gnd"], x1 + 1.4, y0 + DAC_Y["inv_gnd"], 0.4)
    drawing.wire("m1", x0 - 2.8, y0 + DAC_Y["inv_vdd"], x1 + 2.8, y0 + DAC_Y["inv_vdd"], 0.4)
    drawing.rect("nwell", x0 - 0.4, y0 + DAC_Y["pmos"] - 0.5, x1 + 0.4, y0 + DAC_Y["inv_vdd"] + 0.6)
    drawing.rect("m5", x0 - 1.4, y0 + DAC_Y["cap"] - 0.6, x1 + 1.4, y0 + DAC_Y["cap"] + 4.2)
    for x in (x0 - 1.0, x1 + 1.0):
        drawing.wire("m4", x, y0 + DAC_Y["gnd_bus"], x, y0 + DAC_Y["cap"], 1.0)
        drawing.via_block(x - 0.4, y0 + DAC_Y["gnd_bus"] - 0.3, x + 0.4, y0 + DAC_Y["gnd_bus"] + 0.3, "m3", "m4")
        drawing.via_block(x - 0.4, y0 + DAC_Y["inv_gnd"] - 0.3, x + 0.4, y0 + DAC_Y["inv_gnd"] + 0.3, "m1", "m4")
        drawing.via_block(x - 0.4, y0 + DAC_Y["cap"] - 0.3, x + 0.4, y0 + DAC_Y["cap"] + 0.3, "m4", "m5")

    # substrate and well ties under the inverter rails
    tie_gnd, tie_vdd = y0 + DAC_Y["inv_gnd"], y0 + DAC_Y["inv_vdd"]
    drawing.rect("activ", x0, tie_gnd - 0.15, x1, tie_gnd + 0.15)
    drawing.rect("psd", x0 - 0.1, tie_gnd - 0.2, x1 + 0.1, tie_gnd + 0.2)
    drawing.rect("activ", x0, tie_vdd - 0.15, x1, tie_vdd + 0.15)
    x = x0 + 0.3
    while x < x1 - 0.3:
        drawing.rect("cont", x - 0.08, tie_gnd - 0.08, x + 0.08, tie_gnd + 0.08)
        drawing.rect("cont", x - 0.08, tie_vdd - 0.08, x + 0.08, tie_vdd + 0.08)
        x += 0.6
    return pins, x1


# Floorplan: the DAC row at the bottom, then the steering row, the two rows of
# interpolating pairs, the loads and coupling, and the buffer towards the outputs
# at the top. I sits left of the axis XC and Q right of it, mirrored.
XC = 16 * DAC_PITCH
STEER_Y = 28.5
STEER_TRACKS = {"vdd": 25.5, "gnd": 26.7, "sign": 39.8, "sign_b": 40.8, "sign_t": 41.8, "vbn": 42.8,
                "emitter_minus": 44.0, "emitter_plus": 45.6, "bias_base": 47.3, "vcc": 48.6}
CORE_Y1, CORE_Y2 = 57.0, 67.5
CORE_PITCH = 9.0
CORE_PATTERN = "abbaabbaab"
# Channel tracks as offsets from their row. The collector tracks run 4.9 um apart and swap
# heights at the middle of each half, so each passes both rows of emitters for the same length.
# The base tracks of a clock swap in the middle of their half too, given as (outer, inner), which
# balances them without the grounded shields that once ran between them.
CORE_TRACKS = {"core_n": (2.8, 7.7, 2.8), "core_p": (7.7, 2.8, 7.7)}
CORE_TWISTS = (XC - 45.0, XC + 45.0)
BASE_TRACKS = {"base_p": (3.4, 5.9), "base_n": (5.9, 3.4), "gnd": 7.3}
BASE_TWIST = 44.5
# trunks beyond the core's ends, as distances from the axis
TRUNK = {"emitter_minus": 92.0, "emitter_plus": 93.6, "base_n": 95.2, "base_p": 96.8, "gnd": 98.4}


def side_span(side, distance, width):
    """Left and right edge of something placed `distance` from the axis on one side."""
    if side < 0:
        return XC - distance - width, XC - distance
    return XC + distance, XC + distance + width


def core(drawing):
    """Forty Nx=2 devices in two rows: the plus pairs below, the minus pairs above, mirrored."""
    y1, y2 = CORE_Y1, CORE_Y2
    tracks = {net: tuple(y1 + offset for offset in offsets) for net, offsets in CORE_TRACKS.items()}
    bottom = {"gnd": y1 - BASE_TRACKS["gnd"]}
    top = {"gnd": y2 + BASE_TRACKS["gnd"]}

    def base_y(row, net, x):
        offset = BASE_TRACKS[net][0 if abs(x - XC) > BASE_TWIST else 1]
        return y1 - offset if row == "plus" else y2 + offset

    for j in range(20):
        origin = XC - 90 + CORE_PITCH * j + 3.575
        letter = CORE_PATTERN[j] if j < 10 else CORE_PATTERN[19 - j]
        for row, y, flip in (("plus", y1, False), ("minus", y2, True)):
            device = drawing.npn(origin, y, 2, flip)
            drawing.ring_ties(device, flip)
            collector = {("plus", "a"): "core_n", ("plus", "b"): "core_p",
                         ("minus", "a"): "core_p", ("minus", "b"): "core_n"}[row, letter]
            offset = -1.5 if row == "plus" else 1.5
            drawing.stub(device["x"] + offset, device["c"],
                         track_at(tracks, collector, device["x"] + offset, CORE_TWISTS))
            base = "base_p" if letter == "a" else "base_n"
            drawing.stub(device["x"], device["b"], base_y(row, base, device["x"]))

            # ring sides to the ground track beyond the bases, through the gaps
            sign = 1 if row == "plus" else -1
            tie_y, far = y - sign * 2.4, (bottom if row == "plus" else top)["gnd"]
            ties = []
            if j < 19:
                drawing.wire("m1", device["right"] - 0.25, tie_y, device["right"] + 1.1, tie_y, 0.3)
                ties.append(device["right"] + 0.425)
            if j == 0:
                ties.append(device["left"] + 0.25)
            if j == 19:
                ties.append(device["right"] - 0.25)
            for x in ties:
                drawing.via(x, tie_y, "m1", "m2")
                drawing.wire("m2", x, tie_y, x, far, 0.3)
                drawing.via(x, far, "m2", "m3")

    twisted_pair(drawing, tracks, ("core_p", "core_n"), XC - 90, XC + 90, 1.0, "m4", CORE_TWISTS)
    for side in (-1, 1):
        for row, y in (("plus", y1), ("minus", y2)):
            trunk_x = XC + side * TRUNK["emitter_" + row]
            drawing.wire("m2", XC + side * 4.5, y, trunk_x, y, 1.4)
            drawing.via_block(trunk_x - 0.5, y - 0.6, trunk_x + 0.5, y + 0.6, "m2", "m4")
        ground_x = XC + side * TRUNK["gnd"]
        near, far = XC + side * 4.5, XC + side * TRUNK["base_n"]
        for row, group in (("plus", bottom), ("minus", top)):
            heights = {net: [base_y(row, net, x) for x in (far, near)] for net in ("base_p", "base_n")}
            if side > 0:
                heights = {net: pair[::-1] for net, pair in heights.items()}
            twisted_pair(drawing, {net: tuple(pair) for net, pair in heights.items()}, ("base_p", "base_n"),
                         min(near, far), max(near, far), 0.3, "m4", (XC + side * BASE_TWIST,))
            outer_p = base_y(row, "base_p", far)
            drawing.wire("m3", far, outer_p, XC + side * TRUNK["base_p"], outer_p, 0.3)
            drawing.wire("m3", XC, group["gnd"], ground_x, group["gnd"], 0.6)
        for net in ("base_p", "base_n"):
            x = XC + side * TRUNK[net]
            drawing.trunk(x, base_y("plus", net, x), base_y("minus", net, x))
        drawing.trunk(ground_x, STEER_TRACKS["gnd"], top["gnd"])
        drawing.via(ground_x, bottom["gnd"], "m3", "m4")


def riser(drawing, x, y, metal, track, width=0.3, along="y"):
    """From a pin on Metal1 or Metal2 up or down Metal4 to a Metal3 track."""
    drawing.via(x, y, metal, "m4", along)
    drawing.wire("m4", x, y, x, track, width)
    drawing.via(x, track, "m3", "m4")


def steering(drawing, side):
    """Sign switches, keep-alive sinks and sign buffers of one clock, beside its pairs."""
    clock = "i" if side < 0 else "q"
    tracks = STEER_TRACKS
    y = STEER_Y

    # sign switches: source to the DAC sum, drain to the pair emitter, gate from the buffer
    for distance, emitter, gate in ((15, "emitter_plus", "sign_b"), (26, "emitter_minus", "sign_t")):
        left, right = side_span(side, distance, 8.46)
        pins = drawing.mos_comb("nmos", left, y, 80, 0.13, 16, source_width=0.6, drain_width=1.0)
        x = left + 0.15
        sum_y = track_at(SUM_TRACKS, "sum_" + clock, x)
        drawing.via_block(x - 0.5, pins["source"] - 0.3, x + 0.5, pins["source"] + 0.3, "m1", "m4")
        drawing.rect("m4", x - 0.5, sum_y, x + 0.5, pins["source"])
        drawing.via_block(x - 0.5, sum_y - 0.3, x + 0.5, sum_y + 0.3, "m3", "m4")
        x = (left + right) / 2
        drawing.via_block(x - 0.5, pins["drain"] - 0.45, x + 0.5, pins["drain"] + 0.45, "m2", "m4")
        drawing.rect("m4", x - 0.5, pins["drain"], x + 0.5, tracks[emitter])
        drawing.via_block(x - 0.5, tracks[emitter] - 0.4, x + 0.5, tracks[emitter] + 0.4, "m3", "m4")
        riser(drawing, right - 0.3, pins["gate"], "m1", tracks[gate], along="x")

    # keep-alive sinks, two 10 um fingers each
    for distance, emitter in ((37, "emitter_plus"), (42, "emitter_minus")):
        left, right = side_span(side, distance, 3.06)
        pins = drawing.mos_comb("nmos", left, y, 20, 1.0, 2)
        drawing.stub(left + 0.15, pins["source"], tracks["gnd"])
        riser(drawing, left + 1.53, pins["drain"], "m2", tracks[emitter], 0.6)
        riser(drawing, left + 0.6, pins["gate"], "m1", tracks["vbn"], along="x")

    # sign buffers, sign to sign_b to sign_t
    for kind, distance, w, supply in (("nmos", 48, 4, "gnd"), ("nmos", 51, 4, "gnd"),
                                      ("pmos", 55, 8, "vdd"), ("pmos", 58, 8, "vdd")):
        left, right = side_span(side, distance, 0.81)
        pins = drawing.mos_comb(kind, left, y, w, 0.13, 1)
        first = distance in (48, 55)
        drawing.stub(left + 0.15, pins["source"], tracks[supply])
        riser(drawing, left + 0.66, pins["drain"], "m2", tracks["sign_b" if first else "sign_t"])
        drawing.wire("m1", left - 0.4, pins["gate"], left + 0.4, pins["gate"], 0.3)
        riser(drawing, left - 0.4, pins["gate"], "m1", tracks["sign" if first else "sign_b"], along="x")
    # substrate tie along the row's nmos, on the ground track below them: every part of
    # their Activ within 20 um of it (the kit's LU.b), clear of the sign buffers' NWell
    left, right = side_span(side, 14.0, 39.0)
    tie_y = 27.05
    drawing.substrate_tie(left, right, tie_y)
    for distance in (14.3, 35.6, 46.5, 52.7):
        drawing.via(XC + side * distance, tie_y, "m1", "m3", "x")

    edges = side_span(side, 55, 0.81) + side_span(side, 58, 0.81)
    left, right = min(edges) - 0.8, max(edges) + 0.8
    drawing.rect("nwell", left, y - 0.8, right, y + 10.0)
    drawing.rect("activ", left + 0.3, y + 9.2, right - 0.3, y + 9.5)
    drawing.wire("m1", left + 0.3, y + 9.35, right - 0.3, y + 9.35, 0.3)
    x = left + 0.45
    while x < right - 0.45:
        drawing.rect("cont", x - 0.08, y + 9.27, x + 0.08, y + 9.43)
        x += 0.5
    drawing.stub(right - 0.45, y + 9.35, tracks["vdd"], width=0.3)

    # gate capacitors of the switches
    for distance, net in ((62, "sign_b"), (73, "sign_t")):
        left, right = side_span(side, distance, 8.1)
        drawing.cmim(left, y + 0.5, 8.1)
        middle = (left + right) / 2
        drawing.wire("tm1", middle, y + 4.5, middle, tracks[net], 1.64)
        drawing.via(middle, tracks[net], "m3", "tm1")
        drawing.via(left - 0.3, y + 0.5, "m4", "m5")
        drawing.trunk(left - 0.3, tracks["gnd"], y + 0.5, ends=("m3", "m4"))

    # tracks out to the trunks and the ports
    for net in ("sign", "sign_b", "sign_t", "vbn"):
        drawing.wire("m3", XC + side * 13, tracks[net], XC + side * (100.5 if net == "vbn" else 82), tracks[net], 0.6)
    for net in ("emitter_plus", "emitter_minus"):
        drawing.wire("m3", XC + side * 13, tracks[net], XC + side * TRUNK[net], tracks[net], 1.0)
        drawing.trunk(XC + side * TRUNK[net], tracks[net], CORE_Y1 if net == "emitter_plus" else CORE_Y2,
                      width=1.0, ends=("m3", "m4"))


def rppd_across(drawing, x, y, w, l):
    """rppd turned to run along x, its body from x - l to x and y to y + w; returns left and right pins."""
    drawing.place(drawing.pcell("rppd", {"w": f"{w}u", "l": f"{l}u"}), x, y, 90)
    return (x - l - 0.28, y + w / 2), (x + 0.28, y + w / 2)


def bias(drawing):
    """Pair bias on the axis under the core: divider, Nx=8 diode and its capacitors."""
    y = STEER_Y
    tracks = STEER_TRACKS
    emitter_pin, gnd_pin = rppd_across(drawing, XC + 5.2, y - 0.3, 4, 10.4)
    origin = XC - 6.475
    diode = drawing.npn(origin, y + 8.0, 8)
    drawing.ring_ties(diode)
    base_pin, vcc_pin = rppd_across(drawing, XC + 9.25, y + 12.3, 4, 18.5)

    # diode: base and collector together, on to the divider
    x = origin - 1.35
    drawing.path("m1", [(x, diode["b"]), (x, y + 12.0), (base_pin[0], y + 12.0)], 0.9)
    drawing.wire("m2", emitter_pin[0], diode["e"], emitter_pin[0], emitter_pin[1], 0.9)
    drawing.via_block(emitter_pin[0] - 0.15, y - 0.1, emitter_pin[0] + 0.15, y + 3.5, "m1", "m2")
    drawing.rect("m1", gnd_pin[0] - 0.15, tracks["gnd"] - 0.3, gnd_pin[0] + 0.8, y + 3.68)
    drawing.via_block(gnd_pin[0] - 0.08, tracks["gnd"] - 0.25, gnd_pin[0] + 0.8, tracks["gnd"] + 0.25, "m1", "m3")
    drawing.stub(base_pin[0], base_pin[1] + 1.9, tracks["bias_base"])
    drawing.rect("m1", vcc_pin[0] - 0.15, vcc_pin[1] - 1.98, vcc_pin[0] + 0.85, tracks["vcc"] + 0.5)
    drawing.via_block(vcc_pin[0] - 0.1, tracks["vcc"] - 0.4, vcc_pin[0] + 0.85, tracks["vcc"] + 0.4, "m1", "m3")
    for x in (diode["left"] + 0.25, diode["right"] - 0.25):
        drawing.stub(x, diode["e"] - 2.6, tracks["gnd"])

    # 0.7 pF from vcc over the bias, 0.25 pF to ground over the I sign buffers, where its
    # ground plate covers no clock or emitter wiring
    drawing.cmim(XC - 10.7, 26.9, 21.4)
    drawing.via(XC, tracks["bias_base"], "m3", "m5")
    drawing.rect("tm1", XC - 11.3, 42.0, XC + 11.3, tracks["vcc"] + 0.82)
    left = XC - 60.3
    drawing.cmim(left, 27.0, 12.8)
    drawing.via(left - 0.6, tracks["gnd"], "m3", "m5")
    drawing.wire("tm1", left + 6.4, 33.0, left + 6.4, tracks["bias_base"], 1.64)
    drawing.via(left + 6.4, tracks["bias_base"], "m3", "tm1")
    drawing.via_block(XC + 18.4, tracks["vcc"] - 0.45, XC + 19.4, tracks["vcc"] + 0.45, "m3", "tm1")
    drawing.rect("tm1", XC + 11.3, tracks["vcc"] - 0.82, XC + 19.77, tracks["vcc"] + 0.82)
    drawing.wire("m3", XC - 100, tracks["bias_base"], XC + 100, tracks["bias_base"], 0.6)
    drawing.wire("m3", XC - 100, tracks["vcc"], XC + 100, tracks["vcc"], 1.0)


def supplies(drawing):
    """Ground, vdd and vbn from the DAC row up to the steering row, and the vcc rail."""
    tracks = STEER_TRACKS
    x1 = 32 * DAC_PITCH
    drawing.wire("m3", XC - TRUNK["gnd"], tracks["gnd"], XC + TRUNK["gnd"], tracks["gnd"], 1.0)
    for side in (-1, 1):
        x = XC + side * 93.0
        drawing.via_block(x - 0.8, tracks["gnd"] - 0.4, x + 0.8, tracks["gnd"] + 0.4, "m3", "m5", plane=True)
    drawing.wire("m3", -2.2, tracks["vdd"], x1 + 2.2, tracks["vdd"], 0.6)
    for x in (-1.0, x1 + 1.0):
        drawing.trunk(x, DAC_Y["cap"], tracks["gnd"], 1.0, ends=("m4", "m3"))
    for x in (-2.2, x1 + 2.2):
        riser(drawing, x, DAC_Y["inv_vdd"], "m1", tracks["vdd"], 0.6)
    for x in (0.6, x1 - 0.6):
        drawing.trunk(x, DAC_Y["vbn"], tracks["vbn"])


INPUT_EDGE = 101.0
INPUT_GROUPS = {"p": 28.0, "n": 56.0}


def inputs(drawing, side):
    """Coupling, shunt and lift capacitors and the base resistors of one clock, outside its pairs.
    Positions are (u, v): u outward from INPUT_EDGE, v up."""
    clock = "i" if side < 0 else "q"

    def x(u):
        return XC + side * (INPUT_EDGE + u)

    def cap(u, v, size):
        drawing.cmim(min(x(u), x(u + size)), v, size)

    def rect(name, u1, v1, u2, v2):
        drawing.rect(name, x(u1), v1, x(u2), v2)

    for polarity, v0 in INPUT_GROUPS.items():
        base = "base_" + polarity
        trunk = XC + side * TRUNK[base]

        # coupling capacitor, and the lift capacitor sharing its bottom plate
        cap(0.6, v0, 13.6)
        cap(8.3, v0 + 15.4, 7.7)
        rect("m5", 7.7, v0 + 14.0, 14.8, v0 + 15.0)
        rect("tm1", 12.0, v0 + 15.4, 19.0, v0 + 23.1)
        drawing.label(f"ck_{clock}_{polarity}", "tm1", x(7.4), v0 + 6.8)

        # shunt capacitor: top plate to the base, bottom plate to ground
        cap(0.6, v0 + 15.4, 5.7)
        strap_v = v0 + 17.0 if polarity == "p" else v0 + 20.5
        rect("tm1", -2.32, min(strap_v - 0.82, v0 + 17.43), 3.0, max(strap_v + 0.82, v0 + 19.07))
        drawing.via(x(-1.5), strap_v, "m3", "tm1")
        drawing.wire("m3", x(-1.5), strap_v, trunk, strap_v, 0.6)
        drawing.via(trunk, strap_v, "m3", "m4")
        ground_v = v0 + 21.7 if polarity == "p" else v0 + 15.2
        drawing.via(x(0.3), ground_v, "m3", "m5")
        drawing.wire("m3", x(0.3), ground_v, XC + side * TRUNK["gnd"], ground_v, 0.6)
        drawing.via(XC + side * TRUNK["gnd"], ground_v, "m3", "m4")

        # base resistor from bias_base, under the capacitors
        resistor_left = x(2.0) if side > 0 else x(2.5)
        bottom, top = drawing.rppd(resistor_left, v0 + (8.5 if polarity == "p" else 2.0), 0.5, 5.57)
        base_pin = bottom if polarity == "p" else top
        base_v = v0 + 7.0 if polarity == "p" else v0 + 9.5
        drawing.stub(base_pin[0], base_pin[1], base_v)
        drawing.via(x(0.3), base_v, "m3", "m5")
        drawing.wire("m3", base_pin[0], base_v, trunk, base_v, 0.6)
        drawing.via(trunk, base_v, "m3", "m4")

    # bias_base joins both resistors; the trunks reach the new taps
    bias_x = x(2.25)
    drawing.wire("m1", bias_x, INPUT_GROUPS["p"] + 14.35, bias_x, INPUT_GROUPS["n"] + 1.72, 0.3)
    drawing.via(bias_x, STEER_TRACKS["bias_base"], "m1", "m3")
    drawing.wire("m3", XC + side * 100, STEER_TRACKS["bias_base"], bias_x, STEER_TRACKS["bias_base"], 0.6)
    drawing.wire("m4", XC + side * TRUNK["base_p"], INPUT_GROUPS["p"] + 7.0, XC + side * TRUNK["base_p"], CORE_Y1, 0.6)
    drawing.wire("m4", XC + side * TRUNK["base_n"], CORE_Y2, XC + side * TRUNK["base_n"], INPUT_GROUPS["n"] + 20.5, 0.6)

    # vcc spine along the outer edge, joined to the rail above
    rect("tm1", 17.0, 28.0, 21.0, 86.0)


# buffer heights: stage 1 and stage 2 emitter rows, the follower row and the vcc rails on TopMetal1
STAGE1_Y, STAGE2_Y, FOLLOW_Y = 104.5, 131.5, 151.5
# Supply wires are sized for 1 mA per um of width on Metal1 to Metal5 and 2.5 mA per um on
# TopMetal1. The 4 um vcc rails and spines carry the whole 9 mA at 2.25 mA/um; ground returns
# through the Metal5 plane and its two 5 um straps to the DAC row's 4.8 um Metal5 strip.
RAILS = ((120.5, 124.5), (142.5, 146.5), (156.5, 160.5))
# A pair's tracks swap heights at the axis, given as (left, right), so each net of the pair
# sees the same neighbours over the row. Single-ended tracks keep at least 1.5 um from them.
STAGE1_TRACKS = {"stage1_tail": 93.8, "stage1_in_p": (101.8, 98.8), "stage1_in_n": (98.8, 101.8),
                 "stage1_n": (107.3, 110.8), "stage1_p": (110.8, 107.3), "gnd": 113.9}
STAGE2_TRACKS = {"stage2_tail": 122.9, "stage1_p": (126.0, 128.4), "stage1_n": (128.4, 126.0),
                 "stage2_n": (134.4, 136.7), "stage2_p": (136.7, 134.4), "gnd": 139.3}


def track_at(tracks, net, x, twists=(XC,)):
    """Height of a net's track at x, for tracks that swap heights at the twists."""
    y = tracks[net]
    if isinstance(y, tuple):
        return y[sum(1 for twist in twists if x > twist)]
    return y


def twisted_pair(drawing, tracks, nets, x1, x2, width, bridge, twists=(XC,)):
    """Two Metal3 tracks from x1 to x2 that swap heights at each twist. The first net steps
    across on Metal3, the second hops over or under it on the bridge metal."""
    first, second = (tracks[net] for net in nets)
    points = [(x1, first[0])]
    for k, twist in enumerate(twists):
        points += [(twist, first[k]), (twist, first[k + 1])]
    drawing.path("m3", points + [(x2, first[-1])], width)

    bounds = [x1] + [twist + step for twist in twists for step in (-1.5, 1.5)] + [x2]
    for k, y in enumerate(second):
        drawing.wire("m3", bounds[2 * k], y, bounds[2 * k + 1], y, width)
    low, high = sorted(("m3", bridge), key=METALS.index)
    for k, twist in enumerate(twists):
        ends = ((twist - 1.5, second[k]), (twist + 1.5, second[k + 1]))
        middle = (second[k] + second[k + 1]) / 2
        drawing.path(bridge, [ends[0], (ends[0][0], middle), (ends[1][0], middle), ends[1]], width)
        for x, y in ends:
            if width < 0.6:
                drawing.via(x, y, low, high, "x")
            else:
                drawing.via_block(x - width / 2, y - width / 2, x + width / 2, y + width / 2, low, high)


def coupling(drawing):
    """Core loads, the AC coupling into stage 1 and the common-mode divider, mirrored about the axis."""
    y_core = 77.0
    for side, polarity in ((-1, "p"), (1, "n")):
        trunk = XC + side * 1.1
        track = CORE_Y1 + track_at(CORE_TRACKS, "core_" + polarity, trunk, CORE_TWISTS)
        drawing.rect("m4", trunk - 0.7, track, trunk + 0.7, y_core)
        drawing.via_block(trunk - 0.6, track - 0.5, trunk + 0.6, track + 0.5, "m3", "m4")
        drawing.via_block(trunk - 0.6, y_core - 0.6, trunk + 0.6, y_core + 0.6, "m3", "m4")
        drawing.wire("m3", trunk, y_core, XC + side * 12.5, y_core, 1.4)

        # load resistor
        bottom, top = drawing.rppd(XC + side * 3.5 - 1.0, 78.3, 2, 1.67)
        drawing.rect("m1", bottom[0] - 0.8, y_core, bottom[0] + 0.8, bottom[1] + 0.15)
        drawing.via_block(bottom[0] - 0.8, y_core - 0.5, bottom[0] + 0.8, y_core + 0.5, "m1", "m3")

        # coupling capacitor, core side on top
        left = XC - 24.8 if side < 0 else XC + 12.0
        drawing.cmim(left, 80.0, 12.8)
        drawing.via(XC + side * 10.0, y_core, "m3", "tm1")
        drawing.rect("tm1", XC + side * 10.82, y_core - 0.82, XC + side * 9.18, 82.5)
        drawing.rect("tm1", XC + side * 9.18, 79.9, XC + side * 13.0, 82.5)
        plate_x = XC + side * 25.1
        drawing.via(plate_x, 93.1, "m4", "m5")
        drawing.trunk(plate_x, 93.1, track_at(STAGE1_TRACKS, "stage1_in_" + polarity, plate_x), width=0.3,
                      ends=("m4", "m3"))

        # divider to core_mid, and the resistor from core_mid to the stage 1 base
        if side < 0:
            core_pin, mid_pin = rppd_across(drawing, XC - 2.52, 85.0, 0.5, 9.48)
        else:
            mid_pin, core_pin = rppd_across(drawing, XC + 12.0, 85.0, 0.5, 9.48)
        drawing.stub(core_pin[0], core_pin[1], y_core)
        if side < 0:
            in_pin, mid_in = rppd_across(drawing, XC - 5.0, 94.5, 2, 7.5)
        else:
            mid_in, in_pin = rppd_across(drawing, XC + 12.5, 94.5, 2, 7.5)
        drawing.path("m1", [mid_pin, (mid_pin[0], 88.0), (mid_in[0], 88.0), mid_in], 0.3)
        drawing.via(in_pin[0], in_pin[1], "m1", "m2")
        drawing.stub(in_pin[0], in_pin[1], track_at(STAGE1_TRACKS, "stage1_in_" + polarity, in_pin[0]), "m2")

    # core_load and the shift resistor from vcc
    bottom, top = drawing.rppd(XC - 1.0, 81.8, 2, 0.895)
    drawing.rect("m1", XC - 4.48, 80.1, XC + 4.48, bottom[1] + 0.15)
    drawing.rect("m1", XC - 0.98, top[1] - 0.15, XC + 0.98, 84.7)
    drawing.via_block(XC - 0.98, 83.0, XC + 0.98, 84.6, "m1", "m4")
    # vcc reaches the shift resistor on Metal4 right of the axis, off the twists of the stage 1
    # tracks, 2.6 um wide for the 2.4 mA of the core
    drawing.rect("m4", XC - 1.3, 82.9, XC + 4.5, 84.7)
    drawing.rect("m4", XC + 1.9, 82.9, XC + 4.5, 122.0)
    drawing.via_block(XC + 1.9, 119.1, XC + 4.5, 122.0, "m4", "tm1")

    # core_mid joint and its capacitor to ground
    drawing.wire("m1", XC - 2.24, 85.25, XC + 2.24, 85.25, 0.3)
    drawing.via(XC - 2.24, 87.4, "m1", "tm1")
    drawing.cmim(XC - 4.05, 89.0, 8.1)
    drawing.wire("tm1", XC - 2.24, 87.4, XC - 2.24, 90.0, 1.64)
    drawing.via(XC - 4.35, 88.7, "m4", "m5")
    drawing.trunk(XC - 4.35, CORE_Y2 + BASE_TRACKS["gnd"], 88.7, ends=("m3", "m4"))



def npn_row(drawing, centres, y, letters, collector, base, tracks, ground_y):
    """Kit npn13G2 cells on a row, collectors up and bases down, rings tied to the ground track."""
    tie_y = y + 2.4 if ground_y > y else y - 2.4
    devices = []
    for x, letter in zip(centres, letters):
        device = drawing.npn(x, y)
        drawing.ring_ties(device)
        if collector[letter] in tracks:
            drawing.stub(x, device["c"], track_at(tracks, collector[letter], x))
        if base[letter] in tracks:
            drawing.stub(x, device["b"], track_at(tracks, base[letter], x))
        devices.append(device)
    for left, right in zip(devices, devices[1:]):
        if right["left"] - left["right"] < 2.0:
            drawing.wire("m1", left["right"] - 0.25, tie_y, right["left"] + 0.25, tie_y, 0.3)
    ties = set()
    for left, right in zip(devices, devices[1:]):
        if right["left"] - left["right"] < 2.0:
            ties.add(round((left["right"] + right["left"]) / 2, 3))
        else:
            ties.update((left["right"] - 0.25, right["left"] + 0.25))
    ties.update((devices[0]["left"] + 0.25, devices[-1]["right"] - 0.25))
    for x in sorted(ties):
        drawing.via(x, tie_y, "m1", "m2")
        drawing.wire("m2", x, tie_y, x, ground_y, 0.3)
        drawing.via(x, ground_y, "m2", "m3")
    return devices


def load_stub(drawing, pin, track):
    """A load resistor's lower pin down to its collector track, wide for the stage current."""
    drawing.rect("m1", pin[0] - 0.8, track, pin[0] + 0.8, pin[1] + 0.15)
    drawing.via_block(pin[0] - 0.8, track - 0.4, pin[0] + 0.8, track + 0.4, "m1", "m3")


def degeneration(drawing, y, length, tail_track, spans=((-3.9, -1.6),)):
    """Emitter resistor in the row's centre gap: top pin to the emitter bar, bottom pin down to the tail
    track on Metal4 strips over the given spans from the axis."""
    bottom, top = drawing.rppd(XC - 4.0, y - length / 2, 8, length)
    drawing.via_block(XC - 3.9, top[1] - 0.15, XC + 3.9, top[1] + 0.15, "m1", "m2")
    drawing.rect("m2", XC - 3.9, y, XC + 3.9, top[1] + 0.15)
    for x1, x2 in spans:
        drawing.via_block(XC + x1, bottom[1] - 0.15, XC + x2, bottom[1] + 0.15, "m1", "m4")
        drawing.rect("m4", XC + x1, tail_track, XC + x2, bottom[1] + 0.15)
        drawing.via_block(XC + x1, tail_track - 0.3, XC + x2, tail_track + 0.3, "m3", "m4")


def tails(drawing, y, width, fingers, tail_track, ground_y, vbn_y):
    """The stage's tail current source, split in two matched halves placed mirrored."""
    for side in (-1, 1):
        size = 0.3 + fingers * 1.38
        left = XC - width - size if side < 0 else XC + width
        pins = drawing.mos_comb("nmos", left, y, fingers * 10, 1.0, fingers, source_width=0.9, drain_width=1.5)
        strips = pins["strips"]
        end = left - 1.5 if side < 0 else left + size
        drawing.rect("m1", end, pins["source"] - 0.45, end + 1.5, pins["source"] + 0.45)
        drawing.via_block(end + 0.1, pins["source"] - 0.4, end + 1.4, pins["source"] + 0.4, "m1", "m5", plane=True)
        middle = strips[2 * (fingers // 4) + 1]
        for x1, x2 in ((left - 0.1, middle - 1.2), (middle + 1.2, left + size + 0.1)):
            drawing.via_block(x1, pins["source"] - 0.3, x2, pins["source"] + 0.3, "m1", "m5", plane=True)
        drawing.via_block(middle - 0.6, pins["drain"] - 0.45, middle + 0.6, pins["drain"] + 0.45, "m2", "m4")
        drawing.rect("m4", middle - 0.75, tail_track, middle + 0.75, pins["drain"] + 0.45)
        drawing.via_block(middle - 0.6, tail_track - 0.3, middle + 0.6, tail_track + 0.3, "m3", "m4")
        drawing.stub(strips[0], pins["source"], ground_y)
        # substrate tie under the source bar, which grounds it: the far fingers lie within
        # 20 um of it (the kit's LU.b)
        drawing.substrate_tie(left, left + size, pins["source"] - 0.15)
        outer = left + 0.6 if side < 0 else left + size - 0.6
        drawing.via(outer, pins["gate"], "m1", "m3", "x")
        drawing.wire("m3", outer, vbn_y, XC + side * 100.5, vbn_y, 0.6)
        drawing.via(XC + side * 100.5, vbn_y, "m3", "m4")


def buffer(drawing):
    """Stage 1 (eight Nx=1 cells a side), stage 2 and the emitter followers, in line towards the outputs."""
    first, second = STAGE1_TRACKS, STAGE2_TRACKS

    # stage 1
    centres = [XC - 8.4 - 7.2 * k for k in range(7, -1, -1)] + [XC + 8.4 + 7.2 * k for k in range(8)]
    npn_row(drawing, centres, STAGE1_Y, "abbaabbaabbaabba", {"a": "stage1_n", "b": "stage1_p"},
            {"a": "stage1_in_p", "b": "stage1_in_n"}, first, first["gnd"])
    drawing.wire("m2", centres[0], STAGE1_Y, centres[-1], STAGE1_Y, 1.4)
    degeneration(drawing, STAGE1_Y, 2.06, first["stage1_tail"])
    twisted_pair(drawing, first, ("stage1_in_p", "stage1_in_n"), XC - 58.8, XC + 58.8, 0.3, "m2")
    twisted_pair(drawing, first, ("stage1_p", "stage1_n"), XC - 58.8, XC + 58.8, 0.8, "m2")
    drawing.keep_clear(XC - 59.2, 93.0, XC + 59.2, 111.2)
    drawing.wire("m3", XC - 62.0, first["gnd"], XC + 62.0, first["gnd"], 0.6)
    drawing.wire("m3", XC - 70.0, first["stage1_tail"], XC + 70.0, first["stage1_tail"], 1.0)
    for side in (-1, 1):
        drawing.via_block(XC + side * 86.0 - 1.0, 95.9, XC + side * 86.0 + 1.0, 96.5, "m3", "m5", plane=True)
        drawing.via_block(XC + side * 86.0 - 1.0, 119.0, XC + side * 86.0 + 1.0, 119.6, "m3", "m5", plane=True)
    tails(drawing, 99.6, 62.9, 10, first["stage1_tail"], 96.2, 109.95)
    for side in (-1, 1):
        drawing.wire("m3", XC + side * 60.5, 96.2, XC + side * TRUNK["gnd"], 96.2, 0.6)
        drawing.trunk(XC + side * 60.5, 96.2, first["gnd"])
        drawing.wire("m3", XC + side * 60.5, first["gnd"], XC + side * 60.0, first["gnd"], 0.6)
        drawing.trunk(XC + side * TRUNK["gnd"], CORE_Y2 + BASE_TRACKS["gnd"], 119.3, ends=("m4", "m3"))
        drawing.via(XC + side * TRUNK["gnd"], 96.2, "m3", "m4")
        drawing.trunk(XC + side * 100.5, STEER_TRACKS["vbn"], 137.95)
        # The vbn trunk runs on below its track so that it crosses the lower base wire of the
        # p input as it crosses both of the n input, which keeps the two bases' loads equal.
        drawing.wire("m4", XC + side * 100.5, INPUT_GROUPS["p"] + 6.0, XC + side * 100.5, STEER_TRACKS["vbn"], 0.6)

    # stage 1 loads from vcc through the shift resistor
    for side, net in ((-1, "stage1_p"), (1, "stage1_n")):
        bottom, top = drawing.rppd(XC + side * 7.0 - 2.0, 113.0, 4, 2.06)
        load_stub(drawing, bottom, track_at(first, net, bottom[0]))
    drawing.rect("m1", XC - 8.98, 115.19, XC + 8.98, 116.67)
    bottom, top = drawing.rppd(XC - 2.0, 116.8, 4, 2.06)
    drawing.rect("m1", XC - 1.98, top[1] - 0.15, XC + 1.98, 120.9)
    drawing.via_block(XC - 1.9, 119.1, XC + 1.9, 120.8, "m1", "tm1")

    # stage 2
    # straight up to the outer stage 2 devices, whose bases they drive
    for side, net in ((-1, "stage1_p"), (1, "stage1_n")):
        x = XC + side * 15.6
        drawing.trunk(x, track_at(first, net, x), track_at(second, net, x), width=0.3)
        drawing.keep_clear(x - 0.3, track_at(first, net, x), x + 0.3, track_at(second, net, x))
    centres = [XC - 15.6, XC - 8.4, XC + 8.4, XC + 15.6]
    npn_row(drawing, centres, STAGE2_Y, "abba", {"a": "stage2_n", "b": "stage2_p"},
            {"a": "stage1_p", "b": "stage1_n"}, second, second["gnd"])
    drawing.wire("m2", centres[0], STAGE2_Y, centres[-1], STAGE2_Y, 1.4)
    # two strips for the 3 mA, either side of the twist in the base tracks
    degeneration(drawing, STAGE2_Y, 2.85, second["stage2_tail"], spans=((-3.9, -1.9), (1.9, 3.9)))
    twisted_pair(drawing, second, ("stage1_p", "stage1_n"), XC - 15.6, XC + 15.6, 0.3, "m2")
    twisted_pair(drawing, second, ("stage2_p", "stage2_n"), XC - 15.6, XC + 15.6, 1.0, "m4")
    drawing.keep_clear(XC - 20.9, 125.7, XC + 20.9, 137.2)
    drawing.wire("m3", XC - 21.3, second["gnd"], XC + 21.3, second["gnd"], 0.6)
    drawing.wire("m3", XC - 34.0, second["stage2_tail"], XC + 34.0, second["stage2_tail"], 1.5)
    tails(drawing, 127.6, 23.0, 15, second["stage2_tail"], 119.3, 137.95)
    for side in (-1, 1):
        drawing.wire("m3", XC + side * 21.0, 119.3, XC + side * TRUNK["gnd"], 119.3, 0.6)
        drawing.trunk(XC + side * 21.0, 119.3, 145.0)
        drawing.via(XC + side * 21.0, second["gnd"], "m3", "m4")

    # stage 2 loads straight from vcc
    for side, net in ((-1, "stage2_p"), (1, "stage2_n")):
        bottom, top = drawing.rppd(XC + side * 7.0 - 2.0, 140.0, 4, 1.28)
        load_stub(drawing, bottom, track_at(second, net, bottom[0]))
        drawing.rect("m1", top[0] - 1.98, top[1] - 0.15, top[0] + 1.98, 143.8)
        drawing.via_block(top[0] - 1.9, 141.9, top[0] + 1.9, 143.7, "m1", "tm1")
        x = XC + side * 15.6
        drawing.trunk(x, track_at(second, net, x), 147.3, width=0.3)
        drawing.keep_clear(x - 0.3, 134.0, x + 0.3, 147.6)

    # emitter followers and their sinks
    drawing.wire("m3", XC - 24.5, 145.0, XC + 24.5, 145.0, 0.6)
    drawing.via_block(XC - 1.0, 144.7, XC + 1.0, 145.3, "m3", "m5", plane=True)
    for side, polarity in ((-1, "p"), (1, "n")):
        centres = sorted([XC + side * 8.4, XC + side * 15.6])
        npn_row(drawing, centres, FOLLOW_Y, "aa", {"a": "vcc"}, {"a": "base"}, {"base": 147.3}, 145.0)
        drawing.wire("m3", XC + side * 8.4, 147.3, XC + side * 15.6, 147.3, 0.6)
        for x in centres:
            drawing.rect("m1", x - 0.5, FOLLOW_Y + 1.01, x + 0.5, 158.4)
            drawing.via_block(x - 0.5, 156.9, x + 0.5, 158.3, "m1", "tm1")
        bottom, top = drawing.rppd(XC + side * 24.0 - 1.0, 148.5, 2, 5.1)
        drawing.wire("m2", XC + side * 8.4, FOLLOW_Y, XC + side * 24.0, FOLLOW_Y, 2.0)
        drawing.via_block(top[0] - 0.98, top[1] - 0.15, top[0] + 0.98, top[1] + 0.15, "m1", "m2")
        drawing.rect("m2", top[0] - 1.0, FOLLOW_Y, top[0] + 1.0, top[1] + 0.2)
        drawing.stub(bottom[0], bottom[1], 145.0)
        drawing.rect("m1", bottom[0] - 0.98, 146.9, bottom[0] + 0.98, bottom[1] + 0.15)
        drawing.via_block(bottom[0] - 0.98, 147.0, bottom[0] + 0.98, 148.0, "m1", "m5", plane=True)
        drawing.label("out_" + polarity, "m2", XC + side * 20.0, FOLLOW_Y)
        drawing.keep_clear(XC + side * 8.1, 147.0, XC + side * 15.9, 147.6)
        drawing.keep_clear(XC + side * 8.4, FOLLOW_Y - 1.0, XC + side * 25.0, FOLLOW_Y + 1.0)

    # vcc rails on TopMetal1 between the outer spines
    for y1, y2 in RAILS:
        drawing.rect("tm1", XC - 122.0, y1, XC + 122.0, y2)
    for side in (-1, 1):
        drawing.rect("tm1", XC + side * 118.0, 80.0, XC + side * 122.0, RAILS[-1][1])
        # inner spines down to the vcc track of the steering row, clear of the base tracks
        drawing.rect("tm1", XC + side * 64.0, STEER_TRACKS["vcc"] - 0.9, XC + side * 68.0, RAILS[0][1])
        drawing.via_block(XC + side * 64.5, STEER_TRACKS["vcc"] - 0.45, XC + side * 67.5,
                          STEER_TRACKS["vcc"] + 0.45, "m3", "tm1")


def ground_plane(drawing):
    """Metal5 ground over the buffer, with two straps down to the DAC row's Metal5 ground strip.
    Drawn last: it keeps 0.65 um from every Metal5 shape already there. It is split into bands
    under 30 um tall because wider Metal5 would need slits."""
    um = 1000
    layer = drawing.layer("m5")
    plane = db.Region()
    for box in ((XC - 93.8, 94.0, XC + 93.8, 114.0), (XC - 93.8, 115.0, XC + 93.8, 135.0),
                (XC - 93.8, 136.0, XC + 93.8, 161.0), (XC - 93.8, 19.0, XC - 88.8, 161.0),
                (XC + 88.8, 19.0, XC + 93.8, 161.0)):
        plane.insert(db.Box(*[int(round(value * um)) for value in box]))
    above_strip = db.Region(db.Box(int(-50 * um), int(23.3 * um), int(250 * um), int(200 * um)))
    taps = db.Region()
    for box in drawing.plane_taps:
        taps.insert(db.Box(*[int(round(value * um)) for value in box]))
    existing = db.Region(drawing.top.begin_shapes_rec(layer)).interacting(above_strip).not_interacting(taps)
    plane -= existing.sized(int(0.65 * um))
    clear = db.Region()
    for box in drawing.clear:
        clear.insert(db.Box(*[int(round(value * um)) for value in box]))
    plane -= clear.sized(int(1.5 * um))
    plane = plane.sized(-int(0.3 * um)).sized(int(0.3 * um))
    drawing.top.shapes(layer).insert(plane)


def draw(top_name="phase_interpolator"):
    drawing = Drawing(top_name)
    pins, _ = dac_row(drawing, 0, 0)
    for side in (-1, 1):
        steering(drawing, side)
    bias(drawing)
    core(drawing)
    supplies(drawing)
    for side in (-1, 1):
        inputs(drawing, side)
    coupling(drawing)
    buffer(drawing)
    ground_plane(drawing)

    for k, (x, y) in enumerate(pins):
        drawing.label(f"c{k}", "m2", x, y - 0.2)
    drawing.label("vbn", "m3", 2.0, DAC_Y["vbn"])
    drawing.label("vdd", "m3", 2.0, STEER_TRACKS["vdd"])
    drawing.label("gnd", "m5", XC + 50.0, 159.0)
    drawing.label("vcc", "tm1", XC + 50.0, RAILS[-1][0] + 2.0)
    drawing.label("sign_i", "m3", XC - 80, STEER_TRACKS["sign"])
    drawing.label("sign_q", "m3", XC + 80, STEER_TRACKS["sign"])
    return drawing


def write_png(gds, png, width=900):
    """Picture of the drawn block with the kit's layer colours, for the documentation."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


def main(argv):
    """phase_interpolator.py [OUTPUT.gds] [--png PATH]"""
    output = "build/gds/phase_interpolator.gds"
    png = None
    args = list(argv)
    if "--png" in args:
        index = args.index("--png")
        png = args[index + 1]
        del args[index:index + 2]
    if args:
        output = args[0]
    drawing = draw()
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    drawing.layout.write(output)
    if png:
        write_png(output, png)


if __name__ == "__main__":
    main(sys.argv[1:])
