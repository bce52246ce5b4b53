"""kolclapp production trim."""

import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kolclapp import measure

TARGET_HZ = 2.50e9
TRIM_CONTROL_V = 0.9
TRIM_TEMP_C = 27.0
TRIM_VDD_V = 1.8
SEARCH_AMP_CODE = 4
BAND_CODES = range(16)
AMP_CODES = range(8)
CONTROL_RANGE_V = (0.2, 1.6)
MAX_SIMULATIONS = 12
LOCK_TOLERANCE = 2e-4

# Temperature and supply points at which the trim is frozen
POINT_TEMPS = (-40.0, 125.0)
POINT_SUPPLIES = (1.62, 1.98)
POINTS = tuple((temp, vdd) for temp in POINT_TEMPS for vdd in POINT_SUPPLIES)
# Simulations of each point, apart from the trim's: the frozen run and two secant steps
POINT_SIMULATIONS = 3
# Frozen points that run side by side; they share nothing but the trim's setting
POINTS_AT_ONCE = 2

# Run length of every trim simulation: the tank's bias settles with a time constant near 14 ns
# after the kick, so the last 20 cycles of a 40 ns run lie within 0.1% of the settled frequency.
RUN_NS = 40

# Amplitude trim target, amp_det - amp_ref: the reading when node s swings 0.54 Vpp in the
# oscillating macro at typical (154 mV at 0.546 Vpp). That swing is three times the buffer's least
# input at its worst corner (0.173 Vpp at ss, -40 C, 1.62 V), which covers the amplitude's fall
# over temperature and supply, the detector's spread of about 11% over the corners and its offset.
DETECTOR_TARGET_MV = 150.0
# The detector settles within 15 ns of the swing, so the reading is the mean of the last 2 ns
DETECTOR_WINDOW_NS = 2.0


class TrimError(RuntimeError):
    """A simulation failed or a search could not go on."""


@dataclass
class Result:
    frequency: float
    swing: float
    detector_mv: float = float("nan")


def detector_reading(result):
    return result.detector_mv


@dataclass
class Trim:
    band: int
    amp: int
    vctrl: float
    frequency: float


class Budget:
    """Counts simulations against the run's limit."""

    def __init__(self, limit=MAX_SIMULATIONS):
        self.limit = limit
        self.used = 0

    @property
    def left(self):
        return self.limit - self.used

    def take(self):
        if self.used >= self.limit:
            raise TrimError(f"the run's {self.limit} simulations are used up")
        self.used += 1


class Counted:
    """A simulation that counts against the budget and is never repeated."""

    def __init__(self, function, budget):
        self.function = function
        self.budget = budget
        self.results = {}

    def __call__(self, *key):
        key = tuple(round(value, 6) if isinstance(value, float) else value for value in key)
        if key not in self.results:
            self.budget.take()
            self.results[key] = self.function(*key)
        return self.results[key]


# Searches

def inverse_square(frequency):
    """The series-tank equation makes 1/f^2 proportional to the loop capacitance."""
    return 1.0 / frequency ** 2


def secant_point(x0, f0, x1, f1, target=TARGET_HZ):
    """Where the secant of 1/f^2 through two points meets the target."""
    y0, y1, yt = inverse_square(f0), inverse_square(f1), inverse_square(target)
    if y1 == y0:
        raise TrimError(f"no frequency change between {x0} and {x1}, so no secant step")
    return x0 + (yt - y0) * (x1 - x0) / (y1 - y0)


def search_band(simulate, start=5, first_step=5, tries=5):
    """Highest band code whose frequency is above the target.

    simulate(band) returns a Result. Frequency falls as the code rises, so
    this band locks at or above the trim control, on the steep side of the
    varactor's C-V, where the tuning gain is several times what it is below.
    The search brackets the target between neighbouring codes by secant steps.
    Returns the code and the frequencies simulated, by code.
    """
    low, high = min(BAND_CODES), max(BAND_CODES)
    known = {}

    def add(code):
        known[code] = simulate(code).frequency

    add(start)
    add(min(max(start + (first_step if known[start] > TARGET_HZ else -first_step), low), high))
    while True:
        above = sorted(code for code, value in known.items() if value > TARGET_HZ)
        below = sorted(code for code, value in known.items() if value <= TARGET_HZ)
        if above and below and below[0] - above[-1] == 1:
            break
        # a target beyond the last band gives the end band
        if not below and above[-1] == high:
            return high, known
        if not above and below[0] == low:
            return low, known
        if len(known) >= tries:
            raise TrimError(f"band search did not bracket the target in {tries} simulations: {known}")
        if above and below:
            a, b, first, last = above[-1], below[0], above[-1] + 1, below[0] - 1
        elif not below:
            a, b, first, last = above[-2], above[-1], above[-1] + 1, high
        else:
            a, b, first, last = below[0], below[1], low, below[0] - 1
        guess = secant_point(a, known[a], b, known[b])
        add(min(max(round(guess), first), last))
    return above[-1], known


def search_amplitude(simulate, target=DETECTOR_TARGET_MV, known=None, tries=3, level=detector_reading):
    """Lowest amplitude code whose level reaches the target.

    simulate(amp) returns a Result, and level(result) rises with the code.
    known holds results already simulated at this band and control, by code.
    Returns the code and the results, by code.
    """
    low, high = min(AMP_CODES), max(AMP_CODES)
    results = dict(known or {})
    if not results:
        results[SEARCH_AMP_CODE] = simulate(SEARCH_AMP_CODE)
    for attempt in range(tries + 1):
        meeting = [code for code, result in results.items() if level(result) >= target]
        failing = [code for code, result in results.items() if level(result) < target]
        best = min(meeting) if meeting else None
        worst = max(failing) if failing else None
        if best is not None and (best == low or worst == best - 1):
            return best, results
        if best is None and worst == high:
            return high, results
        if attempt == tries:
            break
        # the core is current-limited, so the amplitude scales with its (10 + code) units
        anchor = best if best is not None else worst
        guess = math.ceil((10 + anchor) * target / max(level(results[anchor]), 1e-9) - 10 - 1e-9)
        lower = worst + 1 if worst is not None else low
        upper = best - 1 if best is not None else high
        code = min(max(guess, lower), upper)
        results[code] = simulate(code)
    raise TrimError(f"amplitude search did not settle in {tries} simulations: "
                    f"{ {code: round(level(result), 4) for code, result in sorted(results.items())} }")


def search_control(simulate, start, start_frequency, slope=None, tries=3):
    """Control voltage that gives the target, by secant steps on 1/f^2.

    simulate(vctrl) returns a Result. slope, an estimate of d(1/f^2)/dV from
    an earlier search, sets the first step. Returns the voltage, the
    frequency simulated there (None where the voltage is the last secant
    estimate, not simulated) and the last slope.
    """
    points = [(start, start_frequency)]
    if abs(start_frequency / TARGET_HZ - 1) <= LOCK_TOLERANCE:
        return start, start_frequency, slope
    if slope is None:
        voltage = start + (0.1 if start_frequency > TARGET_HZ else -0.1)
    else:
        voltage = start + (inverse_square(TARGET_HZ) - inverse_square(start_frequency)) / slope
    for _ in range(tries):
        voltage = min(max(voltage, CONTROL_RANGE_V[0] - 0.3), CONTROL_RANGE_V[1] + 0.3)
        frequency = simulate(voltage).frequency
        points.append((voltage, frequency))
        (x0, f0), (x1, f1) = points[-2], points[-1]
        slope = (inverse_square(f1) - inverse_square(f0)) / (x1 - x0)
        if abs(frequency / TARGET_HZ - 1) <= LOCK_TOLERANCE:
            return voltage, frequency, slope
        voltage = secant_point(x0, f0, x1, f1)
    return voltage, None, slope


def production_trim(simulate, target=DETECTOR_TARGET_MV, level=detector_reading):
    """Band, amplitude and lock at the trim condition.

    simulate(band, amp, vctrl) returns a Result and never repeats a run.
    Returns the trim and the last slope of 1/f^2 against control.
    """
    band, _ = search_band(lambda code: simulate(code, SEARCH_AMP_CODE, TRIM_CONTROL_V))
    known = {SEARCH_AMP_CODE: simulate(band, SEARCH_AMP_CODE, TRIM_CONTROL_V)}
    amp, results = search_amplitude(lambda code: simulate(band, code, TRIM_CONTROL_V), target=target,
                                    known=known, level=level)
    vctrl, frequency, slope = search_control(lambda v: simulate(band, amp, v), TRIM_CONTROL_V,
                                             results[amp].frequency)
    if frequency is None:
        raise TrimError(f"the lock at the trim condition did not settle: last estimate {vctrl:.4f} V")
    return Trim(band, amp, vctrl, frequency), slope


def point_tag(temp, vdd):
    """Name of a point in figures, as in the model's rows (m040c_1v62)."""
    return f"{'m' if temp < 0 else ''}{abs(temp):03.0f}c_{vdd:.2f}".replace(".", "v")


@dataclass
class Point:
    temp: float
    vdd: float
    drift: float
    lock: float
    shift: float
    locked: bool
    used: int
    limit: int

    @property
    def tag(self):
        return point_tag(self.temp, self.vdd)


def freeze_points(simulate, setting, slope, budget=POINT_SIMULATIONS, points=POINTS):
    """The trim frozen at each temperature and supply point: drift, then lock.

    simulate(temp, vdd, vctrl) returns a Result at the trimmed band and
    amplitude code. Every point has budget simulations of its own, the frozen
    run included. A point whose search runs out of them keeps its last secant
    estimate, with locked False.
    """
    if budget < 2:
        raise TrimError(f"a point needs at least 2 simulations, the frozen run and one step, not {budget}")
    done = []
    for temp, vdd in points:
        print(f"frozen at {temp:g} C and {vdd:g} V", flush=True)
        counter = Budget(budget)
        point_sim = Counted(lambda vctrl, temp=temp, vdd=vdd: simulate(temp, vdd, vctrl), counter)
        frozen = point_sim(setting.vctrl)
        drift = 100.0 * (frozen.frequency / setting.frequency - 1)
        lock, frequency, _ = search_control(point_sim, setting.vctrl, frozen.frequency, slope=slope,
                                            tries=counter.left)
        done.append(Point(temp, vdd, drift, lock, lock - setting.vctrl, frequency is not None, counter.used,
                          budget))
    return done


# Simulation on transistors

def condition_header(header_text, temp, vdd):
    """A copy of the signoff header with its temperature and supply replaced."""
    temp_line = re.compile(r"^\.temp[ \t]+\S+[ \t]*$", re.M | re.I)
    vdd_line = re.compile(r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", re.M | re.I)
    if len(temp_line.findall(header_text)) != 1 or len(vdd_line.findall(header_text)) != 1:
        raise TrimError("the header must hold exactly one .temp line and one '.param vdd=' line")
    text = temp_line.sub(f".temp {temp:g}", header_text)
    return vdd_line.sub(f".param vdd={vdd:g}", text)


class Transistors:
    """Runs the whole macro in ngspice, one transient a call.

    Every simulation starts from its own operating point with a kick across
    the coil. A state carried over from the previous run would be wrong after
    any change of input, because the bank's gates settle through their
    resistors in up to 100 ns.
    """

    def __init__(self, root, folder, header_text, netlist):
        self.root = Path(root)
        self.folder = Path(folder)
        self.header_text = header_text
        self.netlist = Path(netlist)
        self.count = 0
        self.lock = threading.Lock()

    def simulate(self, temp, vdd, band, amp, vctrl, run_ns=RUN_NS, probes=(), initial=None):
        """One transient; returns its clk and node-s waveforms, and those of the probes.

        initial maps nets to the voltages that the operating point holds them
        at (.ic), for runs that start from another run's slow state.
        """
        with self.lock:
            self.count += 1
            number = self.count
        name = f"trim_{number:02d}"
        header = self.folder / f"{name}.header.spice"
        header.write_text(condition_header(self.header_text, temp, vdd))
        lines = [
            f"kolclapp trim simulation {number}: {temp:g} C, {vdd:g} V, band {band}, amp {amp}, vctrl {vctrl:.4f} V",
            f".include {header}",
            f".include {self.netlist}",
            f".param band={band} amp={amp} vc={vctrl:.6f} en0=1 ten=1n iref=50u kick=1m",
            f".include {self.root / 'benches' / 'fixture.spice'}",
            f".include {self.root / 'benches' / 'bias_start.spice'}",
            "XCOIL coil_a coil_b coil",
            *[f".ic v({net})={value:.6f}" for net, value in (initial or {}).items()],
            f".save v(clk) v(xdut.s) v(amp_det) v(amp_ref) {' '.join(f'v({net})' for net in probes)}",
            f".tran 5p {run_ns:g}n",
            ".control",
            "set num_threads=1",
            "run",
            f"wrdata {name}.txt v(clk) v(xdut.s) v(amp_det) v(amp_ref) {' '.join(f'v({net})' for net in probes)}",
            ".endc",
            ".end",
        ]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        print(f"simulation {number}: {temp:g} C {vdd:g} V band {band} amp {amp} vctrl {vctrl:.4f} V, "
              f"{run_ns:g} ns", flush=True)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (self.folder / f"{name}.log").write_text(done.stdout)
        if done.returncode != 0 or re.search(r"^\s*error", done.stdout, re.M | re.I):
            raise TrimError(f"ngspice failed in {deck} (exit {done.returncode}); see {name}.log")
        try:
            measure.check_operating_points(done.stdout, f"{name}.log")
            return measure.read_wrdata(self.folder / f"{name}.txt", ["clk", "s", "det", "ref", *probes])
        except measure.MeasureError as error:
            raise TrimError(f"{name}: {error}") from None

    def run(self, temp, vdd, band, amp, vctrl):
        waves = self.simulate(temp, vdd, band, amp, vctrl)
        try:
            time = waves["time"]
            frequency = measure.frequency(time, waves["clk"], vdd / 2, 20)
            level = measure.mean(time, waves["s"], start=time[-1] - 4e-9)
            swing = measure.smallest_swing(time, waves["s"], level, 20)
            start = time[-1] - DETECTOR_WINDOW_NS * 1e-9
            detector = 1e3 * (measure.mean(time, waves["det"], start=start) - measure.mean(time, waves["ref"], start=start))
        except measure.MeasureError as error:
            raise TrimError(f"simulation {self.count}: {error}") from None
        print(f"  {frequency / 1e9:.5f} GHz, node s swing {swing:.4f} V, detector {detector:.1f} mV", flush=True)
        return Result(frequency, swing, detector)


def run_environment():
    """Header, netlist and run folder that signoff gives a command bench.

    Returns None, after saying which, when one is not set.
    """
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        print(f"error: {missing.args[0]} is not set", file=sys.stderr)
        return None


def bench_environment():
    """As run_environment, with the corner's temperature and supply for benches that run there."""
    given = run_environment()
    if given is None:
        return None
    try:
        return (*given, float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        print(f"error: {missing.args[0]} is not set", file=sys.stderr)
        return None


def trim_bench(simulate, budget=POINT_SIMULATIONS):
    """The production trim at 27 C and 1.8 V, then the trim frozen at every point.

    simulate(temp, vdd, band, amp, vctrl) returns a Result. Prints the
    figures and returns the exit status, 1 when a simulation or a search fails.
    """
    trim_budget = Budget()
    try:
        print(f"trim at {TRIM_TEMP_C:g} C and {TRIM_VDD_V:g} V", flush=True)
        trim_sim = Counted(lambda band, amp, vctrl: simulate(TRIM_TEMP_C, TRIM_VDD_V, band, amp, vctrl), trim_budget)
        setting, slope = production_trim(trim_sim)
        print(f"trimmed: band {setting.band}, amp {setting.amp}, vctrl {setting.vctrl:.4f} V "
              f"at {setting.frequency / 1e9:.5f} GHz", flush=True)

        def frozen(temp, vdd, vctrl):
            return simulate(temp, vdd, setting.band, setting.amp, vctrl)

        # the points share nothing but the setting, so two run side by side
        with ThreadPoolExecutor(POINTS_AT_ONCE) as pool:
            points = list(pool.map(lambda point: freeze_points(frozen, setting, slope, budget, points=(point,))[0],
                                   POINTS))
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # report the counts and any estimate
    print(f"simulations used in the trim: {trim_budget.used} of {trim_budget.limit}")
    for point in points:
        print(f"simulations used at {point.tag}: {point.used} of {point.limit}")
    for point in points:
        if not point.locked:
            print(f"the lock at {point.tag} is the last secant estimate, not simulated")

    print(f"band_code = {setting.band}")
    print(f"amp_code = {setting.amp}")
    print(f"trim_vctrl_v = {setting.vctrl:.4f}")
    print(f"trim_simulations = {trim_budget.used}")
    for point in points:
        print(f"lock_{point.tag}_v = {point.lock:.4f}")
        print(f"drift_{point.tag}_pct = {point.drift:.4f}")
        print(f"lock_shift_{point.tag}_mv = {1e3 * point.shift:.2f}")
        print(f"simulations_{point.tag} = {point.used}")
    return 0


def main():
    given = run_environment()
    if given is None:
        return 2
    header, netlist, folder = given
    root = Path(__file__).resolve().parent.parent

    # check the header once, before any simulation
    try:
        header_text = header.read_text()
        condition_header(header_text, TRIM_TEMP_C, TRIM_VDD_V)
    except (OSError, TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    sim = Transistors(root, folder, header_text, netlist)
    return trim_bench(sim.run)


if __name__ == "__main__":
    sys.exit(main())
