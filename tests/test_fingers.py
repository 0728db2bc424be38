import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("fingers", ROOT / "layout" / "fingers.py")
fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(fingers)

NFET = "sky130_fd_pr__nfet_01v8"
EXTRACTED = f"""* pa_core, extracted by Magic
.subckt pa_core G D VSS
X0 D G mid VSS {NFET} ad=1 pd=4 as=2 ps=6 w=5 l=0.15
X1 mid G D VSS {NFET} ad=3 pd=8 as=1 ps=4 w=5 l=0.15
X2 D G mid VSS {NFET} ad=1 pd=4 as=2 ps=6 w=5 l=0.15
X3 D VSS mid VSS {NFET} ad=1 pd=4 as=2 ps=6 w=5 l=0.15
X4 D G mid VSS {NFET} ad=1 pd=4 as=2 ps=6 w=7 l=0.15
X5 D VSS sky130_fd_pr__cap_mim_m3_1 l=12 w=12
Cw0 D VSS 1.5e-14
.ends
"""


def devices(text):
    return [" ".join(line.split()[1:]) for line in text.splitlines() if line.startswith("XF")]


def test_parallel_fingers_become_one_device_with_sums_on_each_side():
    merged = fingers.merge(EXTRACTED)
    # X1 is drawn the other way round: its drain area joins the others' source side
    assert f"D G mid VSS {NFET} w=15 l=0.15 nf=3 ad=3 as=7 pd=12 ps=20" in devices(merged)


def test_other_gates_and_finger_widths_stay_apart():
    merged = devices(fingers.merge(EXTRACTED))
    assert f"D VSS mid VSS {NFET} w=5 l=0.15 nf=1 ad=1 as=2 pd=4 ps=6" in merged
    assert f"D G mid VSS {NFET} w=7 l=0.15 nf=1 ad=1 as=2 pd=4 ps=6" in merged
    assert len(merged) == 3


def test_many_fingers_are_shared_out_at_most_ten_a_device():
    extra = [f"X{index} D G mid VSS {NFET} ad=1 pd=4 as=2 ps=6 w=5 l=0.15" for index in range(10, 33)]
    merged = devices(fingers.merge(EXTRACTED.replace(".ends", "\n".join(extra) + "\n.ends")))
    # the 3 fingers above and these 23: 26 as 9, 9 and 8, each with its share of the sums
    shares = sorted(line for line in merged if line.startswith(f"D G mid VSS {NFET} w=") and "w=7 " not in line)
    assert [line.split()[7] for line in shares] == ["nf=8", "nf=9", "nf=9"]
    assert [line.split()[5] for line in shares] == ["w=40", "w=45", "w=45"]
    source_areas = [float(line.split()[9].removeprefix("as=")) for line in shares]
    assert sum(source_areas) == pytest.approx(7 + 23 * 2, rel=1e-5)
    assert source_areas[0] == pytest.approx(53 * 8 / 26, rel=1e-5)


def test_capacitors_pass_unchanged():
    merged = fingers.merge(EXTRACTED)
    assert "X5 D VSS sky130_fd_pr__cap_mim_m3_1 l=12 w=12" in merged
    assert "Cw0 D VSS 1.5e-14" in merged
    assert merged.splitlines()[-1] == ".ends"


@pytest.mark.parametrize("line", [
    f"X9 D G mid VSS {NFET} ad=1 pd=4 as=2 ps=6 w=5 l=0.15 m=2",
    f"X9 D G mid VSS {NFET} ad=1 pd=4 as=two ps=6 w=5 l=0.15",
    f"X9 D G mid VSS {NFET} ad=1 pd=4 as=2 ps=6 w=5",
    "R0 D mid 12",
    "X9 D G",
])
def test_lines_it_does_not_understand_fail(line):
    with pytest.raises(fingers.FingerError):
        fingers.merge(EXTRACTED.replace(".ends", line + "\n.ends"))


def test_a_missing_subcircuit_fails():
    with pytest.raises(fingers.FingerError):
        fingers.merge(f"X0 D G mid VSS {NFET} ad=1 pd=4 as=2 ps=6 w=5 l=0.15\n")
    with pytest.raises(fingers.FingerError):
        fingers.merge("")


def test_a_missing_file_fails(tmp_path):
    assert fingers.main([str(tmp_path / "none.spice")]) == 1
