"""Tests of the clock measurements on signals with known answers."""

import numpy as np
import pytest

from kolclapp import measure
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
    settle, final = bandstep.settling_time(middles, frequencies, 40e-9, 1.9e-6)
    # 1% decaying with 100 ns is within 0.1% after 100 ns * ln(10)
    assert settle == pytest.approx(230e-9, abs=3e-9)
    assert final == pytest.approx(2.45e9, rel=1e-6)
    with pytest.raises(MeasureError):
        bandstep.settling_time(middles, np.where(middles > 1.95e-6, 2.5e9, 2.45e9), 40e-9, 1.9e-6)
    text = "VBAND0 band0_src vss {vdd*1}\nVBAND1 a vss {x}\nVBAND2 a vss {x}\nVBAND3 b vss {y}\n"
    stepped = bandstep.band_fixture(text, 7, 8, 40)
    assert "VBAND3 b vss pwl(0 {0*vdd} 40n {0*vdd} 40.05n {1*vdd})" in stepped
    assert "VBAND0 band0_src vss pwl(0 {1*vdd} 40n {1*vdd} 40.05n {0*vdd})" in stepped
    from kolclapp.trim import TrimError
    with pytest.raises(TrimError):
        bandstep.band_fixture("VBAND0 a b {x}\n", 7, 8, 40)
