"""Figures of the kolclapp benches, from the waveforms that each deck wrote.

Run from the project's root after a deck, as signoff's post script:
python3 -m kolclapp.post BENCH. It reads $SIGNOFF_DIR and $SIGNOFF_VDD and
prints 'name = value' lines. Any waveform that cannot give its figure stops
the script with a non-zero exit, so the figure is missing rather than wrong.
"""

import os
import sys
from pathlib import Path

import numpy as np

from kolclapp import measure, netlist

CYCLES = 20
BAND_CODES = (0, 7, 8, 15)
CONTROLS = tuple(round(0.2 + 0.1 * step, 1) for step in range(15))


def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise measure.MeasureError(f"{missing.args[0]} is not set") from None
    return folder, vdd


def show(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}", flush=True)


# Benches

def osc(folder, vdd):
    waves = measure.read_wrdata(folder / "osc.txt", ["clk", "s", "b", "g"])
    time, clk = waves["time"], waves["clk"]
    show("freq_ghz", measure.frequency(time, clk, vdd / 2, CYCLES) / 1e9)
    # held levels, so that the output stage's edge overshoot cannot count as swing
    show("swing_pct", 100 * measure.held_swing(time, clk, vdd / 2, CYCLES) / vdd)
    show("duty_pct", measure.duty_cycle(time, clk, vdd / 2, CYCLES))
    tank(time, waves, ("s", "b", "g"))


def tank(time, waves, nodes):
    """Swing, mean, peak and trough of tank nodes over the last cycles, for the sizing sheet."""
    for node in nodes:
        level = measure.mean(time, waves[node], start=time[-1] - 4e-9)
        _, last = measure.window(time, waves[node], start=time[-1] - 4e-9)
        show(f"{node}_swing_v", measure.smallest_swing(time, waves[node], level, CYCLES))
        show(f"{node}_mean_v", level)
        show(f"{node}_peak_v", float(last.max()))
        show(f"{node}_trough_v", float(last.min()))


def supply(folder, vdd):
    waves = measure.read_wrdata(folder / "supply.txt", ["clk", "idd", "s", "g"])
    time = waves["time"]
    rises = measure.last_cycles(measure.crossings(time, waves["clk"], vdd / 2, "rise"), CYCLES)
    # the source's current is negative while it delivers power
    show("idd_ma", -1e3 * measure.mean(time, waves["idd"], rises[0], rises[-1]))
    tank(time, waves, ("s", "g"))


def startup(folder, vdd):
    waves = measure.read_wrdata(folder / "startup.txt", ["clk", "en"])
    time = waves["time"]
    show("startup_ns", 1e9 * measure.startup_time(time, waves["clk"], waves["en"], vdd))
    show("duty_pct", measure.duty_cycle(time, waves["clk"], vdd / 2, CYCLES))


def noiref(folder, vdd):
    waves = measure.read_wrdata(folder / "noiref.txt", ["clk"])
    time, clk = measure.window(waves["time"], waves["clk"], start=waves["time"][-1] - 20e-9)
    show("clk_max_pct", 100 * clk.max() / vdd)


def bands(folder, vdd):
    sweeps = {}
    for code in BAND_CODES:
        frequencies = []
        for control in CONTROLS:
            waves = measure.read_wrdata(folder / f"bands_{code}_{control:.1f}.txt", ["clk"])
            frequencies.append(measure.frequency(waves["time"], waves["clk"], vdd / 2, CYCLES))
        sweeps[code] = np.array(frequencies)
        listing = " ".join(f"{value / 1e9:.4f}" for value in frequencies)
        print(f"band {code} GHz at 0.2 to 1.6 V: {listing}", flush=True)
    for code in BAND_CODES:
        show(f"tune_b{code}_pct", measure.tuning_range_pct(sweeps[code]))
    show("overlap_b7_b8_pct", measure.overlap_pct(sweeps[7], sweeps[8]))
    show("rising_steps", sum(measure.rises_against_control(sweeps[code]) for code in BAND_CODES))


ROOT = Path(__file__).resolve().parent.parent
STRESS_BANDS = (0, 15)
STRESS_START = 10e-9


def bankstress(folder, vdd):
    """Largest voltage across any two terminals of any bank device, read from the bank's schematic."""
    try:
        devices = netlist.devices(ROOT / "cells" / "kolclapp_bank.spice", "kolclapp_bank")
    except netlist.NetlistError as error:
        raise measure.MeasureError(str(error)) from None
    worst = []
    for code in STRESS_BANDS:
        named = measure.read_named(folder / f"bankstress_{code}.txt")
        waves = {name.removeprefix("net_"): values for name, values in named.items()}
        value, (device, first, second) = measure.terminal_stress(waves, devices, start=STRESS_START)
        print(f"band {code}: {value:.5f} V across {device} ({first} to {second})", flush=True)
        # to the nearest mV: the pin buffers' inputs sit exactly at the pin level, and tens of uV
        # coupled into band_n are no stress
        show(f"stress_b{code}_v", round(value, 3), digits=4)
        worst.append(value)
    show("stress_v", round(max(worst), 3), digits=4)


CORE_CELL = ROOT / "cells" / "kolclapp_core.spice"
CORE_BANDS = (0, 15)
CORE_CONTROLS = (0.2, 1.6)
CORE_KINDS = {
    "sky130_fd_pr__nfet_01v8": "m1",
    "sky130_fd_pr__pfet_01v8": "varactor",
    "sky130_fd_pr__cap_mim_m3_1": "mim",
}


def core_kinds(cell):
    """The core's devices from its schematic, grouped by kind."""
    try:
        found = netlist.instances(cell, "kolclapp_core")
    except netlist.NetlistError as error:
        raise measure.MeasureError(str(error)) from None
    kinds = {kind: [] for kind in CORE_KINDS.values()}
    for name, nets, model in found:
        if model not in CORE_KINDS:
            raise measure.MeasureError(f"{cell}: {name} is a {model}, which has no stress kind")
        kinds[CORE_KINDS[model]].append((name, nets))
    return {kind: devices for kind, devices in kinds.items() if devices}


def corestress(folder, vdd, cell=CORE_CELL):
    """Largest voltage across any two terminals of any core device over the four runs."""
    kinds = core_kinds(cell)
    worst = {}
    for code in CORE_BANDS:
        for control in CORE_CONTROLS:
            run = f"band {code}, control {control:.1f} V"
            named = measure.read_named(folder / f"corestress_{code}_{control:.1f}.txt")
            waves = {name.removeprefix("net_"): values for name, values in named.items()}
            highest = None
            for kind, devices in kinds.items():
                value, where = measure.terminal_stress(waves, devices, start=STRESS_START)
                if kind not in worst or value > worst[kind][0]:
                    worst[kind] = (value, where, run)
                if highest is None or value > highest[0]:
                    highest = (value, where)
            value, (device, first, second) = highest
            print(f"{run}: {value:.5f} V across {device} ({first} to {second})", flush=True)
            show(f"stress_b{code}_{control:.1f}_v".replace(".", "p"), value)

    # report the worst of each kind, then of all
    for kind, (value, (device, first, second), run) in worst.items():
        print(f"{kind}: {value:.5f} V across {device} ({first} to {second}) at {run}", flush=True)
        show(f"stress_{kind}_v", value)
    value, (device, first, second), run = max(worst.values(), key=lambda entry: entry[0])
    print(f"worst: {value:.5f} V across {device} ({first} to {second}) at {run}", flush=True)
    show("stress_v", value)


# Node-B amplitude for the swing average: half the 0.65 Vpp b_swing_v that the
# osc bench prints at typical on the extracted core and bank
B_AMPLITUDE_V = 0.33
CV_TEMPS = (-40, 27, 125)


def swing_average(controls, capacitance, amplitude, points=64):
    """Large-signal Cv: the fundamental charge over the fundamental voltage.

    For a swing V0 + A cos(theta) this is (2/pi) * integral over 0..pi of
    C(V0 + A cos(theta)) sin(theta)^2, with C held at its end values beyond
    the swept range.
    """
    theta = (np.arange(points) + 0.5) * np.pi / points
    weights = np.sin(theta) ** 2 * (2.0 / points)
    averaged = []
    for centre in controls:
        # the varactor sees vctrl - vB, so a swing on B is a swing of control
        samples = np.interp(centre + amplitude * np.cos(theta), controls, capacitance)
        averaged.append(float(np.sum(samples * weights)))
    return np.array(averaged)


def crossing_voltage(controls, capacitance, level):
    """Control at which a rising C-V first reaches level."""
    index = np.nonzero(capacitance >= level)[0]
    if index.size == 0 or index[0] == 0:
        raise measure.MeasureError(f"the C-V does not cross {level * 1e12:.3f} pF inside the sweep")
    i = index[0]
    v0, v1, c0, c1 = controls[i - 1], controls[i], capacitance[i - 1], capacitance[i]
    return float(v0 + (level - c0) * (v1 - v0) / (c1 - c0))


def read_cv(path):
    curves, bias = {}, {}
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such log")
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("cvpoint", "cvbias"):
            continue
        if len(fields) != 4:
            raise measure.MeasureError(f"{path}: garbled line {line!r}")
        temp, control, value = int(float(fields[1])), float(fields[2]), float(fields[3])
        if fields[0] == "cvpoint":
            curves.setdefault(temp, []).append((control, value))
        else:
            bias.setdefault(temp, []).append(value)
    if sorted(curves) != sorted(CV_TEMPS) or sorted(bias) != sorted(CV_TEMPS):
        raise measure.MeasureError(f"{path}: C-V points at {sorted(curves)} C, {list(CV_TEMPS)} needed")
    return curves, bias


def cv(folder, vdd):
    curves, bias = read_cv(folder / "run.log")
    table = []
    averaged = {}
    for temp in CV_TEMPS:
        points = np.array(sorted(curves[temp]))
        controls, small = points[:, 0], points[:, 1]
        if np.any(np.diff(controls) <= 0) or controls.size < 10:
            raise measure.MeasureError(f"C-V at {temp} C has too few or repeated points")
        large = swing_average(controls, small, B_AMPLITUDE_V)
        averaged[temp] = (controls, large)
        for control, c_small, c_large in zip(controls, small, large):
            table.append(f"{temp},{control:.3f},{c_small * 1e12:.5f},{c_large * 1e12:.5f}")
        for name, curve in (("small", small), ("avg", large)):
            middle = 0.5 * (curve.min() + curve.max())
            show(f"transition_{name}_{'m40' if temp < 0 else temp}c_v", crossing_voltage(controls, curve, middle))
        show(f"vb_{'m40' if temp < 0 else temp}c_mv", 1e3 * float(np.mean(bias[temp])))
    (folder / "cv.csv").write_text("temp_c,vctrl_v,cv_small_pf,cv_avg_pf\n" + "\n".join(table) + "\n")

    # the lock moves to where the averaged Cv regains its 27 C value at 0.9 V
    controls, large = averaged[27]
    reference = float(np.interp(0.9, controls, large))
    slope = float(np.interp(0.9, controls, np.gradient(large, controls)))
    show("cv_0p9_pf", reference * 1e12)
    show("dcv_dv_0p9_pf_per_v", slope * 1e12)
    shifts = []
    for temp in CV_TEMPS:
        shift = crossing_voltage(*averaged[temp], reference) - 0.9
        shifts.append(shift)
        show(f"lock_shift_{'m40' if temp < 0 else temp}c_mv", 1e3 * shift)
    show("lock_shift_mv", 1e3 * max(shifts, key=abs))


def checked(folder, vdd):
    """Benches that print their own figures and run this only for the operating-point check."""


BENCHES = {"bankstress": bankstress, "corestress": corestress, "cv": cv, "osc": osc, "supply": supply, "startup": startup,
           "noiref": noiref, "bands": bands, "portnoise": checked, "wellbias": checked}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m kolclapp.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        folder, vdd = environment()
        log = folder / "run.log"
        if not log.is_file():
            raise measure.MeasureError(f"{log}: no ngspice log")
        measure.check_operating_points(log.read_text(errors="replace"), str(log))
        BENCHES[argv[1]](folder, vdd)
    except measure.MeasureError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
