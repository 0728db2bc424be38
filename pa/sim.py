"""Decks and ngspice runs for the command benches."""
import os
import pathlib
import re
import subprocess

from pa.measure import MeasureError, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEAVES = ["pa_predriver", "pa_core", "pa_dac", "pa_opamp", "pa_bias"]
CARRIER_HZ = 915e6


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed no result."""


class Corner:
    """The corner a command bench runs at, from the sign-off environment."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vddh = float(environ["SIGNOFF_VDDH"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.header = pathlib.Path(environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"]).read_text()
            self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        except (KeyError, ValueError, OSError) as error:
            raise SimulationError(f"sign-off environment incomplete: {error}") from error


def conditions(header, vdd, vddh, temp):
    """The header with its supply and temperature lines replaced."""
    kept = [line for line in header.splitlines()
            if not re.match(r"\s*\.temp\b", line, re.I)
            and not re.match(r"\s*\.param\s+vddh?\s*=", line, re.I)]
    kept += [f".param vdd={vdd} vddh={vddh}", f".temp {temp}"]
    return "\n".join(kept) + "\n"


def cells(netlist):
    """The sign-off netlist plus the project's leaf cells it does not hold, pa_top and the network."""
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist, re.I | re.M)}
    parts = [netlist]
    for leaf in LEAVES:
        if leaf not in defined:
            parts.append((ROOT / "spice" / f"{leaf}.spice").read_text())
    parts.append((ROOT / "spice" / "pa_top.spice").read_text())
    parts.append((ROOT / "benches" / "network.spice").read_text())
    return "\n".join(parts)


def run(folder, name, text, vectors):
    """Write and run one deck; return its wrdata columns.

    The deck must write `{name}.txt` with wrdata; any ngspice error fails.
    """
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    record = folder / f"{name}.txt"
    if record.exists():
        record.unlink()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error\b|simulation interrupted|aborted", result.stdout + result.stderr, re.I | re.M):
        raise SimulationError(f"{deck}: ngspice failed, see {name}.log")
    try:
        return read_wrdata(record, vectors)
    except MeasureError as error:
        raise SimulationError(str(error)) from error


def pin_sources(prefix, value, width, vdd):
    """DC drive of a bus of VDD-level pins, each behind 1 kohm."""
    lines = []
    for bit in range(width):
        level = vdd if (value >> bit) & 1 else 0
        lines.append(f"V{prefix}{bit} {prefix}S{bit} 0 {level}")
        lines.append(f"R{prefix}{bit} {prefix}S{bit} {prefix}{bit} 1k")
    return "\n".join(lines)


def top_deck(corner, name, code, trim_code, vdd, vddh, temp, settle, periods, probes):
    """pa_top and the network at one code and trim, carrier on from a settled operating point.

    Records `probes` over the last periods (and two more) into `{name}.txt`.
    """
    period = 1 / CARRIER_HZ
    stop = settle + periods * period
    start = stop - (periods + 2) * period
    saved = " ".join(probes)
    return f"""{name}: code {code}, trim {trim_code}
{conditions(corner.header, vdd, vddh, temp)}
{cells(corner.netlist)}
VDD VDD 0 {vdd}
VDDH VDDH 0 {vddh}
VCH SUPPLY 0 {vdd}
VBE BES 0 {vdd}
RBE BES BIAS_EN 1k
VRE RES 0 {vdd}
RRE RES RF_EN 1k
{pin_sources("CODE", code, 6, vdd)}
{pin_sources("TRIM", trim_code, 4, vdd)}
VRF RFS 0 PULSE(0 {vdd} 0 60p 60p {period / 2 - 60e-12} {period})
RRF RFS RF_IN 50
XPA RF_IN RF_EN BIAS_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2 TRIM3 DRAIN VDD VDDH 0 pa_top
XNET DRAIN OUT SUPPLY 0 network
RLOAD OUT 0 50
.save {saved}
.control
set num_threads=1
option method=gear
tran 2p {stop} {start} 22p
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {saved}
.endc
.end
"""


def kit_cells(names):
    """The kit's standard-cell subcircuits that a command deck instantiates."""
    library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / \
        "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    try:
        text = library.read_text()
    except OSError as error:
        raise SimulationError(f"can't read the kit's cell netlist: {error}") from error
    parts = []
    for name in names:
        found = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S)
        if not found:
            raise SimulationError(f"no cell {name} in {library}")
        parts.append(found.group(0))
    return "\n".join(parts)
