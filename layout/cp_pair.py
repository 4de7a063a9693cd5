#!/usr/bin/env python3
# HEMP pump cell pair layout

import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"
PARTS = OUT / "parts"

# GDS layers (layer, datatype)
M1, VIA1 = (68, 20), (68, 44)
M2, VIA2 = (69, 20), (69, 44)
M3, VIA3 = (70, 20), (70, 44)
M4, VIA4 = (71, 20), (71, 44)
M5 = (72, 20)
NWELL, HVI = (64, 20), (75, 20)
TEXT = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# cut size, spacing and metal margin of each via
CUTS = {VIA1: (0.15, 0.17, 0.06), VIA2: (0.2, 0.2, 0.09), VIA3: (0.2, 0.2, 0.09), VIA4: (0.8, 0.8, 0.32)}
BELOW = {VIA1: M1, VIA2: M2, VIA3: M3, VIA4: M4}
ABOVE = {VIA1: M2, VIA2: M3, VIA3: M4, VIA4: M5}

# Single devices come from the kit's Magic generators. The thick-oxide switches are
# one finger each, so every drain and source is one strip that leaves the device at
# one end. Both guard rings carry metal1 on their long sides only.
MAGIC_PARTS = r"""
drc off
proc part {name args} { load $name; box 0 0 0 0; magic::gencell {*}$args }
set ring {guard 1 botc 0 viagl 100 viagr 100}
part nsw sky130::sky130_fd_pr__nfet_g5v0d10v5 nsw_dev w 50 l 0.5 nf 1 {*}$ring
part psw sky130::sky130_fd_pr__pfet_g5v0d10v5 psw_dev w 50 l 0.5 nf 1 {*}$ring
part pclamp sky130::sky130_fd_pr__pfet_g5v0d10v5 pclamp_dev w 4 l 0.5 nf 1 {*}$ring
part cfly sky130::sky130_fd_pr__cap_mim_m3_1 cfly_dev w 30 l 28.5
part cboost sky130::sky130_fd_pr__cap_mim_m3_1 cboost_dev w 22 l 22
load dnw
box 0 0 %(dnw_w)gum %(dnw_h)gum
sky130::mvdeep_nwell_draw
box 1um -0.115um %(dnw_tie)gum 0.055um
paint mcon
box grow c 0.06um
paint m1
load vsstap
box 0 0 0.9um %(tap_h)gum
paint mvpsd
box 0.25um 0.25um 0.65um %(tap_c)gum
paint mvpsc
box 0.2um 0.2um 0.7um %(tap_l)gum
paint li
box 0.25um 0.3um 0.65um %(tap_m)gum
paint mcon
box grow c 0.06um
paint m1
load parts
box 0 0 0 0
foreach cell {nsw psw pclamp cfly cboost dnw vsstap} { getcell $cell; move e 100um }
gds write %(gds)s
quit -noprompt
"""

# floorplan of cell A, in um above the pair's axis
PITCH_CAP = 33.2          # flying capacitor columns
WIDTH_CAP = 31.86         # metal3 plate width of a flying capacitor
TAB = 2.6                 # bottom-plate tab under each flying capacitor
PLATE = 28.9              # metal3 plate height of a flying capacitor
COLUMNS = 14              # one row of capacitors for each stage, phase A on the left
SPLIT = 4.0               # extra space between the phase A and phase B columns
X_CAPS = 18.0             # left edge of both capacitor rows
X_SWITCHES = (18.0, 258.0)
BUS = 2.0                 # metal5 bus width
GAP = 1.6                 # metal5 spacing
TRACK = 0.8               # channel track width

# Upper channel tracks are grouped by phase with a spare track between the groups,
# and MID runs between the two gate clocks. GA follows GATE, which is low while FLY
# is high, so it joins phase B.
BOTTOM = {"axis": 0.0, "gate": 1.6, "mid": 3.2, "well": 4.8, "gaten": 6.4}
TOP = {"sa1": 68.0, "sa2": 69.6, "gb": 71.2, "ga": 74.4, "sb1": 76.0, "sb2": 77.6}
Y_BUS_S1B = 79.0
Y_ROW = (83.6, 83.6 + TAB + PLATE + 3 * GAP + 2 * BUS)
Y_DNW = 8.0
DNW_W, DNW_H = 13.2, 58.5
Y_DEV = Y_DNW + 3.4
DEVICE_PITCH = 4.5
Y_BOOST = 12.0


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def vias(cell, via, x0, y0, x1, y1, metals=True):
    """Fill a box with cuts of one via, and cover it with both metals."""
    size, space, margin = CUTS[via]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    if metals:
        rect(cell, BELOW[via], x0, y0, x1, y1)
        rect(cell, ABOVE[via], x0, y0, x1, y1)
    counts = []
    for low, high in ((x0, x1), (y0, y1)):
        room = high - low - 2 * margin
        counts.append(max(1, int((room + space) // (size + space) + 1e-9)))
    nx, ny = counts
    start_x = (x0 + x1 - nx * size - (nx - 1) * space) / 2
    start_y = (y0 + y1 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x = round((start_x + i * (size + space)) * 200) / 200
            y = round((start_y + j * (size + space)) * 200) / 200
            rect(cell, via, x, y, x + size, y + size)


class Half:
    """Cell A, drawn above the axis. Net labels are kept to be placed in the top cell."""

    def __init__(self, parts):
        self.parts = parts
        self.cell = gdstk.Cell("cp_cell_a")
        self.labels = []
        self.spans = {}

    def place(self, name, x, y):
        self.cell.add(gdstk.Reference(self.parts[name], (x, y)))

    def label(self, net, layer, x, y):
        self.labels.append((net, TEXT[layer], x, y))

    def reach(self, track, net, x):
        """Note that a net's channel track must reach x."""
        low, high = self.spans.get((track, net), (x, x))
        self.spans[track, net] = (min(low, x), max(high, x))

    def drop(self, track, net, x, y_from, width=0.4):
        """A metal2 column from y_from to a track of the lower channel, with its via2."""
        y = BOTTOM[track]
        rect(self.cell, M2, x - width / 2, y_from, x + width / 2, y + TRACK / 2 - 0.3)
        vias(self.cell, VIA2, x - 0.2, y + 0.1, x + 0.2, y + TRACK - 0.1)
        self.reach(("bottom", track), net, x)

    def rise(self, track, net, x, y_from, width=0.4):
        """A metal2 column from y_from up to a track of the upper channel, with its via2."""
        y = TOP[track]
        rect(self.cell, M2, x - width / 2, y_from, x + width / 2, y + TRACK - 0.1)
        vias(self.cell, VIA2, x - 0.2, y + 0.1, x + 0.2, y + TRACK - 0.1)
        self.reach(("top", track), net, x)

    def tracks(self):
        # Draw only the upper half of the axis track, so cell B's mirror completes it
        for (side, track), net in self.spans:
            low, high = self.spans[(side, track), net]
            y = BOTTOM[track] if side == "bottom" else TOP[track]
            y0 = max(y, 0.0) if track == "axis" else y
            y1 = y + TRACK / 2 if track == "axis" else y + TRACK
            rect(self.cell, M3, low - 1.5, y0, high + 1.5, y1)
            self.label(net, M3, (low + high) / 2, (y0 + y1) / 2)

    def device(self, name, x, y, top_net, gate_net, bottom_net, ring_net, height):
        """One switch or clamp: right strip up, gate up, left strip and ring down."""
        self.place(name, x, y)
        cell = self.cell
        strip_top = y + height[1]
        strip_low = y + height[0]

        # Connect both strips to metal2 along their length
        for left, right in ((0.54, 0.80), (1.33, 1.59)):
            rect(cell, M1, x + left, strip_low, x + right, strip_top)
            rect(cell, M2, x + left, strip_low, x + right, strip_top)
            vias(cell, VIA1, x + left, strip_low + 0.1, x + right, strip_top - 0.1, metals=False)
        self.rise(top_net[0], top_net[1], x + 1.46, strip_top - 0.5)
        self.drop(bottom_net[0], bottom_net[1], x + 0.67, strip_low + 0.5)

        # Take the gate over the ring to a metal2 column left of the device
        jog = y + height[2]
        rect(cell, M1, x + 0.835, y + height[3], x + 1.295, jog + 0.4)
        rect(cell, M1, x - 1.0, jog, x + 1.295, jog + 0.4)
        vias(cell, VIA1, x - 1.0, jog, x - 0.6, jog + 0.4)
        self.rise(gate_net[0], gate_net[1], x - 0.8, jog)

        # Tie the ring from its left side
        vias(cell, VIA1, x - 0.13, y + 0.1, x + 0.13, y + 1.2)
        self.drop(ring_net[0], ring_net[1], x, y + 0.6, width=0.26)

    def stage(self, k, x0):
        """One stage's switches: NMOS pair in deep n-well, PMOS n-well, boost capacitors."""
        n = str(k + 1)
        into = ("axis", "VIN") if k == 0 else ("mid", "MID")
        out = ("mid", "MID") if k == 0 else ("axis", "VOUT")
        sa, sb, ga, gb = ("sa" + n, "S%sA" % n), ("sb" + n, "S%sB" % n), ("ga", "GA" + n), ("gb", "GB" + n)
        well_p, well_n = ("well", "PW" + n), ("well", "NW" + n)
        nmos = (0.655, 50.655, 52.2, 50.815)
        pmos = (0.655, 50.655, 52.3, 50.86)
        clamp = (0.655, 4.655, 6.3, 4.86)

        # NMOS switches in their isolated p-well
        x_dnw = x0 + 2.0
        self.place("dnw", x_dnw, Y_DNW)
        rect(self.cell, HVI, x_dnw - 0.55, Y_DNW - 0.55, x_dnw + DNW_W + 0.55, Y_DNW + DNW_H + 0.55)
        x_n = x_dnw + 3.2
        self.device("nsw", x_n, Y_DEV, sa, sb, into, well_p, nmos)
        self.device("nsw", x_n + DEVICE_PITCH, Y_DEV, sb, sa, into, well_p, nmos)
        vias(self.cell, VIA1, x_dnw + 1.5, Y_DNW - 0.175, x_dnw + 2.0, Y_DNW + 0.26)
        self.drop("well", "PW" + n, x_dnw + 1.75, Y_DNW)

        # PMOS switches and gate clamps in one n-well
        x_p = x_dnw + DNW_W + 5.0 + 1.0
        self.device("psw", x_p, Y_DEV, sa, ga, out, well_n, pmos)
        self.device("psw", x_p + DEVICE_PITCH, Y_DEV, sb, gb, out, well_n, pmos)
        self.device("pclamp", x_p + 2 * DEVICE_PITCH, Y_DEV, ga, gb, out, well_n, clamp)
        self.device("pclamp", x_p + 3 * DEVICE_PITCH, Y_DEV, gb, ga, out, well_n, clamp)
        well = (x_p - 1.0, Y_DEV - 1.0, x_p + 3 * DEVICE_PITCH + 3.1, Y_DEV + 53.0)
        rect(self.cell, NWELL, *well)
        rect(self.cell, HVI, *well)

        # Boost capacitors beside the switches they drive
        x_b = well[2] + 2.5
        for top, bottom in ((ga, "gate"), (gb, "gaten")):
            self.place("cboost", x_b, Y_BOOST)
            rect(self.cell, M3, x_b, Y_BOOST - 1.2, x_b + 23.86, Y_BOOST)
            vias(self.cell, VIA2, x_b + 2.0, Y_BOOST - 1.1, x_b + 3.0, Y_BOOST - 0.3)
            self.drop(bottom, bottom.upper(), x_b + 2.5, Y_BOOST - 0.7, width=1.0)
            self.down_to(top, x_b + 5.0, Y_BOOST + 22.0)
            x_b += 23.86 + 2.5

    def down_to(self, net, x, y_from):
        """A 2 um metal4 column from y_from to a track of the upper channel, with its via3."""
        y_track = TOP[net[0]]
        rect(self.cell, M4, x, min(y_from, y_track), x + 2.0, max(y_from, y_track + TRACK))
        vias(self.cell, VIA3, x, y_track, x + 2.0, y_track + TRACK, metals=False)
        self.reach(("top", net[0]), net[1], x + 1.0)

    def capacitors(self):
        """Flying capacitors of both stages, one row each, phase A columns left of phase B.

        A phase B column is the mirror of a phase A column, and each clock strap runs
        under its own group only. Every top plate reaches its metal5 bus through a
        finger over its own plate. Row 0 takes phase A up and row 1 takes it down, so
        both buses between the rows carry phase A."""
        half = COLUMNS // 2

        def column_x(column):
            return X_CAPS + column * PITCH_CAP + (SPLIT if column >= half else 0.0)

        end_a = column_x(half - 1) + WIDTH_CAP
        start_b = column_x(half)
        right = column_x(COLUMNS - 1) + WIDTH_CAP
        buses = {}
        for k, base in enumerate(Y_ROW):
            plate = base + TAB
            below = base - GAP - BUS
            above = plate + PLATE + GAP
            a_up = k == 0
            buses["S%dA" % (k + 1)] = above if a_up else below
            buses["S%dB" % (k + 1)] = below if a_up else above
            for column in range(COLUMNS):
                x = column_x(column)
                phase_a = column < half
                self.place("cfly", x, plate)

                # Mirror a phase B column about its own centre
                def across(low, high):
                    if phase_a:
                        return x + low, x + high
                    return x + WIDTH_CAP - high, x + WIDTH_CAP - low

                # Bottom plate to its clock strap
                tab_left, tab_right = across(1.0, 5.0)
                rect(self.cell, M3, tab_left, base, tab_right, plate)
                vias(self.cell, VIA2, tab_left, base + 0.2, tab_right, base + 0.8, metals=False)

                # Top plate to its bus
                finger_left, finger_right = across(13.0, 17.0)
                if phase_a == a_up:
                    vias(self.cell, VIA4, finger_left, plate + 18.0, finger_right, plate + 26.0, metals=False)
                    rect(self.cell, M5, finger_left, plate + 18.0, finger_right, above + BUS)
                else:
                    vias(self.cell, VIA4, finger_left, plate + 3.0, finger_right, plate + 11.0, metals=False)
                    rect(self.cell, M5, finger_left, below, finger_right, plate + 11.0)

            # Clock straps under their own tabs
            rect(self.cell, M2, X_CAPS - 16.0, base + 0.2, column_x(half - 1) + 5.0, base + 0.8)
            rect(self.cell, M2, start_b + WIDTH_CAP - 5.0, base + 0.2, right + 10.0, base + 0.8)

        # Buses over their own group and their way down to the upper channel
        rect(self.cell, M5, start_b, buses["S1B"], right, buses["S1B"] + BUS)
        for x in (X_CAPS + 240.0 + SPLIT, X_CAPS + 340.0):
            vias(self.cell, VIA4, x, buses["S1B"], x + 2.0, buses["S1B"] + BUS)
            self.down_to(("sb1", "S1B"), x, buses["S1B"])
        spines = (("S1A", "sa1", X_CAPS - 6.0, X_CAPS - 6.0, end_a),
                  ("S2A", "sa2", X_CAPS - 12.0, X_CAPS - 12.0, end_a),
                  ("S2B", "sb2", right + 2.0, start_b, right + 6.0))
        for net, track, x_spine, low, high in spines:
            y_bus = buses[net]
            rect(self.cell, M5, low, y_bus, high, y_bus + BUS)
            rect(self.cell, M5, x_spine, Y_BUS_S1B, x_spine + 4.0, y_bus + BUS)
            vias(self.cell, VIA4, x_spine, Y_BUS_S1B, x_spine + 4.0, Y_BUS_S1B + BUS)
            self.down_to((track, net), x_spine + 1.0, Y_BUS_S1B + BUS)

        # Clock spines at both ends
        rect(self.cell, M2, X_CAPS - 16.0, Y_ROW[0] + 0.2, X_CAPS - 14.0, Y_ROW[1] + 0.8)
        rect(self.cell, M2, right + 8.0, Y_ROW[0] + 0.2, right + 10.0, Y_ROW[1] + 0.8)
        self.label("FLY", M2, X_CAPS - 15.0, (Y_ROW[0] + Y_ROW[1]) / 2)
        self.label("FLYN", M2, right + 9.0, (Y_ROW[0] + Y_ROW[1]) / 2)

    def draw(self):
        for k, x0 in enumerate(X_SWITCHES):
            self.stage(k, x0)
        self.capacitors()

        # Substrate tap, joined to cell B's on the axis
        self.place("vsstap", 0.0, 2.0)
        rect(self.cell, M1, 0.19, 0.0, 0.71, 2.5)
        self.label("VSS", M1, 0.45, 1.0)

        self.tracks()


def make_parts():
    PARTS.mkdir(parents=True, exist_ok=True)
    gds = PARTS / "parts.gds"
    script = PARTS / "parts.tcl"
    script.write_text(MAGIC_PARTS % {"dnw_w": DNW_W, "dnw_h": DNW_H, "dnw_tie": DNW_W - 1.0,
                                     "tap_h": 12.0, "tap_c": 11.75, "tap_l": 11.8, "tap_m": 11.7,
                                     "gds": gds})
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                         cwd=PARTS, capture_output=True, text=True)
    if run.returncode or not gds.exists():
        sys.exit("magic failed to draw the devices:\n" + run.stdout[-2000:] + run.stderr[-2000:])
    return gds


def main():
    print("drawing the devices with Magic")
    library = gdstk.read_gds(str(make_parts()))
    parts = {cell.name: cell for cell in library.cells}
    library.remove(parts.pop("parts"))

    print("placing and wiring cell A")
    half = Half(parts)
    half.draw()
    library.add(half.cell)

    # Mirror cell A about the axis for cell B
    print("mirroring cell B and labelling ports")
    top = gdstk.Cell("cp_pair")
    top.add(gdstk.Reference(half.cell, (0, 0)))
    top.add(gdstk.Reference(half.cell, (0, 0), x_reflection=True))
    shared = {"VIN", "VOUT", "VSS"}
    for net, layer, x, y in half.labels:
        if net in shared:
            top.add(gdstk.Label(net, (x, y), layer=layer[0], texttype=layer[1]))
            continue
        for prefix, sign in (("A_", 1), ("B_", -1)):
            top.add(gdstk.Label(prefix + net, (x, sign * y), layer=layer[0], texttype=layer[1]))
    library.add(top)

    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "cp_pair.gds"
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {path.relative_to(ROOT)}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
