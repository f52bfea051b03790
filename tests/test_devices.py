import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import devices


def row_regions(width, length, fingers):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("row")
    devices.transistor_row(cell, 0, 0, width, length, fingers)
    return {name: db.Region(cell.begin_shapes_rec(layout.layer(*devices.LAYERS[name]))).merged()
            for name in ("licon", "li1")}


def enclosed(contact, local, margin_x, margin_y):
    return (db.Region(contact.enlarged(margin_x, margin_y)) - local).is_empty()


# finger widths that once broke li.5 (2 um) and licon.2 (6.665 um)
@pytest.mark.parametrize("width", [0.42, 1.0, 2.0, 5.0, 6.665, 8.0])
def test_contacts_keep_spacing_and_enclosure(width):
    regions = row_regions(width, 0.5, 1)
    contacts, local = regions["licon"], regions["li1"]
    assert contacts.count() > 0
    assert contacts.space_check(170).count() == 0
    for contact in contacts.each():
        box = contact.bbox()
        assert enclosed(box, local, 0, 80) or enclosed(box, local, 80, 0), f"li.5 at {box}"


def test_pfet_row_sits_in_its_well_with_p_implant():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("row")
    devices.transistor_row(cell, 0, 0, 4.0, 0.35, 2, p=True)
    region = {name: db.Region(cell.begin_shapes_rec(layout.layer(*devices.LAYERS[name]))).merged()
              for name in ("diff", "nwell", "psdm", "nsdm")}
    assert region["nsdm"].is_empty()
    # diff.nwell enclosure of 0.18 um and psdm over every diffusion
    assert (region["diff"].sized(180) - region["nwell"]).is_empty()
    assert (region["diff"] - region["psdm"]).is_empty()


def test_ntap_bar_is_an_n_tap_in_a_well():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tap")
    devices.ntap_bar(cell, db.DBox(0, 0, 5, 0.5))
    region = {name: db.Region(cell.begin_shapes_rec(layout.layer(*devices.LAYERS[name]))).merged()
              for name in ("tap", "nwell", "nsdm", "licon")}
    assert (region["tap"].sized(180) - region["nwell"]).is_empty()
    assert (region["tap"] - region["nsdm"]).is_empty()
    assert region["licon"].count() > 0
