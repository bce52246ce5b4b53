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

Every parameter comes from block simulations at the run's corner, on the
netlists that signoff gives (extracted where a block is drawn):

    gate port    transient of the macro with the coil replaced by a sine
                 current into coil_a, at several amplitudes near f
    node B       C-V and loss of coil_b against its voltage, op and ac
    coil         ac of the coil alone
    noise        .noise of the open loop at f, at the operating point

Node B's capacitance is averaged over the swing for a sinusoidal charge,
because the loop current, not the voltage, is sinusoidal. Phase noise is an
estimate in Leeson's form, from .noise at the operating point.
"""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kolclapp import measure
from kolclapp.trim import TrimError, condition_header

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
# Node-B sweep: vb runs 0.05 to 0.5 V over the corners, and the largest gate-port drive swings it about
# 0.9 V either way
NODE_B_LOW_V = -0.9
NODE_B_HIGH_V = 1.5
NODE_B_STEP_V = 0.05
# Gate-port drive: base loop current at amplitude code 4, scaled by the core's units
DRIVE_BASE_A = 9e-3
DRIVE_SHARES = (0.45, 0.65, 0.85, 1.05, 1.3, 1.65)
DRIVE_NS = 6.0
DRIVE_RAMP_NS = 1.0
# Steps a period: the trapezoidal rule's phase error, 2% of node B's capacitance at 16, is under 0.1% here
DRIVE_POINTS = 80
# A gate-port set serves frequencies within this share of its own
SET_REACH = 0.01
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
NODE_B_LINE = re.compile(rf"^nodeb {NUMBER} {NUMBER} {NUMBER}", re.M)
COIL_FREQUENCIES = np.linspace(1.6e9, 3.6e9, 201)
SOLVE_TRIES = 40
# Node-s waveform kept from each gate-port drive, one period, for the detector. The detector
# reads at 40 ns, as in the trim's transistor runs, because under a sudden swing it settles from above.
PERIOD_POINTS = 48
DETECTOR_NS = 40.0


class ModelError(TrimError):
    """A block simulation failed or the loop has no solution."""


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


# Block simulations

@dataclass
class GateSample:
    current: float
    impedance: complex
    s_swing: float
    g_swing: float
    s_period: np.ndarray


@dataclass
class NodeB:
    voltage: np.ndarray
    capacitance: np.ndarray
    series_resistance: np.ndarray
    mean: float


class Blocks:
    """ngspice runs of the macro's blocks at one temperature and supply.

    Decks include the signoff header (with this condition's .temp and vdd) and
    netlist, then the bench fixture with the coil taken out.
    """

    def __init__(self, root, folder, header_text, netlist, temp, vdd, tag):
        self.root = Path(root)
        self.folder = Path(folder)
        self.netlist = Path(netlist)
        self.temp = temp
        self.vdd = vdd
        self.tag = tag
        self.header = self.folder / f"model_{tag}.header.spice"
        self.header.write_text(condition_header(header_text, temp, vdd))
        self.count = 0
        self.node_b_cache = {}
        self.gate_sets = {}
        self.coil_table = None

    def run(self, title, body):
        self.count += 1
        name = f"model_{self.tag}_{self.count:03d}"
        lines = [f"kolclapp model: {title}", f".include {self.header}", f".include {self.netlist}"]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines + body + [".end"]) + "\n")
        # keep stderr apart: its notes would otherwise break the figures' lines
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        (self.folder / f"{name}.log").write_text(done.stdout + "\n* stderr\n" + done.stderr)
        if done.returncode != 0 or re.search(r"^\s*error", done.stdout + done.stderr, re.M | re.I):
            raise ModelError(f"ngspice failed in {deck} (exit {done.returncode}); see {name}.log")
        return name, done.stdout

    def fixture(self, band, amp, vctrl):
        return [f".param band={band} amp={amp} vc={vctrl:.6f} en0=1 ten=1n iref=50u kick=0",
                f".include {self.block_fixture()}"]

    def block_fixture(self):
        """The bench fixture without the divider, with its includes made absolute.

        The divider loads only clk, which no block of the model looks past the
        buffer to see, and its latches make every operating point step gmin,
        which made the node-B sweeps two and a half times slower.
        """
        path = self.folder / "model_fixture.spice"
        if not path.is_file():
            benches = self.root / "benches"
            lines = []
            for line in (benches / "fixture.spice").read_text().splitlines():
                words = line.split()
                if words and words[0].upper() in ("XDIV", "VDIV"):
                    continue
                if words and words[0].lower() == ".include":
                    line = f".include {(benches / words[1]).resolve()}"
                lines.append(line)
            if sum(line.startswith(".include") for line in lines) < 2:
                raise ModelError(f"{benches / 'fixture.spice'}: the cell includes were not found")
            path.write_text("\n".join(lines) + "\n")
        return path

    def node_b(self, band, vctrl):
        """Capacitance and series loss of coil_b against its voltage, at 2.5 GHz."""
        key = (band, round(vctrl, 4))
        if key in self.node_b_cache:
            return self.node_b_cache[key]
        points = np.arange(NODE_B_LOW_V, NODE_B_HIGH_V + 1e-9, NODE_B_STEP_V)
        body = self.fixture(band, 4, vctrl) + [
            "VNODEB drive vss dc 0 ac 1",
            "RSWITCH drive coil_b 1e12",
            "RFLOAT coil_a vss 1g",
            ".control",
            "set num_threads=1",
            "op",
            "let vbias = v(xdut.vb)",
            "echo \"vb_dc = $&vbias\"",
            "alter rswitch = 1e-3",
            f"foreach level {' '.join(f'{v:.4f}' for v in points)}",
            "  alter vnodeb dc = $level",
            "  ac lin 1 2.5e9 2.5e9",
            "  let admittance = -i(vnodeb)",
            "  let susceptance = imag(admittance)",
            "  let conductance = real(admittance)",
            "  echo nodeb $level $&susceptance $&conductance",
            "  destroy all",
            "end",
            ".endc",
        ]
        name, log = self.run(f"node B C-V, band {band}, vctrl {vctrl:.4f} V", body)
        mean = _figure(log, "vb_dc", name)
        # ngspice's own notes can land on the same line, so take the numbers alone
        rows = [[float(value) for value in found.groups()] for found in NODE_B_LINE.finditer(log)]
        if len(rows) != len(points):
            raise ModelError(f"{name}: {len(rows)} of {len(points)} node-B points")
        table = np.array(rows)
        omega = 2 * math.pi * 2.5e9
        capacitance = table[:, 1] / omega
        if np.any(capacitance <= 0):
            raise ModelError(f"{name}: node B is not capacitive over the sweep")
        # a parallel G with C is a series R of G / (omega C)^2 in a high-Q branch
        result = NodeB(table[:, 0], capacitance, table[:, 2] / (omega * capacitance) ** 2, mean)
        self.node_b_cache[key] = result
        return result

    def gate_set(self, amp, frequency):
        """Gate-port impedance at coil_a under sine drives at one frequency."""
        key = (amp, round(frequency, -5))
        if key in self.gate_sets:
            return self.gate_sets[key]
        base = DRIVE_BASE_A * (10 + amp) / 14
        currents = [base * share for share in DRIVE_SHARES]
        period_ns = 1e9 / frequency
        # Read coil_a against vss, as node B is: the loop closes through vss on chip, while M1's
        # current through the package moves vss by about 9 mV at the oscillation frequency.
        body = self.fixture(5, amp, 0.9) + [
            f".param idrive={currents[0]:.6g} fdrive={frequency:.6g}",
            "LDC coil_a coil_b 1",
            f"BDRIVE vss coil_a i = idrive*min(time/{DRIVE_RAMP_NS}n,1)*sin(2*pi*fdrive*time)",
            ".save v(coil_a) v(vss) v(xdut.g) v(xdut.s)",
            f".tran {period_ns / DRIVE_POINTS:.4f}n {DRIVE_NS}n",
            ".control",
            "set num_threads=1",
        ]
        for index, current in enumerate(currents):
            body += [f"alterparam idrive = {current:.6g}", "reset", "run",
                     f"wrdata model_{self.tag}_gate_{amp}_{index}.txt v(coil_a,vss) v(xdut.g) v(xdut.s)",
                     "destroy all"]
        self.run(f"gate port, amplitude code {amp}, {frequency / 1e9:.4f} GHz", body + [".endc"])
        samples = []
        for index, current in enumerate(currents):
            path = self.folder / f"model_{self.tag}_gate_{amp}_{index}.txt"
            try:
                waves = measure.read_wrdata(path, ["a", "g", "s"])
                voltage = measure.fundamental(waves["time"], waves["a"], frequency)
                tail = waves["time"] >= waves["time"][-1] - 4 * period_ns * 1e-9
            except measure.MeasureError as error:
                raise ModelError(str(error)) from None
            last = waves["time"][-1] - period_ns * 1e-9 * (1 - np.arange(PERIOD_POINTS) / PERIOD_POINTS)
            period = np.interp(last, waves["time"], waves["s"])
            samples.append(GateSample(current, voltage / current, float(np.ptp(waves["s"][tail])),
                                      float(np.ptp(waves["g"][tail])), period))
        self.gate_sets[key] = (frequency, samples)
        return self.gate_sets[key]

    def coil(self):
        """The coil's impedance over frequency."""
        if self.coil_table is None:
            body = [f".include {self.root / 'cells' / 'coil.spice'}",
                    "XCOIL ref 0 coil", "ICOIL 0 ref dc 0 ac 1",
                    ".control", "set num_threads=1",
                    f"ac lin {len(COIL_FREQUENCIES)} {COIL_FREQUENCIES[0]:.6g} {COIL_FREQUENCIES[-1]:.6g}",
                    "let resistance = real(v(ref))", "let reactance = imag(v(ref))",
                    f"wrdata model_{self.tag}_coil.txt resistance reactance",
                    ".endc"]
            self.run("coil impedance", body)
            try:
                table = measure.read_wrdata(self.folder / f"model_{self.tag}_coil.txt", ["r", "x"])
            except measure.MeasureError as error:
                raise ModelError(str(error)) from None
            self.coil_table = (table["time"], table["r"] + 1j * table["x"])
        return self.coil_table

    def noise(self, band, amp, vctrl, frequency):
        """Open-loop noise across the coil pins at the operating point, by group."""
        body = self.fixture(band, amp, vctrl) + [
            "LDC coil_a coil_b 1",
            "IPORT coil_b coil_a dc 0 ac 1",
            # ngspice refuses .noise under KLU, which the header may ask for
            ".options sparse",
            ".control",
            "set num_threads=1",
            f"noise v(coil_a,coil_b) iport lin 1 {frequency:.6g} {frequency:.6g} 1",
            "setplot noise1",
            f"print all > model_{self.tag}_noise.txt",
            ".endc",
        ]
        name, _ = self.run(f"noise, band {band}, amplitude code {amp}, vctrl {vctrl:.4f} V", body)
        return noise_groups(self.folder / f"model_{self.tag}_noise.txt")


    def bias_block(self, amp, iref):
        """The bias block alone on ideal supply, reference and codes, its sink left to the caller."""
        bits = [self.vdd * ((amp >> k) & 1) for k in range(3)]
        return [
            "VSUPPLY vdd 0 {vdd}",
            f"IREF 0 iref {iref}", "RIREF iref 0 1meg", "CIREF iref 0 1p",
            "VEN en 0 {vdd}",
            f"VAMP0 amp0 0 {bits[0]:g}", f"VAMP1 amp1 0 {bits[1]:g}", f"VAMP2 amp2 0 {bits[2]:g}",
            "XBIAS vdd 0 iref en amp0 amp1 amp2 isink vg vb vw on kolclapp_bias",
        ]

    def detector(self, frequency, s_period, amp):
        """amp_det - amp_ref in mV with node s repeating one period of the loop's waveform.

        The bias block supplies iref's mirror gate and on, as in the macro; the
        sink works into a fixed 0.6 V. Node s is driven through 30 ohm, near
        the impedance that the core's source shows.
        """
        period = 1.0 / frequency
        step = period / len(s_period)
        values = list(s_period) + [s_period[0]]
        points = [f"+ {index * step:.6e} {value:.6f}" for index, value in enumerate(values)]
        body = self.bias_block(amp, "50u") + [
            "VSINK isink 0 0.6",
            "* one period of node s, repeated",
            "VWAVE wave 0 pwl(", *points, "+ ) r=0",
            "RWAVE wave s 30",
            "XDET vdd 0 iref on s det ref kolclapp_det",
            "CDET det 0 2p", "CREF ref 0 2p",
            f".tran {step:.4e} {DETECTOR_NS}n",
            ".control", "set num_threads=1", "run",
            f"meas tran det_mean avg v(det) from={DETECTOR_NS - 2}n to={DETECTOR_NS}n",
            f"meas tran ref_mean avg v(ref) from={DETECTOR_NS - 2}n to={DETECTOR_NS}n",
            "let reading = 1000 * (det_mean - ref_mean)",
            "echo \"detector_mv = $&reading\"",
            ".endc",
        ]
        name, log = self.run(f"detector on the loop's node-s waveform, {frequency / 1e9:.4f} GHz", body)
        return _figure(log, "detector_mv", name)

    def bias_noise(self, amp, offset):
        """Low-frequency noise of the sink current and of vb at one offset, bias block alone.

        The sink drives a fixed 0.6 V, near node s, through a 0 V source whose
        current a noiseless 1 ohm transresistance turns into the output.
        """
        body = self.bias_block(amp, "dc 50u ac 1") + [
            "VSINK sinkdc isink 0", "VLEVEL sinkdc 0 0.6",
            "HSENSE sense 0 VSINK 1",
            ".options sparse",
            ".control", "set num_threads=1",
            "op", "let sink = i(vsink)", "echo \"sink_a = $&sink\"",
            f"noise v(sense) iref lin 1 {offset:g} {offset:g}",
            "setplot noise1", "let density = onoise_spectrum", "echo \"sink_noise = $&density\"",
            f"noise v(vb) iref lin 1 {offset:g} {offset:g}",
            "setplot noise2", "let density = onoise_spectrum", "echo \"vb_noise = $&density\"",
            ".endc",
        ]
        name, log = self.run(f"bias noise at {offset:g} Hz, amplitude code {amp}", body)
        return (abs(_figure(log, "sink_a", name)), _figure(log, "sink_noise", name) ** 2,
                _figure(log, "vb_noise", name) ** 2)


def _figure(log, key, name):
    found = re.search(rf"^{key}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if not found:
        raise ModelError(f"{name}: no {key} in its log")
    return float(found.group(1))


# Noise groups: the device name's block, first match wins
NOISE_GROUPS = (
    ("M1", re.compile(r"xdut\.xcore\..*nfet")),
    ("varactor", re.compile(r"xdut\.xcore\..*pfet")),
    ("bank", re.compile(r"xdut\.xbank\.")),
    ("sink and bias", re.compile(r"xdut\.xbias\.")),
    ("buffer", re.compile(r"xdut\.xbuf\.")),
    ("Rg", re.compile(r"xdut\.xrg")),
    ("Rb", re.compile(r"xdut\.xrb")),
)


def noise_groups(path):
    """Squared noise density (V^2/Hz) across the coil pins, by group and in total."""
    if not path.is_file():
        raise ModelError(f"{path}: not written")
    values = {}
    for line in path.read_text().splitlines():
        found = re.match(r"^\s*(onoise\S*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found:
            values[found.group(1)] = float(found.group(2))
    total = values.get("onoise_spectrum")
    if total is None:
        raise ModelError(f"{path}: no onoise_spectrum")
    groups = {}
    for key, value in values.items():
        # whole-device entries only: onoise.m.NAME for transistors, onoise_r.NAME for resistors
        if key.startswith("onoise.m."):
            device = key[len("onoise.m."):]
            if device.endswith(".1overf") or re.search(r"\.(id|igb|igd|igs|rb\w*|rd|rg|rs)$", device):
                continue
        elif key.startswith("onoise_r.") and not re.search(r"_(1overf|thermal)$", key):
            device = key[len("onoise_r."):]
        else:
            continue
        group = next((label for label, pattern in NOISE_GROUPS if pattern.search(device)), "other")
        groups[group] = groups.get(group, 0.0) + value ** 2
    if not groups:
        raise ModelError(f"{path}: no device noise")
    return groups, total ** 2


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

    def coil_impedance(self, frequency):
        grid, values = self.blocks.coil()
        if not grid[0] <= frequency <= grid[-1]:
            raise ModelError(f"{frequency / 1e9:.3f} GHz is outside the coil table")
        return complex(np.interp(frequency, grid, values.real), np.interp(frequency, grid, values.imag))

    def gate_samples(self, amp, frequency):
        """Gate-port samples at this frequency, from the nearest sets or a new one."""
        sets = sorted((abs(f / frequency - 1), f, samples) for (code, _), (f, samples)
                      in self.blocks.gate_sets.items() if code == amp)
        if not sets or sets[0][0] > SET_REACH:
            f, samples = self.blocks.gate_set(amp, frequency)
            return [(sample.current, sample.impedance, sample) for sample in samples]
        near = [entry for entry in sets if entry[0] <= 4 * SET_REACH]
        below = [entry for entry in near if entry[1] <= frequency]
        above = [entry for entry in near if entry[1] > frequency]
        if below and above:
            (_, f0, first), (_, f1, second) = min(below), min(above)
            share = (frequency - f0) / (f1 - f0)
            return [(a.current, a.impedance + share * (b.impedance - a.impedance), a if share < 0.5 else b)
                    for a, b in zip(first, second)]
        return [(sample.current, sample.impedance, sample) for sample in sets[0][2]]

    def gate_impedance(self, samples, current):
        currents = np.array([entry[0] for entry in samples])
        if not currents[0] <= current <= currents[-1]:
            raise ModelError(f"loop current {current * 1e3:.2f} mA is outside the gate-port drives "
                             f"({currents[0] * 1e3:.2f} to {currents[-1] * 1e3:.2f} mA)")
        values = np.array([entry[1] for entry in samples])
        return complex(np.interp(current, currents, values.real), np.interp(current, currents, values.imag))

    def solve(self, band, amp, vctrl):
        """Frequency and loop current where the loop's impedance vanishes."""
        node_b = self.blocks.node_b(band, vctrl)
        frequency = self.last_frequency
        current = DRIVE_BASE_A * (10 + amp) / 14
        for _ in range(SOLVE_TRIES):
            omega = 2 * math.pi * frequency
            samples = self.gate_samples(amp, frequency)
            currents = [entry[0] for entry in samples]

            # loss balance sets the loop current
            def excess_loss(level):
                z_gate = self.gate_impedance(samples, level)
                _, r_node_b, _ = charge_average(node_b.voltage, node_b.capacitance, node_b.series_resistance,
                                                node_b.mean, level / omega, omega)
                return z_gate.real + r_node_b + self.coil_impedance(frequency).real

            low, high = currents[0], currents[-1]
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

    def vb_pushing(self, band, vctrl, solution, step=0.01):
        """df/dvb at the solution's loop current: node B's mean moves with vb."""
        node_b = self.blocks.node_b(band, vctrl)
        omega = 2 * math.pi * solution.frequency
        frequencies = []
        for shift in (-step, step):
            c_node_b, _, _ = charge_average(node_b.voltage, node_b.capacitance, node_b.series_resistance,
                                            node_b.mean + shift, solution.current / omega, omega)
            frequencies.append(series_tank_frequency(solution.l_coil, series(solution.c_gate, c_node_b)))
        return (frequencies[1] - frequencies[0]) / (2 * step)

    def phase_noise(self, band, amp, vctrl, solution):
        """Leeson estimate at OFFSET_HZ.

        The white part takes the open-loop noise of .noise at the operating
        point over the thermal noise of the tank's loss as the noise factor.
        The flicker corner is where the sink current's and vb's low-frequency
        noise, turned into frequency noise by the model's pushing, equals the
        white part.
        """
        groups, total = self.blocks.noise(band, amp, vctrl, solution.frequency)
        temp_k = self.blocks.temp + 273.15
        coil_noise = 4 * BOLTZMANN * temp_k * solution.r_coil
        loss = solution.r_coil + solution.r_node_b
        noise_factor = (total + coil_noise) / (4 * BOLTZMANN * temp_k * loss)
        power = 0.5 * solution.current ** 2 * loss
        white = 10 ** (leeson_dbc(OFFSET_HZ, solution.frequency, solution.q_loaded, noise_factor, power, 0.0,
                                  temp_k) / 10)

        # pushing by one amplitude code, about the core's (10 + code) units
        other = amp + 1 if amp < 7 else amp - 1
        pushed = self.solve(band, other, vctrl)
        self.last_frequency = solution.frequency
        current_pushing = (pushed.frequency - solution.frequency) / math.log((10 + other) / (10 + amp))
        sink, sink_noise, vb_noise = self.blocks.bias_noise(amp, OFFSET_HZ)
        frequency_noise = current_pushing ** 2 * sink_noise / sink ** 2 + self.vb_pushing(band, vctrl, solution) ** 2 * vb_noise
        upconverted = frequency_noise / (2 * OFFSET_HZ ** 2)
        corner = OFFSET_HZ * upconverted / white
        estimate = leeson_dbc(OFFSET_HZ, solution.frequency, solution.q_loaded, noise_factor, power, corner, temp_k)
        return PhaseNoise(estimate, noise_factor, power, corner, groups, total + coil_noise, current_pushing,
                          sink_noise / sink ** 2, vb_noise)


@dataclass
class PhaseNoise:
    dbc: float
    noise_factor: float
    signal_power: float
    flicker_corner: float
    groups: dict
    loop_noise: float
    current_pushing: float
    sink_noise: float
    vb_noise: float


# The model bench

# Temperature and supply points of the trim on the model
POINT_TEMPS = (-40.0, 125.0)
POINT_SUPPLIES = (1.62, 1.98)


def point_tag(temp, vdd):
    return f"{'m' if temp < 0 else ''}{abs(temp):03.0f}c_{vdd:.2f}".replace(".", "v")


def model_trim(trim_model):
    """The production trim on the model at 27 C and 1.8 V.

    Returns the trim, the last slope of 1/f^2 against control and the
    evaluations used, which count against the same budget as on transistors.
    """
    from kolclapp import trim as production

    budget = production.Budget()
    trim_sim = production.Counted(
        lambda band, amp, vctrl: _result(trim_model.solve(band, amp, vctrl), amp), budget)
    setting, slope = production.production_trim(
        trim_sim, level=lambda result: trim_model.detector_mv(result.solution, result.amp))
    return setting, slope, budget.used


def model_point(point_model, setting, slope, used):
    """The trim frozen at the point: drift, then the lock, within what is left of the budget."""
    from kolclapp import trim as production

    budget = production.Budget()
    budget.used = used
    point_sim = production.Counted(
        lambda vctrl: _result(point_model.solve(setting.band, setting.amp, vctrl), setting.amp), budget)
    frozen = point_sim(setting.vctrl)
    drift = 100.0 * (frozen.frequency / setting.frequency - 1)
    lock, locked, slope = production.search_control(point_sim, setting.vctrl, frozen.frequency, slope=slope,
                                                     tries=min(2, budget.left))
    return drift, lock, locked is not None, slope, budget.used


def _result(solution, amp):
    from kolclapp.trim import Result

    print(f"  model: {solution.frequency / 1e9:.5f} GHz, node s swing {solution.s_swing:.4f} V, "
          f"loop current {solution.current * 1e3:.2f} mA", flush=True)
    result = Result(solution.frequency, solution.s_swing)
    result.solution, result.amp = solution, amp
    return result


def main(argv=None):
    import sys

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

    def model_at(point_temp, point_vdd, tag):
        return Model(Blocks(root, folder, header_text, netlist, point_temp, point_vdd, tag))

    try:
        trim_model = model_at(TRIM_TEMP_C, TRIM_VDD_V, "trim")
        if argv == ["points"]:
            return trim_points(trim_model, model_at)
        print(f"model trim at {TRIM_TEMP_C:g} C and {TRIM_VDD_V:g} V, then {temp:g} C and {vdd:g} V", flush=True)
        own = trim_model if (temp, vdd) == (TRIM_TEMP_C, TRIM_VDD_V) else model_at(temp, vdd, "point")
        setting, slope, used = model_trim(trim_model)
        drift, lock, locked, slope, used = model_point(own, setting, slope, used)
        print(f"trimmed on the model: band {setting.band}, amp {setting.amp}, vctrl {setting.vctrl:.4f} V; "
              f"{used} model evaluations", flush=True)

        # operating point and phase noise at the locked control
        solution = own.solve(setting.band, setting.amp, lock)
        detector = own.detector_mv(solution, setting.amp)
        noise = own.phase_noise(setting.band, setting.amp, lock, solution)
        if slope is None:
            # the trim locked at its first point, so take the slope from a step of its own
            stepped = own.solve(setting.band, setting.amp, lock + 0.05).frequency
            slope = (stepped ** -2 - solution.frequency ** -2) / 0.05
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if not locked:
        print("the lock at this point is the last secant estimate, not evaluated")
    total_noise = noise.loop_noise
    shares = dict(noise.groups, coil=total_noise - sum(noise.groups.values()))
    for group, value in sorted(shares.items(), key=lambda item: -item[1]):
        print(f"noise share {group}: {100 * value / total_noise:.1f}%")
    print("phase noise is an estimate: Leeson's form with .noise at the operating point")
    figures = {
        "band_code": setting.band,
        "amp_code": setting.amp,
        "trim_vctrl_v": round(setting.vctrl, 4),
        "vctrl_lock_v": round(lock, 4),
        "drift_pct": round(drift, 4),
        "freq_ghz": round(solution.frequency / 1e9, 5),
        # the trim's last secant slope of 1/f^2 against control
        "tuning_gain_mhz_per_v": round(-0.5 * solution.frequency ** 3 * slope / 1e6, 1),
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
        "noise_factor": round(noise.noise_factor, 3),
        "signal_power_dbm": round(10 * math.log10(noise.signal_power / 1e-3), 3),
        "flicker_corner_khz": round(noise.flicker_corner / 1e3, 2),
        "current_pushing_mhz": round(noise.current_pushing / 1e6, 3),
        "pn_1mhz_dbc": round(noise.dbc, 3),
    }
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


def trim_points(trim_model, model_at):
    """The trim on the model at 27 C and 1.8 V, then frozen at the four temperature and supply points."""
    setting, slope, used = model_trim(trim_model)
    print(f"trimmed on the model: band {setting.band}, amp {setting.amp}, vctrl {setting.vctrl:.4f} V", flush=True)
    results = []
    for point_temp in POINT_TEMPS:
        for point_vdd in POINT_SUPPLIES:
            tag = point_tag(point_temp, point_vdd)
            print(f"model point {point_temp:g} C, {point_vdd:g} V", flush=True)
            drift, lock, locked, _, _ = model_point(model_at(point_temp, point_vdd, tag), setting, slope, used)
            if not locked:
                print(f"the lock at {tag} is the last secant estimate, not evaluated")
            results.append((tag, lock, drift))
    for tag, lock, drift in results:
        print(f"lock_{tag}_v = {lock:.4f}")
        print(f"drift_{tag}_pct = {drift:.4f}")
    return 0


if __name__ == "__main__":
    import sys

    sys.exit(main())
