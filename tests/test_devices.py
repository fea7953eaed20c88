import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import devices

CELLS = """
.subckt switch a b on vdd vss
XM1 a on_b b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 on_b on vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
.ends
.subckt other x vss
XM9 x x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
"""

CORE = """
.subckt core in out enable vdd vss
xleft in mid enable vdd vss switch
xright mid out enable vdd vss switch
xspare mid vss other
.ends core
"""


def test_core_devices_name_nets_as_saved():
    found = devices.core_devices(CELLS, CORE, ["vin", "vout", "en", "vdd", "0"], {"switch": None})
    by_name = {device.name: device for device in found}
    assert sorted(by_name) == ["xcore.xleft.xm1", "xcore.xleft.xm2",
                               "xcore.xright.xm1", "xcore.xright.xm2"]
    assert by_name["xcore.xleft.xm1"].polarity == "n"
    assert by_name["xcore.xleft.xm2"].polarity == "p"
    assert by_name["xcore.xleft.xm1"].nodes == {"d": "vin", "g": "xcore.xleft.on_b",
                                                "s": "xcore.mid", "b": "0"}
    assert by_name["xcore.xright.xm1"].nodes["s"] == "vout"
    assert devices.nodes(found) == ["en", "vdd", "vin", "vout", "xcore.mid",
                                    "xcore.xleft.on_b", "xcore.xright.on_b"]


def test_core_devices_keep_only_the_named_devices():
    found = devices.core_devices(CELLS, CORE, ["vin", "vout", "en", "vdd", "0"],
                                 {"switch": {"xm2"}})
    assert [device.name for device in found] == ["xcore.xleft.xm2", "xcore.xright.xm2"]


def test_core_devices_reject_bad_netlists():
    with pytest.raises(ValueError):
        devices.core_devices(CELLS, CORE, ["vin", "vout", "en", "vdd"], {"switch": None})
    with pytest.raises(ValueError):
        devices.core_devices(CELLS.replace(".subckt switch", ".subckt swatch"), CORE,
                             ["vin", "vout", "en", "vdd", "0"], {"switch": None})
    with pytest.raises(ValueError):
        devices.core_devices(CELLS, CORE, ["vin", "vout", "en", "vdd", "0"], {"absent": None})


def nmos(gate="g", drain="d", source="s", bulk="b"):
    return devices.Device("m", "n", drain, gate, source, bulk)


def waves(**values):
    return {name: numpy.array(level, dtype=float) for name, level in values.items()}


def test_device_peak_known_answers():
    # on device: 2.0 V gate to source is the peak, gate to bulk is not counted
    vectors = waves(g=[0.0, 2.0, 3.1], d=[0.0, 1.0, 1.1], s=[0.0, 1.0, 1.1], b=[0.0, 0.0, 0.0])
    assert devices.device_peak(nmos(), vectors) == (pytest.approx(2.0), "gs")
    # a drain 1.0 V above the source, gate low: drain to source wins
    vectors = waves(g=[0.2, 0.2], d=[0.0, 1.0], s=[0.0, 0.0], b=[0.0, 0.0])
    assert devices.device_peak(nmos(), vectors) == (pytest.approx(1.0), "ds")
    # gate-to-bulk counts while the device is off
    vectors = waves(g=[0.3, 0.3], d=[0.3, 0.3], s=[0.3, 0.3], b=[-1.9, -1.9])
    assert devices.device_peak(nmos(), vectors) == (pytest.approx(2.2), "gb")


def test_device_peak_pmos_sign():
    # a pmos with its gate 1.8 V below its source is on, so its bulk is left out
    pmos = devices.Device("m", "p", "d", "g", "s", "b")
    vectors = waves(g=[0.0], d=[1.2], s=[1.2], b=[3.5])
    assert devices.device_peak(pmos, vectors) == (pytest.approx(1.2), "gs")
    # the same voltages on an nmos leave it off, so gate to bulk counts
    assert devices.device_peak(nmos(), vectors) == (pytest.approx(3.5), "gb")


def test_ground_and_missing_nets():
    vectors = waves(g=[1.0, 1.5], d=[0.5, 0.5])
    assert devices.device_peak(nmos(source="0", bulk="0"), vectors)[0] == pytest.approx(1.5)
    with pytest.raises(ValueError):
        devices.device_peak(nmos(), vectors)


def test_worst_device_in_both_orders():
    vectors = waves(g1=[1.0], g2=[1.9], d=[0.0], s=[0.0], b=[0.0])
    low = devices.Device("low", "n", "d", "g1", "s", "b")
    high = devices.Device("high", "n", "d", "g2", "s", "b")
    assert devices.worst_device([low, high], vectors)[:2] == (pytest.approx(1.9), "high")
    assert devices.worst_device([high, low], vectors)[:2] == (pytest.approx(1.9), "high")
    with pytest.raises(ValueError):
        devices.worst_device([], vectors)


def test_worst_by_cell_keeps_each_cells_own_worst():
    vectors = waves(g1=[1.0], g2=[1.9], g3=[1.4], d=[0.0], s=[0.0], b=[0.0])
    low = devices.Device("low", "n", "d", "g1", "s", "b", cell="latch")
    high = devices.Device("high", "n", "d", "g2", "s", "b", cell="boot")
    middle = devices.Device("middle", "n", "d", "g3", "s", "b", cell="latch")
    for order in ([low, high, middle], [middle, high, low]):
        found = devices.worst_by_cell(order, vectors)
        assert sorted(found) == ["boot", "latch"]
        assert found["latch"][:2] == (pytest.approx(1.4), "middle")
        assert found["boot"][:2] == (pytest.approx(1.9), "high")


def test_core_devices_carry_their_cell():
    found = devices.core_devices(CELLS, CORE, ["vin", "vout", "en", "vdd", "0"],
                                 {"switch": None, "other": None})
    assert {device.name: device.cell for device in found}["xcore.xspare.xm9"] == "other"
    assert {device.cell for device in found} == {"switch", "other"}


def test_lowest_in_both_orders():
    vectors = waves(a=[0.2, -0.1], b=[-0.4, 0.3])
    assert devices.lowest(vectors, ["a", "b"]) == (pytest.approx(-0.4), "b")
    assert devices.lowest(vectors, ["b", "a"]) == (pytest.approx(-0.4), "b")
    with pytest.raises(ValueError):
        devices.lowest(vectors, ["a", "c"])


def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(numpy.array(rows, dtype="<f8").tobytes())


def test_read_raw(tmp_path):
    path = tmp_path / "waves.raw"
    write_raw(path, ["time", "v(xcore.b9)", "v(vin)"], [[0.0, 0.1, 0.5], [1e-9, -0.2, 0.6]])
    vectors = devices.read_raw(path)
    assert list(vectors["xcore.b9"]) == [0.1, -0.2]
    assert list(vectors["vin"]) == [0.5, 0.6]
    assert list(vectors["time"]) == [0.0, 1e-9]


def test_read_raw_rejects_short_or_garbled_files(tmp_path):
    short = tmp_path / "short.raw"
    write_raw(short, ["time", "v(a)"], [[0.0, 1.0]], points=3)
    with pytest.raises(ValueError):
        devices.read_raw(short)
    text = tmp_path / "text.raw"
    text.write_text("Title: test\nValues:\n 0 0.0\n")
    with pytest.raises(ValueError):
        devices.read_raw(text)


def test_after_keeps_the_later_samples():
    vectors = waves(time=[0.0, 1e-7, 2e-7, 3e-7], a=[-0.5, 0.1, 0.2, 0.3])
    later = devices.after(vectors, 1.5e-7)
    assert list(later["a"]) == [0.2, 0.3]
    assert list(later["time"]) == [2e-7, 3e-7]
    with pytest.raises(ValueError):
        devices.after(vectors, 1e-6)
    with pytest.raises(ValueError):
        devices.after({"a": numpy.array([0.0])}, 0.0)
