"""The kit's KLayout LVS (run_lvs.py, deep mode) against a hand-written CDL, judged from the lvsdb.

run_lvs.py exits 0 even on a mismatch, so the verdict is read from the LVS database: the
cross-reference must report the circuits as matching, and every pin of the top cell must pair
with the schematic pin of the same name (a swap of two inputs of a symmetric graph otherwise
still "matches").
"""
from __future__ import annotations

import subprocess
from pathlib import Path

from . import kit


def run(gds: Path, cdl: Path, top: str, run_dir: Path) -> dict:
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for f in run_dir.glob(f"{top}.*"):
        f.unlink()
    deck = kit.kit_path("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    cmd = [kit.kit_python(), str(deck), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", f"--run_dir={run_dir}", "--run_mode=deep"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    (run_dir / "lvs.log").write_text(p.stdout + p.stderr)
    dbs = list(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise RuntimeError(f"LVS of {top} wrote no lvsdb (exit {p.returncode}); see {run_dir}/lvs.log")
    return verdict(dbs[0], top)


def verdict(lvsdb: Path, top: str) -> dict:
    import klayout.db as kdb
    db = kdb.LayoutVsSchematic()
    db.read(str(lvsdb))
    xref = db.xref()
    out = {"match": False, "pins_ok": False, "mismatched_pins": [], "status": None,
           "unmatched_nets": [], "unmatched_devices": 0}
    for a, b in [(c.first(), c.second()) for c in xref.each_circuit_pair()]:
        pass
    for cp in xref.each_circuit_pair():
        lay, sch = cp.first(), cp.second()
        name = (lay or sch).name
        if name.upper() != top.upper():
            continue
        st = xref.status(cp) if hasattr(xref, "status") else cp.status()
        out["status"] = str(st)
        out["match"] = st in (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
        bad = []
        for pp in xref.each_pin_pair(cp):
            a, b = pp.first(), pp.second()
            if a is None or b is None:
                bad.append(f"{a.name() if a else '-'}<->{b.name() if b else '-'}")
                continue
            an, bn = a.name().upper(), b.name().upper()
            if an != bn:
                bad.append(f"{a.name()}<->{b.name()}")
        for np_ in xref.each_net_pair(cp):
            if np_.status() not in (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning):
                a, b = np_.first(), np_.second()
                out["unmatched_nets"].append(f"{a.name if a else '-'}/{b.name if b else '-'}")
        for dp in xref.each_device_pair(cp):
            if dp.status() not in (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning):
                out["unmatched_devices"] += 1
        out["mismatched_pins"] = bad
        out["pins_ok"] = not bad
    out["clean"] = out["match"] and out["pins_ok"]
    return out
