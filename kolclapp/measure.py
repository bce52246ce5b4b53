"""Clock and oscillator measurements on simulated waveforms."""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or file that cannot give the asked figure."""


# Waveform files

def read_wrdata(path, names):
    """Read an ngspice wrdata file into a dict of named arrays.

    wrdata writes one (scale, value) column pair per vector. The first scale
    column becomes 'time'.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text:
                continue
            try:
                rows.append([float(field) for field in text.split()])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a row of numbers: {text[:60]!r}") from None
    if not rows:
        raise MeasureError(f"{path}: empty waveform file")
    width = 2 * len(names)
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: expected {width} columns for {', '.join(names)} in every row")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: waveform holds nan or inf")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    check_time(waves["time"])
    return waves


def read_named(path):
    """Read a wrdata file written with wr_vecnames and wr_singlescale into a dict by column name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    with path.open() as handle:
        names = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            if not line.strip():
                continue
            try:
                rows.append([float(field) for field in line.split()])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
    if len(names) < 2 or names[0] != "time":
        raise MeasureError(f"{path}: no header of vector names starting with time")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a column name repeats")
    if not rows or any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: expected {len(names)} columns in every row")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: waveform holds nan or inf")
    waves = {name: data[:, index] for index, name in enumerate(names)}
    check_time(waves["time"])
    return waves


def terminal_stress(waves, devices, start=None):
    """Largest voltage between any two terminals of any device, after start.

    waves maps net names to arrays over waves['time']; devices is a list of
    (name, nets). Returns the voltage and the device and nets where it occurs.
    """
    time = check_time(waves["time"])
    keep = np.ones(time.shape, dtype=bool) if start is None else time >= start
    if np.count_nonzero(keep) < 3:
        raise MeasureError(f"fewer than three points after {start}")
    worst = (-1.0, None)
    for name, nets in devices:
        for net in nets:
            if net not in waves:
                raise MeasureError(f"device {name}: net {net} was not written")
        unique = sorted(set(nets))
        for i, first in enumerate(unique):
            for second in unique[i + 1:]:
                value = float(np.max(np.abs(waves[first][keep] - waves[second][keep])))
                if value > worst[0]:
                    worst = (value, (name, first, second))
    if worst[1] is None:
        raise MeasureError("no device has two distinct terminals")
    return worst


def read_figures(path):
    """Lines 'name = number' of a bench log, as a dict."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log; run its bench first")
    values = {}
    for line in path.read_text().splitlines():
        found = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if found:
            values[found.group(1)] = float(found.group(2))
    return values


def check_operating_points(text, name="the run"):
    """Refuse a log in which ngspice gave up on an operating point.

    ngspice then starts the transient from wherever its last try left the
    nodes, and the filtered bias lines keep that error for microseconds, so
    every figure of the run would be wrong.
    """
    failed = len(re.findall(r"^\s*Warning: source stepping failed", text, re.M))
    if failed:
        raise MeasureError(f"{name}: {failed} operating points did not converge (source stepping failed)")


def check_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3:
        raise MeasureError("a waveform needs at least three time points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise strictly")
    return time


def window(time, values, start=None, stop=None):
    """Cut a waveform to start <= t <= stop."""
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise MeasureError("time and values differ in length")
    keep = np.ones(time.shape, dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if np.count_nonzero(keep) < 3:
        raise MeasureError(f"fewer than three points between {start} and {stop}")
    return time[keep], values[keep]


# Edges

def crossings(time, values, level, edge):
    """Interpolated times at which values cross level, on 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise MeasureError("time and values differ in length")
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def last_cycles(rises, cycles):
    if cycles < 1:
        raise MeasureError("at least one cycle must be measured")
    if rises.size < cycles + 1:
        raise MeasureError(f"only {max(rises.size - 1, 0)} whole cycles, {cycles} needed")
    return rises[-(cycles + 1):]


def frequency(time, values, level, cycles=20):
    """Mean frequency over the last whole cycles, from rising crossings."""
    rises = last_cycles(crossings(time, values, level, "rise"), cycles)
    return cycles / (rises[-1] - rises[0])


def duty_cycle(time, values, level, cycles=20):
    """Mean high time over period, in percent, over the last whole cycles."""
    rises = last_cycles(crossings(time, values, level, "rise"), cycles)
    falls = crossings(time, values, level, "fall")
    high = 0.0
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError(f"cycle at {start:.4g} s has {inside.size} falling edges")
        high += inside[0] - start
    return 100.0 * high / (rises[-1] - rises[0])


def cycle_swings(time, values, level, cycles=20):
    """Peak-to-peak of each of the last whole cycles."""
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    rises = last_cycles(crossings(time, values, level, "rise"), cycles)
    swings = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"cycle at {start:.4g} s holds fewer than two points")
        swings.append(values[inside].max() - values[inside].min())
    return np.array(swings)


def smallest_swing(time, values, level, cycles=20):
    """The worst (smallest) peak-to-peak among the last whole cycles."""
    return float(cycle_swings(time, values, level, cycles).min())


def held_levels(time, values, level, cycles=20, share=0.5):
    """High and low levels that a clock holds in each of the last whole cycles.

    The held high level is the lowest value in the central share of the high
    phase, and the held low level the highest value in the central share of
    the low phase, so that overshoot and ringing at the edges never count.
    Returns two arrays, one entry a cycle.
    """
    if not 0 < share <= 1:
        raise MeasureError(f"the central share must lie in (0, 1], not {share}")
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    rises = last_cycles(crossings(time, values, level, "rise"), cycles)
    falls = crossings(time, values, level, "fall")
    highs, lows = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError(f"cycle at {start:.4g} s has {inside.size} falling edges")
        fall = inside[0]
        for first, last, store, pick in ((start, fall, highs, np.min), (fall, stop, lows, np.max)):
            margin = 0.5 * (1 - share) * (last - first)
            centre = (time >= first + margin) & (time <= last - margin)
            if np.count_nonzero(centre) < 2:
                raise MeasureError(f"cycle at {start:.4g} s holds fewer than two points in a phase")
            store.append(float(pick(values[centre])))
    return np.array(highs), np.array(lows)


def held_swing(time, values, level, cycles=20):
    """The smallest held high less held low among the last whole cycles."""
    highs, lows = held_levels(time, values, level, cycles)
    return float((highs - lows).min())


def mean(time, values, start=None, stop=None):
    """Time average by the trapezoid rule, for uneven time steps."""
    time, values = window(time, values, start, stop)
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


# Start-up

def cycle_extremes(time, values, rises):
    """Highest and lowest sample of each cycle between consecutive rising crossings."""
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise MeasureError("time and values differ in length")
    if rises.size < 2:
        raise MeasureError("a cycle needs two rising crossings")
    bounds = np.searchsorted(time, rises)
    if np.any(np.diff(bounds) < 1):
        raise MeasureError("a cycle holds no sample")
    highs = np.maximum.reduceat(values, bounds[:-1])
    lows = np.minimum.reduceat(values, bounds[:-1])
    # reduceat runs its last slice to the end of the array, so cut that one at the last rise
    last = slice(bounds[-2], bounds[-1])
    highs[-1], lows[-1] = values[last].max(), values[last].min()
    return highs, lows


def full_swing_start(time, values, vdd, min_cycles=10, period_margin=1.25):
    """Start of the first cycle from which every cycle crosses 10% and 90% of vdd.

    Cycles are taken between rising crossings of 50%. A cycle counts only if it
    crosses both levels and lasts at most period_margin times the median period
    of the last min_cycles cycles, so that a stuck or missing edge never passes
    for one long cycle. The last cycle must be whole, and at least min_cycles
    good cycles must follow, or the clock is taken as never started.
    """
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    rises = crossings(time, values, 0.5 * vdd, "rise")
    if rises.size < min_cycles + 1:
        raise MeasureError(f"only {max(rises.size - 1, 0)} clock cycles, {min_cycles} needed")
    longest = period_margin * float(np.median(np.diff(rises[-(min_cycles + 1):])))
    highs, lows = cycle_extremes(time, values, rises)
    good = (np.diff(rises) <= longest) & (highs >= 0.9 * vdd) & (lows <= 0.1 * vdd)
    if not good[-1]:
        raise MeasureError("the clock does not reach full swing by the end of the run")
    bad = np.nonzero(~good)[0]
    first = int(bad[-1]) + 1 if bad.size else 0
    if good.size - first < min_cycles:
        raise MeasureError(f"only {good.size - first} full-swing cycles at the end, {min_cycles} needed")
    return float(rises[first])


def startup_time(time, clock, enable, vdd, min_cycles=10):
    """Time from enable rising through 50% to full swing of the clock."""
    enable_rises = crossings(time, enable, 0.5 * vdd, "rise")
    if enable_rises.size != 1:
        raise MeasureError(f"enable rises {enable_rises.size} times, once expected")
    start = full_swing_start(time, clock, vdd, min_cycles)
    if start < enable_rises[0]:
        raise MeasureError("the clock ran at full swing before enable rose")
    return start - float(enable_rises[0])


# Power-up

def longest_between(time, values, low, high):
    """Longest time that values stay strictly between low and high, and when that stay begins.

    The ends of each stay are interpolated where values cross low or high. A stay
    that runs into either end of the waveform is cut there.
    """
    if not low < high:
        raise MeasureError(f"the band {low} to {high} is empty")
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise MeasureError("time and values differ in length")
    inside = (values > low) & (values < high)
    if not inside.any():
        return 0.0, float(time[0])
    step = np.diff(inside.astype(int))
    starts = np.nonzero(step == 1)[0] + 1
    stops = np.nonzero(step == -1)[0]
    if inside[0]:
        starts = np.insert(starts, 0, 0)
    if inside[-1]:
        stops = np.append(stops, time.size - 1)

    def edge(outer, inner):
        # time at which the segment from sample outer to sample inner crosses the band's edge
        level = np.where(values[outer] <= low, low, high)
        return time[outer] + (level - values[outer]) * (time[inner] - time[outer]) / (values[inner] - values[outer])

    enter = time[starts].astype(float)
    interior = starts > 0
    enter[interior] = edge(starts[interior] - 1, starts[interior])
    leave = time[stops].astype(float)
    interior = stops < time.size - 1
    leave[interior] = edge(stops[interior] + 1, stops[interior])
    lengths = leave - enter
    worst = int(np.argmax(lengths))
    return float(lengths[worst]), float(enter[worst])


def frequency_windows(rises, cycles=20):
    """Frequencies of consecutive windows of whole cycles, counted back from the last rise.

    Returns the end time and the frequency of each window, oldest first, so the
    last window is the run's last cycles.
    """
    rises = np.asarray(rises, dtype=float)
    if cycles < 1:
        raise MeasureError("a window needs at least one cycle")
    count = (rises.size - 1) // cycles
    if count < 1:
        raise MeasureError(f"only {max(rises.size - 1, 0)} whole cycles, {cycles} needed")
    ends = rises[rises.size - 1 - cycles * np.arange(count)[::-1]]
    starts = rises[rises.size - 1 - cycles * (np.arange(count)[::-1] + 1)]
    return ends, cycles / (ends - starts)


def settling_time_to(rises, reference, tolerance, cycles=20, min_windows=5):
    """Time after which every window's frequency stays within tolerance of a reference frequency.

    The reference comes from a run of its own, so that a run whose end still
    drifts is not judged against itself. At least min_windows windows must lie
    within the tolerance at the end, or the frequency does not settle within the run.
    """
    if tolerance <= 0 or not reference > 0:
        raise MeasureError("the tolerance and the reference frequency must be positive")
    ends, frequencies = frequency_windows(rises, cycles)
    outside = np.nonzero(np.abs(frequencies / reference - 1) > tolerance)[0]
    if outside.size:
        last = int(outside[-1])
        if frequencies.size - 1 - last < min_windows:
            raise MeasureError(f"the frequency is {100 * (frequencies[-1] / reference - 1):+.3f}% from the reference "
                               f"at the end of the run, so it does not settle within {100 * tolerance:g}% in the run")
        return float(ends[last])
    if frequencies.size < min_windows:
        raise MeasureError(f"only {frequencies.size} windows of {cycles} cycles, {min_windows} needed")
    return float(np.asarray(rises, dtype=float)[0])


def tail_drift(rises, span, cycles=20):
    """Change of frequency over the run's last span, in percent of the earlier value.

    Compares the last cycles with the same number of cycles that end span
    earlier, so a run too short for its bias to settle shows a drift here.
    """
    rises = np.asarray(rises, dtype=float)
    last = cycles / (rises[-1] - rises[-1 - cycles]) if rises.size > cycles else None
    end = int(np.searchsorted(rises, rises[-1] - span, side="right")) - 1
    if last is None or end - cycles < 0:
        raise MeasureError(f"the run holds fewer than {cycles} cycles before its last {span:g} s")
    earlier = cycles / (rises[end] - rises[end - cycles])
    return 100.0 * (last / earlier - 1)


def analysis_time(path):
    """CPU seconds of the transient from the 'Total analysis time' line that ngspice's rusage prints."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    found = re.findall(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)\s*$", path.read_text(), re.M)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} analysis time lines, one expected")
    return float(found[0])


# Tuning

def tuning_range_pct(frequencies):
    """Span of a band over its centre frequency, in percent."""
    values = np.asarray(frequencies, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("a tuning range needs two or more positive frequencies")
    low, high = values.min(), values.max()
    return 100.0 * (high - low) / (0.5 * (high + low))


def overlap_pct(band_a, band_b):
    """Span shared by two bands over the narrower band's span, in percent."""
    a = np.asarray(band_a, dtype=float)
    b = np.asarray(band_b, dtype=float)
    for values in (a, b):
        if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise MeasureError("an overlap needs two or more positive frequencies per band")
    shared = min(a.max(), b.max()) - max(a.min(), b.min())
    narrower = min(a.max() - a.min(), b.max() - b.min())
    if narrower <= 0:
        raise MeasureError("a band with no span has no overlap share")
    return 100.0 * max(shared, 0.0) / narrower


def rises_against_control(frequencies):
    """Number of control steps in which frequency rises (it must only fall)."""
    values = np.asarray(frequencies, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("a monotonic check needs two or more frequencies")
    return int(np.count_nonzero(np.diff(values) > 0))


def fundamental(time, values, frequency, cycles=4):
    """Phasor of the first harmonic over the last whole cycles, against sin(2 pi f t).

    Returns a complex amplitude A such that the waveform's first harmonic is
    Re(A) sin(wt) + Im(A) cos(wt).
    """
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    if frequency <= 0 or cycles < 1:
        raise MeasureError("frequency and cycles must be positive")
    period = 1.0 / frequency
    start = time[-1] - cycles * period
    if start < time[0]:
        raise MeasureError(f"the waveform is shorter than {cycles} cycles of {frequency:g} Hz")
    grid = np.linspace(start, time[-1], 64 * cycles + 1)
    samples = np.interp(grid, time, values)
    omega = 2 * np.pi * frequency
    scale = 2.0 / (grid[-1] - grid[0])
    return complex(scale * np.trapezoid(samples * np.sin(omega * grid), grid),
                   scale * np.trapezoid(samples * np.cos(omega * grid), grid))


def cycle_frequencies(time, clock, level, least=20):
    """Frequency of every rising-edge cycle of a clock, at each cycle's middle."""
    rising = crossings(time, clock, level, "rise")
    if len(rising) < least:
        raise MeasureError(f"only {len(rising)} rising edges, {least} needed")
    return 0.5 * (rising[1:] + rising[:-1]), 1.0 / np.diff(rising)


def tone_amplitude(time, values, frequency, start):
    """Complex amplitude a of a cos(w t) + ... in a waveform after start, its mean and slope removed.

    The waveform is resampled on a uniform grid over whole tone periods that
    end at its last sample, so uneven solver steps weigh nothing.
    """
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise MeasureError("time and values differ in length")
    period = 1.0 / frequency
    periods = math.floor((time[-1] - start) / period + 1e-9)
    if periods < 1:
        raise MeasureError(f"less than one tone period after {start * 1e9:g} ns")
    grid = np.linspace(time[-1] - periods * period, time[-1], 4000 * periods, endpoint=False)
    sampled = np.interp(grid, time, values)
    phase = 2 * math.pi * frequency * grid
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(grid), grid - grid.mean()])
    (cosine, sine, _, _), *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return complex(cosine, -sine)
