"""kolclapp band-change settling.

As a command bench it runs the macro at band 7, steps every band pin to band 8
at STEP_NS, and prints how long the frequency then takes to stay within 0.1%
of its settled value, from a second run at band 8 whose filtered nets start
at their generators' levels. The first run outlasts the precharge that the
band edge starts, so a step at its end would show.
"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kolclapp import measure
from kolclapp.powerup import LEVEL_NS, UNFILTERED, PowerupError, settled_frequency
from kolclapp.trim import TrimError, bench_environment

FROM_BAND, TO_BAND = 7, 8
AMP_CODE = 4
CONTROL_V = 0.9
STEP_NS = 40.0
# the band edge restarts the precharge, which runs about 3 us
RUN_NS = 3600.0
TOLERANCE = 1e-3
# Cycles averaged in each frequency sample, about 8 ns
SAMPLE_CYCLES = 20


def band_fixture(text, first, second, step_ns):
    """The bench fixture with its band pins stepped from one code to another."""
    out, found = [], 0
    for line in text.splitlines():
        match = re.match(r"^VBAND(\d) (\S+) (\S+) ", line)
        if match:
            bit = int(match.group(1))
            low, high = (first >> bit) & 1, (second >> bit) & 1
            line = (f"VBAND{bit} {match.group(2)} {match.group(3)} pwl(0 {{{low}*vdd}} {step_ns:g}n {{{low}*vdd}} "
                    f"{step_ns + 0.05:g}n {{{high}*vdd}})")
            found += 1
        out.append(line)
    if found != 4:
        raise TrimError(f"the fixture holds {found} band sources, not 4")
    return "\n".join(out) + "\n"


def settling_time(middles, frequencies, start, settled, tolerance=TOLERANCE):
    """Time after start from which every sample stays within tolerance of the settled frequency."""
    outside = np.nonzero((middles >= start) & (np.abs(frequencies / settled - 1) > tolerance))[0]
    if len(outside) and outside[-1] == len(middles) - 1:
        raise measure.MeasureError("the frequency is still outside the tolerance at the end of the run")
    last = middles[outside[-1]] if len(outside) else start
    return last - start


def main():
    given = bench_environment()
    if given is None:
        return 2
    header, netlist, folder, temp, vdd = given
    root = Path(__file__).resolve().parent.parent
    benches = root / "benches"
    text = (benches / "fixture.spice").read_text()
    text = re.sub(r"^\.include (\S+)", lambda m: f".include {(benches / m.group(1)).resolve()}", text, flags=re.M)
    try:
        (folder / "bandstep_fixture.spice").write_text(band_fixture(text, FROM_BAND, TO_BAND, STEP_NS))
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    deck = folder / "bandstep.sp"
    deck.write_text("\n".join([
        f"kolclapp bandstep: band {FROM_BAND} to {TO_BAND} at {STEP_NS:g} ns",
        f".include {header}", f".include {netlist}",
        f".param band={FROM_BAND} amp={AMP_CODE} vc={CONTROL_V} en0=1 ten=1n iref=50u kick=1m",
        f".include {folder / 'bandstep_fixture.spice'}",
        f".include {benches / 'bias_start.spice'}",
        "XCOIL coil_a coil_b coil",
        f".save v(clk) v(xdut.xbias.pre) {' '.join(f'v({net})' for net in UNFILTERED)}",
        f".tran 5p {RUN_NS:g}n",
        ".control", "set num_threads=1", "run", "wrdata bandstep.txt v(clk) v(xdut.xbias.pre)",
        *[line for net in UNFILTERED for line in (
            f"meas tran level avg v({net}) from={RUN_NS - LEVEL_NS:g}n to={RUN_NS:g}n",
            f"echo \"level {net} = $&level\"")],
        ".endc", ".end"]) + "\n")
    print(f"band {FROM_BAND} to {TO_BAND} at {STEP_NS:g} ns, {RUN_NS:g} ns run", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    (folder / "bandstep.log").write_text(done.stdout)
    if done.returncode != 0 or re.search(r"^\s*error", done.stdout, re.M | re.I):
        print(f"error: ngspice failed in {deck} (exit {done.returncode})", file=sys.stderr)
        return 1
    try:
        measure.check_operating_points(done.stdout, "bandstep.log")
        waves = measure.read_wrdata(folder / "bandstep.txt", ["clk", "pre"])
        rising = measure.crossings(waves["time"], waves["clk"], vdd / 2, "rise")
        if len(rising) < 2 * SAMPLE_CYCLES:
            raise measure.MeasureError(f"only {len(rising)} rising clock edges")
        starts, ends = rising[:-SAMPLE_CYCLES:SAMPLE_CYCLES // 2], rising[SAMPLE_CYCLES::SAMPLE_CYCLES // 2]
        count = min(len(starts), len(ends))
        middles = 0.5 * (starts[:count] + ends[:count])
        frequencies = SAMPLE_CYCLES / (ends[:count] - starts[:count])
        before = np.mean(frequencies[(middles > STEP_NS * 1e-9 - 15e-9) & (middles < STEP_NS * 1e-9 - 5e-9)])
        levels = {net: float(value) for net, value in
                  re.findall(r"^level (\S+) = ([-+0-9.eE]+)\s*$", done.stdout, re.M)}
        if set(levels) != set(UNFILTERED):
            raise measure.MeasureError(f"the run printed {len(levels)} of {len(UNFILTERED)} levels")
        final = settled_frequency(folder, "kolclapp bandstep", header, netlist, (TO_BAND, AMP_CODE, CONTROL_V),
                                  levels, vdd, "5p")
        settle = settling_time(middles, frequencies, STEP_NS * 1e-9, final)
        end = frequencies[-1]
        high = waves["time"][waves["pre"] > vdd / 2]
        after = high[high > STEP_NS * 1e-9]
        precharge = (after[-1] - STEP_NS * 1e-9) if len(after) else 0.0
    except (measure.MeasureError, PowerupError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"band {FROM_BAND}: {before / 1e9:.5f} GHz before the step; band {TO_BAND}: {final / 1e9:.5f} GHz settled, "
          f"{end / 1e9:.5f} GHz at the end of the run")
    print(f"precharge_us = {precharge * 1e6:.3f}")
    print(f"settle_ns = {settle * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
