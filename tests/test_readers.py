import struct

import numpy as np
import pytest

from baltrack import bitmap, netlist, raw


def write_binary(path, names, rows, points=None):
    header = [
        "Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    header.append("Binary:")
    payload = b"".join(struct.pack("<%dd" % len(row), *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\n").encode() + payload)


def test_raw_binary_round_trip(tmp_path):
    path = tmp_path / "a.raw"
    write_binary(path, ["time", "v(a)", "v(x1.b)"], [[0, 1, 2], [1e-9, 3, 4]])
    data = raw.read(path)
    assert list(data.time) == [0, 1e-9]
    assert list(data.v("x1.b")) == [2, 4]
    assert list(data["V(A)"]) == [1, 3]


def test_raw_ascii(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: t\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                    "\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n0\t0\n\t5\n1\t1e-9\n\t6\n")
    assert list(raw.read(path).v("a")) == [5, 6]


def test_raw_truncated_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_binary(path, ["time", "v(a)"], [[0, 1], [1, 2]], points=3)
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_raw_empty_and_garbled_fail(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(raw.RawError):
        raw.read(empty)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("this is not a raw file\nBinary:\n")
    with pytest.raises(raw.RawError):
        raw.read(garbled)
    with pytest.raises(FileNotFoundError):
        raw.read(tmp_path / "missing.raw")


def test_raw_missing_vector_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_binary(path, ["time", "v(a)"], [[0, 1]])
    with pytest.raises(raw.RawError):
        raw.read(path).v("b")


NETLIST = """* test
.subckt pair a b e vcc gnd
xq1 vcc a e gnd npn13G2 Nx=2
xq2 vcc b e gnd npn13G2
+ Nx=1
xm1 e bias gnd gnd sg13_lv_nmos w=1u l=1u   ; tail
xcw e gnd cparasitic c=1f   $ wire
.ends pair
.subckt top in vcc gnd
xp1 in n1 t vcc gnd pair
xr1 n1 gnd gnd rppd w=1u l=1u
.ends
xtop sig vdd 0 top
"""


def test_netlist_flattens_to_ngspice_names():
    hbts, moses = netlist.devices(NETLIST)
    assert hbts == [("xtop.xp1.xq1", "vdd", "xtop.t"), ("xtop.xp1.xq2", "vdd", "xtop.t")]
    assert moses == [("xtop.xp1.xm1", "xtop.t", "xtop.xp1.bias", "0")]


@pytest.mark.parametrize("line", [
    "xq3 vcc a e gnd npn13G2l Nx=1",
    "xm2 e bias gnd gnd sg13_hv_nmos w=1u l=1u",
    "xz1 a b missing_block",
])
def test_netlist_unknown_model_fails(line):
    with pytest.raises(netlist.NetlistError, match="unknown"):
        netlist.devices(NETLIST.replace("xcw e gnd cparasitic c=1f   $ wire", line))


def test_netlist_port_mismatch_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.devices(NETLIST.replace("xtop sig vdd 0 top", "xtop sig vdd top"))
    with pytest.raises(netlist.NetlistError):
        netlist.devices(".subckt a b\nr1 b 0 1\n")


MAP_TEXT = """# Bit map

| line | position | stream |
|---|---|---|
""" + "".join(f"| data{i} | {p} | d |\n" for i, p in enumerate([0, 4, 2, 6, 1, 5, 3, 7])) + \
    "".join(f"| edge{i} | {p} | e |\n" for i, p in enumerate([0, 4, 2, 6, 1, 5, 3, 7]))


def test_bitmap_reads_the_table(tmp_path):
    path = tmp_path / "map.md"
    path.write_text(MAP_TEXT)
    positions = bitmap.read(path)
    assert positions["data1"] == 4 and positions["edge7"] == 7


@pytest.mark.parametrize("damage", [
    lambda t: t.replace("| data3 | 6 |", "| data3 | 9 |"),
    lambda t: t.replace("| edge2 | 2 | e |\n", ""),
    lambda t: t.replace("| data1 | 4 |", "| data1 | 0 |"),
    lambda t: t.replace("| data5 | 5 |", "| data5 | five |"),
])
def test_bitmap_garbled_fails(tmp_path, damage):
    path = tmp_path / "map.md"
    path.write_text(damage(MAP_TEXT))
    with pytest.raises(bitmap.BitMapError):
        bitmap.read(path)


def test_netlist_reads_local_subcircuits():
    text = """.subckt outer a gnd
.subckt inner x gnd
xm1 x x gnd gnd sg13_lv_nmos w=1u l=1u
.ends inner
xi1 a gnd inner
.ends outer
xo n1 0 outer
"""
    hbts, moses = netlist.devices(text)
    assert moses == [("xo.xi1.xm1", "n1", "n1", "0")]


def test_netlist_lists_the_extracted_cells():
    text = ("* The cells of bench lane\n* phase_interpolator, extracted by Magic\n.subckt phase_interpolator a\n"
            ".ends phase_interpolator\n* sampler\n.subckt sampler a\n.ends sampler\n"
            "* divider, extracted by Magic\n.subckt divider a\n.ends divider\n")
    assert netlist.extracted_cells(text) == ["phase_interpolator", "divider"]
    assert netlist.extracted_cells("* sampler\n* a comment, extracted from nowhere in particular\n") == []
