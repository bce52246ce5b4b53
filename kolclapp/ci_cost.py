"""CI cost by bench and corner."""

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

# The osc deck at typical, alone, on the host where CI first timed out
REFERENCE_OSC_S = 42.3
# The commit whose osc deck took REFERENCE_OSC_S there
REFERENCE_COMMIT = "6b5dc98"
# Cells whose definitions the osc run folder holds as text, and files that must equal the reference's
SCHEMATIC_CELLS = ("kolclapp_bias", "kolclapp_buf", "kolclapp_det", "kolclapp", "coil", "tspc_div2")
FIXED_FILES = ("benches/osc.sp", "benches/fixture.spice", "cells/kolclapp_core.spice", "cells/kolclapp_bank.spice",
               "layout", "kolclapp/pex.py")
# Bench label of a fault's own folder, whose logs span the whole fault; left out of the sums
WHOLE_FAULT = "(whole fault)"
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
        if parts and parts[0] == "run":
            parts = parts[1:]
        if not parts:
            # signoff's own folder of one fault: its patch and its run of every bench that the fault names
            return stage, WHOLE_FAULT, "-"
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
    print(f"osc deck of commit {REFERENCE_COMMIT} at typical alone: {osc_alone:.1f} s here, {reference:.1f} s on the "
          f"host where CI first timed out, scale {scale:.2f}", file=out)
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
        if run.bench == WHOLE_FAULT:
            continue
        key = (config, run.stage if run.stage == "spec" or run.stage == "tools" else "faults")
        totals[key] = totals.get(key, 0.0) + run.seconds
    for (config, stage), seconds in sorted(totals.items()):
        print(f"run time summed, {config} {stage}: {seconds / 60:.1f} min here", file=out)
    print(f"deck runs over half of their time-out when scaled: {len(over)}", file=out)
    return over


def git(*words, cwd=None):
    done = subprocess.run(["git", *words], capture_output=True, text=True, cwd=cwd)
    if done.returncode != 0:
        raise CostError(f"git {' '.join(words)}: {done.stderr.strip() or 'failed'}")
    return done.stdout


def reference_deck(run, out, commit=REFERENCE_COMMIT, root=None):
    """The osc run folder with every schematic cell as it was at the reference commit.

    The deck that the reference time was measured on is then timed on this
    host, so that the scale is a ratio of two hosts on one deck. The drawn
    blocks come from the extraction in the run folder, so their sources must
    equal the reference's.
    """
    run, out = Path(run), Path(out)
    changed = [path for path in FIXED_FILES if git("diff", "--name-only", commit, "--", path, cwd=root).strip()]
    if changed:
        raise CostError(f"{', '.join(changed)} changed since {commit}, so its osc deck cannot be rebuilt")
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    texts = {name: (run / name).read_text() for name in ("run.sp", "cells.spice")}
    for cell in SCHEMATIC_CELLS:
        source = git("show", f"{commit}:cells/{cell}.spice", cwd=root)
        found = re.search(rf"(?ms)^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*", source)
        if not found:
            raise CostError(f"cells/{cell}.spice at {commit} holds no subcircuit {cell}")
        pattern = re.compile(rf"(?ms)^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*")
        hits = {name: len(pattern.findall(text)) for name, text in texts.items()}
        if sum(hits.values()) != 1:
            raise CostError(f"{run}: {sum(hits.values())} definitions of {cell}, one expected")
        for name, count in hits.items():
            if count:
                texts[name] = pattern.sub(lambda _: found.group(0), texts[name])
    for name, text in texts.items():
        (out / name).write_text(text)
    return out


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    if argv and argv[0] == "reference":
        parser = argparse.ArgumentParser(description="the osc deck of the reference commit, in a folder of its own")
        parser.add_argument("command")
        parser.add_argument("--run", required=True, help="the osc deck's run folder at typical")
        parser.add_argument("--out", required=True)
        args = parser.parse_args(argv)
        try:
            print(f"reference deck (osc at commit {REFERENCE_COMMIT}) in {reference_deck(args.run, args.out)}")
        except (CostError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0

    parser = argparse.ArgumentParser(description="CI cost by bench and corner from signoff's run folders")
    parser.add_argument("--runs", required=True, help="signoff's output folder, with one folder a configuration")
    parser.add_argument("--config", required=True, action="append",
                        help="a configuration whose benches' time-outs apply to the folder of its name")
    parser.add_argument("--osc-alone", required=True, type=float, help="seconds of the reference commit's osc deck at typical, alone on this host")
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
