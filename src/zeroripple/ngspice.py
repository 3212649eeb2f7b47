"""Run ngspice on the kit: our own .spiceinit (absolute OSDI paths) and ONE batch process per
corner that runs every bench of that corner in sequence.

Each bench file is a complete circuit whose own .control block runs its analysis and writes
ASCII data (wrdata / print) next to itself; the per-corner master script `source`s them one
after another, with `remcirc` in between.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from . import kit

OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimError(RuntimeError):
    """ngspice failed; the message names the corner, the log and the first error lines."""


def corner(name: str) -> dict:
    if name not in kit.CORNERS:
        raise ValueError(f"corner '{name}' unknown: use one of {sorted(kit.CORNERS)}")
    return kit.CORNERS[name]


def models_dir() -> Path:
    return kit.kit_path(*kit.MODELS)


def lib_lines(corner_name: str) -> str:
    """The .lib lines (absolute paths) and temperature for a corner."""
    c = corner(corner_name)
    m = models_dir()
    return (f".lib {m / 'cornerMOSlv.lib'} {c['mos']}\n"
            f".lib {m / 'cornerRES.lib'} {c['res']}\n"
            f".temp {c['temp']:g}\n"
            f".option rshunt=1e12\n")


def write_spiceinit(folder: Path) -> Path:
    """A .spiceinit with absolute paths, independent of $PDK (which is not ihp-sg13g2 here)."""
    folder.mkdir(parents=True, exist_ok=True)
    osdi = kit.kit_path(*kit.OSDI)
    lines = ["* written by zeroripple.ngspice: absolute kit paths, independent of $PDK",
             "set ngbehavior=hsa",
             # one OpenMP thread: ngspice otherwise starts one per core and spins them; two
             # corners side by side on a 2-core machine then take minutes instead of seconds
             f"set num_threads={os.environ.get('ZR_NGSPICE_THREADS', '1')}",
             f"setcs sourcepath = ( $sourcepath {models_dir()} )"]
    lines += [f"osdi '{kit.kit_path(*kit.OSDI, f)}'" for f in OSDI_FILES]
    p = folder / ".spiceinit"
    txt = "\n".join(lines) + "\n"
    if not p.exists() or p.read_text() != txt:
        p.write_text(txt)
    return p


def run_corner(bench_paths, corner_name: str, out_dir) -> Path:
    """Run all `bench_paths` (already written for `corner_name`) in one ngspice process.

    Runs in out_dir/<corner>/ (where the benches write their data). Returns the log path;
    raises SimError when ngspice fails or a bench did not write its outputs.
    """
    corner(corner_name)
    run = Path(out_dir) / corner_name
    run.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run)
    benches = [Path(b).resolve() for b in bench_paths]
    if not benches:
        raise SimError(f"corner {corner_name}: no benches to run")
    expected = []
    for b in benches:
        if not b.exists():
            raise SimError(f"bench {b} does not exist: write it with bench.write_benches first")
        expected += re.findall(r"^\*\s*output:\s*(\S+)", b.read_text(), re.M)
    for e in expected:
        Path(e).unlink(missing_ok=True)
    master = run / "run_all.cir"
    body = ["* zeroripple: all benches of corner " + corner_name, ".control"]
    for b in benches:
        body += [f"echo zeroripple-bench-start {b.name}", f"source {b}", "remcirc"]
    body += ["echo zeroripple-all-done", "quit", ".endc", ".end"]
    master.write_text("\n".join(body) + "\n")
    log = run / "run_all.log"
    # one thread per ngspice: its OpenMP model evaluation oversubscribes a small machine
    # (2 cores: minutes instead of seconds); parallelism comes from make -j instead. No wall-clock
    # limit: a bench that does not converge stops on ngspice's own limits (its iteration counts,
    # 'timestep too small'), which the error scan below reports
    env = dict(os.environ, OMP_NUM_THREADS=os.environ.get("ZR_NGSPICE_THREADS", "1"),
               OMP_WAIT_POLICY="PASSIVE")
    proc = subprocess.run([kit.tool("ngspice"), "-b", master.name], cwd=run, env=env,
                          capture_output=True, text=True)
    log.write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    text = proc.stdout + proc.stderr
    errs = [ln for ln in text.splitlines()
            if re.search(r"error|timestep too small|singular matrix|aborted", ln, re.I)
            and "no such parameter" not in ln]
    missing = [e for e in expected if not Path(e).exists() or Path(e).stat().st_size == 0]
    if proc.returncode != 0 or "zeroripple-all-done" not in text or missing or errs:
        first = "; ".join(errs[:4]) or "(no error line)"
        raise SimError(f"ngspice corner {corner_name} failed (rc {proc.returncode}); "
                       f"missing outputs: {[Path(m).name for m in missing]}; first errors: {first}; "
                       f"log: {log}")
    return log
