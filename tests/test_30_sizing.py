"""Sizing: load resistor from the spec, saturation check at the slow corner."""
from dataclasses import replace

import pytest

from zeroripple import bench, kit, library, sizing
from zeroripple import topology as T
from zeroripple.spec import SliceSpec

# cells with their own device list (cml_dff is two cml_latch instances: sized as the latch;
# cml_tail_mirror is sized by sizing.size_mirror, tested below)
SIZED = sorted(c.name for c in library.cells() if c.topology.levels)


@pytest.mark.parametrize("cell", SIZED)
def test_size_resistor(cell):
    spec = library.cell(cell).spec
    s = sizing.size(spec, library.cell(cell).topology)
    assert s["r_load"] == pytest.approx(spec.r_load_ohm or spec.swing / spec.i_tail)
    # drawn length reproduces R within the length grid
    assert s["res_r_drawn"] == pytest.approx(s["r_load"], rel=0.01)
    m = kit.resistor_model(spec.load)
    n = s["res_segments"]
    grid = kit.tech().tech.grid * 1e-6
    assert s["res_l"] == pytest.approx((s["r_load"] / n - 2 * m["rz"] / spec.res_w) * (spec.res_w + m["dw"]) / m["rsh"], abs=grid)


@pytest.mark.parametrize("cell", SIZED)
def test_committed_cdl_follows_spec(cell):
    """The hand CDL has the devices the spec sizes (sizing.schematic)."""
    path = kit.REPO / "cells" / cell / f"{cell}.cdl"
    ports, devs = bench.parse_subckt(path, cell)
    gen = kit.BUILD / "test_tmp" / f"{cell}.cdl"
    gen.parent.mkdir(parents=True, exist_ok=True)
    gen.write_text(sizing.schematic(library.cell(cell)))
    gports, gdevs = bench.parse_subckt(gen, cell)
    assert ports == gports
    assert sorted(devs) == sorted(gdevs)


@pytest.mark.parametrize("cell", SIZED)
def test_library_specs_saturated_at_slow(cell):
    r = sizing.check_saturation(library.cell(cell), "slow")
    assert r["min_margin"] >= sizing.MARGIN
    # the tail (or a follower's current source) is among the checked devices
    assert "MT" in r["margins"] or "MIP" in r["margins"]
    if library.cell(cell).topology.follower:       # a follower: gain just below one
        assert 0.5 < r["gain"] < 1.0, r["gain"]
    else:
        assert r["gain"] >= 1.0, f"small-signal gain {r['gain']:.2f} < 1: a chain loses swing"


def test_sel2_without_level_shift_refused():
    spec = replace(library.cell("cml_sel2").spec, lower_shift=0.0)
    with pytest.raises(sizing.SaturationError, match=r"device (MS0|MS1|MT) .*Vds - Vdsat"):
        sizing.check_saturation(library.cell("cml_sel2"), "slow", spec=spec)


def test_too_large_swing_refused():
    spec = replace(library.cell("cml_buf_x1").spec, swing=0.5, r_load_ohm=None)
    with pytest.raises(sizing.SaturationError, match=r"cml_buf_x1 at slow: device M\w+ "):
        sizing.check_saturation(library.cell("cml_buf_x1"), "slow", spec=spec)


def test_unknown_topology_is_one_clear_error():
    """A topology the sizing does not size, or one the library does not know: one error naming
    the known ones, never another topology's devices or states."""
    with pytest.raises(sizing.SpecError, match="not sized by sizing.size: the sized ones are buf, ls"):
        sizing.size(SliceSpec(), T.TAP)
    with pytest.raises(T.TopologyError, match="topology 'mux4' unknown: the library has buf, ls"):
        T.get("mux4")
    with pytest.raises(bench.BenchError, match="no switched states .* the ones with them are buf"):
        bench.op_states(T.DFF)
    with pytest.raises(T.TopologyError, match="has no logic function"):
        T.model("tap", {})


@pytest.mark.parametrize("cell", [c for c in SIZED if not library.cell(c).topology.follower])
def test_recorded_load_is_the_solved_one(cell):
    """The library's r_load_ohm is what sizing.solve_load finds (swing at the mirrored current)."""
    spec = library.cell(cell).spec
    if spec.r_load_p_ohm:           # a rail per input state (cmos2cml)
        r_n, r_p = sizing.solve_loads(library.cell(cell))
        assert spec.r_load_ohm == pytest.approx(r_n, rel=0.01)
        assert spec.r_load_p_ohm == pytest.approx(r_p, rel=0.01)
        return
    r = sizing.solve_load(library.cell(cell))
    assert spec.r_load_ohm == pytest.approx(r, rel=0.01)
    if spec.out_shift:                  # a level-shifting buffer's shift resistor, solved with it
        assert spec.r_shift_ohm == pytest.approx(sizing.shift_for(spec, r), rel=0.01)


def test_one_stage_cannot_shift_to_the_select_level():
    """The reason for two level-shifting stages (docs/slice.md): one stage from the data level
    straight to the select level leaves its conducting input device in triode at slow."""
    spec = replace(library.cell("cml_buf_ls2").spec, in_shift=0.0, r_shift_ohm=None, r_load_ohm=None)
    with pytest.raises(sizing.SaturationError, match=r"device M[AB] "):
        sizing.check_saturation(library.cell("cml_buf_ls2"), "slow", spec=spec)


def test_mirror_cdl_follows_its_sizing():
    """cml_tail_mirror's hand CDL: the tail device as its diode, the filter of size_mirror."""
    spec = library.cell("cml_tail_mirror").spec
    sz = sizing.size_mirror(spec)
    _, devs = bench.parse_subckt(kit.REPO / "cells" / "cml_tail_mirror" / "cml_tail_mirror.cdl", "cml_tail_mirror")
    rf = [d for d in devs if d[0].startswith("RF")]
    assert len(rf) == sz["filter_segments"]
    assert all(float(d[3]["l"].rstrip("u")) == pytest.approx(sz["filter_l"] * 1e6) for d in rf)
    mref = next(d for d in devs if d[0] == "MREF")
    assert mref[3]["w"] == f"{spec.tail_w * 1e6:g}u" and mref[3]["ng"] == str(spec.tail_nf)
    assert sz["filter_r_drawn"] == pytest.approx(sizing.FILTER_OHM, rel=0.01)


def test_follower_output_impedance_near_paper_formula():
    """cml_sf's output impedance, measured (dV/dI at the output), against the paper's
    1/(gm+gds) of the follower's own operating point: the same order (body effect and the
    current source make the two differ)."""
    z = sizing.output_impedance(library.cell("cml_sf"))
    assert 0.5 < z["measured_ohm"] / z["paper_ohm"] < 1.5, z


def test_resistor_below_the_kit_minimum_length_refused():
    """A load whose rppd segment would be shorter than the kit's minimum length (Rppd.a/Rppd.e):
    one error naming the fix, before any layout is drawn. At the minimum length it passes, one
    grid step shorter it fails (cml_buf_x4's quarter load at x1's 0.5 um width is 0.48 um long)."""
    w = 0.5e-6
    grid = kit.tech().tech.grid * 1e-6
    lmin = kit.prim("Rppd").min_length * 1e-6
    r_min = sizing.res_value(lmin, w)
    assert sizing.res_length(r_min, w) == pytest.approx(lmin, abs=grid / 10)
    with pytest.raises(sizing.SpecError, match="below the kit's 0.50 um minimum length: widen res_w"):
        sizing.res_length(sizing.res_value(lmin - grid, w), w)
    x4 = library.cell("cml_buf_x4").spec
    with pytest.raises(sizing.SpecError, match="widen res_w"):
        sizing.size(replace(x4, res_w=w), library.cell("cml_buf_x4").topology)
    assert sizing.size(x4, library.cell("cml_buf_x4").topology)["res_l"] >= lmin
