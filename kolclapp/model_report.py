"""Model tables for the design document and the datasheet.

Reads the model, modeltrim, trim and agreement runs of a sign-off run and
writes doc/model_tables.rst, a generated file: run 'make model-tables' after
'make test' to renew it.
"""

import argparse
import subprocess
import sys
from pathlib import Path

from kolclapp.measure import read_figures

CORNERS = ("tt_027C_1v80", "ss_n40C_1v62", "ss_125C_1v62", "ff_n40C_1v98", "ff_125C_1v98")
POINT_CORNERS = ("tt_027C_1v80", "ss_125C_1v62", "ff_n40C_1v98")
POINTS = (("-40", "1.62", "m040c_1v62"), ("-40", "1.98", "m040c_1v98"),
          ("125", "1.62", "125c_1v62"), ("125", "1.98", "125c_1v98"))
AGREEMENT_BANDS = (0, 7, 8, 15)
PORT_FIGURES = (("node_b", "mhz_per_v"), ("vctrl", "mhz_per_v"), ("vw", "mhz_per_v"), ("g", "mhz_per_v"),
                ("sink", "mhz"))


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        return done.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"


def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def need(values, name, where):
    if name not in values:
        raise KeyError(f"{where} has no {name}")
    return values[name]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="the sign-off run's folder")
    parser.add_argument("--out", required=True)
    parser.add_argument("--commit", help="the commit that the run was made on, when it is not this checkout's")
    parser.add_argument("--performance", help="also write the table of every row, for the datasheet")
    parser.add_argument("--config", default="signoff/kolclapp.toml", help="the configuration that the run used")
    args = parser.parse_args(argv)
    spec = Path(args.run) / "spec"

    try:
        model_rows, port_rows = [], []
        for corner in CORNERS:
            path = spec / "model" / corner / "command.log"
            values = read_figures(path)
            model_rows.append([
                corner,
                f"{need(values, 'band_code', path):.0f} / {need(values, 'amp_code', path):.0f}",
                f"{need(values, 'vctrl_lock_v', path):.3f}",
                f"{need(values, 'drift_pct', path):+.2f}",
                f"{need(values, 'tuning_gain_mhz_per_v', path):.0f}",
                f"{need(values, 's_swing_v', path):.3f}",
                f"{need(values, 'detector_mv', path):.0f}",
                f"{need(values, 'q_loaded', path):.2f}",
                f"{need(values, 'noise_factor', path):.2f}",
                f"{need(values, 'signal_power_dbm', path):.1f}",
                f"{need(values, 'flicker_corner_khz', path) / 1e3:.2f}",
                f"{need(values, 'pn_1mhz_dbc', path):.1f}",
            ])
            port_rows.append([corner] + [
                f"{need(values, f'push_{port}_{unit}', path):.0f} / {need(values, f'share_{port}_pct', path):.0f}%"
                for port, unit in PORT_FIGURES] + [
                f"{need(values, 'fm_noise_hz', path):.2f}",
                f"{need(values, 'loop_filter_fm_hz', path):.2f}",
                f"{need(values, 'white_dbc', path):.1f}",
            ])

        trim_rows = []
        for corner in POINT_CORNERS:
            path = spec / "modeltrim" / corner / "command.log"
            model = read_figures(path)
            run = spec / "trim" / corner / "command.log"
            transistors = read_figures(run)
            for temp, vdd, tag in POINTS:
                trim_rows.append([
                    f"{corner[:2]}, {temp} C, {vdd} V",
                    f"{need(transistors, 'band_code', run):.0f} / {need(transistors, 'amp_code', run):.0f}",
                    f"{need(transistors, f'lock_{tag}_v', run):.3f}",
                    f"{need(model, f'lock_{tag}_v', path):.3f}",
                    f"{need(transistors, f'drift_{tag}_pct', run):+.2f}",
                    f"{need(model, f'drift_{tag}_pct', path):+.2f}",
                ])

        path = spec / "agreement" / "tt_027C_1v80" / "command.log"
        values = read_figures(path)
        agreement_rows = []
        for band in AGREEMENT_BANDS:
            measured = need(values, f"transistor_b{band}_ghz", path)
            modelled = need(values, f"model_b{band}_ghz", path)
            agreement_rows.append([str(band), f"{measured:.4f}", f"{modelled:.4f}",
                                   f"{100 * (modelled / measured - 1):+.2f}",
                                   f"{need(values, f'swing_error_b{band}_pct', path):+.1f}"])
    except (KeyError, OSError) as error:
        print(f"error: {error}; run 'make test' first", file=sys.stderr)
        return 1

    lines = [
        f".. Generated by 'make model-tables' (kolclapp/model_report.py) from the sign-off run of {args.commit or commit()}.",
        ".. Do not edit by hand.",
        "",
    ]
    lines += table("Model at each corner, trimmed at 27 C and 1.8 V and locked at the corner (model)",
                   ["Corner", "Band / code", "Lock (V)", "Drift (%)", "Gain (MHz/V)", "Node s (Vpp)",
                    "Detector (mV)", "QL", "F", "Ps (dBm)", "1/f^3 corner (MHz)", "L(1 MHz) (dBc/Hz)"],
                   model_rows)
    lines += table("Pushing figure and share of the macro's frequency noise at 1 MHz for every port, at each corner's "
                   "lock (model, estimate). Node B, vctrl, vw and g in MHz/V, the sink in MHz per unit of relative "
                   "current; correlated ports need not add to 100%",
                   ["Corner", "Node B against vctrl", "vctrl, node B held", "vw", "g", "Sink current",
                    "Macro (Hz/rtHz)", "Loop filter, apart (Hz/rtHz)", "White part (dBc/Hz)"], port_rows)
    lines += table("Trim on transistors (band / code from the transistors) and on the model at the twelve points",
                   ["Point", "Band / code", "Lock, transistors (V)", "Lock, model (V)", "Drift, transistors (%)",
                    "Drift, model (%)"], trim_rows)
    lines += table("Model against transistors at 0.9 V, amplitude code 4, typical",
                   ["Band", "Transistors (GHz)", "Model (GHz)", "Error (%)", "Node-s swing error (%)"],
                   agreement_rows)
    Path(args.out).write_text("\n".join(lines))
    print(f"wrote {args.out}")
    if args.performance:
        try:
            rows = performance_rows(spec / "table.md", spec / "values.csv", Path(args.config))
        except (OSError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        lines = [
            f".. Generated by 'make model-tables' (kolclapp/model_report.py) from signoff's table of the run of "
            f"{args.commit or commit()}.",
            ".. Do not edit by hand.",
            "",
        ]
        lines += table("Every row of the configuration, worst over its corners, points and samples",
                       ["Quantity", "Limit", "Worst", "Where", "Range", "Source"], rows)
        Path(args.performance).write_text("\n".join(lines))
        print(f"wrote {args.performance}")
    return 0


# Source of a row's figure, from the words that end its description
SOURCES = (("(model, estimate)", "model, estimate"), ("(model)", "model"),
           ("(schematic)", "extracted core and bank, schematic bias and buffer"),
           ("(transistors)", "transistors: extracted core and bank, schematic bias, buffer and detector"))


# Benches that simulate one block alone
BLOCK_BENCHES = {"det": "transistors: detector schematic alone",
                 "det_settle": "transistors: detector schematic alone",
                 "buffer_input": "transistors: buffer schematic alone, divider load"}


def row_benches(config, values):
    """Each row's bench, in the order of signoff's table."""
    import csv
    import tomllib

    specs = []
    for path in (config, config.parent / config.name.replace(".toml", ".limits.toml")):
        specs += tomllib.loads(path.read_text()).get("spec", [])
    bench = {spec["name"]: spec["figure"].split(".")[0] for spec in specs}
    with open(values, newline="") as handle:
        order = list(dict.fromkeys(row["row"] for row in csv.DictReader(handle)))
    return [bench[name] for name in order]


def performance_rows(path, values, config):
    if not path.is_file():
        raise OSError(f"{path}: no such table; run 'make test' first")
    benches = row_benches(config, values)
    rows = []
    for index, line in enumerate(path.read_text().splitlines()[2:]):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"{path}: a row without eight cells: {line[:60]!r}")
        about, limit, worst, unit, where, least, greatest, status = cells
        source = BLOCK_BENCHES.get(benches[index]) if index < len(benches) else None
        source = source or next((label for tag, label in SOURCES if about.endswith(tag)), None)
        if source is None and about.startswith("Largest model frequency error"):
            source = "model against transistors"
        if source is None:
            raise ValueError(f"{path}: no source in {about!r}")
        for tag, _ in SOURCES:
            about = about.removesuffix(tag).strip()
        stretch = " (stretch, gates nothing)" if "stretch" in status else ""
        rows.append([about + stretch, f"{limit} {unit}".strip(), f"{worst} {unit}".strip(), where,
                     f"{least} to {greatest}", source])
    if not rows or len(rows) != len(benches):
        raise ValueError(f"{path}: {len(rows)} rows against {len(benches)} in {values}")
    return rows


if __name__ == "__main__":
    sys.exit(main())
