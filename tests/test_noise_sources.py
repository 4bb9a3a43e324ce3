"""The transient-noise engine (chopflow/noise_sources.py) on its own: device grouping,
records against their target densities, playback through ngspice's filesource, and the
sizing against a resistor's known 4kT/R."""
import math

import numpy as np
import pytest

from chopflow import ngspice
from chopflow import noise_sources as ns
from tests.kit_guard import need_kit

K_B = 1.380649e-23
SUBCKT = """* two fingers of one device (drain and source swapped in the second), one lone device,
* a capacitor
.subckt amp a b c vss
XM1 a g b vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as=0.29 pd=2 ps=2
XM2 b g a vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XM3 c g vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XC1 a c sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
"""


def _write(tmp_path, text, name="n.spice"):
    p = tmp_path / name
    p.write_text(text)
    return p


# ------------------------------------------------------------------ devices

def test_parallel_fingers_are_one_device(tmp_path):
    devices, noiseless = ns.find_devices(_write(tmp_path, SUBCKT), "amp")
    assert noiseless == ["xc1"]
    assert [d.members for d in devices] == [("xm1", "xm2"), ("xm3",)]
    assert devices[0].name == "xm1_x2" and devices[1].name == "xm3"
    assert (devices[0].plus, devices[0].minus, devices[0].gate, devices[0].bulk) == ("a", "b", "g", "vss")


def test_a_different_gate_or_bulk_is_another_device(tmp_path):
    text = SUBCKT.replace("XM2 b g a vss", "XM2 b h a vss")
    devices, _ = ns.find_devices(_write(tmp_path, text), "amp")
    assert [d.members for d in devices] == [("xm1",), ("xm2",), ("xm3",)]


@pytest.mark.parametrize("card, word", [
    ("XD1 a b sky130_fd_pr__diode_pw2nd_05v5 area=1", "sky130_fd_pr__diode"),
    ("V1 a b 1", "element kind 'v'"),
    ("XM9 a g b sky130_fd_pr__nfet_01v8 L=1 W=1", "d g s b"),
])
def test_a_card_with_no_known_noise_placement_is_an_error(tmp_path, card, word):
    text = SUBCKT.replace(".ends", card + "\n.ends")
    with pytest.raises(ns.NoiseSizingError, match=word):
        ns.find_devices(_write(tmp_path, text), "amp")


def test_missing_cell_is_an_error(tmp_path):
    with pytest.raises(ns.NoiseSizingError, match="no complete .subckt other"):
        ns.find_devices(_write(tmp_path, SUBCKT), "other")


def test_cards_go_inside_the_cell_and_the_original_is_kept(tmp_path):
    text = SUBCKT + ".subckt other x\nR1 x 0 1\n.ends\n"
    out = ns.insert_into_subckt(text, "amp", ["Inz0 a b dc 0 ac 0"])
    lines = out.splitlines()
    assert lines.index("Inz0 a b dc 0 ac 0") == lines.index(".ends") - 1
    assert out.count(".ends") == 2 and text in out.replace("Inz0 a b dc 0 ac 0\n", "")


EXTRACTED = """.subckt amp a b vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.58 w=1 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.15
X3 b g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.15
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=2 l=0.15
X5 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.15 m=2
X6 a g
+ b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.15
C0 a b 1f
.ends
"""


def test_identical_parallel_fingers_become_one_instance_with_m():
    text, merges = ns.merge_parallel_instances(EXTRACTED, "amp")
    cards = [line for line in text.splitlines() if line.startswith(("X", "C"))]
    # X1 is X0 with drain and source swapped (areas with them); X3 swaps the nodes but
    # not the areas: another device. X4 is wider, X5 carries m: both left alone.
    assert merges == {"X0": ["X1", "X2", "X6"]}
    assert cards[0] == "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.15 m=4"
    assert "X3 b g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.15" in cards
    assert any(c.startswith("X4 ") and "m=" not in c for c in cards)
    assert "X5 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.15 m=2" in cards
    assert "C0 a b 1f" in cards and len(cards) == 5


def test_cards_with_expressions_are_left_alone():
    text, merges = ns.merge_parallel_instances(SUBCKT, "amp")
    assert merges == {}
    assert "XM2 b g a vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1" in text


def test_member_vectors_follow_ngspice_names():
    names = ["frequency", "onoise_spectrum", "onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8",
             "onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.1overf", "onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.id",
             "onoise.m.xdut.xm10.msky130_fd_pr__nfet_01v8", "onoise_r.xdut.r1", "onoise_r.xdut.r1_1overf",
             "onoise_r.xdut.r1_thermal",
             # a kit resistor (X card): its two heads are the noisy elements inside it
             "onoise_r.xdut.xrnull.rend1", "onoise_r.xdut.xrnull.rend1_1overf", "onoise_r.xdut.xrnull.rend1_thermal",
             "onoise_r.xdut.xrnull.rend2", "onoise_r.xdut.xrnull.rend2_1overf", "onoise_r.xdut.xrnull.rend2_thermal"]
    assert ns._member_vectors(names, "xdut", "xm1") == [("onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8",
                                                         "onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.1overf")]
    assert ns._member_vectors(names, "xdut", "r1") == [("onoise_r.xdut.r1", "onoise_r.xdut.r1_1overf")]
    assert ns._member_vectors(names, "xdut", "xrnull") == [
        ("onoise_r.xdut.xrnull.rend1", "onoise_r.xdut.xrnull.rend1_1overf"),
        ("onoise_r.xdut.xrnull.rend2", "onoise_r.xdut.xrnull.rend2_1overf")]
    with pytest.raises(ns.NoiseSizingError):
        ns._member_vectors(names, "xdut", "xm2")


def test_kit_resistor_cards_are_noise_devices(tmp_path):
    net = tmp_path / "r.spice"
    net.write_text(".subckt amp a b vss\nXR1 a b vss sky130_fd_pr__res_xhigh_po W=2 L=3.5 mult=1 m=1\n"
                   "XC1 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1\n.ends\n")
    devices, noiseless = ns.find_devices(net, "amp")
    assert [(d.name, d.model, d.plus, d.minus, d.bulk) for d in devices] == [
        ("xr1", "sky130_fd_pr__res_xhigh_po", "a", "b", "vss")]
    assert noiseless == ["xc1"]
    net.write_text(".subckt amp a b vss\nXR1 a b sky130_fd_pr__res_xhigh_po W=2 L=3.5\n.ends\n")
    with pytest.raises(ns.NoiseSizingError, match="r0 r1 sub"):
        ns.find_devices(net, "amp")


# ------------------------------------------------------------------ fits

def test_fit_recovers_white_and_flicker():
    f = np.logspace(0, 7, 71)
    ps = ns.fit_phase(f, np.full_like(f, 3e-24), 2e-19 / f ** 0.84, 0.5, False, "t")
    assert ps.white_a2_hz == pytest.approx(3e-24, rel=1e-12)
    assert ps.flicker_k_a2 == pytest.approx(2e-19, rel=1e-9)
    assert ps.flicker_exponent == pytest.approx(0.84, abs=1e-9)
    assert ps.fit_error_db < 1e-9


def test_fit_refuses_a_density_that_is_not_white_plus_power_law():
    f = np.logspace(0, 7, 71)
    white = 3e-24 * (1 + (f / 1e5) ** 2)     # a pole: 0.5 dB is missed from ~12 kHz on
    with pytest.raises(ns.NoiseSizingError, match="misses the sized density"):
        ns.fit_phase(f, white, None, 0.5, False, "t")


def test_fit_drops_negligible_flicker_and_keeps_negligible_devices_silent():
    f = np.logspace(0, 7, 71)
    ps = ns.fit_phase(f, np.full_like(f, 1e-24), np.full_like(f, 1e-28) / f, 0.1, False, "t")
    assert ps.flicker_k_a2 == 0.0
    silent = ns.fit_phase(f, np.full_like(f, -1.0), None, 1e-9, True, "t")
    assert silent.negligible and silent.white_a2_hz == 0.0


# ------------------------------------------------------------------ records

def _decade_ratio_db(x, dt, target, lo, hi, nseg):
    psd = ns.welch([x], dt, nseg * dt)
    got, _ = ns.band_average(psd.freq_hz, psd.density, lo, hi)
    m = (psd.freq_hz >= lo) & (psd.freq_hz <= hi)
    return 10 * math.log10(got / np.mean(target(psd.freq_hz[m])))


@pytest.mark.parametrize("lo", [1e3, 1e4, 1e5])
def test_white_record_has_its_density(lo):
    rng = np.random.default_rng(1)
    x = 2e-12 * ns.white_record(2 ** 20, 2e-7, rng)
    assert abs(_decade_ratio_db(x, 2e-7, lambda f: np.full_like(f, 4e-24), lo, 10 * lo, 4096)) < 0.1


@pytest.mark.parametrize("alpha", [0.84, 1.0])
@pytest.mark.parametrize("lo", [1e2, 1e3, 1e4])
def test_flicker_record_has_its_density(alpha, lo):
    rng = np.random.default_rng(2)
    x = ns.flicker_record(2 ** 21, 2e-7, alpha, rng)
    assert abs(_decade_ratio_db(x, 2e-7, lambda f: f ** -alpha, lo, 10 * lo, 2 ** 15)) < 0.2


def test_flicker_record_of_double_density_misses():
    """The check above can fail: a density off by 2x (3 dB) lands far outside 0.2 dB."""
    rng = np.random.default_rng(2)
    x = math.sqrt(2) * ns.flicker_record(2 ** 21, 2e-7, 1.0, rng)
    assert abs(_decade_ratio_db(x, 2e-7, lambda f: f ** -1.0, 1e3, 1e4, 2 ** 15) - 3.01) < 0.2


def _sized(white_by_phase, flicker=0.0, alpha=1.0):
    dev = ns.NoiseDevice("xm", "nfet", "a", "b", "g", "vss", ("xm",))
    phases = {p: ns.PhaseSize(w, flicker, alpha, 0.0, w == 0, 0.1) for p, w in white_by_phase.items()}
    return ns.SizedDevice(dev, phases, {})


def test_device_record_follows_the_phase_it_is_in():
    """A switch on in phase 1 only: its record has the phase-1 density while phase 1 lasts,
    nothing in phase 2, and the smaller amplitude (silence) in the dead time."""
    n, dt = 2 ** 18, 2e-7
    idx = np.where((np.arange(n) // 25) % 2 == 0, 0, 1)
    idx[(np.arange(n) % 25) == 24] = -1
    x = ns.device_record(_sized({"p1": 1e-24, "p2": 0.0}), idx, ["p1", "p2"], dt, ns.seed_for("t"))
    var_p1 = np.var(x[idx == 0])
    assert var_p1 == pytest.approx(1e-24 * 0.5 / dt, rel=0.02)
    assert np.all(x[idx == 1] == 0) and np.all(x[idx == -1] == 0)


def test_records_are_fixed_by_their_seed():
    idx = np.zeros(4096, dtype=int)
    sd = _sized({"p1": 1e-24}, flicker=1e-20)
    a = ns.device_record(sd, idx, ["p1"], 2e-7, ns.seed_for("x", 1))
    b = ns.device_record(sd, idx, ["p1"], 2e-7, ns.seed_for("x", 1))
    c = ns.device_record(sd, idx, ["p1"], 2e-7, ns.seed_for("x", 2))
    assert np.array_equal(a, b) and np.std(a - c) > 0.5 * np.std(a)


def test_record_file_round_trip(tmp_path):
    cols = np.column_stack([np.sin(np.arange(100) / 7) * 3e-9, np.zeros(100), -np.arange(100) * 1e-12])
    scale = ns.write_record(tmp_path / "r.txt", 1e-6, cols)
    d = np.loadtxt(tmp_path / "r.txt")
    assert d.shape == (100, 4)
    assert np.allclose(d[:, 0], np.arange(100) * 1e-6, rtol=1e-9, atol=0)
    back = d[:, 1:] * np.array(scale)
    assert np.allclose(back, cols, rtol=0, atol=1e-4 * np.max(np.abs(cols)))


# ------------------------------------------------------------------ clocks and densities

def test_spice_pulse_matches_its_definition():
    t = np.array([0, 0.5, 1.0, 1.05, 1.1, 3.0, 3.1, 3.15, 3.2, 10.0, 11.05])
    v = ns.spice_pulse(t, 0.0, 1.8, 1.0, 0.1, 0.1, 2.0, 10.0)
    assert np.allclose(v, [0, 0, 0, 0.9, 1.8, 1.8, 1.8, 0.9, 0, 0, 0.9])


def test_phase_index_and_overlap():
    a, b = np.array([1.8, 0.0, 0.0, 0.9]), np.array([0.0, 0.0, 1.8, 0.0])
    assert list(ns.phase_index([a, b], 0.9)) == [0, -1, 1, -1]
    with pytest.raises(ns.NoiseSizingError, match="overlap"):
        ns.phase_index([a, a], 0.9)


def test_chopped_density_passes_white_and_moves_flicker():
    f = np.array([1e3])
    white = _sized({"p1": 2e-24})
    assert ns.chopped_density(white, "p1", f, 2e5)[0] == pytest.approx(2e-24, rel=2e-3)
    flicker = _sized({"p1": 1e-30}, flicker=1e-18, alpha=1.0)
    got = ns.chopped_density(flicker, "p1", f, 2e5)[0]
    # 1/f read at the odd harmonics: sum 8/(pi^2 n^2) K/(n f_c), n odd, ~ 8 K 1.0518/(pi^2 f_c)
    assert got == pytest.approx(8 * 1e-18 * 1.05179979 / (math.pi ** 2 * 2e5), rel=2e-3)
    assert got < 1e-2 * flicker.phases["p1"].density(f)[0]   # ~ f / f_c


def test_band_average_and_empty_band():
    f = np.arange(0, 3000, 250.0)
    d = np.where((f >= 500) & (f <= 2000), 2.0, 100.0)
    assert ns.band_average(f, d, 500, 2000) == (2.0, 7)
    with pytest.raises(ValueError):
        ns.band_average(f, d, 2100, 2200)


def test_interp_refuses_extrapolation():
    with pytest.raises(ValueError, match="outside the sweep"):
        ns.interp_loglog(np.array([0.5]), np.array([1.0, 10.0]), np.array([1.0, 2.0]))


# ------------------------------------------------------------------ with ngspice

def test_filesource_plays_each_column_into_its_device(tmp_path):
    """Sign, scale and column order of the playback: two resistors, two records."""
    need_kit("ngspice")
    dt, n = 1e-6, 200
    cols = np.column_stack([1e-6 * np.sin(np.arange(n) / 5), 3e-6 * np.cos(np.arange(n) / 9)])
    run = tmp_path / "run"
    run.mkdir()
    scale = ns.write_record(run / "rec.txt", dt, cols)
    devs = [ns.NoiseDevice("r1", "resistor", "a", "0", "", "", ("r1",)),
            ns.NoiseDevice("r2", "resistor", "b", "0", "", "", ("r2",))]
    net = ns.insert_into_subckt(".subckt cell a b\nR1 a 0 1k\nR2 b 0 2k\n.ends\n", "cell",
                                ns.filesource_cards(devs, run / "rec.txt", scale))
    deck = f"t\n{net}X1 a b cell\n.control\ntran {dt} {(n - 1) * dt} 0 {dt}\nwrdata out.txt v(a) v(b)\n.endc\n.end\n"
    r = ngspice.run_deck(deck, run)
    assert r.returncode == 0, r.log.read_text()
    d = np.loadtxt(run / "out.txt")
    t = d[:, 0]
    for col, (k, ohm) in enumerate(((1, 1e3), (3, 2e3))):
        want = -np.interp(t, np.arange(n) * dt, cols[:, col]) * ohm   # current plus -> minus
        assert np.allclose(d[:, k], want, atol=2e-4 * np.max(np.abs(want))), col


def test_sizing_finds_a_resistors_4kt_over_r(tmp_path):
    """The sizing (contribution / |transfer|^2) of a 10 kOhm resistor behind an RC: its
    white density must be 4kT/R, flat, with no 1/f, whatever the transfer's shape."""
    need_kit("ngspice")
    ohm, temp_k = 10e3, 300.15
    cell = ".subckt cell in out\nR1 in out 10k\nC1 out 0 100p\n.ends\n"
    devices, noiseless = ns.find_devices(_write(tmp_path, cell), "cell")
    assert noiseless == ["c1"] and len(devices) == 1
    net = ns.insert_into_subckt(cell, "cell", ns.sizing_source_cards(devices))
    control = ns.sizing_control(devices, {"p1": "* one phase"}, "x1", "out", "Vin", ns.Sweep(10, 1, 1e8))
    run = tmp_path / "run"
    deck = f"t\n{net}Vin in 0 dc 0 ac 1\nX1 in out cell\nRl out 0 1meg noisy=0\n{control}\n.end\n"
    r = ngspice.run_deck(deck, run)
    assert r.returncode == 0 and r.figures.get("sized_p1") == 1, r.log.read_text()
    s = ns.read_sizing(run, devices, ["p1"], "x1")
    ps = s.devices[0].phases["p1"]
    assert ps.white_a2_hz == pytest.approx(4 * K_B * temp_k / ohm, rel=1e-3)
    assert ps.flicker_k_a2 == 0.0 and ps.fit_error_db < 0.01
    # the transfer falls 40 dB over the sweep: the sizing divides it out exactly
    h = s.devices[0].transfer["p1"]
    assert h[0] / h[-1] > 100
    paths = ns.write_table(s, run / "noise_sources", {"corner": "none"})
    assert all(p.is_file() for p in paths)
