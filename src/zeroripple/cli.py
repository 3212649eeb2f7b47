"""`python -m zeroripple STAGE [ARG]`: one stage per call (the Makefile runs them under make -j).
A dispatch table from the stage's name to a function that takes the command line's arguments,
resolves cell names and corners to records and corners (one clear error for an unknown one),
runs the stage (stages.py) and prints its result; each returns the exit status."""
from __future__ import annotations

import json
import sys
import time

from . import constraints, kit, library, results, stages, targets
from .kit import BUILD, REPO
from .record import CellError
from .results import FlowError
from .timing import TimingError

USAGE = ("usage: python -m zeroripple STAGE [ARG]\n"
         "  gds|drc|lvs|pex CELL            one cell: layout, the kit's DRC, the kit's LVS, Magic extraction\n"
         "  char|arcs|sweep|timing|dc|kit CORNER  benches at one corner (typ, slow, fast)\n"
         "  demo CORNER                     the 2:1 MUX demonstrator\n"
         "  array | kit_array               the abutment arrays, DRC\n"
         "  block                           the test block through ORFS, DRC, LVS, timed at every corner\n"
         "  link                            Phase 2: the TopMetal2 pair\n"
         "  resim                           one arc a cell against the committed Liberty\n"
         "  views [--check]                 write (or compare) the committed views\n"
         "  list [all|logic|stated|lef] | list --make   the library's cells (the Makefile's lists)\n"
         "  unmet                           the target rows the build does not meet\n"
         "  release                         tag a release; refused while a target row is not met")


def _record(args: list[str], stage: str):
    if not args:
        raise FlowError(f"{stage} needs a cell: one of {', '.join(library.CELLS)}")
    return library.cell(args[0])


def _corner(args: list[str]) -> str:
    corner = args[0] if args else "typ"
    if corner not in kit.CORNERS:
        raise FlowError(f"unknown corner '{corner}': one of {', '.join(kit.CORNERS)}")
    return corner


def run_gds(args):
    rec = _record(args, "gds")
    print(f"[gds] {rec.name}: {stages.stage_gds(rec)}")
    return 0


def run_drc(args):
    rec = _record(args, "drc")
    r = stages.stage_drc(rec)
    print(f"[drc] {rec.name}: {r['errors']} errors {r['by_rule'] or ''}")
    return 1 if r["errors"] else 0


def run_lvs(args):
    rec = _record(args, "lvs")
    r = stages.stage_lvs(rec)
    print(f"[lvs] {rec.name}: {'match' if r['clean'] else 'MISMATCH ' + json.dumps(r)}")
    return 0 if r["clean"] else 1


def run_pex(args):
    rec = _record(args, "pex")
    print(f"[pex] {rec.name}: {stages.stage_pex(rec)}")
    return 0


def run_char(args):
    corner = _corner(args)
    for c, m in stages.stage_char(corner).items():
        print(f"[char] {c} {corner}: swing {m['swing_settled']*1e3:.0f} mV, delay {m['delay_ps']:.1f} ps, "
              f"errors {m['bit_errors']}/{m['bits_checked']}, eye {m['eye_frac']:.2f}, ripple {m['ripple']:.3f}")
    return 0


def run_arcs(args):
    corner = _corner(args)
    for c, m in stages.stage_arcs(corner).items():
        print(f"[arcs] {c} {corner}: {len(m['arcs'])} arcs, "
              + ", ".join(f"{a['pin']}->{a['out']}{' (' + arcs_when(a) + ')' if a['when'] else ''} "
                          f"{arc_at(a, 'cell_rise', m) * 1e12:.1f}/{arc_at(a, 'cell_fall', m) * 1e12:.1f} ps"
                          for a in m["arcs"] if a["pin"].endswith("_P") or "_" not in a["pin"]))
    return 0


def arcs_when(a) -> str:
    return " ".join(f"{k}={v}" for k, v in a["when"].items())


def arc_at(a, table, m) -> float:
    """An arc's table value at the cell's bench load and the first input transition."""
    from .arcs import nominal_point
    i, j = nominal_point(m)
    return a[table][i][j]


def run_sweep(args):
    corner = _corner(args)
    for c, m in stages.stage_sweep(corner).items():
        print(f"[sweep] {c} {corner}: max {m['max_rate_gbps']} Gbit/s")
    return 0


def run_timing(args):
    corner = _corner(args)
    ps = lambda t: "none" if t is None else f"{t * 1e12:.1f}"
    for c, m in stages.stage_timing(corner).items():
        print(f"[timing] {c} {corner} at {ps(m['related_index'][0])} ps clock / data transition: set-up "
              f"D rise {ps(m['setup_rise'][0][0])} fall {ps(m['setup_fall'][0][0])} ps, hold D rise "
              f"{ps(m['hold_rise'][0][0])} fall {ps(m['hold_fall'][0][0])} ps; min pulse high "
              f"{ps(m['min_pulse_width_high'])} low {ps(m['min_pulse_width_low'])} ps; search resolution "
              f"{ps(m['resolution'])} ps, {len(m['related_index'])}x{len(m['constrained_index'])} tables, benches at "
              f"{ps(m['clock_period'])} ps" + (f"; divide-by-2 up to {m['max_toggle_ghz']:g} GHz" if "max_toggle_ghz" in m else ""))
    return 0


def run_dc(args):
    corner = _corner(args)
    for c, m in stages.stage_dc(corner).items():
        print(f"[dc] {c} {corner}: " + ("" if "ok" not in m else "ok " if m["ok"] else "FAIL ") +
              ", ".join(f"{k} {v:.4g}" for k, v in m.items() if isinstance(v, float)))
        if not m.get("ok", True):
            return 1
    return 0


def run_demo(args):
    corner = _corner(args)
    r = stages.stage_demo(corner)
    for rate, m in r["rates"].items():
        print(f"[demo] {corner} {rate} Gbit/s: errors {m['bit_errors']}/{m['bits_checked']}, "
              f"eye {m['eye_frac']:.2f}, swing {m['swing_settled'] * 1e3:.0f} mV, IDD p-p/mean {m['ripple']:.3f}")
    print(f"[demo] {corner}: max full rate {r['max_rate_gbps']:g} Gbit/s")
    return 0 if r["max_rate_gbps"] else 1


def run_kit(args):
    from . import kitcells
    corner = _corner(args)
    for c, d in kitcells.run_corner(corner).items():
        print(f"[kit] {c} {corner}: max {d['max_rate_gbps']:g} Gbit/s, p-p/mean " +
              ", ".join(f"{r} G {v['ripple']:.2f}" for r, v in d["rates"].items()))
    return 0


def run_views(args):
    ps = stages.stage_views(check_only="--check" in args)
    print(f"[views] {'checked' if '--check' in args else 'wrote'} {len(ps)} files")
    return 0


def run_block(args):
    from . import block
    try:
        r = block.run()
    except block.BlockError as e:
        raise FlowError(str(e))
    print(f"[block] {sum(r['masters'].values())} instances, DRC {r['drc']['errors']} errors "
          f"{r['drc']['by_rule'] or ''}, LVS {'match' if r['lvs']['clean'] else 'MISMATCH'}, "
          f"CML nets {r['cml_nets']} ({r['cml_nets_bad']} touched), rail mismatches "
          f"{r['slice_rail_mismatch']}, power {'connected' if r['power_connected'] else 'NOT connected'}")
    return 0 if r["ok"] else 1


def run_link(args):
    from . import interconnect
    rate = results.demo("typ")["max_rate_gbps"]      # the demonstrator's highest full rate
    r = interconnect.run(rate)
    ex = r["extraction"]
    for var, v in ex.items():
        print(f"[link] {var}: DRC " + ", ".join(f"{k} {d['errors']}" for k, d in v["drc"].items())
              + f"; C to ground {v['C_per_um']['P-gnd'] * 1e18:.1f} aF/um, between the rails "
              f"{v['C_per_um']['P-N'] * 1e18:.1f} aF/um, R {v['R_per_um'] * 1e3:.2f} mohm/um")
    for corner, sims in r["sims"].items():
        for var, m in sims.items():
            print(f"[link] {corner} {var}: delay {m['delay_ps']:.1f} ps, rise {m['rise_ps']:.1f} ps, "
                  f"eye {m['eye_frac']:.2f}, errors {m['rcv_bit_errors']}")
    print(f"[link] one-tenth wavelength at 40 GHz: {r['stack']['tenth_wavelength_um']['solved']:.0f} um")
    return 1 if any(d["errors"] for v in ex.values() for d in v["drc"].values()) else 0


def run_resim(args):
    import numpy as np
    from . import resim
    lib = (REPO / "lib" / kit.CORNERS[resim.CORNER]["liberty"]).read_text()
    res = resim.run(library.logic(), stages._fresh(BUILD / "resim"), lib)
    bad = resim.failures(lib, res)
    for c, m in res.items():
        print(f"[resim] {c} {m['pin']}->{m['out']}{' when ' + m['when'] if m['when'] else ''}: " + "; ".join(
            f"rise {np.mean(v['rise']):.1f} ps ({len(v['rise'])}), fall {np.mean(v['fall']):.1f} ps ({len(v['fall'])})"
            for k, v in m["edges"].items() if v["rise"] and v["fall"]))
    if bad:
        print("[resim] off the Liberty: " + "; ".join(bad))
        return 1
    return 0


def run_array(args):
    r = stages.stage_array()
    print(f"[array] DRC {r['errors']} errors {r['by_rule'] or ''}")
    return 1 if r["errors"] else 0


def run_kit_array(args):
    r = stages.stage_kit_array()
    print(f"[kit_array] DRC {r['errors']} errors {r['by_rule'] or ''}")
    return 1 if r["errors"] else 0


def run_list(args):
    """The library's cells, one list (names on one line), or every list as make variables."""
    if args and args[0] == "--make":
        print("# generated by `python -m zeroripple list --make` from src/zeroripple/library.py")
        for var, which in (("CELLS", "all"), ("LOGIC", "logic"), ("STATED", "stated")):
            print(f"{var} := {' '.join(library.listing(which))}")
        return 0
    print(" ".join(library.listing(args[0] if args else "all")))
    return 0


def run_unmet(args):
    try:
        rows = targets.evaluate()
    except targets.TargetError as e:
        # a run that stopped before its results: the committed list, said as such
        print(f"unmet: cannot compare the targets with this build ({e}); the committed list "
              f"{targets.UNMET.relative_to(REPO)}:")
        print(targets.UNMET.read_text().rstrip() if targets.UNMET.exists() else "(missing)")
        return 0
    print("\n".join(targets.unmet_lines(rows)))
    return 0


def run_release(args):
    v = targets.release(REPO, version=args[0] if args else None)
    print(f"[release] tagged v{v}")
    return 0


STAGES = {"gds": run_gds, "drc": run_drc, "lvs": run_lvs, "pex": run_pex, "char": run_char, "arcs": run_arcs, "sweep": run_sweep,
          "timing": run_timing, "dc": run_dc, "demo": run_demo, "kit": run_kit, "views": run_views,
          "block": run_block, "link": run_link, "resim": run_resim, "array": run_array,
          "kit_array": run_kit_array, "list": run_list, "unmet": run_unmet, "release": run_release}
ERRORS = (FlowError, CellError, kit.KitError, TimingError, targets.TargetError, targets.ReleaseError,
          constraints.SpecError)


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] in ("-h", "--help", "help"):
        print(USAGE)
        return 0 if argv else 2
    st, args = argv[0], argv[1:]
    t0 = time.monotonic()
    try:
        if st not in STAGES:
            raise FlowError(f"unknown stage '{st}'\n{USAGE}")
        rc = STAGES[st](args)
    except ERRORS as e:
        print(f"error: {e}", file=sys.stderr)
        rc = 2
    if st != "list":        # its output is a make include
        print(f"[{st}] {' '.join(args)}{' ' if args else ''}ended in {time.monotonic() - t0:.1f} s"
              + ("" if rc == 0 else f" (exit {rc})"))
    return rc
