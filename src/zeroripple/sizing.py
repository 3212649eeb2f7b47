"""Sizing of a current-mode slice from its spec, and the saturation check in ngspice.

size(): R_load = swing / I_tail; resistor drawn length from the kit's sheet resistance and end
resistance (kit.resistor_model, res_typ):
    R = rsh * L / (W + dw) + 2 * rz / W      ->  L = (R - 2 rz / W) * (W + dw) / rsh
(the kit's rppd subckt: weff = w + dw, end resistance rz = rzspec / w at each of the two ends).

check_saturation(): ngspice .op of the schematic (or a given netlist) with the inputs held in
each switched state; every NMOS that carries at least CARRY_FRACTION of the tail current
must have Vds - Vdsat >= MARGIN, with Vdsat the PSP103 operating value `vdss`
(@n.xdut.<inst>.nsg13_lv_nmos[vdss]). Devices carrying (almost) no current are off and not
in the current path, so their Vds - Vdsat does not matter.
"""
from __future__ import annotations

import shutil
import tempfile
from pathlib import Path

from dataclasses import replace

from . import bench, kit, ngspice
from . import topology as T
from .drawing import max_load_length
from .spec import SliceSpec, SpecError, um
from .topology import Topology

MARGIN = 0.050          # V, required Vds - Vdsat of every conducting stack device
CARRY_FRACTION = 0.10   # of i_tail: below this a device counts as off


class SaturationError(SpecError):
    """A spec whose stack devices leave saturation; the message names the device."""


def _grid() -> float:
    """The kit's drawing grid [m] (drawn lengths are on it)."""
    return kit.tech().tech.grid * 1e-6


def _topo(topo: Topology) -> Topology:
    """The topology a cell is sized as (the dff: two latches, sized, checked and solved as the
    latch); one clear error for a topology the sizing does not know."""
    if topo.sized_as and topo.sized_as in T.TOPOLOGIES and T.TOPOLOGIES[topo.sized_as].levels:
        topo = T.TOPOLOGIES[topo.sized_as]
    if not topo.levels:
        raise SpecError(f"topology '{topo.name}' is not sized by sizing.size: the sized ones are "
                        f"{', '.join(n for n, t in T.TOPOLOGIES.items() if t.levels)}")
    return topo


def _sized(rec, spec=None):
    """The record as the sizing benches see it: its sized topology, its spec or another."""
    return replace(rec, topology=_topo(rec.topology), spec=rec.spec if spec is None else spec)


def res_length(r: float, w: float, load: str = "rppd", corner: str = "res_typ") -> float:
    m = kit.resistor_model(load, corner)
    body = r - 2 * m["rz"] / w
    if body <= 0:
        raise SpecError(f"load {r:.0f} ohm is below the two end resistances of a {w*1e6:.2f} um "
                        f"{load} ({2*m['rz']/w:.0f} ohm): raise the swing or lower i_tail, or widen res_w")
    l = round(body * (w + m["dw"]) / m["rsh"] / _grid()) * _grid()
    lmin = kit.prim(load.capitalize()).min_length * 1e-6
    if l < lmin - 1e-12:
        raise SpecError(f"load {r:.1f} ohm is a {l*1e6:.3f} um long {load} at w={w*1e6:.2f} um, below the kit's "
                        f"{lmin*1e6:.2f} um minimum length: widen res_w (a wider resistor is longer for the same R)")
    return l


def res_value(l: float, w: float, load: str = "rppd", corner: str = "res_typ") -> float:
    m = kit.resistor_model(load, corner)
    return m["rsh"] * l / (w + m["dw"]) + 2 * m["rz"] / w


def _max_segment(spec: SliceSpec) -> float:
    """The longest segment [m] of the spec's resistor the frame's resistor band holds."""
    return max_load_length(spec.load, um(spec.res_w)) * 1e-6


def segments(r: float, w: float, load: str, max_l: float) -> tuple[int, float]:
    """Fewest series segments of one load that each fit max_l [m]: (n, drawn length of each)."""
    for n in range(1, 9):
        l = res_length(r / n, w, load)
        if l <= max_l + 1e-12:
            return n, l
    raise SpecError(f"load {r:.0f} ohm needs more than 8 segments of {load} w={w*1e6:.2f} um in the "
                    f"slice: lower the load (raise i_tail or lower the swing) or narrow res_w")


def size(spec: SliceSpec, topology: Topology) -> dict:
    """Load resistor and the per-level voltage budget (nominal VDD) of a slice.

    A load longer than the slice's resistor band holds is drawn as n equal series segments
    (each with its own two ends), so each segment is sized for R/n."""
    topology = _topo(topology)
    r = spec.r_load
    nseg, l = segments(r, spec.res_w, spec.load, _max_segment(spec))
    vdd = spec.vdd
    budget = {"vdd": vdd,
              "load_drop": spec.swing,
              "out_low": vdd - spec.swing,
              "data_in_cm": vdd - spec.swing / 2,
              "data_in_high": vdd}
    if topology is T.SEL2:
        budget.update(select_in_cm=vdd - spec.swing / 2 - spec.lower_shift,
                      select_in_high=vdd - spec.lower_shift)
    # What is left for the switching device(s) and the tail below the lowest output: the
    # stack must fit Vdsat + margin per level in it (checked in ngspice by check_saturation).
    budget["below_outputs"] = vdd - spec.swing
    budget["levels"] = topology.levels
    if spec.ref_w:
        # the reference branch: its sink carries i_tail in the ratio of the widths
        r_ref = spec.ref_drop / (spec.i_tail * spec.ref_w / spec.tail_w)
        nref, lref = segments(r_ref, spec.res_w, spec.load,
                              _max_segment(spec))
        budget.update(ref_r=r_ref, ref_segments=nref, ref_l=lref)
    if spec.out_shift:
        # the shift resistor: its drop moves both output levels (and the output common mode)
        nsh, lsh = segments(spec.r_shift, spec.res_w, spec.load,
                            _max_segment(spec))
        budget.update(out_high=vdd - spec.out_shift, out_low=vdd - spec.out_shift - spec.swing,
                      data_in_cm=vdd - spec.swing / 2 - spec.in_shift, shift_r=spec.r_shift,
                      shift_segments=nsh, shift_l=lsh)
        budget["below_outputs"] = vdd - spec.out_shift - spec.swing
    nseg_p, l_p = nseg, l
    if spec.r_load_p_ohm:
        nseg_p, l_p = segments(spec.r_load_p_ohm, spec.res_w, spec.load,
                               _max_segment(spec))
    return {"topology": topology.name, "i_tail": spec.i_tail, "swing": spec.swing,
            "r_load": r, "res_w": spec.res_w, "res_l": l, "res_segments": nseg,
            "res_l_p": l_p, "res_segments_p": nseg_p,
            "res_r_drawn": nseg * res_value(l, spec.res_w, spec.load),
            "load": spec.load, "supply": vdd, "idd_nominal": spec.i_tail, "budget": budget}


FILTER_OHM = 5000.0     # cml_tail_mirror gate-node filter: with its ~0.1 pF MOS capacitor (and the
                        # tails on the track) a corner below ~300 MHz between diode and track


def size_mirror(spec: SliceSpec, r_filter: float = FILTER_OHM) -> dict:
    """cml_tail_mirror: the diode is the tail device of the spec (the library's one tail
    density), the filter resistor r_filter in as few series segments as the top band holds."""
    n, l = segments(r_filter, spec.res_w, spec.load, _max_segment(spec))
    return {"topology": "mirror", "res_l": 0.0, "res_segments": 0, "filter_segments": n, "filter_l": l,
            "filter_r_drawn": n * res_value(l, spec.res_w, spec.load), "i_ref": spec.i_tail}


def _m(name, d, g, s, w, l, nf):
    return f"{name} {d} {g} {s} VSS sg13_lv_nmos w={w*1e6:.4g}u l={l*1e6:.4g}u ng={nf} m=1"


def output_impedance(rec, corner: str = "typ", di: float = 1e-6) -> dict:
    """A follower's output impedance two ways, at `corner` on the schematic: measured, dV/dI
    with +-di pulled from Z_P; and the paper's 1/(gm+gds) from the follower's own op point."""
    rec = _sized(rec)
    cell, spec = rec.name, rec.spec
    tmp = Path(tempfile.mkdtemp(prefix="zr_zout_"))
    try:
        net = tmp / f"{cell}.cdl"
        net.write_text(schematic(rec))
        paths = [bench.write_op_bench(rec, net, corner, tmp, {"A": 1}, f"{cell}_zout_{k}", spec,
                                      extra=[f"Izout z_p 0 DC {sgn * di:.3e}"])
                 for k, sgn in (("p", 1), ("n", -1))]
        ngspice.run_corner(paths, corner, tmp)
        op = {k: bench.read_op(tmp / corner / f"{cell}_zout_{k}.op.txt") for k in ("p", "n")}
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    measured = (op["n"]["v(z_p)"] - op["p"]["v(z_p)"]) / (2 * di)
    key = lambda p: op["p"][f"@n.xdut.xmfp.nsg13_lv_nmos[{p}]"]
    return {"measured_ohm": measured, "paper_ohm": 1.0 / (key("gm") + key("gds")),
            "gm": key("gm"), "gds": key("gds")}


def schematic(rec, spec: SliceSpec | None = None) -> str:
    """The CDL device list a record's spec (or another) sizes: the same devices, names and pins
    as its hand CDL (cells/<cell>/<cell>.cdl)."""
    topology = _topo(rec.topology)
    spec = rec.spec if spec is None else spec
    sz = size(spec, topology)
    rw, rl = spec.res_w * 1e6, sz["res_l"] * 1e6
    out_n, out_p = [f"{topology.output_stem}_{r}" for r in "NP"]
    lines = [f".SUBCKT {rec.name} {' '.join(rec.topology.ports)}"]
    for name, d, g, s_, kind in topology.devices:
        w, l, nf = spec.size(kind)
        lines.append(_m(name, d, g, s_, w, l, nf))
    if topology.follower:
        return "\n".join(lines + [".ENDS"]) + "\n"
    lines.append(_m("MT", "TAIL", "VBIAS", "VSS", spec.tail_w, spec.tail_l, spec.tail_nf))
    head = "VLS" if spec.out_shift else "VDD"      # the loads' top node
    chains = [("RA", out_n, sz["res_segments"], rl, head),
              ("RB", out_p, sz["res_segments_p"], sz["res_l_p"] * 1e6, head)]
    b = sz["budget"]
    if spec.ref_w:
        chains.append(("RC", "VREF", b["ref_segments"], b["ref_l"] * 1e6, "VDD"))
    if spec.out_shift:
        chains.append(("RS", "VLS", b["shift_segments"], b["shift_l"] * 1e6, "VDD"))
    for nm, out, n, length, top in chains:
        nodes = [top] + [f"{nm}_{i}" for i in range(1, n)] + [out]
        for i in range(n):
            name = nm if n == 1 else f"{nm}{i + 1}"
            lines.append(f"{name} {nodes[i]} {nodes[i + 1]} VSS {spec.load} w={rw:.4g}u l={length:.4g}u m=1 b=0")
    return "\n".join(lines + [".ENDS"]) + "\n"


def check_saturation(rec, corner: str = "slow", netlist=None, margin: float = MARGIN,
                     spec: SliceSpec | None = None) -> dict:
    """ngspice .op at `corner` in every switched input state; raise SaturationError naming
    the worst device when a conducting stack device has Vds - Vdsat < margin.

    Returns {'margins': {device: min Vds-Vdsat over states where it conducts [V]},
             'worst': (device, state, margin), 'gain': small-signal differential gain,
             'ops': {state: raw op values}}.
    Runs in a temporary folder; nothing is written in the repository.
    """
    rec = _sized(rec, spec)
    cell, spec, topology = rec.name, rec.spec, rec.topology
    tmp = Path(tempfile.mkdtemp(prefix="zr_sat_"))
    try:
        if netlist is None:
            netlist = tmp / f"{cell}.cdl"
            netlist.write_text(schematic(rec))
        paths = bench.write_op_benches(rec, netlist, corner, tmp)
        ngspice.run_corner(paths, corner, tmp)
        _, devs = bench.parse_subckt(netlist, cell)
        ops = {tag: bench.read_op(tmp / corner / f"{cell}_op_{tag}.op.txt")
               for tag, _, _ in bench.op_states(topology)}
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    margins, worst = {}, None
    for name, _, mod, _ in devs:
        if mod.lower() != "sg13_lv_nmos":
            continue
        inst = name.lower() if name[0].lower() == "x" else "x" + name.lower()
        key = lambda p: f"@n.xdut.{inst}.nsg13_lv_nmos[{p}]"
        for tag, _, diff in bench.op_states(topology):
            if diff is not None:
                continue
            op = ops[tag]
            if op[key("ids")] < CARRY_FRACTION * spec.i_tail:
                continue
            m = op[key("vds")] - op[key("vdss")]
            margins[name] = min(margins.get(name, m), m)
            if worst is None or m < worst[2]:
                worst = (name, tag, m, op[key("vds")], op[key("vdss")])
    gain = abs(ops["gp"]["v(z_p)"] - ops["gp"]["v(z_n)"] - ops["gn"]["v(z_p)"] + ops["gn"]["v(z_n)"]) / 0.02
    if worst is None:
        raise SaturationError(f"{cell} at {corner}: no device carries the tail current; check the netlist")
    if worst[2] < margin:
        name, tag, m, vds, vdss = worst
        raise SaturationError(
            f"{cell} at {corner}: device {name} (state {tag}) Vds - Vdsat = {m*1e3:.0f} mV "
            f"(Vds {vds:.3f} V, Vdsat {vdss:.3f} V) < {margin*1e3:.0f} mV margin: lower the swing, "
            f"widen the devices, or (sel2) change lower_shift")
    return {"corner": corner, "margins": margins, "worst": worst[:3], "gain": gain,
            "min_margin": worst[2], "ops": ops}


def _tail_current(rec, spec: SliceSpec, corner: str, state: str) -> float:
    """The tail's drain current [A] in the switched input `state` (bench.op_states), on the
    schematic the spec sizes."""
    cell = rec.name
    tmp = Path(tempfile.mkdtemp(prefix="zr_solve_"))
    try:
        net = tmp / f"{cell}.cdl"
        net.write_text(schematic(rec, spec))
        paths = bench.write_op_benches(rec, net, corner, tmp, spec)
        ngspice.run_corner(paths, corner, tmp)
        op = bench.read_op(tmp / corner / f"{cell}_op_{state}.op.txt")
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    return op["@n.xdut.xmt.nsg13_lv_nmos[ids]"]


def solve_load(rec, corner: str = "typ", iterations: int = 3, spec: SliceSpec | None = None) -> float:
    """The load R [ohm] that gives spec.swing at the tail current the bias mirror delivers in
    the real stack at `corner` (its Vds differs from the reference's): R = swing / I_tail(op),
    iterated because the tail's Vds moves a little with R."""
    rec = _sized(rec, spec)
    spec = rec.spec
    r = spec.swing / spec.i_tail
    state = bench.op_states(rec.topology)[0][0]
    for _ in range(iterations):
        sp = replace(spec, r_load_ohm=r, r_shift_ohm=shift_for(spec, r) or None)
        r = spec.swing / _tail_current(rec, sp, corner, state)
    return r


def shift_for(spec: SliceSpec, r_load: float) -> float:
    """A level-shifting buffer's shift resistor for a solved load: it carries the same tail
    current as the two loads together, so out_shift / swing of the load (0: no shift)."""
    return spec.out_shift * r_load / spec.swing


def solve_loads(rec, corner: str = "typ", spec: SliceSpec | None = None) -> tuple[float, float]:
    """(R of the _N rail, R of the _P rail) for a cell whose two input states bias the tail
    differently (cmos2cml): each rail's load for the tail current of the state that pulls it
    down (A high pulls Z_N, A low Z_P)."""
    rec = _sized(rec, spec)
    spec = rec.spec
    r_n = solve_load(rec, corner)
    r_p = r_n
    state = bench.op_states(rec.topology)[1][0]
    for _ in range(3):
        sp = replace(spec, r_load_ohm=r_n, r_load_p_ohm=r_p)
        r_p = spec.swing / _tail_current(rec, sp, corner, state)
    return r_n, r_p
