"""Bands bench in two processes."""

import re
import subprocess
import sys
from pathlib import Path

from kolclapp import measure, post
from kolclapp.trim import bench_environment

# Each part is one ngspice run of the deck's loop over these bands. Bands 7 and 8 share a run, so
# that the overlap compares readings of one process; each run holds 30 of the 60 transients.
PARTS = ((0, 15), (7, 8))
DECK = Path(__file__).resolve().parent.parent / "benches" / "bands.sp"
LOOP = re.compile(r"^(\s*foreach code)((?:\s+\d+)+)\s*$", re.M)


class BandsError(RuntimeError):
    """A deck that cannot be split or a run that failed."""


def part_deck(text, header, netlist, benches, codes):
    """The bench deck for some bands: its loop cut to those codes, with the kit and cells included."""
    loops = LOOP.findall(text)
    if len(loops) != 1:
        raise BandsError(f"{DECK}: one 'foreach code' loop expected, {len(loops)} found")
    listed = [int(word) for word in loops[0][1].split()]
    if sorted(listed) != sorted(code for part in PARTS for code in part):
        raise BandsError(f"{DECK}: the loop lists bands {listed}, the parts {PARTS}")
    lines = text.splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            line = f".include {(benches / words[1]).resolve()}"
        body.append(line)
    deck = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"
    return LOOP.sub(lambda found: found.group(1) + "".join(f" {code}" for code in codes), deck)


def run_parts(folder, header, netlist):
    """Start every part at once and wait for all; raise on any failure."""
    text = DECK.read_text()
    running = []
    for index, codes in enumerate(PARTS):
        name = f"bands_part{index}"
        (folder / f"{name}.sp").write_text(part_deck(text, header, netlist, DECK.parent, codes))
        log = open(folder / f"{name}.log", "w")
        print(f"part {index}: bands {', '.join(map(str, codes))}", flush=True)
        running.append((name, log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                                    stderr=subprocess.STDOUT)))
    failed = []
    for name, log, process in running:
        code = process.wait()
        log.close()
        text = (folder / f"{name}.log").read_text(errors="replace")
        if code != 0 or re.search(r"^\s*error", text, re.M | re.I):
            failed.append(f"{name} (exit {code}; see {name}.log)")
        elif re.search(r"^\s*Warning: source stepping failed", text, re.M):
            failed.append(f"{name} (an operating point did not converge; see {name}.log)")
        else:
            print(f"{name} done", flush=True)
    if failed:
        raise BandsError(f"ngspice failed in {', '.join(failed)}")


def main():
    given = bench_environment()
    if given is None:
        return 2
    header, netlist, folder, _, vdd = given
    try:
        run_parts(Path(folder), header, netlist)
        post.bands(Path(folder), vdd)
    except (BandsError, measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
