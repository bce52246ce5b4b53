"""Tests of the trim searches on a synthetic series-tank law with known answers."""

import math
import re
import subprocess
from pathlib import Path

import pytest

from kolclapp import model, trim
from kolclapp.trim import Budget, Counted, Result, TrimError


class Law:
    """A series tank: L with Cx in series with CB = C0 + band * LSB + Cv(vctrl)."""

    def __init__(self, inductance=6.0e-9, cx=1.0e-12, c0=0.9e-12, lsb=0.12e-12, volts_per_mv=0.0,
                 swing_per_unit=0.06):
        self.inductance = inductance
        self.cx = cx
        self.c0 = c0
        self.lsb = lsb
        self.shift = volts_per_mv
        self.swing_per_unit = swing_per_unit

    def varactor(self, vctrl):
        # rises with control, steepest near 1.1 V
        return 0.4e-12 + 1.2e-12 / (1 + math.exp(-(vctrl - 1.1 - self.shift) / 0.15))

    def frequency(self, band, vctrl):
        cb = self.c0 + band * self.lsb + self.varactor(vctrl)
        ceff = 1 / (1 / self.cx + 1 / cb)
        return 1 / (2 * math.pi * math.sqrt(self.inductance * ceff))

    def __call__(self, band, amp, vctrl):
        swing = self.swing_per_unit * (10 + amp)
        # a detector reading with an offset, as the peak follower gives
        return Result(self.frequency(band, vctrl), swing, 330.0 * (swing - 0.13))


def brute_band(law):
    above = [code for code in trim.BAND_CODES if law.frequency(code, 0.9) > trim.TARGET_HZ]
    return max(above) if above else min(trim.BAND_CODES)


def brute_lock(law, band):
    low, high = -1.0, 3.0
    for _ in range(200):
        middle = (low + high) / 2
        if law.frequency(band, middle) > trim.TARGET_HZ:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@pytest.mark.parametrize("inductance", [5.4e-9, 5.7e-9, 6.0e-9, 6.3e-9, 6.55e-9])
def test_band_search_finds_the_band_just_above_the_target(inductance):
    law = Law(inductance=inductance)
    budget = Budget()
    simulate = Counted(lambda band: law(band, trim.SEARCH_AMP_CODE, 0.9), budget)
    band, known = trim.search_band(simulate)
    assert band == brute_band(law)
    assert budget.used <= 5


def test_band_search_returns_the_end_band_out_of_reach():
    for inductance, expected in ((4e-9, 15), (9e-9, 0)):
        law = Law(inductance=inductance)
        band, _ = trim.search_band(Counted(lambda code: law(code, 4, 0.9), Budget()))
        assert band == expected


def test_band_search_takes_the_band_above_whichever_neighbour_is_nearer():
    # place the target just below band 6's frequency, then just above band 7's
    law = Law()
    f6, f7 = law.frequency(6, 0.9), law.frequency(7, 0.9)
    for target_hz in (f6 - 0.1 * (f6 - f7), f7 + 0.1 * (f6 - f7)):
        scale = trim.TARGET_HZ / target_hz
        scaled = Law(inductance=law.inductance / scale ** 2)
        band, _ = trim.search_band(Counted(lambda code: scaled(code, 4, 0.9), Budget()))
        assert band == 6
        assert scaled.frequency(band, 0.9) > trim.TARGET_HZ > scaled.frequency(band + 1, 0.9)


@pytest.mark.parametrize("target,expected", [(0.55, 0), (0.61, 1), (0.80, 4), (0.84, 4), (0.845, 5), (1.02, 7)])
def test_amplitude_search_finds_the_lowest_code(target, expected):
    law = Law(swing_per_unit=0.06)
    budget = Budget()
    simulate = Counted(lambda amp: law(5, amp, 0.9), budget)
    amp, _ = trim.search_amplitude(simulate, target=target, level=lambda result: result.swing)
    assert amp == expected
    assert budget.used <= 4


def test_amplitude_search_gives_the_top_code_when_none_meets():
    law = Law(swing_per_unit=0.01)
    amp, _ = trim.search_amplitude(Counted(lambda code: law(5, code, 0.9), Budget()), target=0.5,
                                   level=lambda result: result.swing)
    assert amp == 7


def test_amplitude_search_with_a_swing_that_is_not_proportional():
    # swing saturates, so the proportional guess overshoots and the search must step back
    def saturating(band, amp, vctrl):
        return Result(2.5e9, 0.9 * (1 - math.exp(-(amp + 1) / 2.5)))
    answers = [code for code in range(8) if saturating(0, code, 0).swing >= 0.7]
    amp, _ = trim.search_amplitude(Counted(lambda code: saturating(5, code, 0.9), Budget()), target=0.7, tries=4,
                                   level=lambda result: result.swing)
    assert amp == min(answers)


@pytest.mark.parametrize("shift", [-0.1, 0.0, 0.12])
def test_control_search_locks_to_the_target(shift):
    law = Law(volts_per_mv=shift)
    band = brute_band(Law())
    start = law.frequency(band, 0.9)
    voltage, frequency, slope = trim.search_control(
        Counted(lambda v: law(band, 4, v), Budget()), 0.9, start, tries=3)
    assert voltage == pytest.approx(brute_lock(law, band), abs=2e-3)
    assert slope > 0


def test_control_search_far_from_the_lock_says_it_did_not_settle():
    # a lock 0.36 V away is not reached in three steps; the estimate is close and flagged
    law = Law(inductance=7e-9, volts_per_mv=-0.15)
    voltage, frequency, _ = trim.search_control(
        Counted(lambda v: law(0, 4, v), Budget()), 0.9, law.frequency(0, 0.9), tries=3)
    assert frequency is None
    assert voltage == pytest.approx(brute_lock(law, 0), abs=0.01)


def test_production_trim_end_to_end():
    law = Law(inductance=5.8e-9)
    budget = Budget()
    result, slope = trim.production_trim(Counted(law, budget))
    assert result.band == brute_band(law)
    assert result.amp == min(code for code in range(8) if law(0, code, 0).detector_mv >= trim.DETECTOR_TARGET_MV)
    assert result.vctrl == pytest.approx(brute_lock(law, result.band), abs=2e-3)
    assert budget.used <= 9


def test_budget_stops_a_runaway_search():
    budget = Budget(limit=2)
    law = Law(inductance=7e-9)
    simulate = Counted(lambda band: law(band, 4, 0.9), budget)
    with pytest.raises(TrimError, match="used up"):
        trim.search_band(simulate, tries=5, first_step=1)


def test_header_copy_changes_only_temperature_and_supply():
    header = "* corner\n.include models.spice\n.temp 125\n.param vdd=1.62\n"
    text = trim.condition_header(header, 27, 1.8)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text and ".include models.spice" in text
    with pytest.raises(TrimError):
        trim.condition_header("* nothing here\n", 27, 1.8)
    with pytest.raises(TrimError):
        trim.condition_header(header + ".temp 27\n", 27, 1.8)


# Trim frozen at the temperature and supply points

CASES = Path(__file__).parent / "cases"


class DriftingLaw:
    """The tank law with the varactor's curve moved by temperature and supply, so a lock moves by shift()."""

    def __init__(self, volts_per_kelvin=-0.6e-3, volts_per_volt=0.1, inductance=5.8e-9, failing=None):
        self.volts_per_kelvin = volts_per_kelvin
        self.volts_per_volt = volts_per_volt
        self.inductance = inductance
        self.failing = failing
        self.calls = []

    def shift(self, temp, vdd):
        return self.volts_per_kelvin * (temp - trim.TRIM_TEMP_C) + self.volts_per_volt * (vdd - trim.TRIM_VDD_V)

    def law(self, temp, vdd):
        return Law(inductance=self.inductance, volts_per_mv=self.shift(temp, vdd))

    def __call__(self, temp, vdd, band, amp, vctrl):
        self.calls.append((temp, vdd))
        if (temp, vdd) == self.failing:
            raise TrimError(f"simulation at {temp:g} C, {vdd:g} V failed")
        return self.law(temp, vdd)(band, amp, vctrl)


def printed_figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M)}


def test_point_tags_match_the_model():
    assert [trim.point_tag(temp, vdd) for temp, vdd in trim.POINTS] == \
        ["m040c_1v62", "m040c_1v98", "125c_1v62", "125c_1v98"]
    assert all(trim.point_tag(temp, vdd) == model.point_tag(temp, vdd) for temp, vdd in trim.POINTS)


def test_frozen_points_give_the_law_drift_and_lock_shift():
    # shifts of +22, +58, -77 and -41 mV, unequal and of both signs
    law = DriftingLaw()
    setting, slope = trim.production_trim(
        Counted(lambda band, amp, vctrl: law(27.0, 1.8, band, amp, vctrl), Budget()))
    points = trim.freeze_points(lambda temp, vdd, vctrl: law(temp, vdd, setting.band, setting.amp, vctrl),
                                setting, slope)
    assert [(point.temp, point.vdd) for point in points] == list(trim.POINTS)
    for point in points:
        shifted = law.law(point.temp, point.vdd)
        drift = 100 * (shifted.frequency(setting.band, setting.vctrl) / setting.frequency - 1)
        print(f"{point.tag}: drift {point.drift:+.3f}%, shift {1e3 * point.shift:+.1f} mV")
        assert point.locked
        assert point.drift == pytest.approx(drift, abs=1e-4)
        assert point.shift == pytest.approx(law.shift(point.temp, point.vdd), abs=3e-3)
        assert point.lock == pytest.approx(brute_lock(shifted, setting.band), abs=2e-3)
    assert points[2].drift < 0 < points[0].drift


def test_bench_prints_every_point_and_counts_its_budgets_apart(capsys):
    # shifts up to 250 mV, so every point uses its whole budget
    law = DriftingLaw(volts_per_kelvin=-2e-3, volts_per_volt=0.3)
    assert trim.trim_bench(law) == 0
    out = capsys.readouterr().out
    figures = printed_figures(out)
    trim_calls = law.calls.count((trim.TRIM_TEMP_C, trim.TRIM_VDD_V))
    assert trim_calls == figures["trim_simulations"] <= trim.MAX_SIMULATIONS
    assert law.calls[:trim_calls] == [(trim.TRIM_TEMP_C, trim.TRIM_VDD_V)] * trim_calls
    for temp, vdd in trim.POINTS:
        tag = trim.point_tag(temp, vdd)
        assert law.calls.count((temp, vdd)) == figures[f"simulations_{tag}"] == trim.POINT_SIMULATIONS
        for name in (f"lock_{tag}_v", f"drift_{tag}_pct", f"lock_shift_{tag}_mv"):
            assert name in figures
        assert figures[f"lock_shift_{tag}_mv"] == pytest.approx(
            1e3 * (figures[f"lock_{tag}_v"] - figures["trim_vctrl_v"]), abs=0.1)
    assert len(law.calls) == trim_calls + 4 * trim.POINT_SIMULATIONS > trim.MAX_SIMULATIONS
    for name in ("band_code", "amp_code", "trim_vctrl_v"):
        assert name in figures


def test_a_point_out_of_budget_reports_its_estimate(capsys):
    law = DriftingLaw(volts_per_kelvin=-2e-3, volts_per_volt=0.3)
    assert trim.trim_bench(law) == 0
    out = capsys.readouterr().out
    figures = printed_figures(out)
    estimated = re.findall(r"^the lock at (\w+) is the last secant estimate, not simulated$", out, re.M)
    assert estimated == ["m040c_1v98", "125c_1v62"]
    # the estimate still lies near the lock
    for temp, vdd in trim.POINTS:
        tag = trim.point_tag(temp, vdd)
        expected = figures["trim_vctrl_v"] + law.shift(temp, vdd)
        assert figures[f"lock_{tag}_v"] == pytest.approx(expected, abs=0.01)


def test_a_smaller_budget_leaves_more_estimates():
    law = DriftingLaw()
    setting, slope = trim.production_trim(
        Counted(lambda band, amp, vctrl: law(27.0, 1.8, band, amp, vctrl), Budget()))
    points = trim.freeze_points(lambda temp, vdd, vctrl: law(temp, vdd, setting.band, setting.amp, vctrl),
                                setting, slope, budget=2)
    assert all(point.used <= 2 for point in points)
    assert [point.locked for point in points] == [True, False, False, True]
    with pytest.raises(TrimError, match="at least 2"):
        trim.freeze_points(lambda temp, vdd, vctrl: law(temp, vdd, setting.band, setting.amp, vctrl),
                           setting, slope, budget=1)


@pytest.mark.parametrize("failing", [(27.0, 1.8), (125.0, 1.98)])
def test_a_failing_simulation_fails_the_run(failing, capsys):
    law = DriftingLaw(failing=failing)
    assert trim.trim_bench(law) == 1
    captured = capsys.readouterr()
    assert "failed" in captured.err
    assert not [name for name in printed_figures(captured.out) if name.startswith("lock_")]


@pytest.fixture
def bench_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "trim_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    return tmp_path


def test_bench_needs_no_corner_temperature_or_supply(bench_folder, monkeypatch, capsys):
    law = DriftingLaw()

    class Fake:
        def __init__(self, root, folder, header_text, netlist):
            assert ".temp 125" in header_text

        def run(self, temp, vdd, band, amp, vctrl):
            return law(temp, vdd, band, amp, vctrl)

    monkeypatch.setattr(trim, "Transistors", Fake)
    assert trim.main() == 0
    figures = printed_figures(capsys.readouterr().out)
    assert all(f"lock_{trim.point_tag(temp, vdd)}_v" in figures for temp, vdd in trim.POINTS)


def test_bench_refuses_a_missing_or_garbled_header(bench_folder, monkeypatch):
    monkeypatch.setattr(trim, "Transistors", lambda *args: pytest.fail("simulated with a bad header"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "trim_header_garbled.spice"))
    assert trim.main() == 1
    monkeypatch.setenv("SIGNOFF_HEADER", str(bench_folder / "no_header.spice"))
    assert trim.main() == 1
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert trim.main() == 2


def test_ngspice_failure_fails_the_bench_and_keeps_the_corner(bench_folder, monkeypatch):
    def failed(command, cwd, **options):
        return subprocess.CompletedProcess(command, 1, stdout="Error: no such model\n")

    monkeypatch.setattr(trim.subprocess, "run", failed)
    assert trim.main() == 1
    header = (bench_folder / "trim_01.header.spice").read_text()
    assert ".temp 27\n" in header and ".param vdd=1.8\n" in header
    assert "corners/ss.spice" in header and "res_high__cap_high.spice" in header

    sim = trim.Transistors(Path("."), bench_folder, (CASES / "trim_header.spice").read_text(), "cells.spice")
    with pytest.raises(TrimError, match="ngspice failed"):
        sim.run(-40.0, 1.98, 5, 4, 0.9)
    header = (bench_folder / "trim_01.header.spice").read_text()
    assert ".temp -40\n" in header and ".param vdd=1.98\n" in header and "corners/ss.spice" in header
