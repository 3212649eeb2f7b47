"""Where the kit lives and the few values read from it (never retyped).

Rule values come from c4m-pdk-ihpsg13g2 (PDKMaster's tech); model values (resistor sheet
resistance, contact resistance) are parsed from the kit's own ngspice model files.
"""
from __future__ import annotations

import functools
import os
import re
import shutil
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build"


class KitError(RuntimeError):
    """A missing kit file or tool; the message names the fix."""


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = root / "ihp-sg13g2"
    if not kit.is_dir():
        raise KitError(f"IHP SG13G2 kit not found at {kit}: set PDK_ROOT to the folder holding ihp-sg13g2")
    return kit


def kit_path(*parts: str) -> Path:
    p = pdk_root().joinpath(*parts)
    if not p.exists():
        raise KitError(f"kit file {p} is missing: install ihp-sg13g2 under $PDK_ROOT")
    return p


def tool(name: str) -> str:
    exe = shutil.which(name)
    if exe is None:
        raise KitError(f"tool '{name}' is not on PATH: install it (see README, 'Tools')")
    return exe


def kit_python() -> str:
    """The Python that runs the kit's run_drc.py / run_lvs.py (needs klayout, pandas, docopt)."""
    exe = os.environ.get("PYTHON_EXE")
    if exe and Path(exe).exists():
        return exe
    raise KitError("PYTHON_EXE is not set to a Python with klayout+pandas+docopt: export PYTHON_EXE")


MODELS = ("libs.tech", "ngspice", "models")
OSDI = ("libs.tech", "ngspice", "osdi")

# Corners as the kit's Liberty names them; resistor corner moves with the MOS corner
# (slow MOS with the high-sheet-resistance resistor corner, fast with the low one).
CORNERS = {
    "typ": dict(mos="mos_tt", res="res_typ", vdd=1.20, temp=25.0),
    "slow": dict(mos="mos_ss", res="res_wcs", vdd=1.08, temp=125.0),
    "fast": dict(mos="mos_ff", res="res_bcs", vdd=1.32, temp=-40.0),
}


@functools.lru_cache(maxsize=None)
def tech():
    """PDKMaster technology of c4m-pdk-ihpsg13g2 (import takes ~2 s)."""
    from c4m.pdk import ihpsg13g2 as ihp
    return ihp


def prim(name: str):
    return tech().tech.primitives[name]


@functools.lru_cache(maxsize=None)
def resistor_model(kind: str, corner: str = "res_typ") -> dict:
    """Sheet resistance and end resistance of a kit resistor, parsed from the kit's model files.

    Returns {'rsh': ohm/sq, 'rz': ohm*m (end resistance times width), 'dw': m (width bias)}.
    """
    kind = kind.lower()
    if kind not in ("rppd", "rsil"):
        raise ValueError(f"unknown resistor '{kind}': use 'rppd' or 'rsil'")
    corner_txt = kit_path(*MODELS, "cornerRES.lib").read_text()
    m = re.search(rf"\.LIB\s+{corner}\b(.*?)\.ENDL", corner_txt, re.S | re.I)
    if not m:
        raise KitError(f"resistor corner {corner} not in cornerRES.lib")
    rsh = float(re.search(rf"rsh_{kind}\s*=\s*([0-9.eE+-]+)", m.group(1)).group(1))
    mod = kit_path(*MODELS, "resistors_mod.lib").read_text()
    sub = re.search(rf"\.subckt\s+{kind}\b(.*?)\.ends", mod, re.S | re.I).group(1)
    rz = re.search(r"\+rzspec=([0-9.eE+-]+)", sub)
    dw = re.search(r"\+weff=w\+([0-9.eE+-]+)", sub)
    return {"rsh": rsh, "rz": float(rz.group(1)) if rz else 0.0,
            "dw": float(dw.group(1)) if dw else 0.0}
