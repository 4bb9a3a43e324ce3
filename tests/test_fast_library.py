"""The reduced library of chopflow.kit.fast_library() against the kit's full combined
library: the same numbers for .op, .ac, .noise, .tran at tt/ss/ff and for Monte Carlo
(mismatch at tt_mm, process at mc); it follows the kit's text and is regenerated."""
import multiprocessing
import re
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from chopflow import kit, ngspice
from tests.kit_guard import need_kit

RTOL = 1e-9
CORNERS = ("tt", "ss", "ff")
SEEDS = (11, 12, 13, 14, 15)
PARALLEL = 2            # ngspice processes at once (the machine's cores are shared)

# A two-stage amplifier in a gain-2 loop: nfet_01v8 at L 1 (nf 1 and 4) and L 0.15
# (nf 1 and 4, W/nf >= 0.42), pfet_01v8, a MIM Miller capacitor, xhigh_po feedback
# resistors, and two clocked switches to a load; instances as xschem writes them.
CIRCUIT = """\
Vdd vdd 0 1.8
Vin inp 0 dc 0.9 ac 1 sin(0.9 10m 50k)
Vcm cm 0 0.9
Vphi phi 0 pulse(1.8 0 5u 50n 50n 4.9u 10u)
Ib vdd ibias 10u
XMb ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 mult=1 m=1
XMtail tails ibias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4 mult=1 m=1
Vitail tail tails 0
XM1 d1 inn tail 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 mult=1 m=1
XM2 d2 inp tail 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 mult=1 m=1
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 mult=1 m=1
XM4 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 mult=1 m=1
Vi5 vdd vdd5 0
XM5 out d2 vdd5 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=4 mult=1 m=1
XM6 out ibias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 mult=1 m=1
XCc out d2 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XRf out inn 0 sky130_fd_pr__res_xhigh_po_0p35 L=20 mult=1 m=1
XRg inn cm 0 sky130_fd_pr__res_xhigh_po_0p35 L=20 mult=1 m=1
XMs1 out phi sw 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMs2 sw phi sw2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=4 mult=1 m=1
Cl sw2 0 1p
"""
OP_VECTORS = ("v(out) v(d1) v(d2) v(tail) v(inn) v(ibias) v(sw2) xrf.x0.t1 "
              "i(Vdd) i(Vcm) i(Vitail) i(Vi5) "
              "@m.xm2.msky130_fd_pr__nfet_01v8[gm] @m.xms1.msky130_fd_pr__nfet_01v8[id]")
TRAN_SAMPLES = np.linspace(2e-6, 40e-6, 9)


def corner_deck(lib: Path, corner: str) -> str:
    """One library load, then every analysis; wrdata keeps 17 digits (numdgt)."""
    return f"""* fast library comparison, {corner}
.lib "{lib}" {corner}
{CIRCUIT}
.control
set numdgt=17
set wr_vecnames
set wr_singlescale
op
wrdata op.txt {OP_VECTORS}
ac dec 2 10 100Meg
wrdata ac.txt vm(out) vp(out) vm(d2) vp(d2)
noise v(out) Vin dec 2 1 1Meg
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
setplot noise2
wrdata noise_total.txt onoise_total inoise_total
tran 0.1u 40u
wrdata tran.txt v(out) v(sw2) i(Vdd)
.endc
.end
"""


def mc_deck(lib: Path, section: str) -> str:
    """Reproducible Monte Carlo: setseed N, mc_source, op, all in one .control loop."""
    return f"""* fast library comparison, Monte Carlo at {section}
.lib "{lib}" {section}
{CIRCUIT}
.control
set numdgt=17
set wr_vecnames
set wr_singlescale
set appendwrite
let run = 0
while run < {len(SEEDS)}
  let seed = {SEEDS[0]} + run
  setseed $&seed
  mc_source
  op
  wrdata mc.txt {OP_VECTORS}
  let run = run + 1
end
.endc
.end
"""


def read_wrdata(path: Path) -> dict:
    """wrdata text (one scale column, names on a header line, repeated when appended)."""
    lines = path.read_text().splitlines()
    header = lines[0].split()
    rows = [[float(x) for x in line.split()] for line in lines[1:] if line.split() != header]
    data = np.array(rows, ndmin=2)
    assert data.shape[1] == len(header), path
    return {name: data[:, i] for i, name in enumerate(header)}


def _run(job):
    deck, run_dir, name = job
    return ngspice.run_deck(deck, run_dir, name)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """{(library, case): run folder}; library 'full' or 'fast', case a corner or 'mc_<section>'."""
    need_kit("ngspice")
    libs = {"full": kit.ngspice_full_lib(), "fast": kit.ngspice_lib()}
    assert libs["fast"] == kit.fast_library_path() and libs["fast"].is_file()
    root = tmp_path_factory.mktemp("fast_library")
    jobs = {}
    for name, lib in libs.items():     # full-library runs first: they are the slow ones
        for corner in CORNERS:
            jobs[(name, corner)] = (corner_deck(lib, corner), root / f"{name}_{corner}", "bench")
        for section in ("tt_mm", "mc"):
            jobs[(name, f"mc_{section}")] = (mc_deck(lib, section), root / f"{name}_mc_{section}", "bench")
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        results = dict(zip(jobs, pool.map(_run, jobs.values())))
    for key, r in results.items():
        assert r.returncode == 0, (key, r.log.read_text()[-3000:])
    return {key: r.run_dir for key, r in results.items()}


def assert_same(full: dict, fast: dict, what: str) -> None:
    """Agreement to RTOL; a difference below it is reported as a warning (expected: none)."""
    assert list(full) == list(fast), what
    exact = True
    for name in full:
        a, b = full[name], fast[name]
        assert a.shape == b.shape, (what, name, a.shape, b.shape)
        np.testing.assert_allclose(b, a, rtol=RTOL, atol=0, err_msg=f"{what}: {name}")
        exact = exact and np.array_equal(a, b)
    if not exact:
        warnings.warn(f"{what}: within {RTOL:g} but not bit-identical")


def _both(runs, case, filename):
    return read_wrdata(runs[("full", case)] / filename), read_wrdata(runs[("fast", case)] / filename)


@pytest.mark.parametrize("corner", CORNERS)
def test_op_is_the_same(runs, corner):
    need_kit("ngspice")
    full, fast = _both(runs, corner, "op.txt")
    assert abs(full["v(out)"][0] - 0.9) < 0.01, full    # the loop holds the output at Vcm
    assert_same(full, fast, f"op {corner}")


@pytest.mark.parametrize("corner", CORNERS)
def test_ac_is_the_same(runs, corner):
    need_kit("ngspice")
    full, fast = _both(runs, corner, "ac.txt")
    assert len(full["frequency"]) >= 10 and full["vm(out)"][0] == pytest.approx(2, rel=1e-3)
    assert_same(full, fast, f"ac {corner}")


@pytest.mark.parametrize("corner", CORNERS)
def test_noise_is_the_same(runs, corner):
    need_kit("ngspice")
    full, fast = _both(runs, corner, "noise.txt")
    on = full["onoise_spectrum"]
    assert on[0] > 2 * on[2], "no 1/f noise: V/rtHz at 1 Hz not near sqrt(10) times 10 Hz"
    assert_same(full, fast, f"noise spectrum {corner}")
    assert_same(*_both(runs, corner, "noise_total.txt"), f"noise total {corner}")


@pytest.mark.parametrize("corner", CORNERS)
def test_tran_is_the_same(runs, corner):
    need_kit("ngspice")
    full, fast = _both(runs, corner, "tran.txt")
    for name in ("v(out)", "v(sw2)", "i(Vdd)"):
        a = np.interp(TRAN_SAMPLES, full["time"], full[name])
        b = np.interp(TRAN_SAMPLES, fast["time"], fast[name])
        np.testing.assert_allclose(b, a, rtol=RTOL, atol=0, err_msg=f"tran {corner}: {name}")
    assert_same(full, fast, f"tran {corner} (every time point)")


@pytest.mark.parametrize("section", ("tt_mm", "mc"))
def test_monte_carlo_is_the_same(runs, section):
    need_kit("ngspice")
    full, fast = _both(runs, f"mc_{section}", "mc.txt")
    assert len(full["v(out)"]) == len(SEEDS)
    assert np.ptp(full["i(Vitail)"]) > 0, "the seeds drew nothing"
    assert_same(full, fast, f"Monte Carlo {section}")


# ---------------------------------------------------------------- generation
def test_regenerated_after_removal_or_edit(tmp_path, monkeypatch):
    need_kit("ngspice")
    out = tmp_path / "kit" / "sky130_fast.lib.spice"
    monkeypatch.setattr(kit, "fast_library_path", lambda: out)
    assert kit.ngspice_lib() == out
    text = out.read_text()
    sections = re.findall(r"^\.lib (\w+)$", text, re.M)
    assert [s for s in sections if not s.startswith("file_")] == list(kit.FAST_SECTIONS)
    assert "models_bjt" not in text and "models_diodes" not in text and "/corners/" not in text
    full_dir = kit.ngspice_full_lib().parent.resolve()
    for inc in re.findall(r'^\.include "(.*)"$', text, re.M):
        assert Path(inc).is_absolute() and Path(inc).is_file() and full_dir in Path(inc).parents

    mtime = out.stat().st_mtime_ns
    assert kit.ngspice_lib() == out and out.stat().st_mtime_ns == mtime   # same text: not rewritten
    out.unlink()
    assert kit.ngspice_lib().read_text() == text
    out.write_text(text.replace("file_models_fet", "file_models_fet_edited"))
    assert kit.ngspice_lib().read_text() == text
    out.write_text(text + "* a local edit\n")
    assert kit.ngspice_lib().read_text() == text
    assert sorted(p.name for p in out.parent.iterdir()) == [out.name]    # no temporary left


def _write_lib(out: str) -> str:
    return kit.fast_library(out=Path(out)).read_text()


def test_concurrent_writers_leave_one_whole_file(tmp_path):
    need_kit("ngspice")
    out = tmp_path / "sky130_fast.lib.spice"
    with multiprocessing.get_context("spawn").Pool(4) as pool:
        texts = pool.map(_write_lib, [str(out)] * 8)
    assert len(set(texts)) == 1 and out.read_text() == texts[0]
    assert sorted(p.name for p in tmp_path.iterdir()) == [out.name]


def test_a_section_the_kit_lacks_is_a_clear_error(tmp_path):
    need_kit("ngspice")
    with pytest.raises(kit.KitLibraryError, match=r"no section tt_typo .*\(it has tt, sf, ff"):
        kit.fast_library(sections=("tt", "tt_typo"), out=tmp_path / "x.lib.spice")
    assert not (tmp_path / "x.lib.spice").exists()
    one = kit.fast_library(sections=("ss",), out=tmp_path / "ss.lib.spice").read_text()
    assert re.findall(r"^\.lib (\w+)$", one, re.M)[0] == "ss"


def test_sections_follow_the_kit_text(tmp_path, monkeypatch):
    """Sections come from the kit's own text: a kit whose tt section has an extra include
    and lacks the other corners gives a library with that include and only tt."""
    need_kit("ngspice")
    combined = tmp_path / "nokit" / "libs.tech" / "combined"
    for rel in ("continuous/parameters_fet_tt.spice", "continuous/models_global.spice",
                "continuous/models_fet.spice", "continuous/models_resistors.spice",
                "continuous/models_capacitors.spice", "continuous/models_bjt.spice",
                "continuous/models_new.spice", "corners/tt.spice"):
        (combined / rel).parent.mkdir(parents=True, exist_ok=True)
        (combined / rel).write_text("* stand-in\n")
    (combined / "sky130.lib.spice").write_text(
        "* a kit\n.lib tt\n.param MC_MM_SWITCH=0\n+ mismatch_factor=1\n"
        ".include continuous/parameters_fet_tt.spice\n.include continuous/models_global.spice\n"
        ".include continuous/models_fet.spice\n.include continuous/models_bjt.spice\n"
        ".include \"continuous/models_new.spice\"\n.include continuous/models_resistors.spice\n"
        ".include continuous/models_capacitors.spice\n.include corners/tt.spice\n.endl tt\n"
        ".lib hh\n.include continuous/models_fet.spice\n.endl hh\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    assert kit.fast_library_path() == kit.ROOT / "build" / "kit" / "nokit" / "sky130_fast.lib.spice"
    text = kit.fast_library_text(out=tmp_path / "fast.lib.spice")
    assert re.findall(r"^\.lib (\w+)$", text, re.M)[0] == "tt"
    assert ".lib hh" not in text and "models_bjt" not in text and "/corners/" not in text
    assert ".param MC_MM_SWITCH=0 mismatch_factor=1" in text
    incs = re.findall(r'^\.include "(.*)"$', text, re.M)
    assert [Path(i).name for i in incs] == ["parameters_fet_tt.spice", "models_global.spice",
                                             "models_fet.spice", "models_new.spice",
                                             "models_resistors.spice", "models_capacitors.spice"]
    assert f'.lib "{(tmp_path / "fast.lib.spice").resolve()}" file_models_new' in text
    with pytest.raises(kit.KitLibraryError, match="hh .*does not include"):
        kit.fast_library_text(sections=("hh",), out=tmp_path / "hh.lib.spice")
