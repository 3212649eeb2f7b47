"""Bench netlist writer: transient PRBS7 benches and DC operating-point benches.

The device under test is connected BY PIN NAME: the .subckt line of whatever netlist is given
(hand CDL, or a Magic-extracted .spice with another port order) is parsed and the instance
line is built in that netlist's own port order. A CDL netlist (M-/R-lines, kit LVS
conventions) is translated to ngspice X-lines (the kit models are subcircuits).

Bench conventions (all benches):
  * supply: an ideal source `vdd` at the corner's VDD, then a 0 V source `Vidd` into the DUT's
    VDD pin (i(vidd) = IDD); the DUT's VSS pin goes to ground through a 0 V source `Viss`.
  * VBIAS: the library's cml_tail_mirror slice (bias_lines) fed its reference current into
    IREF; every tail has the same density, so it carries its spec's i_tail (x2: twice).
  * data (upper-level) inputs: common mode VDD - swing/2, single-ended amplitude = swing
    (high rail = VDD); select (lower-level) inputs of sel2 sit a further spec.lower_shift lower.
  * loads: cload (default 10 fF) from each output rail to ground.
  * PRBS stimuli: see prbs.py (20 ps linear 0-100 % edges, 3 ps after each bit boundary).
"""
from __future__ import annotations

import json
import re
from pathlib import Path

from . import extract, ngspice, prbs
from .topology import CLOCK, TOPOLOGIES, Topology

SETTLE_BITS = 8
EDGE = 20e-12
OFFSET = 3e-12
CLOAD = 10e-15

# inputs, outputs, the logic function and the clock conventions of each topology: topology.py


def clock_rise(topo: Topology) -> float:
    """Fraction of a bit from the data edge to the clock's rising edge on the bench."""
    if not topo.clocked:
        raise BenchError(f"topology '{topo.name}' has no clock: clocked ones are "
                         f"{', '.join(n for n, t in TOPOLOGIES.items() if t.clocked)}")
    return topo.clock_rise


class BenchError(ValueError):
    """A netlist the bench cannot connect; the message names the fix."""


# ---------------------------------------------------------------- netlist handling
def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        ln = raw.rstrip()
        if not ln.strip():
            continue
        if ln.lstrip().startswith("+") and out:
            out[-1] += " " + ln.lstrip()[1:]
        else:
            out.append(ln)
    return out


def parse_subckt(path, cell: str) -> tuple[list[str], list[tuple[str, list[str], str, dict]]]:
    """(ports, devices) of `.subckt cell` in `path`; devices = (name, nodes, model, params)."""
    text = Path(path).read_text()
    ports, devs, inside = None, [], False
    for ln in _logical_lines(text):
        s = ln.strip()
        if s.startswith("*") or s.startswith("$"):
            continue
        tok = s.split()
        key = tok[0].lower()
        if key == ".subckt" and len(tok) > 1 and tok[1].lower() == cell.lower():
            ports = [t for t in tok[2:] if "=" not in t and t.upper() != "PARAMS:"]
            inside = True
            continue
        if not inside:
            continue
        if key == ".ends":
            break
        words = [t for t in tok if "=" not in t]
        params = dict(t.split("=", 1) for t in tok if "=" in t)
        if key[0] in "mrx" and len(words) >= 2:
            devs.append((words[0], words[1:-1], words[-1], params))
    if ports is None:
        raise BenchError(f"no '.subckt {cell}' in {path}: give the netlist that defines the cell")
    return ports, devs


def to_spice(path, cell: str, folder: Path) -> Path:
    """An ngspice-ready copy of the netlist: CDL M-/R-lines become X-lines of the kit subckts."""
    src = Path(path)
    text = src.read_text()
    if not re.search(r"^\s*[MR]\S*\s.*\b(sg13_lv_nmos|rppd|rsil)\b", text, re.M | re.I):
        return src.resolve()              # already X-lines (e.g. Magic extraction)
    out = []
    for ln in _logical_lines(text):
        s = ln.strip()
        if s.startswith("*") or s.startswith("$"):
            out.append("* " + s)
            continue
        s = s.split("$")[0].rstrip()
        if s[:1].upper() in "MR" and re.search(r"\b(sg13_lv_nmos|rppd|rsil)\b", s, re.I):
            s = "X" + s
        out.append(s)
    folder.mkdir(parents=True, exist_ok=True)
    dst = folder / f"{cell}__{src.stem}_dut.spice"
    dst.write_text("\n".join(out) + "\n")
    return dst.resolve()


def _connect(ports: list[str], cell: str, topo: Topology, path) -> tuple[str, dict]:
    out = topo.output_stem
    ins = topo.bench_inputs
    need = {"VDD", "VSS", "VBIAS", out + "_P", out + "_N"}
    cmos = [p for p, (_, level) in ins.items() if level == "cmos"]
    for p in ins:
        need |= {p} if p in cmos else {p + "_P", p + "_N"}
    up = [p.upper() for p in ports]
    missing = sorted(need - set(up))
    extra = sorted(set(up) - need)
    if missing or extra:
        raise BenchError(f"{path}: .subckt {cell} ports {ports}: missing {missing}, unexpected {extra}; "
                         f"the {topo.name} bench connects by name to {sorted(need)}")
    # a single-ended CMOS input is driven on node <pin>_p (its _n node is a bench-only mirror)
    node = {p: {"VDD": "vdd_dut", "VSS": "vss_dut", out + "_P": "z_p", out + "_N": "z_n",
                **{c: c.lower() + "_p" for c in cmos}}.get(p.upper(), p.lower())
            for p in ports}
    return f"Xdut {' '.join(node[p] for p in ports)} {cell}", node


def _levels(spec, vdd: float) -> dict:
    """Common mode of each input level; 'cmos' is rail to rail (see _half)."""
    return {"upper": vdd - spec.swing / 2, "lower": vdd - spec.swing / 2 - spec.lower_shift, "cmos": vdd / 2,
            "in": vdd - spec.swing / 2 - spec.in_shift}


def _half(spec, level: str, vdd: float) -> float:
    """Half the single-ended amplitude of an input at `level`."""
    return vdd / 2 if level == "cmos" else spec.swing / 2


def _common(rec, netlist, corner, spec, run: Path, cload: float) -> tuple[Topology, str, list, dict]:
    cell, topology = rec.name, rec.topology
    c = ngspice.corner(corner)
    netlist = extract.at_corner(netlist, corner)        # the corner's own extraction style
    ports, devs = parse_subckt(netlist, cell)
    inst, node = _connect(ports, cell, topology, netlist)
    dut = to_spice(netlist, cell, run)
    head = [f"* zeroripple bench: {cell} ({topology.name}) corner {corner} netlist {Path(netlist).resolve()}",
            ngspice.lib_lines(corner).rstrip(),
            f".include {dut}",
            inst,
            f"vdd vdd 0 DC {c['vdd']:.4f}",
            "Vidd vdd vdd_dut DC 0",
            "Viss vss_dut 0 DC 0",
            *bias_lines(netlist, run, corner),
            f"Cp z_p 0 {cload:.4e}",
            f"Cn z_n 0 {cload:.4e}"]
    return topology, "\n".join(head), devs, c


def bias_lines(dut_netlist, run: Path, corner: str, copy: str = "", vbias: str = "vbias") -> list[str]:
    """VBIAS as a library user gets it: the library's bias slice (library.BIAS, cml_tail_mirror)
    fed by the reference current (its spec's i_tail) into IREF. An extracted DUT gets the
    extracted mirror (in the corner's extraction style), a schematic DUT the mirror's hand CDL.
    The mirror's VSS is ground itself (its current is not the DUT's). copy: a suffix that names
    one bias slice of several in a netlist (one per DUT copy), vbias the node it drives.
    Returns [.include, the slice's instance, its reference current]."""
    from .library import BIAS
    mirror = BIAS.name
    if str(dut_netlist).endswith(".pex.spice"):
        net = BIAS.pex
        if not net.exists():
            raise BenchError(f"{net} missing: extract the bias slice first (make pex)")
        net = extract.at_corner(net, corner)
    else:
        net = BIAS.cdl
    ports, _ = parse_subckt(net, mirror)
    node = {"IREF": f"iref{copy}", "VBIAS": vbias, "VDD": "vdd", "VSS": "0"}
    if sorted(p.upper() for p in ports) != sorted(node):
        raise BenchError(f"{net}: .subckt {mirror} ports {ports}, expected {sorted(node)}")
    path = to_spice(net, mirror, run)
    return [f".include {path}", f"Xbias{copy} {' '.join(node[p.upper()] for p in ports)} {mirror}",
            f"Iref{copy} 0 iref{copy} DC {BIAS.spec.i_tail:.6e}"]


def load_tag(cload: float) -> str:
    """The bench_name tag of a bench at another output load than the cell's own ('_c20f')."""
    return f"_c{cload * 1e15:g}f"


def bench_name(cell: str, rate_gbps: float, kind: str = "prbs", tag: str = "") -> str:
    """tag: a further bench of the same cell and rate (another load: load_tag)."""
    return f"{cell}_{rate_gbps:g}g{tag}_{kind}" if kind == "prbs" else f"{cell}_{kind}"


def write_prbs_bench(rec, netlist, corner, out_dir, rate_gbps, spec=None, cload=None,
                     nbits=None, streams_as: dict | None = None, tag: str = "", edge: float = EDGE) -> Path:
    """A cell's PRBS7 transient (rec: its record; spec, cload: other than its own).
    streams_as: another stream for an input's usual one ({'A': 'B'}: the input that takes
    stream A takes B), for a re-simulation with a stimulus of its own (resim.py); edge: the
    inputs' linear 0-100 % ramp."""
    spec = rec.spec if spec is None else spec
    cload = rec.bench_load if cload is None else cload
    cell = rec.name
    run = Path(out_dir) / corner
    run.mkdir(parents=True, exist_ok=True)
    topology, head, _, c = _common(rec, netlist, corner, spec, run, cload)
    T = 1e-9 / rate_gbps
    n = nbits or SETTLE_BITS + prbs.PERIOD
    lv = _levels(spec, c["vdd"])
    lines = [head]
    streams = {}
    ins = topology.bench_inputs
    for pin, (sname, level) in ins.items():
        sname = (streams_as or {}).get(sname, sname)
        streams[pin] = sname
        cm, h = lv[level], _half(spec, level, c["vdd"])
        if sname == CLOCK:          # half-bit phases, a quarter bit after the data edges
            bits, per, off = [1, 0] * n, T / 2, OFFSET + clock_rise(topology) * T
        else:
            bits, per, off = prbs.stream(sname, n), T, OFFSET
        lines.append(f"V{pin.lower()}p {pin.lower()}_p 0 " + prbs.pwl_text(prbs.pwl(bits, per, cm + h, cm - h, edge, off)))
        lines.append(f"V{pin.lower()}n {pin.lower()}_n 0 " + prbs.pwl_text(prbs.pwl(bits, per, cm - h, cm + h, edge, off)))
    name = bench_name(cell, rate_gbps, tag=tag)
    data = (run / f"{name}.dat").resolve()
    tstop = n * T
    tstep = 1e-12
    tmax = min(2e-12, T / 50)
    vecs = ["v(z_p)", "v(z_n)", "i(vidd)", "i(viss)", "v(vbias)"]
    vecs += [f"v({p.lower()}_p)" for p in ins] + [f"v({p.lower()}_n)" for p in ins]
    vecs += [f"i(v{p.lower()}p)" for p in ins]
    lines += [f".tran {tstep:.3e} {tstop:.6e} 0 {tmax:.3e}",
              f"* output: {data}",
              ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "run",
              f"linearize {' '.join(vecs)}",
              f"wrdata {data} {' '.join(vecs)}",
              ".endc", ".end"]
    path = run / f"{name}.cir"
    path.write_text(f"* {name}\n" + "\n".join(lines) + "\n")
    meta = dict(cell=cell, topology=topology.name, corner=corner, rate_gbps=rate_gbps, period=T,
                nbits=n, settle_bits=SETTLE_BITS, edge=edge, offset=OFFSET, edge_kind="linear 0-100%",
                streams=streams, swing=spec.swing,
                in_swing={p: 2 * _half(spec, lvl, c["vdd"]) for p, (_, lvl) in ins.items()}, i_tail=spec.i_tail, vdd=c["vdd"], cload=cload,
                netlist=str(Path(netlist).resolve()), data=str(data))
    (run / f"{name}.json").write_text(json.dumps(meta, indent=1))
    return path


def write_op_bench(rec, netlist, corner, out_dir, state: dict, tag: str, spec=None,
                   cload=None, diff: float | None = None, extra=()) -> Path:
    """DC operating point with inputs held: state maps input name -> +1/-1 (fully switched)
    or a small differential voltage via `diff` for the input(s) given as 0.

    Prints node voltages and, for every sg13_lv_nmos / rppd / rsil instance of the DUT, the
    PSP103 operating values vds, vdss (Vdsat), vgs, vth, ids, gm, gds to <tag>.op.txt.
    """
    spec = rec.spec if spec is None else spec
    cload = rec.bench_load if cload is None else cload
    run = Path(out_dir) / corner
    run.mkdir(parents=True, exist_ok=True)
    topology, head, devs, c = _common(rec, netlist, corner, spec, run, cload)
    lv = _levels(spec, c["vdd"])
    lines = [head]
    for pin, (_, level) in topology.bench_inputs.items():
        s = state.get(pin, 1)
        h = _half(spec, level, c["vdd"]) * s if s else (diff or 0.0) / 2
        cm = lv[level]
        if level == "cmos" and not s:       # small signal about the threshold, VREF, the
            cm = c["vdd"] - spec.ref_drop   # whole of `diff` on the one input node
            h = diff or 0.0
        lines.append(f"V{pin.lower()}p {pin.lower()}_p 0 DC {cm + h:.6f}")
        lines.append(f"V{pin.lower()}n {pin.lower()}_n 0 DC {cm - h:.6f}")
    lines += list(extra)
    data = (run / f"{tag}.op.txt").resolve()
    probes = ["v(z_p)", "v(z_n)", "v(vbias)", "i(vidd)", "i(viss)"]
    for name, nodes, mod, _ in devs:
        inst = name.lower() if name[0].lower() == "x" else "x" + name.lower()
        if mod.lower() == "sg13_lv_nmos":
            probes += [f"@n.xdut.{inst}.nsg13_lv_nmos[{p}]" for p in ("vds", "vdss", "vgs", "vth", "ids", "gm", "gds")]
    lines += [".op", f"* output: {data}", ".control", "op",
              f"print {' '.join(probes)} > {data}", ".endc", ".end"]
    path = run / f"{tag}.cir"
    path.write_text(f"* {tag}\n" + "\n".join(lines) + "\n")
    return path


def read_op(path) -> dict:
    """Parse `name = value` lines of an op print file."""
    out = {}
    for ln in Path(path).read_text().splitlines():
        m = re.match(r"\s*(\S+)\s*=\s*([-+0-9.eE]+)", ln)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def write_benches(cells, corner: str, out_dir, rate_gbps: float = 5.0) -> list[Path]:
    """PRBS7 transients for [(record, netlist_path), ...] at one corner and rate, each at its
    own bench load, into out_dir/<corner>/."""
    prbs.write_cases()
    return [write_prbs_bench(rec, netlist, corner, out_dir, rate_gbps) for rec, netlist in cells]


def write_op_benches(rec, netlist, corner: str, out_dir, spec=None) -> list[Path]:
    """The switched-state operating points of sizing.check_saturation (the topology's
    op_states) for one record, with its spec or another."""
    states = op_states(rec.topology)
    return [write_op_bench(rec, netlist, corner, out_dir, state, f"{rec.name}_op_{tag}", spec, None, diff)
            for tag, state, diff in states]


def op_states(topo: Topology) -> tuple:
    """(tag, state, diff): switched states for the saturation check, +-10 mV for the gain."""
    if not topo.op_states:
        raise BenchError(f"topology '{topo.name}' has no switched states for the saturation check: "
                         f"the ones with them are {', '.join(n for n, t in TOPOLOGIES.items() if t.op_states)}")
    return topo.op_states


# ---------------------------------------------------------------- clocked-cell timing benches
def clock_pwl(period: float, first_rise: float, t_stop: float, v_hi: float, v_lo: float,
              edge: float = EDGE) -> list[tuple[float, float]]:
    """A square clock, low at 0, rising (50 % crossing) at first_rise + k*period, falling half a
    period later; linear edges of `edge`."""
    import math
    pts = [(0.0, v_lo)]
    # every period whose rise comes before t_stop + period/2: a count, not a loop on time
    for k in range(max(0, math.ceil((t_stop - first_rise + period / 2) / period))):
        t = first_rise + k * period
        for a, b, at in ((v_lo, v_hi, t), (v_hi, v_lo, t + period / 2)):
            pts += [(at - edge / 2, a), (at + edge / 2, b)]
    return pts


def write_timing_bench(rec, netlist, corner, out_dir, name: str, period: float, first_rise: float,
                       t_stop: float, d_steps=None, feedback: bool = False, spec=None,
                       cload=None) -> Path:
    """A transient of a clocked cell (latch, dff) for set-up/hold and toggle measurements.

    d_steps: [(t50, bit), ...] the data input: bit of the first entry from 0 s, each later
    entry a linear step of EDGE centred on t50. feedback: the divide-by-2 instead: D_P wired to
    Q_N and D_N to Q_P (0 V sources), with a 100 ps, 50 uA kick into Q_P at the start to leave
    the symmetric operating point. Writes time, v(z_p), v(z_n), v(clk_p), v(clk_n) to
    <name>.dat."""
    spec = rec.spec if spec is None else spec
    cload = rec.bench_load if cload is None else cload
    if not rec.topology.clocked:
        raise BenchError(f"{rec.name} ({rec.topology.name}) has no clock: timing benches are for the clocked cells")
    run = Path(out_dir) / corner
    run.mkdir(parents=True, exist_ok=True)
    topology, head, _, c = _common(rec, netlist, corner, spec, run, cload)
    lv = _levels(spec, c["vdd"])
    h = spec.swing / 2
    lines = [head]
    ck = clock_pwl(period, first_rise, t_stop, lv["lower"] + h, lv["lower"] - h)
    lines.append("Vclkp clk_p 0 " + prbs.pwl_text(ck))
    lines.append("Vclkn clk_n 0 " + prbs.pwl_text(clock_pwl(period, first_rise, t_stop,
                                                            lv["lower"] - h, lv["lower"] + h)))
    if feedback:
        lines += ["Vfbp d_p z_n DC 0", "Vfbn d_n z_p DC 0",
                  "Ikick 0 z_p PULSE(0 50u 5p 5p 5p 100p 1)"]
    else:
        lvl = lambda b, sgn: lv["upper"] + sgn * (h if b else -h)
        for rail, sgn in (("p", 1), ("n", -1)):
            pts = [(0.0, lvl(d_steps[0][1], sgn))]
            for (t, b), (_, b0) in zip(d_steps[1:], d_steps[:-1]):
                pts += [(t - EDGE / 2, lvl(b0, sgn)), (t + EDGE / 2, lvl(b, sgn))]
            lines.append(f"Vd{rail} d_{rail} 0 " + prbs.pwl_text(pts))
    data = (run / f"{name}.dat").resolve()
    vecs = ["v(z_p)", "v(z_n)", "v(clk_p)", "v(clk_n)"]
    lines += [f".tran 1e-12 {t_stop:.6e} 0 {min(2e-12, period / 100):.3e}", f"* output: {data}",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
              f"linearize {' '.join(vecs)}", f"wrdata {data} {' '.join(vecs)}", ".endc", ".end"]
    path = run / f"{name}.cir"
    path.write_text(f"* {name}\n" + "\n".join(lines) + "\n")
    return path
