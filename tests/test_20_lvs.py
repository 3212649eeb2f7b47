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
    """No cell list is typed into the Makefile or flow/config.mk: the Makefile includes
    build/cells.mk (test_make_reads_its_cell_lists_from_the_records), flow/config.mk runs
    `python -m zeroripple list lef` (test_00 checks its output)."""
    import re
    mk = (kit.REPO / "Makefile").read_text()
    assert "include build/cells.mk" in mk and not re.search(r"^\s*(CELLS|LOGIC|STATED)\s*:?=", mk, re.M)
    assert "-m zeroripple list lef" in (kit.REPO / "flow" / "config.mk").read_text()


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


def test_make_reads_its_cell_lists_from_the_records(tmp_path):
    """What make itself sees: CELLS, LOGIC and STATED of build/cells.mk, which make rewrites from
    the records when library.py is newer. In a copy of the sources: a fresh cells.mk naming a
    made-up cell is what make uses; the same file older than library.py is written again from the
    records (cml_buf_x4 back, the made-up cell gone)."""
    import os
    import shutil
    import subprocess
    from conftest import make_env
    repo = tmp_path / "repo"
    repo.mkdir()
    for name in ("Makefile", "requirements.txt", "pyproject.toml"):
        shutil.copy2(kit.REPO / name, repo / name)
    for name in ("src", "flow"):
        shutil.copytree(kit.REPO / name, repo / name, ignore=shutil.ignore_patterns("__pycache__"))
    (repo / ".venv").symlink_to(kit.REPO / ".venv")
    (repo / "build").mkdir()
    printer = tmp_path / "print.mk"
    printer.write_text("zr-print:\n\t@echo CELLS=$(CELLS)\n\t@echo LOGIC=$(LOGIC)\n\t@echo STATED=$(STATED)\n")

    def seen():
        p = subprocess.run(["make", "--no-print-directory", "-s", "-f", "Makefile", "-f", str(printer), "zr-print"],
                           cwd=repo, env=make_env(), capture_output=True, text=True)
        assert p.returncode == 0, p.stdout + p.stderr
        return {k: v.split() for k, v in (ln.split("=", 1) for ln in p.stdout.splitlines() if "=" in ln)}
    mk = repo / "build" / "cells.mk"
    mk.write_text("CELLS := cml_planted\nLOGIC := cml_planted\nSTATED :=\n")
    assert seen()["CELLS"] == ["cml_planted"]
    old = (repo / "src" / "zeroripple" / "library.py").stat().st_mtime - 100
    os.utime(mk, (old, old))
    got = seen()
    assert got["CELLS"] == list(library.CELLS) and got["LOGIC"] == library.names(library.logic())
    assert got["STATED"] == library.listing("stated") and "cml_planted" not in mk.read_text()
