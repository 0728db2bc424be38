"""Merge the parallel fingers of Magic's extracted pa_core into one device each.

Usage: python3 layout/fingers.py EXTRACTED > MERGED

Magic writes each finger of the switch and the cascode as its own transistor. With
capacitance-only extraction every finger of a device joins the same four nets, so the
fingers are transistors of nf fingers: each merged device has the summed width, drain
and source areas and perimeters, and the per-finger width that picks the kit's model
bin. Wiring capacitors and MIM capacitors pass unchanged. Any line this does not
understand stops the merge.

The kit's models give every instance its own body network (rbodymod 1, 50 ohm each), which
does not scale with nf, so one device of N fingers has N times the body resistance of
the fingers drawn apart. Devices of at most MOST_FINGERS keep that within a factor of ten.
"""
import math
import re
import sys

DIMENSIONS = ("ad", "as", "pd", "ps")
# against Magic's netlist at tt, code 63, trim 15: 0.002 dB, 0.1 point of efficiency and
# 2 mV of drain peak with 10; 0.027 dB, 0.9 point and 23 mV with the 70 cascode fingers as one
MOST_FINGERS = 10


class FingerError(ValueError):
    """A line of the extracted netlist that the merge does not understand."""


def parse_transistor(line):
    """(drain, gate, source, body, model, parameters) of one transistor line."""
    fields = line.split()
    if len(fields) < 6:
        raise FingerError(f"short device line: {line}")
    parameters = {}
    for field in fields[6:]:
        name, equals, value = field.partition("=")
        if not equals or name.lower() in parameters:
            raise FingerError(f"unreadable parameter {field!r} in: {line}")
        try:
            parameters[name.lower()] = float(value)
        except ValueError as error:
            raise FingerError(f"unreadable parameter {field!r} in: {line}") from error
    expected = {"w", "l", *DIMENSIONS}
    if set(parameters) != expected:
        raise FingerError(f"parameters {sorted(parameters)} are not {sorted(expected)} in: {line}")
    drain, gate, source, body, model = fields[1:6]
    return drain, gate, source, body, model, parameters


def merge(text):
    """The extracted netlist with each set of parallel fingers as one device."""
    head, tail, groups = [], [], {}
    inside = False
    for line in text.splitlines():
        if re.match(r"\s*\.subckt\b", line, re.I):
            if inside or groups:
                raise FingerError("more than one subcircuit")
            inside = True
            head.append(line)
        elif re.match(r"\s*\.ends\b", line, re.I):
            if not inside:
                raise FingerError(".ends without .subckt")
            inside = False
            tail.append(line)
        elif not line.strip() or line.startswith("*"):
            (head if inside or not tail else tail).append(line)
        elif not inside:
            raise FingerError(f"line outside the subcircuit: {line}")
        elif line[0] in "Cc" or (line[0] in "Xx" and "cap_mim" in line):
            head.append(line)
        elif line[0] in "Xx" and re.search(r"_[np]fet_", line):
            drain, gate, source, body, model, parameters = parse_transistor(line)
            key = (model, gate, body, parameters["l"], parameters["w"])
            terminals = tuple(sorted((drain, source)))
            swapped = terminals != (drain, source)
            group = groups.setdefault(key + terminals, {"count": 0, **{name: 0.0 for name in DIMENSIONS}})
            group["count"] += 1
            # a finger drawn the other way round brings its drain area to the source side
            for name in DIMENSIONS:
                side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if swapped else name
                group[side] += parameters[name]
        else:
            raise FingerError(f"unknown line: {line}")
    if not head or not tail:
        raise FingerError("no subcircuit")
    devices = []
    for index, (key, group) in enumerate(groups.items()):
        model, gate, body, length, width, drain, source = key
        count = group["count"]
        parts = math.ceil(count / MOST_FINGERS)
        # fingers shared out evenly, the first devices taking one more
        shares = [count // parts + (1 if part < count % parts else 0) for part in range(parts)]
        for part, fingers in enumerate(shares):
            sizes = " ".join(f"{name}={group[name] * fingers / count:.6g}" for name in DIMENSIONS)
            devices.append(f"XF{index}_{part} {drain} {gate} {source} {body} {model} "
                           f"w={width * fingers:.6g} l={length:.6g} nf={fingers} {sizes}")
    return "\n".join(head + devices + tail) + "\n"


def main(arguments):
    if len(arguments) != 1:
        print(__doc__.splitlines()[2], file=sys.stderr)
        return 2
    try:
        with open(arguments[0]) as source:
            sys.stdout.write(merge(source.read()))
    except (OSError, FingerError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
