"""The one list of figures the library must reach (flow/targets.toml), compared with what the
build measured. `make unmet` prints the rows that fall short, `make views` writes them to
reports/unmet.md, .ci/run prints them last, and `make release` refuses while any is there.

Nothing here holds a figure: every measured value is read from the build's results."""
from __future__ import annotations

import re
import subprocess
import tomllib
from pathlib import Path

from .kit import BUILD, REPO

TARGETS = REPO / "flow" / "targets.toml"
BLOCK = "zr_block"           # the test block (block.py): its figures are read as this "cell"
UNMET = REPO / "reports" / "unmet.md"
COMPARE = {"<": lambda a, b: a < b, "<=": lambda a, b: a <= b,
           ">": lambda a, b: a > b, ">=": lambda a, b: a >= b}


class TargetError(RuntimeError):
    """A target that cannot be evaluated (bad row, result not built); the message names the fix."""


def load(path: Path | None = None) -> list[dict]:
    p = Path(path or TARGETS)
    if not p.exists():
        raise TargetError(f"{p} missing: it is the library's target list (restore it from git)")
    rows = tomllib.loads(p.read_text()).get("target", [])
    for t in rows:
        for key in ("name", "result", "cells", "corners", "compare", "value", "unit"):
            if key not in t:
                raise TargetError(f"{p}: target '{t.get('name', '?')}' has no '{key}'")
        if t["compare"] not in COMPARE:
            raise TargetError(f"{p}: target '{t['name']}': compare '{t['compare']}' is not one of {', '.join(COMPARE)}")
    return rows


def measured(result: str, cell: str, corner: str) -> float:
    """A measured figure of the build: `<stage>:<key>` for one cell at one corner."""
    from . import library, results
    stage, _, key = result.partition(":")
    try:
        if stage == "demo":
            if cell != library.DEMO.name:
                raise TargetError(f"result {result} is the demonstrator's, not {cell}'s")
            r = results.demo(corner)
        elif stage == "block":
            if cell != BLOCK:
                raise TargetError(f"result {result} is the block's ({BLOCK}), not {cell}'s")
            r = results.block()["signoff"][corner]
        elif stage in ("char", "timing", "kit"):
            rec = library.cell(cell)
            if stage == "char":
                r = results.char(corner, rec)
            elif stage == "timing":
                r = results.timing(corner, rec)
            else:
                if rec.nearest_kit is None:
                    raise TargetError(f"{cell} has no nearest kit cell (its record's nearest_kit)")
                r = results.kit_cell(corner, rec.nearest_kit)["rates"][f"{rec.table_rate:g}"]
        else:
            raise TargetError(f"result '{result}': stage '{stage}' is not one of char, timing, demo, kit, block")
    except results.FlowError as e:
        raise TargetError(f"{result} of {cell} at {corner}: {e}") from None
    if key not in r or not isinstance(r[key], (int, float)):
        raise TargetError(f"result '{result}' of {cell} at {corner}: no figure '{key}'")
    return float(r[key])


def _cells(t: dict) -> list[str]:
    from . import library
    if t["cells"] == "logic":
        return library.names(library.logic())
    unknown = [c for c in t["cells"] if c not in library.CELLS and c != BLOCK]
    if unknown:
        raise TargetError(f"target '{t['name']}': unknown cell {', '.join(unknown)}")
    return list(t["cells"])


def evaluate(path: Path | None = None) -> list[dict]:
    """Every (target, cell, corner) with its measured value and whether it is met."""
    from . import library
    out = []
    for t in load(path):
        for cell in _cells(t):
            load_ff = library.cell(cell).bench_load * 1e15 if "load_ff" in t else None
            if load_ff is not None and abs(load_ff - t["load_ff"]) > 1e-6:
                raise TargetError(f"target '{t['name']}' is at {t['load_ff']:g} fF, {cell} is benched at "
                                  f"{load_ff:g} fF")
            for corner in t["corners"]:
                got = measured(t["result"], cell, corner)
                want = measured(t["value"], cell, corner) if isinstance(t["value"], str) else float(t["value"])
                out.append(dict(name=t["name"], source=t.get("source", ""), what=t.get("what", ""), cell=cell,
                                corner=corner, result=t["result"], measured=got, compare=t["compare"],
                                value=want, value_from=t["value"] if isinstance(t["value"], str) else "",
                                unit=t["unit"], met=COMPARE[t["compare"]](got, want)))
    return out


def unmet(path: Path | None = None) -> list[dict]:
    return [r for r in evaluate(path) if not r["met"]]


def _fmt(v: float) -> str:
    return f"{v:.4g}"


def unmet_md(rows: list[dict]) -> str:
    """reports/unmet.md: the rows of flow/targets.toml that the build does not meet."""
    short = [r for r in rows if not r["met"]]
    lines = ["# Figures not yet met", "",
             "The rows of flow/targets.toml that the last build falls short of, each with its measured",
             "value (written by `make views`; `make unmet` prints them, .ci/run prints them last, and `make",
             f"release` refuses while any is here). {len(rows)} rows compared, {len(short)} not met.", ""]
    if not short:
        return "\n".join(lines + ["None: every target is met."]) + "\n"
    lines += ["| target | from | cell | corner | measured | must be | unit |", "|---|---|---|---|---|---|---|"]
    for r in short:
        want = f"{r['compare']} {_fmt(r['value'])}" + (f" ({r['value_from']})" if r["value_from"] else "")
        lines.append(f"| {r['name']} | {r['source']} | {r['cell']} | {r['corner']} | {_fmt(r['measured'])} | "
                     f"{want} | {r['unit']} |")
    return "\n".join(lines) + "\n"


def unmet_lines(rows: list[dict]) -> list[str]:
    """The unmet list as CI prints it: one line a row, then the count."""
    short = [r for r in rows if not r["met"]]
    out = [f"unmet: {r['name']} ({r['source']}): {r['cell']} {r['corner']} {r['result']} = {_fmt(r['measured'])}"
           f"{' ' + r['unit'] if r['unit'] else ''}, must be {r['compare']} {_fmt(r['value'])}"
           + (f" ({r['value_from']})" if r["value_from"] else "") for r in short]
    return out + [f"unmet: {len(short)} of {len(rows)} target rows not met (flow/targets.toml, reports/unmet.md)"]


class ReleaseError(RuntimeError):
    pass


def release(root: Path = REPO, targets_path: Path | None = None, version: str | None = None) -> str:
    """Tag a release of the repository at `root`: bump pyproject.toml's version (the patch number,
    or `version`), commit, tag v<version>. Refused, with nothing written, while a target row is
    not met or the committed reports/unmet.md holds a row."""
    rows = evaluate(targets_path)
    short = [r for r in rows if not r["met"]]
    committed = (Path(root) / "reports" / "unmet.md")
    listed = committed.exists() and "| target |" in committed.read_text()
    if short or listed:
        raise ReleaseError(f"release refused: {len(short)} target rows not met ({', '.join(sorted({r['name'] for r in short}))})"
                           + ("; reports/unmet.md lists rows" if listed else "")
                           + ": meet them (flow/targets.toml), `make views`, then release")
    pp = Path(root) / "pyproject.toml"
    text = pp.read_text()
    m = re.search(r'^version = "(\d+)\.(\d+)\.(\d+)"$', text, re.M)
    if not m:
        raise ReleaseError(f"{pp}: no version = \"X.Y.Z\" line")
    new = version or f"{m.group(1)}.{m.group(2)}.{int(m.group(3)) + 1}"
    if not re.fullmatch(r"\d+\.\d+\.\d+", new):
        raise ReleaseError(f"version '{new}' is not X.Y.Z")
    git = ["git", "-C", str(root)]
    if subprocess.run(git + ["status", "--porcelain"], capture_output=True, text=True).stdout.strip():
        raise ReleaseError(f"{root}: uncommitted changes; commit them before a release")
    pp.write_text(text[:m.start()] + f'version = "{new}"' + text[m.end():])
    for cmd in (["add", "pyproject.toml"], ["commit", "-q", "-m", f"release {new}"], ["tag", f"v{new}"]):
        p = subprocess.run(git + cmd, capture_output=True, text=True)
        if p.returncode:
            raise ReleaseError(f"git {' '.join(cmd)} failed: {p.stderr.strip()}")
    return new
