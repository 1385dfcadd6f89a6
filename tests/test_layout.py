"""Implant enclosure of the drawn array: psdm and nsdm enclose diffusion and tap by 0.125 um.

The kit's rule (psd.5a and nsd.5a in the periphery rules) asks 0.125 um of implant
around every diffusion or tap of its type, except along an edge where a tap butts a
diffusion. The array has no butted junction, so this check allows no exception. The
sign-off's DRC passes a drawing in which psdm ends flush with a p-tap, so this check
stands in for that rule on the drawn array.
"""

from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/layout/gc_array.gds"

DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
ENCLOSURE = 0.125  # um, psd.5a and nsd.5a


def enclosure_errors(gds, top="gc_array"):
    """Places (um) where diffusion or tap lies closer than 0.125 um to its implant's edge."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    if cell is None:
        raise AssertionError(f"{gds} has no cell {top}")

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    active = region(DIFF) + region(TAP)
    grow = round(ENCLOSURE / layout.dbu)
    errors = []
    for name, implant in (("psd.5a", region(PSDM)), ("nsd.5a", region(NSDM))):
        # each piece of active under this implant, grown by the enclosure, must stay inside it
        covered = active & implant
        short = (covered.sized(grow) - implant).merged()
        for polygon in short.each():
            box = polygon.bbox()
            errors.append((name, box.left * layout.dbu, box.bottom * layout.dbu))
    return errors


def test_array_implant_enclosure():
    if not GDS.is_file():
        raise AssertionError(f"{GDS} is missing; run make layout")
    errors = enclosure_errors(GDS)
    print(f"implant enclosure of the drawn array: {len(errors)} errors")
    for name, x, y in errors[:10]:
        print(f"  {name} at ({x:.3f}, {y:.3f})")
    assert not errors


def draw(path, tap_left):
    """A p-tap under psdm whose left end lies tap_left um inside the implant."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("gc_array")
    cell.shapes(layout.layer(*TAP)).insert(db.DBox(tap_left, 0.14, 3.0, 0.43))
    cell.shapes(layout.layer(*PSDM)).insert(db.DBox(0, 0.015, 3.2, 0.555))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("tap_left, count", [(0.0, 1), (0.1, 1), (0.125, 0), (0.135, 0)])
def test_enclosure_check_can_fail(tmp_path, tap_left, count):
    errors = enclosure_errors(draw(tmp_path / "tap.gds", tap_left))
    assert len(errors) == count
