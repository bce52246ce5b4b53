"""kolclapp model block simulations."""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kolclapp import measure
from kolclapp.trim import TrimError, condition_header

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
# Gate-port sets that run side by side; a solve asks for two
GATE_SETS_AT_ONCE = 2
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
NODE_B_LINE = re.compile(rf"^nodeb {NUMBER} {NUMBER} {NUMBER}", re.M)
COIL_FREQUENCIES = np.linspace(1.6e9, 3.6e9, 201)
# Node-s waveform kept from each gate-port drive, one period, for the detector. The detector
# reads at 40 ns, as in the trim's transistor runs, because under a sudden swing it settles from above.
PERIOD_POINTS = 48
DETECTOR_NS = 40.0
# Ports of the low-frequency noise: each moves the tank's frequency, and the model weights each by
# its own pushing figure
PORTS = ("node_b", "vctrl", "vw", "g", "sink")
# Devices of the bench, not of the macro: the loop filter's resistor, the reference's shunt, and the
# package, pin and code resistors
LOOP_FILTER = "rctrl"
REFERENCE = "riref"


class ModelError(TrimError):
    """A block simulation failed or the loop has no solution."""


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
        self.operating_points = {}
        self.gate_sets = {}
        self.coil_table = None

    def run(self, title, body):
        return self.finish(self.start(title, body))

    def start(self, title, body):
        """Write a deck and start ngspice on it."""
        self.count += 1
        name = f"model_{self.tag}_{self.count:03d}"
        lines = [f"kolclapp model: {title}", f".include {self.header}", f".include {self.netlist}"]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines + body + [".end"]) + "\n")
        # keep stderr apart: its notes would otherwise break the figures' lines
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder,
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        return name, deck, process

    def finish(self, started):
        """Wait for a started deck; returns its name and output, or raises if ngspice failed."""
        name, deck, process = started
        stdout, stderr = process.communicate()
        (self.folder / f"{name}.log").write_text(stdout + "\n* stderr\n" + stderr)
        if process.returncode != 0 or re.search(r"^\s*error", stdout + stderr, re.M | re.I):
            raise ModelError(f"ngspice failed in {deck} (exit {process.returncode}); see {name}.log")
        try:
            measure.check_operating_points(stdout + stderr, f"{name}.log")
        except measure.MeasureError as error:
            raise ModelError(str(error)) from None
        return name, stdout

    def fixture(self, band, amp, vctrl, vg_shift=0.0, vw_shift=0.0, sink_shift=0.0):
        return [f".param band={band} amp={amp} vc={vctrl:.6f} en0=1 ten=1n iref=50u kick=0",
                f".param vg_shift={vg_shift:.6f} vw_shift={vw_shift:.6f} sink_shift={sink_shift:.6e}",
                ".param tone_hz=1e6 vctrl_tone=0 vg_tone=0 vw_tone=0 sink_tone=0",
                f".include {self.block_fixture()}"]

    def block_fixture(self):
        """The bench fixture without the divider, on the probed top cell, with its includes made absolute.

        The divider loads only clk, which no block of the model looks past the
        buffer to see, and its latches make every operating point step gmin,
        which made the node-B sweeps two and a half times slower.
        """
        path = self.folder / "model_fixture.spice"
        if not path.is_file():
            benches = self.root / "benches"
            probe = self.folder / "model_probe.spice"
            probe.write_text(probe_cell((self.root / "cells" / "kolclapp.spice").read_text(),
                                        (self.root / "cells" / "kolclapp_bias.spice").read_text()))
            lines = []
            for line in (benches / "fixture.spice").read_text().splitlines():
                words = line.split()
                if words and words[0].upper() in ("XDIV", "VDIV"):
                    continue
                if words and words[0].upper() == "VCTRL":
                    # a tone for the pushing check, zero unless a deck sets it
                    line = f"{line} sin({{vc}} {{vctrl_tone}} {{tone_hz}})"
                if words and words[0].upper() == "XDUT":
                    if words[-1] != "kolclapp":
                        raise ModelError(f"{benches / 'fixture.spice'}: XDUT is not the kolclapp top cell")
                    line = " ".join(words[:-1] + ["kolclapp_probe"])
                if words and words[0].lower() == ".include":
                    target = (benches / words[1]).resolve()
                    line = f".include {probe if target.name == 'kolclapp.spice' else target}"
                lines.append(line)
            if sum(line.startswith(".include") for line in lines) < 2 or "kolclapp_probe" not in "\n".join(lines):
                raise ModelError(f"{benches / 'fixture.spice'}: the cell includes were not found")
            lines.append(f".include {benches / 'bias_start.spice'}")
            path.write_text("\n".join(lines) + "\n")
        return path

    def operating_point(self, band, amp, vctrl, vw_shift=0.0, vg_shift=0.0, sink_shift=0.0):
        """The macro's node voltages at its operating point, as .nodeset lines, and vb.

        From scratch an operating point of the macro needs gmin or source stepping, and at the cold
        corners it can fail outright, so the node-B sweeps and the gate-port sets start from this one:
        each level of a sweep then converges directly, about five times sooner.
        """
        key = (band, amp, round(vctrl, 6), round(vw_shift, 6), round(vg_shift, 6), round(sink_shift, 9))
        if key in self.operating_points:
            return self.operating_points[key]
        stem = f"model_{self.tag}_op_{self.count + 1:03d}"
        body = self.fixture(band, amp, vctrl, vg_shift=vg_shift, vw_shift=vw_shift, sink_shift=sink_shift) + [
            "RFLOAT coil_a vss 1g",
            ".control",
            "set num_threads=1",
            "op",
            f"print all > {stem}.txt",
            ".endc",
        ]
        name, _ = self.run(f"operating point, band {band}, amplitude code {amp}, vctrl {vctrl:.4f} V, "
                           f"vw shifted {vw_shift * 1e3:g} mV, vg shifted {vg_shift * 1e3:g} mV, "
                           f"sink {sink_shift * 1e6:g} uA more", body)
        levels = operating_levels(self.folder / f"{stem}.txt")
        if "xdut.vb" not in levels:
            raise ModelError(f"{name}: no xdut.vb in its operating point")
        found = [f".nodeset v({node})={value:.9g}" for node, value in levels.items()], levels["xdut.vb"]
        self.operating_points[key] = found
        return found

    def node_b(self, band, vctrl, vw_shift=0.0):
        """Capacitance and series loss of coil_b against its voltage, at 2.5 GHz."""
        key = (band, round(vctrl, 4), round(vw_shift, 6))
        if key in self.node_b_cache:
            return self.node_b_cache[key]
        points = np.arange(NODE_B_LOW_V, NODE_B_HIGH_V + 1e-9, NODE_B_STEP_V)
        nodesets, mean = self.operating_point(band, 4, vctrl, vw_shift)
        body = self.fixture(band, 4, vctrl, vw_shift=vw_shift) + nodesets + [
            "VNODEB drive vss dc 0 ac 1",
            "RSWITCH drive coil_b 1e12",
            "RFLOAT coil_a vss 1g",
            ".control",
            "set num_threads=1",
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
        name, log = self.run(f"node B C-V, band {band}, vctrl {vctrl:.4f} V, vw shifted {vw_shift * 1e3:g} mV", body)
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

    @staticmethod
    def drive_currents(amp):
        """The gate-port drives of an amplitude code, lowest first."""
        base = DRIVE_BASE_A * (10 + amp) / 14
        return [base * share for share in DRIVE_SHARES]

    def gate_sets_at(self, amp, frequencies, vg_shift=0.0, sink_shift=0.0, levels=None):
        """Gate-port samples at several frequencies, for the drive levels given (every level by default).

        Each level is a transient of its own from the operating point, so a
        level's sample does not depend on the levels simulated with it. The
        levels not yet simulated at a frequency run in one deck, and the decks
        of different frequencies side by side, two at a time: a solve needs
        the sets of the two grid frequencies around it.
        """
        levels = tuple(range(len(DRIVE_SHARES))) if levels is None else tuple(levels)
        base = (amp, round(vg_shift, 6), round(sink_shift, 9))
        missing = []
        for frequency in frequencies:
            wanted = [level for level in levels if base + (round(frequency, -5), level) not in self.gate_sets]
            if wanted:
                missing.append((frequency, wanted))
        for first in range(0, len(missing), GATE_SETS_AT_ONCE):
            batch = missing[first:first + GATE_SETS_AT_ONCE]
            started = [self.start_gate_set(amp, frequency, vg_shift, sink_shift, wanted)
                       for frequency, wanted in batch]
            failures = []
            for (frequency, wanted), (deck, currents) in zip(batch, started):
                try:
                    self.finish(deck)
                    for level, sample in zip(wanted, self.read_gate_set(deck[0], currents, frequency)):
                        self.gate_sets[base + (round(frequency, -5), level)] = sample
                except ModelError as error:
                    failures.append(str(error))
            if failures:
                raise ModelError("; ".join(failures))
        return [(frequency, [self.gate_sets[base + (round(frequency, -5), level)] for level in levels])
                for frequency in frequencies]

    def start_gate_set(self, amp, frequency, vg_shift, sink_shift, levels):
        currents = [self.drive_currents(amp)[level] for level in levels]
        period_ns = 1e9 / frequency
        nodesets, _ = self.operating_point(5, amp, 0.9, vg_shift=vg_shift, sink_shift=sink_shift)
        stem = f"model_{self.tag}_{self.count + 1:03d}"
        # Read coil_a against vss, as node B is: the loop closes through vss on chip, while M1's
        # current through the package moves vss by about 9 mV at the oscillation frequency.
        body = self.fixture(5, amp, 0.9, vg_shift=vg_shift, sink_shift=sink_shift) + nodesets + [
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
                     f"wrdata {stem}_gate_{index}.txt v(coil_a,vss) v(xdut.g) v(xdut.s)",
                     "destroy all"]
        started = self.start(f"gate port, amplitude code {amp}, {frequency / 1e9:.4f} GHz, vg shifted "
                             f"{vg_shift * 1e3:g} mV, sink {sink_shift * 1e6:g} uA more, drive levels "
                             f"{', '.join(str(level) for level in levels)}", body + [".endc"])
        return started, currents

    def read_gate_set(self, name, currents, frequency):
        period_ns = 1e9 / frequency
        samples = []
        for index, current in enumerate(currents):
            path = self.folder / f"{name}_gate_{index}.txt"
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
        return samples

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
            "XBIAS vdd 0 iref en amp0 amp1 amp2 isink vg vb vw on 0 0 0 0 kolclapp_bias",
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

    def sink_current(self, band, amp, vctrl):
        """The sink's current at the operating point."""
        body = self.fixture(band, amp, vctrl) + [
            "LDC coil_a coil_b 1",
            ".control", "set num_threads=1", "op",
            "let sink = i(v.xdut.vsinkprobe)", "echo \"sink_a = $&sink\"", ".endc"]
        name, log = self.run(f"sink current, band {band}, amplitude code {amp}, vctrl {vctrl:.4f} V", body)
        return abs(_figure(log, "sink_a", name))

    def macro_noise(self, band, amp, vctrl, weights, offset=OFFSET_HZ):
        """Frequency noise of the whole macro at the operating point, one .noise on the weighted ports.

        weights maps each port to its pushing figure: Hz/V for node B against
        vctrl, vctrl itself (its action through the varactor's well, node B
        held), vw and g, and Hz per unit of relative sink current, which the
        deck divides by the sink's own current at the operating point. Behavioural sources
        of the bench form the sum, so correlated paths add as voltages. Returns
        the sum's density by device (Hz^2/Hz), each port's own density, the
        ports' low-frequency densities and the sink current.
        """
        sums = {
            "node_b": f"{weights['node_b']:.6e}*(v(coil_b)-v(vctrl))",
            "vctrl": f"{weights['vctrl']:.6e}*v(vctrl)",
            "vw": f"{weights['vw']:.6e}*v(xdut.vw)",
            "g": f"{weights['g']:.6e}*v(xdut.g)",
            "sink": "{sink_weight}*v(sinksense)",
        }
        if set(sums) != set(PORTS):
            raise ModelError("the noise sum does not cover every port")
        body = self.fixture(band, amp, vctrl) + [
            ".param sink_weight=0",
            "XCOIL coil_a coil_b coil",
            "HSINK sinksense 0 v.xdut.vsinkprobe 1",
            f"BFM fm 0 v = {' + '.join(sums[port] for port in PORTS)}",
            *[f"BFM_{port} fm_{port} 0 v = {sums[port]}" for port in PORTS],
            "VNOISEIN noisein 0 dc 0 ac 1",
            "RNOISEIN noisein 0 1k",
            # ngspice refuses .noise under KLU, which the header may ask for
            ".options sparse",
            ".control",
            "set num_threads=1",
            "op",
            "let sink = i(v.xdut.vsinkprobe)",
            "echo \"sink_a = $&sink\"",
            f"let weight = {weights['sink']:.6e} / sink",
            "alterparam sink_weight = $&weight",
            "reset",
            f"noise v(fm) vnoisein lin 1 {offset:g} {offset:g} 1",
            "setplot noise1",
            f"print all > model_{self.tag}_macro_noise.txt",
        ]
        outputs = [(f"fm_{port}", f"port_{port}") for port in PORTS] + [
            ("coil_b,vctrl", "level_node_b"), ("vctrl", "level_vctrl"), ("xdut.vw", "level_vw"), ("xdut.g", "level_g"), ("sinksense", "level_sink")]
        for node, label in outputs:
            # each noise run leaves its own spectrum as the current plot
            body += [f"noise v({node}) vnoisein lin 1 {offset:g} {offset:g}",
                     "let density = onoise_spectrum", f"echo \"{label} = $&density\""]
        name, log = self.run(f"macro noise at {offset:g} Hz, band {band}, amplitude code {amp}, vctrl {vctrl:.4f} V",
                             body + [".endc"])
        devices = device_noise(self.folder / f"model_{self.tag}_macro_noise.txt")
        ports = {port: _figure(log, f"port_{port}", name) ** 2 for port in PORTS}
        levels = {port: _figure(log, f"level_{port}", name) for port in PORTS}
        return devices, ports, levels, abs(_figure(log, "sink_a", name))


def operating_levels(path):
    """Node voltages from an operating point's 'print all', without branch currents or device nodes."""
    if not path.is_file():
        raise ModelError(f"{path}: not written")
    levels = {}
    for line in path.read_text().splitlines():
        found = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found and "#" not in found.group(1) and not found.group(1).startswith("@"):
            levels[found.group(1)] = float(found.group(2))
    if not levels:
        raise ModelError(f"{path}: no node voltage")
    return levels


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


def noise_densities(path, others):
    """Each whole device's output noise density (V/rtHz) in a .noise print, and the total.

    Transistors are read from onoise.m.NAME; every other device from the keys
    that start with others (onoise_r. for the resistors, onoise_ for every
    device and bench source).
    """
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
    devices = {}
    for key, value in values.items():
        # whole-device entries only, not their flicker, thermal or terminal parts
        if key.startswith("onoise.m."):
            device = key[len("onoise.m."):]
            if device.endswith(".1overf") or re.search(r"\.(id|igb|igd|igs|rb\w*|rd|rg|rs)$", device):
                continue
        elif key.startswith(others) and key != "onoise_spectrum" and not re.search(r"_(1overf|thermal)$", key):
            device = key[len(others):]
        else:
            continue
        devices[device] = value
    if not devices:
        raise ModelError(f"{path}: no device noise")
    return devices, total


def noise_groups(path):
    """Squared noise density (V^2/Hz) across the coil pins, by group and in total."""
    devices, total = noise_densities(path, "onoise_r.")
    groups = {}
    for device, value in devices.items():
        group = next((label for label, pattern in NOISE_GROUPS if pattern.search(device)), "other")
        groups[group] = groups.get(group, 0.0) + value ** 2
    return groups, total ** 2


def device_noise(path):
    """Squared noise density of the output by device, bench devices included, and in total."""
    devices, total = noise_densities(path, "onoise_")
    return {device: value ** 2 for device, value in devices.items()}, total ** 2


def probe_cell(top_text, bias_text):
    """The top cell as kolclapp_probe, with measurement sources on the bias block's outputs.

    A 0 V source carries the sink current into a sense, and DC sources of
    vg_shift and vw_shift sit between the bias block's vg and vw and the nets
    that the tank uses, so that the model can move one port and hold the rest.
    A current source beside the sink, drawn through the sense, adds sink_shift
    to the sink current. Each also takes a tone (vg_tone, vw_tone and
    sink_tone) for the check of the pushing figures.
    """
    found = re.search(r"^\.subckt\s+kolclapp_bias\s+(.*)$", bias_text, re.M)
    if not found:
        raise ModelError("kolclapp_bias: no subcircuit line")
    pins = found.group(1).split()
    lines, probed = [], False
    for line in top_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "kolclapp":
            line = line.replace(" kolclapp ", " kolclapp_probe ", 1)
        elif words and words[0].lower() == ".ends":
            line = ".ends kolclapp_probe"
        elif words and words[0].upper() == "XBIAS":
            nets = words[1:-1]
            if words[-1] != "kolclapp_bias" or len(nets) != len(pins):
                raise ModelError("kolclapp: XBIAS does not match kolclapp_bias's pins")
            outer = {pin: nets[pins.index(pin)] for pin in ("isink", "vg", "vw")}
            nets[pins.index("isink")] = "sink_probe"
            nets[pins.index("vg")] = "vg_probe"
            nets[pins.index("vw")] = "vw_probe"
            lines += [f"VSINKPROBE {outer['isink']} sink_probe 0",
                      "ISINKTONE sink_probe vss dc {sink_shift} sin({sink_shift} {sink_tone} {tone_hz})",
                      f"VGPROBE {outer['vg']} vg_probe dc {{vg_shift}} sin({{vg_shift}} {{vg_tone}} {{tone_hz}})",
                      f"VWPROBE {outer['vw']} vw_probe dc {{vw_shift}} sin({{vw_shift}} {{vw_tone}} {{tone_hz}})"]
            line = " ".join(["XBIAS"] + nets + ["kolclapp_bias"])
            probed = True
        lines.append(line)
    if not probed:
        raise ModelError("kolclapp: no XBIAS instance to probe")
    return "\n".join(lines) + "\n"
