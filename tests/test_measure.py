"""Tests of the clock measurements on signals with known answers."""

from pathlib import Path

import numpy as np
import pytest

from kolclapp import measure, post
from kolclapp.measure import MeasureError

VDD = 1.8


def square(frequency, duty, cycles, points=200, delay=0.0, low=0.0, high=VDD, edge=10e-12):
    """A trapezoidal clock with the given duty cycle (share of period high, at 50%)."""
    period = 1.0 / frequency
    time = np.linspace(0.0, cycles * period, cycles * points + 1) + delay
    phase = ((time - delay) % period) / period
    ramp = edge / period
    wave = np.where(phase < duty, high, low).astype(float)
    # Linear edges centred on the switching instants keep the 50% crossing exact
    rising = phase < ramp / 2
    wave[rising] = low + (high - low) * (0.5 + phase[rising] / ramp)
    falling = np.abs(phase - duty) < ramp / 2
    wave[falling] = low + (high - low) * (0.5 - (phase[falling] - duty) / ramp)
    tail = phase > 1 - ramp / 2
    wave[tail] = low + (high - low) * (0.5 - (1 - phase[tail]) / ramp)
    return time, wave


def test_frequency_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    wave = 0.7 + 0.3 * np.sin(2 * np.pi * 2.5e9 * time)
    assert measure.frequency(time, wave, 0.7, cycles=20) == pytest.approx(2.5e9, rel=1e-5)


def test_frequency_catches_a_factor_of_two():
    time = np.linspace(0, 20e-9, 40001)
    wave = np.sin(2 * np.pi * 1.25e9 * time)
    assert measure.frequency(time, wave, 0.0, cycles=20) == pytest.approx(1.25e9, rel=1e-5)


def test_duty_cycle_of_known_clocks():
    for duty in (0.30, 0.50, 0.62):
        time, wave = square(2.5e9, duty, 30)
        assert measure.duty_cycle(time, wave, VDD / 2, cycles=20) == pytest.approx(100 * duty, abs=0.05)


def test_duty_cycle_is_not_its_complement():
    time, wave = square(2.5e9, 0.40, 30)
    assert measure.duty_cycle(time, wave, VDD / 2) == pytest.approx(40.0, abs=0.05)
    assert measure.duty_cycle(time, VDD - wave, VDD / 2) == pytest.approx(60.0, abs=0.05)


def test_smallest_swing_picks_the_worst_cycle_in_either_order():
    time = np.linspace(0, 10e-9, 20001)
    envelope_up = np.where(time < 5e-9, 0.2, 0.4)
    envelope_down = np.where(time < 5e-9, 0.4, 0.2)
    for envelope in (envelope_up, envelope_down):
        wave = 0.7 + envelope * np.sin(2 * np.pi * 2.5e9 * time)
        assert measure.smallest_swing(time, wave, 0.7, cycles=20) == pytest.approx(0.4, rel=2e-3)


def test_mean_on_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    values = np.array([1.0, 1.0, 3.0, 3.0])
    # areas: 1 + 1 + 7.5 = 9.5 over 4
    assert measure.mean(time, values) == pytest.approx(9.5 / 4)
    assert measure.mean(time, -values) == pytest.approx(-9.5 / 4)


def test_startup_time_of_a_delayed_clock():
    time = np.linspace(0, 100e-9, 200001)
    enable = np.where(time > 5e-9, VDD, 0.0)
    amplitude = np.clip((time - 5e-9) / 40e-9, 0, 1) * VDD / 2 * 1.2
    clock = np.clip(VDD / 2 + amplitude * np.sin(2 * np.pi * 2.5e9 * time), 0, VDD)
    start = measure.startup_time(time, clock, enable, VDD)
    # swing crosses 10% and 90% once the amplitude passes 0.4 VDD: 5 ns + 40 ns / 1.5
    assert 5e-9 + start == pytest.approx(5e-9 + 40e-9 / 1.5, abs=0.5e-9)
    assert start == pytest.approx(40e-9 / 1.5, abs=0.5e-9)


def test_startup_fails_when_the_clock_never_reaches_full_swing():
    time = np.linspace(0, 50e-9, 100001)
    enable = np.where(time > 5e-9, VDD, 0.0)
    clock = VDD / 2 + 0.3 * np.sin(2 * np.pi * 2.5e9 * time)
    with pytest.raises(MeasureError, match="full swing"):
        measure.startup_time(time, clock, enable, VDD)


def test_startup_fails_when_swing_is_lost_again():
    time = np.linspace(0, 60e-9, 120001)
    enable = np.where(time > 5e-9, VDD, 0.0)
    amplitude = np.where((time > 10e-9) & (time < 40e-9), 1.0, 0.2)
    clock = VDD / 2 + amplitude * np.sin(2 * np.pi * 2.5e9 * time)
    with pytest.raises(MeasureError):
        measure.startup_time(time, np.clip(clock, 0, VDD), enable, VDD)


def test_startup_ignores_a_long_pulse_before_the_clock_runs():
    # a single wide pulse at enable, then nothing until the clock starts at 20 ns
    time = np.linspace(0, 60e-9, 120001)
    enable = np.where(time > 5e-9, VDD, 0.0)
    clock = np.where((time > 5.1e-9) & (time < 7e-9), VDD, 0.0)
    running = time > 20e-9
    clock[running] = np.clip(VDD / 2 + VDD * np.sin(2 * np.pi * 2.5e9 * (time[running] - 20e-9)), 0, VDD)
    start = measure.startup_time(time, clock, enable, VDD)
    assert start == pytest.approx(15e-9, abs=0.1e-9)


def test_tuning_range_and_overlap():
    assert measure.tuning_range_pct([2.6, 2.4]) == pytest.approx(8.0)
    assert measure.tuning_range_pct([2.4, 2.6]) == pytest.approx(8.0)
    # band a spans 2.40..2.60, band b 2.50..2.55 (narrower, 0.05 wide, fully inside)
    assert measure.overlap_pct([2.60, 2.40], [2.55, 2.50]) == pytest.approx(100.0)
    # shared 2.50..2.60 over the narrower span 0.15
    assert measure.overlap_pct([2.60, 2.40], [2.65, 2.50]) == pytest.approx(100 * 0.10 / 0.15)
    assert measure.overlap_pct([2.65, 2.50], [2.60, 2.40]) == pytest.approx(100 * 0.10 / 0.15)
    assert measure.overlap_pct([2.60, 2.50], [2.45, 2.40]) == 0.0


def test_rises_against_control():
    assert measure.rises_against_control([2.9, 2.8, 2.7]) == 0
    assert measure.rises_against_control([2.8, 2.9, 2.7, 2.75]) == 2


def test_garbled_inputs_fail_clearly(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        measure.read_wrdata(tmp_path / "missing.txt", ["clk"])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        measure.read_wrdata(empty, ["clk"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1\n1e-12 abc\n")
    with pytest.raises(MeasureError, match="not a row of numbers"):
        measure.read_wrdata(garbled, ["clk"])
    short = tmp_path / "short.txt"
    short.write_text("0 0.1 0 0.2\n1e-12 0.1\n")
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(short, ["clk", "s"])
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("0 0\n2e-12 1\n1e-12 0\n")
    with pytest.raises(MeasureError, match="rise strictly"):
        measure.read_wrdata(backwards, ["clk"])
    with pytest.raises(MeasureError, match="cycles"):
        measure.frequency(np.linspace(0, 1e-9, 100), np.zeros(100), 0.5)
    with pytest.raises(MeasureError):
        measure.tuning_range_pct([2.5])
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, 1, 0], 0.5, "up")


def test_read_wrdata_pairs(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-12 1.5 1e-12 2.5\n 2e-12 1.7 2e-12 2.7\n")
    waves = measure.read_wrdata(path, ["a", "b"])
    assert list(waves["time"]) == [0.0, 1e-12, 2e-12]
    assert list(waves["b"]) == [2.0, 2.5, 2.7]


def test_read_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("freq_ghz = 2.4988\nsome text = not a number\nduty_pct = 48.8\n")
    assert measure.read_figures(log) == {"freq_ghz": 2.4988, "duty_pct": 48.8}
    with pytest.raises(MeasureError, match="no such log"):
        measure.read_figures(tmp_path / "missing.log")


def overshooting(time, wave, spike=0.15, width=15e-12):
    """Add a spike above the rail after every rising edge and below it after every falling edge."""
    out = wave.copy()
    for edge, sign in ((measure.crossings(time, wave, VDD / 2, "rise"), 1), (measure.crossings(time, wave, VDD / 2, "fall"), -1)):
        for instant in edge:
            near = (time > instant) & (time < instant + width)
            out[near] += sign * spike
    return out


def test_held_swing_ignores_overshoot():
    time, wave = square(2.5e9, 0.5, 30, points=400, low=0.05, high=1.70)
    spiky = overshooting(time, wave)
    assert measure.smallest_swing(time, spiky, VDD / 2) > 1.9
    assert measure.held_swing(time, spiky, VDD / 2) == pytest.approx(1.65, abs=1e-9)


def test_held_swing_catches_a_half_swing():
    time, wave = square(2.5e9, 0.5, 30, points=400, low=0.45, high=1.35)
    assert measure.held_swing(time, overshooting(time, wave), VDD / 2) == pytest.approx(0.90, abs=1e-9)


def test_held_swing_picks_the_worst_cycle_in_either_order():
    time, full = square(2.5e9, 0.5, 30, points=400)
    time, short = square(2.5e9, 0.5, 30, points=400, high=1.2)
    for first, second in ((full, short), (short, full)):
        # splice in the middle of a low phase, where both clocks are at 0 V
        wave = np.where(time < 15.75 / 2.5e9, first, second)
        assert measure.held_swing(time, wave, 0.6) == pytest.approx(1.2, abs=1e-9)


def test_held_levels_read_a_sagging_plateau():
    time, wave = square(2.5e9, 0.5, 30, points=400)
    phase = (time * 2.5e9) % 1.0
    sag = np.where((phase > 0.2) & (phase < 0.3), 0.4, 0.0)
    highs, _ = measure.held_levels(time, wave - sag, VDD / 2)
    assert highs.max() == pytest.approx(VDD - 0.4, abs=1e-9)


def test_held_swing_needs_whole_cycles():
    time, wave = square(2.5e9, 0.5, 5, points=400)
    with pytest.raises(MeasureError):
        measure.held_swing(time, wave, VDD / 2, cycles=20)
    with pytest.raises(MeasureError):
        measure.held_swing(time, np.full_like(time, 0.9), VDD / 2)


def test_tone_amplitude_finds_a_known_tone_with_its_phase():
    time = np.unique(np.concatenate([np.linspace(0, 600e-9, 7001), np.linspace(1e-12, 599e-9, 313)]))
    values = 0.3 + 2e3 * time + 2e-3 * np.cos(2 * np.pi * 2e6 * time - 0.7) + 1e-3 * np.sin(2 * np.pi * 2.5e9 * time)
    amplitude = measure.tone_amplitude(time, values, 2e6, 40e-9)
    assert abs(amplitude) == pytest.approx(2e-3, rel=0.01)
    assert np.angle(amplitude) == pytest.approx(-0.7, abs=0.01)
    flipped = measure.tone_amplitude(time, -values, 2e6, 40e-9)
    assert abs(np.angle(flipped / amplitude)) == pytest.approx(np.pi, abs=0.01)


def test_tone_amplitude_needs_a_whole_period():
    time = np.linspace(0, 400e-9, 1001)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time, np.sin(2 * np.pi * 2e6 * time), 2e6, 40e-9)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time, np.zeros(10), 2e6, 0.0)


def test_cycle_frequencies_of_a_clock():
    time = np.linspace(0, 20e-9, 40001)
    clock = 0.9 + 0.9 * np.sin(2 * np.pi * 2.5e9 * time)
    middles, frequencies = measure.cycle_frequencies(time, clock, 0.9)
    assert np.allclose(frequencies, 2.5e9, rtol=1e-3)
    assert np.all(np.diff(middles) > 0)
    with pytest.raises(MeasureError):
        measure.cycle_frequencies(time[:2000], clock[:2000], 0.9)


def test_band_settling_time_and_fixture():
    from kolclapp import bandstep
    middles = np.linspace(0, 2e-6, 2001)
    frequencies = 2.45e9 * (1 + 0.01 * np.exp(-(middles - 40e-9).clip(0) / 100e-9))
    frequencies[middles < 40e-9] = 2.465e9
    settle = bandstep.settling_time(middles, frequencies, 40e-9, 2.45e9)
    # 1% decaying with 100 ns is within 0.1% after 100 ns * ln(10)
    assert settle == pytest.approx(230e-9, abs=3e-9)
    # against a settled value 0.2% away the run never comes within 0.1%
    with pytest.raises(MeasureError):
        bandstep.settling_time(middles, frequencies, 40e-9, 2.45e9 * 1.002)
    text = "VBAND0 band0_src vss {vdd*1}\nVBAND1 a vss {x}\nVBAND2 a vss {x}\nVBAND3 b vss {y}\n"
    stepped = bandstep.band_fixture(text, 7, 8, 40)
    assert "VBAND3 b vss pwl(0 {0*vdd} 40n {0*vdd} 40.05n {1*vdd})" in stepped
    assert "VBAND0 band0_src vss pwl(0 {1*vdd} 40n {1*vdd} 40.05n {0*vdd})" in stepped
    from kolclapp.trim import TrimError
    with pytest.raises(TrimError):
        bandstep.band_fixture("VBAND0 a b {x}\n", 7, 8, 40)
# Power-up

CASES = Path(__file__).resolve().parent / "cases"


def drifting_clock(time, f0, shift, tau, start=0.0, vdd=VDD):
    """A clock from start whose frequency is f0 (1 + shift exp(-(t - start)/tau)), low before start."""
    since = np.clip(time - start, 0.0, None)
    phase = f0 * (since + shift * tau * (1 - np.exp(-since / tau)))
    wave = 0.5 * vdd * (1 + np.clip(-4 * np.cos(2 * np.pi * phase), -1, 1))
    return np.where(time > start, wave, 0.0)


def test_longest_between_reads_an_edge():
    # linear edges of 100 ps from rail to rail spend 80 ps between 10 and 90%
    time, wave = square(1e9, 0.5, 10, points=20000, edge=100e-12)
    stay, _ = measure.longest_between(time, wave, 0.1 * VDD, 0.9 * VDD)
    assert stay == pytest.approx(80e-12, abs=0.5e-12)


def test_longest_between_picks_the_longer_stay_in_either_order():
    time = np.linspace(0, 100e-9, 100001)
    for first, second in ((5e-9, 20e-9), (20e-9, 5e-9)):
        wave = np.zeros_like(time)
        wave[(time >= 10e-9) & (time < 10e-9 + first)] = 0.9
        wave[(time >= 50e-9) & (time < 50e-9 + second)] = 0.9
        stay, begin = measure.longest_between(time, wave, 0.1 * VDD, 0.9 * VDD)
        assert stay == pytest.approx(20e-9, abs=0.01e-9)
        assert begin == pytest.approx(10e-9 if first > second else 50e-9, abs=0.01e-9)


def test_a_clock_held_at_mid_rail():
    time = np.linspace(0, 100e-9, 200001)
    wave = np.full_like(time, 0.5 * VDD)
    running = time > 50e-9
    wave[running] = np.clip(VDD / 2 + VDD * np.sin(2 * np.pi * 2.5e9 * (time[running] - 50e-9)), 0, VDD)
    stay, begin = measure.longest_between(time, wave, 0.1 * VDD, 0.9 * VDD)
    assert begin == 0.0
    assert stay == pytest.approx(50e-9, abs=0.05e-9)
    with pytest.raises(MeasureError, match="full swing"):
        measure.full_swing_start(time, np.full_like(time, 0.5 * VDD) + 0.3 * np.sin(2 * np.pi * 2.5e9 * time), VDD)


def test_settling_time_needs_settled_windows_at_the_end():
    time = np.arange(0, 1e-6, 5e-12)
    wave = drifting_clock(time, 2.5e9, 0.0, 100e-9)
    # a step of 0.5% in the last 20 ns
    late = time > 0.98e-6
    phase = 2.5e9 * time + 2.5e9 * 0.005 * np.clip(time - 0.98e-6, 0, None)
    wave[late] = 0.5 * VDD * (1 + np.clip(-4 * np.cos(2 * np.pi * phase[late]), -1, 1))
    rises = measure.crossings(time, wave, VDD / 2, "rise")
    with pytest.raises(MeasureError, match="does not settle"):
        measure.settling_time_to(rises, 2.5e9, 0.001, cycles=20)


def test_tail_drift_has_the_sign_of_the_drift():
    rises_up = np.cumsum(1 / (2.5e9 * (1 + 1e-4 * np.arange(7500) / 7500)))
    rises_down = np.cumsum(1 / (2.5e9 * (1 - 1e-4 * np.arange(7500) / 7500)))
    # 0.01% over 3 us, so 0.0033% over the last 1 us
    assert measure.tail_drift(rises_up, 1e-6) == pytest.approx(1e-2 / 3, rel=0.02)
    assert measure.tail_drift(rises_down, 1e-6) == pytest.approx(-1e-2 / 3, rel=0.02)
    with pytest.raises(MeasureError):
        measure.tail_drift(rises_up[:100], 1e-6)


def test_analysis_time_from_the_log(tmp_path):
    assert measure.analysis_time(CASES / "powerup_run.log") == pytest.approx(1512.34)
    with pytest.raises(MeasureError, match="one expected"):
        measure.analysis_time(CASES / "powerup_run_garbled.log")
    with pytest.raises(MeasureError, match="no such log"):
        measure.analysis_time(tmp_path / "missing.log")


def powerup_waves(time, clk, en, pre):
    return {"time": time, "clk": clk, "en": en, "pre": pre}


def test_powerup_figures_from_enable(capsys):
    from kolclapp import powerup

    case = powerup.Case("powerup_late", 50e-9, 1.5e-6, 100e-9)
    time = np.arange(0, 1.5e-6, 5e-12)
    en = np.where(time > 100e-9, VDD, 0.0)
    clk = drifting_clock(time, 2.5e9, 0.01, 100e-9, start=300e-9)
    pre = np.where(time < 1.2e-6, VDD, 0.0)
    coarse = time <= 50e-9
    # the coarse part holds every tenth point, as its 100 ps step does against the fine 10 ps
    waves = [powerup_waves(time[part][::step], clk[part][::step], en[part][::step], pre[part][::step])
             for part, step in ((coarse, 20), (~coarse, 1))]
    figures = powerup.figures(case, *waves, 2.5e9, VDD)
    assert figures["precharge_end_us"] == pytest.approx(1.1, abs=0.001)
    assert figures["full_swing_us"] == pytest.approx(0.2, abs=0.001)
    assert 0.2 + 0.230 <= figures["settle_us"] <= 0.2 + 0.245
    assert figures["settled_ghz"] == pytest.approx(2.5)
    # the window that ends 1 us before the end reads the drift 0.196 us after the start
    assert figures["tail_drift_pct"] == pytest.approx(-1.0 * np.exp(-1.96), rel=0.03)
    # the clipped cosine crosses 10 to 90% of the rail while |cos| < 0.2, in 2 asin(0.2) / 2 pi of a period
    assert figures["mid_stay_ps"] == pytest.approx(400 * np.arcsin(0.2) / np.pi, rel=0.02)
    # a run from zero with no coarse part gives the same figures
    whole = powerup.figures(case, None, powerup_waves(time, clk, en, pre), 2.5e9, VDD)
    assert whole == pytest.approx(figures, rel=1e-3)
    # against a reference 0.05% above, the end of this run reads about 0.05% low
    low = powerup.figures(case, *waves, 2.5e9 * 1.0005, VDD)
    assert low["end_error_pct"] == pytest.approx(-0.05, abs=0.005)


def test_powerup_fails_on_a_clock_that_never_runs_or_never_settles():
    from kolclapp import powerup

    case = powerup.Case("powerup", 20e-9, 1.3e-6, 0.0)
    time = np.arange(0, 1.3e-6, 5e-12)
    still = powerup_waves(time, np.full_like(time, 0.5 * VDD), np.full_like(time, VDD), np.zeros_like(time))
    with pytest.raises(MeasureError):
        powerup.figures(case, still, still, 2.5e9, VDD)
    # 1% decaying over 1 us is still 0.27% away at the end
    clk = drifting_clock(time, 2.5e9, 0.01, 1e-6)
    drifting = powerup_waves(time, clk, np.full_like(time, VDD), np.where(time < 50e-9, VDD, 0.0))
    with pytest.raises(MeasureError, match="does not settle"):
        powerup.figures(case, drifting, drifting, 2.5e9, VDD)


def test_settling_time_to_a_reference_of_its_own():
    time = np.arange(0, 1e-6, 5e-12)
    for shift in (0.01, -0.01):
        wave = drifting_clock(time, 2.5e9, shift, 100e-9)
        rises = measure.crossings(time, wave, VDD / 2, "rise")
        # the run's end, 0.005% off after 1 us, stands for settled here
        assert 230e-9 <= measure.settling_time_to(rises, 2.5e9, 0.001) <= 245e-9
        # against a reference 0.05% away the decay reaches 0.1% later or earlier, by the side it comes from
        later = measure.settling_time_to(rises, 2.5e9 * (1 - 0.0005 if shift > 0 else 1 + 0.0005), 0.001)
        earlier = measure.settling_time_to(rises, 2.5e9 * (1 + 0.0005 if shift > 0 else 1 - 0.0005), 0.001)
        assert earlier < 230e-9 < 245e-9 < later


def test_settling_time_to_a_reference_the_run_never_reaches():
    time = np.arange(0, 1e-6, 5e-12)
    wave = drifting_clock(time, 2.5e9, 0.01, 100e-9)
    rises = measure.crossings(time, wave, VDD / 2, "rise")
    with pytest.raises(MeasureError, match="does not settle"):
        measure.settling_time_to(rises, 2.5e9 * 1.002, 0.001)
    with pytest.raises(MeasureError):
        measure.settling_time_to(rises, 0.0, 0.001)


def test_a_log_with_a_failed_operating_point_is_refused():
    good = "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Source stepping completed\n"
    measure.check_operating_points(good)
    with pytest.raises(MeasureError, match="did not converge"):
        measure.check_operating_points(good + "Warning: source stepping failed\n", "run.log")
