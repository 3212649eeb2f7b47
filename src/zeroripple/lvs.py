"""The kit's KLayout LVS (run_lvs.py, deep mode) against a hand-written CDL, judged from the lvsdb.

run_lvs.py exits 0 even on a mismatch, so the verdict is read from the LVS database: the
cross-reference must report the circuits as matching, and every pin of the top cell must pair
with the schematic pin of the same name (a swap of two inputs of a symmetric graph otherwise
still "matches"). A hierarchical cell (cml_dff holds two cml_latch) matches only when every
circuit pair of the cross-reference matches, not the top alone.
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
           "unmatched_nets": [], "unmatched_devices": 0, "unmatched_circuits": []}
    good = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
    for cp in xref.each_circuit_pair():
        lay, sch = cp.first(), cp.second()
        name = (lay or sch).name
        if name.upper() != top.upper():
            st = xref.status(cp) if hasattr(xref, "status") else cp.status()
            if st not in good:
                out["unmatched_circuits"].append(f"{lay.name if lay else '-'}/{sch.name if sch else '-'}: {st}")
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
    out["clean"] = out["match"] and out["pins_ok"] and not out["unmatched_circuits"]
    return out


def cdl_devices(cdl: Path) -> int:
    """Device lines (M/R/C/X/Q/D) in the hand CDL."""
    n = 0
    for ln in Path(cdl).read_text().splitlines():
        s = ln.strip()
        if s and s[0].upper() in "MRCXQD" and not s.startswith("*"):
            n += 1
    return n


def deviceless_check(gds: Path, cdl: Path, top: str, kit_result: dict) -> dict:
    """For a slice without devices (tap, filler): the kit's LVS compares two empty circuits,
    so its 'match' says nothing. Stated check instead: the kit's extraction found no device,
    the hand CDL has none, and Activ-Cont-Metal1-Via1-Metal2-Via2-Metal3 connectivity gives
    every pin label (Metal1 rails, the Metal3 bias track) its own net (no two pins shorted)
    with one net per pin name."""
    import klayout.db as kdb
    from .gds import layer
    ly = kdb.Layout()
    ly.read(str(gds))
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, ly.cell(top), []))
    act = l2n.make_layer(layer(ly, "Activ"), "activ")
    cont = l2n.make_layer(layer(ly, "Cont"), "cont")
    m1 = l2n.make_layer(layer(ly, "Metal1"), "m1")
    lbl = l2n.make_text_layer(layer(ly, "Metal1.pin", text=True), "m1_lbl")
    v1 = l2n.make_layer(layer(ly, "Via1"), "v1")
    m2 = l2n.make_layer(layer(ly, "Metal2"), "m2")
    v2 = l2n.make_layer(layer(ly, "Via2"), "v2")
    m3 = l2n.make_layer(layer(ly, "Metal3"), "m3")
    lbl3 = l2n.make_text_layer(layer(ly, "Metal3.pin", text=True), "m3_lbl")
    for lay in (act, cont, m1, v1, m2, v2, m3):
        l2n.connect(lay)
    for a, b in ((act, cont), (cont, m1), (m1, v1), (v1, m2), (m2, v2), (v2, m3)):
        l2n.connect(a, b)
    l2n.connect(m1, lbl)
    l2n.connect(m3, lbl3)
    l2n.extract_netlist()
    nets: dict[str, set] = {}
    for c in l2n.netlist().each_circuit():
        for net in c.each_net():
            for name in net.name.split(",") if net.name else []:
                nets.setdefault(name.strip(), set()).add(net.cluster_id)
    names = {n for n in nets}
    shorted = any(len({x for n2, ids in nets.items() if n2 != n for x in ids} & ids) for n, ids in nets.items())
    split = [n for n, ids in nets.items() if len(ids) > 1]
    sch_pins = []
    for ln in Path(cdl).read_text().splitlines():
        if ln.upper().startswith(".SUBCKT"):
            sch_pins = ln.split()[2:]
    ok = (cdl_devices(cdl) == 0 and names == set(sch_pins) and not shorted
          and kit_result.get("unmatched_devices", 0) == 0)
    out = dict(kit_result)
    out.update({"deviceless": True, "label_nets": sorted(names), "schematic_pins": sch_pins,
                "shorted": shorted, "split_pins": split, "match": ok, "pins_ok": ok, "clean": ok})
    return out
