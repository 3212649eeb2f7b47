"""Level 0.4: CI keeps its own contract. Limits are counts, never seconds; the newcomer finds every
make target in `make help` and every stage in the usage line; each stage says how long it took;
.ci/run installs its Debian packages, checks PYTHON_EXE's imports and runs with an empty HOME;
.gitignore keeps extraction and flow output out."""
import ast
import os
import re
import subprocess
import sys
from pathlib import Path

from conftest import make_env
from zeroripple import cli, kit

REPO = kit.REPO
SRC = REPO / "src" / "zeroripple"


def _code_files():
    return sorted(list(SRC.rglob("*.py")) + list((REPO / "tests").glob("*.py")) + list((REPO / "flow").rglob("*.tcl")))


def test_no_wall_clock_limit_anywhere():
    """No timeout, no sleep, no loop on time: every limit is a count (ngspice and Magic stop on
    their own iteration limits)."""
    pat = re.compile(r"\btime" + r"out\s*=|\.sl" + r"eep\(|\bafter \d|\bwhile\b[^\n]*\btime\b")
    bad = [f"{f.relative_to(REPO)}:{i}" for f in _code_files() for i, ln in enumerate(f.read_text().splitlines(), 1)
           if pat.search(ln)]
    assert bad == [], bad


def test_every_loop_counts():
    """No open-ended `while` in the library's code: each loop runs over a counted range."""
    bad = []
    for f in SRC.rglob("*.py"):
        for node in ast.walk(ast.parse(f.read_text())):
            if isinstance(node, ast.While):
                bad.append(f"{f.relative_to(REPO)}:{node.lineno}")
    assert bad == [], bad


def test_make_help_lists_every_target():
    text = (REPO / "Makefile").read_text()
    phony = set(re.search(r"^\.PHONY:(.*?)(?<!\\)$", text, re.M | re.S).group(1).replace("\\\n", " ").split())
    p = subprocess.run(["make", "--no-print-directory", "help"], cwd=REPO, env=make_env(), capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    listed = {m.group(1): m.group(2) for m in re.finditer(r"^  make (\S+)\s+(.+)$", p.stdout, re.M)}
    assert set(listed) == phony, sorted(phony ^ set(listed))
    assert all(len(v) > 10 for v in listed.values())


def test_usage_lists_every_stage():
    stages = set(cli.STAGES)
    p = subprocess.run([sys.executable, "-m", "zeroripple"], cwd=REPO, capture_output=True, text=True,
                       env=dict(os.environ, PYTHONPATH=str(REPO / "src")))
    assert p.returncode == 2
    usage = p.stdout
    assert usage == cli.USAGE + "\n"
    missing = [s for s in sorted(stages) if not re.search(rf"(^|[\s|]){s}([\s|]|$)", usage, re.M)]
    assert len(stages) >= 18 and missing == [], missing


def test_a_stage_prints_its_elapsed_time():
    p = subprocess.run([sys.executable, "-m", "zeroripple", "unmet"], cwd=REPO, capture_output=True, text=True,
                       env=dict(os.environ, PYTHONPATH=str(REPO / "src")))
    assert p.returncode == 0, p.stderr
    assert re.search(r"^\[unmet\] ended in [0-9.]+ s$", p.stdout.splitlines()[-1]), p.stdout
    p = subprocess.run([sys.executable, "-m", "zeroripple", "nostage"], cwd=REPO, capture_output=True, text=True,
                       env=dict(os.environ, PYTHONPATH=str(REPO / "src")))
    assert p.returncode == 2 and "unknown stage 'nostage'" in p.stderr
    assert re.search(r"^\[nostage\] ended in [0-9.]+ s \(exit 2\)$", p.stdout, re.M), p.stdout


def test_ci_run_installs_and_isolates():
    run = (REPO / ".ci" / "run").read_text()
    assert re.search(r"^\s*(\w+=\S+ )?apt-get install", run, re.M) and "dpkg-query" in run
    code = [ln.strip() for ln in run.splitlines() if ln.strip() and not ln.strip().startswith("#")]
    assert "make test" in code                          # the README's test command, nothing weaker
    runs = [ln for ln in code if re.match(r"(\w+=\S+ )*(make|pytest|python\S*|\S*/pytest)\b", ln)]
    assert runs == ["make test"], runs
    assert re.search(r'^HOME="\$\(mktemp -d\)"', run, re.M) and re.search(r"^export HOME", run, re.M)
    assert '"$PYTHON_EXE" -c "import klayout.db, pandas, docopt' in run
    assert run.rstrip().splitlines()[-1].startswith('echo "ci: make test took')
    assert "trap" in run and "unmet" in run.split("trap", 1)[1]
    # the Debian packages it names exist in the machine's package database
    pkgs = re.search(r"^DEBIAN=\(([^)]*)\)", run, re.M).group(1).split()
    p = subprocess.run(["dpkg-query", "-W", "-f=${Package} ${Status}\n", *pkgs], capture_output=True, text=True)
    assert all("ok installed" in ln for ln in p.stdout.splitlines()) and len(p.stdout.splitlines()) == len(pkgs)


def test_gitignore_hides_flow_output():
    lines = (REPO / ".gitignore").read_text().split()
    assert {"build/", ".venv/", "*.spef", "*.def", "*.log"} <= set(lines)


def test_readme_names_papers_and_tool_versions():
    text = (REPO / "README.md").read_text()
    assert "An 80-Gbit/s multiplexer IC using InAlAs/InGaAs/InP HEMTs" in text
    assert "Extreme-broadband Analog ICs Based on InP HBT Technology" in text
    assert "../shared" not in text
    for tool in ("KLayout", "Magic", "Netgen", "ngspice", "OpenROAD", "OpenSTA", "Yosys", "Icarus Verilog",
                 "IHP SG13G2"):
        assert re.search(rf"\| {re.escape(tool)} \| [0-9]", text), tool



def test_a_test_without_a_verdict_fails_the_session(tmp_path):
    """tests/conftest.py fails any session in which a test ended neither passed nor failed (a
    parametrisation over an empty list, as a cell list that came out empty would give); the same
    session with the list filled passes."""
    import shutil
    shutil.copy(REPO / "tests" / "conftest.py", tmp_path / "conftest.py")
    env = dict(os.environ, PYTHONPATH=str(REPO / "src"))
    cmd = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(tmp_path)]
    for cells, rc in (("[]", 1), ('["cml_buf_x1"]', 0)):
        (tmp_path / "test_x.py").write_text(f"import pytest\n\n@pytest.mark.parametrize('cell', {cells})\n"
                                            "def test_a(cell):\n    assert cell\n\n"
                                            "def test_b():\n    assert True\n")
        p = subprocess.run(cmd, cwd=tmp_path, env=env, capture_output=True, text=True)
        assert p.returncode == rc, p.stdout
        assert ("ended without a verdict" in p.stdout) == bool(rc), p.stdout


MAX_MODULE_LINES = 500        # the "no module over about 500 lines"


def _long_modules(root: Path, limit: int = MAX_MODULE_LINES) -> dict:
    return {f.relative_to(root).as_posix(): n for f in root.rglob("*.py")
            if (n := len(f.read_text().splitlines())) > limit}


def _import_graph(root: Path) -> dict:
    """{module: modules it imports at its top level} of a package's relative imports."""
    graph = {}
    for f in root.rglob("*.py"):
        name = f.relative_to(root).with_suffix("").as_posix().replace("/", ".")
        parts = name.split(".")[:-1]                 # the module's package, below the root
        deps = set()
        for node in ast.parse(f.read_text()).body:   # top level only
            if isinstance(node, ast.ImportFrom) and node.level:
                base = parts[:len(parts) - (node.level - 1)]
                mod = base + (node.module.split(".") if node.module else [])
                for a in node.names:
                    sub = mod + [a.name]
                    deps.add(".".join(sub if (root.joinpath(*sub).with_suffix(".py")).exists() else mod))
        graph[name] = {d for d in deps if d}
    return graph


def _circles(graph: dict) -> list:
    out = []
    for start in graph:
        stack, seen = [(start, [start])], set()
        while stack:
            n, path = stack.pop()
            for d in graph.get(n, ()):
                if d == start:
                    out.append(path + [d])
                    stack = []
                    break
                if d not in seen:
                    seen.add(d)
                    stack.append((d, path + [d]))
    return out


def test_modules_small_and_without_an_import_circle():
    """No module of the package over 500 lines, and no circle among the modules' top-level
    imports (a module is importable on its own)."""
    assert _long_modules(SRC) == {}, _long_modules(SRC)
    graph = _import_graph(SRC)
    assert _circles(graph) == [], _circles(graph)[:3]
    assert "generators.row" not in graph["generators.cml"] and "generators.cml_slice" in graph["generators.row"]
    # the sizing draws on the layout rules below both, not on the layout or the generators
    assert "drawing" in graph["sizing"] and not {d for d in graph["sizing"] if d == "layout" or d.startswith("generators")}


def test_module_and_circle_checks_catch_a_damaged_package(tmp_path):
    """The same checks on a made-up package: a module of 500 lines passes, one of 501 fails; a
    package whose two modules import each other (one through a subpackage) has a circle."""
    pkg = tmp_path / "pkg"
    (pkg / "sub").mkdir(parents=True)
    (pkg / "a.py").write_text("from . import b\n" + "x = 1\n" * (MAX_MODULE_LINES - 1))
    (pkg / "b.py").write_text("from .sub import c\n")
    (pkg / "sub" / "c.py").write_text("from .. import d\n")
    (pkg / "d.py").write_text("y = 2\n")
    assert _long_modules(pkg) == {} and _circles(_import_graph(pkg)) == []
    (pkg / "a.py").write_text((pkg / "a.py").read_text() + "z = 3\n")
    (pkg / "d.py").write_text("from .a import x\n")
    assert _long_modules(pkg) == {"a.py": MAX_MODULE_LINES + 1}
    assert ["a", "b", "sub.c", "d", "a"] in _circles(_import_graph(pkg))
