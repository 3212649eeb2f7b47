"""Shared fixtures. The flow's results come from `make test`, which rebuilds every cell from
source (gds, drc, lvs, pex, char, sweep) before pytest runs; tests read those results and run
their own damaged copies."""
import json
from pathlib import Path

import pytest

from zeroripple import flow, kit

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


# Nothing may be skipped: a figure not yet met is a row of flow/targets.toml (printed by CI), not a
# skipped or expected-to-fail test. A skip or xfail anywhere fails the session.
_SKIPPED: list[str] = []


def pytest_runtest_logreport(report):
    if report.skipped:
        _SKIPPED.append(report.nodeid)


def pytest_sessionfinish(session, exitstatus):
    if _SKIPPED and not hasattr(session.config, "workerinput"):   # the controller decides (xdist)
        print(f"\nerror: {len(_SKIPPED)} tests skipped or xfailed, which CI does not allow: "
              + ", ".join(sorted(set(_SKIPPED))[:10]))
        session.exitstatus = 1
