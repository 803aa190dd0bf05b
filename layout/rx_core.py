# RX core layout

"""Draws the RX core (rx_series, rx_shunt, detector) with gdstk, every size from the schematic.

    python3 layout/rx_core.py [--netlist ip/rx_core.spice ip/detector.spice]
                              [--out build/layout/rx_core.gds] [--png doc/rx_core_layout.png]

Floor plan, bottom to top: the switch column (VSS strap, the shunt's row, the five series rows
from RX up to ANT, ANT strap), each row a p-well of its own in its block's deep n-well, each bus
between two rows the node they share; a routing channel; a row of resistors and detector devices
in their wells; shelves of MIMs. Every device brings its pins to the channel, which joins them on
one met2 track a net.
"""

import argparse
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402

# GDS layers of sky130
LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20), "capm": (89, 44), "capm2": (97, 44),
}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16),
       "met5": (72, 16)}
# Text layers that name an inner net without making it a pin
TEXT = {"met2": (69, 5)}
GRID = 0.005

# Cuts: size and spacing (um)
CUT = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2),
    "via3": (0.2, 0.2), "via4": (0.8, 0.8),
}
# Cut between two layers, and its margin inside a pad of both
STACK = [("li", "mcon", "met1"), ("met1", "via1", "met2"), ("met2", "via2", "met3"),
         ("met3", "via3", "met4"), ("met4", "via4", "met5")]
MARGIN = {"mcon": 0.03, "via1": 0.085, "via2": 0.085, "via3": 0.09, "via4": 0.31}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]


def snap(value):
    """A coordinate on the 5 nm grid."""
    return round(round(value / GRID) * GRID, 4)


class Layout:
    """One flat top cell with rectangle, cut and label helpers."""

    def __init__(self, name):
        self.lib = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.lib.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID or y1 - y0 < GRID:
            return
        number, kind = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def cuts(self, cut, x0, y0, x1, y1, margin=0.0):
        """Fill a box with cuts of one kind at their minimum pitch, centred."""
        size, space = CUT[cut]
        pitch = size + space
        x0, y0, x1, y1 = x0 + margin, y0 + margin, x1 - margin, y1 - margin
        count_x = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        count_y = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
            raise ValueError(f"no room for {cut} in {x1 - x0:.3f} x {y1 - y0:.3f}")
        # Centre the array, rounded up to the grid
        start_x = x0 + (x1 - x0 - (count_x - 1) * pitch - size) / 2
        start_y = y0 + (y1 - y0 - (count_y - 1) * pitch - size) / 2
        start_x, start_y = (math.ceil(v / GRID - 1e-6) * GRID for v in (start_x, start_y))
        for i in range(count_x):
            for j in range(count_y):
                x, y = snap(start_x + i * pitch), snap(start_y + j * pitch)
                self.rect(cut, x, y, x + size, y + size)

    def via(self, bottom, top, x0, y0, x1, y1):
        """Metal from layer bottom up to layer top over a box, with cuts between each pair."""
        low, high = METALS.index(bottom), METALS.index(top)
        for _, cut, _ in STACK[low:high]:
            self.cuts(cut, x0, y0, x1, y1, MARGIN[cut])
        for layer in METALS[low:high + 1]:
            self.rect(layer, x0, y0, x1, y1)

    def label(self, layer, text, x, y, box=None, pin=True):
        number, kind = PIN[layer] if pin else TEXT[layer]
        if box:
            self.cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=kind))
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))


# Switch column: each device one row of fingers, the rows stacked so that the bus between two
# rows is the node they share. The zap current crosses each bus on its short side and runs
# along metal only in the ANT and VSS straps.

STRIP = 0.29        # source or drain strip between gates, as the schematic's ad and as assume
TAP = 0.41          # p-tap width
BAR = (0.3, 0.8)    # gate bar of the detector's nfets, from the diffusion edge
LANDING = 0.8       # strip length under a bus, for its via1
TAP_GAP = 0.5       # body tap to diffusion, room for both implants
ROW_SPACE = 2.2     # row to row in one deep n-well: gate bar, n-well, landing
WELL_TOP = 2.4      # diffusion to the deep n-well's top edge, above the gate bar
STRAP = 24.0        # met5 of the VSS strap beyond its bus
ANT_STRAP = 6.0     # the same for ANT, narrower: its metal over the substrate loads ANT
RISER = 1.0         # riser pitch in the margins
SEGMENT_FINGERS = 56  # fingers between two body taps: 25 um, every diffusion within 15 um of one


def tap_ring(layout, x0, y0, x1, y1, implant="psdm", width=TAP):
    """A tap ring in li with contacts; its outer edge is the box."""
    for a in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
              (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        layout.rect("tap", *a)
        layout.rect("li", *a)
        layout.rect(implant, a[0] - 0.125, a[1] - 0.125, a[2] + 0.125, a[3] + 0.125)
    inset = (width - 0.17) / 2
    for a in ((x0 + width + 0.2, y0, x1 - width - 0.2, y0 + width),
              (x0 + width + 0.2, y1 - width, x1 - width - 0.2, y1),
              (x0, y0 + width + 0.2, x0 + width, y1 - width - 0.2),
              (x1 - width, y0 + width + 0.2, x1, y1 - width - 0.2)):
        layout.cuts("licon", *a, margin=inset)


def gate_bar(layout, x0, x1, y0, y1, right):
    """Poly bar over a row's gate ends, contacted in li along its length, met1 at its end."""
    layout.rect("poly", x0, y0, right[1] + 0.1, y1)
    centre_y = (y0 + y1) / 2
    layout.cuts("licon", x0 + 0.05, centre_y - 0.085, right[1] - 0.05, centre_y + 0.085)
    layout.rect("npc", x0 - 0.05, centre_y - 0.185, right[1] + 0.05, centre_y + 0.185)
    layout.rect("li", x0 - 0.05, centre_y - 0.205, right[1] + 0.05, centre_y + 0.205)
    layout.cuts("mcon", right[0], centre_y - 0.085, right[1], centre_y + 0.085)


def tap_column(layout, x0, y0, x1, y1):
    """A p-tap column in li with contacts."""
    layout.rect("tap", x0, y0, x1, y1)
    layout.rect("li", x0, y0, x1, y1)
    layout.rect("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    layout.cuts("licon", x0, y0 + 0.1, x1, y1 - 0.1, margin=0.12)


def switch_row(layout, x0, ya, finger, length, fingers):
    """One row of fingers from (x0, ya), drains up, gate bar above the drains.

    The row is cut into segments of at most SEGMENT_FINGERS with a body tap between each two,
    so that no diffusion lies 15 um or more from a tap (LU.2.1). Drain strips end in a via1
    landing at the row's top, under the bus above; source strips reach down into the bus
    below. The gate bar's met1 strap runs the whole row. Returns the diffusion's right end,
    the gate strap's end, the body tap's stub point and the p-well box.
    """
    pitch = length + STRIP
    yb = ya + finger
    counts = [SEGMENT_FINGERS] * (fingers // SEGMENT_FINGERS)
    if fingers % SEGMENT_FINGERS:
        counts.append(fingers % SEGMENT_FINGERS)
    taps, gates, x = [(x0 - TAP_GAP - TAP, x0 - TAP_GAP)], [], x0
    for n in counts:
        x1 = x + n * pitch + STRIP
        layout.rect("diff", x, ya, x1, yb)
        layout.rect("nsdm", x - 0.125, ya - 0.125, x1 + 0.125, yb + 0.125)
        for j in range(n):
            gx = x + STRIP + j * pitch
            layout.rect("poly", gx, ya - 0.13, gx + length, yb + 0.3)
            gates.append(gx)
        # Strips: li and contacts over the diffusion, met1 to their landing
        for i in range(n + 1):
            sx = x + i * pitch
            cx = sx + STRIP / 2
            layout.rect("li", sx + 0.06, ya, sx + STRIP - 0.06, yb)
            layout.cuts("licon", sx + 0.06, ya + 0.06, sx + STRIP - 0.06, yb - 0.06)
            # Contacts along the whole strip: the extraction joins li and met1 at the
            # contacts' centre, which must sit at the diffusion's
            layout.cuts("mcon", sx + 0.06, ya + 0.06, sx + STRIP - 0.06, yb - 0.06)
            if i % 2:
                layout.rect("met1", cx - 0.13, ya, cx + 0.13, yb)
                layout.cuts("via1", cx - 0.075, yb - LANDING + 0.05, cx + 0.075, yb - 0.09)
            else:
                layout.rect("met1", cx - 0.13, ya - LANDING, cx + 0.13, yb)
                layout.cuts("via1", cx - 0.075, ya - LANDING + 0.09, cx + 0.075, ya - 0.05)
        taps.append((x1 + TAP_GAP, x1 + TAP_GAP + TAP))
        x = x1 + 2 * TAP_GAP + TAP
    for a, b in taps:
        tap_column(layout, a, ya, b, yb)
    # Gate bar over the whole row, strapped in met1
    first, last = gates[0], gates[-1] + length
    layout.rect("poly", first, yb + 0.3, last, yb + 1.1)
    layout.cuts("licon", first + 0.05, yb + 0.615, last - 0.05, yb + 0.785)
    layout.rect("npc", first - 0.05, yb + 0.515, last + 0.05, yb + 0.885)
    layout.rect("li", first - 0.05, yb + 0.495, last + 0.05, yb + 0.905)
    layout.cuts("mcon", first, yb + 0.615, last, yb + 0.785)
    layout.rect("met1", first - 0.05, yb + 0.35, last + 0.05, yb + 1.05)
    # Stub contact on the last tap
    right = taps[-1]
    stub_y = ya + finger / 2
    layout.cuts("mcon", right[0], stub_y - 0.3, right[1], stub_y + 0.3, margin=0.12)
    return {"x1": x1, "yb": yb, "stub": (right[0], stub_y), "gate": (last, yb + 0.7),
            "island": (taps[0][0], ya - 0.05, right[1], yb + 0.05)}


def row_width(fingers, length):
    """Width of a row's diffusion and inner taps, outer taps left out."""
    segments = math.ceil(fingers / SEGMENT_FINGERS)
    return fingers * (length + STRIP) + segments * STRIP + (segments - 1) * (2 * TAP_GAP + TAP)


# Wells

WELL_EDGE = 1.5     # deep n-well edge to an island's tap ring
ISLAND_GAP = 0.3    # p-tap ring to n-well
RING = 0.41         # n-tap and substrate ring width
WELL_SPACE = 8.0    # deep n-well to deep n-well


def deep_well(layout, box, islands):
    """Deep n-well over box, n-well ring with n-tap, n-well between the p-well islands, and a
    substrate ring outside. Returns the n-tap and substrate ring boxes (outer edges)."""
    x0, y0, x1, y1 = box
    layout.rect("dnwell", *box)
    outer = gdstk.rectangle((x0 - 0.4, y0 - 0.4), (x1 + 0.4, y1 + 0.4))
    holes = [gdstk.rectangle((a - ISLAND_GAP, b - ISLAND_GAP), (c + ISLAND_GAP, d + ISLAND_GAP))
             for a, b, c, d in islands]
    for polygon in gdstk.boolean(outer, holes, "not", layer=LAYER["nwell"][0],
                                 datatype=LAYER["nwell"][1]):
        layout.cell.add(polygon)
    nwell_ring = (x0 + 0.25, y0 + 0.25, x1 - 0.25, y1 - 0.25)
    tap_ring(layout, *nwell_ring, implant="nsdm", width=RING)
    substrate = (x0 - 1.0 - RING, y0 - 1.0 - RING, x1 + 1.0 + RING, y1 + 1.0 + RING)
    tap_ring(layout, *substrate, implant="psdm", width=RING)
    return nwell_ring, substrate


def bus(layout, x0, x1, y0, y1, layers=("met2", "met3"), centre=None):
    """A bus of stacked metal, its vias in one band along it.

    The resistance extraction joins two layers at one point for each connected via array, so
    the band is cut into short clusters: each joins the layers where it stands.
    """
    for layer in layers:
        layout.rect(layer, x0, y0, x1, y1)
    middle = (y0 + y1) / 2 if centre is None else centre
    for bottom, cut, top in STACK:
        if bottom in layers and top in layers:
            half = 0.9 if cut == "via4" else 0.45
            ya, yb = max(y0, middle - half), min(y1, middle + half)
            size, space = CUT[cut]
            cluster = 3 * size + 2 * space + 2 * MARGIN[cut]
            x = x0 + 0.2
            while x + cluster <= x1 - 0.2:
                layout.cuts(cut, x, ya, x + cluster, yb, margin=MARGIN[cut])
                x += cluster + 2 * space + size


def column(layout, wells):
    """The switch devices in chain order, top row at ANT, one deep n-well a block.

    Each device is a dict with nets drain, gate, source, body, well and sizes finger, l,
    fingers. Gates, bodies, stack nodes and well rings rise on the right, near the feeds'
    resistors and MIMs; every riser reaches the pin line in met3. Returns the pins (x, net),
    the pin line's y, the port labels and the box.
    """
    devices = [device for well in wells for device in well]
    for k in range(len(devices) - 1):
        if devices[k]["source"] != devices[k + 1]["drain"]:
            raise ValueError(f"stack broken after {devices[k]['name']}")
    widths = [row_width(device["fingers"], device["l"]) for device in devices]
    half = max(widths) / 2 + TAP_GAP + TAP + WELL_EDGE + 1.0 + RING
    centre = snap(1.0 + half)
    # Rows from the bottom: VSS strap, then each well's rows with ROW_SPACE between
    ya, y = {}, STRAP
    for w, well in reversed(list(enumerate(wells))):
        for device in reversed(well):
            ya[device["name"]] = y
            y += device["finger"] + ROW_SPACE
        y += WELL_TOP - ROW_SPACE + WELL_SPACE + WELL_EDGE + 0.05
    top_row = devices[0]
    yb_top = ya[top_row["name"]] + top_row["finger"]
    pin_y = yb_top + ANT_STRAP + 1.5
    # Draw the rows
    drawn = []
    for k, device in enumerate(devices):
        x0 = snap(centre - widths[k] / 2)
        drawn.append(switch_row(layout, x0, ya[device["name"]], device["finger"], device["l"],
                                device["fingers"]))
        drawn[-1].update(x0=x0, ya=ya[device["name"]])
    pins = []
    # Buses: ANT strap, shared nodes, VSS strap
    labels, right = [], []
    first, last = drawn[0], drawn[-1]
    ant = (first["x0"] - 0.2, first["x1"] + 0.2)
    bus(layout, *ant, first["yb"] - LANDING, first["yb"] + ROW_SPACE,
        ("met2", "met3", "met4", "met5"))
    layout.rect("met5", *ant[:1], first["yb"] - LANDING, ant[1], first["yb"] + ANT_STRAP)
    labels.append(("met5", devices[0]["drain"], centre, first["yb"] + ANT_STRAP / 2))
    layout.rect("met3", centre - 0.3, first["yb"], centre + 0.3, pin_y + 0.3)
    pins.append((centre, devices[0]["drain"], "met3"))
    for k in range(len(devices) - 1):
        upper, lower = drawn[k], drawn[k + 1]
        xa = min(upper["x0"], lower["x0"]) - 0.2
        xb = max(upper["x1"], lower["x1"]) + 0.2
        y0, y1 = lower["yb"] - LANDING, upper["ya"]
        if devices[k]["well"] == devices[k + 1]["well"]:
            bus(layout, xa, xb, y0, y1)
        else:
            # Across two deep n-wells: met3 over the gap, met2 only at the landings
            bus(layout, xa, xb, y0, lower["yb"] + 0.2)
            bus(layout, xa, xb, y1 - LANDING - 0.2, y1)
            layout.rect("met3", xa, y0, xb, y1)
            labels.append(("met3", devices[k]["source"], centre, (y0 + y1) / 2))
        right.append(((y0 + y1) / 2, devices[k]["source"], "met3", xb, (y0, y1), False))
    vss = (last["x0"] - 0.2, last["x1"] + 0.2)
    bus(layout, *vss, last["ya"] - ROW_SPACE, last["ya"], ("met2", "met3", "met4", "met5"))
    layout.rect("met5", vss[0], 0.0, vss[1], last["ya"])
    labels.append(("met5", devices[-1]["source"], centre, last["ya"] / 2))
    right.append((last["ya"] - ROW_SPACE / 2, devices[-1]["source"], "met3", vss[1],
                  (last["ya"] - ROW_SPACE, last["ya"] - 0.2), False))
    for k, device in enumerate(devices):
        x, y = drawn[k]["stub"]
        right.append((y, device["body"], "met1", x, (y - 0.3, y + 0.3), False))
        x, y = drawn[k]["gate"]
        right.append((y, device["gate"], "met1", x, (y - 0.35, y + 0.35), False))
    # Deep n-wells, their ring pins on the right near the well's foot
    index = 0
    for well in wells:
        rows = drawn[index:index + len(well)]
        islands = [row["island"] for row in rows]
        box = (min(i[0] for i in islands) - WELL_EDGE, min(i[1] for i in islands) - WELL_EDGE,
               max(i[2] for i in islands) + WELL_EDGE,
               max(row["yb"] for row in rows) + WELL_TOP)
        nwell_ring, substrate = deep_well(layout, box, islands)
        foot = box[1] + 0.9
        right.append((foot + 0.8, well[0]["well"], "met1", nwell_ring[2] - RING,
                      (foot + 0.6, foot + 1.0), True))
        right.append((foot, "VSS", "met1", substrate[2] - RING, (foot - 0.2, foot + 0.2), True))
        index += len(well)
    # Right risers: the highest stub takes the innermost riser
    x_right = centre + half + 1.0
    for n, (y, net, layer, x_from, (ya_stub, yb_stub), contact) in enumerate(
            sorted(right, key=lambda item: -item[0])):
        x = x_right + RISER * n
        if contact:
            layout.cuts("mcon", x_from + 0.12, ya_stub + 0.1, x_from + RING - 0.12,
                        yb_stub - 0.1)
        layout.rect(layer, x_from, ya_stub, x + 0.3, yb_stub)
        if layer == "met3":
            layout.rect(layer, x - 0.3, ya_stub, x + 0.3, pin_y + 0.3)
        else:
            layout.rect(layer, x - 0.2, ya_stub, x + 0.2, pin_y)
        pins.append((x, net, layer))
    # Step the met1 risers up to met3 on the pin line
    for x, net, layer in pins:
        if layer == "met1":
            layout.via("met1", "met3", x - 0.3, pin_y - 0.3, x + 0.3, pin_y + 0.3)
    return {"pins": [(x, net) for x, net, _ in pins], "pin_y": pin_y + 0.3, "labels": labels,
            "box": (0.0, 0.0, x_right + RISER * len(right), pin_y + 0.3)}


# Parts of the resistor and detector row: each drawn from its lower left, pins at its bottom

HEAD = 2.08         # res_high_po contact head beyond the body
SEGMENT = 40.0      # longest resistor segment; longer resistors are segments in series
RES_GAP = 1.0       # poly to poly between segments
PART_GAP = 2.0      # between parts in an island; keeps resistor protect 0.84 apart


def segments(length):
    """Segments of one resistor: even where each stays 2 um or longer, so both ends sit below."""
    count = max(1, math.ceil(length / SEGMENT - 1e-9))
    if count % 2 and length / (count + 1) >= 2.0:
        count += 1
    return count


def resistor(layout, x0, y0, w, length):
    """res_high_po of width w and total body length, in series segments side by side."""
    count = segments(length)
    body = length / count
    pitch = w + RES_GAP
    body_y = y0 + HEAD
    columns = max(1, int((w - 0.2 + 0.52) / 0.71 + 1e-6))
    side = count % 2 == 1
    width = count * pitch - RES_GAP + (1.2 if side else 0)
    protect = max(0.2, (1.27 - w) / 2)
    top = body_y + body + HEAD
    layout.rect("rpm", x0 - protect, y0 - 0.2, x0 + count * pitch - RES_GAP + protect, top + 0.2)
    pins = []
    for i in range(count):
        xa = x0 + i * pitch
        centre_x = xa + w / 2
        layout.rect("poly", xa, y0, xa + w, top)
        layout.rect("polyres", xa, body_y, xa + w, body_y + body)
        layout.rect("psdm", xa - 0.11, y0 - 0.11, xa + w + 0.11, top + 0.11)
        layout.rect("npc", xa - 0.095, y0 - 0.095, xa + w + 0.095, top + 0.095)
        # Heads: slotted contacts, li, met1; the top head mirrors the bottom one
        for outer, inner, sign in ((y0, body_y, 1), (top, body_y + body, -1)):
            for k in range(columns):
                column_x = centre_x + (k - (columns - 1) / 2) * 0.71
                layout.rect("licon", column_x - 0.095, inner - sign * 2.0, column_x + 0.095, inner)
            layout.rect("li", xa, outer, xa + w, inner + sign * 0.08)
            metal = sorted((outer + sign * 0.03, inner + sign * 0.055))
            half = max(w / 2, 0.15)
            layout.rect("met1", centre_x - half, metal[0], centre_x + half, metal[1])
            layout.cuts("mcon", xa, metal[0] + 0.06, xa + w, metal[1] - 0.06)
        # Join segments at alternate ends
        if i < count - 1:
            ya, yb = (top - 0.6, top) if i % 2 == 0 else (y0, y0 + 0.6)
            layout.rect("li", xa, ya, xa + pitch + w, yb)
    first = x0 + w / 2
    last = x0 + (count - 1) * pitch + w / 2
    pins.append(first)
    for centre_x in (first, last) if not side else (first,):
        layout.rect("met1", centre_x - 0.2, y0, centre_x + 0.2, y0 + 0.5)
    if side:
        # Bring the top end down beside the last segment
        side_x = x0 + (count - 1) * pitch + w + 0.75
        layout.rect("li", last, top - 0.6, side_x + 0.2, top)
        layout.cuts("mcon", side_x - 0.085, top - 0.385, side_x + 0.085, top - 0.215)
        layout.rect("met1", side_x - 0.2, y0, side_x + 0.2, top - 0.1)
        pins.append(side_x)
    else:
        pins.append(last)
    return width, top - y0, pins


TAB = 3.0           # MIM bottom plate tab below the capacitor


def mim(layout, x0, y0, w, l, top_x, bottom_x):
    """cap_mim_m3_1 of w by l above a met3 tab; both plates rise to met5 at the given x."""
    plate_y = y0 + TAB
    layout.rect("capm", x0 + 0.14, plate_y, x0 + 0.14 + w, plate_y + l)
    layout.rect("met3", x0, y0, x0 + w + 0.28, plate_y + l + 0.14)
    # Top plate: met4 bands on via3 rows every 20 um, joined by a strip at the left edge;
    # met4 stays off most of the plate, where Magic would count it against met3 as well
    bands = [plate_y + 0.3 + 20.0 * k for k in range(int((l - 1.6) / 20.0) + 1)]
    if bands[-1] < plate_y + l - 1.3 - 1.0:
        bands.append(plate_y + l - 1.3)
    for ya in bands:
        layout.cuts("via3", x0 + 0.44, ya, x0 + w - 0.16, ya + 1.0)
        layout.rect("met4", x0 + 0.335, ya - 0.065, x0 + w - 0.055, ya + 1.065)
    layout.rect("met4", x0 + 0.335, plate_y + 0.235, x0 + 1.935, bands[-1] + 1.065)
    top_y = plate_y + 2.165
    layout.rect("met4", top_x - 0.8, top_y - 0.8, top_x + 0.8, top_y + 0.8)
    layout.cuts("via4", top_x - 0.4, top_y - 0.4, top_x + 0.4, top_y + 0.4)
    layout.rect("met5", top_x - 0.8, y0 - 0.5, top_x + 0.8, top_y + 0.8)
    # Bottom plate up through the tab
    tab_y = y0 + 1.2
    layout.cuts("via3", bottom_x - 0.5, tab_y - 0.5, bottom_x + 0.5, tab_y + 0.5)
    layout.rect("met4", bottom_x - 0.8, tab_y - 0.8, bottom_x + 0.8, tab_y + 0.8)
    layout.cuts("via4", bottom_x - 0.4, tab_y - 0.4, bottom_x + 0.4, tab_y + 0.4)
    layout.rect("met5", bottom_x - 0.8, y0 - 0.5, bottom_x + 0.8, tab_y + 0.8)
    return w + 0.28, TAB + l + 0.14


STACK_RISE = 4.5    # cap_mim_m3_2 above its cap_mim_m3_1, room for the middle plate's vias


class Stacked:
    """A cap_mim_m3_2 over a cap_mim_m3_1 of the same size and swapped plates."""

    def __init__(self, lower, upper):
        self.name, self.nets, self.model = lower.name, lower.nets, lower.model
        self.lower, self.upper = lower, upper

    def size(self, key, default=None):
        return self.lower.size(key, default)


def pair_mims(mims):
    """cap_mim_m3_2 devices paired with their cap_mim_m3_1 halves."""
    plain = [d for d in mims if d.model == netlist.MIM]
    result = [d for d in plain]
    for upper in (d for d in mims if d.model == netlist.MIM2):
        lower = next((d for d in result if not isinstance(d, Stacked)
                      and list(d.nets) == list(reversed(upper.nets))
                      and d.size("w") == upper.size("w") and d.size("l") == upper.size("l")),
                     None)
        if lower is None:
            raise netlist.NetlistError(f"{upper.name}: no cap_mim_m3_1 of its size under it")
        result[result.index(lower)] = Stacked(lower, upper)
    return result


def stacked_mim(layout, x0, y0, w, l, top_x, bottom_x):
    """cap_mim_m3_2 over cap_mim_m3_1 of w by l: met3 bottom plate, met4 middle plate, met5 top
    plate. The upper cap sits STACK_RISE higher, so that the lower cap's contacts and the
    middle plate's riser stand in a band below it; the top plate comes down to the tab."""
    plate_y = y0 + TAB
    upper_y = plate_y + STACK_RISE
    layout.rect("met3", x0, y0, x0 + w + 0.28, plate_y + l + 0.14)
    layout.rect("capm", x0 + 0.14, plate_y, x0 + 0.14 + w, plate_y + l)
    layout.cuts("via3", x0 + 0.44, plate_y + 0.3, x0 + w - 0.16, plate_y + 1.1)
    layout.rect("met4", x0, plate_y + 0.1, x0 + w + 0.28, upper_y + l + 0.14)
    layout.rect("capm2", x0 + 0.14, upper_y, x0 + 0.14 + w, upper_y + l)
    layout.cuts("via4", x0 + 0.45, upper_y + 0.3, x0 + w - 0.17, upper_y + l - 0.3)
    layout.rect("met5", x0 + 0.14, upper_y, x0 + 0.14 + w, upper_y + l)
    # Middle plate riser from the band, its via4 clear of the via3 below (Magic cuts them apart)
    layout.cuts("via4", top_x - 0.4, plate_y + 1.5, top_x + 0.4, plate_y + 2.3)
    layout.rect("met5", top_x - 0.8, y0 - 0.5, top_x + 0.8, plate_y + 2.61)
    # Top plate down to the bottom plate's tab
    tab_y = y0 + 1.2
    layout.cuts("via3", bottom_x - 0.5, tab_y - 0.5, bottom_x + 0.5, tab_y + 0.5)
    layout.rect("met4", bottom_x - 0.8, tab_y - 0.8, bottom_x + 0.8, tab_y + 0.8)
    layout.cuts("via4", bottom_x - 0.4, tab_y - 0.4, bottom_x + 0.4, tab_y + 0.4)
    layout.rect("met5", bottom_x - 0.8, y0 - 0.5, bottom_x + 0.8, upper_y + 1.0)
    return w + 0.28, TAB + STACK_RISE + l + 0.14


def small_nfet(layout, x0, y0, finger, length, fingers):
    """nfet_01v8 with all fingers in one row; source and drain buses below, gate bar above."""
    pitch = length + STRIP
    start, end = x0 + 2.8, x0 + 2.8 + fingers * pitch + STRIP
    ya, yb = y0 + 2.6, y0 + 2.6 + finger
    layout.rect("diff", start, ya, end, yb)
    layout.rect("nsdm", start - 0.125, ya - 0.125, end + 0.125, yb + 0.125)
    riser = (end + 0.6, end + 1.0)
    for j in range(fingers):
        gate_x = start + STRIP + j * pitch
        layout.rect("poly", gate_x, ya - 0.13, gate_x + length, yb + BAR[0])
    last_gate = start + STRIP + (fingers - 1) * pitch + length
    gate_bar(layout, start + STRIP, last_gate, yb + BAR[0], yb + BAR[1], riser)
    layout.rect("met1", riser[0], y0, riser[1], yb + BAR[1])
    buses = {"source": (y0 + 0.3, y0 + 0.9), "drain": (y0 + 1.5, y0 + 2.1)}
    for i in range(fingers + 1):
        strip_x = start + i * pitch
        layout.cuts("licon", strip_x + 0.06, ya + 0.06, strip_x + STRIP - 0.06, yb - 0.06)
        layout.rect("li", strip_x + 0.06, ya, strip_x + STRIP - 0.06, yb)
        layout.cuts("mcon", strip_x + 0.06, ya + 0.06, strip_x + STRIP - 0.06, yb - 0.06)
        bus = buses["drain" if i % 2 else "source"]
        centre_x = strip_x + STRIP / 2
        layout.rect("met1", centre_x - 0.13, bus[0], centre_x + 0.13, yb)
        layout.cuts("via1", centre_x - 0.075, bus[0] + 0.1, centre_x + 0.075, bus[1] - 0.1)
    pins = {}
    for kind, pin_x in (("source", start - 2.3), ("drain", start - 1.3)):
        bus = buses[kind]
        layout.rect("met2", pin_x - 0.2, bus[0], end + 0.1, bus[1])
        layout.cuts("via1", pin_x - 0.075, bus[0] + 0.1, pin_x + 0.075, bus[1] - 0.1)
        layout.rect("met1", pin_x - 0.2, y0, pin_x + 0.2, bus[1])
        pins[kind] = pin_x
    pins["gate"] = sum(riser) / 2
    return riser[1] + 0.2 - x0, yb + BAR[1] + 0.2 - y0, pins


def island(layout, x0, y0, parts, implant="psdm"):
    """Parts side by side inside one tap ring. Each part is (draw, nets by pin) where
    draw(layout, x, y) gives (width, height, pin x by pin name). Returns box and pins."""
    inner = TAP + 0.8
    x, pins, height = x0 + inner, [], 0.0
    for draw, nets in parts:
        width, h, where = draw(layout, x, y0 + inner)
        pins += [(where[key], net) for key, net in nets.items()]
        height = max(height, h)
        x += width + PART_GAP
    box = (x0, y0, x - PART_GAP + inner, y0 + 2 * inner + height)
    tap_ring(layout, *box, implant=implant)
    return box, pins, y0 + inner


# Routing channel: one met2 track a net; met3 risers from the stack below, met1 from above

WIDE = {"VSS": 2.0}
GATE_TRACK = 0.6    # the switch gates' tracks, narrow: each adds to its gate's load
TRACK = 0.6
TRACK_SPACE = 0.6


def plan_channel(bottom, top, plates, widths=None):
    """Tracks for every net with two or more pins, packed left-edge first."""
    widths = dict(WIDE, **(widths or {}))
    top = top + plates
    spans = {}
    for x, net in bottom + top:
        a, b = spans.get(net, (x, x))
        spans[net] = (min(a, x), max(b, x))
    counts = {}
    for _, net in bottom + top:
        counts[net] = counts.get(net, 0) + 1
    for side, space in ((bottom, 0.9), (top[:len(top) - len(plates)], 0.55), (plates, MIM_PIN)):
        side_x = sorted(side)
        for (xa, net_a), (xb, net_b) in zip(side_x, side_x[1:]):
            if xb - xa < space:
                raise ValueError(f"pins {net_a} and {net_b} only {xb - xa:.2f} um apart at "
                                 f"x = {xa:.2f}")
    tracks = []
    for net in sorted((n for n in spans if counts[n] > 1), key=lambda n: spans[n][0]):
        width = widths.get(net, TRACK)
        for track in tracks:
            if track["end"] + 3.0 < spans[net][0] and width <= track["width"]:
                track["nets"].append(net)
                track["end"] = spans[net][1]
                break
        else:
            tracks.append({"nets": [net], "end": spans[net][1], "width": width})
    y, where = 1.0, {}
    for track in tracks:
        for net in track["nets"]:
            where[net] = y + track["width"] / 2
        y += track["width"] + TRACK_SPACE
    return {"spans": spans, "where": where, "height": y + 0.4,
            "widths": {n: widths.get(n, TRACK) for n in where}}


def draw_channel(layout, plan, y0, bottom, top, plates, ports, named):
    """Tracks, risers and their vias; every net named on its track, ports as pins, except the
    nets already named where the zap current enters and leaves."""
    for net, centre_y in plan["where"].items():
        half = plan["widths"][net] / 2
        a, b = plan["spans"][net]
        layout.rect("met2", a - 1.0, y0 + centre_y - half, b + 1.0, y0 + centre_y + half)
        if net in named:
            continue
        if net in ports:
            layout.label("met2", net, a, y0 + centre_y)
        else:
            layout.label("met2", net.replace(".", "_"), a, y0 + centre_y, pin=False)
    for x, net in bottom:
        if net in plan["where"]:
            centre_y, half = y0 + plan["where"][net], plan["widths"][net] / 2
            layout.rect("met3", x - 0.3, y0, x + 0.3, centre_y + half)
            layout.cuts("via2", x - 0.3, centre_y - half, x + 0.3, centre_y + half, margin=0.1)
    for x, net in top:
        if net in plan["where"]:
            centre_y, half = y0 + plan["where"][net], plan["widths"][net] / 2
            layout.rect("met1", x - 0.2, centre_y - half, x + 0.2, y0 + plan["height"])
            layout.cuts("via1", x - 0.2, centre_y - half, x + 0.2, centre_y + half, margin=0.1)
    for x, net in plates:
        centre_y = y0 + plan["where"][net]
        layout.rect("met5", x - 0.8, centre_y - 0.8, x + 0.8, y0 + plan["height"])
        for layer in ("met3", "met4"):
            layout.rect(layer, x - 0.8, centre_y - 0.8, x + 0.8, centre_y + 0.8)
        layout.cuts("via4", x - 0.4, centre_y - 0.4, x + 0.4, centre_y + 0.4)
        layout.cuts("via3", x - 0.7, centre_y - 0.7, x + 0.7, centre_y + 0.7)
        layout.cuts("via2", x - 0.7, centre_y - 0.2, x + 0.7, centre_y + 0.2)


# Floor plan

ROW_GAP = 5.0       # between blocks of the resistor and detector row
PIN_LINE = 3.5      # channel top to the bottom of that row
MIM_GAP = 3.0       # between MIMs in a shelf
MIM_PIN = 3.3       # met5 riser pitch


def classify(devices, pwells, dnwells):
    """Sort the devices into the stacks, the wells of the detector row and the MIMs."""
    dnw_nets = set(pwells.values()) | set(dnwells)
    stack, substrate_resistors, substrate_nfets, mims = [], [], [], []
    pwell_parts, nwell_parts = {}, {}
    # Take the switch devices from ANT to VSS; other nfets of the blocks go by their body
    switches = [d for d in devices if d.model == netlist.NFET
                and d.block in ("rx_series", "rx_shunt")]
    net = "ANT"
    while net != "VSS":
        following = [d for d in switches if d.nets[0] == net and d not in stack]
        if len(following) != 1:
            raise netlist.NetlistError(f"the switch stack does not continue from {net}")
        stack.append(following[0])
        net = following[0].nets[2]
    for device in devices:
        if device.model in (netlist.MIM, netlist.MIM2):
            mims.append(device)
            continue
        body = device.nets[-1]
        if device in stack:
            continue
        elif body in pwells:
            pwell_parts.setdefault(pwells[body], {}).setdefault(body, []).append(device)
        elif body == "VSS":
            is_nfet = device.model == netlist.NFET
            (substrate_nfets if is_nfet else substrate_resistors).append(device)
        elif device.model == netlist.RESISTOR and body in dnw_nets:
            nwell_parts.setdefault(body, []).append(device)
        elif body in dnw_nets:
            # A p-well on its own deep n-well's net
            pwell_parts.setdefault(body, {}).setdefault(body, []).append(device)
        else:
            raise netlist.NetlistError(f"{device.name}: no well for its body {body}")
    return stack, pwell_parts, nwell_parts, substrate_resistors, substrate_nfets, mims


def chain(stack, pwells):
    """Stack devices in order from ANT, grouped by block into deep n-wells."""
    left, order, net = list(stack), [], "ANT"
    while left:
        following = [d for d in left if d.nets[0] == net]
        if len(following) != 1:
            raise netlist.NetlistError(f"the switch stack does not continue from {net}")
        device = following[0]
        left.remove(device)
        order.append(device)
        net = device.nets[2]
    wells = []
    for device in order:
        nf, m = int(device.size("nf", 1)), int(device.size("m", 1))
        drain, gate, source, body = device.nets
        item = {"name": device.name, "drain": drain, "gate": gate, "source": source, "body": body,
                "well": pwells.get(body), "finger": device.size("w") / nf,
                "l": device.size("l"), "fingers": nf * m}
        if item["well"] is None:
            raise netlist.NetlistError(f"{device.name}: its p-well {body} has no deep n-well")
        if wells and wells[-1][0]["block"] == device.block:
            wells[-1].append(item)
        else:
            wells.append([item])
        item["block"] = device.block
    return wells


def part(device):
    """Drawing function and pin nets of a detector-row device."""
    if device.model == netlist.NFET:
        nf, m = int(device.size("nf", 1)), int(device.size("m", 1))
        finger, length = device.size("w") / nf, device.size("l")
        return (lambda layout, x, y: small_nfet(layout, x, y, finger, length, nf * m),
                {"drain": device.nets[0], "gate": device.nets[1], "source": device.nets[2]})
    w, length = device.size("w"), device.size("l")

    def draw(layout, x, y):
        width, height, pins = resistor(layout, x, y, w, length)
        return width, height, {"first": pins[0], "last": pins[1]}
    return draw, {"first": device.nets[0], "last": device.nets[1]}


def ordered(devices):
    """Matched devices side by side: by block, kind, width, then name."""
    return sorted(devices, key=lambda d: (d.block, d.model, d.size("w"), d.name))


def row_blocks(layout, y, pwell_parts, nwell_parts, substrate_resistors, substrate_nfets):
    """The resistor and detector row from x = 0 at height y; pins reach down to y = 0."""
    x, pins = 0.0, []

    def riser(pin_x, y_from, reach=0.3):
        layout.rect("met1", pin_x - 0.2, 0.0, pin_x + 0.2, y_from + reach)

    # Deep n-wells holding p-well islands
    for dnw_net, groups in sorted(pwell_parts.items()):
        x_well, y_well = x + 1.0 + RING, y + 1.0 + RING
        cursor, boxes = x_well + WELL_EDGE, []
        for body, devices in sorted(groups.items()):
            box, part_pins, y_parts = island(layout, cursor, y_well + WELL_EDGE,
                                             [part(d) for d in ordered(devices)])
            boxes.append(box)
            for pin_x, _ in part_pins:
                riser(pin_x, y_parts)
            pins += part_pins
            ring_x = box[0] + 0.205
            layout.cuts("mcon", ring_x - 0.085, box[1] + 0.12, ring_x + 0.085, box[1] + 0.29)
            riser(ring_x, box[1], TAP)
            pins.append((ring_x, body))
            cursor = box[2] + 2.0
        top = max(b[3] for b in boxes)
        box = (x_well, y_well, cursor - 2.0 + WELL_EDGE, top + WELL_EDGE)
        nwell_ring, substrate = deep_well(layout, box, boxes)
        for pin_x, ring, net in ((box[0] + 0.5, nwell_ring, dnw_net),
                                 (substrate[0] + 0.5, substrate, "VSS")):
            layout.cuts("mcon", pin_x - 0.085, ring[1] + 0.12, pin_x + 0.085, ring[1] + 0.29)
            riser(pin_x, ring[1], RING)
            pins.append((pin_x, net))
        x = substrate[2] + ROW_GAP
    # Plain islands: n-well under resistors whose body is a deep n-well net, substrate for the rest
    islands = [(devices, "nsdm", net) for net, devices in sorted(nwell_parts.items())]
    islands += [(substrate_resistors, "psdm", "VSS")] if substrate_resistors else []
    islands += [([device], "psdm", "VSS") for device in ordered(substrate_nfets)]
    for devices, implant, net in islands:
        box, part_pins, y_parts = island(layout, x, y, [part(d) for d in ordered(devices)], implant)
        if implant == "nsdm":
            layout.rect("nwell", box[0] - 0.4, box[1] - 0.4, box[2] + 0.4, box[3] + 0.4)
        for pin_x, _ in part_pins:
            riser(pin_x, y_parts)
        pins += part_pins
        ring_x = box[0] + 0.205
        layout.cuts("mcon", ring_x - 0.085, box[1] + 0.12, ring_x + 0.085, box[1] + 0.29)
        riser(ring_x, box[1], TAP)
        pins.append((ring_x, net))
        x = box[2] + ROW_GAP
    return pins, x - ROW_GAP


def mim_rows(layout, y, width, mims, blocked, targets, first):
    """MIMs in shelves from height y; each plate's met5 riser comes down to y = 0 and on into
    the channel, clear of the stack's met3 risers at x = blocked. MIMs on a net of first take
    the lowest shelves; each riser lands as near its net's target x as it may."""
    used, pins, rows, placed = [], [], [], []
    mims = pair_mims(mims)

    def footprint(device):
        rise = STACK_RISE if isinstance(device, Stacked) else 0.0
        return device.size("w") + 0.28, TAB + rise + device.size("l") + 0.14

    # Stacked MIMs take the top shelves: their met5 plates leave no way down for risers above
    order = sorted(mims, key=lambda d: (isinstance(d, Stacked), not set(d.nets) & first,
                                        -d.size("l")))
    # Shelves filled from the right, so that the small ones end clear of the stack's risers
    x, row_y, row_height = width, y, 0.0
    for device in order:
        w, h = footprint(device)
        if x < width and x - w < 0:
            row_y, x, row_height = row_y + row_height + 4.0, width, 0.0
        x -= w
        rows.append((device, x, row_y))
        x -= MIM_GAP
        row_height = max(row_height, h)
    # Risers: the smallest capacitors choose first
    for device, x0, y0 in sorted(rows, key=lambda r: r[0].size("w")):
        chosen = []
        for net in device.nets:
            steps = int((device.size("w") - 1.8) / 0.1) + 1
            places = [snap(x0 + 1.0 + 0.1 * k) for k in range(steps)]
            free = [c for c in places
                    if all(abs(c - u) >= MIM_PIN for u in used + chosen)
                    and all(abs(c - b) >= 1.4 for b in blocked)]
            if not free:
                raise ValueError(f"{device.name}: no room for its riser")
            chosen.append(min(free, key=lambda c: abs(c - targets.get(net, c))))
        used += chosen
        placed.append((device, x0, y0, chosen))
    # Draw once every riser has its place
    for device, x0, y0, chosen in placed:
        draw = stacked_mim if isinstance(device, Stacked) else mim
        draw(layout, x0, y0, device.size("w"), device.size("l"), chosen[0], chosen[1])
        for pin_x, net in zip(chosen, device.nets):
            layout.rect("met5", pin_x - 0.8, 0.0, pin_x + 0.8, y0)
            pins.append((pin_x, net))
    return pins


def build(paths):
    """The whole RX core layout from the schematic's files."""
    subcircuits = netlist.read_files(paths)
    devices, pwells, dnwells = netlist.flatten(subcircuits)
    stack_devices, pwell_parts, nwell_parts, substrate_resistors, substrate_nfets, mims = \
        classify(devices, pwells, dnwells)
    ports = subcircuits[netlist.TOP].ports
    layout = Layout(netlist.TOP)
    print(f"layout: {len(stack_devices)} switch devices, {len(mims)} MIMs, "
          f"{len(devices) - len(stack_devices) - len(mims)} row devices", flush=True)
    stacked = column(layout, chain(stack_devices, pwells))
    for layer, net, x, y in stacked["labels"]:
        layout.label(layer, net, x, y)
    # Upper part in a cell of its own, placed once the channel's height is known
    upper = Layout("upper")
    row_pins, row_width = row_blocks(upper, PIN_LINE, pwell_parts, nwell_parts, substrate_resistors,
                                     substrate_nfets)
    row_top = max(p.bounding_box()[1][1] for p in upper.cell.polygons)
    width = max(row_width, stacked["box"][2], max(d.size("w") for d in mims) + 1)
    # Feed MIMs on the switch gates sit low, their risers near the gates' pins
    gates = {device.nets[1] for device in stack_devices}
    targets = {}
    for x, net in stacked["pins"] + row_pins:
        targets.setdefault(net, []).append(x)
    targets = {net: sum(side_x) / len(side_x) for net, side_x in targets.items()}
    # Widen the shelves until every MIM's risers find room between the others
    for extra in range(0, 200, 10):
        try:
            mim_pins = mim_rows(upper, row_top + 6.0, width + extra, mims,
                                [x for x, _ in stacked["pins"]], targets, gates)
            break
        except ValueError as error:
            print(f"layout: {error} at {width + extra:.0f} um, widening", flush=True)
    else:
        raise ValueError("no shelf width up to 200 um more gives every MIM's risers room")
    plan = plan_channel(stacked["pins"], row_pins, mim_pins, {net: GATE_TRACK for net in gates})
    y_channel = stacked["pin_y"]
    draw_channel(layout, plan, y_channel, stacked["pins"], row_pins, mim_pins, set(ports),
                 {net for _, net, _, _ in stacked["labels"]})
    layout.cell.add(gdstk.Reference(upper.cell, (0, y_channel + plan["height"])))
    layout.cell.flatten()
    missing = set(ports) - {label.text for label in layout.cell.labels}
    if missing:
        raise ValueError(f"ports with no label: {sorted(missing)}")
    (x0, y0), (x1, y1) = layout.cell.bounding_box()
    print(f"layout: {x1 - x0:.0f} x {y1 - y0:.0f} um, channel of {len(plan['where'])} nets",
          flush=True)
    return layout


# Picture

COLOURS = [("dnwell", "#d9d9d9"), ("nwell", "#b3c6ff"), ("diff", "#33a02c"), ("tap", "#b2df8a"),
           ("poly", "#e31a1c"), ("met1", "#1f78b4"), ("met2", "#fb9a99"), ("met3", "#6ad3d3"),
           ("capm", "#ff7f00"), ("met4", "#fdbf6f"), ("met5", "#999999")]


def render(cell, path):
    """A small picture of the layout: wells, diffusion, poly and metals, ports named."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    (x0, y0), (x1, y1) = cell.bounding_box()
    height = 9.0
    fig, ax = plt.subplots(figsize=(height * (x1 - x0) / (y1 - y0) + 1.2, height))
    for name, colour in COLOURS:
        number, kind = LAYER[name]
        polygons = [p.points for p in cell.polygons if p.layer == number and p.datatype == kind]
        alpha = 0.35 if name.startswith("met") or name == "capm" else 0.6
        ax.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                         alpha=alpha, label=name))
    named = {}
    for label in cell.labels:
        if (label.layer, label.texttype) in PIN.values():
            named.setdefault(label.text, label.origin)
    for text, (x, y) in named.items():
        ax.annotate(text, (x, y), fontsize=6, ha="center",
                    bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "none", "alpha": 0.8})
    ax.set_xlim(x0 - 5, x1 + 5)
    ax.set_ylim(y0 - 5, y1 + 5)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title("RX core as drawn: make layout (layout/rx_core.py) from ip/rx_core.spice",
                 fontsize=8)
    ax.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description="Draw the RX core from its schematic")
    parser.add_argument("--netlist", nargs="+", default=["ip/rx_core.spice", "ip/detector.spice"])
    parser.add_argument("--out", default="build/layout/rx_core.gds")
    parser.add_argument("--png", help="also render a small picture of the layout here")
    args = parser.parse_args()
    layout = build(args.netlist)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.lib.write_gds(args.out)
    print(f"layout: wrote {args.out}", flush=True)
    if args.png:
        render(layout.cell, args.png)
        print(f"layout: wrote {args.png}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (netlist.NetlistError, ValueError) as error:
        sys.exit(f"layout: {error}")
