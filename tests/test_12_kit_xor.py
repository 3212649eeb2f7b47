"""Level 1.2: no slice is a kit cell. A KLayout XOR of Activ, GatPoly and Metal1 between every
slice and every cell of the kit's sg13g2_stdcell GDS (read from $PDK_ROOT), under each row
placement (R0, MX, MY, R180), finds no equal pair; a 'slice' that is the kit's own sg13g2_inv_1
renamed (and the same mirrored) is found equal."""
import klayout.db as kdb

from zeroripple import kit_xor as xor
from zeroripple import kitcells, library


def test_no_slice_equals_a_kit_cell():
    r = xor.equal_pairs({c.name: c.gds for c in library.cells()}, kitcells.kit_gds())
    assert r["slices"] == len(library.CELLS) and r["kit_cells"] >= 80
    assert r["pairs"] == r["slices"] * r["kit_cells"] * len(xor.ORIENTS)
    assert r["equal"] == [], r["equal"]


def test_a_renamed_kit_cell_is_caught(tmp_path):
    for flip, orient in ((kdb.Trans.R0, "R0"), (kdb.Trans.M0, "MX")):
        ly = kdb.Layout()
        ly.read(str(kitcells.kit_gds()))
        fake = ly.create_cell("cml_fake")
        fake.insert(kdb.CellInstArray(ly.cell("sg13g2_inv_1").cell_index(), flip))
        fake.flatten(True)
        p = tmp_path / f"fake_{orient}.gds"
        ly.write(str(p))
        eq = xor.equal_pairs({"cml_fake": p}, kitcells.kit_gds())["equal"]
        assert ("cml_fake", "sg13g2_inv_1") in {(a, b) for a, b, _ in eq}, (orient, eq)
