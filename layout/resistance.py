"""Series resistance of pa_core's drawn contacts and straps at each terminal of the switch and the cascode.

Usage: python3 layout/resistance.py                  the estimate and its parts
       python3 layout/resistance.py --split MERGED    the merged extracted netlist with the estimate
                                                       as lumped resistors at those terminals

Magic extracts capacitance only. This draws pa_core as layout/pa_core.py does, counts the cuts
in each source-drain region and strap, and takes the nominal per-contact and sheet figures
from the extract section of the kit's sky130A.tech ("contact" entries ndc,nsc, mvndc,mvnsc,mvndic,
pdc,psc, mcon, m2c, m3c and via3; "resist" entries allli, allm1 to allm4; milliohms, and
milliohms a square). A region's contacts are in parallel; its stripe collects the current
evenly along the region and carries it to its exit; the regions of a terminal share the
fingers' current, the inner ones two fingers each, so a terminal's lumped resistance is
sum(R_region x fingers_beside^2) / fingers^2. The straps that the regions join (VSS onto the
metal 3 sheet, MID between the two devices at matching pitch) carry little current sideways and
are left out; the drain band is taken to its centre, where the DRAIN pin is. The body path is
the tap bars' contacts and metal to the VSS strap; the substrate under the devices is in the
kit's own body network.
"""
import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import pa_core  # noqa: E402
import techfile  # noqa: E402

# tech file entries, in milliohms
CONTACTS = {"licon_n": "ndc", "licon_mv": "mvndc", "licon_tap": "psc", "mcon": "mcon", "via": "m2c",
            "via2": "m3c", "via3": "via3"}
SHEETS = {"li1": "(allli)/locali", "met1": "(allm1)/metal1", "met2": "(allm2)/metal2",
          "met3": "(allm3)/metal3", "met4": "(allm4)/metal4"}
# integration step along a stripe, um
STEP = 0.005
TERMINALS = ["switch_source", "switch_drain", "cascode_source", "cascode_drain", "switch_body", "cascode_body"]


class ResistanceError(techfile.TechError):
    """A tech file, layout or netlist that the estimate cannot use."""


def read_figures(text):
    """{name: ohms} of CONTACTS (a cut) and SHEETS (a square), from the nominal extract lines."""
    contacts, sheets = {}, {}
    for fields in techfile.nominal_lines(text):
        try:
            if fields[0] == "contact" and len(fields) == 3:
                for name in fields[1].split(","):
                    contacts.setdefault(name, float(fields[2]) / 1000)
            elif fields[0] == "resist" and fields[1] in SHEETS.values():
                sheets.setdefault(fields[1], float(fields[2]) / 1000)
        except ValueError as error:
            raise ResistanceError(f"unreadable tech line: {' '.join(fields)}") from error
    figures = {}
    for name, entry in CONTACTS.items():
        if entry not in contacts:
            raise ResistanceError(f"no contact entry {entry} in the tech file")
        figures[name] = contacts[entry]
    for name, entry in SHEETS.items():
        if entry not in sheets:
            raise ResistanceError(f"no resist entry {entry} in the tech file")
        figures[name] = sheets[entry]
    return figures


# PIECES

def collected(conductance, start, stop, exit_at):
    """Resistance of a stripe that collects its current evenly over [start, stop] and leaves at exit_at.

    conductance(y) is the stripe's 1/(ohm/um) at y; exit_at lies at or beyond one end.
    """
    if stop <= start:
        raise ResistanceError("empty collecting span")
    low, high = min(start, exit_at), max(stop, exit_at)
    steps = max(1, round((high - low) / STEP))
    width = (high - low) / steps
    total = 0.0
    for index in range(steps):
        y = low + (index + 0.5) * width
        # share of the current still in the stripe at y
        if exit_at <= start:
            share = min(1.0, max(0.0, (stop - y) / (stop - start)))
        else:
            share = min(1.0, max(0.0, (y - start) / (stop - start)))
        total += share ** 2 * width / conductance(y)
    return total


def shared(resistances, beside, fingers):
    """A terminal's lumped resistance from its regions' (R, fingers beside each region)."""
    if sum(beside) != fingers:
        raise ResistanceError(f"regions serve {sum(beside)} fingers, not {fingers}")
    return sum(resistance * count ** 2 for resistance, count in zip(resistances, beside)) / fingers ** 2


class Cuts:
    """Counts of the drawn cuts of each layer inside a box."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.regions = {}

    def __call__(self, layer, box):
        """Cuts of one layer wholly inside box (x1, y1, x2, y2, um)."""
        if layer not in self.regions:
            self.regions[layer] = pa_core.db.Region(self.canvas.cell.shapes(self.canvas.layers[layer]))
        x1, y1, x2, y2 = (round(value * 1000) for value in box)
        return self.regions[layer].inside(pa_core.db.Region(pa_core.db.Box(x1, y1, x2, y2))).count()


def metals(figures, *pieces):
    """conductance(y) of metal pieces (metal, width, y1, y2) in parallel."""
    def conductance(y):
        value = sum(width / figures[metal] for metal, width, y1, y2 in pieces if y1 <= y <= y2)
        if value <= 0:
            raise ResistanceError(f"no metal at y = {y:.3f} um")
        return value
    return conductance


# TERMINALS

def estimate(figures, canvas=None, facts=None):
    """{terminal: ohms} and [(terminal, part, ohms)] of the drawn pa_core."""
    if canvas is None:
        canvas = pa_core.Canvas()
        facts = pa_core.draw(canvas)
    switch, cascode, levels = facts["switch"], facts["cascode"], facts["levels"]
    cuts = Cuts(canvas)
    parts = []

    def region_contacts(row, index, licon):
        centre = row.centres[index]
        box = (centre - row.region / 2, row.y0, centre + row.region / 2, row.y1)
        count_licon, count_mcon = cuts("licon", box), cuts("mcon", box)
        if not count_licon or not count_mcon:
            raise ResistanceError(f"region {index} has no contacts")
        return figures[licon] / count_licon + figures["mcon"] / count_mcon, count_licon

    def terminal(name, row, indices, licon, stripe):
        resistances, beside, contact_part, stripe_part = [], [], [], []
        for index in indices:
            contact, count = region_contacts(row, index, licon)
            metal = stripe(index)
            resistances.append(contact + metal)
            contact_part.append(contact)
            stripe_part.append(metal)
            beside.append((index > 0) + (index < row.fingers))
        total = shared(resistances, beside, row.fingers)
        parts.append((name, f"contacts ({count} licon, {count} mcon a region, {len(indices)} regions)",
                      shared(contact_part, beside, row.fingers)))
        parts.append((name, "stripes to the strap", shared(stripe_part, beside, row.fingers)))
        return total

    # switch: VSS regions down to the VSS strap on metal 1 and 2; MID regions up through the
    # gate bus on metal 1 and 2, then across the tap bar on metal 2 alone
    even = range(0, switch.fingers + 1, 2)
    odd = range(1, switch.fingers + 1, 2)
    stub = levels["tap"] - pa_core.TAP_CLEAR
    source = metals(figures, ("met1", switch.stripe, levels["vss"], switch.y1),
                    ("met2", pa_core.SWITCH_COVER, levels["vss"], switch.y1))
    drain = metals(figures, ("met1", switch.stripe, switch.y0, stub),
                   ("met2", pa_core.SWITCH_COVER, switch.y0, levels["mid"][0]),
                   ("met2", pa_core.MID_CROSS - pa_core.SWITCH_COVER, stub - pa_core.CROSS_VIAS, levels["mid"][0]))
    result = {
        "switch_source": terminal("switch_source", switch, even, "licon_n",
                                  lambda index: collected(source, switch.stripe_bottom, switch.stripe_top,
                                                          levels["vss"])),
        "switch_drain": terminal("switch_drain", switch, odd, "licon_n",
                                 lambda index: collected(drain, switch.stripe_bottom, switch.stripe_top,
                                                         levels["mid"][0])),
    }

    # cascode: MID regions down on metal 1 and the tapered metal 2; DRAIN regions to two via
    # stacks each, then metal 4 risers up to the drain band
    even = range(0, cascode.fingers + 1, 2)
    odd = range(1, cascode.fingers + 1, 2)
    mid = metals(figures, ("met1", cascode.stripe, levels["mid"][1], cascode.y1),
                 ("met2", pa_core.MID_COVER, levels["mid"][1], cascode.y0 + pa_core.MID_WIDE),
                 ("met2", pa_core.MID_NARROW, cascode.y0 + pa_core.MID_WIDE, cascode.y1 - pa_core.MID_BARE))
    result["cascode_source"] = terminal("cascode_source", cascode, even, "licon_mv",
                                        lambda index: collected(mid, cascode.stripe_bottom, cascode.stripe_top,
                                                                levels["mid"][1]))
    stripe = metals(figures, ("met1", cascode.stripe, cascode.y0, cascode.y1))
    stack_width, stack_height = pa_core.DRAIN_STACK
    stacks = [pa_core.snap(cascode.y0 + fraction * cascode.height - stack_height / 2) + stack_height / 2
              for fraction in pa_core.DRAIN_STACKS]
    if len(stacks) != 2:
        raise ResistanceError("the drain estimate expects two via stacks a stripe")
    riser = pa_core.DRAIN_RISER / figures["met4"]

    def drain_stripe(index):
        centre = cascode.centres[index]
        stack_resistance = 0.0
        for layer in ("via", "via2", "via3"):
            counts = [cuts(layer, (centre - stack_width / 2, y - stack_height / 2, centre + stack_width / 2,
                                           y + stack_height / 2)) for y in stacks]
            if not all(counts):
                raise ResistanceError(f"drain stack of region {index} has no {layer}")
            stack_resistance += figures[layer] / counts[0]
        low, high = cascode.stripe_bottom, cascode.stripe_top
        middle = (stacks[0] + stacks[1]) / 2
        # each quarter of the stripe to its nearest stack: its share of the region's current squared
        metal = 0.0
        for start, stop, exit_at in ((low, stacks[0], stacks[0]), (stacks[0], middle, stacks[0]),
                                     (middle, stacks[1], stacks[1]), (stacks[1], high, stacks[1])):
            share = (stop - start) / (high - low)
            metal += share ** 2 * collected(stripe, start, stop, exit_at)
        # two stacks, half the current each; the riser carries half to the upper stack, then all
        stacks_part = stack_resistance / 2
        riser_part = (stacks[1] - stacks[0]) / riser / 4 + (levels["drain"][0] - stacks[1]) / riser
        return metal + stacks_part + riser_part

    result["cascode_drain"] = terminal("cascode_drain", cascode, odd, "licon_mv", drain_stripe)
    # drain band, metal 1 to 4 stacked, collecting along the cascode and leaving at its centre
    y_drain0, y_drain1 = levels["drain"]
    height = y_drain1 - y_drain0
    band_conductance = sum(height / figures[metal] for metal in ("met1", "met2", "met3", "met4"))
    band = collected(lambda x: band_conductance, cascode.x0, (cascode.x0 + cascode.x1) / 2, cascode.x0) / 2
    parts.append(("cascode_drain", "drain band to its centre", band))
    result["cascode_drain"] += band

    # BODY
    # each tap bar: its contacts, then its metal 1 fed from both ends, then the ring's metal 1
    # sides down to the VSS strap
    ring_left, ring_right = levels["ring"]

    def bar(y, name):
        box = (ring_left, y, ring_right, y + 0.5)
        count_licon, count_mcon = cuts("licon", box), cuts("mcon", box)
        if not count_licon or not count_mcon:
            raise ResistanceError(f"{name} tap bar has no mcon or licon")
        contact = figures["licon_tap"] / count_licon + figures["mcon"] / count_mcon
        length = ring_right - ring_left
        # current collected evenly, leaving at both ends: a twelfth of end-to-end
        strap = figures["met1"] * length / 0.5 / 12
        sides = figures["met1"] * (y - levels["vss"]) / pa_core.RING / 2
        parts.append((name, f"tap contacts ({count_licon} licon, {count_mcon} mcon)", contact))
        parts.append((name, "tap bar metal 1 and the ring's sides", strap + sides))
        return contact + strap + sides

    middle_bar = bar(levels["tap"], "middle bar")
    top_bar = bar(levels["top"], "top bar")
    bottom = (ring_left, levels["vss"] - 0.9, ring_right, levels["vss"] - 0.4)
    bottom_contact = figures["licon_tap"] / cuts("licon", bottom) + figures["mcon"] / cuts("mcon", bottom)
    parts.append(("bottom strip", "tap contacts under the VSS strap", bottom_contact))
    result["switch_body"] = 1 / (1 / middle_bar + 1 / bottom_contact)
    result["cascode_body"] = 1 / (1 / middle_bar + 1 / top_bar)
    return result, parts


# SPLIT

def split(netlist, resistances, switch_fingers, cascode_fingers):
    """The merged extracted pa_core with the switch's and cascode's terminals behind resistors.

    The switch is the nfet_01v8 on gate between mid and VSS, the cascode the nfet_g5v0d10v5 on
    VCASC between DRAIN and mid; wiring capacitance stays on the outer nets.
    """
    renames = {
        "switch": {"VSS": "sw_source", "mid": "sw_drain"},
        "cascode": {"mid": "cas_source", "DRAIN": "cas_drain"},
    }
    bodies = {"switch": "sw_body", "cascode": "cas_body"}
    found = {"switch": 0, "cascode": 0}
    lines = []
    ended = False
    for line in netlist.splitlines():
        fields = line.split()
        if fields and re.match(r"\.ends\b", fields[0], re.I):
            if ended:
                raise ResistanceError("more than one .ends")
            ended = True
            lines += [
                "* contact and strap resistance estimated by layout/resistance.py",
                f"RSWS sw_source VSS {resistances['switch_source']:.6g}",
                f"RSWD sw_drain mid {resistances['switch_drain']:.6g}",
                f"RCSS cas_source mid {resistances['cascode_source']:.6g}",
                f"RCSD cas_drain DRAIN {resistances['cascode_drain']:.6g}",
                f"RSWB sw_body VSS {resistances['switch_body']:.6g}",
                f"RCSB cas_body VSS {resistances['cascode_body']:.6g}",
            ]
        elif fields and fields[0][0] in "Xx" and len(fields) > 5:
            drain, gate, source, body, model = fields[1:6]
            kind = None
            if model.endswith("__nfet_01v8") and gate == "gate" and {drain, source} == {"mid", "VSS"}:
                kind = "switch"
            elif model.endswith("__nfet_g5v0d10v5") and gate == "VCASC" and {drain, source} == {"DRAIN", "mid"}:
                kind = "cascode"
            if kind:
                if body != "VSS":
                    raise ResistanceError(f"body of {fields[0]} is {body}, not VSS")
                nf = re.search(r"\bnf=(\d+)", line)
                if not nf:
                    raise ResistanceError(f"no nf on {fields[0]}")
                found[kind] += int(nf.group(1))
                names = renames[kind]
                fields[1:5] = [names[drain], gate, names[source], bodies[kind]]
                line = " ".join(fields)
        lines.append(line)
    if not ended:
        raise ResistanceError("no .ends")
    if found != {"switch": switch_fingers, "cascode": cascode_fingers}:
        raise ResistanceError(f"fingers found {found}, drawn {switch_fingers} and {cascode_fingers}")
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--split", metavar="MERGED")
    parser.add_argument("--tech", default=str(techfile.TECH))
    options = parser.parse_args(arguments)
    try:
        figures = read_figures(pathlib.Path(options.tech).read_text())
        canvas = pa_core.Canvas()
        facts = pa_core.draw(canvas)
        result, parts = estimate(figures, canvas, facts)
        if options.split:
            sys.stdout.write(split(pathlib.Path(options.split).read_text(), result,
                                   facts["switch_fingers"], facts["cascode_fingers"]))
            return 0
        print(f"pa_core contact and strap resistance, nominal figures of {options.tech}")
        for terminal, part, ohms in parts:
            print(f"  {terminal:15} {part:55} {ohms * 1000:9.2f} mohm")
        for terminal in TERMINALS:
            print(f"{terminal}_ohm = {result[terminal]:.4g}")
    except (OSError, techfile.TechError) as error:
        print(f"resistance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
