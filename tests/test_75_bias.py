"""Level 7: the bias. cml_tail_mirror's stated DC test at typ, slow and fast (bias_bench.py) on the
extracted mirror and an extracted cml_buf_x1; the user's planted faults: the mirror's gate
node cut (the bias collapses: the DC test and LVS fail) and the via from the bias track removed
in one slice (its tail is unbiased: the swing check of the extracted simulation fails)."""
import pytest

from conftest import result
from damage import remove_via2_at
from zeroripple import bench, extract, kit, library, lvs, measure, ngspice, stages
from zeroripple import bias_bench as bias

MIRROR = "cml_tail_mirror"


@pytest.mark.parametrize("corner", list(kit.CORNERS))
def test_mirror_dc(corner):
    r = result(kit.BUILD / "dc" / corner / f"{MIRROR}.json")
    assert r["ok"], r
    assert bias.CURRENT_BAND[0] <= r["ratio"] <= bias.CURRENT_BAND[1]


def test_mirror_gate_node_cut_collapses_the_bias(tmp_path):
    s = library.make(library.cell(MIRROR))
    bad = remove_via2_at(library.cell(MIRROR).gds, MIRROR, tmp_path / f"{MIRROR}.gds", s.filter_x, s.f.bias_y)
    assert not lvs.run(bad, library.cell(MIRROR).cdl, MIRROR, tmp_path / "lvs")["clean"]
    net = extract.run(bad, MIRROR, tmp_path / "pex")
    r = bias.check(net, library.cell(bias.LOAD).pex, ["typ"], tmp_path / "dc")["typ"]
    assert not r["ok"] and r["ratio"] < 0.5, r
    assert result(kit.BUILD / "dc" / "typ" / f"{MIRROR}.json")["ok"]


def test_slice_without_its_bias_via_loses_its_swing(tmp_path):
    """cml_buf_x1 with the Via2 from its tail strap to the bias track removed."""
    cell = "cml_buf_x1"
    s = library.make(library.cell(cell))
    bad = remove_via2_at(library.cell(cell).gds, cell, tmp_path / f"{cell}.gds", s.mt.strap_x, s.f.bias_y)
    net = extract.run(bad, cell, tmp_path / "pex")
    paths = bench.write_benches([(library.cell(cell), net)], "typ", tmp_path, library.cell(cell).table_rate)
    ngspice.run_corner(paths, "typ", tmp_path)
    m = measure.measure(cell, "typ", tmp_path, library.cell(cell).table_rate)
    from test_50_extracted import MIN_SWING
    assert m["swing_settled"] < MIN_SWING * stages.stated_swing(library.cell(cell), "typ"), m["swing_settled"]
    good = result(kit.BUILD / "char" / "pex" / "typ" / f"{cell}.result.json")
    assert good["swing_settled"] >= MIN_SWING * stages.stated_swing(library.cell(cell), "typ")
