"""Level 8.5: cml_bias_replica, the tail bias from a replica half-circuit.

DRC and LVS from the flow's results; on the extracted netlists (replica_bench.py): the static
swing of a switched cml_buf_x1 biased by the replica spreads less over typ, slow and fast than
biased by cml_tail_mirror, within the stated bound, and holds the resistor corners the mirror
follows; the loop settles after a step of IREF and keeps the swing; a copy with the error
amplifier's inputs swapped (X onto M2's gates, VREF onto M1's: two Via2 moved, one Metal3 lane
cut and one extended) fails LVS, and extracted, its loop runs away and the swing check fails."""
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import result
from zeroripple import extract, gds as zgds, kit, lvs
from zeroripple import replica_bench as rb

CELL = "cml_bias_replica"
BUILD = kit.BUILD / CELL
PEX = BUILD / "pex" / f"{CELL}.pex.spice"
CDL = kit.REPO / "cells" / CELL / f"{CELL}.cdl"


def _slice():
    from zeroripple import library
    return library.make(library.cell(CELL))


def test_replica_drc_clean():
    r = result(BUILD / "drc.json")
    assert r["errors"] == 0, r["by_rule"]


def test_replica_lvs_clean():
    r = result(BUILD / "lvs.json")
    assert r["clean"], r


def test_cdl_hand_written():
    text = CDL.read_text()
    assert text.lstrip().startswith("*") and "Extracted" not in text
    assert not any(ln.startswith(("M$", "R$", "X$")) for ln in text.splitlines())


@pytest.fixture(scope="module")
def kit_spread(tmp_path_factory):
    if not PEX.exists():
        pytest.fail(f"{PEX} missing: run the flow (gds, drc, lvs, pex of {CELL}) first")
    return rb.swing_spread(PEX, list(kit.CORNERS), tmp_path_factory.mktemp("replica_kit"))


def test_spread_smaller_than_the_mirror_and_bounded(kit_spread):
    s = kit_spread
    rep, mir = s["spread_mv"]["replica"], s["spread_mv"]["mirror"]
    assert rep < mir, s["spread_mv"]
    assert rep <= rb.SPREAD_BOUND * 1e3, (rep, {c: v["swing"] for c, v in s["replica"].items()})
    assert rb.swing_ok(s), {c: (v["swing"], v["vbias_pp_end"]) for c, v in s["replica"].items()}


def test_replica_holds_the_resistor_corners(tmp_path):
    """A MOS corner with the other resistor corners (and the supply at the other end): the
    mirror's swing follows the resistor, the replica's does not."""
    s = rb.swing_spread(PEX, list(rb.CROSS_CORNERS) + ["typ"], tmp_path)
    assert rb.swing_ok(s), {c: v["swing"] for c, v in s["replica"].items()}
    assert s["spread_mv"]["replica"] * 4 < s["spread_mv"]["mirror"], s["spread_mv"]


def test_step_of_iref_settles_and_keeps_the_swing(tmp_path):
    """IREF +10 % with 36 cml_buf_x1 tails on the track (about the stated minimum track
    capacitance): VBIAS settles, nothing rings at the end, the swing moves far less than the
    10 % a mirror would pass on."""
    r = rb.step_response(PEX, tmp_path, "typ", n_tails=36)
    assert r["settled"] and r["settling_s"] < 50e-9 and r["ripple_end"] < 1e-3, r
    assert abs(r["swing_change"]) < 0.03 * rb.SWING, r


# ---------------------------------------------------------------- damaged copy: inputs swapped
def swap_amp_inputs(src: Path, dst: Path) -> Path:
    """X onto the M2 (VREF) gate lane and VREF onto the M1 (X) gate lane, in a GDS copy: the
    Via2 from VREF's column to its gate lane is moved down onto the X gate lane (which is cut
    between the two columns), and the VREF gate lane is extended west to the X column with a
    Via2 there."""
    s = _slice()
    (x_x, t_x), (x_v, t_v) = s.amp_inputs["X"], s.amp_inputs["VREF"]
    y_x, y_v = s.f.m3_track_y(t_x), s.f.m3_track_y(t_v)
    r = s.r
    ly = kdb.Layout()
    ly.read(str(src))
    c = ly.cell(CELL)
    m3, v2 = zgds.layer(ly, "Metal3"), zgds.layer(ly, "Via2")
    um = lambda v: round(v / ly.dbu)
    at = lambda x, y: [sh for sh in c.shapes(v2).each() if sh.bbox().contains(kdb.Point(um(x), um(y)))]
    vias = at(x_v, y_v)
    if len(vias) != 1 or len(at(x_x, y_x)) != 1 or at(x_v, y_x) or at(x_x, y_v):
        raise RuntimeError("the amplifier's input vias are not where the generator put them")
    box = vias[0].bbox()
    c.shapes(v2).erase(vias[0])
    c.shapes(v2).insert(box.moved(0, um(y_x - y_v)))                       # VREF -> X lane (M1 gates)
    c.shapes(v2).insert(box.moved(um(x_x - x_v), 0))                       # X -> VREF lane (M2 gates)
    hw = um(r.mx_w / 2)
    lanes = kdb.Region(c.shapes(m3)).merged()
    gap = kdb.Box(um(x_x + 0.5), um(y_x) - hw, um(x_v - 0.5), um(y_x) + hw)
    ext = kdb.Box(um(x_x - r.v2_w / 2 - r.v2_enc_hi), um(y_v) - hw, um(x_v), um(y_v) + hw)
    lanes = (lanes - kdb.Region(gap)) + kdb.Region(ext)
    c.shapes(m3).clear()
    c.shapes(m3).insert(lanes.merged())
    ly.write(str(dst))
    return dst


def test_swapped_inputs_fail_lvs_and_run_away(tmp_path):
    bad = swap_amp_inputs(BUILD / f"{CELL}.gds", tmp_path / f"{CELL}.gds")
    assert not lvs.run(bad, CDL, CELL, tmp_path / "lvs")["clean"]
    net = extract.run(bad, CELL, tmp_path / "pex")
    s = rb.swing_spread(net, ["typ"], tmp_path / "swing")
    sw = s["replica"]["typ"]
    assert not rb.swing_ok(s), sw
    assert abs(sw["swing"] - rb.SWING) > 5 * rb.SWING_TOL or sw["vbias_pp_end"] > 0.05, sw
    # the undamaged cell passes the same check
    assert result(BUILD / "lvs.json")["clean"]
    good = rb.swing_spread(PEX, ["typ"], tmp_path / "good")
    assert rb.swing_ok(good), good["replica"]
