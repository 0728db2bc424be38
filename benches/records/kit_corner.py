"""A command bench's corner outside sign-off, from a model header of benches/blocks/kit_header.sh."""
import pathlib
import re

from pa import sim


def corner_values(header):
    """(vdd, vddh, temp) from a kit header's .param and .temp lines."""
    supplies = re.search(r"^\.param\s+vdd=(\S+)\s+vddh=(\S+)\s*$", header, re.M)
    temp = re.search(r"^\.temp\s+(\S+)\s*$", header, re.M)
    if not supplies or not temp:
        raise sim.SimulationError("the kit header names no supplies or temperature")
    return float(supplies.group(1)), float(supplies.group(2)), float(temp.group(1))


def corner(header_path, netlist_path, folder):
    """sim.Corner of build/kit_NAME.spice with a netlist of the project's own, run in folder."""
    vdd, vddh, temp = corner_values(pathlib.Path(header_path).read_text())
    name = pathlib.Path(header_path).stem.removeprefix("kit_")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return sim.Corner({"SIGNOFF_CORNER": name, "SIGNOFF_VDD": str(vdd), "SIGNOFF_VDDH": str(vddh),
                       "SIGNOFF_TEMP": str(temp), "SIGNOFF_HEADER": str(header_path),
                       "SIGNOFF_NETLIST": str(netlist_path), "SIGNOFF_DIR": str(folder)})


def check_start_up(log_path):
    """Fail unless the ngspice log shows the sign-off's start-up file was read."""
    if "Compatibility modes selected: hs a" not in pathlib.Path(log_path).read_text():
        raise sim.SimulationError(f"{log_path}: ngspice did not read the sign-off's start-up file")
