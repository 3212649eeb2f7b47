"""Level 7: the support slices (cml_term50, cml_decap, cml_filler).

Each is DRC clean (kit deck) and LVS clean against its hand CDL (the filler, with no device,
by the flow's stated connectivity check); the termination's extracted resistance and the
decap's extracted capacitance and leakage meet the stated figures below at typ, slow and
fast. Every check is shown failing on a damaged copy written into the test's tmp folder.

Stated figures:
  * cml_term50, each pin to VDD (1 mA forced, extracted netlist):
      typ: |R - 50 ohm| <= TERM_TOL_TYP (5 %);
      slow/fast: within TERM_TOL_CORNER (5 %) of the kit model's value at that resistor
      corner for the drawn w/l (sizing.res_value: res_wcs rsh 286 ohm/sq -> 53.7 ohm, res_bcs
      234 ohm/sq -> 46.5 ohm; the model's corner spread is +-10 % of the body, the ends are
      fixed); the 5 % covers rppd's temperature coefficient at 125 C / -40 C, which the sheet
      corner does not include (measured about -1 % / +1 %); and slow > typ > fast;
      A_P and A_N equal within PAIR_TOL (1 %).
  * cml_decap, VDD to VSS: C >= C_FLOOR (600 fF) and DC leakage <= LEAK_CEIL (150 nA) at every
    corner (C at dc_bench.F_C, 10 MHz).
"""
import json

import pytest

from conftest import result
from damage import (narrow_slice, decap_channel_to_vdd, decap_gate_strap_cut, filler_bias_short, m1_pair_in_band,
                    swap_labels, term50_head_cut)
from zeroripple import dc_bench as dc
from zeroripple import drc, extract, kit, library, lvs, sizing

SUPPORT = ("cml_term50", "cml_decap", "cml_filler")
CORNERS = ("typ", "slow", "fast")
R_TERM = 50.0
TERM_TOL_TYP = 0.05
TERM_TOL_CORNER = 0.05
PAIR_TOL = 0.01
C_FLOOR = 600e-15
LEAK_CEIL = 150e-9


# ------------------------------------------------------------------ the checks themselves
def term_model(corner: str) -> float:
    """The kit model's value of the drawn resistor at the corner's resistor section."""
    s = library.make(library.cell("cml_term50"))
    rr = s.resistors[0]
    return sizing.res_value(rr.l * 1e-6, rr.w * 1e-6, "rppd", kit.CORNERS[corner]["res"])


def term_failures(r: dict, corner: str) -> list[str]:
    """Empty when the resistances meet the stated figures at `corner`."""
    bad = []
    target = R_TERM if corner == "typ" else term_model(corner)
    tol = TERM_TOL_TYP if corner == "typ" else TERM_TOL_CORNER
    for pin in ("A_P", "A_N"):
        if not abs(r[pin] - target) <= tol * target:
            bad.append(f"{pin} {r[pin]:.3g} ohm not within {tol:.0%} of {target:.2f} ohm at {corner}")
    if not abs(r["A_P"] - r["A_N"]) <= PAIR_TOL * R_TERM:
        bad.append(f"A_P {r['A_P']:.3g} and A_N {r['A_N']:.3g} ohm differ by more than {PAIR_TOL:.0%}")
    return bad


def decap_failures(r: dict) -> list[str]:
    bad = []
    if not r["c_f"] >= C_FLOOR:
        bad.append(f"C {r['c_f'] * 1e15:.1f} fF below {C_FLOOR * 1e15:.0f} fF")
    if not r["leak_a"] <= LEAK_CEIL:
        bad.append(f"leakage {r['leak_a'] * 1e9:.3g} nA above {LEAK_CEIL * 1e9:.0f} nA")
    return bad


def dc_result(cell: str, corner: str) -> dict:
    """The flow's DC result (build/dc/<corner>/<cell>.json) when it is newer than the
    extraction, otherwise run it now on the extracted netlist (writes that file)."""
    net = library.cell(cell).pex
    if not net.exists():
        pytest.fail(f"{net} missing: run `python -m zeroripple pex {cell}` (make test does)")
    p = dc.DC_ROOT / corner / f"{cell}.json"
    if p.exists() and p.stat().st_mtime >= net.stat().st_mtime:
        d = json.loads(p.read_text())
        return d["r_ohm"] if cell == dc.TERM else d
    return dc.term_resistance(net, corner) if cell == dc.TERM else dc.decap_capacitance(net, corner)


# ------------------------------------------------------------------ the library's cells
@pytest.mark.parametrize("cell", SUPPORT)
def test_support_drc_clean(cell):
    r = result(kit.BUILD / cell / "drc.json")
    assert r["errors"] == 0, r["by_rule"]


@pytest.mark.parametrize("cell", SUPPORT)
def test_support_lvs_clean(cell):
    r = result(kit.BUILD / cell / "lvs.json")
    assert r["clean"], r


@pytest.mark.parametrize("corner", CORNERS)
def test_term50_resistance(corner):
    r = dc_result("cml_term50", corner)
    assert not term_failures(r, corner), (term_failures(r, corner), r)


def test_term50_corner_order():
    rs = {c: dc_result("cml_term50", c) for c in CORNERS}
    for pin in ("A_P", "A_N"):
        assert rs["slow"][pin] > rs["typ"][pin] > rs["fast"][pin], rs


@pytest.mark.parametrize("corner", CORNERS)
def test_decap_capacitance_and_leakage(corner):
    r = dc_result("cml_decap", corner)
    assert not decap_failures(r), (decap_failures(r), r)


def test_filler_is_narrowest_clean_width():
    """The filler is the fewest whole sites that are DRC clean alone (its bias segment meets
    Metal3's minimum area, shown failing below) and between two kit cells (their NWells, each
    passing its own edge, keep the NWell space across it, shown failing below)."""
    from zeroripple.frame import kit_edge
    s = library.make(library.cell("cml_filler"))
    m3, nw = kit.prim("Metal3"), kit.prim("NWell")
    w_min = max(m3.min_area / m3.min_width, 2 * kit_edge().nw_x + nw.min_space)
    assert s.width - s.f.site_w < w_min <= s.width


def test_narrower_filler_fails_between_kit_cells(tmp_path):
    """The filler one site narrower (rails, bias and boundary cut back) between kit cells: the
    kit cells' NWells come closer than the NWell space across it."""
    from zeroripple import array, kitcells
    s = library.make(library.cell("cml_filler"))
    bad = narrow_slice(library.cell("cml_filler").gds, "cml_filler", tmp_path / "cml_filler.gds",
                       s.width - s.f.site_w)
    gds = array.build_kit_neighbours(tmp_path / "ka.gds", {"cml_filler": bad}, kitcells.kit_gds())
    r = drc.run(gds, array.KIT_TOP, tmp_path / "drc")
    assert r["by_rule"].get("NW.b", 0) >= 1, r


# ------------------------------------------------------------------ damaged copies
@pytest.mark.parametrize("cell", ("cml_term50", "cml_decap"))
def test_metal1_spacing_cut_fails_drc(tmp_path, cell):
    """Two Metal1 boxes 20 nm closer than the rule, in the empty middle band."""
    bad = m1_pair_in_band(library.cell(cell).gds, cell, tmp_path / f"{cell}.gds")
    r = drc.run(bad, cell, tmp_path / "drc")
    assert r["by_rule"].get("M1.b", 0) >= 1, r
    assert result(kit.BUILD / cell / "drc.json")["errors"] == 0


def test_filler_short_bias_segment_fails_drc(tmp_path):
    cell = "cml_filler"
    bad = filler_bias_short(library.cell(cell).gds, tmp_path / f"{cell}.gds")
    r = drc.run(bad, cell, tmp_path / "drc")
    assert any(k.startswith("M3") for k in r["by_rule"]), r
    assert result(kit.BUILD / cell / "drc.json")["errors"] == 0


def test_filler_with_shorted_pins_fails_its_connectivity_check(tmp_path):
    cell = "cml_filler"
    bad = swap_labels(library.cell(cell).gds, cell, tmp_path / f"{cell}.gds", {"VDD": "VSS"})
    r = lvs.run(bad, library.cell(cell).cdl, cell, tmp_path / "lvs")
    r = lvs.deviceless_check(bad, library.cell(cell).cdl, cell, r)
    assert not r["clean"], r
    assert result(kit.BUILD / cell / "lvs.json")["clean"]


@pytest.fixture(scope="module")
def term_head_cut(tmp_path_factory):
    """cml_term50 with A_P's resistor head Metal1 cut, and its Magic extraction."""
    d = tmp_path_factory.mktemp("term50_head_cut")
    gds = term50_head_cut(library.cell("cml_term50").gds, d / "cml_term50.gds")
    return d, gds, extract.run(gds, "cml_term50", d / "pex")


def test_term50_head_cut_fails_lvs(term_head_cut):
    d, gds, _ = term_head_cut
    r = lvs.run(gds, library.cell("cml_term50").cdl, "cml_term50", d / "lvs")
    assert not r["clean"], r


def test_term50_head_cut_fails_resistance(term_head_cut):
    d, _, net = term_head_cut
    r = dc.term_resistance(net, "typ", out_dir=d / "dc")
    bad = term_failures(r, "typ")
    assert any(f.startswith("A_P") for f in bad), r
    # the intact pin of the same damaged copy still passes its own figure
    assert abs(r["A_N"] - R_TERM) <= TERM_TOL_TYP * R_TERM, r


@pytest.fixture(scope="module")
def decap_strap_cut(tmp_path_factory):
    """cml_decap with band 2's gates cut from their strap (floating), and its extraction."""
    d = tmp_path_factory.mktemp("decap_strap_cut")
    gds = decap_gate_strap_cut(library.cell("cml_decap").gds, d / "cml_decap.gds")
    return d, gds, extract.run(gds, "cml_decap", d / "pex")


def test_decap_strap_cut_fails_lvs(decap_strap_cut):
    d, gds, _ = decap_strap_cut
    r = lvs.run(gds, library.cell("cml_decap").cdl, "cml_decap", d / "lvs")
    assert not r["clean"], r


def test_decap_strap_cut_fails_capacitance_floor(decap_strap_cut):
    d, _, net = decap_strap_cut
    r = dc.decap_capacitance(net, "typ", out_dir=d / "dc")
    assert any(f.startswith("C ") for f in decap_failures(r)), r


def test_decap_channel_to_vdd_fails_leakage_ceiling(tmp_path):
    """One source/drain strip moved from VSS to VDD: the fingers beside it conduct."""
    gds = decap_channel_to_vdd(library.cell("cml_decap").gds, tmp_path / "cml_decap.gds")
    net = extract.run(gds, "cml_decap", tmp_path / "pex")
    r = dc.decap_capacitance(net, "typ", out_dir=tmp_path / "dc")
    assert any(f.startswith("leakage") for f in decap_failures(r)), r
