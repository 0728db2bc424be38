import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("pa_dac_tree", ROOT / "spice" / "pa_dac_tree.py")
pa_dac_tree = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pa_dac_tree)


def test_dac_string_and_tree_are_as_generated():
    assert pa_dac_tree.sections() in (ROOT / "spice" / "pa_dac.spice").read_text()


def test_tree_reaches_every_tap_once():
    text = pa_dac_tree.sections()
    sources = [line.split()[1] for line in text.splitlines() if line.startswith("Xpass0_")]
    assert sources == ["VTR1"] + [f"tap{index}" for index in range(1, 64)]
    assert sum(line.startswith("Xpass5_") for line in text.splitlines()) == 2
