import sys

import klayout.db as db

# DEVICES
# sizes of spice/pa_core.spice; LVS merges parallel fingers, so finger counts are the layout's own
SWITCH_WIDTH = 800.0
SWITCH_LENGTH = 0.15
CASCODE_WIDTH = 2 * 700.0
CASCODE_LENGTH = 0.5
CASCODE_FINGER = 12.5
FIRST_INVERTER = {"n_width": 18.0, "p_width": 36.0, "n_length": 0.15, "p_length": 0.15, "fingers": 4, "p_hvt": False}
LAST_INVERTER = {"n_width": 72.0, "p_width": 200.0, "n_length": 0.15, "p_length": 0.15, "fingers": 16, "p_hvt": True}
# width, length, fingers
VCASC_CLAMP = (1.0, 4.0, 1)
DRV_CLAMP = (4.0, 0.5, 2)
GATE_CLAMP = (20.0, 0.5, 4)
# width, length of each MIM unit
SHUNT_MIM = (7.0, 7.0)
GATE_DECOUPLING = [(100.0, 100.0)] * 4
DRIVER_DECOUPLING = [(100.0, 100.0)] * 2

# FINGERS
# source-drain region widths and the metal 1 stripe over each region
SWITCH_REGION = 0.5
SWITCH_STRIPE = 0.49
CASCODE_REGION = 0.5
CASCODE_STRIPE = 0.5
DRIVER_REGION = 0.34
DRIVER_STRIPE = 0.3
CLAMP_REGION = 0.5
CLAMP_STRIPE = 0.4
# thin and thick inverter halves share their gate bar across this gap
INVERTER_GAP = 1.1

# STRIPE CURRENT
# At 50 mA DC a stripe serving two fingers carries 100 mA x finger / device width: 0.89 mA on the
# cascode's 12.5 um fingers, 0.58 mA on the switch's 4.65 um fingers. Metal 2 over each metal 1
# stripe carries it at the estimated 0.65 mA/um (below). The cascode drain leaves upward through
# via stacks to metal 4 risers, so no drain stripe runs beside a MID stripe on metal 2.
SWITCH_COVER = 0.49
# MID cover tapered with the current it carries: wide near the cascode's bottom end,
# narrow up to the length that metal 1 alone carries from the top end
MID_COVER = 1.0
MID_WIDE = 3.0
MID_NARROW = 0.6
MID_BARE = 4.0
# the switch's MID stripes cross the middle tap bar's metal 1 on metal 2 alone, widened
MID_CROSS = 1.0
TAP_CLEAR = 0.3
# via 1 along the top of each stripe's metal 1 stub, two cuts
CROSS_VIAS = 0.6
DRAIN_RISER = 0.8
DRAIN_STACK = (0.4, 0.8)
# drain stacks at these fractions of the cascode finger, from its bottom end; metal 1
# carries at most 4 um of finger current to a stack
DRAIN_STACKS = (0.32, 0.68)

# STRAPS
# Widths from current per um of metal, as in the cascode class-E thesis, Chapter 3, Section 3.1.
# Estimated limits: 0.65 mA/um on metal 1 and 2, 1.5 mA/um on metal 3 and 4. The drain band carries
# 50 mA DC on 4.3 mA/um of stacked metal; the source band drains into the MIM field's metal 3 sheet.
VSS_STRAP = 8.0
DRAIN_STRAP = 12.0
MID_STRAP = 2.0
GATE_BUS = 2.0
VCASC_BUS = 1.5
JOIN = 2.0
RING = 1.0
VCASC_FEEDS = 4
VCASC_FEED = 6.0
STRAP_VIA_PITCH = 1.0

# MIM FIELD
MIM_GAP = 3.0
MIM_MARGIN = 1.0
MIM_VIA_PITCH = 4.0

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20), "hvtp": (78, 44),
    "npc": (95, 20),
    "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5), "met4_label": (71, 5),
}
METALS = ["li1", "met1", "met2", "met3", "met4"]
# cut between each metal and the next: layer, size, space, margin to the metal's edge
CUTS = {
    "li1": ("mcon", 0.17, 0.19, 0.06),
    "met1": ("via", 0.15, 0.17, 0.1),
    "met2": ("via2", 0.2, 0.2, 0.1),
    "met3": ("via3", 0.2, 0.2, 0.1),
}


def nm(value):
    count = round(value * 1000)
    if count % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return count


def snap(value):
    return round(value * 200) / 200


class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("pa_core")
        self.layers = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.layers[layer]).insert(box)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layers[metal + "_label"]).insert(db.Text(text, db.Trans(nm(snap(x)), nm(snap(y)))))

    def cuts(self, layer, x1, y1, x2, y2, size, space, margin, pitch=None):
        """Square cuts centred in the box; pitch None packs them at minimum space."""
        step = nm(pitch) if pitch else nm(size) + nm(space)
        cut = nm(size)
        for left in _positions(nm(x1) + nm(margin), nm(x2) - nm(margin), cut, step):
            for bottom in _positions(nm(y1) + nm(margin), nm(y2) - nm(margin), cut, step):
                self.cell.shapes(self.layers[layer]).insert(db.Box(left, bottom, left + cut, bottom + cut))

    def stack(self, x1, y1, x2, y2, bottom, top, pitch=None):
        """The metals from bottom to top over one box, joined by cut arrays."""
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for metal in levels:
            self.rect(metal, x1, y1, x2, y2)
        for metal in levels[:-1]:
            layer, size, space, margin = CUTS[metal]
            self.cuts(layer, x1, y1, x2, y2, size, space, margin, pitch)


def _positions(start, stop, size, step):
    room = stop - start
    if room < size:
        return []
    count = (room - size) // step + 1
    used = (count - 1) * step + size
    first = start + ((room - used) // 2) // 5 * 5
    return [first + index * step for index in range(count)]


# FINGER ARRAYS

class Row:
    """Geometry of one finger array, in um."""

    def __init__(self, x0, y0, fingers, height, length, region, stripe):
        self.x0, self.y0 = x0, y0
        self.fingers, self.height, self.length, self.region, self.stripe = fingers, height, length, region, stripe
        self.pitch = region + length
        self.x1 = x0 + (fingers + 1) * region + fingers * length
        self.y1 = y0 + height
        self.centres = [x0 + region / 2 + index * self.pitch for index in range(fingers + 1)]
        self.gates = [x0 + region + index * self.pitch for index in range(fingers)]
        self.stripe_bottom = self.stripe_top = None


def draw_row(canvas, row, kind, thick=False, hvt=False):
    """Diffusion, implants, gates and the contacted stripe over every source-drain region."""
    canvas.rect("diff", row.x0, row.y0, row.x1, row.y1)
    implant = "nsdm" if kind == "n" else "psdm"
    canvas.rect(implant, row.x0 - 0.125, row.y0 - 0.125, row.x1 + 0.125, row.y1 + 0.125)
    if thick:
        canvas.rect("hvi", row.x0 - 0.6, row.y0 - 0.6, row.x1 + 0.6, row.y1 + 0.6)
        if kind == "n":
            canvas.rect("hvntm", row.x0 - 0.185, row.y0 - 0.185, row.x1 + 0.185, row.y1 + 0.185)
    if hvt:
        canvas.rect("hvtp", row.x0 - 0.18, row.y0 - 0.18, row.x1 + 0.18, row.y1 + 0.18)
    for left in row.gates:
        canvas.rect("poly", left, row.y0 - 0.13, left + row.length, row.y1 + 0.13)
    rows = _positions(nm(row.y0) + 120, nm(row.y1) - 120, 170, 360)
    if not rows:
        raise ValueError(f"finger of {row.height} um holds no contact")
    first, last = rows[0] / 1000, rows[-1] / 1000 + 0.17
    row.stripe_bottom, row.stripe_top = first - 0.06, last + 0.06
    for centre in row.centres:
        for bottom in rows:
            for layer in ("licon", "mcon"):
                canvas.rect(layer, centre - 0.085, bottom / 1000, centre + 0.085, bottom / 1000 + 0.17)
        canvas.rect("li1", centre - 0.085, first - 0.08, centre + 0.085, last + 0.08)
        canvas.rect("met1", centre - row.stripe / 2, row.stripe_bottom, centre + row.stripe / 2, row.stripe_top)


def extend(canvas, row, index, y):
    """Metal 1 stripe of one region carried to y."""
    centre = row.centres[index]
    canvas.rect("met1", centre - row.stripe / 2, min(y, row.stripe_bottom), centre + row.stripe / 2, max(y, row.stripe_top))


def gate_bar(canvas, row, side, regions, to_met3=False):
    """Poly bar joining the gates on one side, contacted up to metal 2 (or 3) over the given regions.

    Returns the y of the bar's bus edge nearest the diffusion.
    """
    edge, sense = (row.y1, 1) if side == "top" else (row.y0, -1)

    def box(layer, half, near, far, centre=None):
        low, high = sorted((edge + sense * near, edge + sense * far))
        if centre is None:
            canvas.rect(layer, row.x0 - half, low, row.x1 + half, high)
        else:
            canvas.rect(layer, centre - half, low, centre + half, high)

    box("poly", 0.0, 0.13, 0.55)
    if regions:
        box("npc", 0.1, 0.15, 0.52)
    for index in regions:
        centre = row.centres[index]
        box("licon", 0.085, 0.25, 0.42, centre)
        box("mcon", 0.085, 0.25, 0.42, centre)
        box("li1", 0.165, 0.17, 0.5, centre)
        box("met1", 0.16, 0.12, 0.55, centre)
        box("via", 0.075, 0.26, 0.41, centre)
        if to_met3:
            box("met2", 0.185, 0.12, 0.55, centre)
            box("via2", 0.1, 0.235, 0.435, centre)
    return edge + sense * 0.12


def bus(canvas, row, side, regions, x1, x2, height, metal="met2"):
    """Gate bar and the bus over it on one metal; returns the bus box."""
    edge = gate_bar(canvas, row, side, regions, to_met3=metal == "met3")
    far = edge + height if side == "top" else edge - height
    box = (x1, min(edge, far), x2, max(edge, far))
    canvas.rect(metal, *box)
    return box


def cover(canvas, row, index, y1, y2, width):
    """Metal 2 over one stripe from y1 to y2, with via 1 cuts where it lies over the region."""
    centre = row.centres[index]
    canvas.rect("met2", centre - width / 2, y1, centre + width / 2, y2)
    low, high = max(y1, row.stripe_bottom), min(y2, row.stripe_top)
    canvas.cuts("via", centre - 0.13, low, centre + 0.13, high, 0.15, 0.17, 0.055)


def riser(canvas, row, index, fractions, top):
    """Via stacks from one metal 1 stripe to a metal 4 riser that runs up to top."""
    centre = row.centres[index]
    width, height = DRAIN_STACK
    bottoms = []
    for fraction in fractions:
        y = snap(row.y0 + fraction * row.height - height / 2)
        x1, x2 = centre - width / 2, centre + width / 2
        canvas.cuts("via", centre - 0.13, y, centre + 0.13, y + height, 0.15, 0.17, 0.055)
        canvas.rect("met2", x1, y, x2, y + height)
        canvas.cuts("via2", x1, y, x2, y + height, 0.2, 0.2, 0.065)
        canvas.rect("met3", x1, y, x2, y + height)
        canvas.cuts("via3", x1, y, x2, y + height, 0.2, 0.2, 0.065)
        bottoms.append(y)
    canvas.rect("met4", centre - DRAIN_RISER / 2, min(bottoms), centre + DRAIN_RISER / 2, top)


def crossing(canvas, row, index, y_stub, y_top):
    """Via 1 cuts along the top of a stripe's metal 1 stub, and metal 2 widened from there to y_top."""
    centre = row.centres[index]
    canvas.cuts("via", centre - 0.13, y_stub - CROSS_VIAS, centre + 0.13, y_stub, 0.15, 0.17, 0.055)
    canvas.rect("met2", centre - MID_CROSS / 2, y_stub - CROSS_VIAS, centre + MID_CROSS / 2, y_top)


def via_column(canvas, row, index, y1, y2):
    """Via 1 cuts on one stripe between y1 and y2, for a metal 2 bus above."""
    centre = row.centres[index]
    canvas.cuts("via", centre - 0.075, y1, centre + 0.075, y2, 0.15, 0.17, 0.0)


# TAPS

def tap(canvas, x1, y1, x2, y2, kind="p", metal=True, contacts=None):
    """Tap strip with its implant, contacts and local interconnect; metal 1 over it when metal."""
    canvas.rect("tap", x1, y1, x2, y2)
    implant = "psdm" if kind == "p" else "nsdm"
    canvas.rect(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    canvas.rect("li1", x1, y1, x2, y2)
    cx1, cy1, cx2, cy2 = contacts or (x1, y1, x2, y2)
    canvas.cuts("licon", cx1, cy1, cx2, cy2, 0.17, 0.19, 0.12)
    if metal:
        canvas.cuts("mcon", cx1, cy1, cx2, cy2, 0.17, 0.19, 0.12)


# DEVICES

def inverter(canvas, x0, y0, spec, y_vss, y_vdd):
    """Thin NMOS under thin PMOS on shared gate fingers; sources to the rails, drains joined."""
    fingers = spec["fingers"]
    pitch = DRIVER_REGION + max(spec["n_length"], spec["p_length"])
    n_region, p_region = pitch - spec["n_length"], pitch - spec["p_length"]
    n_height, p_height = snap(spec["n_width"] / fingers), snap(spec["p_width"] / fingers)
    if abs(n_height * fingers / spec["n_width"] - 1) > 0.005 or abs(p_height * fingers / spec["p_width"] - 1) > 0.005:
        raise ValueError("inverter fingers miss the schematic's width")
    nmos = Row(x0, y0, fingers, n_height, spec["n_length"], n_region, DRIVER_STRIPE)
    pmos = Row(x0 + (n_region - p_region) / 2, nmos.y1 + INVERTER_GAP, fingers, p_height, spec["p_length"],
               p_region, DRIVER_STRIPE)
    draw_row(canvas, nmos, "n")
    draw_row(canvas, pmos, "p", hvt=spec["p_hvt"])
    sources = list(range(0, fingers + 1, 2))
    drains = list(range(1, fingers + 1, 2))
    edge = gate_bar(canvas, nmos, "top", sources)
    # PMOS gates down onto the NMOS bar
    for left in pmos.gates:
        canvas.rect("poly", left, nmos.y1 + 0.5, left + pmos.length, pmos.y0)
    for index in sources:
        extend(canvas, nmos, index, y_vss)
        extend(canvas, pmos, index, y_vdd)
    for index in drains:
        extend(canvas, nmos, index, pmos.stripe_bottom)
    input_bus = (nmos.x0, edge, nmos.x1, edge + 1.0)
    canvas.rect("met2", *input_bus)
    output_bus = (nmos.x0, nmos.y1 - 2.3, nmos.x1, nmos.y1 - 0.3)
    canvas.rect("met2", *output_bus)
    for index in drains:
        via_column(canvas, nmos, index, output_bus[1] + 0.1, output_bus[3] - 0.1)
    return {"nmos": nmos, "pmos": pmos, "input": input_bus, "output": output_bus}


def clamp(canvas, x0, y0, size, y_vss):
    """Thick-oxide NMOS, sources down to VSS, gates contacted on top under a metal 2 pad."""
    width, length, fingers = size
    row = Row(x0, y0, fingers, snap(width / fingers), length, CLAMP_REGION, CLAMP_STRIPE)
    if abs(row.height * fingers / width - 1) > 0.005:
        raise ValueError("clamp fingers miss the schematic's width")
    draw_row(canvas, row, "n", thick=True)
    sources = list(range(0, fingers + 1, 2))
    for index in sources:
        extend(canvas, row, index, y_vss)
    edge = gate_bar(canvas, row, "top", sources)
    pad = (row.x0, edge, row.x1, edge + 0.6)
    canvas.rect("met2", *pad)
    return row, pad, list(range(1, fingers + 1, 2))


def mim(canvas, x, y, size, top_pitch=MIM_VIA_PITCH):
    """MIM unit on the shared metal 3 plate: capm, via 3 contacts and its metal 4 top plate."""
    width, length = size
    canvas.rect("capm", x, y, x + width, y + length)
    canvas.rect("met4", x, y, x + width, y + length)
    canvas.cuts("via3", x, y, x + width, y + length, 0.2, 0.2, 0.5, top_pitch)
    return (x, y, x + width, y + length)


# FLOORPLAN

def draw(canvas):
    # MIM FIELD
    unit = DRIVER_DECOUPLING[0][0]
    columns = [MIM_MARGIN, MIM_MARGIN + unit + MIM_GAP, MIM_MARGIN + 2 * (unit + MIM_GAP)]
    rows = [MIM_MARGIN, MIM_MARGIN + unit + MIM_GAP]
    vdd_plates = [mim(canvas, columns[0], rows[index], size) for index, size in enumerate(DRIVER_DECOUPLING)]
    vcasc_plates = [mim(canvas, columns[1 + index % 2], rows[index // 2], size)
                    for index, size in enumerate(GATE_DECOUPLING)]
    canvas.rect("met4", vdd_plates[0][0], vdd_plates[0][3], vdd_plates[1][2], vdd_plates[1][1])
    canvas.rect("met4", vcasc_plates[0][2], vcasc_plates[0][1], vcasc_plates[3][0], vcasc_plates[3][3])
    canvas.rect("met4", vcasc_plates[0][0], vcasc_plates[0][3], vcasc_plates[3][2], vcasc_plates[3][1])
    field_top = rows[1] + unit + 1.5
    y_vss0, y_vss1 = field_top, field_top + VSS_STRAP

    # STACK
    cascode_fingers = round(CASCODE_WIDTH / CASCODE_FINGER)
    cascode_pitch = CASCODE_REGION + CASCODE_LENGTH
    switch_pitch = SWITCH_REGION + SWITCH_LENGTH
    switch_fingers = 2 * round(cascode_fingers * cascode_pitch / switch_pitch / 2)
    switch_finger = snap(SWITCH_WIDTH / switch_fingers)
    if abs(switch_finger * switch_fingers / SWITCH_WIDTH - 1) > 0.005:
        raise ValueError("switch fingers miss the schematic's width")
    centre = snap((vcasc_plates[0][0] + vcasc_plates[3][2]) / 2)
    cascode_span = (cascode_fingers + 1) * CASCODE_REGION + cascode_fingers * CASCODE_LENGTH
    switch_span = (switch_fingers + 1) * SWITCH_REGION + switch_fingers * SWITCH_LENGTH
    ys0 = y_vss1 + 0.5 + GATE_BUS + 0.12
    switch = Row(snap(centre - switch_span / 2), ys0, switch_fingers, switch_finger, SWITCH_LENGTH,
                 SWITCH_REGION, SWITCH_STRIPE)
    y_tap0 = switch.y1 + 0.12 + GATE_BUS + 0.5
    y_mid0 = y_tap0 + 1.0
    y_mid1 = y_mid0 + MID_STRAP
    yc0 = y_mid1 + 0.5 + VCASC_BUS + 0.12
    cascode = Row(snap(centre - cascode_span / 2), yc0, cascode_fingers, CASCODE_FINGER, CASCODE_LENGTH,
                  CASCODE_REGION, CASCODE_STRIPE)
    y_top0 = cascode.y1 + 0.12 + VCASC_BUS + 0.5
    y_drain0 = y_top0 + 1.0
    y_drain1 = y_drain0 + DRAIN_STRAP
    left = min(switch.x0, cascode.x0) - 0.5
    right = max(switch.x1, cascode.x1) + 0.5
    ring_left, ring_right = left - JOIN - 1.0 - RING, right + JOIN + 1.0 + RING
    column_left = ring_right + 1.5
    column_right = column_left + SHUNT_MIM[0] + 1.0
    # the VSS sheet under the MIM field ends with the cell
    cell_right = max(column_right, vcasc_plates[3][2]) + MIM_MARGIN

    # switch: VSS regions down, MID regions up, each stripe doubled on metal 2 under the
    # metal 3 gate buses
    draw_row(canvas, switch, "n")
    even = list(range(0, switch_fingers + 1, 2))
    odd = list(range(1, switch_fingers + 1, 2))
    for index in even:
        extend(canvas, switch, index, y_vss1)
        cover(canvas, switch, index, y_vss1 - 1.0, switch.stripe_top, SWITCH_COVER)
    for index in odd:
        extend(canvas, switch, index, y_tap0 - TAP_CLEAR)
        cover(canvas, switch, index, switch.stripe_bottom, y_mid0 + 1.0, SWITCH_COVER)
        crossing(canvas, switch, index, y_tap0 - TAP_CLEAR, y_mid0 + 1.0)
    gate_low = bus(canvas, switch, "bottom", odd, left - JOIN, right + JOIN, GATE_BUS, "met3")
    gate_high = bus(canvas, switch, "top", even, left - JOIN, right + JOIN, GATE_BUS, "met3")
    # joins on metal 2 and 3: the driver's output arrives on metal 2
    for x in (left - JOIN, right):
        canvas.stack(x, gate_low[1], x + JOIN, gate_high[3], "met2", "met3")

    # cascode: MID regions down on metal 1 and 2 under the metal 3 gate bus, DRAIN regions
    # up through via stacks to metal 4 risers over the metal 2 gate bus
    draw_row(canvas, cascode, "n", thick=True)
    even = list(range(0, cascode_fingers + 1, 2))
    odd = list(range(1, cascode_fingers + 1, 2))
    for index in even:
        extend(canvas, cascode, index, y_mid1)
        cover(canvas, cascode, index, y_mid1 - 1.0, cascode.y0 + MID_WIDE, MID_COVER)
        cover(canvas, cascode, index, cascode.y0 + MID_WIDE, cascode.y1 - MID_BARE, MID_NARROW)
    for index in odd:
        riser(canvas, cascode, index, DRAIN_STACKS, y_drain0 + 1.0)
    vcasc_low = bus(canvas, cascode, "bottom", odd, left - JOIN, right + JOIN, VCASC_BUS, "met3")
    vcasc_high = bus(canvas, cascode, "top", even, left - JOIN, right + JOIN, VCASC_BUS, "met2")
    # joins between the buses
    for x in (left - JOIN, right):
        canvas.stack(x, vcasc_low[3], x + JOIN, vcasc_high[1], "met2", "met3")

    # MID strap, and cascode gate feeds down to the MIM field
    canvas.stack(left, y_mid0, right, y_mid1, "met1", "met2")
    canvas.label("met1", "MID", centre, (y_mid0 + y_mid1) / 2)
    canvas.label("met3", "GATE", centre, (gate_low[1] + gate_low[3]) / 2)
    feed_room = (cascode.x1 - cascode.x0 - VCASC_FEED) / (VCASC_FEEDS - 1)
    for index in range(VCASC_FEEDS):
        x = snap(cascode.x0 + index * feed_room)
        canvas.cuts("via3", x, vcasc_low[1], x + VCASC_FEED, vcasc_low[3], 0.2, 0.2, 0.1)
        canvas.rect("met4", x, vcasc_plates[2][3] - 1.0, x + VCASC_FEED, vcasc_low[3])
    canvas.label("met4", "VCASC", snap(cascode.x0 + VCASC_FEED / 2), (y_vss0 + y_vss1) / 2)

    # GUARD RING
    # one tap ring around switch and cascode, with a bar between them; metal 1 over every
    # bar, with an mcon over each licon
    bottom_tap = (0.5, y_vss1 - 0.9, cell_right - 0.5, y_vss1 - 0.4)
    tap(canvas, *bottom_tap)
    for x in (ring_left, ring_right - RING):
        side = (x + 0.25, bottom_tap[3], x + RING - 0.25, y_top0 + 0.5)
        tap(canvas, *side, contacts=(side[0], side[1] + 0.3, side[2], side[3]))
        canvas.rect("met1", x, y_vss1, x + RING, y_top0 + 0.5)
    for y in (y_tap0, y_top0):
        bar = (ring_left + 0.25, y, ring_right - 0.25, y + 0.5)
        tap(canvas, *bar, contacts=(ring_left + RING, y, ring_right - RING, y + 0.5))
        canvas.rect("met1", ring_left, y, ring_right, y + 0.5)

    # STRAPS
    canvas.stack(0.0, y_vss0, cell_right, y_vss1, "met1", "met3", STRAP_VIA_PITCH)
    canvas.rect("met3", 0.0, 0.0, cell_right, y_vss0)
    canvas.label("met3", "VSS", columns[1] + unit / 2, rows[0] + unit / 2)
    drain_end = column_left - 1.5
    canvas.stack(ring_left, y_drain0, drain_end, y_drain1, "met1", "met4", STRAP_VIA_PITCH)
    canvas.label("met4", "DRAIN", centre, (y_drain0 + y_drain1) / 2)
    # shunt trim on a VSS metal 3 column at the drain band's end
    canvas.rect("met3", column_left, y_vss1, column_right, y_drain1)
    shunt = mim(canvas, column_left + 0.5, y_drain1 - 0.5 - SHUNT_MIM[1], SHUNT_MIM, 1.0)
    canvas.rect("met4", drain_end, min(y_drain0, shunt[1]), shunt[2], y_drain1)

    # DRIVER
    # clamps and inverters left of the ring, sources on the VSS strap
    y_base = y_vss1 + 0.6
    y_vdd0 = y_base + max(spec["n_width"] / spec["fingers"] + INVERTER_GAP + spec["p_width"] / spec["fingers"]
                          for spec in (FIRST_INVERTER, LAST_INVERTER)) + 0.5
    y_vdd1 = y_vdd0 + 2.0
    y_trunk = y_vdd1 + 1.0
    # VCASC route above the PD_H trunk, still meeting the bus join
    y_route = max(vcasc_high[3] - 3.0, y_trunk + 1.2)
    if y_route + 1.0 > vcasc_high[3]:
        raise ValueError("VCASC route misses the cascode gate bus")

    def width(size, region, length):
        return (size[2] + 1) * region + size[2] * length

    def inverter_width(spec):
        pitch = DRIVER_REGION + max(spec["n_length"], spec["p_length"])
        return (spec["fingers"] + 1) * pitch - max(spec["n_length"], spec["p_length"]) + 0.1

    # driver over the VDD units, whatever the stack's width; GATE runs on to the ring
    driver_right = min(ring_left, vdd_plates[0][2] - 0.5)
    x_gate_clamp = snap(driver_right - 4.0 - width(GATE_CLAMP, CLAMP_REGION, GATE_CLAMP[1]))
    x_last = snap(x_gate_clamp - 3.5 - inverter_width(LAST_INVERTER))
    x_first = snap(x_last - 2.5 - inverter_width(FIRST_INVERTER))
    x_drv_clamp = snap(x_first - 3.5 - width(DRV_CLAMP, CLAMP_REGION, DRV_CLAMP[1]))
    x_vcasc_clamp = snap(x_drv_clamp - 3.0 - width(VCASC_CLAMP, CLAMP_REGION, VCASC_CLAMP[1]))

    first = inverter(canvas, x_first, y_base, FIRST_INVERTER, y_vss1, y_vdd0 + 1.0)
    last = inverter(canvas, x_last, y_base, LAST_INVERTER, y_vss1, y_vdd0 + 1.0)
    vcasc_clamp, vcasc_pad, vcasc_drains = clamp(canvas, x_vcasc_clamp, y_base, VCASC_CLAMP, y_vss1)
    drv_clamp, drv_pad, drv_drains = clamp(canvas, x_drv_clamp, y_base, DRV_CLAMP, y_vss1)
    gate_clamp, gate_pad, gate_drains = clamp(canvas, x_gate_clamp, y_base, GATE_CLAMP, y_vss1)

    # supply rail, n-well and its taps
    well_left = first["pmos"].x0 - 0.5
    well_right = last["pmos"].x1 + 0.5
    if well_left < vdd_plates[1][0] or well_right > vdd_plates[1][2]:
        raise ValueError("VDD drop misses the driver decoupling")
    canvas.rect("met1", well_left, y_vdd0, well_right, y_vdd1)
    tap(canvas, well_left + 0.2, y_vdd0 + 0.75, well_right - 0.2, y_vdd0 + 1.25, kind="n")
    well_bottom = min(first["pmos"].y0, last["pmos"].y0) - 0.18
    canvas.rect("nwell", well_left + 0.02, well_bottom, well_right - 0.02, y_vdd0 + 1.43)
    canvas.stack(well_left, y_vdd0, well_right, y_vdd1, "met1", "met4")
    canvas.rect("met4", well_left, vdd_plates[1][3] - 1.0, well_right, y_vdd1)
    canvas.label("met4", "VDD", (well_left + well_right) / 2, (y_vss0 + y_vss1) / 2)

    # DRV: pin, clamp drain, first inverter's gates
    drv = first["input"]
    canvas.rect("met2", 0.0, drv[1], drv[2], drv[3])
    canvas.label("met2", "DRV", 0.5, (drv[1] + drv[3]) / 2)
    for index in drv_drains:
        extend(canvas, drv_clamp, index, drv[3] - 0.05)
        via_column(canvas, drv_clamp, index, drv[1] + 0.1, drv[3] - 0.1)

    # DRVB: first inverter's drains to the last inverter's gates
    out, into = first["output"], last["input"]
    link = out[2] + 0.6
    canvas.rect("met2", out[2], out[1], link + 0.8, out[3])
    canvas.rect("met2", link, out[1], link + 0.8, into[3])
    canvas.rect("met2", link, into[1], into[0], into[3])

    # GATE: last inverter's drains, clamp drains, the switch's bus joins
    out = last["output"]
    canvas.rect("met2", out[2], out[1], left - JOIN, out[3])
    for index in gate_drains:
        via_column(canvas, gate_clamp, index, out[1] + 0.1, out[3] - 0.1)

    # PD_H: metal 3 trunk with drops onto each clamp's gate pad
    canvas.rect("met3", 0.0, y_trunk, gate_pad[2], y_trunk + 0.6)
    canvas.label("met3", "PD_H", 0.5, y_trunk + 0.3)
    for pad in (vcasc_pad, drv_pad, gate_pad):
        canvas.rect("met3", pad[0], pad[1], pad[0] + 0.6, y_trunk + 0.6)
        canvas.cuts("via2", pad[0], pad[1], pad[0] + 0.6, pad[3], 0.2, 0.2, 0.1)

    # VCASC to its clamp
    for index in vcasc_drains:
        centre_x = vcasc_clamp.centres[index]
        extend(canvas, vcasc_clamp, index, y_route + 1.0)
        canvas.stack(centre_x - 0.3, y_route, centre_x + 0.3, y_route + 1.0, "met1", "met3")
        canvas.rect("met3", centre_x - 0.3, y_route, left - JOIN, y_route + 1.0)

    return {
        "bbox": (0.0, 0.0, cell_right, y_drain1),
        "switch_fingers": switch_fingers, "switch_finger": switch_finger,
        "cascode_fingers": cascode_fingers,
        "switch": switch, "cascode": cascode,
        "levels": {"vss": y_vss1, "tap": y_tap0, "mid": (y_mid0, y_mid1), "top": y_top0,
                   "drain": (y_drain0, y_drain1), "ring": (ring_left, ring_right), "drain_end": drain_end},
        "plates": {"driver": vdd_plates, "gate": vcasc_plates, "shunt": shunt},
        "driver": (x_vcasc_clamp, y_vss1, driver_right, y_trunk + 0.6),
    }


# PLOT
# layers drawn, bottom up, with their colours; cuts and implants are left out
PLOT_LAYERS = [("diff", "#3c9a3c"), ("tap", "#1f5f1f"), ("poly", "#d23c3c"), ("li1", "#8fb8de"),
               ("met1", "#3060d0"), ("met2", "#a040c0"), ("met3", "#e08a20"), ("met4", "#20a0a0"),
               ("capm", "#e8d020")]


def _draw_layers(axes, canvas, window):
    import matplotlib.collections as collections

    clip = db.Region(db.Box(*(nm(snap(value)) for value in window)))
    for name, colour in PLOT_LAYERS:
        region = (db.Region(canvas.cell.shapes(canvas.layers[name])).merged() & clip)
        outlines = [[(point.x / 1000, point.y / 1000) for point in polygon.to_simple_polygon().each_point()]
                    for polygon in region.each()]
        axes.add_collection(collections.PolyCollection(outlines, facecolors=colour, edgecolors="none",
                                                       alpha=0.45, label=name))
    axes.set_xlim(window[0], window[2])
    axes.set_ylim(window[1], window[3])
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")


def _scale_bar(axes, length, x, y, height):
    axes.plot([x, x + length], [y, y], color="black", linewidth=4, solid_capstyle="butt")
    axes.text(x + length / 2, y + height, f"{length:g} um", ha="center", va="bottom", fontsize=11,
              fontweight="bold")


def _tag(axes, text, box, at, side="centre"):
    """The box outlined, and a label at `at` with an arrow to its centre or its right edge."""
    import matplotlib.patches as patches

    x1, y1, x2, y2 = box
    axes.add_patch(patches.Rectangle((x1, y1), x2 - x1, y2 - y1, fill=False, edgecolor="black", linewidth=1.2,
                                     linestyle="--"))
    target = ((x1 + x2) / 2 if side == "centre" else x2, (y1 + y2) / 2)
    axes.annotate(text, xy=target, xytext=at, fontsize=11, ha="center", va="center",
                  bbox={"boxstyle": "round", "facecolor": "white", "alpha": 0.9},
                  arrowprops={"arrowstyle": "->", "color": "black"})


def picture(canvas, facts, path):
    """The whole cell and the output stack, with the devices and MIM units labelled and scale bars."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    x1, y1, x2, y2 = facts["bbox"]
    switch, cascode, levels = facts["switch"], facts["cascode"], facts["levels"]
    plates = facts["plates"]
    ring_left, ring_right = levels["ring"]
    y_drain0, y_drain1 = levels["drain"]

    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(11, 15), dpi=100,
                                         gridspec_kw={"height_ratios": [2.0, 1.15]})
    figure.suptitle(f"pa_core, drawn by layout/pa_core.py: {x2 - x1:.1f} x {y2 - y1:.1f} um", fontsize=14)

    # WHOLE CELL
    window = (x1 - 2, y1 - 2, x2 + 2, y2 + 35)
    _draw_layers(whole, canvas, window)
    _scale_bar(whole, 50, 10, 14, 4)
    whole.set_title("whole cell")
    gate_box = (plates["gate"][0][0], plates["gate"][0][1], plates["gate"][3][2], plates["gate"][3][3])
    driver_box = (plates["driver"][0][0], plates["driver"][0][1], plates["driver"][1][2], plates["driver"][1][3])
    _tag(whole, "gate decoupling MIM\n4 x 100 x 100 um on VCASC", gate_box,
         ((gate_box[0] + gate_box[2]) / 2, (gate_box[1] + gate_box[3]) / 2))
    _tag(whole, "driver decoupling MIM\n2 x 100 x 100 um on VDD", driver_box,
         ((driver_box[0] + driver_box[2]) / 2, (driver_box[1] + driver_box[3]) / 2))
    stack = (ring_left, switch.y0 - 3.0, ring_right, y_drain1)
    _tag(whole, "switch and cascode (below)", stack, (stack[0] + 30, y2 + 22))
    _tag(whole, "last inverters and clamps", facts["driver"], (facts["driver"][0] + 15, y2 + 10))
    shunt = plates["shunt"]
    _tag(whole, "shunt trim MIM", shunt, (x2 - 15, y2 + 22))

    # OUTPUT STACK
    window = (ring_left - 2.0, switch.y0 - 6.0, x2 + 2, y_drain1 + 12.0)
    _draw_layers(zoom, canvas, window)
    _scale_bar(zoom, 10, x2 - 14, y_drain1 + 3.0, 1.2)
    zoom.set_title("output stack")
    labels_x = x2 - 14
    _tag(zoom, "drain band (DRAIN)", (ring_left + 1.0, y_drain0, ring_right - 1.0, y_drain1),
         ((ring_left + ring_right) / 2 - 25, y_drain1 + 7.0))
    _tag(zoom, f"shunt trim MIM\n{SHUNT_MIM[0]:g} x {SHUNT_MIM[1]:g} um", shunt,
         ((ring_left + ring_right) / 2 + 45, y_drain1 + 7.0))
    _tag(zoom, f"cascode\n{facts['cascode_fingers']} x {CASCODE_FINGER} um", (cascode.x0, cascode.y0, cascode.x1, cascode.y1),
         (labels_x, (cascode.y0 + cascode.y1) / 2 + 2.0), side="right")
    _tag(zoom, "tap bar", (ring_left, levels["top"], ring_right, levels["top"] + 0.5),
         (labels_x, levels["top"] + 2.5), side="right")
    _tag(zoom, "MID strap", (ring_left + 1.0, levels["mid"][0], ring_right - 1.0, levels["mid"][1]),
         (labels_x, levels["mid"][1] + 1.5), side="right")
    _tag(zoom, "tap bar", (ring_left, levels["tap"], ring_right, levels["tap"] + 0.5),
         (labels_x, levels["tap"] - 1.5), side="right")
    _tag(zoom, f"switch\n{facts['switch_fingers']} x {facts['switch_finger']} um", (switch.x0, switch.y0, switch.x1, switch.y1),
         (labels_x, switch.y0 - 1.0), side="right")
    handles, names = zoom.get_legend_handles_labels()
    figure.legend(handles, names, loc="lower center", ncol=len(names), fontsize=10, frameon=False)

    figure.tight_layout(rect=(0, 0.03, 1, 0.98))
    figure.savefig(path)
    plt.close(figure)


def main():
    picturing = len(sys.argv) == 3 and sys.argv[1] == "--picture"
    if len(sys.argv) != 2 and not picturing:
        sys.exit("usage: pa_core.py GDS, or pa_core.py --picture PNG")
    canvas = Canvas()
    facts = draw(canvas)
    if picturing:
        picture(canvas, facts, sys.argv[2])
        return
    canvas.layout.write(sys.argv[1])
    x1, y1, x2, y2 = facts["bbox"]
    print(f"pa_core: {x2 - x1:.1f} x {y2 - y1:.1f} um, switch {facts['switch_fingers']} x "
          f"{facts['switch_finger']} um, cascode {facts['cascode_fingers']} x {CASCODE_FINGER} um")


if __name__ == "__main__":
    main()
