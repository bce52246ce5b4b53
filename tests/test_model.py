"""Model equations against hand values and the reference procedure."""

import math

import numpy as np
import pytest

from kolclapp import measure, model
from kolclapp.blocks import GateSample, NodeB

INF = float("inf")


def test_first_order_tuning_ratio_reproduces_the_reference_values():
    # Kao and Chien, section Tuning Range: Cv halves from 1 to 3 V; 16.6% with Cv(1) = Ce and
    # 12.5% with Cv(1) = 2 Ce, both without Cpi and Cb
    ce = 2.0
    assert model.first_order_tuning_ratio_pct(ce, INF, 0.0, INF, ce, ce / 2) == pytest.approx(16.67, abs=0.01)
    assert model.first_order_tuning_ratio_pct(ce, INF, 0.0, INF, 2 * ce, ce) == pytest.approx(12.5, abs=0.01)


def test_tuning_ratio_falls_when_cpi_and_cb_are_counted():
    ce = 2.0
    bare = model.first_order_tuning_ratio_pct(ce, INF, 0.0, INF, ce, ce / 2)
    loaded = model.first_order_tuning_ratio_pct(ce, 4.58, 0.0, 10.0, ce, ce / 2)
    assert loaded < bare


def test_series_tank_frequency():
    assert model.series_tank_frequency(6.25e-9, 0.648e-12) == pytest.approx(2.5e9, rel=2e-3)


def test_charge_average_of_a_linear_capacitor():
    voltage = np.linspace(-1, 2, 61)
    capacitance = np.full_like(voltage, 1.5e-12)
    resistance = np.full_like(voltage, 2.0)
    omega = 2 * math.pi * 2.5e9
    charge = 0.3 * 1.5e-12
    c_eff, r_eff, swing = model.charge_average(voltage, capacitance, resistance, 0.2, charge, omega)
    assert c_eff == pytest.approx(1.5e-12, rel=1e-3)
    assert r_eff == pytest.approx(2.0, rel=1e-2)
    assert swing == pytest.approx(0.6, rel=1e-3)


def test_charge_average_keeps_the_mean_and_rises_into_the_steep_side():
    voltage = np.linspace(-1, 2, 301)
    capacitance = 1e-12 * (1 + 1 / (1 + np.exp((voltage - 0.2) / 0.05)))
    resistance = np.zeros_like(voltage)
    omega = 2 * math.pi * 2.5e9
    small, _, _ = model.charge_average(voltage, capacitance, resistance, 0.6, 0.01e-12, omega)
    large, _, _ = model.charge_average(voltage, capacitance, resistance, 0.6, 0.6e-12, omega)
    assert small == pytest.approx(1e-12, rel=1e-2)
    assert large > small


def test_charge_average_off_the_table_is_an_error():
    voltage = np.linspace(0, 1, 11)
    capacitance = np.full_like(voltage, 1e-12)
    with pytest.raises(model.ModelError):
        model.charge_average(voltage, capacitance, np.zeros_like(voltage), 0.5, 2e-12, 1e10)


def test_leeson_by_hand():
    # 2FkT/P with F = 1, T = 300 K, P = 1 mW; f0/(2 QL df) = 125
    estimate = model.leeson_dbc(1e6, 2.5e9, 10, 1.0, 1e-3, 0.0, 300.0)
    expected = 10 * math.log10(2 * model.BOLTZMANN * 300 / 1e-3 * (1 + 125 ** 2))
    assert estimate == pytest.approx(expected)
    assert model.leeson_dbc(1e6, 2.5e9, 10, 1.0, 1e-3, 1e6, 300.0) == pytest.approx(expected + 10 * math.log10(2))


def test_fundamental_of_a_sine():
    frequency = 2.5e9
    time = np.linspace(0, 4e-9, 4001)
    wave = 0.3 + 0.5 * np.sin(2 * np.pi * frequency * time) + 0.2 * np.cos(2 * np.pi * frequency * time)
    phasor = measure.fundamental(time, wave, frequency)
    assert phasor.real == pytest.approx(0.5, abs=1e-3)
    assert phasor.imag == pytest.approx(0.2, abs=1e-3)


def test_fundamental_of_a_short_waveform_is_an_error():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.fundamental(time, np.sin(time), 2.5e9)


def test_point_tags():
    assert model.point_tag(-40, 1.62) == "m040c_1v62"
    assert model.point_tag(125, 1.98) == "125c_1v98"


def test_operating_levels_keep_node_voltages_only(tmp_path):
    from kolclapp import blocks

    path = tmp_path / "op.txt"
    path.write_text("xdut.vb = 2.3100967498e-01\nldd#branch = 4.38e-03\n"
                    "m.xdut.xbank.xslice0.msky130_fd_pr__nfet_01v8#body = 2.2e-03\nvctrl = 9.0e-01\n")
    assert blocks.operating_levels(path) == {"xdut.vb": pytest.approx(0.23100967498), "vctrl": 0.9}


def test_operating_levels_of_a_missing_or_empty_print_are_an_error(tmp_path):
    from kolclapp import blocks

    with pytest.raises(model.ModelError):
        blocks.operating_levels(tmp_path / "absent.txt")
    (tmp_path / "branches.txt").write_text("ldd#branch = 4.38e-03\nnot a line\n")
    with pytest.raises(model.ModelError):
        blocks.operating_levels(tmp_path / "branches.txt")


class SyntheticBlocks:
    """Gate port, node B and coil of a made-up loop, counting the drive levels that it simulates.

    The gate port's negative resistance shrinks as the drive grows and its
    capacitance moves a little with drive and frequency; node B is a fixed
    capacitance with 1 ohm and 2 ohm a band more in series, so that the loop
    current falls from band 0 to band 15, and the coil is 6.66 nH with 11 ohm.
    """

    drive_currents = staticmethod(model.Blocks.drive_currents)

    def __init__(self):
        self.simulated = []
        self.sets = {}

    def node_b(self, band, vctrl, vw_shift=0.0):
        voltage = np.linspace(-0.9, 1.5, 49)
        capacitance = np.full_like(voltage, (1.7 - 0.02 * band - 0.1 * vctrl) * 1e-12)
        return NodeB(voltage, capacitance, np.full_like(voltage, 1.0 + 2.0 * band), 0.2 + vw_shift)

    def coil(self):
        grid = np.linspace(1.6e9, 3.6e9, 201)
        return grid, 11.0 + 1j * 2 * np.pi * grid * 6.66e-9

    def gate_sets_at(self, amp, frequencies, vg_shift=0.0, sink_shift=0.0, levels=None):
        currents = self.drive_currents(amp)
        levels = range(len(currents)) if levels is None else levels
        found = []
        for frequency in frequencies:
            samples = []
            for level in levels:
                key = (amp, vg_shift, sink_shift, round(frequency, -5), level)
                if key not in self.sets:
                    self.simulated.append(key)
                    current = currents[level]
                    resistance = -60.0 + 4000.0 * current * (14 / (10 + amp)) - 30.0 * vg_shift - 1e5 * sink_shift
                    capacitance = (0.9 + 4.0 * current + 0.01 * (frequency / 2.5e9 - 1)) * 1e-12
                    impedance = resistance - 1j / (2 * np.pi * frequency * capacitance)
                    self.sets[key] = GateSample(current, impedance, 300 * current, 200 * current,
                                                      np.full(48, 50 * current))
                samples.append(self.sets[key])
            found.append((frequency, samples))
        return found


class EveryLevel(model.Model):
    """The solve as it was: every drive level at every frequency that it visits."""

    def bracketing_samples(self, amp, frequency, vg_shift, sink_shift, current, excess_loss):
        return self.gate_samples(amp, frequency, vg_shift, sink_shift)


def test_solves_on_the_levels_around_the_current_equal_solves_on_every_level():
    lazy_blocks, full_blocks = SyntheticBlocks(), SyntheticBlocks()
    lazy, full = model.Model(lazy_blocks), EveryLevel(full_blocks)
    conditions = [(5, 4, 0.9, {}), (10, 4, 0.9, {}), (5, 5, 0.9, {}), (5, 5, 1.0, {}), (5, 5, 0.93, {}),
                  (5, 5, 0.93, {"vg_shift": 0.02}), (5, 5, 0.93, {"sink_shift": 3e-5}),
                  (5, 5, 0.93, {"vw_shift": 0.02}), (0, 7, 0.2, {}), (15, 0, 1.6, {}), (15, 4, 0.9, {}),
                  (0, 4, 0.9, {})]
    cells = set()
    for band, amp, vctrl, shift in conditions:
        a = lazy.solve(band, amp, vctrl, **shift)
        b = full.solve(band, amp, vctrl, **shift)
        assert a.frequency == pytest.approx(b.frequency, rel=1e-12)
        assert a.current == pytest.approx(b.current, rel=1e-12)
        assert a.c_gate == pytest.approx(b.c_gate, rel=1e-12)
        assert a.s_swing == pytest.approx(b.s_swing, rel=1e-12)
        assert np.allclose(a.s_period, b.s_period, rtol=1e-12)
        cells.add(int(np.searchsorted(model.Blocks.drive_currents(amp), a.current)))
    # the loop currents fall in several cells of the drive levels, so the solves had to widen
    assert len(cells) >= 3
    assert len(lazy_blocks.simulated) < 0.6 * len(full_blocks.simulated)


def test_a_loop_that_does_not_start_is_still_an_error_on_the_levels_around_the_current():
    blocks = SyntheticBlocks()
    blocks.node_b = lambda band, vctrl, vw_shift=0.0: NodeB(
        np.linspace(-0.9, 1.5, 49), np.full(49, 1.7e-12), np.full(49, 60.0), 0.2)
    with pytest.raises(model.ModelError, match="does not start"):
        model.Model(blocks).solve(5, 4, 0.9)
