"""PRBS7 benches on the hand CDL (schematic) netlists: bits, swing; a damaged sel2 must fail."""
import re

import pytest

from zeroripple import bench, kit, library, measure, ngspice

CELLS = [(library.cell(c), library.cell(c).cdl) for c in ("cml_buf_x1", "cml_sel2")]
RATES = (5.0,)
# bit-centre single-ended swing as a fraction of spec.swing (sel2's tail mirrors ~0.8-0.9 of
# i_tail because its tail Vds is lower than the bench's diode reference)
MIN_SWING = {"cml_buf_x1": 0.85, "cml_sel2": 0.85}


@pytest.fixture(scope="module", params=["typ", "slow"])
def corner_run(request, tmp_path_factory):
    corner = request.param
    out = tmp_path_factory.mktemp(f"sim_{corner}")
    paths = []
    for rate in RATES:
        paths += bench.write_benches(CELLS, corner, out, rate)
    ngspice.run_corner(paths, corner, out)
    return corner, out


@pytest.mark.parametrize("rate", RATES)
@pytest.mark.parametrize("cell", [c.name for c, _ in CELLS])
def test_bits_and_swing(corner_run, cell, rate):
    corner, out = corner_run
    m = measure.measure(cell, corner, out, rate)
    spec = library.cell(cell).spec
    assert m["bits_checked"] >= 120
    assert m["bit_errors"] == 0, m
    assert m["swing_settled"] >= MIN_SWING[cell] * spec.swing, m
    assert m["swing_diff_pp"] == pytest.approx(2 * m["swing_se"], rel=0.1)
    assert m["eye_frac"] > 0.1, m
    assert 0 < m["delay_ps"] < 1000 / rate, m
    assert m["i_tail"] == pytest.approx(spec.i_tail, rel=0.3), m
    assert m["idd_mean"] == pytest.approx(m["i_tail"], rel=0.02)
    assert 0 < m["ripple"] < 1.0


def _rewrite_ports(src, dst, fn):
    text = src.read_text()
    line = re.search(r"^\.SUBCKT .*$", text, re.M).group(0)
    dst.write_text(text.replace(line, fn(line)))
    return dst


def test_pins_connected_by_name(tmp_path):
    """Same circuit, ports in another order: still correct (as for Magic extractions)."""
    src = library.cell("cml_sel2").cdl
    def reorder(line):
        tok = line.split()
        return " ".join(tok[:2] + list(reversed(tok[2:])))
    net = _rewrite_ports(src, tmp_path / "cml_sel2.cdl", reorder)
    ngspice.run_corner(bench.write_benches([(library.cell("cml_sel2"), net)], "typ", tmp_path, 5.0), "typ", tmp_path)
    assert measure.measure("cml_sel2", "typ", tmp_path, 5.0)["bit_errors"] == 0


def test_swapped_data_inputs_fail(tmp_path):
    """D0 and D1 swapped inside the cell (the pins named D0_* drive the D1 pair): the
    function becomes Z = S ? D0 : D1 and must fail the bit check.

    (Swapping the names only in the .SUBCKT line changes nothing for a bench that connects
    by name, which is what test_pins_connected_by_name shows; the damage is in the body.)
    """
    src = library.cell("cml_sel2").cdl
    text = src.read_text()
    head, body = text.split(".ENDS")[0].split("\n.SUBCKT")[0], ".SUBCKT" + text.split(".SUBCKT", 1)[1]
    sub_line, rest = body.split("\n", 1)
    rest = re.sub(r"\bD([01])_", lambda m: f"D{1 - int(m.group(1))}_", rest)
    net = tmp_path / "cml_sel2.cdl"
    net.write_text(head + "\n" + sub_line + "\n" + rest)
    assert "M0A Z_N D1_P T0" in net.read_text()
    ngspice.run_corner(bench.write_benches([(library.cell("cml_sel2"), net)], "typ", tmp_path, 5.0), "typ", tmp_path)
    m = measure.measure("cml_sel2", "typ", tmp_path, 5.0)
    assert m["bit_errors"] > 20, m


def test_missing_pin_refused(tmp_path):
    src = library.cell("cml_buf_x1").cdl
    net = _rewrite_ports(src, tmp_path / "b.cdl", lambda l: l.replace(" VBIAS", " VB"))
    with pytest.raises(bench.BenchError, match="missing \\['VBIAS'\\]"):
        bench.write_benches([(library.cell("cml_buf_x1"), net)], "typ", tmp_path, 5.0)


def test_each_bench_gets_its_own_load(tmp_path):
    """Each bench drives its record's bench_load: cml_buf_x2 20 fF, cml_buf_x4 40 fF; a cell written
    after them in the same call keeps the default."""
    cells = [(library.cell(c), library.cell(c).cdl) for c in ("cml_buf_x2", "cml_buf_x4", "cml_sel2")]
    paths = bench.write_benches(cells, "typ", tmp_path, 5.0)
    loads = {p.name.split("_5g")[0]: re.search(r"^Cp z_p 0 (\S+)", p.read_text(), re.M).group(1) for p in paths}
    assert float(loads["cml_buf_x2"]) == pytest.approx(20e-15) == pytest.approx(library.cell("cml_buf_x2").bench_load)
    assert float(loads["cml_buf_x4"]) == pytest.approx(40e-15) == pytest.approx(library.cell("cml_buf_x4").bench_load)
    assert float(loads["cml_sel2"]) == pytest.approx(bench.CLOAD)
