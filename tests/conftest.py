"""Shared fixtures. The flow's results come from `make test`, which rebuilds every cell from
source (gds, drc, lvs, pex, char, sweep) before pytest runs; tests read those results and run
their own damaged copies."""
import json
from pathlib import Path

import pytest

from zeroripple import kit

BUILD = kit.BUILD


def result(path: Path):
    if not path.exists():
        pytest.fail(f"{path} missing: run the tests through `make test` (it rebuilds the library first)")
    return json.loads(path.read_text())


@pytest.fixture(scope="session")
def build():
    return BUILD


def damage_dir(tmp_path: Path, cell: str) -> Path:
    d = tmp_path / cell
    d.mkdir(parents=True, exist_ok=True)
    return d



def make_env() -> dict:
    """The environment for a make or flow command a test runs itself: without the calling make's
    job-server variables (MAKEFLAGS, MAKELEVEL, ...), which a child make would otherwise inherit."""
    import os
    return {k: v for k, v in os.environ.items() if not k.startswith("MAKE")}


# Every collected test runs to a verdict, passed or failed: a figure not yet met is a row of
# flow/targets.toml (printed by CI), never a test left out. Any other outcome fails the session.
_NOT_RUN: list[str] = []


def pytest_runtest_logreport(report):
    if report.outcome not in ("passed", "failed"):
        _NOT_RUN.append(report.nodeid)


def pytest_sessionfinish(session, exitstatus):
    if _NOT_RUN and not hasattr(session.config, "workerinput"):   # the controller decides (xdist)
        print(f"\nerror: {len(_NOT_RUN)} tests ended without a verdict (neither passed nor failed), which CI "
              "does not allow: " + ", ".join(sorted(set(_NOT_RUN))[:10]))
        session.exitstatus = 1
