"""Datasheet curves.

'sweep' is the tuning bench: the model's frequency against control for every
band at its corner, into tuning.csv in its run folder. 'plots' reads that
sweep and the last sign-off run and writes the datasheet's PNG plots.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from kolclapp.measure import MeasureError, read_figures

SWEEP_CONTROLS = (0.2, 0.4, 0.6, 0.8, 0.9, 1.0, 1.2, 1.4, 1.6)
SWEEP_AMP_CODE = 4
CORNERS = ("tt_027C_1v80", "ss_n40C_1v62", "ss_125C_1v62", "ff_n40C_1v98", "ff_125C_1v98")
POINT_CORNERS = ("tt_027C_1v80", "ss_125C_1v62", "ff_n40C_1v98")


def sweep():
    from kolclapp.model import Blocks, Model, ModelError
    from kolclapp.trim import bench_environment

    given = bench_environment()
    if given is None:
        return 2
    header, netlist, folder, temp, vdd = given
    root = Path(__file__).resolve().parent.parent
    model = Model(Blocks(root, folder, header.read_text(), netlist, temp, vdd, "sweep"))
    rows = []
    try:
        for band in range(16):
            frequencies = []
            for control in SWEEP_CONTROLS:
                solution = model.solve(band, SWEEP_AMP_CODE, control)
                frequencies.append(solution.frequency)
                rows.append((band, control, solution.frequency, solution.s_swing))
            listing = " ".join(f"{value / 1e9:.4f}" for value in frequencies)
            print(f"band {band} GHz: {listing}", flush=True)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "freq_hz", "s_swing_v"])
        writer.writerows(rows)
    by_band = {band: [row[2] for row in rows if row[0] == band] for band in range(16)}
    print(f"lowest_ghz = {min(min(values) for values in by_band.values()) / 1e9:.4f}")
    print(f"highest_ghz = {max(max(values) for values in by_band.values()) / 1e9:.4f}")
    return 0


# Reading the sign-off run

def corner_temp(corner):
    found = re.match(r"^\w\w_(n?)(\d+)C_", corner)
    return (-1 if found.group(1) else 1) * float(found.group(2))


def point_temp(tag):
    """Temperature of a point tag (m040c_1v62 is -40 C)."""
    found = re.match(r"^(m?)(\d{3})c_\dv\d\d$", tag)
    if not found:
        raise ValueError(f"{tag!r} is not a point tag")
    return (-1 if found.group(1) else 1) * float(found.group(2))


def read_values(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def plots(args):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from kolclapp.model import leeson_dbc

    run = Path(args.run)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    spec = run / "spec"
    missing = [path for path in (spec / "values.csv", Path(args.sweep)) if not path.is_file()]
    if missing:
        print(f"error: {', '.join(map(str, missing))} missing; run 'make test' and the tuning sweep first",
              file=sys.stderr)
        return 1

    # frequency against control, every band, typical
    with open(args.sweep, newline="") as handle:
        table = [(int(row["band"]), float(row["vctrl_v"]), float(row["freq_hz"])) for row in csv.DictReader(handle)]
    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 1, 16))
    for band in range(16):
        points = sorted((control, frequency) for code, control, frequency in table if code == band)
        axes.plot([p[0] for p in points], [p[1] / 1e9 for p in points], color=colours[band], linewidth=1,
                  label=f"band {band}" if band in (0, 5, 10, 15) else None)
    bands_log = spec / "bands" / "tt_027C_1v80" / "post.log"
    if bands_log.is_file():
        for line in bands_log.read_text().splitlines():
            found = re.match(r"^band (\d+) GHz at 0.2 to 1.6 V: (.*)$", line)
            if found:
                values = [float(value) for value in found.group(2).split()]
                axes.plot(np.linspace(0.2, 1.6, len(values)), values, "k.", markersize=3)
    axes.axhline(2.5, color="grey", linewidth=0.6)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Frequency against control, typical (lines: model, dots: transistors)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "tuning_bands.png")
    plt.close(figure)
    print(f"wrote {out / 'tuning_bands.png'}")

    # phase noise against offset, every corner, estimate
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    offsets = np.logspace(4, 8, 81)
    for corner in CORNERS:
        try:
            values = read_figures(spec / "model" / corner / "command.log")
            f0, q_loaded = values["freq_ghz"] * 1e9, values["q_loaded"]
            noise_factor, power = values["noise_factor"], 1e-3 * 10 ** (values["signal_power_dbm"] / 10)
            corner_hz = values["flicker_corner_khz"] * 1e3
        except MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        except KeyError as missing_key:
            print(f"error: the model run at {corner} has no {missing_key.args[0]}", file=sys.stderr)
            return 1
        curve = [leeson_dbc(offset, f0, q_loaded, noise_factor, power, corner_hz, corner_temp(corner) + 273.15)
                 for offset in offsets]
        axes.semilogx(offsets, curve, label=f"{corner}: {values['pn_1mhz_dbc']:.1f} dBc/Hz at 1 MHz")
    axes.axvline(1e6, color="grey", linewidth=0.6)
    axes.axhline(-100, color="red", linewidth=0.6)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("Phase noise, model estimate (Leeson, .noise at the operating point)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "phase_noise.png")
    plt.close(figure)
    print(f"wrote {out / 'phase_noise.png'}")

    # frozen frequency against temperature at the trimmed condition
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    rows = read_values(spec / "values.csv")
    styles = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
    for source, prefix, marker in (("transistors", "drift_", "o"), ("model", "model_drift_", "x")):
        for process in ("tt", "ss", "ff"):
            for vdd, line in (("1v62", "-"), ("1v98", "--")):
                points = [(27.0, 0.0)]
                for row in rows:
                    if not row["where"].startswith(process) or row["value"] in ("", None):
                        continue
                    if row["row"].startswith(prefix) and row["row"].endswith(vdd):
                        points.append((point_temp(row["row"][len(prefix):]), float(row["value"])))
                if len(points) > 1:
                    points.sort()
                    axes.plot([p[0] for p in points], [p[1] for p in points], line, marker=marker,
                              color=styles[process], linewidth=0.8, markersize=4,
                              label=f"{process} {vdd.replace('v', '.')} V, {source}")
    axes.axhline(1.5, color="red", linewidth=0.6)
    axes.axhline(-1.5, color="red", linewidth=0.6)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("frequency change from the trim (%)")
    axes.set_title("Frozen frequency after the trim at 27 C and 1.8 V", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "drift_temperature.png")
    plt.close(figure)
    print(f"wrote {out / 'drift_temperature.png'}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("sweep")
    drawing = commands.add_parser("plots")
    drawing.add_argument("--run", required=True, help="the sign-off run's folder")
    drawing.add_argument("--sweep", required=True, help="tuning.csv of the typical sweep")
    drawing.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.command == "sweep":
        return sweep()
    return plots(args)


if __name__ == "__main__":
    sys.exit(main())
