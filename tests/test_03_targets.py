"""Level 0.3: the one list of figures not yet met. flow/targets.toml holds the user's pass marks
and the library's targets; every row is compared with what this build measured (none
hard-coded), the rows that fall short are reports/unmet.md, `make unmet` prints them, and `make
release` refuses while any is there (and tags when none is)."""
import os
import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import make_env
from zeroripple import kit, library, results, targets

REPO = kit.REPO


@pytest.fixture(scope="module")
def rows():
    return targets.evaluate()


def test_the_required_rows_are_there():
    t = targets.load()
    have = {(x["result"], x["compare"], str(x["value"]), c) for x in t for c in x["corners"]}
    assert ("char:ripple", "<=", "0.02", "typ") in have and ("char:ripple", "<=", "0.02", "slow") in have
    assert ("char:ripple", "<", "kit:ripple", "typ") in have and ("char:ripple", "<", "kit:ripple", "slow") in have
    assert ("timing:max_toggle_ghz", ">=", "12.0", "typ") in have
    assert ("timing:max_toggle_ghz", ">=", "9.6", "slow") in have
    assert ("char:delay_ps", "<=", "15.0", "typ") in have
    assert ("demo:max_rate_gbps", ">=", "25.0", "typ") in have
    ripple = [x for x in t if x["result"] == "char:ripple"]
    assert all(x["cells"] == "logic" for x in ripple)


def test_every_row_reads_a_measured_result(rows):
    """Each (row, cell, corner) has its figure from the build, the same as the result file holds."""
    n = sum(len(targets._cells(x)) * len(x["corners"]) for x in targets.load())
    assert len(rows) == n
    r = next(x for x in rows if x["result"] == "char:ripple" and x["cell"] == "cml_sel2" and x["corner"] == "slow")
    assert r["measured"] == results.char("slow", library.cell("cml_sel2"))["ripple"]
    r = next(x for x in rows if x["result"] == "timing:max_toggle_ghz" and x["corner"] == "typ")
    assert r["measured"] == results.timing("typ", library.cell("cml_dff"))["max_toggle_ghz"]
    r = next(x for x in rows if x["value_from"] == "kit:ripple" and x["cell"] == "cml_buf_x1" and x["corner"] == "typ")
    k = results.read_json(kit.BUILD / "kit" / "typ" / "sg13g2_buf_1.json")["rates"][f"{library.cell('cml_buf_x1').table_rate:g}"]
    assert r["value"] == k["ripple"]


def test_committed_list_is_this_build(rows):
    assert targets.UNMET.read_text() == targets.unmet_md(rows)
    short = [r for r in rows if not r["met"]]
    assert targets.UNMET.read_text().count("\n| ") == len(short) + (1 if short else 0)


@pytest.mark.parametrize("compare,shift,met", [("<=", 0.0, True), ("<=", -1e-6, False), ("<", 0.0, False),
                                               (">=", 0.0, True), (">=", 1e-6, False), (">", 0.0, False)])
def test_each_comparison_at_its_limit(tmp_path, compare, shift, met):
    """A row at its own measured value, and one step past it on each side."""
    got = results.char("typ", library.cell("cml_buf_x1"))["delay_ps"]
    p = tmp_path / "t.toml"
    p.write_text(f'[[target]]\nname = "edge"\nresult = "char:delay_ps"\ncells = ["cml_buf_x1"]\n'
                 f'corners = ["typ"]\ncompare = "{compare}"\nvalue = {got + shift!r}\nunit = "ps"\n')
    (r,) = targets.evaluate(p)
    assert r["met"] is met
    assert (targets.unmet(p) == []) is met


def test_bad_rows_are_refused(tmp_path):
    p = tmp_path / "t.toml"
    for body, msg in (('result = "char:ripple"\ncells = ["nocell"]', "unknown cell nocell"),
                      ('result = "nostage:ripple"\ncells = ["cml_buf_x1"]', "stage 'nostage'"),
                      ('result = "char:nokey"\ncells = ["cml_buf_x1"]', "no figure 'nokey'")):
        p.write_text(f'[[target]]\nname = "x"\n{body}\ncorners = ["typ"]\ncompare = "<"\nvalue = 1\nunit = ""\n')
        with pytest.raises(targets.TargetError, match=msg):
            targets.evaluate(p)


def test_no_verdict_outside_the_list():
    """Met or not is said in one place, reports/unmet.md, from the comparison: no other report or
    cell table carries a verdict of its own (the old prose 'not met' lines were hard-coded)."""
    docs = [p for p in (REPO / "reports").glob("*.md") if p != targets.UNMET] + list((REPO / "cells").glob("*/*.md"))
    bad = [str(p.relative_to(REPO)) for p in docs if re.search(r"\bnot met\b|: met\b", p.read_text())]
    assert docs and bad == [], bad


def test_make_unmet_prints_the_list(rows):
    env = make_env()
    p = subprocess.run(["make", "--no-print-directory", "unmet"], cwd=REPO, env=env, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    short = [r for r in rows if not r["met"]]
    out = [ln for ln in p.stdout.splitlines() if ln.startswith("unmet:")]
    assert len(out) == len(short) + 1
    assert out[-1].startswith(f"unmet: {len(short)} of {len(rows)} target rows not met")
    assert re.search(r"^\[unmet\] ended in [0-9.]+ s$", p.stdout, re.M)


def _git(repo, *args):
    return subprocess.run(["git", "-C", str(repo), *args], capture_output=True, text=True, check=True).stdout


def test_make_release_refuses_while_a_row_is_not_met(rows):
    assert any(not r["met"] for r in rows), "every target met: this test then checks the release instead"
    tags = _git(REPO, "tag")
    version = (REPO / "pyproject.toml").read_text()
    env = make_env()
    p = subprocess.run(["make", "--no-print-directory", "release"], cwd=REPO, env=env, capture_output=True, text=True)
    assert p.returncode != 0
    assert "release refused" in p.stderr and "target rows not met" in p.stderr, p.stderr
    assert _git(REPO, "tag") == tags and (REPO / "pyproject.toml").read_text() == version


def test_release_tags_when_every_row_is_met(tmp_path, monkeypatch):
    """The undamaged case, in a throw-away repository: a target list the build meets, an empty
    committed list: the version is bumped, committed and tagged."""
    repo = tmp_path / "r"
    (repo / "reports").mkdir(parents=True)
    shutil.copy(REPO / "pyproject.toml", repo / "pyproject.toml")
    got = results.char("typ", library.cell("cml_buf_x1"))["delay_ps"]
    t = tmp_path / "t.toml"
    t.write_text(f'[[target]]\nname = "met"\nresult = "char:delay_ps"\ncells = ["cml_buf_x1"]\ncorners = ["typ"]\n'
                 f'compare = "<="\nvalue = {got!r}\nunit = "ps"\n')
    (repo / "reports" / "unmet.md").write_text(targets.unmet_md(targets.evaluate(t)))
    subprocess.run(["git", "init", "-q", str(repo)], check=True)
    _git(repo, "-c", "user.name=t", "-c", "user.email=t@t", "add", ".")
    _git(repo, "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "init")
    for k in ("GIT_AUTHOR_NAME", "GIT_COMMITTER_NAME"):
        monkeypatch.setenv(k, "t")
    for k in ("GIT_AUTHOR_EMAIL", "GIT_COMMITTER_EMAIL"):
        monkeypatch.setenv(k, "t@t")
    old = tomllib.loads((repo / "pyproject.toml").read_text())["project"]["version"]
    new = targets.release(repo, t)
    a, b, c = map(int, old.split("."))
    assert new == f"{a}.{b}.{c + 1}"
    assert _git(repo, "tag").split() == [f"v{new}"]
    assert f'version = "{new}"' in (repo / "pyproject.toml").read_text()
    # the same repository with one row not met: refused, nothing written
    t.write_text(t.read_text().replace(f"value = {got!r}", f"value = {got - 1e-6!r}"))
    with pytest.raises(targets.ReleaseError, match="release refused"):
        targets.release(repo, t)
    assert _git(repo, "tag").split() == [f"v{new}"]
