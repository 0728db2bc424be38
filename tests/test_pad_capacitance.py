import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("pad_capacitance", ROOT / "layout" / "pad_capacitance.py")
pad = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pad)

PLANE_TYPES = {"locali": "allli", "metal1": "allm1", "metal2": "allm2", "metal3": "allm3",
               "metal4": "allm4", "metal5": "allm5"}


def tech(area_m3=12.0, extra=""):
    lines = ["tech", "end", "extract", " style ngspice variants (),(hrlc)", "variants (),(si)"]
    for plane, types in PLANE_TYPES.items():
        area = area_m3 if plane == "metal3" else 10.0
        lines += [f" defaultareacap {types} {plane} {area}", f" defaultperimeter {types} {plane} 40",
                  f" defaultsidewall {types} {plane} 50 0.5"]
    lines += [" defaultoverlap allm4 metal4 allm3 metal3 80", " defaultsideoverlap allm4 metal4 allm3 metal3 70",
              " defaultsideoverlap allm3 metal3 allm4 metal4 30",
              "variants (hrlc)", " defaultareacap allm3 metal3 999", "variants *", extra, "end"]
    return "\n".join(lines) + "\n"


def mag(folder, name, body, labels=""):
    text = f"magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n{body}\n<< labels >>\n{labels}<< end >>\n"
    (folder / f"{name}.mag").write_text(text)


# 10 x 10 um of metal 3 (2000 units of 0.005 um), labelled P
PLATE = "<< metal3 >>\nrect 0 0 2000 2000\n"
PIN = "flabel metal3 s 0 0 100 100 0 FreeSans 100 0 0 0 P\n"


def parts_of(folder, cell="top", tech_text=None):
    figures = pad.read_figures(tech_text or tech())
    shapes = {}
    pad.read_cell(folder, cell, shapes)
    layer, box = pad.labels(folder, cell)["P"]
    net, others = pad.trace(shapes, layer, box)
    return pad.estimate(net, others, figures)


def total(parts, part=None, other=None):
    return sum(femto for _, name, to, _, _, femto in parts
               if (part is None or name == part) and (other is None or to == other))


def test_nominal_figures_are_read_and_other_variants_ignored():
    figures = pad.read_figures(tech())
    assert figures["area"]["metal3"] == 12.0
    assert figures["overlap"][("metal4", "metal3")] == 80
    assert figures["sideoverlap"][("metal3", "metal4")] == 30
    assert figures["sidewall"]["metal2"] == (50.0, 0.5)


def test_lone_plate_has_area_and_fringe(tmp_path):
    mag(tmp_path, "top", PLATE, PIN)
    parts = parts_of(tmp_path)
    # 100 um2 x 12 aF and 40 um x 40 aF
    assert total(parts, "area") == pytest.approx(1.2, rel=1e-3)
    assert total(parts, "fringe") == pytest.approx(1.6, rel=1e-2)
    assert total(parts) == pytest.approx(2.8, rel=1e-2)


def test_area_figure_scales_the_area_part(tmp_path):
    mag(tmp_path, "top", PLATE, PIN)
    assert total(parts_of(tmp_path, tech_text=tech(area_m3=24.0)), "area") == pytest.approx(2.4, rel=1e-3)


def test_bus_over_half_the_plate_is_overlap_and_not_net(tmp_path):
    # another net's metal 4 over the left 5 um, no via: overlap, and its two crossing edges fringe down
    mag(tmp_path, "top", PLATE + "<< metal4 >>\nrect -400 -400 1000 2400\n", PIN)
    parts = parts_of(tmp_path)
    assert total(parts, "overlap", "metal4") == pytest.approx(50 * 80 / 1000, rel=1e-3)
    # its right edge over the plate: 10 um x 70 aF
    assert total(parts, "their edges", "metal4") == pytest.approx(10 * 70 / 1000, rel=2e-2)
    assert total(parts, "area") == pytest.approx(1.2, rel=1e-3)


def test_metal_joined_by_a_via_is_the_net(tmp_path):
    # 5 x 20 um of metal 4, half over the plate
    body = PLATE + "<< via3 >>\nrect 100 100 200 200\n<< metal4 >>\nrect 0 0 1000 4000\n"
    mag(tmp_path, "top", body, PIN)
    parts = parts_of(tmp_path)
    assert total(parts, "overlap") == 0
    # metal 4 of the net beyond the plate: 50 um2 at 10 aF
    assert sum(femto for plane, name, *_, femto in parts if plane == "metal4" and name == "area") \
        == pytest.approx(0.5, rel=1e-3)


def test_subcell_is_moved_by_its_transform(tmp_path):
    mag(tmp_path, "child", "<< metal4 >>\nrect 0 0 1000 2000\n")
    body = PLATE + "use child child_0\ntimestamp 1\ntransform 1 0 3000 0 1 0\nbox 0 0 1000 2000\n"
    mag(tmp_path, "top", body, PIN)
    parts = parts_of(tmp_path)
    # moved clear of the plate: no overlap, only sidewall across the 5 um gap is beyond the halo
    assert total(parts, "overlap") == 0
    mag(tmp_path, "top", body.replace("3000", "0"), PIN)
    assert total(parts_of(tmp_path), "overlap") == pytest.approx(50 * 80 / 1000, rel=1e-3)


def test_facing_edge_on_the_same_metal_is_sidewall(tmp_path):
    # another net's 10 um long metal 3 edge 1 um away: 10 um x 50 / (1 + 0.5) aF
    mag(tmp_path, "top", PLATE + "rect 2200 0 2400 2000\n", PIN)
    assert total(parts_of(tmp_path), "sidewall") == pytest.approx(10 * 50 / 1.5 / 1000, rel=1e-2)


def test_garbled_rect_fails(tmp_path):
    mag(tmp_path, "top", "<< metal3 >>\nrect 0 0 two 2000\n", PIN)
    with pytest.raises(pad.PadError):
        pad.read_cell(tmp_path, "top", {})


def test_missing_subcell_fails(tmp_path):
    mag(tmp_path, "top", PLATE + "use gone gone_0\ntransform 1 0 0 0 1 0\n", PIN)
    with pytest.raises(pad.PadError):
        pad.read_cell(tmp_path, "top", {})


def test_unknown_layer_fails(tmp_path):
    mag(tmp_path, "top", "<< metal9 >>\nrect 0 0 1 1\n", PIN)
    with pytest.raises(pad.PadError):
        pad.read_cell(tmp_path, "top", {})


def test_tech_without_figures_fails():
    with pytest.raises(pad.PadError):
        pad.read_figures("tech\nend\nextract\nvariants (),(si)\nend\n")
    with pytest.raises(pad.PadError):
        pad.read_figures("tech\nend\n")


def test_missing_pin_fails(tmp_path, capsys):
    mag(tmp_path, "top", PLATE, PIN)
    (tmp_path / "t.tech").write_text(tech())
    assert pad.main(["--mag", str(tmp_path), "--tech", str(tmp_path / "t.tech"), "--cell", "top",
                     "--pin", "Q"]) == 1
    assert pad.main(["--mag", str(tmp_path), "--tech", str(tmp_path / "t.tech"), "--cell", "top",
                     "--pin", "P"]) == 0
    assert "pad_capacitance_ff = 2.8" in capsys.readouterr().out
