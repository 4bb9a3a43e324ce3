"""Locate the SKY130 kit (PDK) files used by the sign-off chain."""
from __future__ import annotations

import os
import sys
import re
import tempfile
from pathlib import Path

DEFAULT_PDK_ROOT = "/opt/pdk"
DEFAULT_PDK = "sky130A"
ROOT = Path(__file__).resolve().parent.parent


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


def magic_tech() -> Path:
    """Magic's technology file (the one the kit's magicrc loads): its extract section holds
    the parasitic coefficients (chopflow.signoff.mim_overlap) and the sheet and via
    resistances (chopflow.signoff.rc_check)."""
    return _tech("magic", f"{pdk_name()}.tech")


def netgen_setup() -> Path:
    return _tech("netgen", f"{pdk_name()}_setup.tcl")


def klayout_drc_deck() -> Path:
    return _tech("klayout", "drc", f"{pdk_name()}_mr.drc")


def xschemrc() -> Path:
    return _tech("xschem", "xschemrc")


def ngspice_full_lib() -> Path:
    """The kit's whole combined library (faster to load than libs.tech/ngspice, see notes):
    every device, BJTs, diodes and the legacy/specialized cells included. 5-10 s per load."""
    return _tech("combined", "sky130.lib.spice")


def ngspice_lib() -> Path:
    """The library decks use: the reduced continuous FET/R/C library of fast_library(),
    generated (or refreshed) on each call. Without a kit it returns the path the library
    would have, writing nothing (decks can be built; running them needs the kit anyway)."""
    if not ngspice_full_lib().is_file():
        return fast_library_path()
    return fast_library()


# ---------------------------------------------------------------- reduced library
# ngspice spends 5-10 s a process reading the full combined library; the continuous
# FET/R/C models alone load in well under a second and give the same numbers
# (tests/test_fast_library.py compares them). Sections are derived from the kit's text.
FAST_SECTIONS = ("tt", "ss", "ff", "sf", "fs",
                 "tt_mm", "ss_mm", "ff_mm", "sf_mm", "fs_mm", "mc")

# includes (paths relative to libs.tech/combined) left out of the reduced sections:
# BJTs, diodes, the legacy discrete corner models and specialized cells. Any other include
# is kept, so an include a kit update adds is followed (at worst the library loads slower).
# `mc` keeps parameters/critical.spice and parameters/montecarlo.spice: they define no
# parameter the continuous models use, but without them the same seed draws a different
# process sample (measured: about 1.5 % apart on a drain current); with them it is bit-identical.
FAST_DROP = (
    re.compile(r"continuous/models_bjt\.spice"),
    re.compile(r"continuous/models_diodes\.spice"),
    re.compile(r"corners/.*"),
)
# a reduced section without these is not one the kit meant: refuse it
FAST_NEEDED = ("continuous/models_global.spice", "continuous/models_fet.spice",
               "continuous/models_resistors.spice", "continuous/models_capacitors.spice")


class KitLibraryError(RuntimeError):
    """The kit's combined library is not what the reduced library can be made from."""


def fast_library_path() -> Path:
    return ROOT / "build" / "kit" / pdk_name() / "sky130_fast.lib.spice"


def _logical_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuation lines joined (comments and blank lines dropped)."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise KitLibraryError(f"continuation line with nothing to continue: {raw!r}")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def lib_sections(text: str) -> dict[str, list[str]]:
    """The `.lib NAME` ... `.endl` blocks of a library file: name (lower case) -> logical lines."""
    sections: dict[str, list[str]] = {}
    name = None
    for line in _logical_lines(text):
        tok = line.split()
        key = tok[0].lower()
        if name is None:
            if key == ".lib" and len(tok) == 2:
                name = tok[1].lower()
                if name in sections:
                    raise KitLibraryError(f"section {name} defined twice")
                sections[name] = []
            elif key == ".endl":
                raise KitLibraryError(f".endl outside a section: {line!r}")
        elif key == ".endl":
            if len(tok) > 1 and tok[1].lower() != name:
                raise KitLibraryError(f".lib {name} closed by {line!r}")
            name = None
        elif key == ".lib" and len(tok) == 2:
            raise KitLibraryError(f".lib {tok[1]} opened inside .lib {name}")
        else:
            sections[name].append(line)
    if name is not None:
        raise KitLibraryError(f".lib {name} has no .endl")
    return sections


def _include_path(line: str) -> str:
    arg = line.split(None, 1)[1].strip() if len(line.split()) > 1 else ""
    if len(arg) >= 2 and arg[0] == arg[-1] and arg[0] in "\"'":
        arg = arg[1:-1]
    if not arg:
        raise KitLibraryError(f"include without a file: {line!r}")
    return arg


def reduce_section(name: str, lines: list[str], base: Path) -> list[str]:
    """One section of the reduced library: the section's own lines, its includes made
    absolute, the includes FAST_DROP names left out."""
    out, kept = [], []
    for line in lines:
        tok = line.split()
        key = tok[0].lower()
        if key in (".include", ".inc"):
            rel = _include_path(line)
            path = Path(rel) if os.path.isabs(rel) else base / rel
            try:
                rel_posix = path.resolve().relative_to(base.resolve()).as_posix()
            except ValueError:
                rel_posix = None
            if rel_posix is not None and any(p.fullmatch(rel_posix) for p in FAST_DROP):
                continue
            if not path.is_file():
                raise KitLibraryError(f"section {name}: {path} not found")
            kept.append(rel_posix)
            out.append(f'.include "{path.resolve()}"')
        elif key == ".lib":   # a section that calls another section: keep it, absolute
            if len(tok) != 3:
                raise KitLibraryError(f"section {name}: cannot read {line!r}")
            path = Path(tok[1].strip("\"'"))
            path = path if path.is_absolute() else base / path
            out.append(f'.lib "{path.resolve()}" {tok[2]}')
        else:
            out.append(line)
    missing = [f for f in FAST_NEEDED if f not in kept]
    if missing:
        raise KitLibraryError(f"section {name} of the kit library does not include {missing}")
    return out


def fast_library_text(full: Path | None = None, sections=None, out: Path | None = None) -> str:
    """The reduced library's text. sections=None: those of FAST_SECTIONS the kit defines;
    a section asked for by name that the full library lacks is an error.

    ngspice reads every include of every section of a `.lib` file, whichever section a deck
    asks for (so the full library reads models_fet.spice 21 times). Here each kit file is
    included once, in a section of its own, that the corner sections call with
    `.lib <this file> <section>` (ngspice reads a library file once): the corner sections
    expand to the same lines in the same order as with plain includes."""
    full = Path(full) if full is not None else ngspice_full_lib()
    out = Path(out) if out is not None else fast_library_path()
    if not full.is_file():
        raise NoKitError(f"nokit: {full} not found (set PDK_ROOT/PDK)")
    defined = lib_sections(full.read_text())
    if sections is None:
        names = [s for s in FAST_SECTIONS if s in defined]
        if not names:
            raise KitLibraryError(f"{full} defines none of the sections {FAST_SECTIONS}")
    else:
        names = [s.lower() for s in sections]
        lacking = [s for s in names if s not in defined]
        if lacking:
            raise KitLibraryError(f"the kit library {full} has no section {', '.join(lacking)} "
                                  f"(it has {', '.join(defined)})")
    self_ref = f'"{out.resolve()}"'
    files: dict[str, str] = {}          # absolute kit file -> its section here
    text = [f"* Reduced SKY130 library: the continuous FET/R/C models of {full},",
            "* without BJTs, diodes, legacy discrete corners and specialized cells.",
            "* Generated by chopflow.kit.fast_library(); regenerated when it would differ.",
            "* Do not edit and do not commit: use chopflow.kit.ngspice_full_lib() for the rest.", ""]
    for name in names:
        text.append(f".lib {name}")
        for line in reduce_section(name, defined[name], full.parent):
            m = re.fullmatch(r'\.include "(.*)"', line)
            if not m:
                text.append(line)
                continue
            path = m.group(1)
            if path not in files:
                stem = re.sub(r"[^a-z0-9]+", "_", Path(path).stem.lower()).strip("_")
                sec = f"file_{stem}"
                taken = set(files.values()) | set(defined)
                k = 2
                while sec in taken:
                    sec, k = f"file_{stem}_{k}", k + 1
                files[path] = sec
            text.append(f".lib {self_ref} {files[path]}")
        text += [f".endl {name}", ""]
    text.append("* Each kit file once, called by the sections above")
    for path, sec in files.items():
        text += [f".lib {sec}", f'.include "{path}"', f".endl {sec}"]
    return "\n".join(text) + "\n"


def fast_library(sections=None, out: Path | None = None) -> Path:
    """Write the reduced library (default build/kit/<PDK>/sky130_fast.lib.spice) when its
    text would change; concurrent callers are safe (temporary file, then os.replace)."""
    out = Path(out) if out is not None else fast_library_path()
    text = fast_library_text(sections=sections, out=out)
    try:
        if out.read_text() == text:
            return out
    except (FileNotFoundError, UnicodeDecodeError):
        pass
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=out.name + ".", suffix=".tmp", dir=out.parent)
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.chmod(tmp, 0o644)
        os.replace(tmp, out)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return out


def tool_env() -> dict:
    """Environment for child tools with PDK_ROOT and PDK exported."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = pdk_name()
    return env


def main() -> int:
    """`python -m chopflow.kit`: exit 2 saying nokit when the kit is missing (the Makefile's
    first step of every target that needs it, so that nothing is deleted without one)."""
    try:
        print(f"kit: {require_kit()}")
    except NoKitError as e:
        print(str(e), file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
