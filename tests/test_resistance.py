import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("resistance", ROOT / "layout" / "resistance.py")
resistance = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(resistance)
RECORD = importlib.util.spec_from_file_location("kit_corner", ROOT / "benches" / "records" / "kit_corner.py")
record = importlib.util.module_from_spec(RECORD)
RECORD.loader.exec_module(record)

TECH = """tech
end
extract
 style ngspice variants (),(hrhc)
variants (),(orig),(si)
 resist (allli)/locali 12800
 resist (allm1)/metal1 125
 resist (allm2)/metal2 125
 resist (allm3)/metal3 47
 resist (allm4)/metal4 47
 contact ndc,nsc 185000
 contact mvndc,mvnsc,mvndic 185000
 contact pdc,psc 585000
 contact mcon 9300
 contact m2c 4500
 contact m3c 3410
 contact via3 3410
variants (hrhc)
 resist (allm1)/metal1 145
 contact mcon 23000
end
"""


def test_nominal_contact_and_sheet_figures_in_ohms():
    figures = resistance.read_figures(TECH)
    assert figures["mcon"] == pytest.approx(9.3)
    assert figures["licon_tap"] == pytest.approx(585)
    assert figures["met1"] == pytest.approx(0.125)
    assert figures["via"] == pytest.approx(4.5)


def test_missing_contact_entry_fails():
    with pytest.raises(resistance.ResistanceError):
        resistance.read_figures(TECH.replace(" contact m2c 4500\n", ""))


def test_even_collection_is_a_third_of_the_stripe():
    # 1 ohm/um over 6 um, leaving at either end, then 2 um more of bare stripe to the exit
    assert resistance.collected(lambda y: 1.0, 0.0, 6.0, 0.0) == pytest.approx(2.0, rel=1e-3)
    assert resistance.collected(lambda y: 1.0, 0.0, 6.0, 6.0) == pytest.approx(2.0, rel=1e-3)
    assert resistance.collected(lambda y: 1.0, 0.0, 6.0, -2.0) == pytest.approx(4.0, rel=1e-3)
    assert resistance.collected(lambda y: 0.5, 0.0, 6.0, 8.0) == pytest.approx(8.0, rel=1e-3)


def test_shared_regions_weigh_by_fingers_beside_squared():
    # end regions serve one finger, the middle one two: (1 + 2 x 4 + 3) / 16
    assert resistance.shared([1.0, 2.0, 3.0], [1, 2, 1], 4) == pytest.approx(12 / 16)
    assert resistance.shared([3.0, 2.0, 1.0], [1, 2, 1], 4) == pytest.approx(12 / 16)
    with pytest.raises(resistance.ResistanceError):
        resistance.shared([1.0, 1.0], [1, 2], 4)


def test_drawn_switch_contacts_match_the_hand_count():
    figures = resistance.read_figures(TECH)
    result, parts = resistance.estimate(figures)
    contacts = [ohms for terminal, part, ohms in parts if terminal == "switch_source" and part.startswith("contacts")]
    # 12 licon and 12 mcon a region; 87 VSS regions over 172 fingers, the two end ones serving one
    region = (185 + 9.3) / 12
    assert contacts == [pytest.approx(region * (2 + 85 * 4) / 172 ** 2, rel=1e-3)]
    assert 0.1 < result["switch_source"] < 0.3
    assert result["cascode_body"] < 10


NETLIST = """* pa_core, extracted by Magic
.subckt pa_core DRV VCASC PD_H DRAIN VDD VSS
Cw0 DRAIN mid 1e-13
XF0_0 DRAIN VCASC mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=2 ad=1 as=1 pd=1 ps=1
XF1_0 VSS gate mid VSS sky130_fd_pr__nfet_01v8 w=9.3 l=0.15 nf=2 ad=1 as=1 pd=1 ps=1
XF2_0 VSS drvb gate VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=16 ad=1 as=1 pd=1 ps=1
.ends pa_core
"""
OHMS = {"switch_source": 0.1, "switch_drain": 0.2, "cascode_source": 0.3, "cascode_drain": 0.4,
        "switch_body": 1.5, "cascode_body": 2.5}


def test_split_moves_the_terminals_behind_resistors():
    text = resistance.split(NETLIST, OHMS, 2, 2)
    assert "XF0_0 cas_drain VCASC cas_source cas_body sky130_fd_pr__nfet_g5v0d10v5" in text
    assert "XF1_0 sw_source gate sw_drain sw_body sky130_fd_pr__nfet_01v8" in text
    # the last inverter stays, and the wiring capacitor stays on the outer net
    assert "XF2_0 VSS drvb gate VSS" in text
    assert "Cw0 DRAIN mid 1e-13" in text
    for line in ("RSWS sw_source VSS 0.1", "RSWD sw_drain mid 0.2", "RCSS cas_source mid 0.3",
                 "RCSD cas_drain DRAIN 0.4", "RSWB sw_body VSS 1.5", "RCSB cas_body VSS 2.5"):
        assert line in text
    assert text.index("RCSB") < text.index(".ends")


def test_split_fails_on_a_missing_device_or_ends():
    with pytest.raises(resistance.ResistanceError):
        resistance.split(NETLIST, OHMS, 172, 2)
    with pytest.raises(resistance.ResistanceError):
        resistance.split(NETLIST.replace(".ends pa_core\n", ""), OHMS, 2, 2)
    with pytest.raises(resistance.ResistanceError):
        resistance.split(NETLIST.replace("mid VSS sky130_fd_pr__nfet_01v8", "mid VDD sky130_fd_pr__nfet_01v8"),
                         OHMS, 2, 2)


def test_record_reads_the_corner_from_the_kit_header():
    assert record.corner_values(".include x\n.param vdd=1.62 vddh=3.0\n.temp 85\n") == (1.62, 3.0, 85.0)
    with pytest.raises(record.sim.SimulationError):
        record.corner_values(".include x\n.temp 85\n")
