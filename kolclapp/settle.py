"""Settling of the tank's bias against the trim's run length.

As a command bench it runs the production trim at 27 C and 1.8 V on
transistors, then long runs of the osc condition, the trim condition and the
four frozen points of the trim box. Each long run gives the frequency over the
20 cycles that a trim or bands run judges (ending at trim.RUN_NS) and over the
last 20 cycles. The filters' slow modes (microseconds) do not show in a long
run, so each condition runs a second time with the filtered nets started
(.ic) at the levels that the first run ended at, and its last 20 cycles are
taken as the settled frequency.
"""

import sys
from pathlib import Path

from kolclapp import measure, trim

LONG_NS = 200
OSC = (5, 4, 0.9)
BOX = ((-40.0, 1.62), (-40.0, 1.98), (125.0, 1.62), (125.0, 1.98))
# Nets behind the slow filters and decoupling, carried from the first run into the second
SLOW_NETS = ("xdut.vb", "coil_b", "xdut.g", "xdut.vw", "xdut.xbias.nsinkf", "xdut.xbias.pbiasf",
             "xdut.xbias.wpbf", "xdut.xbias.vbs")
# Each net's level is its mean over the first run's last nanoseconds
LEVEL_NS = 2.0


def window_frequency(waves, vdd, stop):
    time, clk = measure.window(waves["time"], waves["clk"], stop=stop)
    return measure.frequency(time, clk, vdd / 2, 20)


def main():
    given = trim.bench_environment()
    if given is None:
        return 2
    header, netlist, folder, temp, vdd = given
    root = Path(__file__).resolve().parent.parent
    sim = trim.Transistors(root, folder, header.read_text(), netlist)
    try:
        print(f"trim at {trim.TRIM_TEMP_C:g} C and {trim.TRIM_VDD_V:g} V", flush=True)
        counted = trim.Counted(lambda band, amp, vctrl: sim.run(trim.TRIM_TEMP_C, trim.TRIM_VDD_V, band, amp, vctrl),
                               trim.Budget())
        done, _ = trim.production_trim(counted)
        print(f"trimmed: band {done.band}, amp {done.amp}, vctrl {done.vctrl:.4f} V", flush=True)

        cases = [("osc", temp, vdd, *OSC), ("trim", trim.TRIM_TEMP_C, trim.TRIM_VDD_V, done.band, done.amp, done.vctrl)]
        cases += [(f"frozen_{'m40' if t < 0 else f'{t:g}'}c_{v:g}v".replace(".", "p"), t, v, done.band, done.amp, done.vctrl)
                  for t, v in BOX]
        settled = {}
        worst = 0.0
        for name, case_temp, case_vdd, band, amp, vctrl in cases:
            waves = sim.simulate(case_temp, case_vdd, band, amp, vctrl, run_ns=LONG_NS, probes=SLOW_NETS)
            judged = window_frequency(waves, case_vdd, trim.RUN_NS * 1e-9)
            last = window_frequency(waves, case_vdd, None)
            start = waves["time"][-1] - LEVEL_NS * 1e-9
            levels = {net: measure.mean(waves["time"], waves[net], start=start) for net in SLOW_NETS}
            again = sim.simulate(case_temp, case_vdd, band, amp, vctrl, run_ns=LONG_NS, initial=levels)
            judged_again = window_frequency(again, case_vdd, trim.RUN_NS * 1e-9)
            settled_value = window_frequency(again, case_vdd, None)
            error = 100.0 * (judged / settled_value - 1)
            settled[name] = (judged, settled_value)
            worst = max(worst, abs(error), abs(100.0 * (judged_again / settled_value - 1)))
            print(f"{name}: {judged / 1e9:.5f} GHz at {trim.RUN_NS} ns, {last / 1e9:.5f} GHz at {LONG_NS} ns; "
                  f"started from those levels {judged_again / 1e9:.5f} GHz at {trim.RUN_NS} ns, "
                  f"{settled_value / 1e9:.5f} GHz at {LONG_NS} ns", flush=True)
            print(f"{name}_error_pct = {error:.4f}")
            print(f"{name}_long_error_pct = {100.0 * (last / settled_value - 1):.4f}")
            print(f"{name}_restart_error_pct = {100.0 * (judged_again / settled_value - 1):.4f}")
    except (trim.TrimError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # drift as the trim bench judges it and as it settles
    for name, (judged, last) in settled.items():
        if name.startswith("frozen"):
            short = 100.0 * (judged / settled["trim"][0] - 1)
            long = 100.0 * (last / settled["trim"][1] - 1)
            print(f"{name}_drift_judged_pct = {short:.4f}")
            print(f"{name}_drift_settled_pct = {long:.4f}")
    print(f"worst_error_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
