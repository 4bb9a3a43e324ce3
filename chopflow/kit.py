"""Locate the SKY130 kit (PDK) files used by the sign-off chain."""
from __future__ import annotations

import os
from pathlib import Path

DEFAULT_PDK_ROOT = "/opt/pdk"
DEFAULT_PDK = "sky130A"


class NoKitError(RuntimeError):
    """Raised when the PDK is not installed; message starts with 'nokit:'."""


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)


def pdk_name() -> str:
    return os.environ.get("PDK") or DEFAULT_PDK


def kit_dir() -> Path:
    return pdk_root() / pdk_name()


def require_kit() -> Path:
    d = kit_dir()
    if not d.is_dir():
        raise NoKitError(f"nokit: {d} not found (set PDK_ROOT/PDK)")
    return d


def _tech(*parts: str) -> Path:
    return kit_dir() / "libs.tech" / Path(*parts)


def magicrc() -> Path:
    return _tech("magic", f"{pdk_name()}.magicrc")


def netgen_setup() -> Path:
    return _tech("netgen", f"{pdk_name()}_setup.tcl")


def klayout_drc_deck() -> Path:
    return _tech("klayout", "drc", f"{pdk_name()}_mr.drc")


def xschemrc() -> Path:
    return _tech("xschem", "xschemrc")


def ngspice_lib() -> Path:
    """Combined library (faster to load than libs.tech/ngspice, see notes)."""
    return _tech("combined", "sky130.lib.spice")


def tool_env() -> dict:
    """Environment for child tools with PDK_ROOT and PDK exported."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = pdk_name()
    return env
