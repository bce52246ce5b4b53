"""Power-up benches in three runs."""

import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kolclapp import measure
from kolclapp.trim import bench_environment

ROOT = Path(__file__).resolve().parent.parent
RAMP_S = 1e-6
# The supply, the codes and iref ramp from zero; vctrl is held at 0.9 V
RAMPED = ("vdd", "vdiv", "iref", "vband0", "vband1", "vband2", "vband3", "vamp0", "vamp1", "vamp2")
# Coarse step while nothing oscillates, and the step of the judged part
COARSE_STEP = "100p"
FINE_STEP = "10p"
# The reference run: the filtered nets started at their generators' levels
REFERENCE_NS = 200
LEVEL_NS = 20
FILTERED = {"xdut.vb": "xdut.xbias.vbs", "xdut.xbias.pbiasf": "xdut.xbias.pbias",
            "xdut.xbias.nsinkf": "xdut.xbias.nsink", "xdut.xbias.wpbf": "xdut.xbias.wpb",
            "coil_b": "xdut.xbias.vbs", "xdut.g": "xdut.vg"}
# Nets that move slowly, or hold a state, where the coarse run ends; the judged run starts with them there
# and solves every other node from them
SLOW = ("xdut.xbias.pbiasf", "xdut.xbias.pbias", "xdut.xbias.wpbf", "xdut.xbias.wpb", "xdut.xbias.nsinkf",
        "xdut.xbias.nsink", "xdut.vb", "xdut.xbias.vbs", "xdut.xbias.tmr", "xdut.vw", "xdut.xbias.vx", "xdut.vg",
        "xdut.g", "coil_a", "coil_b", "vctrl", "xdut.xbias.ncass", "xdut.xbuf.t", "xdut.xbuf.m", "xdut.xbuf.rn",
        "xdut.xbuf.run", "iref")
UNFILTERED = ("xdut.xbias.vbs", "xdut.xbias.pbias", "xdut.xbias.nsink", "xdut.xbias.wpb", "xdut.vg", "xdut.vw",
              "xdut.xbias.vx", "xdut.xbias.ncass", "xdut.xbias.tmr")
TOLERANCE = 0.001
TAIL_S = 1e-6
CYCLES = 20
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass
class Case:
    name: str
    coarse_s: float  # end of the coarse run, while en is still low; zero for none
    end_s: float  # end of the judged run
    enable_s: float  # en rises here; zero rises it with the supply


# With en rising with the supply, the tank starts while the bias lines still move, and a run restarted
# from the nodes' levels moved the clock's first edges (design notes), so that case has no coarse part.
# With en raised at 3 us every line rests by 2.9 us.
CASES = {
    "powerup": Case("powerup", 0.0, 5.1e-6, 0.0),
    "powerup_late": Case("powerup_late", 2.9e-6, 6.5e-6, 3.0e-6),
}


class PowerupError(RuntimeError):
    """A run that failed or a waveform that cannot give its figures."""


def fixture_lines(case, header, netlist, enable_at):
    """The bench fixture at band 5, code 4, 0.9 V with the top cell and the coil, en rising at enable_at."""
    en0 = 1 if case.enable_s == 0 else 0
    return [f".include {header}", f".include {netlist}",
            f".param band=5 amp=4 vc=0.9 en0={en0} ten={max(enable_at, 1e-9):.6g} iref=50u kick=0",
            f".include {ROOT / 'benches' / 'fixture.spice'}",
            f".include {ROOT / 'benches' / 'bias_start.spice'}",
            "XCOIL coil_a coil_b coil"]


def ramp_lines(case):
    """Control lines that ramp every supply-level source, iref and en from zero, the operating point included."""
    lines = ["let rail = @vdd[dc]"]
    for source in RAMPED:
        if source == "iref":
            level = "50e-6"
        else:
            lines.append(f"let level = @{source}[dc]")
            level = "$&level"
        lines += [f"alter @{source}[dc] = 0", f"alter @{source}[pwl] = [ 0 0 {RAMP_S:g} {level} ]"]
    if case.enable_s == 0:
        lines.append(f"alter @ven[pwl] = [ 0 0 {RAMP_S:g} $&rail ]")
    return lines


def run_deck(folder, name, title, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([title] + lines + [".end"]) + "\n")
    print(f"{name}: {title}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(done.stdout)
    if done.returncode != 0 or re.search(r"^\s*error", done.stdout, re.M | re.I):
        raise PowerupError(f"ngspice failed in {deck} (exit {done.returncode}); see {name}.log")
    try:
        measure.check_operating_points(done.stdout, f"{name}.log")
    except measure.MeasureError as error:
        raise PowerupError(str(error)) from None
    return done.stdout


def node_levels(text, tag):
    """'tag name = value' lines of a log, as a dict."""
    found = {name: float(value) for name, value in re.findall(rf"^{tag} (\S+) = ({NUMBER})\s*$", text, re.M)}
    if not found:
        raise PowerupError(f"no '{tag}' lines in the log")
    return found


def coarse_run(folder, case, header, netlist, vdd):
    """From zero supply to case.coarse_s at a coarse step; returns clk's waveform and every node at the end.

    The clock must not leave vss in this part: the tank runs only after it, and
    a 100 ps step would not resolve an oscillation.
    """
    body = fixture_lines(case, header, netlist, case.enable_s) + [
        # clk's excursion above 10% of vdd, integrated, tells whether the clock moved at all
        f"BRISE 0 rise I = max(v(clk) - {0.1 * vdd:g}, 0)", "CRISE rise 0 1", "RRISE rise 0 1e12",
        f".tran {COARSE_STEP} {case.coarse_s:g} 0 {COARSE_STEP}",
        ".control", "set num_threads=1", *ramp_lines(case), "run",
        "wrdata coarse.txt v(clk) v(en) v(xdut.xbias.pre)",
        "let last = length(time) - 1",
        "let moved = v(rise)[last]",
        "echo \"clock_moved = $&moved\""]
    for node in SLOW:
        body += [f"let value = v({node})[last]", f"echo \"end {node} = $&value\""]
    text = run_deck(folder, "powerup_coarse", f"kolclapp {case.name}: from zero supply to {case.coarse_s * 1e6:g} us, "
                    "coarse step", body + [".endc"])
    found = re.search(rf"^clock_moved = ({NUMBER})\s*$", text, re.M)
    if not found:
        raise PowerupError("the coarse run printed no clock_moved")
    if float(found.group(1)) > 0:
        raise PowerupError(f"clk left vss before {case.coarse_s * 1e6:g} us, inside the coarse run")
    levels = node_levels(text, "end")
    if set(levels) != set(SLOW):
        raise PowerupError(f"the coarse run printed {len(levels)} of the {len(SLOW)} slow nets")
    return measure.read_wrdata(folder / "coarse.txt", ["clk", "en", "pre"]), levels


def fine_run(folder, case, header, netlist, levels):
    """To case.end_s at the judged step, from the coarse run's end with every slow net where it was, or from zero."""
    span = case.end_s - case.coarse_s
    saved = " ".join(f"v({net})" for net in UNFILTERED)
    start = [f".ic v({node})={value:.9g}" for node, value in levels.items()] if levels else []
    ramp = [] if levels else ramp_lines(case)
    body = fixture_lines(case, header, netlist, case.enable_s - case.coarse_s) + start + [
        f".save v(clk) v(en) v(xdut.xbias.pre) {saved}",
        f".tran {FINE_STEP} {span:g} 0 {FINE_STEP}",
        ".control", "set num_threads=1", *ramp, "run", "rusage time",
        "wrdata fine.txt v(clk) v(en) v(xdut.xbias.pre)",
    ]
    for net in UNFILTERED:
        body += [f"meas tran level avg v({net}) from={span - LEVEL_NS * 1e-9:g} to={span:g}",
                 f"echo \"level {net} = $&level\""]
    text = run_deck(folder, "powerup_fine", f"kolclapp {case.name}: {case.coarse_s * 1e6:g} to {case.end_s * 1e6:g} us",
                    body + [".endc"])
    waves = measure.read_wrdata(folder / "fine.txt", ["clk", "en", "pre"])
    waves["time"] = waves["time"] + case.coarse_s
    return waves, node_levels(text, "level"), measure.analysis_time(folder / "powerup_fine.log")


def reference_run(folder, case, header, netlist, levels, vdd):
    """The settled frequency: the tank started with every filtered net at its generator's level."""
    return settled_frequency(folder, f"kolclapp {case.name}", header, netlist, (5, 4, 0.9), levels, vdd, FINE_STEP)


def settled_frequency(folder, title, header, netlist, condition, levels, vdd, step):
    """Frequency of the last 20 cycles of a run whose filtered nets start at their generators' levels.

    levels holds the unfiltered nets' levels at the end of a judged run. A
    filter carries no current once settled, so each filtered net's settled
    level is its generator's. Node B and the gate sit at vb's and vg's level
    through Rb and Rg.
    """
    band, amp, vctrl = condition
    initial = {net: levels[source] for net, source in FILTERED.items()}
    initial.update({net: levels[net] for net in UNFILTERED})
    body = [f".include {header}", f".include {netlist}",
            f".param band={band} amp={amp} vc={vctrl:g} en0=1 ten=1n iref=50u kick=1m",
            f".include {ROOT / 'benches' / 'fixture.spice'}", f".include {ROOT / 'benches' / 'bias_start.spice'}",
            "XCOIL coil_a coil_b coil",
            *[f".ic v({net})={value:.9g}" for net, value in initial.items()],
            ".save v(clk)", f".tran {step} {REFERENCE_NS}n 0 {step}",
            ".control", "set num_threads=1", "run", "wrdata reference.txt v(clk)", ".endc"]
    run_deck(Path(folder), "reference", f"{title}: settled reference", body)
    waves = measure.read_wrdata(Path(folder) / "reference.txt", ["clk"])
    return measure.frequency(waves["time"], waves["clk"], vdd / 2, CYCLES)


def figures(case, coarse, fine, reference, vdd):
    """The bench's figures from the joined clock and the reference frequency."""
    if coarse is None:
        time, waves = fine["time"], fine
    else:
        keep = coarse["time"] < fine["time"][0]
        time = np.concatenate([coarse["time"][keep], fine["time"]])
        waves = {name: np.concatenate([coarse[name][keep], fine[name]]) for name in ("clk", "en", "pre")}
    clk = waves["clk"]
    if case.enable_s > 0:
        rises = measure.crossings(time, waves["en"], 0.5 * vdd, "rise")
        if rises.size != 1:
            raise measure.MeasureError(f"enable rises {rises.size} times, once expected")
        origin = float(rises[0])
    else:
        origin = float(time[0])
    start = measure.full_swing_start(time, clk, vdd)
    if start < origin:
        raise measure.MeasureError("the clock ran at full swing before enable rose")
    rises = measure.crossings(time, clk, vdd / 2, "rise")
    rises = rises[rises >= start]
    stay, begin = measure.longest_between(time, clk, 0.1 * vdd, 0.9 * vdd)
    ends = measure.crossings(time, waves["pre"], 0.5 * vdd, "fall")
    ends = ends[ends >= origin]
    if ends.size != 1:
        raise measure.MeasureError(f"the precharge ends {ends.size} times after the origin, once expected")
    last = CYCLES / (rises[-1] - rises[-1 - CYCLES])
    found = {
        "precharge_end_us": (ends[0] - origin) * 1e6,
        "full_swing_us": (start - origin) * 1e6,
        "settled_ghz": reference / 1e9,
        "end_error_pct": 100 * (last / reference - 1),
        "tail_drift_pct": measure.tail_drift(rises, TAIL_S, CYCLES),
        "mid_stay_ps": stay * 1e12,
    }
    print(f"clock at full swing from {start * 1e6:.4f} us, longest stay between 10 and 90% from "
          f"{begin * 1e6:.4f} us; " + ", ".join(f"{name} {value:.6g}" for name, value in found.items()), flush=True)
    settle = measure.settling_time_to(rises, reference, TOLERANCE, CYCLES)
    print(f"within 0.1% of the settled {reference / 1e9:.5f} GHz from {settle * 1e6:.4f} us", flush=True)
    return {**found, "settle_us": (settle - origin) * 1e6}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in CASES:
        print(f"usage: python3 -m kolclapp.powerup {'|'.join(CASES)}", file=sys.stderr)
        return 2
    case = CASES[argv[0]]
    given = bench_environment()
    if given is None:
        return 2
    header, netlist, folder, _, vdd = given
    folder = Path(folder)
    try:
        if case.coarse_s > 0:
            coarse, levels = coarse_run(folder, case, header, netlist, vdd)
        else:
            coarse, levels = None, None
        fine, ends, cpu = fine_run(folder, case, header, netlist, levels)
        reference = reference_run(folder, case, header, netlist, ends, vdd)
        found = figures(case, coarse, fine, reference, vdd)
    except (PowerupError, measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
