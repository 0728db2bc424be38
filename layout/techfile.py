"""Lines of the extract section of Magic's sky130A tech file that apply to its nominal style."""
import os
import pathlib
import re

TECH = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


class TechError(ValueError):
    """A tech file without the figures asked for."""


def nominal_lines(text):
    """Field lists of the extract section's lines under a variants line that names "()" or "*"."""
    match = re.search(r"^extract\b(.*?)^end\b", text, re.M | re.S)
    if not match:
        raise TechError("no extract section in the tech file")
    lines = []
    applies = True
    for line in match.group(1).splitlines():
        fields = line.split("#")[0].split()
        if fields[:1] == ["variants"]:
            names = "".join(fields[1:]).split(",")
            applies = "()" in names or names == ["*"]
        elif fields and applies:
            lines.append(fields)
    return lines
