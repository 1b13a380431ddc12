"""Terminal-pair check tests"""

import struct

import pytest

from sar_analysis.records import RecordError
from sar_analysis.stress import read_raw, read_subcircuit, worst_pairs
from sar_analysis.stress_post import split, worst_by_device

NETLIST = """* two devices
.subckt cell vdd vss smp vin vout
XMswitch vout gate vin vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XCboot top gate cap_cmim w=5u
+ l=5u m=1
.ends
"""


def plot(gate, top):
    return {
        "time": [0.0, 1e-9, 2e-9],
        "v(vdd)": [1.2, 1.2, 1.2],
        "v(vss)": [0.0, 0.0, 0.0],
        "v(vin)": [0.5, 0.5, 0.5],
        "v(vout)": [0.5, 0.5, 0.0],
        "v(x1.gate)": gate,
        "v(x1.top)": top,
    }


def pairs(values):
    ports, devices = read_subcircuit(NETLIST, "cell")
    found = worst_pairs(values, "x1", ports, ["vdd", "vss", "smp", "vin", "vout"], devices)
    return {(device, pair): (excess, span) for excess, span, _, device, pair in found}


def test_netlist_is_read_with_continuations():
    ports, devices = read_subcircuit(NETLIST, "cell")
    assert ports == ["vdd", "vss", "smp", "vin", "vout"]
    assert devices == [("xmswitch", "sg13_lv_nmos", ["vout", "gate", "vin", "vss"]),
                       ("xcboot", "cap_cmim", ["top", "gate"])]


def test_every_pair_is_checked():
    found = pairs(plot([0.0, 1.0, 1.7], [0.0, 1.0, 0.6]))
    assert len(found) == 6 + 1
    assert found[("x1.xmswitch", "dg")][1] == pytest.approx(1.7)
    assert found[("x1.xcboot", "pm")][1] == pytest.approx(1.1)


def test_inverted_switch_gate_to_bulk_is_excused():
    # gate 1.7 V above vss, but above its inverted channel
    excused = pairs(plot([0.0, 0.0, 1.7], [0.0, 0.0, 0.0]))[("x1.xmswitch", "gb")]
    assert excused[1] == pytest.approx(0.0)
    # a gate below its channel terminals counts
    values = plot([0.0, 0.0, 1.5], [0.0, 0.0, 0.0])
    values["v(vin)"] = [0.5, 0.5, 1.6]
    values["v(vout)"] = [0.5, 0.5, 1.6]
    counted = pairs(values)[("x1.xmswitch", "gb")]
    assert counted[0] == pytest.approx(0.3)


def test_unknown_device_fails():
    with pytest.raises(RecordError):
        read_subcircuit(".subckt cell a b\nXq a b c npn13G2\n.ends\n", "cell")


def test_missing_node_fails():
    values = plot([0.0, 0.0, 0.0], [0.0, 0.0, 0.0])
    del values["v(x1.top)"]
    with pytest.raises(RecordError):
        pairs(values)


def test_binary_raw_is_read(tmp_path):
    header = ("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
              "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n")
    path = tmp_path / "run"
    path.write_bytes(header.encode() + struct.pack("<4d", 0.0, 0.25, 1e-9, 0.75))
    (values,) = read_raw(path)
    assert list(values["time"]) == [0.0, 1e-9]
    assert list(values["v(a)"]) == [0.25, 0.75]


def test_worst_pair_of_each_device():
    results = [(-0.20, 1.0, 1e-9, "x1.xa", "gs", "sine_200"),
               (-0.05, 1.15, 2e-9, "x1.xa", "ds", "rails"),
               (-0.10, 1.1, 3e-9, "x1.xb", "gd", "reset")]
    worst = worst_by_device(results)
    assert [(device, pair) for _, _, _, device, pair, _ in worst] == [("x1.xa", "ds"), ("x1.xb", "gd")]


def test_port_on_ground_reads_zero():
    values = plot([0.0, 1.0, 1.7], [0.0, 1.0, 0.6])
    del values["v(vss)"]
    ports, devices = read_subcircuit(NETLIST, "cell")
    found = worst_pairs(values, "x1", ports, ["vdd", "0", "smp", "vin", "vout"], devices)
    spans = {(device, pair): span for _, span, _, device, pair in found}
    assert spans[("x1.xmswitch", "gb")] == pytest.approx(0.0)
    assert spans[("x1.xmswitch", "db")] == pytest.approx(0.5)


def test_record_is_cut_at_each_state():
    record = {"time": [0.0, 1e-9, 2e-9, 3e-9, 4e-9], "v(a)": [0.0, 0.1, 0.2, 0.3, 0.4]}
    first, second = split(record, [-1e-9, 2e-9])
    assert list(first["v(a)"]) == [0.0, 0.1]
    assert list(second["time"]) == [2e-9, 3e-9, 4e-9]
