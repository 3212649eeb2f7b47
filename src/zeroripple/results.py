"""The build's results under build/, read back for the views, reports and targets, and the few
figures derived from them (a cell's arc delay, its Liberty load points and limits). Every
reader takes a record and names the stage to run when its result is missing."""
from __future__ import annotations

import json
from pathlib import Path

from .kit import BUILD


class FlowError(RuntimeError):
    """A stage that cannot go on (a result missing, a bench failed); the message names the fix."""


def write_json(path: Path, data) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=True, default=str))
    tmp.replace(path)


def read_json(path: Path):
    if not path.exists():
        raise FlowError(f"{path} missing: run the stage that writes it (see Makefile)")
    return json.loads(path.read_text())


def layout(rec) -> dict:
    """build/<cell>/layout.json (stages.stage_gds): width, height, area, strings."""
    return read_json(rec.build_dir / "layout.json")


def char(corner: str, rec, source="pex") -> dict:
    return read_json(BUILD / "char" / source / corner / f"{rec.name}.result.json")


def sweep(corner: str, rec, source="pex") -> dict | None:
    p = BUILD / "sweep" / source / corner / f"{rec.name}.sweep.json"
    return json.loads(p.read_text()) if p.exists() else None


def timing(corner: str, rec, source="pex") -> dict:
    return read_json(BUILD / "timing" / source / corner / f"{rec.name}.timing.json")


def timing_or_none(corner: str, rec) -> dict | None:
    """A clocked cell's set-up and hold (timing stage), None for every other cell."""
    return timing(corner, rec) if rec.clocked else None


def demo(corner: str) -> dict:
    from .library import DEMO
    return read_json(BUILD / "demo" / corner / f"{DEMO.name}.json")


def dc(corner: str, rec) -> dict:
    return read_json(BUILD / "dc" / corner / f"{rec.name}.json")


def kit_cell(corner: str, kit_cell: str) -> dict:
    """A kit cell on the slices' benches (kitcells.run_corner)."""
    return read_json(BUILD / "kit" / corner / f"{kit_cell}.json")


def block() -> dict:
    return read_json(BUILD / "block" / "block.json")


def sweep_row(sw: dict, rate: float) -> dict:
    return next(x for x in sw["rows"] if f"{x['rate_gbps']:g}" == f"{rate:g}")


def arc_delay(topo, m: dict) -> float:
    """The delay of the cell's arcs [ps]: data to output for combinational cells; for the
    latch and the flip-flop, clock to Q (the output moves when CLK rises, bench.clock_rise
    of a bit after the data edge)."""
    if topo.clocked:
        from . import bench
        return m["delay_ps"] - bench.clock_rise(topo) * 1000.0 / m["rate_gbps"]
    return m["delay_ps"]


def max_capacitance_pf(rec, corner: str) -> float:
    """The max_capacitance of a cell's measured outputs [pF] (flow/constraints.toml): the top of
    its tables' load index (its bench load times the top of load_index_of_bench_load)."""
    from .arcs import liberty_index
    return round(max(liberty_index(rec)[1]) * 1e12, 5)


def arcs(corner: str, rec, source="pex") -> dict:
    """A timed cell's arcs, pins and tables (arcs.py, the `arcs` stage)."""
    return read_json(BUILD / "arcs" / source / corner / f"{rec.name}.arcs.json")


def kit_arc_delay(kit_cell: str, res: dict, rate: float) -> float:
    """The kit cell's delay on our bench [ps]: data to output; for the flip-flop clock to Q
    (its clock rises bench.clock_rise of a bit after the data edge, as for cml_dff)."""
    from . import bench, kitcells
    topo = kitcells.KIT[kit_cell][0]
    d = res["delay_ps"]
    return d - bench.clock_rise(topo) * 1000.0 / rate if topo.clocked else d


def kit_compare(corner: str) -> list[dict]:
    """Per slice with a kit counterpart (its record's nearest_kit): IDD p-p/mean of both at the
    slice's table rate, and at the highest rate the kit cell passes PRBS7 (the slice's sweep row
    there)."""
    from . import library
    rows = []
    for rec in library.cells():
        kc = rec.nearest_kit
        if kc is None:
            continue
        k = kit_cell(corner, kc)
        m = char(corner, rec)
        sw = sweep(corner, rec)
        r_tab = f"{rec.table_rate:g}"
        r_max = f"{k['max_rate_gbps']:g}"
        at_max = next((x for x in sw["rows"] if f"{x['rate_gbps']:g}" == r_max), None) if sw else None
        rows.append({"cell": rec.name, "kit": kc, "corner": corner, "rate": rec.table_rate,
                     "ripple": m["ripple"], "kit_ripple": k["rates"][r_tab]["ripple"],
                     "kit_errors": k["rates"][r_tab]["bit_errors"],
                     "kit_max_rate": k["max_rate_gbps"],
                     "ripple_at_kit_max": at_max.get("ripple") if at_max else None,
                     "kit_ripple_at_max": k["rates"][r_max]["ripple"] if k["max_rate_gbps"] else None,
                     "idd_mean": m["idd_mean"], "kit_idd_mean": k["rates"][r_tab]["idd_mean"],
                     "kit_idd_mean_at_max": k["rates"][r_max]["idd_mean"] if k["max_rate_gbps"] else None,
                     "delay_ps": arc_delay(rec.topology, m),
                     "kit_delay_ps": kit_arc_delay(kc, k["rates"][r_tab], rec.table_rate),
                     "max_rate": sw["max_rate_gbps"] if sw else None,
                     "idd_mean_at_max": sweep_row(sw, sw["max_rate_gbps"])["idd_mean"]
                     if sw and sw["max_rate_gbps"] else None})
    return rows
