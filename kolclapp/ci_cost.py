"""CI cost by bench and corner."""

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

# The osc deck at typical, alone, on the host where CI first timed out
REFERENCE_OSC_S = 42.3
# signoff's time-out of a deck whose bench names no minutes
DEFAULT_MINUTES = 30.0


class CostError(RuntimeError):
    """A run folder or configuration that cannot give its figures."""


@dataclass
class Run:
    stage: str
    bench: str
    corner: str
    seconds: float


def run_folders(runs):
    """Every folder under runs that holds a .cmd file.

    signoff writes LOG.cmd when it starts a tool and LOG as the tool runs, so a
    run folder's wall time is its newest file less its oldest .cmd.
    """
    runs = Path(runs)
    if not runs.is_dir():
        raise CostError(f"{runs}: no such folder of sign-off runs")
    return sorted({path.parent for path in runs.rglob("*.cmd")})


def folder_seconds(folder):
    """Wall time of one run folder: its newest file less its first .cmd."""
    starts = [path.stat().st_mtime for path in folder.glob("*.cmd")]
    ends = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if not starts:
        raise CostError(f"{folder}: no .cmd file marks the start of its run")
    return max(ends) - min(starts)


def label(relative):
    """Stage, bench and corner of a run folder's path below a configuration's folder."""
    parts = relative.parts
    stage = "spec"
    if parts and parts[0] == "faults":
        if len(parts) < 2:
            raise CostError(f"{relative}: a fault's run folder names no fault")
        stage, parts = f"fault {parts[1]}", parts[2:]
    if "spec" in parts:
        place = parts.index("spec")
        rest = parts[place + 1:]
        if not rest:
            raise CostError(f"{relative}: a spec run folder names no bench")
        return stage, rest[0], "/".join(rest[1:]) or "-"
    if not parts:
        raise CostError(f"{relative}: a run folder at the top of its configuration")
    return ("tools" if stage == "spec" else stage), "/".join(parts), "-"


def collect(runs):
    """Runs of every configuration's folder under runs, labelled by configuration, stage, bench and corner."""
    found = []
    for folder in run_folders(runs):
        relative = folder.relative_to(runs)
        config, below = relative.parts[0], Path(*relative.parts[1:])
        stage, bench, corner = label(below)
        found.append((config, Run(stage, bench, corner, folder_seconds(folder))))
    if not found:
        raise CostError(f"{runs}: no run folder, so no cost can be reported")
    return found


def bench_minutes(config_path):
    """Each bench's time-out in minutes, from a configuration."""
    path = Path(config_path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CostError(f"{path}: {error}") from None
    minutes = {}
    for bench in config.get("bench", []):
        if "name" not in bench:
            raise CostError(f"{path}: a bench without a name")
        minutes[bench["name"]] = float(bench.get("minutes", DEFAULT_MINUTES))
    return minutes


def report(found, minutes, osc_alone, reference=REFERENCE_OSC_S, out=sys.stdout):
    """Print the table and return the deck runs that, scaled, take more than half of their time-out."""
    if not osc_alone > 0:
        raise CostError(f"the osc deck's time alone must be positive, not {osc_alone}")
    scale = reference / osc_alone
    over = []
    print(f"osc deck at typical alone: {osc_alone:.1f} s here, {reference:.1f} s on the reference host, "
          f"scale {scale:.2f}", file=out)
    print(f"{'configuration':<15} {'stage':<28} {'bench':<16} {'corner':<32} {'s here':>8} "
          f"{'min scaled':>10} {'of limit':>8}", file=out)
    for config, run in sorted(found, key=lambda item: (item[0], item[1].stage != "spec", item[1].stage,
                                                       item[1].bench, item[1].corner)):
        scaled = run.seconds * scale / 60
        limit = minutes.get(config, {}).get(run.bench) if run.stage != "tools" else None
        share = f"{100 * scaled / limit:7.0f}%" if limit else "       -"
        if limit and scaled > limit / 2:
            over.append((config, run, scaled, limit))
            share += " over half"
        print(f"{config:<15} {run.stage:<28} {run.bench:<16} {run.corner:<32} {run.seconds:8.0f} "
              f"{scaled:10.1f} {share}", file=out)

    # sum by stage and bench
    totals = {}
    for config, run in found:
        key = (config, run.stage if run.stage == "spec" or run.stage == "tools" else "faults")
        totals[key] = totals.get(key, 0.0) + run.seconds
    for (config, stage), seconds in sorted(totals.items()):
        print(f"run time summed, {config} {stage}: {seconds / 60:.1f} min here", file=out)
    print(f"deck runs over half of their time-out when scaled: {len(over)}", file=out)
    return over


def main(argv=None):
    parser = argparse.ArgumentParser(description="CI cost by bench and corner from signoff's run folders")
    parser.add_argument("--runs", required=True, help="signoff's output folder, with one folder a configuration")
    parser.add_argument("--config", required=True, action="append",
                        help="a configuration whose benches' time-outs apply to the folder of its name")
    parser.add_argument("--osc-alone", required=True, type=float, help="seconds of the osc deck at typical, alone")
    parser.add_argument("--reference", type=float, default=REFERENCE_OSC_S,
                        help="seconds of the same deck on the reference host")
    args = parser.parse_args(argv)
    try:
        minutes = {Path(config).stem: bench_minutes(config) for config in args.config}
        report(collect(Path(args.runs)), minutes, args.osc_alone, args.reference)
    except CostError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
