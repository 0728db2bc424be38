"""Writes the STRING and SWITCH TREE sections of spice/pa_dac.spice in place."""
import pathlib
import sys

BITS = 6
SEGMENT = "sky130_fd_pr__res_high_po_2p85 l=4.55"
FILE = pathlib.Path(__file__).resolve().parent / "pa_dac.spice"
START = "* STRING\n"
END = "* WIRE LOADS\n"


def tap(index):
    return "VTR1" if index == 0 else f"tap{index}"


def sections():
    lines = [START,
             "* written by spice/pa_dac_tree.py\n",
             "* 63 segments of 661 ohm. R_REF in pa_bias is res_high_po_0p69, so V_FS tracks the\n",
             "* resistor corner only as far as the two widths do. V_FS runs from 0.62 V to 1.17 V at tt,\n",
             "* so trim 15 still reaches the cascode's knee on a part whose V_FS is 3 sigma low. The\n",
             "* base stays at 17 units because replica 1 must carry 32.\n"]
    for index in range(1, 1 << BITS):
        lines.append(f"Xsegment{index} {tap(index)} {tap(index - 1)} VSS {SEGMENT}\n")
    lines += ["\n",
              "* SWITCH TREE\n",
              "* NMOS switches with gates at VDDH: the top tap (about 1.2 V at ss_cold, trim 15) keeps\n",
              "* over 0.3 V of overdrive, and the op-amp gate they feed draws no current.\n"]
    for bit in range(BITS):
        width = 1 << (BITS - bit)
        for index in range(width):
            source = tap(index) if bit == 0 else f"branch{bit}_{index}"
            drain = "VDAC" if bit == BITS - 1 else f"branch{bit + 1}_{index // 2}"
            level = "high" if index % 2 else "low"
            lines.append(f"Xpass{bit}_{index} {source} {drain} code{bit}_{level} VSS pa_dac_pass\n")
        lines.append("\n")
    return "".join(lines)


def main():
    text = FILE.read_text()
    try:
        head, rest = text.split(START, 1)
        _, tail = rest.split(END, 1)
    except ValueError:
        sys.exit(f"{FILE}: no '{START.strip()}' ... '{END.strip()}' sections")
    FILE.write_text(head + sections() + END + tail)


if __name__ == "__main__":
    main()
