# Tests of the core layout script

import re
import shutil
from pathlib import Path

import gdstk
import pytest

from hatba import layout

CELLS = Path(__file__).resolve().parent.parent / "cells"


def copy_cells(tmp_path, edit=None):
    folder = tmp_path / "cells"
    shutil.copytree(CELLS, folder)
    if edit:
        name, old, new = edit
        path = folder / name
        text = path.read_text()
        changed = re.sub(old, new, text, flags=re.M)
        assert changed != text, f"{old} not found in {name}"
        path.write_text(changed)
    return folder


def draw(tmp_path, cells):
    out = tmp_path / "layout" / "hatba_core.gds"
    work = tmp_path / "layout" / "generated"
    work.mkdir(parents=True)
    layout.build(cells, out, work)
    return gdstk.read_gds(str(out))


def count(library, layer):
    top = next(cell for cell in library.cells if cell.name == layout.TOP)
    return sum(1 for polygon in top.copy("flat").flatten().polygons
               if (polygon.layer, polygon.datatype) == layer)


# size rules

def test_width_is_divided_by_fingers():
    devices = layout.flatten(layout.read_subckts(CELLS))
    pair = next(device for device in devices if device.name == "xin.xm1p")
    units = layout.units_of(pair)
    print(f"pair: W={pair.params['w']:g} nf={pair.params['nf']:g} -> {len(units)} units of {units[0].params}")
    assert len(units) == layout.UNITS["xin.xm1p"]
    assert units[0].params["w"] == pytest.approx(pair.params["w"] / pair.params["nf"])
    assert units[0].params["nf"] * len(units) == pair.params["nf"]


def test_oversized_mim_is_refused(tmp_path):
    cells = copy_cells(tmp_path, ("hatba_gain_stage.spice", r"^(xccp1 .*) w=30 ", r"\1 w=35 "))
    with pytest.raises(layout.LayoutError, match="above the generator's maximum of 30"):
        draw(tmp_path, cells)
    print("a 35 um MIM unit is refused before drawing")


def test_unsplittable_fingers_are_refused():
    device = layout.Device("xin.xm1p", "nfet_01v8_lvt", ["d", "g", "s", "vss"], {"w": 150, "l": 1, "nf": 15})
    with pytest.raises(layout.LayoutError, match="does not split"):
        layout.units_of(device)


# wells drawn from the body terminal

def test_followers_get_isolated_wells(tmp_path):
    library = draw(tmp_path, copy_cells(tmp_path))
    wells = count(library, layout.DNWELL)
    print(f"deep n-well shapes with the bodies on the sources: {wells}")
    assert wells == 2


def test_follower_on_vss_body_has_no_isolated_well(tmp_path):
    edit = ("hatba_follower.spice", r"^(xm4[pn] vdd o2[pn] drv[pn]) drv[pn] ", r"\1 vss ")
    library = draw(tmp_path, copy_cells(tmp_path, edit))
    wells = count(library, layout.DNWELL)
    print(f"deep n-well shapes with the bodies on vss: {wells}")
    assert wells == 0


def test_nfet_body_off_vss_outside_a_well_is_refused(tmp_path):
    edit = ("hatba_gain_stage.spice", r"^(xm3p o2p vbn vss) vss ", r"\1 o2p ")
    with pytest.raises(layout.LayoutError, match="needs an isolated well"):
        draw(tmp_path, copy_cells(tmp_path, edit))


# whole IP

def test_whole_ip_has_edge_pins(tmp_path):
    print("layout: hatba sits at the origin, with every port of cells/hatba.spice labelled on its edge, outp and outn side by side")
    draw(tmp_path, copy_cells(tmp_path))
    library = gdstk.read_gds(str(tmp_path / "layout" / "hatba.gds"))
    whole = next(cell for cell in library.cells if cell.name == layout.WHOLE)
    (x0, y0), (x1, y1) = whole.bounding_box()
    assert (x0, y0) == pytest.approx((0, 0), abs=1e-3)
    labels = {label.text: label.origin for label in whole.labels}
    for port in layout.LEFT_PINS:
        assert labels[port][0] == pytest.approx(0.2, abs=1e-3), port
    for port in layout.RIGHT_PINS:
        assert labels[port][0] == pytest.approx(x1 - 0.2, abs=1e-3), port
    # outp and outn side by side on the right edge, one track pitch apart
    assert abs(labels["outp"][1] - labels["outn"][1]) == pytest.approx(layout.TRACK_PITCH, abs=1e-3)
    assert {"vdd", "vss"} <= set(labels)
    assert "xcore_vxp" in labels and "vxp" not in labels
    assert [ref.cell.name for ref in whole.references] == [layout.TOP]
