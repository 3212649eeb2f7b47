"""Level 0.5: one written spec (flow/constraints.toml) of the corners and the block's constraints.

The committed SDC, flow/corners.tcl, flow/config.mk and every lib/*.lib are parsed on their own and
every value compared with the spec; a damaged copy of each kind (the period, an I/O delay, a
derate, a limit, two corners' RC sources swapped, the seed, two corners' Liberty files swapped)
must fail the same comparison. The corners' RC factors come from the kit's Magic deck and move
the way their names say; the extractions the benches use follow the spec's styles."""
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from zeroripple import constraints as cs
from zeroripple import extract, kit, library, results

REPO = kit.REPO
LIB = {k: REPO / "lib" / c["liberty"] for k, c in cs.corners().items()}


def _max_caps(corner: str) -> dict:
    """{cell: the max_capacitance its measured outputs must carry} (results.max_capacitance_pf)."""
    return {c.name: results.max_capacitance_pf(c, corner) for c in library.cells()
            if c.kind == "logic" or c.stated_test == "cml2cmos"}


# ------------------------------------------------------------------------------ the committed files
def test_sdc_keeps_the_spec():
    assert cs.sdc_faults(cs.SDC.read_text()) == []


def test_corners_tcl_keeps_the_spec():
    assert cs.corners_tcl_faults(cs.CORNERS_TCL.read_text()) == []


def test_config_mk_keeps_the_spec():
    assert cs.config_faults(cs.CONFIG_MK.read_text()) == []


@pytest.mark.parametrize("corner", list(cs.corners()))
def test_liberty_keeps_the_spec(corner):
    text = LIB[corner].read_text()
    assert cs.liberty_faults(text, corner, _max_caps(corner)) == []
    # every characterized cell's outputs carry the limits (the check above saw them)
    for cell in library.names(library.logic()):
        assert re.search(rf"cell \({cell}\) {{.*?max_capacitance : ", text, re.S), cell


def test_kit_corners_are_the_spec():
    """The benches' corners (kit.CORNERS, ngspice.lib_lines) are the spec's, not a second table."""
    spec = tomllib.loads(cs.SPEC.read_text())["corners"]
    assert list(kit.CORNERS) == list(spec)
    for k, c in spec.items():
        for key in ("mos", "res", "vdd", "temp"):
            assert kit.CORNERS[k][key] == c[key]
    from zeroripple import ngspice
    assert f" {spec['slow']['mos']}\n" in ngspice.lib_lines("slow")


# ------------------------------------------------------------------------------ damaged copies
def test_damaged_period_fails():
    bad = re.sub(r"^set clk_period (\S+)", lambda m: f"set clk_period {float(m.group(1)) * 1.01:g}",
                 cs.SDC.read_text(), flags=re.M)
    assert any("clock period" in f for f in cs.sdc_faults(bad))


def test_damaged_io_delay_fails():
    text = cs.SDC.read_text()
    io = cs.load()["io"]
    # one input taken out of the common delay and given its own, 10 ps later
    bad = text.replace(f"[get_ports {{{' '.join(io['inputs'])}}}]\nset_output_delay",
                       f"[get_ports {{{' '.join(io['inputs'][1:])}}}]\n"
                       f"set_input_delay {io['input_delay'] + 0.01:g} -clock clk [get_ports {{{io['inputs'][0]}}}]\n"
                       "set_output_delay", 1)
    assert bad != text
    assert any(f.startswith(f"input delay of {io['inputs'][0]}") for f in cs.sdc_faults(bad))
    bad = re.sub(r"^set_output_delay (\S+)", lambda m: f"set_output_delay {float(m.group(1)) - 0.01:g}",
                 text, flags=re.M)
    assert any(f.startswith("output delay of") for f in cs.sdc_faults(bad))


def test_damaged_spec_fails_against_the_committed_sdc(tmp_path):
    """The comparison runs both ways: a spec whose uncertainty moved no longer matches the SDC."""
    spec = tomllib.loads(cs.SPEC.read_text())
    spec["clock"]["uncertainty"] *= 1.01
    assert any("uncertainty" in f for f in cs.sdc_faults(cs.SDC.read_text(), spec))


@pytest.mark.parametrize("kind", ["early", "late"])
def test_damaged_derate_fails(kind):
    text = cs.CORNERS_TCL.read_text()
    bad = re.sub(rf"(dict set zr_corners slow .*derate_{kind} )([0-9.]+)",
                 lambda m: m.group(1) + f"{float(m.group(2)) + 0.01:.2f}", text)
    assert bad != text
    assert [f.split(":")[0] for f in cs.corners_tcl_faults(bad)] == [f"slow derate_{kind}"]


@pytest.mark.parametrize("key", ["res_factor", "cap_factor"])
@pytest.mark.parametrize("step", [1e-4, -1e-4])
def test_rc_factor_one_step_off_fails(key, step):
    """Each corner's RC factor one printed step (1e-4) off, up and down."""
    text = cs.CORNERS_TCL.read_text()
    bad = re.sub(rf"(dict set zr_corners slow .*{key} )([0-9.]+)", lambda m: m.group(1) + f"{float(m.group(2)) + step:.4f}",
                 text)
    assert bad != text and [f.split(":")[0] for f in cs.corners_tcl_faults(bad)] == [f"slow {key}"]


def test_limits_agree_with_their_reasons():
    """The spec's limits are the figures its comments derive them from: the transition limit one
    bit at the library's lowest table rate; the derates the re-simulation tolerance either way."""
    from zeroripple import resim
    lim = cs.load()["liberty"]
    bit_ns = 1.0 / min(library.cell(c).table_rate for c in library.names(library.logic()))
    assert lim["max_transition"] == pytest.approx(bit_ns) and lim["default_max_transition"] == pytest.approx(bit_ns)
    # the tables' transition index runs past the limit (test_60 checks it covers the outputs)
    assert max(lim["transition_index"]) > lim["max_transition"]
    for k, d in cs.load()["derate"].items():
        assert (d["early"], d["late"]) == pytest.approx((1 - resim.TOLERANCE, 1 + resim.TOLERANCE)), k


def test_rc_factors_match_an_extraction():
    """The block's capacitance factors (parsed from the kit's Magic deck) against another method:
    the total capacitance Magic extracts from the demonstrator row in each corner's style, over the
    nominal one, within 3 % (a swapped or doubled factor is 10-100 % off)."""
    def total_c(p):
        return sum(float(m.group(1)) for m in re.finditer(r"^C\S* \S+ \S+ ([0-9.]+)f", p.read_text(), re.M))
    base = library.cell(library.DEMO.name).pex
    typ = total_c(extract.at_corner(base, "typ"))
    for k, c in cs.corners().items():
        ratio = total_c(extract.at_corner(base, k)) / typ
        assert ratio == pytest.approx(cs.rc_factors(c["block_rc_variant"])[1], rel=0.03), (k, ratio)


def test_swapped_rc_sources_fail():
    """Two corners' RC sources swapped: slow's and fast's block RC in corners.tcl, and the
    extraction style named in their Liberty headers."""
    text = cs.CORNERS_TCL.read_text()
    lines = {m.group(1): m.group(0) for m in re.finditer(r"^dict set zr_corners (\S+) .*$", text, re.M)}

    def rc(line):
        return re.search(r"rc_variant \{[^}]*\} res_factor \S+ cap_factor \S+", line).group(0)
    bad = text.replace(lines["slow"], lines["slow"].replace(rc(lines["slow"]), rc(lines["fast"]))) \
              .replace(lines["fast"], lines["fast"].replace(rc(lines["fast"]), rc(lines["slow"])))
    faults = cs.corners_tcl_faults(bad)
    assert {f.split(":")[0] for f in faults} >= {"slow res_factor", "slow cap_factor", "fast res_factor",
                                                "fast cap_factor", "slow rc_variant", "fast rc_variant"}, faults
    slow, fast = LIB["slow"].read_text(), LIB["fast"].read_text()
    es, ef = (cs.corners()[k]["bench_extraction"] for k in ("slow", "fast"))
    assert any("bench_extraction" in f for f in cs.liberty_faults(slow.replace(es, ef), "slow"))
    assert any("bench_extraction" in f for f in cs.liberty_faults(fast.replace(ef, es), "fast"))


def test_swapped_corner_libraries_fail():
    text = cs.CONFIG_MK.read_text()
    slow, fast = (cs.corners()[k]["liberty"] for k in ("slow", "fast"))
    bad = text.replace(slow, "@").replace(fast, slow).replace("@", fast)
    faults = cs.config_faults(bad)
    assert any(f.startswith("ADDITIONAL_SLOW_LIBS") for f in faults) and \
        any(f.startswith("ADDITIONAL_FAST_LIBS") for f in faults)


def test_damaged_seed_fails():
    bad = re.sub(r"^export OR_SEED = (\d+)", lambda m: f"export OR_SEED = {int(m.group(1)) + 1}",
                 cs.CONFIG_MK.read_text(), flags=re.M)
    assert any(f.startswith("OR_SEED") for f in cs.config_faults(bad))


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_damaged_liberty_limits_fail(corner):
    text = LIB[corner].read_text()
    caps = _max_caps(corner)
    lim = cs.load()["liberty"]
    # the library default, one pin's max_transition, one pin's max_capacitance, the corner's VDD
    for old, new, what in (
            (f"default_max_transition : {lim['default_max_transition']:g} ;",
             f"default_max_transition : {lim['default_max_transition'] * 1.01:g} ;", "default_max_transition"),
            (f"max_transition : {lim['max_transition']:g} ;", f"max_transition : {lim['max_transition'] * 0.99:g} ;",
             "max_transition"),
            (f"max_capacitance : {caps['cml_buf_x1']:.5f} ;", f"max_capacitance : {caps['cml_buf_x1'] + 1e-5:.5f} ;",
             "max_capacitance"),
            (f"nom_voltage : {cs.corners()[corner]['vdd']:g} ;", f"nom_voltage : {cs.corners()[corner]['vdd'] + 0.01:g} ;",
             "nom_voltage"),
            # a threshold one percent off the spec's, above and below
            (f"input_threshold_pct_rise : {lim['delay_threshold_pct']:g} ;",
             f"input_threshold_pct_rise : {lim['delay_threshold_pct'] + 1:g} ;", "input_threshold_pct_rise"),
            (f"slew_lower_threshold_pct_fall : {lim['slew_lower_threshold_pct']:g} ;",
             f"slew_lower_threshold_pct_fall : {lim['slew_lower_threshold_pct'] - 1:g} ;", "slew_lower_threshold_pct_fall"),
            # a table's input-transition index and load index one printed step off the spec's
            (f'index_1 ("{lim["transition_index"][0]:.5f}', f'index_1 ("{lim["transition_index"][0] + 1e-5:.5f}',
             "index_1"),
            (f'index_2 ("{caps["cml_buf_x1"] * min(lim["load_index_of_bench_load"]) / max(lim["load_index_of_bench_load"]):.5f}',
             f'index_2 ("{caps["cml_buf_x1"] * min(lim["load_index_of_bench_load"]) / max(lim["load_index_of_bench_load"]) + 1e-5:.5f}',
             "index_2")):
        i = text.find(f"cell (cml_buf_x1)") if what in ("max_transition", "max_capacitance", "index_1", "index_2") else 0
        j = text.index(old, i)
        bad = text[:j] + new + text[j + len(old):]
        assert any(what in f for f in cs.liberty_faults(bad, corner, caps)), what


# ------------------------------------------------------------------------------ RC per corner
def test_rc_factors_from_the_kit():
    """The block's RC factors come from the kit's Magic deck: the high-R-high-C variant above 1 in
    both, the low-low one below, the nominal one 1; a variant the deck lacks is refused."""
    assert cs.rc_factors("") == (1.0, 1.0)
    r, c = cs.rc_factors("hrhc")
    assert 1.05 < r < 1.5 and 1.02 < c < 1.3
    r, c = cs.rc_factors("lrlc")
    assert 0.6 < r < 0.95 and 0.75 < c < 0.98
    with pytest.raises(cs.SpecError, match="nokit"):
        cs.rc_factors("nokit")


def test_each_corner_simulates_its_own_extraction():
    """Every extracted cell has one netlist per corner in the spec's style: the same devices, the
    capacitance ordered fast < typ < slow; a bench at a corner includes that corner's."""
    def total_c(p):
        return sum(float(m.group(1)) for m in re.finditer(r"^C\S* \S+ \S+ ([0-9.]+)f", p.read_text(), re.M))
    for cell in ("cml_buf_x1", "cml_dff", "cml_tail_mirror"):
        base = library.cell(cell).pex
        nets = {k: extract.at_corner(base, k) for k in kit.CORNERS}
        assert len(set(nets.values())) == 3
        devs = {k: re.findall(r"^X\S* .*$", p.read_text(), re.M) for k, p in nets.items()}
        assert devs["typ"] == devs["slow"] == devs["fast"]
        c = {k: total_c(p) for k, p in nets.items()}
        assert c["fast"] < c["typ"] < c["slow"], c
    from zeroripple import bench
    b = bench.write_prbs_bench(library.cell("cml_buf_x1"), library.cell("cml_buf_x1").pex, "slow", kit.BUILD / "t05", 2.5)
    assert f".include {extract.at_corner(library.cell('cml_buf_x1').pex, 'slow')}" in b.read_text()


def test_extraction_refuses_a_style_magic_lacks(tmp_path, monkeypatch):
    """A style Magic does not know leaves it in the one before: extract.run stops instead."""
    corners = {k: dict(v) for k, v in kit.CORNERS.items()}
    corners["slow"]["bench_extraction"] = "ngspice(nokit)"
    monkeypatch.setattr(kit, "CORNERS", corners)
    with pytest.raises(RuntimeError, match="styles"):
        extract.run(library.cell("cml_buf_x1").gds, "cml_buf_x1", tmp_path / "pex")


def test_magic_is_seeded_and_repeats(tmp_path):
    """Magic gets `random seed N` (the spec's) before anything else; two extractions of the same
    layout are the same netlist."""
    seed = cs.load()["seeds"]["magic"]
    a = extract.run(library.cell("cml_sel2").gds, "cml_sel2", tmp_path / "a")
    b = extract.run(library.cell("cml_sel2").gds, "cml_sel2", tmp_path / "b")
    script = (tmp_path / "a" / "extract.tcl").read_text().splitlines()
    assert script[0] == f"random seed {seed}"
    def content(p, root):
        """The netlist as a circuit: its lines, the capacitors as a multiset (Magic writes them
        in an order of its own from run to run, numbered in that order)."""
        caps, rest = [], []
        for ln in p.read_text().replace(str(root), "").splitlines():
            t = ln.split()
            if t and t[0].startswith("C") and len(t) == 4:
                caps.append((*sorted(t[1:3]), t[3]))
            else:
                rest.append(ln)
        return rest, sorted(caps)
    for k in kit.CORNERS:
        ca, cb = content(extract.corner_path(a, k), tmp_path / "a"), content(extract.corner_path(b, k), tmp_path / "b")
        assert ca == cb and len(ca[1]) > 50


def test_damaged_hold_margin_fails():
    bad = re.sub(r"^export HOLD_SLACK_MARGIN = (\S+)", lambda m: f"export HOLD_SLACK_MARGIN = {float(m.group(1)) - 0.01:g}",
                 cs.CONFIG_MK.read_text(), flags=re.M)
    assert [f.split(":")[0] for f in cs.config_faults(bad)] == ["HOLD_SLACK_MARGIN"]


def test_liberty_named_by_corner_as_the_kit_names_its_own():
    """One corner table: the library's Liberty file is named from the corner's supply and
    temperature as the kit names its own (zeroripple_fast_1p32V_m40C.lib), and the kit Liberty the
    spec names must be of that corner: a supply or a temperature one printed step off either way,
    or another corner's kit file, fails."""
    s = cs.load()
    got = {k: c["liberty"] for k, c in cs.corners(s).items()}
    assert got == {k: "zeroripple" + c["kit_liberty"].removeprefix("sg13g2_stdcell") for k, c in s["corners"].items()}
    assert got["fast"] == "zeroripple_fast_1p32V_m40C.lib" and all((REPO / "lib" / n).exists() for n in got.values())
    slow = s["corners"]["slow"]
    for key, val in (("vdd", slow["vdd"] + 0.01), ("vdd", slow["vdd"] - 0.01), ("temp", slow["temp"] + 1),
                     ("temp", slow["temp"] - 1), ("kit_liberty", s["corners"]["typ"]["kit_liberty"])):
        bad = dict(s, corners=dict(s["corners"], slow=dict(s["corners"]["slow"], **{key: val})))
        with pytest.raises(cs.SpecError, match="corner slow is slow_1p.*V_12.C .* name the kit's Liberty of that corner"):
            cs.corners(bad)


def test_thresholds_nest():
    """The spec's thresholds must nest (slew lower < delay < slew upper, inside 0..100 %): the
    written ones do; each pair made equal is refused, one percent apart again accepted."""
    lib = cs.load()["liberty"]
    d, lo, hi = cs.thresholds()
    assert 0 < lo < d < hi < 1
    spec = lambda **k: {"liberty": {**lib, **k}}
    for bad in (dict(slew_lower_threshold_pct=lib["delay_threshold_pct"]),
                dict(slew_upper_threshold_pct=lib["delay_threshold_pct"]),
                dict(slew_lower_threshold_pct=0), dict(slew_upper_threshold_pct=100)):
        with pytest.raises(cs.SpecError, match="do not nest"):
            cs.thresholds(spec(**bad))
    for good in (dict(slew_lower_threshold_pct=lib["delay_threshold_pct"] - 1),
                 dict(slew_upper_threshold_pct=lib["delay_threshold_pct"] + 1),
                 dict(slew_lower_threshold_pct=1), dict(slew_upper_threshold_pct=99)):
        assert cs.thresholds(spec(**good))
    # every bench's 0-100 % ramp is the transition over the slew thresholds' span
    assert cs.ramp(0.02e-9) == pytest.approx(0.02e-9 / (hi - lo))
