"""Tuning ratio of the series tank against Ce.

The tank follows the reference procedure (Kao and Chien, Frequency Control in
a Low Voltage, Wide Tuning VCO Design at 2.4 GHz, section Tuning Range), with
the kit's devices in place of packaged parts: the varactor's C-V from the cv
bench and M1's gate capacitances from the m1caps bench, both at typical.

    Cs   = Cgs Ce / (Cgs + Ce) + Cp
    Ceff = 1 / (1/Cs + 1/Cb + 1/CB),  CB = Cv(vctrl) + Cfixed
    f    = 1 / (2 pi sqrt(L Ceff))

The tuning ratio is the span of f over 0.2 to 1.6 V control over its centre.
"""

import argparse
import csv
import sys

import numpy as np

from kolclapp.measure import read_figures
from kolclapp.model import tuning_ratio_pct

CONTROL_LOW_V = 0.2
CONTROL_HIGH_V = 1.6
CB_VALUES_PF = (10.0, 20.0, 100.0)


def read_cv(path, temp=27):
    controls, small, averaged = [], [], []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if int(row["temp_c"]) == temp:
                controls.append(float(row["vctrl_v"]))
                small.append(float(row["cv_small_pf"]))
                averaged.append(float(row["cv_avg_pf"]))
    if len(controls) < 10:
        raise ValueError(f"{path}: fewer than ten C-V points at {temp} C")
    return np.array(controls), np.array(small), np.array(averaged)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cv_csv")
    parser.add_argument("m1caps_log")
    parser.add_argument("--design-ce-pf", type=float, required=True, help="the design's Ce, all parts")
    parser.add_argument("--cp-extra-pf", type=float, default=0.12, help="gate wiring and Cb's plate, estimated")
    parser.add_argument("--fixed-pf", type=float, default=0.42, help="band 0 bank and node-B wiring")
    parser.add_argument("--plot", required=True)
    args = parser.parse_args(argv)

    try:
        controls, small, averaged = read_cv(args.cv_csv)
        m1 = read_figures(args.m1caps_log)
        cgs, cp = m1["m1_cgsb_pf"], m1["m1_cgd_pf"] + args.cp_extra_pf
    except (OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"M1: Cgs + Cgb {cgs:.3f} pF, Cp {cp:.3f} pF with {args.cp_extra_pf:.2f} pF of wiring and plate", flush=True)

    ce_values = np.linspace(0.3, 3.0, 55)
    curves = []
    for label, curve in (("small-signal Cv", small), ("swing-averaged Cv", averaged)):
        cv_low = float(np.interp(CONTROL_LOW_V, controls, curve))
        cv_high = float(np.interp(CONTROL_HIGH_V, controls, curve))
        print(f"{label}: {cv_low:.3f} pF at {CONTROL_LOW_V} V, {cv_high:.3f} pF at {CONTROL_HIGH_V} V")
        for cb in CB_VALUES_PF:
            ratios = [tuning_ratio_pct(ce, cgs, cp, cb, cv_low, cv_high, args.fixed_pf) for ce in ce_values]
            curves.append((label, cb, ratios))
            design = tuning_ratio_pct(args.design_ce_pf, cgs, cp, cb, cv_low, cv_high, args.fixed_pf)
            print(f"  Cb {cb:5.1f} pF: tuning ratio {design:.1f}% at the design's Ce of {args.design_ce_pf:.2f} pF")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    styles = {"small-signal Cv": "--", "swing-averaged Cv": "-"}
    for label, cb, ratios in curves:
        axes.plot(ce_values, ratios, styles[label], label=f"{label}, Cb {cb:g} pF")
    axes.axvline(args.design_ce_pf, color="grey", linewidth=0.8)
    axes.set_xlabel("Ce, all parts (pF)")
    axes.set_ylabel("tuning ratio over 0.2 to 1.6 V (%)")
    axes.set_title("Band 0 tuning ratio against Ce, typical, 27 C")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.plot)
    print(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
