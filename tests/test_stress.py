"""Tests of the device-stress measurement on small hand-made runs."""

import numpy as np
import pytest

from measure import stress
from measure.waves import WaveError

NETLIST = """
.subckt inv a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=1u l=0.13u
XM2 y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
**.subckt pair a y vdd
x1 a mid vdd 0 inv
x2 mid y
+ vdd 0 inv
XH1 y a 0 0 sg13_hv_nmos w=1u l=0.45u
**.ends
xtop a y rail pair
.control
xignored 1 2 3 inv
.endc
"""


def raw(tmp_path, columns, points=3):
    names = ["time", *columns]
    lines = ["Title: test", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{point * 1e-9}")
        lines += [f"\t{columns[name][point]}" for name in columns]
    path = tmp_path / "stress.raw"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_devices_are_flattened_with_their_nets():
    print("flattening the test netlist")
    found = stress.devices(NETLIST)
    assert [path for path, _, _ in found] == ["xtop.x1.xm1", "xtop.x1.xm2", "xtop.x2.xm1", "xtop.x2.xm2"]
    assert found[2][2] == ["y", "xtop.mid", "0", "0"]
    assert found[1][2] == ["xtop.mid", "a", "rail", "rail"]


def test_worst_pair_in_both_orders(tmp_path):
    found = stress.devices(NETLIST)
    for high, low in ((1.6, 1.2), (1.2, 1.6)):
        columns = {"v(a)": [0, 0, 0], "v(y)": [0, 0.1, 0], "v(rail)": [1.2, high, 1.2], "v(xtop.mid)": [1.2, low, 1.2]}
        volts, device, first, second = stress.worst(found, stress.read_raw(raw(tmp_path, columns)))
        assert volts == pytest.approx(1.6)
        assert (device, first, second) == (("xtop.x1.xm2", "a", "rail") if high > low else ("xtop.x1.xm1", "xtop.mid", "a"))
    columns = {"v(a)": [0, -0.3, 0], "v(y)": [0, 0, 0], "v(rail)": [1.2, 1.2, 1.2], "v(xtop.mid)": [1.0, 1.0, 1.0]}
    volts, device, first, second = stress.worst(found, stress.read_raw(raw(tmp_path, columns)))
    assert volts == pytest.approx(1.5)
    assert (device, first, second) == ("xtop.x1.xm2", "a", "rail")


def test_missing_node_fails(tmp_path):
    columns = {"v(a)": [0, 1, 0], "v(y)": [0, 0, 0], "v(rail)": [1, 1, 1]}
    with pytest.raises(WaveError, match="xtop.mid"):
        stress.worst(stress.devices(NETLIST), stress.read_raw(raw(tmp_path, columns)))


def test_garbled_or_short_raw_fails(tmp_path):
    path = raw(tmp_path, {"v(a)": [0, 1, 0]})
    path.write_text(path.read_text().rsplit("\n", 3)[0])
    with pytest.raises(WaveError, match="cut short"):
        stress.read_raw(path)
    path.write_text("Title: nothing here\n")
    with pytest.raises(WaveError, match="not a raw file"):
        stress.read_raw(path)
    with pytest.raises(WaveError, match="no raw file"):
        stress.read_raw(tmp_path / "absent.raw")


def test_no_device_fails():
    with pytest.raises(WaveError, match="no sg13_lv"):
        stress.worst([], {"time": np.zeros(2)})


def test_binary_raw_matches_ascii(tmp_path):
    columns = {"v(a)": [0.0, 1.25, 0.5], "v(xtop.mid)": [1.2, -0.1, 0.3]}
    ascii_values = stress.read_raw(raw(tmp_path, columns))
    header = ["Title: test", "No. Variables: 3", "No. Points: 3", "Variables:",
              "\t0\ttime\ttime", "\t1\tv(a)\tvoltage", "\t2\tv(xtop.mid)\tvoltage", "Binary:", ""]
    table = np.array([[point * 1e-9, columns["v(a)"][point], columns["v(xtop.mid)"][point]] for point in range(3)])
    path = tmp_path / "binary.raw"
    path.write_bytes("\n".join(header).encode() + table.astype("<f8").tobytes())
    binary_values = stress.read_raw(path)
    assert list(binary_values["xtop.mid"]) == list(ascii_values["xtop.mid"]) == [1.2, -0.1, 0.3]
    path.write_bytes("\n".join(header).encode() + table.astype("<f8").tobytes()[:-8])
    with pytest.raises(WaveError, match="cut short"):
        stress.read_raw(path)


def test_bench_devices_are_left_out():
    found = stress.devices(NETLIST + "\nxbench a b rail 0 inv\n")
    assert len(found) == 6
    assert [path for path, _, _ in stress.under(found, ["XTOP"])] == ["xtop.x1.xm1", "xtop.x1.xm2", "xtop.x2.xm1", "xtop.x2.xm2"]
    with pytest.raises(WaveError, match="no instance"):
        stress.under(found, [])


def test_unknown_master_fails():
    print("checking that an unknown master stops the flattening")
    with pytest.raises(WaveError, match=r"^xodd is an instance of mystery_cell,"):
        stress.devices(NETLIST + "\nxodd a b mystery_cell\n")
    nested = NETLIST + "\n.subckt wrap a\nxdeep a 0 not_a_cell\n.ends\nxwrapped a wrap\n"
    with pytest.raises(WaveError, match=r"^xwrapped\.xdeep is an instance of not_a_cell,"):
        stress.devices(nested)


def test_kit_primitives_are_skipped():
    print("flattening a cell of kit primitives around one sg13_lv device")
    primitives = """
.subckt mixed a b vss
XH1 a b vss vss sg13_hv_nmos w=1u l=0.45u
XH2 a b vss vss sg13_hv_pmos w=1u l=0.45u
XC1 a vss cap_cmim w=2u l=2u
XC2 a vss cap_rfcmim w=2u l=2u
XR1 a b rsil w=0.5u l=1u
XR2 a b rppd w=0.5u l=1u
XR3 a b rhigh w=0.5u l=1u
XM1 b a vss vss sg13_lv_nmos w=1u l=0.13u
.ends
xcell in out 0 mixed
"""
    assert stress.devices(primitives) == [("xcell.xm1", "sg13_lv_nmos", ["out", "in", "0", "0"])]
    for master in ("cap_cmim_big", "rsil_trim", "sg13_hv_nmos2", "sg13_lv_rf_nmos"):
        print(f"checking that {master} is not taken for a kit primitive")
        with pytest.raises(WaveError, match=f"xcell.xodd is an instance of {master},"):
            stress.devices(primitives.replace(".ends", f"XODD a b vss vss {master}\n.ends"))


def test_wrong_node_count_fails():
    print("checking that an instance with too few nodes fails")
    with pytest.raises(WaveError, match="xshort gives 3 nodes to inv, which has 4 ports"):
        stress.devices(NETLIST + "\nxshort a b rail inv\n")


def test_misspelt_instance_fails():
    found = stress.devices(NETLIST + "\nxbench a b rail 0 inv\n.subckt caps a\nXC1 a 0 cap_cmim w=2u l=2u\n.ends\nxcaps a caps\n")
    print("checking the post list names against the flattened devices")
    assert len(stress.under(found, ["xtop", "XBENCH"])) == 6
    with pytest.raises(WaveError, match=r"no sg13_lv device lies under xtpo$"):
        stress.under(found, ["xtop", "xtpo"])
    with pytest.raises(WaveError, match=r"no sg13_lv device lies under xbnech, xtpo$"):
        stress.under(found, ["xtpo", "xbench", "xbnech"])
    with pytest.raises(WaveError, match=r"no sg13_lv device lies under xcaps$"):
        stress.under(found, ["xtop", "xcaps"])


def latches(times, high_bits, eoc_high, bits=10):
    """A wave of the decision latches holding a fixed code from 1 ns on."""
    time = np.array(times)
    wave = {"time": time, "eoc": np.where(time >= 1e-9, 1.2 if eoc_high else 0.0, 0.0)}
    for bit in range(bits):
        wave[f"high{bit}"] = np.where(time >= 1e-9, 1.2 if bit in high_bits else 0.0, 0.0)
    return wave


def test_conversion_codes_read_the_latches():
    print("reading two codes from decision latches that change between the conversions")
    time = np.linspace(0, 20e-9, 201)
    first = latches(time, {9, 8, 7, 6, 3, 2, 0}, True)
    second = latches(time, {5, 4, 1}, False)
    wave = {name: np.where(time < 10e-9, first[name], second[name]) for name in first}
    assert stress.conversion_codes(wave, [10e-9, 20e-9], 1.2) == [(973, True), (50, False)]
    print("reading them in the other order")
    wave = {name: np.where(time < 10e-9, second[name], first[name]) for name in first}
    assert stress.conversion_codes(wave, [10e-9, 20e-9], 1.2) == [(50, False), (973, True)]


def test_conversion_codes_are_read_before_the_edge():
    print("checking that a latch reset at the edge itself does not clear the code")
    time = np.linspace(0, 20e-9, 2001)
    wave = latches(time, {9}, True)
    for name in wave:
        if name != "time":
            wave[name] = np.where(time >= 10e-9, 0.0, wave[name])
    assert stress.conversion_codes(wave, [10e-9], 1.2) == [(512, True)]
    assert stress.conversion_codes(wave, [10e-9], 1.2, before=-0.5e-9) == [(0, False)]


def test_conversion_codes_fail_on_missing_input():
    time = np.linspace(0, 20e-9, 21)
    wave = latches(time, {9}, True)
    del wave["high3"]
    with pytest.raises(WaveError, match="no high3"):
        stress.conversion_codes(wave, [10e-9], 1.2)
    wave = latches(time, {9}, True)
    print("checking that an end outside the run fails")
    with pytest.raises(WaveError, match="does not reach"):
        stress.conversion_codes(wave, [30e-9], 1.2)
