"""Capacitance of the DRAIN pad's signal net to substrate and to the pad frame's buses.

Usage: python3 layout/pad_capacitance.py [--mag FOLDER] [--tech FILE] [--cell CELL] [--pin LABEL]

The kit netlists sky130_ef_io__analog_noesd_pad as one metal 5 resistor, P_PAD to P_CORE.
This reads the pad's .mag files and their subcells, traces the net that touches the P_CORE
label through metals and vias, and takes Magic's nominal figures from the extract section
of the kit's sky130A.tech (defaultareacap, defaultperimeter, defaultoverlap,
defaultsideoverlap, defaultsidewall, in aF/um^2 and aF/um). Every other net of the pad
frame (the supply and ground buses, guard rings, wells) is AC ground, so each part is
capacitance to ground:
  area to substrate       net area over nothing of another net below
  fringe to substrate     net edges over nothing below
  overlap                 net area under or over another net's metal, nearest layer first
  side overlap            net edges over or under another net's metal, and their edges over the net
  sidewall                facing edges on one layer, value / (separation + offset)
Shielding is taken from the nearest layer only, and fringe from the two sides of an edge
is counted once each way, so the figure is an estimate in the manner of Magic's own.
"""
import argparse
import os
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import techfile  # noqa: E402

MAG = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_io" / "mag"
TECH = techfile.TECH
CELL = "sky130_ef_io__analog_noesd_pad"
PIN = "P_CORE"
# magscale 1 2 on a 0.01 um lambda
UNIT_UM = 0.005
# conductors bottom up, as the tech file's planes; active holds the frame's tap diffusion
PLANES = ["active", "locali", "metal1", "metal2", "metal3", "metal4", "metal5"]
# Magic layer of a .mag file: the planes it occupies (a contact sits on both of its planes)
LAYERS = {
    "mvpsubdiff": ["active"], "mvnsubdiff": ["active"], "psubdiff": ["active"], "nsubdiff": ["active"],
    "mvpsubdiffcont": ["active", "locali"], "mvnsubdiffcont": ["active", "locali"],
    "psubdiffcont": ["active", "locali"], "nsubdiffcont": ["active", "locali"],
    "locali": ["locali"], "viali": ["locali", "metal1"], "metal1": ["metal1"], "via1": ["metal1", "metal2"],
    "metal2": ["metal2"], "via2": ["metal2", "metal3"], "metal3": ["metal3"], "via3": ["metal3", "metal4"],
    "metal4": ["metal4"], "via4": ["metal4", "metal5"], "metal5": ["metal5"],
    # the metal 5 resistor between P_PAD and P_CORE: both ends are the one net here
    "rm5": ["metal5"],
}
# layers that hold no conductor of the pad's stack
IGNORED = {"dnwell", "nwell", "pwell", "glass", "comment", "labels", "properties", "end", "checkpaint"}
# tech file type names of each plane; poly entries share the active plane and are skipped
TYPES = {"allactive": "active", "allactivenonfet": "active", "allli": "locali", "allm1": "metal1",
         "allm2": "metal2", "allm3": "metal3", "allm4": "metal4", "allm5": "metal5"}
# outside band that finds what lies beyond an edge, in units
BAND = 2
# facing edges counted for sidewall coupling up to this separation
SIDEWALL_HALO_UM = 5.0


class PadError(techfile.TechError):
    """A .mag or tech file that the estimate cannot read."""


# TECH FILE

def read_figures(text):
    """Nominal capacitance figures of Magic's extract section, keyed by planes.

    Returns {"area": {plane: aF/um^2}, "perimeter": {plane: aF/um}, "sidewall": {plane: (aF, um)},
    "overlap": {(top, bottom): aF/um^2}, "sideoverlap": {(edge plane, other plane): aF/um}}.
    """
    figures = {"area": {}, "perimeter": {}, "sidewall": {}, "overlap": {}, "sideoverlap": {}}
    try:
        lines = techfile.nominal_lines(text)
    except techfile.TechError as error:
        raise PadError(str(error)) from error
    for fields in lines:
        line = " ".join(fields)
        if not fields[0].startswith("default"):
            continue
        kind, rest = fields[0], fields[1:]
        try:
            if kind in ("defaultareacap", "defaultperimeter") and len(rest) == 3 and rest[0] in TYPES:
                key = "area" if kind == "defaultareacap" else "perimeter"
                figures[key][TYPES[rest[0]]] = float(rest[2])
            elif kind == "defaultsidewall" and rest[0] in TYPES:
                figures["sidewall"][TYPES[rest[0]]] = (float(rest[2]), float(rest[3]) if len(rest) > 3 else 0.0)
            elif kind in ("defaultoverlap", "defaultsideoverlap") and len(rest) == 5 \
                    and rest[0] in TYPES and rest[2] in TYPES:
                key = "overlap" if kind == "defaultoverlap" else "sideoverlap"
                figures[key][(TYPES[rest[0]], TYPES[rest[2]])] = float(rest[4])
        except (ValueError, IndexError) as error:
            raise PadError(f"unreadable tech line: {line.strip()}") from error
    for plane in PLANES[1:]:
        if plane not in figures["area"] or plane not in figures["perimeter"] or plane not in figures["sidewall"]:
            raise PadError(f"no area, fringe or sidewall figure of {plane} in the tech file")
    return figures


# MAG FILES

def read_cell(folder, name, shapes, origin=(0, 0), depth=0):
    """Add the shapes of one cell and its subcells, moved by origin, to shapes.

    shapes holds a Region for each plane, and for each contact one keyed (lower, upper).
    """
    if depth > 20:
        raise PadError(f"cell {name} nests too deep")
    path = pathlib.Path(folder) / f"{name}.mag"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PadError(f"cannot read {path}: {error}") from error
    if not lines or lines[0].strip() != "magic":
        raise PadError(f"{path} is not a Magic cell")
    layer, use, dx, dy = None, None, *origin
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path.name}:{number}"
        head = fields[0]
        try:
            if head == "<<":
                layer = fields[1]
                if layer not in LAYERS and layer not in IGNORED:
                    raise PadError(f"{where}: unknown layer {layer}")
            elif head == "magscale" and fields[1:] != ["1", "2"]:
                raise PadError(f"{where}: magscale {' '.join(fields[1:])}, not 1 2")
            elif head in ("rect", "tri"):
                x1, y1, x2, y2 = (int(value) for value in fields[1:5])
                if layer in LAYERS:
                    box = db.Box(x1 + dx, y1 + dy, x2 + dx, y2 + dy)
                    shape = db.Region(box) if head == "rect" else db.Region(_triangle(box, fields[5]))
                    for plane in LAYERS[layer]:
                        shapes.setdefault(plane, db.Region()).insert(shape)
                    if len(LAYERS[layer]) == 2:
                        shapes.setdefault(tuple(LAYERS[layer]), db.Region()).insert(shape)
            elif head == "use":
                use = fields[1]
            elif head == "transform":
                a, b, c, d, e, f = (int(value) for value in fields[1:7])
                if (a, b, d, e) != (1, 0, 0, 1):
                    raise PadError(f"{where}: rotated or mirrored use of {use}")
                if use is None:
                    raise PadError(f"{where}: transform without use")
                read_cell(folder, use, shapes, (dx + c, dy + f), depth + 1)
                use = None
            elif head == "array":
                raise PadError(f"{where}: arrayed use of {use}")
        except (ValueError, IndexError) as error:
            raise PadError(f"{where}: unreadable line: {line}") from error
    if use is not None:
        raise PadError(f"{path.name}: use of {use} without transform")


def _triangle(box, direction):
    """Magic's triangle: half the box, with its right angle at the named corner."""
    corners = {"sw": (box.left, box.bottom), "se": (box.right, box.bottom),
               "nw": (box.left, box.top), "ne": (box.right, box.top)}
    if direction not in corners:
        raise PadError(f"unknown triangle direction {direction}")
    x, y = corners[direction]
    other_x = box.left if x == box.right else box.right
    other_y = box.bottom if y == box.top else box.top
    return db.Polygon([db.Point(x, y), db.Point(other_x, y), db.Point(x, other_y)])


def labels(folder, name):
    """Labels of one cell: {text: (layer, Box)}, read from its flabel lines."""
    pins = {}
    for line in (pathlib.Path(folder) / f"{name}.mag").read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["flabel"]:
            try:
                x1, y1, x2, y2 = (int(value) for value in fields[3:7])
            except ValueError as error:
                raise PadError(f"unreadable label: {line}") from error
            pins[fields[-1]] = (fields[1], db.Box(x1, y1, x2, y2))
    return pins


# NET

def trace(shapes, plane, seed):
    """The net through seed on plane: {plane: Region}, across the planes that a contact joins."""
    merged = {name: shapes.get(name, db.Region()).merged() for name in PLANES}
    net = {name: db.Region() for name in PLANES}
    net[plane] = merged[plane].interacting(db.Region(seed))
    if net[plane].is_empty():
        raise PadError(f"no {plane} under the pin")
    while True:
        grown = False
        for lower, upper in zip(PLANES, PLANES[1:]):
            cuts = shapes.get((lower, upper), db.Region())
            for source, target in ((lower, upper), (upper, lower)):
                reached = merged[target].interacting(cuts & net[source])
                added = reached - net[target]
                if not added.is_empty():
                    net[target] = (net[target] + reached).merged()
                    grown = True
        if not grown:
            return net, {name: merged[name] - net[name] for name in PLANES}


# CAPACITANCE

def _area_um2(region):
    return region.area() * UNIT_UM ** 2


def _band_length_um(band):
    return band.area() / BAND * UNIT_UM


def _overlaps(parts, plane, own, planes, net, others, figures):
    """Add the overlaps of the net's area on plane with other nets on planes, each shielding the
    next; return the area that none of them covers."""
    rest = own.dup()
    for other_plane in planes:
        other = rest & others[other_plane]
        if not other.is_empty():
            top, bottom = sorted((plane, other_plane), key=PLANES.index, reverse=True)
            value = figures["overlap"].get((top, bottom))
            if value is None:
                raise PadError(f"no overlap figure of {top} over {bottom}")
            parts.append((plane, "overlap", other_plane, _area_um2(other), "um2", _area_um2(other) * value / 1000))
        rest = rest - others[other_plane] - net[other_plane]
    return rest


def estimate(net, others, figures):
    """Parts of the net's capacitance to ground, in fF: [(plane, part, other plane, size, unit, fF)]."""
    parts = []
    for index, plane in enumerate(PLANES):
        own = net[plane]
        if index == 0 or own.is_empty():
            continue
        below = list(reversed(PLANES[:index]))
        above = PLANES[index + 1:]

        # area: another net's metal below and above, nearest first; what nothing shields below
        # faces the substrate
        rest = _overlaps(parts, plane, own, below, net, others, figures)
        parts.append((plane, "area", "substrate", _area_um2(rest), "um2", _area_um2(rest) * figures["area"][plane] / 1000))
        _overlaps(parts, plane, own, above, net, others, figures)

        # fringe: the band just outside the net's edges, over what lies nearest below
        band = own.sized(BAND) - own
        for lower in below:
            other = band & others[lower]
            if not other.is_empty():
                length = _band_length_um(other)
                value = figures["sideoverlap"].get((plane, lower), figures["perimeter"][plane])
                parts.append((plane, "side overlap", lower, length, "um", length * value / 1000))
            band = band - others[lower] - net[lower]
        length = _band_length_um(band)
        parts.append((plane, "fringe", "substrate", length, "um", length * figures["perimeter"][plane] / 1000))
        # the net's edges under another net's metal above
        band = own.sized(BAND) - own
        for upper in above:
            other = band & others[upper]
            value = figures["sideoverlap"].get((plane, upper))
            if not other.is_empty() and value:
                length = _band_length_um(other)
                parts.append((plane, "side overlap", upper, length, "um", length * value / 1000))
            band = band - others[upper] - net[upper]
        # other nets' edges over or under the net, unless a conductor lies between
        for other_plane in PLANES:
            value = figures["sideoverlap"].get((other_plane, plane))
            if other_plane == plane or not value or others[other_plane].is_empty():
                continue
            low, high = sorted((PLANES.index(other_plane), index))
            edges = (others[other_plane].sized(BAND) - others[other_plane]) & own
            for between in PLANES[low + 1:high]:
                edges = edges - others[between] - net[between]
            if not edges.is_empty():
                length = _band_length_um(edges)
                parts.append((plane, "their edges", other_plane, length, "um", length * value / 1000))

        # sidewall to other nets on the same plane
        value, offset = figures["sidewall"][plane]
        halo = round(SIDEWALL_HALO_UM / UNIT_UM)
        pairs = own.separation_check(others[plane], halo, False, db.Metrics.Projection)
        length, farad = 0.0, 0.0
        for pair in pairs.each():
            facing = min(pair.first.length(), pair.second.length()) * UNIT_UM
            gap = pair.distance() * UNIT_UM
            length += facing
            farad += facing * value / (gap + offset)
        if length:
            parts.append((plane, "sidewall", plane, length, "um", farad / 1000))
    return parts


def report(parts):
    lines = [f"{'plane':8} {'part':13} {'to':10} {'size':>10} {'unit':4} {'fF':>8}"]
    for plane, part, other, size, unit, femto in parts:
        lines.append(f"{plane:8} {part:13} {other:10} {size:10.1f} {unit:4} {femto:8.2f}")
    substrate = sum(femto for _, _, other, _, _, femto in parts if other == "substrate")
    total = sum(femto for *_, femto in parts)
    lines.append(f"to substrate {substrate:.1f} fF, to the frame's metal {total - substrate:.1f} fF")
    lines.append(f"pad_capacitance_ff = {total:.1f}")
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--mag", default=str(MAG))
    parser.add_argument("--tech", default=str(TECH))
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--pin", default=PIN)
    options = parser.parse_args(arguments)
    try:
        figures = read_figures(pathlib.Path(options.tech).read_text())
        shapes = {}
        read_cell(options.mag, options.cell, shapes)
        pins = labels(options.mag, options.cell)
        if options.pin not in pins:
            raise PadError(f"no label {options.pin} in {options.cell}")
        layer, box = pins[options.pin]
        if layer not in PLANES:
            raise PadError(f"label {options.pin} is on {layer}, not a metal")
        net, others = trace(shapes, layer, box)
        print(f"{options.cell}: net of {options.pin}, figures of {options.tech}")
        print(report(estimate(net, others, figures)))
    except (OSError, PadError) as error:
        print(f"pad_capacitance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
