"""The RC view's wires in the noise bench: quieted in the played copy (one source a resistor
would need thousands of transfer runs), their noise measured by .noise and added to the row
in power (blocks/chopper_opamp/noise.py)."""
from pathlib import Path

from blocks.chopper_opamp import noise
from chopflow import noise_sources as ns

NET = """* test
.subckt chopper_opamp inp inn ibias phi1 phi2 out vdd vss
X1 out inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
R1 out.n1 out 2.5
R2 vss.n1 vss 0.3 noisy=0
C1 out vss 1f
.ends
Rbench out x 1k
"""


def test_wires_inside_the_block_are_quieted_and_counted(tmp_path):
    src = tmp_path / "net.spice"
    src.write_text(NET)
    out, n = noise.quiet_wires(src, tmp_path)
    text = out.read_text()
    assert n == 1 and out != src                                 # R2 was quiet already
    assert "R1 out.n1 out 2.5 noisy=0" in text
    assert "R2 vss.n1 vss 0.3 noisy=0" in text and text.count("noisy=0") == 2
    assert "Rbench out x 1k\n" in text                           # the bench's own resistor untouched
    devices, noiseless = ns.find_devices(out, "chopper_opamp")
    assert [d.name for d in devices] == ["x1"]
    assert {"r1", "r2", "c1"} <= set(noiseless)


def test_a_netlist_without_wires_is_returned_as_it_is(tmp_path):
    src = tmp_path / "net.spice"
    src.write_text(NET.replace("R1 out.n1 out 2.5\n", "").replace("R2 vss.n1 vss 0.3 noisy=0\n", ""))
    out, n = noise.quiet_wires(src, tmp_path)
    assert n == 0 and out == src


def test_rc_subnodes_share_the_schematics_net_key():
    """A finger on the RC view's subnodes has the net_key of the schematic's device, and a
    key of its own (another finger cluster of the same device is another noise device)."""
    a = ns.NoiseDevice("x1", "sky130_fd_pr__nfet_01v8", "out.t3", "vss.t1", "inp.t0", "vss.t2", ("x1",))
    b = ns.NoiseDevice("xm1", "sky130_fd_pr__nfet_01v8", "vss", "out", "inp", "vss", ("xm1",))
    a2 = ns.NoiseDevice("x7", "sky130_fd_pr__nfet_01v8", "out.t9", "vss.t4", "inp.t0", "vss.t2", ("x7",))
    assert a.net_key == b.net_key == a2.net_key and b.key == b.net_key
    assert a.key != a2.key
    c = ns.NoiseDevice("x2", "sky130_fd_pr__nfet_01v8", "out.t3", "vss.t1", "inn.t0", "vss.t2", ("x2",))
    assert c.net_key != a.net_key


def test_records_split_where_filesource_stops_reading(tmp_path):
    """filesource reads at most FILESOURCE_MAX_COLUMNS device columns a line: more devices
    are played from several records, every device once; one record past it is refused."""
    import numpy as np
    import pytest
    m = ns.FILESOURCE_MAX_COLUMNS
    parts = ns.record_parts(2 * m + 3)
    assert [len(p) for p in parts] == [m, m, 3] and sorted(i for p in parts for i in p) == list(range(2 * m + 3))
    assert ns.record_parts(m) == [range(0, m)]
    ns.write_record(tmp_path / "ok.txt", 1e-6, np.ones((4, m)))
    line = (tmp_path / "ok.txt").read_text().splitlines()[0]
    assert len(line) < 500                                     # 496 characters still read in ngspice 45
    with pytest.raises(ns.NoiseSizingError, match="columns"):
        ns.write_record(tmp_path / "no.txt", 1e-6, np.ones((4, m + 1)))
    dev = ns.NoiseDevice("x1", "m", "a", "b", "g", "b", ("x1",))
    assert ns.filesource_cards([dev], tmp_path / "ok.txt", [1.0])[1].startswith("anz [")
    two = ns.filesource_cards([dev], tmp_path / "ok.txt", [1.0], part=2)
    assert two[1].startswith("anz2 [") and f"{ns.RECORD_MODEL}2 filesource" in two[2]
