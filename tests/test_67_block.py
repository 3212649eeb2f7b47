"""Level 6.7: the slices in a real block (block.py, flow/): OpenROAD-flow-scripts places and
routes flow/zr_block.v, which uses every row slice of the library beside the kit's cells; its
merged GDS passes the kit's DRC and LVS, the flow's power check passes, no CML net got a
buffer, every slice sits on rows whose rails match. Each gate fails on a damaged copy: a swapped
label in the GDS (LVS), a supply pin taken off its net and a CML net's dont_touch cleared in a
copy of the final database (our two openroad gates). OpenSTA reads the library's Liberty at
every corner with no warning and times paths through the CML cells' rails."""
import os
import re
import shutil
import subprocess

import pytest

from conftest import result
from damage import swap_labels
from zeroripple import block, kit, library, lvs

J = kit.BUILD / "block" / "block.json"


def test_block_signed_off():
    r = result(J)
    assert r["drc"]["errors"] == 0, r["drc"]
    assert r["lvs"]["clean"], r["lvs"]
    assert r["power_connected"] and r["supply_pins_ok"]
    assert r["cml_nets"] >= 20 and r["cml_nets_bad"] == 0
    assert r["slices_placed"] >= 19 and r["slice_rail_mismatch"] == 0
    assert r["ok"]


def test_block_uses_every_row_slice():
    used = set(result(J)["masters"])
    rows = set(library.listing("lef"))
    assert rows <= used, sorted(rows - used)


def _odb_copy(tmp_path, tcl: str):
    """Run `tcl` (which edits the final database) then write the copy; returns its path."""
    src = block.results() / "6_final.odb"
    dst = tmp_path / "damaged.odb"
    script = tmp_path / "damage.tcl"
    script.write_text(f"read_db {src}\n{tcl}\nwrite_db {dst}\n")
    p = subprocess.run([kit.tool("openroad"), "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    return dst


def test_supply_pin_gate_catches_an_open_supply(tmp_path):
    bad = _odb_copy(tmp_path, "set i [[ord::get_db_block] findInst u_buf_x1]\n[$i findITerm VDD] disconnect")
    script = tmp_path / "gate.tcl"
    script.write_text(f"read_db {bad}\nsource {block.FLOW / 'scripts' / 'check_pg_pins.tcl'}\n")
    p = subprocess.run([kit.tool("openroad"), "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True)
    assert p.returncode != 0 and "u_buf_x1/VDD not on VDD" in p.stdout, p.stdout + p.stderr


def test_cml_net_gate_catches_a_touchable_net(tmp_path):
    bad = _odb_copy(tmp_path, "[[ord::get_db_block] findNet cml_buf_x1_p] setDoNotTouch 0")
    out = block.odb_check("check_cml_nets.tcl", bad, tmp_path / "nets.log")
    assert block.count(r"with a kit cell or not dont_touch: (\d+)", out) == 1
    good = block.odb_check("check_cml_nets.tcl", block.results() / "6_final.odb", tmp_path / "good.log")
    assert block.count(r"with a kit cell or not dont_touch: (\d+)", good) == 0


def test_block_lvs_catches_swapped_labels(tmp_path):
    """Two pin labels of the block's top swapped in a copy of its final GDS: LVS must fail."""
    gds = block.results() / "6_final.gds"
    bad = swap_labels(gds, block.DESIGN, tmp_path / "bad.gds", {"d_in": "rst_n", "rst_n": "d_in"})
    r = lvs.run(bad, kit.BUILD / "block" / f"{block.DESIGN}.cdl", block.DESIGN, tmp_path / "lvs")
    assert not r["clean"], r
    assert result(J)["lvs"]["clean"]


STA = """read_liberty {kitlib}
{ours}
read_verilog {v}
link_design zr_block
read_sdc {sdc}
report_checks -through [get_pins u_sel2/Z_N] -format end
report_checks -through [get_pins u_and2/B_N] -format end
report_checks -through [get_pins u_dff/Q_P] -format end
"""


@pytest.mark.parametrize("corner", kit.CORNERS_ALL)
def test_opensta_times_paths_through_cml_rails(corner, tmp_path):
    kitlib = kit.kit_path("libs.ref", "sg13g2_stdcell", "lib", kit.CORNERS[corner]["kit_liberty"])
    tcl = tmp_path / "sta.tcl"
    tcl.write_text(STA.format(kitlib=kitlib, ours=f"read_liberty {kit.REPO / 'lib' / kit.CORNERS[corner]['liberty']}",
                              v=block.FLOW / "zr_block.v", sdc=block.FLOW / "constraint.sdc"))
    p = subprocess.run([kit.tool("sta"), "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert "Warning" not in out and "Error" not in out, out
    assert out.count("Endpoint") >= 3 and "No paths found" not in out, out


def test_block_timed_at_every_corner_with_its_own_rc():
    """The routed block at every corner of flow/constraints.toml: setup and hold slack >= 0, each
    run with its corner's RC factors and derates (flow/corners.tcl, as the sign-off log states)."""
    from zeroripple import constraints
    r = result(J)
    assert sorted(r["signoff"]) == sorted(constraints.corners())
    tcl = constraints.CORNERS_TCL.read_text()
    for corner, s in r["signoff"].items():
        assert s["setup_wns_ns"] >= 0 and s["hold_wns_ns"] >= 0, (corner, s)
        log = (kit.BUILD / "block" / "zr_logs" / f"signoff_{corner}.log").read_text()
        line = re.search(rf"^dict set zr_corners {corner} .*$", tcl, re.M).group(0)
        rf, cf = (re.search(rf"{k} (\S+)", line).group(1) for k in ("res_factor", "cap_factor"))
        assert f"zeroripple signoff corner: {corner} res_factor {rf} cap_factor {cf}" in log
    assert r["timing_met"] and r["ok"]


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
@pytest.mark.parametrize("kind", ["setup_wns_ns", "hold_wns_ns"])
def test_block_timing_gate_at_its_limit(corner, kind):
    """The gate (slack >= 0 at every corner) at its limit: the built sign-off with one corner's
    setup or hold slack at exactly 0 passes, 1 ps under it fails."""
    so = result(J)["signoff"]
    at = {k: dict(v) for k, v in so.items()}
    at[corner][kind] = 0.0
    assert block.timing_met(at)
    at[corner][kind] = -0.001
    assert not block.timing_met(at)


def test_block_timing_gate_fails_at_a_shorter_period(tmp_path):
    """The same sign-off with the period cut to 40 % of the spec's: the slow corner's setup slack
    goes negative (the STA can fail); the spec's period passes (above)."""
    from zeroripple import constraints
    flow_dir = tmp_path / "flow"
    flow_dir.mkdir()
    shutil.copy(constraints.CORNERS_TCL, flow_dir / "corners.tcl")
    per = constraints.load()["clock"]["period"]
    (flow_dir / "constraint.sdc").write_text(
        constraints.SDC.read_text().replace(f"set clk_period {per:g}", f"set clk_period {per * 0.4:g}"))
    bad = block.signoff_sta(block.results() / "6_final.odb", "slow", tmp_path, flow_dir=flow_dir)
    assert bad["setup_wns_ns"] < 0 and not block.timing_met({"slow": bad}), bad


def test_block_netlist_keeps_the_clock_off_data_pins():
    """flow/zr_block.v (written from the records) drives every slice clock pin from the select-level
    clock (the latch's on its other phase) and no data pin from it; a copy with cml_and2's B pair
    moved onto the clock is caught."""
    text = block.VERILOG.read_text()
    assert text == block.verilog()
    assert block.clock_on_data(text) == []
    ck, ph = re.search(r"u_latch \(.*\.CLK_P\((\w+)_([pn])\)", text).groups()
    # the latch on the clock's other phase (open while the flip-flop's edge is far): its CLK_P on
    # the clock's _N rail, the flip-flop's on the _P rail
    assert ph == "n" and re.search(rf"u_dff \(.*\.CLK_P\({ck}_p\)", text)
    line = next(ln for ln in text.splitlines() if " u_and2 " in ln)
    b = re.search(r"\.B_P\((\w+)_p\)", line).group(1)
    bad = text.replace(line, line.replace(f"({b}_p)", f"({ck}_p)").replace(f"({b}_n)", f"({ck}_n)"))
    faults = block.clock_on_data(bad)
    assert faults and faults[0].startswith(f"{ck}_") and "u_and2/B_" in faults[0], faults


def test_one_site_padding_has_its_reason_in_the_kit():
    """flow/scripts/cml_padding.tcl pads every slice by one site because the kit's sg13g2_fill_1 has
    a pSD shape under pSD's minimum area (PDKMaster's value) that must merge with a neighbour's,
    while sg13g2_fill_2's smallest is above it: read from the kit's GDS, not from the comment."""
    import klayout.db as kdb
    from zeroripple import gds, kitcells
    ly = kdb.Layout()
    ly.read(str(kitcells.kit_gds()))
    psd = gds.layer(ly, "pSD")
    smallest = {c: min(p.area() * ly.dbu ** 2 for p in kdb.Region(ly.cell(c).begin_shapes_rec(psd)).merged().each())
                for c in ("sg13g2_fill_1", "sg13g2_fill_2")}
    a_min = kit.prim("pSD").min_area
    assert smallest["sg13g2_fill_1"] < a_min <= smallest["sg13g2_fill_2"], (smallest, a_min)
    tcl = (block.FLOW / "scripts" / "cml_padding.tcl").read_text()
    assert re.search(r"^set_placement_padding -instances \[get_cells -of_objects \[get_nets cml_vbias\*\]\] -left 1 -right 1$",
                     tcl, re.M)
