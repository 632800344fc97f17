"""Layout of the ring oscillator cell (spice/ring.spice), written to build/layout/ring.gds or a given path."""

import argparse
import datetime
import pathlib
import sys

import gdstk

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "urpm": (79, 20), "polyres": (66, 13),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
GRID = 0.005

cell = gdstk.Cell("ring")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer_number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))


def box(layer, x, y, width, height):
    rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(layer, text, x, y):
    layer_number, texttype = LABELS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))


def cut_array(layer, size, pitch, x0, y0, x1, y1):
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - (columns - 1) * pitch) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch) / 2
    for i in range(columns):
        for j in range(rows):
            box(layer, left + i * pitch, bottom + j * pitch, size, size)


# via stack

STACK = ["li", "met1", "met2", "met3", "met4"]
CUTS = {"li": ("mcon", 0.17), "met1": ("via1", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}
PAD = {"li": 0.33, "met1": 0.32, "met2": 0.37, "met3": 0.5, "met4": 0.5}


def via(x, y, bottom, top):
    """Single cuts from layer bottom up to layer top, each metal with its own landing pad."""
    lower = STACK.index(bottom)
    upper = STACK.index(top)
    for index in range(lower, upper + 1):
        layer = STACK[index]
        size = PAD[layer]
        box(layer, x, y, size, size)
        if index < upper:
            cut, cut_size = CUTS[layer]
            box(cut, x, y, cut_size, cut_size)


def via1(x, y):
    box("via1", x, y, 0.15, 0.15)
    box("met1", x, y, 0.32, 0.32)
    box("met2", x, y, 0.32, 0.32)


def tap_strip(x0, y0, x1, y1):
    """Substrate contact strip, li only, for latch-up spacing inside the cell."""
    rect("tap", x0, y0, x1, y1)
    rect("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect("li", x0, y0, x1, y1)
    if x1 - x0 > y1 - y0:
        cut_array("licon", 0.17, 0.5, x0 + 0.2, y0 + 0.06, x1 - 0.2, y1 - 0.06)
    else:
        cut_array("licon", 0.17, 0.5, x0 + 0.06, y0 + 0.2, x1 - 0.06, y1 - 0.2)


def wire(layer, x0, y0, x1, y1, width):
    """Manhattan segment of the given width between two points on one layer."""
    if abs(x0 - x1) < 1e-9:
        rect(layer, x0 - width / 2, min(y0, y1) - width / 2, x0 + width / 2, max(y0, y1) + width / 2)
    else:
        rect(layer, min(x0, x1) - width / 2, y0 - width / 2, max(x0, x1) + width / 2, y0 + width / 2)


# nfet with vertical fingers

def nfet(x0, y0, w, l, fingers, strip_end, gate_exit):
    """Fingers drawn upward from (x0, y0). Strip i is strapped on met1 to y = strip_end(i)
    and gets a via1 there; the gate bar runs under the diffusion on poly and li and ends
    at x = gate_exit with a contact to met1. Returns the strip centres."""
    pitch = l + 0.33
    length = 0.62 + fingers * l + (fingers - 1) * 0.33
    rect("diff", x0, y0, x0 + length, y0 + w)
    rect("nsdm", x0 - 0.125, y0 - 0.125, x0 + length + 0.125, y0 + w + 0.125)
    strips = [x0 + 0.145 + i * pitch for i in range(fingers + 1)]
    for i in range(fingers):
        left = x0 + 0.31 + i * pitch
        rect("poly", left, y0 - 0.67, left + l, y0 + w + 0.15)

    # strip contacts and straps
    for i, centre in enumerate(strips):
        cut_array("licon", 0.17, 0.34, centre - 0.085, y0 + 0.08, centre + 0.085, y0 + w - 0.08)
        rect("li", centre - 0.085, y0, centre + 0.085, y0 + w)
        cut_array("mcon", 0.17, 0.36, centre - 0.085, y0 + 0.08, centre + 0.085, y0 + w - 0.08)
        end = strip_end(i)
        rect("met1", centre - 0.13, min(end, y0) - 0.16, centre + 0.13, max(end, y0 + w) + 0.16)
        via1(centre, end)

    # gate bar
    left = min(x0 + 0.31, gate_exit - 0.25)
    right = max(x0 + length - 0.31, gate_exit + 0.25)
    rect("poly", left, y0 - 0.67, right, y0 - 0.3)
    rect("npc", left - 0.1, y0 - 0.72, right + 0.1, y0 - 0.25)
    cut_array("licon", 0.17, 0.34, left + 0.08, y0 - 0.57, right - 0.08, y0 - 0.4)
    rect("li", left, y0 - 0.62, right, y0 - 0.35)
    box("mcon", gate_exit, y0 - 0.485, 0.17, 0.17)
    box("met1", gate_exit, y0 - 0.485, 0.26, 0.32)
    return strips


# resistors and MIM, as the kit's device generators draw them

def res_high_po(x0, y0, l):
    w = 5.73
    top = y0 + l + 4.16
    rect("poly", x0, y0, x0 + w, top)
    rect("polyres", x0, y0 + 2.08, x0 + w, y0 + 2.08 + l)
    for bottom in (y0, top - 2.16):
        for k in range(8):
            rect("licon", x0 + 0.285 + 0.71 * k, bottom + 0.08, x0 + 0.475 + 0.71 * k, bottom + 2.08)
        rect("li", x0, bottom, x0 + w, bottom + 2.16)
        cut_array("mcon", 0.17, 0.36, x0 + 0.08, bottom + 0.1, x0 + w - 0.08, bottom + 2.06)
        rect("met1", x0 + 0.02, bottom + 0.06, x0 + w - 0.02, bottom + 2.1)
    rect("rpm", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, top + 0.2)
    rect("psdm", x0 - 0.11, y0 - 0.11, x0 + w + 0.11, top + 0.11)
    rect("npc", x0 - 0.095, y0 - 0.095, x0 + w + 0.095, top + 0.095)


def res_xhigh_po(xc, y0, l):
    """Body and heads only; the urpm implant is drawn once over a group of these."""
    x0 = xc - 0.175
    top = y0 + l + 4.16
    rect("poly", x0, y0, x0 + 0.35, top)
    rect("polyres", x0, y0 + 2.08, x0 + 0.35, y0 + 2.08 + l)
    for bottom in (y0, top - 2.16):
        rect("licon", x0 + 0.08, bottom + 0.08, x0 + 0.27, bottom + 2.08)
        rect("li", x0, bottom, x0 + 0.35, bottom + 2.16)
        cut_array("mcon", 0.17, 0.36, x0 + 0.09, bottom + 0.09, x0 + 0.26, bottom + 2.07)
        rect("met1", x0, bottom + 0.03, x0 + 0.35, bottom + 2.13)
    rect("psdm", x0 - 0.11, y0 - 0.11, x0 + 0.46, top + 0.11)
    rect("npc", x0 - 0.095, y0 - 0.095, x0 + 0.445, top + 0.095)


def mim(x0, y0, w, l):
    """Bottom plate on met3 from (x0, y0), top plate on met4 over the capm. Magic reports
    w along x and LVS compares w and l one by one, so w must be drawn along x."""
    rect("met3", x0, y0, x0 + w + 0.4, y0 + l + 0.4)
    rect("capm", x0 + 0.2, y0 + 0.2, x0 + 0.2 + w, y0 + 0.2 + l)
    rect("met4", x0 + 0.395, y0 + 0.395, x0 + w + 0.005, y0 + l + 0.005)
    cut_array("via3", 0.2, 0.4, x0 + 0.5, y0 + 0.5, x0 + w - 0.1, y0 + l - 0.1)


def tap_ring(x0, y0, x1, y1):
    for (ax, ay, bx, by) in ((x0, y0, x1, y0), (x0, y1, x1, y1), (x0, y0, x0, y1), (x1, y0, x1, y1)):
        wire("tap", ax, ay, bx, by, 0.6)
        wire("psdm", ax, ay, bx, by, 0.85)
        wire("li", ax, ay, bx, by, 0.6)
        wire("met1", ax, ay, bx, by, 1.0)
    for (ax, ay, bx, by) in ((x0 + 0.5, y0, x1 - 0.5, y0), (x0 + 0.5, y1, x1 - 0.5, y1)):
        cut_array("licon", 0.17, 0.5, ax, ay - 0.085, bx, ay + 0.085)
        cut_array("mcon", 0.17, 0.5, ax, ay - 0.085, bx, ay + 0.085)
    for (ax, ay, bx, by) in ((x0, y0 + 0.5, x0, y1 - 0.5), (x1, y0 + 0.5, x1, y1 - 0.5)):
        cut_array("licon", 0.17, 0.5, ax - 0.085, ay, ax + 0.085, by)
        cut_array("mcon", 0.17, 0.5, ax - 0.085, ay, ax + 0.085, by)


# floorplan

PITCH = 40.0
CENTRES = [0.0, PITCH, 2 * PITCH]
TRUNK = 12.0
PLATE_TRUNK = 7.9
CF_VIA = 5.5
TAB_VIA = 6.0
RING_X = (-20.5, 2 * PITCH + 20.5)

BAND_TOP = 65.0
BITS = [
    # bit line, MIM w and l, switch w (the schematic's), bias resistor offset from the centre
    ("b0", 5.6, 5.6, 1.5, 2.0),
    ("b1", 5.6, 11.35, 3.0, 3.0),
    ("b2", 11.35, 11.35, 6.0, 4.0),
    ("b3", 11.35, 22.85, 12.0, 5.0),
]
PLATE_INNER = 7.0
CF_BOTTOM = 45.25

VTX_Y = BAND_TOP + 3.5
VTM_Y = VTX_Y + 1.0
VSS_Y = VTM_Y + 1.0
TAIL_Y = VSS_Y + 1.5
TAIL_DRAIN_Y = TAIL_Y + 8.8
G2_Y = TAIL_DRAIN_Y + 1.5
G1_Y = G2_Y + 1.5
SX_Y = G1_Y + 1.5
SM_Y = SX_Y + 1.0
CORE_Y = SM_Y + 1.35
DRAIN_Y = CORE_Y + 5.3
TRACK_Y = [DRAIN_Y + 1.5 + 2.0 * i for i in range(6)]
LOAD_Y = TRACK_Y[-1] + 1.7
LOAD_L = 5.3
VDD_Y = LOAD_Y + LOAD_L + 4.16 - 1.08
RING_Y = (1.0, LOAD_Y + LOAD_L + 4.16 + 2.5)
BUS_X = (RING_X[0] - 1.5, RING_X[1] + 1.5)


def plate_tops():
    tops = [BAND_TOP]
    for name, cap_w, cap_l, switch_w, offset in BITS[:-1]:
        tops.append(tops[-1] - cap_l - 0.4 - 2.5)
    return tops


def bus(name, y, layer="met2", height=0.5):
    rect(layer, BUS_X[0], y - height / 2, BUS_X[1], y + height / 2)
    label(layer, name, BUS_X[0] + 0.3, y)


def stage(xc, cf_top_side):
    # loads
    for side in (-1, 1):
        res_high_po(xc + side * TRUNK - 5.73 / 2, LOAD_Y, LOAD_L)
        via(xc + side * TRUNK, LOAD_Y + 1.08, "met1", "met4")
        cut_array("via1", 0.15, 0.4, xc + side * TRUNK - 2.6, VDD_Y - 0.9, xc + side * TRUNK + 2.6, VDD_Y + 0.9)

    # main pair (6 x 3.5) and cross-coupled pair (2 x 4.5), mirrored
    for side in (-1, 1):
        main_length = 0.62 + 6 * 0.15 + 5 * 0.33
        cross_length = 0.62 + 2 * 0.15 + 0.33
        main_x = xc - 9.0 if side < 0 else xc + 9.0 - main_length
        cross_x = xc - 3.0 if side < 0 else xc + 3.0 - cross_length
        nfet(main_x, CORE_Y, 3.5, 0.15, 6, lambda i: DRAIN_Y if i % 2 else SM_Y, xc + side * TRUNK)
        nfet(cross_x, CORE_Y, 4.5, 0.15, 2, lambda i: DRAIN_Y if i % 2 else SX_Y, xc + side * 1.2)
        wire("met2", xc + side * 1.75, DRAIN_Y, xc + side * TRUNK, DRAIN_Y, 0.5)
        via(xc + side * TRUNK, DRAIN_Y, "met2", "met4")

        # cross-coupled gates reach over to the other output
        gate_y = G1_Y if side < 0 else G2_Y
        wire("met1", xc + side * 1.2, CORE_Y - 0.485, xc + side * 1.2, gate_y, 0.26)
        via(xc + side * 1.2, gate_y, "met1", "met2")
        wire("met2", xc + side * 1.2, gate_y, xc - side * TRUNK, gate_y, 0.5)
        via(xc - side * TRUNK, gate_y, "met2", "met4")

    wire("met2", xc - 9.0, SM_Y, xc + 9.0, SM_Y, 0.5)
    wire("met2", xc - 3.0, SX_Y, xc + 5.4, SX_Y, 0.5)

    # tails, 10 x 8 / 1 each
    tail_length = 0.62 + 10 * 1.0 + 9 * 0.33
    nfet(xc - 14.6, TAIL_Y, 8.0, 1.0, 10, lambda i: TAIL_DRAIN_Y if i % 2 else VSS_Y, xc - 15.3)
    nfet(xc + 14.6 - tail_length, TAIL_Y, 8.0, 1.0, 10, lambda i: TAIL_DRAIN_Y if i % 2 else VSS_Y, xc + 15.3)
    wire("met1", xc - 15.3, TAIL_Y - 0.485, xc - 15.3, VTM_Y, 0.26)
    via1(xc - 15.3, VTM_Y)
    wire("met1", xc + 15.3, TAIL_Y - 0.485, xc + 15.3, VTX_Y, 0.26)
    via1(xc + 15.3, VTX_Y)
    wire("met2", xc - 14.6, TAIL_DRAIN_Y, xc - 1.0, TAIL_DRAIN_Y, 0.5)
    wire("met2", xc + 1.0, TAIL_DRAIN_Y, xc + 14.6, TAIL_DRAIN_Y, 0.5)
    for side, y in ((-1, SM_Y), (1, SX_Y)):
        wire("met1", xc + side * 5.145, TAIL_DRAIN_Y, xc + side * 5.145, y, 0.26)
        via1(xc + side * 5.145, y)

    # output trunks on met4, carried down the bank by the top plates themselves
    for side in (-1, 1):
        wire("met4", xc + side * TRUNK, LOAD_Y + 1.08, xc + side * TRUNK, BAND_TOP - 0.8, 0.6)
        wire("met4", xc + side * TRUNK, BAND_TOP - 0.8, xc + side * PLATE_TRUNK, BAND_TOP - 0.8, 0.6)
        wire("met4", xc + side * PLATE_TRUNK, BAND_TOP - 0.8, xc + side * PLATE_TRUNK, plate_tops()[-1] - 1.0, 0.6)

    # fixed MIM between the bank rows, top plate on the output named op in this stage
    mim(xc - 3.95, CF_BOTTOM, 7.5, 7.5)
    cf_y = CF_BOTTOM + 3.95
    wire("met4", xc + cf_top_side * PLATE_TRUNK, cf_y, xc, cf_y, 0.6)
    wire("met3", xc - cf_top_side * 3.0, cf_y, xc - cf_top_side * CF_VIA, cf_y, 0.6)
    via(xc - cf_top_side * CF_VIA, cf_y, "met3", "met4")
    wire("met4", xc - cf_top_side * CF_VIA, cf_y, xc - cf_top_side * PLATE_TRUNK, cf_y, 0.6)

    # bank
    for (name, cap_w, cap_l, switch_w, offset), plate_top in zip(BITS, plate_tops()):
        connector_y = plate_top - 0.75
        diff_top = plate_top - 1.5
        diff_bottom = diff_top - switch_w
        bit_y = diff_bottom - 1.5
        nfet(xc - 0.385, diff_bottom, switch_w, 0.15, 1, lambda i: connector_y, xc)
        wire("met1", xc, diff_bottom - 0.485, xc, bit_y, 0.26)
        via1(xc, bit_y)
        for side in (-1, 1):
            inner = xc + side * PLATE_INNER
            outer = inner + side * (cap_w + 0.4)
            mim(min(inner, outer), plate_top - cap_l - 0.4, cap_w, cap_l)
            rect("met2", xc + side * 0.11, connector_y - 0.16, xc + side * (TAB_VIA + 0.25), connector_y + 0.16)
            via(xc + side * TAB_VIA, connector_y, "met2", "met3")
            wire("met3", xc + side * TAB_VIA, connector_y, inner, connector_y, 0.8)

            # bias resistor from the plate side of the switch to vss
            x = xc + side * offset
            bottom = connector_y + 1.08 - 17.36
            res_xhigh_po(x, bottom, 13.2)
            via1(x, connector_y)
            wire("met1", x, bottom + 1.08, x, RING_Y[0], 0.35)

    # one urpm implant over each side's four bias resistors
    tops = plate_tops()
    highest = tops[0] - 0.75 + 1.08
    lowest = tops[-1] - 0.75 + 1.08 - 17.36
    near = min(bit[4] for bit in BITS) - 0.175 - 0.46
    far = max(bit[4] for bit in BITS) + 0.175 + 0.46
    for side in (-1, 1):
        rect("urpm", xc + side * near, lowest - 0.2, xc + side * far, highest + 0.2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="?", default="build/layout/ring.gds", type=pathlib.Path,
                        help="GDS to write (default build/layout/ring.gds)")
    out = parser.parse_args(argv).out

    # Left feeds left and right feeds right, so the middle stage has its op on the right
    # and its fixed MIM is drawn mirrored.
    for index, xc in enumerate(CENTRES):
        stage(xc, 1 if index == 1 else -1)

    # interstage wires, entering each gate stub under the trunk so that both sides run
    # exactly one pitch
    for index, xc in enumerate(CENTRES):
        following = CENTRES[(index + 1) % 3]
        for k, side in enumerate((-1, 1)):
            y = TRACK_Y[2 * index + k]
            wire("met3", xc + side * TRUNK, y, following + side * TRUNK, y, 0.4)
            via(xc + side * TRUNK, y, "met3", "met4")
            via(following + side * TRUNK, y, "met1", "met3")
            wire("met1", following + side * TRUNK, CORE_Y - 0.485, following + side * TRUNK, y, 0.26)

    # supplies, controls and the guard ring
    bus("vdd", VDD_Y, height=2.0)
    bus("vss", VSS_Y)
    bus("vtm", VTM_Y)
    bus("vtx", VTX_Y)
    for (name, cap_w, cap_l, switch_w, offset), plate_top in zip(BITS, plate_tops()):
        bus(name, plate_top - 3.0 - switch_w, height=0.5)
    tap_ring(RING_X[0], RING_Y[0], RING_X[1], RING_Y[1])
    tap_strip(RING_X[0], TAIL_DRAIN_Y + 0.55, RING_X[1], TAIL_DRAIN_Y + 0.95)
    for xc in CENTRES:
        tap_strip(xc + 0.85, 5.0, xc + 1.15, BAND_TOP - 1.0)
    for x in RING_X:
        via1(x, VSS_Y)
    label("met1", "vss", RING_X[0], RING_Y[0])
    label("met4", "op", CENTRES[2] - TRUNK, LOAD_Y + 1.08)
    label("met4", "on", CENTRES[2] + TRUNK, LOAD_Y + 1.08)

    library = gdstk.Library("armoredring", unit=1e-6, precision=1e-9)
    library.add(cell)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        # a fixed header date, so that a rebuild gives the same bytes
        library.write_gds(out, timestamp=datetime.datetime(1970, 1, 1))
    except FileExistsError:
        print(f"ring.py: cannot write {out}: {out.parent} is not a folder", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"ring.py: cannot write {out}: {error.strerror or error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
