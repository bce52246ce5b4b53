"""Tests of the trim searches on a synthetic series-tank law with known answers."""

import math

import pytest

from kolclapp import trim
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
