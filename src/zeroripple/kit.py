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

from . import constraints

REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build"


class KitError(RuntimeError):
    """A missing kit file or tool; the message names the fix."""


def kit_name() -> str:
    """The kit's folder name under $PDK_ROOT: flow/constraints.toml's, or $ZR_KIT."""
    return os.environ.get("ZR_KIT") or constraints.load()["kit"]["name"]


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    name, drawn = kit_name(), constraints.load()["kit"]["name"]
    kit = root / name
    if not (kit / "libs.tech").is_dir():
        fix = (f"set PDK_ROOT to the folder that holds {drawn}" if name == drawn else
               f"unset ZR_KIT: the library is drawn for {drawn} only")
        raise KitError(f"kit {name} not found at {kit}: {fix}")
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

# Corners as the kit's Liberty names them (flow/constraints.toml): the MOS and resistor model
# sections (slow MOS with the high-sheet-resistance resistor corner, fast with the low one), the
# supply and temperature, the extraction style the benches run on
CORNERS = constraints.corners()
CORNERS_ALL = tuple(CORNERS)         # every corner of flow/constraints.toml: tables, Liberty, the kit comparison
CORNERS_TABLE = ("typ", "slow")      # the user's table corners: every pass mark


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
