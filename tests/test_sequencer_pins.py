import re

import pytest

from pa import sim

TARGET = [f"TARGET{bit}" for bit in range(6)]
CODE = [f"CODE{bit}" for bit in range(6)]
PINS = ["CLK", "RST_N", "EN", "OVP", *TARGET, "BIAS_EN", "RF_EN", *CODE, "READY", "LIMIT", "VDD", "VSS"]


def card(text, first):
    """Words of the SPICE card whose first word is first, continuation lines joined."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.split()[:1] == [first]]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} cards start with {first}")
    words = lines[starts[0]].split()
    for line in lines[starts[0] + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def read(path):
    return (sim.ROOT / path).read_text()


def test_card_joins_continuations_and_refuses_a_missing_card():
    text = "* x\nXA a b\n+ c d sub\nXB e\n"
    assert card(text, "XA") == ["XA", "a", "b", "c", "d", "sub"]
    with pytest.raises(ValueError):
        card(text, "XC")


def test_cosim_subcircuit_and_vectors():
    text = read("benches/sequencer_cosim.spice")
    assert card(text, ".subckt")[1:] == ["pa_sequencer_cosim", *PINS]
    inputs = " ".join(card(text, "Ainputs"))
    outputs = " ".join(card(text, "Asequencer"))
    assert re.findall(r"\[([^]]*)\]", inputs)[0].split() == ["CLK", "RST_N", "EN", "OVP", *TARGET[::-1]]
    assert re.findall(r"\[([^]]*)\]", outputs)[1].split() == [
        name.lower() + "_logic" for name in ["BIAS_EN", "RF_EN", *CODE[::-1], "READY", "LIMIT"]]


def test_cosim_wrapper_bits():
    wrapper = read("rtl/pa_sequencer_cosim.sv")
    bits = dict(re.findall(r"\.(\w+)\s*\((\w+\[[\d:]+\])\)", wrapper))
    assert bits == {"clk": "inputs[9]", "rst_n": "inputs[8]", "en": "inputs[7]", "ovp": "inputs[6]",
                    "target": "inputs[5:0]", "bias_en": "outputs[9]", "rf_en": "outputs[8]",
                    "code": "outputs[7:2]", "ready": "outputs[1]", "limit": "outputs[0]"}


def test_cells_ports_in_the_synthesis_script():
    script = read("rtl/pa_sequencer_cells.tcl")
    ports = re.search(r"set ports \{([^}]*)\}", script)
    assert ports and ports.group(1).split() == PINS
    wrapper = read("rtl/pa_sequencer_cells.sv")
    assert re.findall(r"^\s*(?:input|output|inout)\s+(?:logic|wire)\s+(\w+)", wrapper, re.MULTILINE) == PINS


@pytest.mark.parametrize("path, ground", [("spice/pa_macro.spice", "VSS"), ("benches/idle.spice", "0")])
def test_cells_instances(path, ground):
    words = card(read(path), "XSEQ")
    assert words[1:-1] == PINS[:-1] + [ground] and words[-1] == "pa_sequencer_cells"
