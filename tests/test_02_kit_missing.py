"""Level 0.2: a kit that is not there. With PDK_ROOT or the kit's name pointed at the made-up
`nokit`, the kit lookup, `make tools` and `make gds` each stop with one line naming the fix, and
write nothing."""
import os
import shutil
import subprocess

import pytest

from conftest import make_env
from zeroripple import kit, kitcells

REPO = kit.REPO


@pytest.fixture
def nokit_root(tmp_path):
    return tmp_path / "nokit"


def test_kit_lookup_names_the_fix(monkeypatch, nokit_root):
    monkeypatch.setenv("PDK_ROOT", str(nokit_root))
    with pytest.raises(kit.KitError, match=r"^kit ihp-sg13g2 not found at .*nokit.*: set PDK_ROOT to the folder that holds ihp-sg13g2$"):
        kit.pdk_root()
    # every kit file goes through the same lookup, the kit cells' GDS and Liberty too
    with pytest.raises(kit.KitError, match="set PDK_ROOT"):
        kitcells.kit_gds()
    with pytest.raises(kit.KitError, match="set PDK_ROOT"):
        kitcells.liberty_area("sg13g2_buf_1")


def test_wrong_kit_name_names_the_fix(monkeypatch):
    monkeypatch.setenv("ZR_KIT", "nokit")
    with pytest.raises(kit.KitError, match=r"^kit nokit not found at .*: unset ZR_KIT: the library is drawn for ihp-sg13g2 only$"):
        kit.pdk_root()
    monkeypatch.delenv("ZR_KIT")
    assert kit.pdk_root().name == "ihp-sg13g2"          # the undamaged lookup


def _tree(root):
    return sorted(str(p.relative_to(root)) for p in root.rglob("*"))


def _copy(tmp_path):
    """The sources make needs, without build/ or .venv/: a fresh checkout."""
    dst = tmp_path / "repo"
    dst.mkdir()
    for name in ("Makefile", "requirements.txt", "pyproject.toml"):
        shutil.copy(REPO / name, dst / name)
    for name in ("src", "cells", "flow"):
        shutil.copytree(REPO / name, dst / name, ignore=shutil.ignore_patterns("__pycache__"))
    return dst


@pytest.mark.parametrize("target", ["tools", "gds"])
@pytest.mark.parametrize("how", ["PDK_ROOT", "ZR_KIT"])
def test_make_stops_with_one_line(target, how, tmp_path, nokit_root):
    repo = _copy(tmp_path)
    before = _tree(repo)
    env = make_env()
    env.update(PDK_ROOT=str(nokit_root)) if how == "PDK_ROOT" else env.update(ZR_KIT="nokit")
    p = subprocess.run(["make", "-j2", target], cwd=repo, env=env, capture_output=True, text=True)
    lines = [ln for ln in (p.stdout + p.stderr).splitlines() if ln.strip()]
    assert p.returncode != 0
    assert len(lines) == 1, lines
    fix = "set PDK_ROOT to the folder that holds ihp-sg13g2" if how == "PDK_ROOT" else "unset ZR_KIT"
    assert "nokit" in lines[0] and fix in lines[0], lines
    assert _tree(repo) == before                    # nothing written: no build/, no .venv/


def test_make_tools_passes_with_the_kit(tmp_path):
    """The undamaged case: the same copy, the machine's kit, `make tools` passes."""
    repo = _copy(tmp_path)
    env = make_env()
    p = subprocess.run(["make", "tools"], cwd=repo, env=env, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
