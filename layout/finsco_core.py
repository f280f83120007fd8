import math
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "finsco_core.gds")

# PORTS
PORTS = ["vdd", "vss", "da", "db", "ga", "gb", "vb",
         "code3", "code2", "code1", "code0", "data"]

# CORE PAIRS
# (w, l, nf) as in the schematic; each row is A B B A with a dummy at each end
TAIL = dict(w=80.0, l=0.15, nf=16)
UPPER = dict(w=400.0, l=0.15, nf=80)  # each group in its own p-well, body on the source

# FIXED CAPACITANCE (side in um)
FIXED_PRIMARY = None  # the extraction holds more than the trim MIM gave
FIXED_SECONDARY = None  # the schematic has no secondary trim MIM

# BANK
# Per bit: MIM side, switch (w, nf) and bias resistor length; row pitch,
# the longest straight resistor segment and the width of the nfet beside
# each end of the switch. Rows are listed from the top.
PRIMARY = dict(mim=[4.56, 4.56, 4.56, 4.56], switch=(26.6, 7), drive="bias",
               res=[43.80, 21.41, 10.21, 4.62], pitch=7.2, longest=11.0, pull=2.0)
SECONDARY = dict(mim=[2.39, 2.24, 2.24, 2.24], switch=(6.6, 3), drive="biass",
                 res=[175.25, 87.13, 43.08, 21.05], pitch=4.6, longest=22.0, pull=0.5)
CANCEL = dict(mim=[2.39, 2.24, 2.24, 2.24], switch=(6.6, 3), drive="cancel",
              res=[210.30, 104.56, 51.70, 25.26], pitch=4.6, longest=22.0, pull=0.5)  # twins of the secondary units
BANK_ORDER = [3, 3, 3, 3, 2, 2, 1, 0, 1, 2, 2, 3, 3, 3, 3]  # one row per unit

# CODE DRIVERS
# inverter: input, output, pull-up w and pull-down w per bit, pull-up supply
DRIVERS = [
    ("code", "bias", [48, 96, 192, 384], [2, 4, 8, 16], "vdd"),
    ("code", "codeb", [40, 80, 160, 320], [4, 8, 16, 32], "vdd"),
    ("codeb", "gate", [64, 128, 256, 512], [4, 8, 16, 32], "vdd"),
    ("codeb", "cancel", [16, 32, 64, 128], [2, 4, 8, 16], "vdd"),
    ("gate", "biass", [8, 16, 32, 64], [1, 1, 2, 4], "vdd"),
]
OUTER_KINDS = ["gate", "bias", "biass", "cancel", "codeb"]  # driver outputs on the outer tracks, inside first
SUPPLIES = ["vdd", "rail"]  # pull-up supplies, each in its own nwell
DRIVER_BLOCKS = [[3], [2, 1, 0, "step"]]  # stacked driver blocks, by bit
FOLD_P, FOLD_N = 4.0, 3.4  # fingers longer than this are folded

# RAIL
# A divider (top and bottom resistors, um of res_high_po) with its decoupling
# MIMs (sides in um) under the drivers; None where the schematic has no rail.
RAIL = None

# DATA STEP
# MIM counts per side and their bottom plates, in square units of MOD_UNIT
MOD_SERIES = 2
MOD_SHUNTS = [("za3", 5), ("za2", 3), ("vss", 10)]  # from the top
MOD_SWITCH = (6.0, 2)
MOD_GROUND = (6.0, 2)
MOD_CLEAR = (8.0, 4)
MOD_UNIT = 2.0
MOD_RES = {"x": 14.0, "za2": 20.0, "za3": 20.0}
MOD_LONGEST = 10.0
MOD_INVERTERS = [  # input, output, pull-up w, pull-down w
    ("data", "datab", 96, 4),
    ("data", "datamid", 32, 4),
    ("datamid", "datahigh", 56, 4),
    ("code2", "code2b", 8, 2),
    ("code2b", "code2high", 16, 2),
    ("code3", "code3b", 8, 2),
    ("code3b", "code3high", 16, 2),
]
MOD_OUTPUTS = [output for _, output, _, _ in MOD_INVERTERS]

# RULES
SD = 0.33         # source/drain region width
GATE_GAP = 0.2    # diffusion to gate poly bar
BAR = 0.4         # met2 bar height
CORE_BAR = 1.0    # met2 bars that carry the pairs' DC current
ROW_BARS = dict(da=0.8, supply=0.5, db=0.2)  # core row bar centres, from the row's bottom edge
TRACK = 0.26      # met1 track width, and the pad under every via1
FINGER_TRACK = 0.23  # met1 on source and drain regions, as narrow as the mcon allows
TRACK_PITCH = 0.6
INNER_PITCH = 0.9 # x and y node tracks, wider to keep the bits apart
RES_W = 0.35
RES_PITCH = 0.8
RES_HEAD = 2.08
MIM_PLATE = 0.2   # met3 beyond capm
MIM_GAP = 1.3     # between bottom plates
TAP_WELL = 0.13   # p+ tap to the nwell around an isolated p-well
GATE_WELL = 0.1   # gate bar to that nwell
STRIP_GAP = 0.25  # dummy gate bar to the p-tap strip
DEEP_INSIDE, DEEP_OUTSIDE = 1.03, 0.4  # nwell ring over the deep n-well edge
DRAIN_TRUNK = 2.0 # da and db met4 width, narrow to keep the tank load low
VB_TRUNK = 0.8    # centred on the twins' column, clear of the da, db, ga and gb trunks
MOD_SPACING = 1.5 # capm to capm on one plate, for Magic's capm.11
WELL_SPLIT = 4.0  # between pull-up nwells on different supplies
RAIL_GAP = 2.0    # between the rail's decoupling MIMs
MOD_DEVICE_GAP = 2.195  # diffusion to diffusion across two p-taps
MOD_TWIN_GAP = 2.2

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44), "met1.label": (68, 5), "met3.label": (70, 5),
    "met4.label": (71, 5),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("finsco_core")
index = {name: layout.layer(*gds) for name, gds in LAYERS.items()}


def grid(value):
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(grid(min(x1, x2)), grid(min(y1, y2)),
                                           grid(max(x1, x2)), grid(max(y1, y2))))


def square(layer, x, y, size):
    # corner snapped once and the side added, so no cut comes out a grid step narrow
    left, bottom = grid(x - size / 2), grid(y - size / 2)
    top.shapes(index[layer]).insert(db.Box(left, bottom, left + grid(size), bottom + grid(size)))


def label(layer, text, x, y):
    top.shapes(index[layer + ".label"]).insert(db.Text(text, db.Trans(grid(x), grid(y))))


# ROUTING
# Verticals are met1, met3 or met4; bars are horizontal met2. A via (or a
# stack) is placed wherever a bar crosses a vertical of its own net.
verticals = []
bars = []


def vertical(net, layer, x, y1, y2, width=TRACK):
    rect(layer, x - width / 2, y1, x + width / 2, y2)
    verticals.append((net, layer, x, min(y1, y2), max(y1, y2), width))


def bar(net, y, x1, x2, height=BAR):
    x1, x2 = min(x1, x2) - 0.25, max(x1, x2) + 0.25
    rect("met2", x1, y - height / 2, x2, y + height / 2)
    bars.append((net, y, x1, x2, height))


def cuts(lo, hi, size, pitch):
    """Centres of as many cuts as fit between lo and hi, 0.1 um in."""
    count = max(1, int((hi - lo - 0.2 - size) / pitch) + 1)
    middle = (lo + hi) / 2
    return [middle + (i - (count - 1) / 2) * pitch for i in range(count)]


def stitch():
    for net, y, x1, x2, height in bars:
        for vnet, layer, x, y1, y2, width in verticals:
            if vnet != net or not (x1 - 1e-6 <= x <= x2 + 1e-6 and y1 - 1e-6 <= y <= y2 + 1e-6):
                continue
            left, right = max(x - width / 2, x1), min(x + width / 2, x2)
            if layer == "met1":
                for cy in cuts(y - height / 2, y + height / 2, 0.15, 0.4):
                    square("via1", x, cy, 0.15)
                pad = max(width, TRACK) / 2
                rect("met1", x - pad, y - height / 2 - 0.1, x + pad, y + height / 2 + 0.1)
                continue
            xs = cuts(left, right, 0.2, 0.4)
            ys = cuts(y - height / 2, y + height / 2, 0.2, 0.4)
            for cx in xs:
                for cy in ys:
                    square("via2", cx, cy, 0.2)
                    if layer == "met4":
                        square("via3", cx, cy, 0.2)
            if layer == "met4":
                half_x = max(0.25, (xs[-1] - xs[0]) / 2 + 0.2)
                half_y = max(0.25, (ys[-1] - ys[0]) / 2 + 0.2)
                mid_x, mid_y = (xs[0] + xs[-1]) / 2, (ys[0] + ys[-1]) / 2
                rect("met3", mid_x - half_x, mid_y - half_y, mid_x + half_x, mid_y + half_y)


def check():
    errors = []
    for i, (n1, y1, a1, b1, h1) in enumerate(bars):
        for n2, y2, a2, b2, h2 in bars[i + 1:]:
            if n1 != n2 and a1 < b2 + 0.2 and a2 < b1 + 0.2 and abs(y1 - y2) < (h1 + h2) / 2 + 0.14:
                errors.append(f"bars {n1} and {n2} at y {y1:.2f}, {y2:.2f}")
    for i, (n1, l1, x1, a1, b1, w1) in enumerate(verticals):
        for n2, l2, x2, a2, b2, w2 in verticals[i + 1:]:
            space = 0.14 if l1 == "met1" else 0.4
            if n1 != n2 and l1 == l2 and a1 < b2 + space and a2 < b1 + space \
                    and abs(x1 - x2) < (w1 + w2) / 2 + space:
                errors.append(f"{l1} {n1} and {n2} at x {x1:.2f}, {x2:.2f}")
    if errors:
        sys.exit("routing conflicts:\n  " + "\n  ".join(errors))


# DEVICES

def contacts(x, y1, y2, cut="licon"):
    pitch = 0.34 if cut == "licon" else 0.36
    count = max(1, int((y2 - y1 - 0.17) / pitch) + 1)
    start = (y1 + y2) / 2 - (count - 1) * pitch / 2
    for i in range(count):
        square(cut, x, start + i * pitch, 0.17)


def fet(x0, y0, width, regions, gates, kind="n", taps=(True, True), body=None,
        reach=None, gate_reach=None, well=True, implants=True, length=0.15):
    """One row of fingers. regions has one net per source/drain region,
    gates one (net, side) per finger, side +1 for a gate bar above and -1
    below. reach stretches the source/drain met1 to that y, or to a y per
    net (None for the rest), gate_reach runs a met1 stub from each gate
    bar to that y."""
    nf = len(gates)
    pitch = SD + length
    x1 = x0 + nf * pitch + SD
    y1 = y0 + width

    def span(net):
        end = reach.get(net, reach.get(None)) if isinstance(reach, dict) else reach
        return (y0, y1) if end is None else (min(y0, end), max(y1, end))

    rect("diff", x0, y0, x1, y1)
    implant = "nsdm" if kind == "n" else "psdm"
    if implants:
        rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if kind == "n":
            rect("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    for i, net in enumerate(regions):
        centre = x0 + i * pitch + SD / 2
        contacts(centre, y0 + 0.1, y1 - 0.1)
        rect("li", centre - 0.085, y0 + 0.0, centre + 0.085, y1 - 0.0)
        contacts(centre, y0 + 0.1, y1 - 0.1, "mcon")
        vertical(net, "met1", centre, *span(net), FINGER_TRACK)

    # gate bars by group of equal net and side
    groups = []
    for i, (net, side) in enumerate(gates):
        if groups and groups[-1][0] == net and groups[-1][1] == side and groups[-1][3] == i - 1:
            groups[-1][3] = i
        else:
            groups.append([net, side, i, i])
    pins = {}
    for side in (1, -1):
        poly_y = y1 + GATE_GAP if side > 0 else y0 - GATE_GAP - 0.33
        chosen = [g for g in groups if g[1] == side]
        if chosen:
            left = x0 + chosen[0][2] * pitch + SD - 0.09
            right = x0 + chosen[-1][3] * pitch + SD + length + 0.09
            rect("npc", left - 0.02, poly_y - 0.02, right + 0.02, poly_y + 0.35)
    for net, side, first, last in groups:
        poly_y = y1 + GATE_GAP if side > 0 else y0 - GATE_GAP - 0.33
        left = x0 + first * pitch + SD - 0.09
        right = x0 + last * pitch + SD + length + 0.09
        tied = (first == 0 and net == regions[0]) or (last == nf - 1 and net == regions[-1])
        rect("poly", left, poly_y, right, poly_y + 0.33)
        for i in range(first, last + 1):
            fx = x0 + i * pitch + SD
            if side > 0:
                rect("poly", fx, y0 - 0.13, fx + length, poly_y + 0.1)
            else:
                rect("poly", fx, poly_y + 0.2, fx + length, y1 + 0.13)
            square("licon", fx + length / 2, poly_y + 0.165, 0.17)
            if not tied:
                square("mcon", fx + length / 2, poly_y + 0.165, 0.17)
            if not tied and gate_reach is None:
                square("via1", fx + length / 2, poly_y + 0.165, 0.15)
        rect("li", left, poly_y, right, poly_y + 0.33)
        if not tied:
            rect("met1", left, poly_y + 0.02, right, poly_y + 0.31)
            pins.setdefault(net, []).append((left, right, poly_y + 0.165))
            if gate_reach is not None:
                vertical(net, "met1", (left + right) / 2, poly_y + 0.02 if side > 0 else gate_reach,
                         gate_reach if side > 0 else poly_y + 0.31)
        else:
            # an end dummy's gate is tied to its outer region on li
            centre = x0 + SD / 2 if first == 0 else x1 - SD / 2
            lo, hi = (y1, poly_y + 0.33) if side > 0 else (poly_y, y0)
            rect("li", centre - 0.085, lo, centre + 0.085, hi)
            rect("li", min(left, centre - 0.085), poly_y, max(right, centre + 0.085), poly_y + 0.33)

    # body taps beside the diffusion
    tap_kind = "psdm" if kind == "n" else "nsdm"
    for present, tx in zip(taps, (x0 - 0.3 - 0.41, x1 + 0.3)):
        if not present:
            continue
        rect("tap", tx, y0, tx + 0.41, y1)
        rect(tap_kind, tx - 0.125, y0 - 0.125, tx + 0.41 + 0.125, y1 + 0.125)
        contacts(tx + 0.205, y0 + 0.1, y1 - 0.1)
        rect("li", tx + 0.12, y0, tx + 0.29, y1)
        contacts(tx + 0.205, y0 + 0.1, y1 - 0.1, "mcon")
        vertical(body, "met1", tx + 0.205, *span(body))
    if kind == "p" and well:
        rect("nwell", x0 - 1.2, y0 - 0.6, x1 + 1.2, y1 + 0.6)
    return (x0, y0, x1, y1), pins


def fet_width(nf, length=0.15):
    return nf * (SD + length) + SD


def gate_bars(pins, extend=None):
    """One met2 bar over the gate bars of each net and height, stretched to
    the given x limits by net."""
    limits = {}
    for net, spans in pins.items():
        for left, right, y in spans:
            lo, hi = limits.get((net, y), (left, right))
            if extend and net in extend:
                lo, hi = min(lo, extend[net][0]), max(hi, extend[net][1])
            limits[net, y] = (min(lo, left), max(hi, right))
    for (net, y), (lo, hi) in limits.items():
        bar(net, y, lo, hi, 0.33)


def tap_column(x, y1, y2, net="vss"):
    rect("tap", x - 0.205, y1, x + 0.205, y2)
    rect("psdm", x - 0.33, y1 - 0.125, x + 0.33, y2 + 0.125)
    contacts(x, y1 + 0.1, y2 - 0.1)
    rect("li", x - 0.085, y1, x + 0.085, y2)
    contacts(x, y1 + 0.1, y2 - 0.1, "mcon")
    vertical(net, "met1", x, y1, y2)


def tap_strip(left, right, y, implant, reach):
    """A horizontal tap on li from the tap column at left to the one at right;
    reach is the y (or a y per end) where those columns end."""
    ends = reach if isinstance(reach, tuple) else (reach, reach)
    rect("tap", left - 0.205, y, right + 0.205, y + 0.41)
    rect(implant, left - 0.33, y - 0.125, right + 0.33, y + 0.535)
    count = int((right - left) / 0.6)
    for i in range(count + 1):
        square("licon", left + i * (right - left) / count, y + 0.205, 0.17)
    rect("li", left - 0.165, y + 0.04, right + 0.165, y + 0.37)
    for x, end in zip((left, right), ends):
        rect("li", x - 0.085, min(end, y + 0.2), x + 0.085, max(end, y + 0.2))


def mim(x1, y1, side_x, side_y, top_net, bottom_net, reach=0.0, top_strip=True, draw_plate=True):
    """MIM with capm at (x1, y1). The bottom plate reaches sideways by reach
    (negative to the left) as a met3 vertical for vias from bars."""
    x2, y2 = x1 + side_x, y1 + side_y
    rect("capm", x1, y1, x2, y2)
    plate = [x1 - MIM_PLATE, y1 - MIM_PLATE, x2 + MIM_PLATE, y2 + MIM_PLATE]
    if reach > 0:
        plate[2] = x2 + MIM_PLATE + reach
    elif reach < 0:
        plate[0] = x1 - MIM_PLATE + reach
    if draw_plate:
        rect("met3", *plate)
    if reach:
        centre = plate[2] - 0.4 if reach > 0 else plate[0] + 0.4
        verticals.append((bottom_net, "met3", centre, plate[1], plate[3], 0.8))
    count_x = max(1, int((side_x - 0.6 + 0.2) / 0.4))
    count_y = max(1, int((side_y - 0.6 + 0.2) / 0.4))
    for i in range(count_x):
        for j in range(count_y):
            cx = (x1 + x2) / 2 + (i - (count_x - 1) / 2) * 0.4
            cy = (y1 + y2) / 2 + (j - (count_y - 1) / 2) * 0.4
            square("via3", cx, cy, 0.2)
    if top_strip:
        rect("met4", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    return plate


def segments_for(length, longest):
    count = 2
    while length / count > longest:
        count += 2
    return count


def resistor_field(slots, y_top, resistors):
    """Straight res_high_po segments in series, hanging from y_top and
    joined on li. Each resistor is (first_net, last_net, length, segments)
    with an even count, so both ends come out at the top. Returns the met1
    stubs as (net, x, y) and the lowest poly edge."""
    stubs = []
    lowest = y_top
    used = 0
    for first_net, last_net, length, count in resistors:
        body = grid(length / count) / 1000
        xs = slots[used:used + count]
        used += count
        body_top = y_top - RES_HEAD
        body_bottom = body_top - body
        foot = body_bottom - RES_HEAD
        lowest = min(lowest, foot)
        for i, x in enumerate(xs):
            rect("poly", x - RES_W / 2, foot, x + RES_W / 2, y_top)
            rect("polyres", x - RES_W / 2, body_bottom, x + RES_W / 2, body_top)
            for lo in (body_top, foot):
                rect("licon", x - 0.095, lo + 0.04, x + 0.095, lo + 2.04)
                rect("li", x - RES_W / 2, lo, x + RES_W / 2, lo + RES_HEAD)
            if i in (0, count - 1):
                for k in range(5):
                    square("mcon", x, body_top + 0.25 + k * 0.36, 0.17)
                stubs.append((first_net if i == 0 else last_net, x, body_top + 0.1))
            if i < count - 1:
                lo = body_top if i % 2 else foot
                rect("li", x, lo + 0.5, xs[i + 1], lo + 1.5)
    return stubs, used, lowest


def slots_between(inner, outer, blocked, step=RES_PITCH):
    """Segment positions from inner outward, clear of met1 lines in blocked."""
    direction = 1 if outer > inner else -1
    found = []
    x = inner
    while (outer - x) * direction >= 0:
        if all(abs(x - b) > 0.5 for b in blocked):
            found.append(round(x, 3))
            x += step * direction
        else:
            x += 0.1 * direction
    return found


def implant_res(x1, y1, x2, y2):
    rect("rpm", x1 - 0.46, y1 - 0.2, x2 + 0.46, y2 + 0.2)
    rect("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    rect("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)


def rows_of(groups, lead):
    """Finger gates and region nets for an A B B A row with end dummies.
    groups is [(gate, drain), ...] by group, lead the net shared at group
    ends, and a group of n fingers starts and ends on lead."""
    gates = [(lead, -groups[0][0][1])]
    regions = [lead, lead]
    for (gate, side, other), count in groups:
        for i in range(count):
            gates.append((gate, side))
            regions.append(other if i % 2 == 0 else lead)
    gates.append((lead, -groups[-1][0][1]))
    regions.append(lead)
    return regions, gates


# DRIVER ROWS
# every pull-up and pull-down of the code drivers and the data-step inverters
def block_devices(bits):
    pmos, nmos = [], []
    for bit in bits:
        if bit == "step":
            pairs = MOD_INVERTERS
        else:
            pairs = [(f"{source}{bit}", f"{drain}{bit}", wp[bit], wn[bit], supply)
                     for source, drain, wp, wn, supply in DRIVERS]
        for source, drain, wp, wn, *supply in pairs:
            supply = supply[0] if supply else "vdd"
            pmos.append((source, drain, (wp, math.ceil(wp / FOLD_P - 1e-9)), supply))
            nmos.append((source, drain, (wn, math.ceil(wn / FOLD_N - 1e-9)), "vss"))
    pmos.sort(key=lambda device: SUPPLIES.index(device[3]))
    return pmos, nmos


def row_groups(devices):
    """Devices split by supply, in row order."""
    groups = []
    for device in devices:
        if not groups or groups[-1][0][3] != device[3]:
            groups.append([])
        groups[-1].append(device)
    return groups


def row_width(devices):
    return sum(fet_width(nf) + 0.4 for _, _, (w, nf), _ in devices) + WELL_SPLIT * (len(row_groups(devices)) - 1)


blocks = [block_devices(bits) for bits in DRIVER_BLOCKS]
driver_half = max(max(row_width(p), row_width(n)) for p, n in blocks) / 2 + 0.9


# FLOORPLAN
# x = 0 is the differential axis: da, ga and every x node sit left,
# db, gb and every y node right. y falls from the transformer edge at 0.
fingers_primary = PRIMARY["switch"][1]
fingers_secondary = SECONDARY["switch"][1]
half_primary = fet_width(fingers_primary) / 2
half_secondary = fet_width(fingers_secondary) / 2
PULL_GAP = 0.4  # switch diffusion to the nfet beside it
tap_primary = half_primary + PULL_GAP + fet_width(1) + 0.5
tap_secondary = half_secondary + PULL_GAP + fet_width(1) + 0.5
inner_primary = [tap_primary + 0.7 + i * INNER_PITCH for i in range(4)]
inner_secondary = [tap_secondary + 0.7 + i * INNER_PITCH for i in range(4)]
mim_secondary = inner_secondary[-1] + 2.8
gate_trunk = (mim_secondary + 0.1, mim_secondary + min(SECONDARY["mim"]) - 0.1)
# the da and db trunks run past the twins' column, so they keep met4 spacing from it
twin_edge = gate_trunk[1] + 0.6 + max(CANCEL["mim"]) + MIM_PLATE
mim_primary = max(gate_trunk[1] + 0.6, (FIXED_PRIMARY or 0) / 2 + 0.1 + 0.4 + 0.1,
                  twin_edge + 0.5 + DRAIN_TRUNK + 0.1 - min(PRIMARY["mim"]))
drain_trunk = (mim_primary + PRIMARY["mim"][0] - 0.1 - DRAIN_TRUNK, mim_primary + PRIMARY["mim"][0] - 0.1)
trunk_vias = [drain_trunk[0] + 0.4 + i * 0.5 for i in range(int((DRAIN_TRUNK - 0.6) / 0.5) + 1)]
if TAIL["nf"] % 4 or UPPER["nf"] % 4:
    sys.exit("an A B B A row needs nf in fours, so every group ends on its shared net")
upper_islands = [UPPER["nf"] // 2 + 2] * 4  # A, B, B, A fingers with their dummies
upper_hole = [fet_width(n, UPPER["l"]) + 2 * (0.71 + TAP_WELL) for n in upper_islands]
upper_half = (sum(upper_hole) + (len(upper_hole) - 1) * 1.0) / 2 + DEEP_INSIDE + DEEP_OUTSIDE
side_tracks = [max(upper_half, driver_half) + 1.2 + i * TRACK_PITCH for i in range(7)]
outer = [side_tracks[-1] + 0.9 + i * TRACK_PITCH for i in range(4 * len(OUTER_KINDS))]
OUTER_NETS = [f"{kind}{k}" for kind in OUTER_KINDS for k in range(4)]
INPUT_NETS = ["code0", "code1", "code2", "code3", "data"]  # left side tracks, pins at the bottom
STEP_NETS = ["code2b", "code3b", "datahigh", "code2high", "code3high", "datamid"]  # right side tracks
# datab rises on met4 along the axis instead, because the side tracks and
# long channel bars had put about 97 fF on the switch gate
AXIS_NETS = ["datab"]


def step_track(net):
    return 0.0 if net in AXIS_NETS else side_tracks[STEP_NETS.index(net)]

vss_trunk = outer[-1] + 1.5
vdd_trunk = vss_trunk + 2.0
TRUNK = 1.2


def mirror(net):
    swap = {"da": "db", "ga": "gb", "x": "y", "za2": "zb2", "za3": "zb3"}
    swap.update({v: k for k, v in swap.items()})
    for k in range(4):
        swap[f"xp{k}"], swap[f"yp{k}"] = f"yp{k}", f"xp{k}"
        swap[f"xs{k}"], swap[f"ys{k}"] = f"ys{k}", f"xs{k}"
    return swap.get(net, net)


y = -1.0

# UPPER PAIR
# M3 (gate ga, source da) as A, M4 (gate gb, source db) as B; drains on vdd
# Four equal p-wells A B B A over one deep n-well, each with its body tied to
# its source; a 1 um nwell strip parts the wells.
# Each group starts and ends on its source, so the end dummies are shorted to
# it. Magic gives a device whose drain and source are one node a single
# terminal area, and the other terminal then takes that node's whole
# diffusion. Dummies with both ends on vdd put all of vdd's diffusion
# (294.7 um2) on one of them, as a junction on a da well.
fingers = UPPER["nf"] // 2
width = UPPER["w"] / UPPER["nf"]
y0 = y - 2.6 - width
holes = []
row_pins = {}
x = -upper_half + DEEP_INSIDE + DEEP_OUTSIDE
for (gate, side, source), hole in zip(
        [("ga", 1, "da"), ("gb", -1, "db"), ("gb", -1, "db"), ("ga", 1, "da")], upper_hole):
    regions, gates = rows_of([((gate, side, "vdd"), fingers)], source)
    box, pins = fet(x + 0.71 + TAP_WELL, y0, width, regions, gates, body=source,
                    length=UPPER["l"])
    for net, spans in pins.items():
        row_pins.setdefault(net, []).extend(spans)
    # p-tap strip on the dummies' side keeps every finger near a body tap
    strip = y0 - GATE_GAP - 0.33 - STRIP_GAP - 0.41 if side > 0 else y0 + width + GATE_GAP + 0.33 + STRIP_GAP
    tap_strip(box[0] - 0.505, box[2] + 0.505, strip, "psdm", y0 if side > 0 else y0 + width)

    # each well is cut to the rules, to keep its junction to the deep n-well small
    tap_edge = GATE_GAP + 0.33 + STRIP_GAP + 0.41 + TAP_WELL
    gate_edge = GATE_GAP + 0.33 + GATE_WELL
    below, above = (tap_edge, gate_edge) if side > 0 else (gate_edge, tap_edge)
    holes.append((x, y0 - below, x + hole, y0 + width + above))
    x += hole + 1.0

# both gate bars span the whole row, since ga has to reach the outer wells
# and a shorter gb bar left gb with less wiring than ga
span = max(right for spans in row_pins.values() for _, right, _ in spans)
gate_bars(row_pins, {net: (-span, span) for net in row_pins})
hole_bottom, hole_top = min(h[1] for h in holes), max(h[3] for h in holes)
deep = (holes[0][0] - DEEP_INSIDE, hole_bottom - DEEP_INSIDE, holes[-1][2] + DEEP_INSIDE, hole_top + DEEP_INSIDE)
ring = db.Region(db.Box(grid(deep[0] - DEEP_OUTSIDE), grid(deep[1] - DEEP_OUTSIDE),
                        grid(deep[2] + DEEP_OUTSIDE), grid(deep[3] + DEEP_OUTSIDE)))
for hole in holes:
    ring -= db.Region(db.Box(*(grid(v) for v in hole)))
top.shapes(index["nwell"]).insert(ring)
rect("dnwell", *deep)
for tx in (deep[0] + 0.2, deep[2] - 0.2):
    rect("tap", tx - 0.205, hole_bottom, tx + 0.205, hole_top)
    rect("nsdm", tx - 0.33, hole_bottom - 0.125, tx + 0.33, hole_top + 0.125)
    contacts(tx, hole_bottom + 0.1, hole_top - 0.1)
    rect("li", tx - 0.085, hole_bottom, tx + 0.085, hole_top)
    contacts(tx, hole_bottom + 0.1, hole_top - 0.1, "mcon")
    vertical("vdd", "met1", tx, hole_bottom, hole_top)
bar("vdd", y0 + ROW_BARS["supply"] * width, -vdd_trunk, vdd_trunk, CORE_BAR)
bar("da", y0 + ROW_BARS["da"] * width, -upper_half, upper_half, CORE_BAR)
bar("db", y0 + ROW_BARS["db"] * width, -upper_half, upper_half, CORE_BAR)
y = hole_bottom - DEEP_INSIDE - DEEP_OUTSIDE - 1.0

# TAIL PAIR
# M1 (gate gb, drain da) as A, M2 (gate ga, drain db) as B
# gb's gate bar is below the row and ga's above, so each gate has one bar at
# an outer edge of the two rows and one between them.
quarter = TAIL["nf"] // 2
width = TAIL["w"] / TAIL["nf"]
regions, gates = rows_of([(("gb", -1, "da"), quarter), (("ga", 1, "db"), TAIL["nf"]),
                          (("gb", -1, "da"), quarter)], "vss")
tail_half = fet_width(len(gates), TAIL["l"]) / 2
y0 = y - width
box, pins = fet(-tail_half, y0, width, regions, gates, body="vss", length=TAIL["l"])
span = max(gate_trunk[1], box[2])
gate_bars(pins, {"gb": (-span, span), "ga": (-span, span)})
bar("vss", y0 + ROW_BARS["supply"] * width, -vss_trunk, vss_trunk, CORE_BAR)
bar("da", y0 + ROW_BARS["da"] * width, min(-drain_trunk[1], box[0]), box[2], CORE_BAR)
bar("db", y0 + ROW_BARS["db"] * width, box[0], max(drain_trunk[1], box[2]), CORE_BAR)
y = y0 - 1.5
core_bottom = y

# FIXED SECONDARY
if FIXED_SECONDARY:
    side = FIXED_SECONDARY
    y0 = y - side
    mim(-side / 2, y0, side, side, "ga", "gb", reach=(gate_trunk[1] - side / 2) - MIM_PLATE)
    rect("met4", -gate_trunk[1], y0 + 0.1, -side / 2 + 0.1, y0 + side - 0.1)
    for i in range(3):
        for j in range(int(side / 0.5)):
            square("via3", gate_trunk[0] + 0.4 + i * 0.5, y0 + 0.3 + j * 0.5, 0.2)
    y = y0 - 1.8


def bank(y, spec, half, tap_x, inner, mim_x, name):
    """One bank: rows of MIM, switch, MIM, then its bias resistors. The
    cancellation twins (name "c") have both top plates on vb and an off
    switch."""
    twin = name == "c"
    drive = spec["drive"]
    top_y = y
    w_switch, nf = spec["switch"]
    fw = w_switch / nf
    pitch, longest = spec["pitch"], spec["longest"]
    order = BANK_ORDER
    for r, bit in enumerate(order):
        y0 = y - (r + 1) * pitch + (pitch - fw) / 2
        regions = [f"x{name}{bit}" if i % 2 == 0 else f"y{name}{bit}" for i in range(nf + 1)]
        gate = "vss" if twin else f"gate{bit}"
        fet(-half, y0, fw, regions, [(gate, 1)] * nf, taps=(False, False), body="vss")
        gate_y = y0 + fw + GATE_GAP + 0.165
        reach = tap_x if twin else outer[3]
        bar(gate, gate_y, -reach, reach, 0.33)
        side = spec["mim"][bit]
        cy = y0 + fw / 2
        top = {"p": "da", "s": "ga", "c": "vb"}[name]
        plate_reach = mim_x - (inner[-1] + 0.6) - MIM_PLATE
        mim(-mim_x - side, cy - side / 2, side, side, top, f"x{name}{bit}", reach=plate_reach)
        mim(mim_x, cy - side / 2, side, side, mirror(top), f"y{name}{bit}", reach=-plate_reach)
        bar(f"x{name}{bit}", y0 + 0.25 * fw, -(inner[-1] + 1.0), half)
        bar(f"y{name}{bit}", y0 + 0.75 * fw, -half, inner[-1] + 1.0)

        # pull-downs beside the switch, or followers from vdd on the twins
        pull = spec["pull"]
        outside = "vdd" if twin else "vss"
        for sign, node in ((-1, f"x{name}{bit}"), (1, f"y{name}{bit}")):
            regions = [outside, node] if sign < 0 else [node, outside]
            x0 = -half - PULL_GAP - fet_width(1) if sign < 0 else half + PULL_GAP
            if twin:
                # the twin's own gate bar is on vss above the row, so the
                # follower's gate comes out below
                fet(x0, y0, pull, regions, [(f"gate{bit}", -1)], taps=(False, False), reach=y0 + fw)
            else:
                fet(x0, y0 + fw - pull, pull, regions, [(gate, 1)], taps=(False, False), reach=y0)
            low, high = (y0, y0 + pull) if twin else (y0 + fw - pull, y0 + fw)
            # the gap is narrower than the nsdm and lvtn spacing, so both are bridged
            inner_edge = -half if sign < 0 else half
            rect("nsdm", inner_edge, low - 0.125, inner_edge + sign * PULL_GAP, high + 0.125)
            rect("lvtn", inner_edge, low - 0.18, inner_edge + sign * PULL_GAP, high + 0.18)
            if not twin:
                outer_centre = sign * (half + PULL_GAP + fet_width(1) - SD / 2)
                rect("met1", outer_centre, y0, sign * tap_x, y0 + 0.3)
        if twin:
            below = y0 - GATE_GAP - 0.165
            bar(f"gate{bit}", below, -outer[3], outer[3], 0.33)
            bar("vdd", y0 + 0.5 * fw, -vdd_trunk, vdd_trunk)  # follower drains
    bottom = y - len(order) * pitch

    # channel
    nets = ["vss"] + [f"x{name}{k}" for k in range(4)] + [f"y{name}{k}" for k in range(4)] \
        + [f"{drive}{k}" for k in range(4)]
    channel_top = bottom - 0.6
    bar_y = {net: channel_top - 0.3 - i * 0.56 for i, net in enumerate(nets)}
    channel_bottom = channel_top - 0.6 - len(nets) * 0.56
    for side_sign in (-1, 1):
        tap_column(side_sign * tap_x, bar_y["vss"] - 0.3, top_y)
        for k, x in enumerate(inner):
            net = f"{'x' if side_sign < 0 else 'y'}{name}{k}"
            first_row = order.index(k)
            vertical(net, "met1", side_sign * x, channel_bottom, y - first_row * pitch - 0.2)

    # resistors
    field_top = channel_bottom - 0.6
    blocked = [tap_x] + inner
    left = slots_between(-0.8, -(outer[0] - 1.5), [-b for b in blocked])
    right = [-x for x in left]
    resistors_left, resistors_right = [], []
    for k in range(4):
        count = segments_for(spec["res"][k], longest)
        resistors_left.append((f"x{name}{k}", f"{drive}{k}", spec["res"][k], count))
        resistors_right.append((f"y{name}{k}", f"{drive}{k}", spec["res"][k], count))
    lowest = field_top
    spread = 0.0
    for slots, resistors in ((left, resistors_left), (right, resistors_right)):
        stubs, used, low = resistor_field(slots, field_top, resistors)
        lowest = min(lowest, low)
        for net, x, y_stub in stubs:
            vertical(net, "met1", x, y_stub, channel_top)
        spread = max(spread, max(abs(x) for x in slots[:used]))
    implant_res(-spread - RES_W / 2, lowest, spread + RES_W / 2, field_top)
    for net, yb in bar_y.items():
        points = [x for n, layer, x, y1, y2, w in verticals if n == net and y1 <= yb <= y2]
        if net == "vss":
            points += [-vss_trunk, vss_trunk]
        if net in OUTER_NETS:
            points += [-outer[OUTER_NETS.index(net)], outer[OUTER_NETS.index(net)]]
        bar(net, yb, min(points), max(points))
    return lowest - 1.0


# SECONDARY BANK
y = bank(y, SECONDARY, half_secondary, tap_secondary, inner_secondary, mim_secondary, "s")
gate_trunk_bottom = y

# CANCELLATION TWINS
# vb reaches both columns' top plates on its own met4 trunks
cancel_top = y
mim_cancel = gate_trunk[1] + 0.6
vb_middle = mim_cancel + min(CANCEL["mim"]) / 2
vb_trunk = (vb_middle - VB_TRUNK / 2, vb_middle + VB_TRUNK / 2)
bar("vb", y - 0.5, -(vb_trunk[0] + vb_trunk[1]) / 2, (vb_trunk[0] + vb_trunk[1]) / 2)
y = bank(y - 2.5, CANCEL, half_secondary, tap_secondary, inner_secondary, mim_cancel, "c")
cancel_rows_bottom = cancel_top - 2.5 - len(BANK_ORDER) * CANCEL["pitch"]

# FIXED PRIMARY
y = y - 1.0
if FIXED_PRIMARY:
    side = FIXED_PRIMARY
    y0 = y - side
    mim(-side / 2, y0, side, side, "da", "db", reach=drain_trunk[1] - side / 2 - MIM_PLATE)
    rect("met4", -drain_trunk[1], y0 + 0.1, -side / 2 + 0.1, y0 + side - 0.1)
    for x in trunk_vias:
        for j in range(int(side / 0.5)):
            square("via3", x, y0 + 0.3 + j * 0.5, 0.2)
    y = y0
y = y - 1.8

# PRIMARY BANK
y = bank(y, PRIMARY, half_primary, tap_primary, inner_primary, mim_primary, "p")

# DATA STEP
# gate channel, devices, channel, bias resistors, then the MIM columns
mod_gate_nets = ["datab", "code2b", "code3b"]
mod_gate_y = {net: y - 0.3 - i * 0.56 for i, net in enumerate(mod_gate_nets)}
gate_top = y
y = y - 0.6 - len(mod_gate_nets) * 0.56 - 0.6
mod_nets = ["x", "y", "za2", "za3", "zb2", "zb3", "vss", "datahigh", "code2high", "code3high"]
row_top = y
tallest = max(w / nf for w, nf in (MOD_SWITCH, MOD_CLEAR, MOD_GROUND))
channel_top = row_top - tallest - 0.6
mod_y = {net: channel_top - 0.3 - i * 0.56 for i, net in enumerate(mod_nets)}
channel_bottom = channel_top - 0.6 - len(mod_nets) * 0.56


def alternate(first, second, nf):
    return [first if i % 2 == 0 else second for i in range(nf + 1)]


def mod_pair(inner, size, regions, gate):
    """A device on the x side whose diffusion ends inner from the axis, and
    its mirror twin; returns where the twins' diffusion ends outside."""
    w, nf = size
    fw = w / nf
    width = fet_width(nf)
    for sign in (-1, 1):
        nets = regions if sign < 0 else [mirror(net) for net in reversed(regions)]
        x0 = -inner - width if sign < 0 else inner
        fet(x0, row_top - fw, fw, nets, [(gate, 1)] * nf, body="vss",
            reach=channel_bottom, gate_reach=gate_top)
    return inner + width


# An even finger count cannot mirror onto itself, so the switch is then drawn
# as two twins of half its width.
w, nf = MOD_SWITCH
if nf % 2:
    fw = w / nf
    fet(-fet_width(nf) / 2, row_top - fw, fw, alternate("x", "y", nf), [("datab", 1)] * nf,
        body="vss", reach=channel_bottom, gate_reach=gate_top)
    edge = fet_width(nf) / 2
else:
    edge = mod_pair(MOD_TWIN_GAP / 2, (w / 2, nf // 2), alternate("x", "y", nf // 2), "datab")
edge = mod_pair(edge + MOD_DEVICE_GAP, MOD_CLEAR, alternate("x", "vss", MOD_CLEAR[1]), "datab")
for k, z in enumerate(("za2", "za3")):
    edge = mod_pair(edge + MOD_DEVICE_GAP, MOD_GROUND, alternate(z, "vss", MOD_GROUND[1]), f"code{2 + k}b")

# resistors under the channel
field_top = channel_bottom - 0.6
blocked = [x for n, layer, x, y1, y2, w in verticals
           if layer == "met1" and y1 <= channel_top and y2 >= channel_bottom]
left = slots_between(-1.0, -(side_tracks[0] - 1.5), blocked)
resistors = [(net, high, MOD_RES[net], segments_for(MOD_RES[net], MOD_LONGEST))
             for net, high in (("x", "datahigh"), ("za2", "code2high"), ("za3", "code3high"))]
lowest = field_top
for sign in (-1, 1):
    slots = left if sign < 0 else [-x for x in left]
    chosen = resistors if sign < 0 else [(mirror(a), b, c, d) for a, b, c, d in resistors]
    stubs, used, low = resistor_field(slots, field_top, chosen)
    lowest = min(lowest, low)
    for net, x, y_stub in stubs:
        vertical(net, "met1", x, y_stub, channel_top)
    spread = max(abs(x) for x in slots[:used])
implant_res(-spread - RES_W / 2, lowest, spread + RES_W / 2, field_top)
y = lowest - 2.0

# MIM columns: shunts stacked on one column, series units under the trunk
unit = MOD_UNIT
column_x = 3.0
series_x = (drain_trunk[0] + drain_trunk[1] - unit) / 2
for sign in (-1, 1):
    def place(x):
        return x if sign > 0 else -x - unit

    def net_of(net):
        return net if sign < 0 else mirror(net)

    y_cursor = y
    # Magic wants 1.34 um from a capm to any met3 outside its plate
    ext_x = {net: column_x + unit + 1.6 + i for i, (net, _) in enumerate(MOD_SHUNTS)}
    for bottom_net, count in MOD_SHUNTS:
        plate_top = y_cursor
        for i in range(count):
            cy = y_cursor - MIM_PLATE - unit - i * (unit + MOD_SPACING)
            mim(place(column_x), cy, unit, unit, net_of("x"), net_of(bottom_net), top_strip=False,
                draw_plate=False)
        plate_bottom = y_cursor - 2 * MIM_PLATE - unit - (count - 1) * (unit + MOD_SPACING)
        rect("met3", sign * (column_x - MIM_PLATE), plate_bottom, sign * (column_x + unit + MIM_PLATE),
             plate_top)
        ex = ext_x[bottom_net]
        lo, hi = column_x + unit + MIM_PLATE, ex + 0.2
        rect("met3", sign * lo, plate_bottom, sign * hi, plate_bottom + 0.6)
        vertical(net_of(bottom_net), "met3", sign * ex, plate_bottom, channel_top, 0.4)
        y_cursor = plate_bottom - MIM_GAP - 0.2
    vertical(net_of("x"), "met4", sign * (column_x + unit / 2), y_cursor + MIM_GAP, channel_top,
             unit - 0.2)
    for i in range(MOD_SERIES):
        cy = y - MIM_PLATE - unit - i * (unit + MOD_SPACING)
        mim(place(series_x), cy, unit, unit, net_of("da"), net_of("x"), top_strip=False,
            draw_plate=False)
    series_bottom = y - 2 * MIM_PLATE - unit - (MOD_SERIES - 1) * (unit + MOD_SPACING)
    rect("met3", sign * (series_x - MIM_PLATE), series_bottom, sign * (series_x + unit + MIM_PLATE), y)
    vertical(net_of("x"), "met3", sign * (series_x + unit / 2), series_bottom, channel_top, 0.6)
    mod_bottom = y_cursor
drain_trunk_bottom = series_bottom
for net, yb in mod_y.items():
    points = [x for n, layer, x, y1, y2, w in verticals if n == net and y1 <= yb <= y2]
    if net == "vss":
        points += [-vss_trunk, vss_trunk]
    if net in STEP_NETS:
        points.append(step_track(net))
    bar(net, yb, min(points), max(points))
for net, yb in mod_gate_y.items():
    points = [x for n, layer, x, y1, y2, w in verticals if n == net and y1 <= yb <= y2]
    points.append(step_track(net))
    bar(net, yb, min(points), max(points))
y = mod_bottom - 2.0

# CODE DRIVERS
# gates from the outer channels, drains into the middle channel


def driver_block(y, pmos, nmos):
    gate_nets = sorted({gate for gate, _, _, _ in pmos})
    out_nets = sorted({drain for _, drain, _, _ in pmos})
    top_channel = {net: y - 0.3 - i * 0.56 for i, net in enumerate(gate_nets)}
    top_channel_top = y
    top_channel_bottom = y - 0.6 - len(gate_nets) * 0.56
    p_top = top_channel_bottom - 1.2
    p_y0 = p_top - 1.6 - 0.33 - GATE_GAP - FOLD_P
    middle_top = p_y0 - 0.6
    supplies = [net for net in SUPPLIES if any(device[3] == net for device in pmos)]
    upper = {net: middle_top - 0.3 - i * 0.56 for i, net in enumerate(supplies + out_nets)}
    middle_mid = middle_top - 0.6 - (len(supplies) + len(out_nets)) * 0.56
    lower = {net: middle_mid - 0.7 - i * 0.56 for i, net in enumerate(["vss"] + out_nets)}
    middle_bottom = middle_mid - 1.0 - (1 + len(out_nets)) * 0.56
    n_y1 = middle_bottom - 0.6
    n_bottom = n_y1 - FOLD_N - GATE_GAP - 0.33 - 1.2
    bottom_channel = {net: n_bottom - 0.3 - i * 0.56 for i, net in enumerate(gate_nets)}
    bottom_channel_bottom = n_bottom - 0.6 - len(gate_nets) * 0.56

    # datab's drains land on bars just outside the rows. Fingers through the
    # whole channel put about 0.5 fF per um of pull-up on it, toward vdd.
    for net in AXIS_NETS:
        if net in out_nets:
            upper[net], lower[net] = p_y0 - 0.3, n_y1 + 0.3

    for kind, devices, longest in (("p", pmos, FOLD_P), ("n", nmos, FOLD_N)):
        x = -row_width(devices) / 2
        for group in row_groups(devices):
            start = x
            for i, (gate, drain, (w, nf), lead) in enumerate(group):
                fw = round(w / nf, 3)
                regions = [lead if j % 2 == 0 else drain for j in range(nf + 1)]
                taps = (i == 0, i == len(group) - 1)
                reach = {None: middle_mid + 0.05 if kind == "p" else middle_mid - 0.35}
                if drain in MOD_OUTPUTS:
                    # the mod cell's drains stop at their own bars
                    reach[drain] = upper[drain] - 0.2 if kind == "p" else lower[drain] + 0.2
                if kind == "p":
                    fet(x, p_y0, fw, regions, [(gate, 1)] * nf, kind="p", taps=taps, body=lead,
                        reach=reach, gate_reach=top_channel_top, well=False, implants=False)
                else:
                    fet(x, n_y1 - fw, fw, regions, [(gate, -1)] * nf, kind="n", taps=taps, body=lead,
                        reach=reach, gate_reach=bottom_channel_bottom, implants=False)
                if i == 0:
                    first_top = p_y0 + fw if kind == "p" else n_y1 - fw
                x += fet_width(nf) + 0.4
            end = x - 0.4
            x += WELL_SPLIT
            last_top = p_y0 + fw if kind == "p" else n_y1 - fw
            if kind == "p":
                rect("psdm", start - 0.125, p_y0 - 0.125, end + 0.125, p_y0 + longest + 0.125)

                # n-tap strip above the gate bars keeps every p-diffusion near a tap
                strip = p_y0 + longest + GATE_GAP + 0.33 + 0.4
                tap_strip(start - 0.505, end + 0.505, strip, "nsdm", (first_top, last_top))
                rect("nwell", start - 1.3, p_y0 - 0.6, end + 1.3, strip + 0.7)
            else:
                rect("nsdm", start - 0.125, n_y1 - longest - 0.125, end + 0.125, n_y1 + 0.125)
                rect("lvtn", start - 0.18, n_y1 - longest - 0.18, end + 0.18, n_y1 + 0.18)
                strip = n_y1 - longest - GATE_GAP - 0.33 - 0.4 - 0.41
                tap_strip(start - 0.505, end + 0.505, strip, "psdm", (first_top, last_top))

    for channel in (top_channel, upper, lower, bottom_channel):
        for net, yb in channel.items():
            points = [x for n, layer, x, y1, y2, w in verticals if n == net and y1 <= yb <= y2]
            if net in OUTER_NETS:
                points += [-outer[OUTER_NETS.index(net)], outer[OUTER_NETS.index(net)]]
            elif net in INPUT_NETS:
                points.append(-side_tracks[INPUT_NETS.index(net)])
            elif net in STEP_NETS or net in AXIS_NETS:
                points.append(step_track(net))
            elif net == "vdd":
                points += [-vdd_trunk, vdd_trunk]
            elif RAIL and net == RAIL["net"]:
                points.append(-side_tracks[len(INPUT_NETS)])
            elif net == "vss":
                points += [-vss_trunk, vss_trunk]
            bar(net, yb, min(points), max(points))
    return bottom_channel_bottom - 2.0, top_channel, upper, lower, bottom_channel


channels = []
driver_top = y
for pmos, nmos in blocks:
    y, *block_channels = driver_block(y, pmos, nmos)
    channels.append(block_channels)

# RAIL DIVIDER AND DECOUPLING
# resistors under their own channel, then the MIMs, whose top plates reach the
# rail bar through met4 tabs clear of the bottom plates
if RAIL:
    rail = RAIL["net"]
    rail_track = -side_tracks[len(INPUT_NETS)]
    rail_nets = [rail, "vdd", "vss"]
    rail_channel = {net: y - 0.3 - i * 0.56 for i, net in enumerate(rail_nets)}
    channel_top = y
    field_top = y - 0.6 - len(rail_nets) * 0.56 - 0.6
    resistors = [("vdd", rail, RAIL["top"], segments_for(RAIL["top"], RAIL["longest"])),
                 (rail, "vss", RAIL["bottom"], segments_for(RAIL["bottom"], RAIL["longest"]))]
    count = sum(resistor[3] for resistor in resistors)
    slots = [(i - (count - 1) / 2) * RES_PITCH for i in range(count)]
    stubs, used, lowest = resistor_field(slots, field_top, resistors)
    for net, x, y_stub in stubs:
        vertical(net, "met1", x, y_stub, channel_top)
    implant_res(slots[0] - RES_W / 2, lowest, slots[-1] + RES_W / 2, field_top)
    tab_y = lowest - 2.5
    mim_top = tab_y - 2.5
    x = -(sum(RAIL["decap"]) + RAIL_GAP * (len(RAIL["decap"]) - 1)) / 2
    tabs = []
    for side in RAIL["decap"]:
        mim(x, mim_top - side, side, side, rail, "vss")
        centre = x + side / 2
        rect("met4", centre - 0.5, mim_top - 0.1 - side / 2, centre + 0.5, tab_y + 0.5)
        verticals.append((rail, "met4", centre, tab_y - 0.5, tab_y + 0.5, 1.0))
        tabs.append(centre)
        x += side + RAIL_GAP
    plate_bottom = mim_top - max(RAIL["decap"]) - MIM_PLATE
    rect("met3", -vss_trunk, plate_bottom, vss_trunk, plate_bottom + 2.0)
    bar(rail, tab_y, rail_track, max(tabs))
    for net, yb in rail_channel.items():
        points = [x for n, layer, x, y1, y2, w in verticals if n == net and y1 <= yb <= y2]
        points += {"vdd": [-vdd_trunk, vdd_trunk], "vss": [-vss_trunk, vss_trunk]}.get(net, [rail_track])
        bar(net, yb, min(points), max(points))
    channels.append([rail_channel, {rail: tab_y}])
    y = plate_bottom - 2.0
bottom_edge = y + 1.0


def lowest_bar(net):
    return min(channel[net] for block in channels for channel in block if net in channel)


def highest_bar(net):
    return max(channel[net] for block in channels for channel in block if net in channel)


# TRACKS AND TRUNKS
for sign in (-1, 1):
    for i, net in enumerate(OUTER_NETS):
        vertical(net, "met1", sign * outer[i], lowest_bar(net) - 0.3,
                 core_bottom if not net.startswith("codeb") else driver_top)
    vertical("vss", "met3", sign * vss_trunk, bottom_edge, 0.0, TRUNK)
    vertical("vdd", "met3", sign * vdd_trunk, bottom_edge, 0.0, TRUNK)
for i, net in enumerate(INPUT_NETS):
    vertical(net, "met1", -side_tracks[i], bottom_edge, highest_bar(net) + 0.3)
if RAIL:
    vertical(rail, "met1", rail_track, lowest_bar(rail) - 0.3, highest_bar(rail) + 0.3)
for i, net in enumerate(STEP_NETS):
    top_y = mod_gate_y.get(net, mod_y.get(net, highest_bar(net)))
    vertical(net, "met1", side_tracks[i], lowest_bar(net) - 0.3, top_y + 0.3)
for net in AXIS_NETS:
    vertical(net, "met4", 0.0, lowest_bar(net) - 0.3, mod_gate_y[net] + 0.3, 0.4)
gate_width = gate_trunk[1] - gate_trunk[0]
drain_width = drain_trunk[1] - drain_trunk[0]
for sign, gate, drain in ((-1, "ga", "da"), (1, "gb", "db")):
    vertical(gate, "met4", sign * (gate_trunk[0] + gate_trunk[1]) / 2, gate_trunk_bottom, 0.0, gate_width)
    vertical("vb", "met4", sign * (vb_trunk[0] + vb_trunk[1]) / 2, cancel_rows_bottom, 0.0,
             vb_trunk[1] - vb_trunk[0])
    vertical(drain, "met4", sign * (drain_trunk[0] + drain_trunk[1]) / 2, drain_trunk_bottom, 0.0, drain_width)

# PINS
with open(os.path.join(ROOT, "cells", "finsco_core.spice")) as schematic:
    header = re.search(r"^\.subckt\s+finsco_core\s+(.*)$", schematic.read(), re.M).group(1).split()
for net, x in (("da", -(drain_trunk[0] + drain_trunk[1]) / 2), ("db", (drain_trunk[0] + drain_trunk[1]) / 2),
               ("ga", -(gate_trunk[0] + gate_trunk[1]) / 2), ("gb", (gate_trunk[0] + gate_trunk[1]) / 2)):
    label("met4", net, x, -0.3)
label("met3", "vss", -vss_trunk, bottom_edge + 0.5)
label("met3", "vdd", -vdd_trunk, bottom_edge + 0.5)
for i, net in enumerate(INPUT_NETS):
    label("met1", net, -side_tracks[i], bottom_edge + 0.3)
label("met4", "vb", (vb_trunk[0] + vb_trunk[1]) / 2, -0.3)
if header != PORTS:
    print(f"the schematic core's ports {header} differ from the drawn ones {PORTS}", file=sys.stderr)

stitch()
check()
if os.environ.get("FINSCO_NET_LABELS"):
    # debugging aid: every bar named, so the extracted netlist reads by net
    for net, yb, x1, x2, height in bars:
        top.shapes(layout.layer(69, 5)).insert(db.Text(net, db.Trans(grid((x1 + x2) / 2), grid(yb))))
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.bbox()
print(f"finsco_core: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um -> {OUTPUT}")

