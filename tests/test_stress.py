"""Tests of the netlist reader and the terminal stress measurement."""

import numpy as np
import pytest

from kolclapp import measure, netlist, post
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


def test_instances_give_the_model():
    found = netlist.instances(CASES / "stress_cell.spice", "stress_cell")
    assert [model for _, _, model in found] == [
        "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1", None]


# Core stress post script

CORE_NETS = ("g", "s", "vdd", "vss", "b", "vctrl", "vw")
CORE_RUNS = [(code, control) for code in (0, 15) for control in (0.2, 1.6)]


def core_levels(gate=0.9, node_b=0.3):
    """Nets of an oscillating core: gate peak 1.3 + gate, node B's trough 0.23 - node_b."""
    phase = lambda t: np.sin(2 * np.pi * 2.5e9 * t)
    return {
        "g": lambda t: 1.3 + gate * phase(t),
        "s": lambda t: 0.8 + 0.27 * phase(t),
        "vdd": lambda t: 1.8 + 0 * t,
        "vss": lambda t: 0 * t,
        "b": lambda t: 0.23 + node_b * phase(t),
        "vctrl": lambda t: 0.9 + 0 * t,
        "vw": lambda t: 1.48 + 0 * t,
    }


def write_core_run(folder, code, control, levels, nets=CORE_NETS):
    time = np.linspace(0, 20e-9, 4001)
    columns = [time] + [levels[net](time) for net in nets]
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns))
    header = " time " + " ".join(f"net_{net}" for net in nets)
    (folder / f"corestress_{code}_{control:.1f}.txt").write_text(header + "\n" + rows + "\n")


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_core_stress_of_known_swings(tmp_path, capsys):
    for code, control in CORE_RUNS:
        write_core_run(tmp_path, code, control, core_levels())
    post.corestress(tmp_path, 1.8)
    output = capsys.readouterr().out
    found = figures(output)
    # gate to body 1.3 + 0.9, node B's trough -0.07 V under the well's 1.48 V, the well plate
    assert found["stress_v"] == pytest.approx(2.2, abs=1e-3)
    assert found["stress_m1_v"] == pytest.approx(2.2, abs=1e-3)
    assert found["stress_varactor_v"] == pytest.approx(1.55, abs=1e-3)
    assert found["stress_mim_v"] == pytest.approx(1.48, abs=1e-6)
    assert "across XM1_0 (g to vss)" in output.splitlines()[-2]


def test_core_stress_picks_the_worst_run_in_either_order(tmp_path, capsys):
    for worst in (CORE_RUNS[0], CORE_RUNS[-1]):
        for code, control in CORE_RUNS:
            gate = 0.7 if (code, control) == worst else 0.5
            node_b = 0.2 if (code, control) == worst else 0.4
            write_core_run(tmp_path, code, control, core_levels(gate, node_b))
        post.corestress(tmp_path, 1.8)
        output = capsys.readouterr().out
        found = figures(output)
        code, control = worst
        assert found["stress_v"] == pytest.approx(2.0, abs=1e-3)
        assert found[f"stress_b{code}_{control:.1f}_v".replace(".", "p")] == pytest.approx(2.0, abs=1e-3)
        assert f"at band {code}, control {control:.1f} V" in output.splitlines()[-2]
        # the varactor's worst comes from another run than M1's
        assert found["stress_varactor_v"] == pytest.approx(1.65, abs=1e-3)
        varactor = next(line for line in output.splitlines() if line.startswith("varactor:"))
        assert not varactor.endswith(f"at band {code}, control {control:.1f} V")


def test_core_stress_ignores_the_first_10_ns(tmp_path, capsys):
    levels = core_levels()
    steady = levels["g"]
    levels["g"] = lambda t: np.where(t < 10e-9, 3.0, steady(t))
    for code, control in CORE_RUNS:
        write_core_run(tmp_path, code, control, levels)
    post.corestress(tmp_path, 1.8)
    assert figures(capsys.readouterr().out)["stress_v"] == pytest.approx(2.2, abs=1e-3)


def test_core_stress_fails_on_a_missing_run(tmp_path, monkeypatch, capsys):
    for code, control in CORE_RUNS[:-1]:
        write_core_run(tmp_path, code, control, core_levels())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["post", "corestress"]) == 1
    assert "stress_v" not in capsys.readouterr().out


def test_core_stress_fails_on_a_garbled_or_short_run(tmp_path):
    for code, control in CORE_RUNS:
        write_core_run(tmp_path, code, control, core_levels())
    path = tmp_path / "corestress_15_1.6.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + [lines[100][:30]] + lines[101:]) + "\n")
    with pytest.raises(MeasureError):
        post.corestress(tmp_path, 1.8)
    write_core_run(tmp_path, 15, 1.6, core_levels(), nets=CORE_NETS[:-1])
    with pytest.raises(MeasureError):
        post.corestress(tmp_path, 1.8)


def test_core_stress_fails_on_a_device_of_no_kind(tmp_path):
    for code, control in CORE_RUNS:
        write_core_run(tmp_path, code, control, core_levels())
    with pytest.raises(MeasureError):
        post.corestress(tmp_path, 1.8, cell=CASES / "core_unknown_device.spice")


def test_core_schematic_has_every_kind():
    kinds = post.core_kinds(post.CORE_CELL)
    assert sorted(kinds) == ["m1", "mim", "varactor"]
    assert len(kinds["m1"]) == 8 and len(kinds["varactor"]) == 20 and len(kinds["mim"]) == 5
