"""kolclapp pushing check by tones.

A tone near the offset on one port's feed at a time moves every port a
little, so the measured frequency modulation is compared with the model's
weighted sum over all ports, sum_k K_k X_k, with X_k the complex tone
amplitude that each port shows in the same run. Each tone run is compared
with a run without tone, which removes the start-up settling.
"""

import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kolclapp import measure
from kolclapp.blocks import PORTS, Blocks, ModelError
from kolclapp.model import Model
from kolclapp.trim import TrimError, bench_environment

BAND = 5
AMP_CODE = 4
CONTROL_V = 0.9
TONE_HZ = 2e6
RUN_NS = 580
# The fit skips the start-up and the first relaxation of the bias
FIT_FROM_NS = 40
STEP_PS = 5
# Tone amplitudes: 2 mV on the voltage feeds, 0.5% of the sink current into node s
TONES = {"vctrl": ("vctrl_tone", 2e-3), "vg": ("vg_tone", 2e-3), "vw": ("vw_tone", 2e-3), "sink": ("sink_tone", 14e-6)}
PARALLEL_RUNS = 3
# Columns written by every run, and the port each belongs to
COLUMNS = ["clk", "b", "vctrl", "vw", "g", "sink"]


class ToneRuns:
    """Transient runs of the macro with one tone, all on the model's probed fixture."""

    def __init__(self, blocks, vdd):
        self.blocks = blocks
        self.vdd = vdd

    def deck(self, name, tone):
        lines = self.blocks.fixture(BAND, AMP_CODE, CONTROL_V)
        # the tank starts from its kick, as in the trim's runs
        lines = [line.replace("kick=0", "kick=1m") for line in lines]
        if tone is not None:
            parameter, amplitude = TONES[tone]
            lines.append(f".param {parameter}={amplitude:g} tone_hz={TONE_HZ:g}")
        body = lines + [
            "XCOIL coil_a coil_b coil",
            ".save v(clk) v(coil_b) v(vctrl) v(xdut.vw) v(xdut.g) i(v.xdut.vsinkprobe)",
            f".tran {STEP_PS}p {RUN_NS}n",
            ".control", "set num_threads=1", "run",
            f"wrdata {name}.txt v(clk) v(coil_b) v(vctrl) v(xdut.vw) v(xdut.g) i(v.xdut.vsinkprobe)",
            ".endc",
        ]
        return body

    def run(self, tone):
        name = f"tones_{tone or 'none'}"
        body = self.deck(name, tone)
        lines = [f"kolclapp tones: {tone or 'no'} tone", f".include {self.blocks.header}",
                 f".include {self.blocks.netlist}"]
        deck = self.blocks.folder / f"{name}.sp"
        deck.write_text("\n".join(lines + body + [".end"]) + "\n")
        print(f"run {name}", flush=True)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.blocks.folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (self.blocks.folder / f"{name}.log").write_text(done.stdout)
        if done.returncode != 0 or re.search(r"^\s*error", done.stdout, re.M | re.I):
            raise ModelError(f"ngspice failed in {deck} (exit {done.returncode}); see {name}.log")
        waves = measure.read_wrdata(self.blocks.folder / f"{name}.txt", COLUMNS)
        waves["b"] = waves["b"] - waves["vctrl"]
        return waves


def compare(reference, toned, weights, vdd):
    """Measured and predicted frequency modulation (complex, Hz) of one tone run."""
    start = FIT_FROM_NS * 1e-9
    mid_ref, freq_ref = measure.cycle_frequencies(reference["time"], reference["clk"], vdd / 2)
    mid, freq = measure.cycle_frequencies(toned["time"], toned["clk"], vdd / 2)
    keep = (mid >= mid_ref[0]) & (mid <= mid_ref[-1])
    deviation = freq[keep] - np.interp(mid[keep], mid_ref, freq_ref)
    measured = measure.tone_amplitude(mid[keep], deviation, TONE_HZ, start)
    ports = {}
    for port, column in (("node_b", "b"), ("vctrl", "vctrl"), ("vw", "vw"), ("g", "g"), ("sink", "sink")):
        difference = toned[column] - np.interp(toned["time"], reference["time"], reference[column])
        ports[port] = measure.tone_amplitude(toned["time"], difference, TONE_HZ, start)
    sink_current = abs(float(np.mean(reference["sink"][reference["time"] >= start])))
    terms = {port: weights[port] * (ports[port] / sink_current if port == "sink" else ports[port]) for port in PORTS}
    return measured, sum(terms.values()), ports, terms


def main():
    given = bench_environment()
    if given is None:
        return 2
    header, netlist, folder, temp, vdd = given
    root = Path(__file__).resolve().parent.parent
    blocks = Blocks(root, folder, header.read_text(), netlist, temp, vdd, "tones")
    model = Model(blocks)
    try:
        print(f"model at band {BAND}, amplitude code {AMP_CODE}, {CONTROL_V} V", flush=True)
        solution = model.solve(BAND, AMP_CODE, CONTROL_V)
        weights = model.pushing(BAND, AMP_CODE, CONTROL_V, solution)
        for port in PORTS:
            unit = "MHz per unit of relative current" if port == "sink" else "MHz/V"
            print(f"pushing {port}: {weights[port] / 1e6:.2f} {unit}", flush=True)
        runs = ToneRuns(blocks, vdd)
        with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
            waves = dict(zip([None, *TONES], pool.map(runs.run, [None, *TONES])))
        results = {}
        for tone in TONES:
            measured, predicted, ports, terms = compare(waves[None], waves[tone], weights, vdd)
            results[tone] = (measured, predicted)
            print(f"tone on {tone}: ports " + ", ".join(
                f"{port} {abs(value) * (1e6 if port == 'sink' else 1e3):.3f} {'uA' if port == 'sink' else 'mV'}"
                for port, value in ports.items()), flush=True)
            print(f"tone on {tone}: terms " + ", ".join(f"{port} {abs(value) / 1e3:.2f} kHz"
                                                        for port, value in terms.items()), flush=True)
    except (ModelError, TrimError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for tone, (measured, predicted) in results.items():
        print(f"fm_{tone}_khz = {abs(measured) / 1e3:.3f}")
        print(f"predicted_{tone}_khz = {abs(predicted) / 1e3:.3f}")
        print(f"error_{tone}_db = {20 * math.log10(abs(predicted) / abs(measured)):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
