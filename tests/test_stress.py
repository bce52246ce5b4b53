"""Tests of the netlist reader and the terminal stress measurement."""

import numpy as np
import pytest

from kolclapp import measure, netlist
from kolclapp.measure import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_devices_of_a_subcircuit():
    found = netlist.devices(CASES / "stress_cell.spice", "stress_cell")
    assert found == [
        ("XM1", ["out", "in", "vss", "vss"]),
        ("XR1", ["out", "top", "vss"]),
        ("XC1", ["top", "vss"]),
        ("Cwire", ["top", "vss"]),
    ]


def test_devices_of_another_subcircuit_in_the_same_file():
    assert netlist.devices(CASES / "stress_cell.spice", "other") == [("XM9", ["a", "b", "c", "c"])]


def test_missing_subcircuit_and_file_fail():
    with pytest.raises(netlist.NetlistError):
        netlist.devices(CASES / "stress_cell.spice", "nokit_cell")
    with pytest.raises(netlist.NetlistError):
        netlist.devices(CASES / "no_such_file.spice", "stress_cell")


def test_garbled_instance_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt bad a b\nX1 w=1\n.ends bad\n")
    with pytest.raises(netlist.NetlistError):
        netlist.devices(path, "bad")


def waves(**nets):
    time = np.linspace(0, 10e-9, 1001)
    return {"time": time, **{name: np.broadcast_to(value(time), time.shape).astype(float) for name, value in nets.items()}}


def test_stress_finds_the_largest_pair():
    devices = [("XA", ["p", "q"]), ("XB", ["q", "r"])]
    data = waves(p=lambda t: 1.0 + 0.5 * np.sin(2 * np.pi * 2.5e9 * t), q=lambda t: 0.0 * t, r=lambda t: 1.2 + 0 * t)
    value, (device, first, second) = measure.terminal_stress(data, devices)
    assert value == pytest.approx(1.5, abs=1e-3)
    assert device == "XA"


def test_stress_picks_the_worst_in_either_order():
    for high in ("p", "r"):
        data = waves(p=lambda t: 0 * t + (1.9 if high == "p" else 1.0), q=lambda t: 0 * t,
                     r=lambda t: 0 * t + (1.9 if high == "r" else 1.0))
        value, (device, _, _) = measure.terminal_stress(data, [("XA", ["p", "q"]), ("XB", ["q", "r"])])
        assert value == pytest.approx(1.9)
        assert device == ("XA" if high == "p" else "XB")


def test_stress_ignores_the_start():
    data = waves(p=lambda t: np.where(t < 2e-9, 3.0, 1.0), q=lambda t: 0 * t)
    assert measure.terminal_stress(data, [("XA", ["p", "q"])], start=2e-9)[0] == pytest.approx(1.0)
    assert measure.terminal_stress(data, [("XA", ["p", "q"])])[0] == pytest.approx(3.0)


def test_stress_fails_on_a_net_not_written():
    with pytest.raises(MeasureError):
        measure.terminal_stress(waves(p=lambda t: 0 * t), [("XA", ["p", "missing"])])


def test_named_columns_are_read(tmp_path):
    path = tmp_path / "named.txt"
    path.write_text(" time net_a net_b\n 0 1 2\n 1e-9 1.5 2.5\n 2e-9 1 2\n")
    data = measure.read_named(path)
    assert list(data) == ["time", "net_a", "net_b"]
    assert data["net_b"][1] == pytest.approx(2.5)


def test_named_columns_fail_on_garbled_files(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(" time net_a\n 0 1\n 1e-9\n")
    with pytest.raises(MeasureError):
        measure.read_named(path)
    path.write_text(" 0 1\n 1e-9 2\n")
    with pytest.raises(MeasureError):
        measure.read_named(path)
