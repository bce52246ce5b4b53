"""kolclapp oscillator model.

The tank is one series loop: the gate port through Cb on the coil_a side, the
coil, and node B (varactor, band bank, Rb, wiring) on the coil_b side. The
loop current is sinusoidal because the coil filters it, so each side is
described at its first harmonic and at the loop current's amplitude I:

    Z_A(I, f) + Z_coil(f) + Z_B(I, f) = 0

The imaginary part is the series-tank equation

    f = 1 / (2 pi sqrt(L_eff Ceff)),  1/Ceff = 1/C_A + 1/C_B

with L_eff the coil's reactance over omega (its shunt capacitance included),
C_A the gate port with Cb and C_B node B. The real part sets I: the gate
port's negative resistance, which falls as M1 limits, meets the loss of the
coil and of node B.

Phase noise is an estimate in Leeson's form. Its white part takes the noise
factor from .noise of the open loop at f0. Its 1/f^3 part is the frequency
noise of the whole macro at the offset,

    S_f = | sum_k K_k x_k |^2,   L_fm = S_f / (2 fm^2)

where x_k is the low-frequency voltage (or current) at port k and K_k the
model's own pushing figure for it, df/dx_k with the other ports held. The
sum is formed inside one .noise, so correlated paths add as voltages. The
block simulations are in kolclapp/blocks.py.
"""

import functools
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kolclapp.blocks import (DRIVE_BASE_A, LOOP_FILTER, OFFSET_HZ, PORTS, REFERENCE, Blocks, ModelError,
                             noise_groups)
from kolclapp.trim import TrimError

BOLTZMANN = 1.380649e-23
# Gate-port sets sit on a grid of 1% steps about 2.5 GHz
SET_GRID = 0.01
SET_GRID_BASE_HZ = 2.5e9
SOLVE_TRIES = 40
# Port steps for the pushing figures, small against the bias levels and large against the solver's
# 2e-5 tolerance
PORT_STEP_V = 0.02
SINK_STEP = 0.01
NODE_B_STEP_V = 0.01

# Frozen points of the model trim that run side by side
POINTS_AT_ONCE = 2

__all__ = ["Blocks", "Model", "ModelError", "noise_groups"]


# Equations

def series(*capacitances):
    return 1.0 / sum(1.0 / value for value in capacitances)


def series_tank_frequency(inductance, capacitance):
    return 1.0 / (2 * math.pi * math.sqrt(inductance * capacitance))


def charge_average(voltage, capacitance, series_resistance, mean, charge, omega):
    """Node B under a sinusoidal charge of amplitude `charge` about a fixed mean voltage.

    q(V) is the integral of C(V). The charge q0 + Q cos(theta) maps to V(theta),
    with q0 chosen so that V averages to `mean` (Rb carries no DC). Returns the
    capacitance at the first harmonic (Q over V1), the series loss resistance and
    the peak-to-peak voltage.
    """
    charge_curve = np.concatenate([[0.0], np.cumsum(0.5 * (capacitance[1:] + capacitance[:-1]) * np.diff(voltage))])
    theta = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    low, high = charge_curve[0] + charge, charge_curve[-1] - charge
    if low >= high:
        raise ModelError(f"node B swing runs off its C-V table ({voltage[0]:.2f} to {voltage[-1]:.2f} V)")

    def wave(centre):
        return np.interp(centre + charge * np.cos(theta), charge_curve, voltage)

    # bisect the charge centre for the mean voltage
    if not wave(low).mean() <= mean <= wave(high).mean():
        raise ModelError(f"node B swing of {2 * charge:.3g} C about {mean:.3f} V runs off its C-V table")
    for _ in range(60):
        centre = 0.5 * (low + high)
        if wave(centre).mean() < mean:
            low = centre
        else:
            high = centre
    volts = wave(centre)
    first = 2 * np.mean(volts * np.cos(theta))
    # loss: each point's series resistance carries that point's capacitor current
    slope = np.gradient(volts, theta)
    loss = np.interp(volts, voltage, series_resistance * capacitance ** 2)
    power = np.mean(loss * omega ** 2 * slope ** 2)
    current = omega * charge
    return charge / first, 2 * power / current ** 2, float(volts.max() - volts.min())


def leeson_dbc(offset, f0, q_loaded, noise_factor, signal_power, flicker_corner, temp_k):
    """Single-sideband phase noise in Leeson's form, dBc/Hz."""
    white = 2 * noise_factor * BOLTZMANN * temp_k / signal_power
    resonator = 1 + (f0 / (2 * q_loaded * offset)) ** 2
    flicker = 1 + flicker_corner / offset
    return 10 * math.log10(white * resonator * flicker)


def tuning_ratio_pct(ce, cgs, cp, cb, cv_low, cv_high, fixed):
    """First-order tuning ratio of the series tank (span over centre).

    Cs = Cgs Ce / (Cgs + Ce) + Cp, Ceff = series(Cs, Cb, Cv + fixed), f ~ Ceff^-1/2.
    """
    cs = series(cgs, ce) + cp
    low = series(cs, cb, cv_low + fixed)
    high = series(cs, cb, cv_high + fixed)
    f_low, f_high = high ** -0.5, low ** -0.5
    return 200.0 * (f_high - f_low) / (f_high + f_low)


def first_order_tuning_ratio_pct(ce, cgs, cp, cb, cv_low, cv_high, fixed=0.0):
    """Tuning ratio to first order, Delta Ceff over twice Ceff at the larger varactor capacitance.

    This is the reference procedure's measure (Kao and Chien, section Tuning
    Range); pass float('inf') for Cgs or Cb to leave it out.
    """
    cs = series(cgs, ce) + cp
    large = series(cs, cb, cv_low + fixed)
    small = series(cs, cb, cv_high + fixed)
    return 100.0 * (large - small) / (2 * large)



def phase_noise_from_frequency_noise(frequency_noise, offset):
    """Single-sideband phase noise (linear, 1/Hz) of a frequency noise density S_f (Hz^2/Hz)."""
    return frequency_noise / (2 * offset ** 2)


# The loop

@dataclass
class Solution:
    frequency: float
    current: float
    c_gate: float
    c_node_b: float
    l_coil: float
    r_gate: float
    r_node_b: float
    r_coil: float
    s_swing: float
    g_swing: float
    b_swing: float
    s_period: np.ndarray = None
    q_loaded: float = 0.0
    detector_mv: float = None


class Model:
    """The series loop at one temperature and supply."""

    def __init__(self, blocks):
        self.blocks = blocks
        self.last_frequency = 2.5e9
        # the last loop current of each amplitude code, where a solve starts its drive levels
        self.last_currents = {}

    def coil_impedance(self, frequency):
        grid, values = self.blocks.coil()
        if not grid[0] <= frequency <= grid[-1]:
            raise ModelError(f"{frequency / 1e9:.3f} GHz is outside the coil table")
        return complex(np.interp(frequency, grid, values.real), np.interp(frequency, grid, values.imag))

    def gate_samples(self, amp, frequency, vg_shift=0.0, sink_shift=0.0, levels=None):
        """Gate-port samples at this frequency, interpolated between the sets of the two grid frequencies around it.

        The sets sit on a fixed grid, so that a solve gives the same answer
        whatever was solved before it. levels picks drive levels, every one by
        default.
        """
        step = math.log1p(SET_GRID)
        index = math.floor(math.log(frequency / SET_GRID_BASE_HZ) / step)
        f0, f1 = (SET_GRID_BASE_HZ * math.exp(step * k) for k in (index, index + 1))
        (_, first), (_, second) = self.blocks.gate_sets_at(amp, (f0, f1), vg_shift, sink_shift, levels)
        share = (frequency - f0) / (f1 - f0)
        return [(a.current, a.impedance + share * (b.impedance - a.impedance), a if share < 0.5 else b)
                for a, b in zip(first, second)]

    def bracketing_samples(self, amp, frequency, vg_shift, sink_shift, current, excess_loss):
        """The samples of the drive levels around current, widened until the loss balance changes sign.

        The loop current is the root of the loss balance, and every figure
        interpolates between the two drive levels around it, so the levels
        beyond those two do not change a solution. A solve therefore starts
        from the two levels around its last current and widens one level at a
        time until the balance is negative at the lowest level simulated and
        positive at the highest, or the levels run out.
        """
        currents = self.blocks.drive_currents(amp)
        low = min(max(int(np.searchsorted(currents, current)) - 1, 0), len(currents) - 2)
        high = low + 1
        while True:
            samples = self.gate_samples(amp, frequency, vg_shift, sink_shift, range(low, high + 1))
            if low > 0 and excess_loss(samples, samples[0][0]) > 0:
                low -= 1
            elif high < len(currents) - 1 and excess_loss(samples, samples[-1][0]) < 0:
                high += 1
            else:
                return samples

    def gate_impedance(self, samples, current):
        currents = np.array([entry[0] for entry in samples])
        if not currents[0] <= current <= currents[-1]:
            raise ModelError(f"loop current {current * 1e3:.2f} mA is outside the gate-port drives "
                             f"({currents[0] * 1e3:.2f} to {currents[-1] * 1e3:.2f} mA)")
        values = np.array([entry[1] for entry in samples])
        return complex(np.interp(current, currents, values.real), np.interp(current, currents, values.imag))

    def solve(self, band, amp, vctrl, vg_shift=0.0, vw_shift=0.0, sink_shift=0.0):
        """Frequency and loop current where the loop's impedance vanishes.

        vg_shift and vw_shift move vg and vw by that much against the bias
        block's own levels, and sink_shift adds that much current to the
        sink, for the pushing figures.
        """
        node_b = self.blocks.node_b(band, vctrl, vw_shift)
        frequency = self.last_frequency
        current = self.last_currents.get(amp, DRIVE_BASE_A * (10 + amp) / 14)
        for _ in range(SOLVE_TRIES):
            omega = 2 * math.pi * frequency

            # loss balance sets the loop current
            def balance(samples, level):
                z_gate = self.gate_impedance(samples, level)
                _, r_node_b, _ = charge_average(node_b.voltage, node_b.capacitance, node_b.series_resistance,
                                                node_b.mean, level / omega, omega)
                return z_gate.real + r_node_b + self.coil_impedance(frequency).real

            samples = self.bracketing_samples(amp, frequency, vg_shift, sink_shift, current, balance)
            excess_loss = functools.partial(balance, samples)
            low, high = samples[0][0], samples[-1][0]
            if excess_loss(low) > 0:
                raise ModelError(f"band {band}, code {amp}, {vctrl:.3f} V: the gate port's negative resistance "
                                 f"does not meet the loss even at {low * 1e3:.2f} mA, so the loop does not start")
            if excess_loss(high) < 0:
                raise ModelError(f"band {band}, code {amp}, {vctrl:.3f} V: the loop current exceeds the largest "
                                 f"gate-port drive of {high * 1e3:.2f} mA")
            for _ in range(50):
                middle = 0.5 * (low + high)
                low, high = (middle, high) if excess_loss(middle) < 0 else (low, middle)
            current = 0.5 * (low + high)

            # series-tank equation sets the frequency
            z_gate = self.gate_impedance(samples, current)
            c_gate = -1.0 / (omega * z_gate.imag)
            c_node_b, r_node_b, b_swing = charge_average(node_b.voltage, node_b.capacitance,
                                                         node_b.series_resistance, node_b.mean,
                                                         current / omega, omega)
            z_coil = self.coil_impedance(frequency)
            l_coil = z_coil.imag / omega
            new = series_tank_frequency(l_coil, series(c_gate, c_node_b))
            if abs(new / frequency - 1) < 2e-5:
                break
            frequency = new
        else:
            raise ModelError(f"band {band}, code {amp}, {vctrl:.3f} V: the loop did not settle in {SOLVE_TRIES} steps")
        self.last_frequency = frequency
        self.last_currents[amp] = current
        solution = Solution(frequency, current, c_gate, c_node_b, l_coil, z_gate.real, r_node_b, z_coil.real,
                            self.swing_at(samples, current, "s_swing"), self.swing_at(samples, current, "g_swing"),
                            b_swing)
        solution.s_period = self.period_at(samples, current)
        solution.q_loaded = self.loaded_q(solution)
        return solution

    @staticmethod
    def period_at(samples, current):
        currents = np.array([entry[0] for entry in samples])
        index = int(np.clip(np.searchsorted(currents, current), 1, len(currents) - 1))
        (low, _, first), (high, _, second) = samples[index - 1], samples[index]
        share = (current - low) / (high - low)
        return first.s_period + share * (second.s_period - first.s_period)

    def detector_mv(self, solution, amp):
        """The detector's reading for this loop, from its own block simulation."""
        if solution.detector_mv is None:
            solution.detector_mv = self.blocks.detector(solution.frequency, solution.s_period, amp)
        return solution.detector_mv

    @staticmethod
    def swing_at(samples, current, name):
        currents = [entry[0] for entry in samples]
        return float(np.interp(current, currents, [getattr(entry[2], name) for entry in samples]))

    def loaded_q(self, solution):
        """Q of the loop from the slope of its reactance, over the tank's loss."""
        omega = 2 * math.pi * solution.frequency

        def reactance(w):
            coil = self.coil_impedance(w / (2 * math.pi)).imag
            return coil - 1 / (w * solution.c_gate) - 1 / (w * solution.c_node_b)

        step = 1e-3 * omega
        slope = (reactance(omega + step) - reactance(omega - step)) / (2 * step)
        return omega * slope / (2 * (solution.r_coil + solution.r_node_b))

    def node_b_pushing(self, band, vctrl, solution, step=NODE_B_STEP_V):
        """df/dV of node B against vctrl at the solution's loop current, the gate port held."""
        node_b = self.blocks.node_b(band, vctrl)
        omega = 2 * math.pi * solution.frequency
        frequencies = []
        for shift in (-step, step):
            c_node_b, _, _ = charge_average(node_b.voltage, node_b.capacitance, node_b.series_resistance,
                                            node_b.mean + shift, solution.current / omega, omega)
            frequencies.append(series_tank_frequency(solution.l_coil, series(solution.c_gate, c_node_b)))
        return (frequencies[1] - frequencies[0]) / (2 * step)

    def pushing(self, band, amp, vctrl, solution):
        """The model's pushing figure at every port: Hz/V, and Hz per unit of relative sink current.

        Each moves one port and holds the others: node B's mean against vctrl
        (the gate port held), vctrl with node B held (its action through the
        varactor's well, the tuning gain less node B's share), vw (node B's C-V
        with the well and the bank's rail moved), g (the gate port with vg
        moved, node B held at vb) and the sink current (the gate port with 1%
        more sink current).
        """
        def frequency(**change):
            self.last_frequency = solution.frequency
            return self.solve(band, amp, change.pop("vctrl", vctrl), **change).frequency

        node_b = self.node_b_pushing(band, vctrl, solution)
        sink_step = SINK_STEP * self.blocks.sink_current(band, amp, vctrl)
        base = frequency()
        figures = {
            "node_b": node_b,
            "vctrl": (frequency(vctrl=vctrl + PORT_STEP_V) - base) / PORT_STEP_V + node_b,
            "vw": (frequency(vw_shift=PORT_STEP_V) - base) / PORT_STEP_V,
            "g": (frequency(vg_shift=PORT_STEP_V) - base) / PORT_STEP_V,
            "sink": (frequency(sink_shift=sink_step) - base) / SINK_STEP,
        }
        self.last_frequency = solution.frequency
        return figures

    def phase_noise(self, band, amp, vctrl, solution):
        """Leeson estimate at OFFSET_HZ.

        The white part takes the open-loop noise of .noise at the operating
        point over the thermal noise of the tank's loss as the noise factor.
        The 1/f^3 part is the macro's frequency noise at the offset, from one
        .noise of the whole macro on the ports weighted by their pushing. The
        bench's loop filter and reference shunt belong to the PLL, so their
        share is taken out of the macro's figure and reported apart.
        """
        groups, total = self.blocks.noise(band, amp, vctrl, solution.frequency)
        temp_k = self.blocks.temp + 273.15
        coil_noise = 4 * BOLTZMANN * temp_k * solution.r_coil
        loss = solution.r_coil + solution.r_node_b
        noise_factor = (total + coil_noise) / (4 * BOLTZMANN * temp_k * loss)
        power = 0.5 * solution.current ** 2 * loss
        white = 10 ** (leeson_dbc(OFFSET_HZ, solution.frequency, solution.q_loaded, noise_factor, power, 0.0,
                                  temp_k) / 10)

        pushing = self.pushing(band, amp, vctrl, solution)
        devices, ports, levels, sink = self.blocks.macro_noise(band, amp, vctrl, pushing)
        by_device, total_fm = devices
        bench = {name: value for name, value in by_device.items() if "xdut." not in name}
        macro_fm = total_fm - sum(bench.values())
        if macro_fm <= 0:
            raise ModelError("the bench's own sources carry all of the frequency noise, which cannot be")
        upconverted = phase_noise_from_frequency_noise(macro_fm, OFFSET_HZ)
        corner = OFFSET_HZ * upconverted / white
        estimate = leeson_dbc(OFFSET_HZ, solution.frequency, solution.q_loaded, noise_factor, power, corner, temp_k)
        devices_macro = {name: value for name, value in by_device.items() if name not in bench}
        return PhaseNoise(estimate, noise_factor, power, corner, groups, total + coil_noise, white, pushing, sink,
                          macro_fm, ports, levels, bench, devices_macro)


@dataclass
class PhaseNoise:
    dbc: float
    noise_factor: float
    signal_power: float
    flicker_corner: float
    groups: dict
    loop_noise: float
    white: float
    pushing: dict
    sink_current: float
    frequency_noise: float
    ports: dict
    levels: dict
    bench: dict
    devices: dict


# The model bench

def point_tag(temp, vdd):
    from kolclapp.trim import point_tag as tag

    return tag(temp, vdd)


def model_trim(trim_model):
    """The production trim on the model at 27 C and 1.8 V, within the transistors' budget.

    Returns the trim, the last slope of 1/f^2 against control and the
    evaluations used.
    """
    from kolclapp import trim as production

    budget = production.Budget()
    trim_sim = production.Counted(
        lambda band, amp, vctrl: _result(trim_model.solve(band, amp, vctrl), amp), budget)
    setting, slope = production.production_trim(
        trim_sim, level=lambda result: trim_model.detector_mv(result.solution, result.amp))
    return setting, slope, budget.used


def model_points(setting, slope, model_for, points):
    """The model's trim frozen at each point, with the transistors' point budget."""
    from kolclapp import trim as production

    def simulate(temp, vdd, vctrl):
        return _result(model_for(temp, vdd).solve(setting.band, setting.amp, vctrl), setting.amp)

    return production.freeze_points(simulate, setting, slope, points=points)


def _result(solution, amp):
    from kolclapp.trim import Result

    print(f"  model: {solution.frequency / 1e9:.5f} GHz, node s swing {solution.s_swing:.4f} V, "
          f"loop current {solution.current * 1e3:.2f} mA", flush=True)
    result = Result(solution.frequency, solution.s_swing)
    result.solution, result.amp = solution, amp
    return result


def noise_figures(noise):
    """The phase-noise estimate's figures: pushing and share of every port, the bench's sources apart."""
    figures = {}
    for port in PORTS:
        unit = "mhz" if port == "sink" else "mhz_per_v"
        figures[f"push_{port}_{unit}"] = round(noise.pushing[port] / 1e6, 3)
    for port in PORTS:
        figures[f"share_{port}_pct"] = round(100 * noise.ports[port] / noise.frequency_noise, 2)
    figures["noise_node_b_nv"] = round(noise.levels["node_b"] * 1e9, 3)
    figures["noise_vctrl_nv"] = round(noise.levels["vctrl"] * 1e9, 3)
    figures["noise_vw_nv"] = round(noise.levels["vw"] * 1e9, 3)
    figures["noise_g_nv"] = round(noise.levels["g"] * 1e9, 3)
    figures["noise_sink_ppb"] = round(noise.levels["sink"] / noise.sink_current * 1e9, 3)
    figures["fm_noise_hz"] = round(math.sqrt(noise.frequency_noise), 3)
    for label, device in (("loop_filter", LOOP_FILTER), ("reference", REFERENCE)):
        value = noise.bench.get(device)
        if value is None:
            raise ModelError(f"the macro noise run lists no {device}")
        figures[f"{label}_fm_hz"] = round(math.sqrt(value), 3)
        figures[f"{label}_share_pct"] = round(100 * value / noise.frequency_noise, 2)
    figures["white_dbc"] = round(10 * math.log10(noise.white), 3)
    figures["noise_factor"] = round(noise.noise_factor, 3)
    figures["signal_power_dbm"] = round(10 * math.log10(noise.signal_power / 1e-3), 3)
    figures["flicker_corner_khz"] = round(noise.flicker_corner / 1e3, 2)
    figures["pn_1mhz_dbc"] = round(noise.dbc, 3)
    return figures


def report_noise(noise):
    """Print the open loop's noise by group and the frequency noise's largest devices."""
    total_noise = noise.loop_noise
    shares = dict(noise.groups, coil=total_noise - sum(noise.groups.values()))
    for group, value in sorted(shares.items(), key=lambda item: -item[1]):
        print(f"white noise share {group}: {100 * value / total_noise:.1f}%")
    for device, value in sorted(noise.devices.items(), key=lambda item: -item[1])[:12]:
        print(f"frequency noise share {device}: {100 * value / noise.frequency_noise:.1f}%")
    print("port shares are each port's own weighted noise over the macro's sum; correlated ports need not add to 100%")
    print("the loop filter's and the reference shunt's shares belong to the PLL and are left out of pn_1mhz_dbc")
    print("phase noise is an estimate: Leeson's form with .noise at the operating point")


def main(argv=None):
    from kolclapp.trim import TRIM_TEMP_C, TRIM_VDD_V, bench_environment

    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["points"]):
        print("usage: python3 -m kolclapp.model [points]", file=sys.stderr)
        return 2
    given = bench_environment()
    if given is None:
        return 2
    header, netlist, folder, temp, vdd = given
    root = Path(__file__).resolve().parent.parent
    header_text = header.read_text()
    models = {}

    def model_for(point_temp, point_vdd):
        key = (point_temp, point_vdd)
        if key not in models:
            tag = "trim" if key == (TRIM_TEMP_C, TRIM_VDD_V) else point_tag(point_temp, point_vdd)
            models[key] = Model(Blocks(root, folder, header_text, netlist, point_temp, point_vdd, tag))
        return models[key]

    try:
        trim_model = model_for(TRIM_TEMP_C, TRIM_VDD_V)
        if argv == ["points"]:
            return trim_points(trim_model, model_for)
        print(f"model trim at {TRIM_TEMP_C:g} C and {TRIM_VDD_V:g} V, then {temp:g} C and {vdd:g} V", flush=True)
        setting, slope, used = model_trim(trim_model)
        print(f"trimmed on the model: band {setting.band}, amp {setting.amp}, vctrl {setting.vctrl:.4f} V; "
              f"{used} model evaluations", flush=True)
        (point,) = model_points(setting, slope, model_for, ((temp, vdd),))
        own = model_for(temp, vdd)

        # operating point and phase noise at the locked control
        solution = own.solve(setting.band, setting.amp, point.lock)
        detector = own.detector_mv(solution, setting.amp)
        stepped = own.solve(setting.band, setting.amp, point.lock + 0.05).frequency
        noise = own.phase_noise(setting.band, setting.amp, point.lock, solution)
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if not point.locked:
        print("the lock at this point is the last secant estimate, not evaluated")
    report_noise(noise)
    figures = {
        "band_code": setting.band,
        "amp_code": setting.amp,
        "trim_vctrl_v": round(setting.vctrl, 4),
        "vctrl_lock_v": round(point.lock, 4),
        "drift_pct": round(point.drift, 4),
        "freq_ghz": round(solution.frequency / 1e9, 5),
        "tuning_gain_mhz_per_v": round((stepped - solution.frequency) / 0.05 / 1e6, 1),
        "loop_current_ma": round(solution.current * 1e3, 3),
        "c_gate_pf": round(solution.c_gate * 1e12, 4),
        "c_node_b_pf": round(solution.c_node_b * 1e12, 4),
        "l_coil_nh": round(solution.l_coil * 1e9, 4),
        "r_gate_ohm": round(solution.r_gate, 3),
        "r_node_b_ohm": round(solution.r_node_b, 3),
        "r_coil_ohm": round(solution.r_coil, 3),
        "s_swing_v": round(solution.s_swing, 4),
        "detector_mv": round(detector, 2),
        "b_swing_v": round(solution.b_swing, 4),
        "q_loaded": round(solution.q_loaded, 3),
        **noise_figures(noise),
    }
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


def trim_points(trim_model, model_for):
    """The trim on the model at 27 C and 1.8 V, then frozen at the four temperature and supply points."""
    from kolclapp.trim import POINTS

    setting, slope, _ = model_trim(trim_model)
    print(f"trimmed on the model: band {setting.band}, amp {setting.amp}, vctrl {setting.vctrl:.4f} V", flush=True)
    # the points share nothing, so two of them run side by side, each with the blocks of its own condition
    for temp, vdd in POINTS:
        model_for(temp, vdd)
    with ThreadPoolExecutor(POINTS_AT_ONCE) as pool:
        done = list(pool.map(lambda point: model_points(setting, slope, model_for, (point,))[0], POINTS))
    results = done
    for point in results:
        tag = point_tag(point.temp, point.vdd)
        if not point.locked:
            print(f"the lock at {tag} is the last secant estimate, not evaluated")
        print(f"lock_{tag}_v = {point.lock:.4f}")
        print(f"drift_{tag}_pct = {point.drift:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
