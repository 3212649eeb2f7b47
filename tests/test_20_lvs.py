"""Level 2: the kit's LVS (deep) against the hand CDL, judged from the lvsdb with top-pin name
pairing; D0 and D1 swapped in a layout copy must fail against the true CDL."""
import pytest

from conftest import result
from damage import cut_top_lane, dff_join_y, swap_labels
from zeroripple import kit, library, lvs

SWAP = {"D0_P": "D1_P", "D1_P": "D0_P", "D0_N": "D1_N", "D1_N": "D0_N"}
SWAP_LATCH = {"D_P": "CLK_P", "CLK_P": "D_P", "D_N": "CLK_N", "CLK_N": "D_N"}


@pytest.mark.parametrize("cell", library.CELLS)
def test_cell_lvs_clean(cell):
    r = result(kit.BUILD / cell / "lvs.json")
    assert r["clean"], r


def test_cdl_is_hand_written_not_extracted():
    for cell in library.CELLS:
        text = library.cell(cell).cdl.read_text()
        assert "Extracted" not in text and text.lstrip().startswith("*")
        assert not any(ln.startswith(("M$", "R$", "X$")) for ln in text.splitlines())


def test_sel2_d0_d1_swapped_fails_lvs(tmp_path):
    cell = "cml_sel2"
    bad = swap_labels(library.cell(cell).gds, cell, tmp_path / f"{cell}.gds", SWAP)
    r = lvs.run(bad, library.cell(cell).cdl, cell, tmp_path / "lvs")
    assert not r["clean"]
    assert not r["match"] or r["mismatched_pins"], r
    assert result(kit.BUILD / cell / "lvs.json")["clean"]


def test_lvs_verdict_reads_the_db_not_the_exit_code(tmp_path):
    """A CDL with a wrong device width: the kit's run_lvs.py still exits 0, our verdict fails."""
    cell = "cml_buf_x1"
    bad = tmp_path / f"{cell}.cdl"
    import re
    text = library.cell(cell).cdl.read_text()
    wrong = re.sub(r"^(MT TAIL VBIAS VSS VSS sg13_lv_nmos w=)([0-9.]+)u",
                   lambda m: f"{m.group(1)}{float(m.group(2)) * 0.9:g}u", text, flags=re.M)
    assert wrong != text
    bad.write_text(wrong)
    r = lvs.run(library.cell(cell).gds, bad, cell, tmp_path / "lvs")
    assert not r["match"]


def test_latch_d_and_clk_swapped_fails_lvs(tmp_path):
    """Two inputs of an asymmetric cell swapped: the latch's D and CLK pins exchanged."""
    cell = "cml_latch"
    bad = swap_labels(library.cell(cell).gds, cell, tmp_path / f"{cell}.gds", SWAP_LATCH)
    r = lvs.run(bad, library.cell(cell).cdl, cell, tmp_path / "lvs")
    assert not r["clean"], r
    assert result(kit.BUILD / cell / "lvs.json")["clean"]


def test_dff_master_to_slave_cut_fails_lvs(tmp_path):
    """An inner node cut: the dff's master-to-slave jumper (M_P) removed from a layout copy."""
    cell = "cml_dff"
    bad = cut_top_lane(library.cell(cell).gds, cell, tmp_path / f"{cell}.gds", dff_join_y("M_P"))
    r = lvs.run(bad, library.cell(cell).cdl, cell, tmp_path / "lvs")
    assert not r["clean"], r
    assert result(kit.BUILD / cell / "lvs.json")["clean"]


def test_lvs_verdict_checks_every_subcircuit(tmp_path):
    """The dff's CDL holds the latch by .INCLUDE: a latch sub-circuit with a wrong hold-pair
    width must fail the dff even though its top-level instances still pair up."""
    latch = library.cell("cml_latch").cdl.read_text()
    wrong = latch.replace("M0A Q_N Q_P T0 VSS sg13_lv_nmos w=", "M0A Q_N Q_P T0 VSS sg13_lv_nmos w=1")
    assert wrong != latch
    (tmp_path / "cml_latch").mkdir()
    (tmp_path / "cml_latch" / "cml_latch.cdl").write_text(wrong)
    (tmp_path / "cml_dff").mkdir()
    bad = tmp_path / "cml_dff" / "cml_dff.cdl"
    bad.write_text(library.cell("cml_dff").cdl.read_text())
    r = lvs.run(library.cell("cml_dff").gds, bad, "cml_dff", tmp_path / "lvs")
    assert not r["clean"] and r["unmatched_circuits"], r
    assert result(kit.BUILD / "cml_dff" / "lvs.json")["clean"]


def test_makefile_lists_the_library():
    """The Makefile's cell lists are the records' (build/cells.mk from `python -m zeroripple list`),
    and flow/config.mk takes the block's slices from the same command."""
    import re
    mk = (kit.BUILD / "cells.mk").read_text()
    cells = re.search(r"^CELLS := (.*)$", mk, re.M).group(1).split()
    logic = re.search(r"^LOGIC := (.*)$", mk, re.M).group(1).split()
    stated = re.search(r"^STATED := (.*)$", mk, re.M).group(1).split()
    assert cells == list(library.CELLS) and logic == library.names(library.logic())
    assert stated == [c.name for c in library.cells() if c.kind != "logic" and c.stated_test]
    assert "include build/cells.mk" in (kit.REPO / "Makefile").read_text()
    assert "-m zeroripple list lef" in (kit.REPO / "flow" / "config.mk").read_text()
    assert not re.search(r"^\s*CELLS\s*:?=", (kit.REPO / "Makefile").read_text(), re.M)


def test_tap_with_shorted_pins_fails_its_connectivity_check(tmp_path):
    """The tap has no devices, so its stated check is connectivity: a copy whose VDD label is
    renamed VSS (the two pins on one name) must fail it."""
    cell = "cml_tap"
    bad = swap_labels(library.cell(cell).gds, cell, tmp_path / f"{cell}.gds", {"VDD": "VSS"})
    r = lvs.run(bad, library.cell(cell).cdl, cell, tmp_path / "lvs")
    r = lvs.deviceless_check(bad, library.cell(cell).cdl, cell, r)
    assert not r["clean"], r
    assert result(kit.BUILD / cell / "lvs.json")["clean"]


def test_only_contact_of_a_node_removed_fails_lvs(tmp_path):
    """The tail's gate strap has one contact, the tail gates' only link to VBIAS: without it
    they float, and LVS must fail."""
    from damage import remove_cont_at, tail_strap_contact
    cell = "cml_buf_x1"
    bad = remove_cont_at(library.cell(cell).gds, cell, tmp_path / f"{cell}.gds", *tail_strap_contact(cell))
    r = lvs.run(bad, library.cell(cell).cdl, cell, tmp_path / "lvs")
    assert not r["clean"], r
    assert result(kit.BUILD / cell / "lvs.json")["clean"]
