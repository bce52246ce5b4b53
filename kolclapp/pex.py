"""Fold an extracted netlist's fingers back into the schematic's slices.

Magic extracts one transistor a finger. The kit's models give every instance
fixed body resistors, so a netlist of fingers has many times the body
conductance of the slices that the schematic draws, and it simulates two to
three times slower. Each set of parallel fingers (same nets, model and
length) becomes as many instances as the schematic has of it, with the
fingers shared out in order. Every capacitor, resistor and other line is
kept as it is.

    python3 -m kolclapp.pex EXTRACTED SCHEMATIC CELL OUT
"""

import re
import sys
from pathlib import Path

from kolclapp import netlist

SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
JUNCTIONS = ("ad", "as", "pd", "ps")


class PexError(ValueError):
    """An extraction that cannot be folded onto its schematic."""


def number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf]?)", text.strip().lower())
    if not found:
        raise PexError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALE[found.group(2)]


def transistor(words):
    """(nets, model, parameters) of a MOS instance line, or None for another line."""
    if not words or words[0][0] not in "xX":
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) != 5 or "fet" not in plain[-1]:
        return None
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return plain[:4], plain[-1], {key.lower(): value for key, value in parameters.items()}


def key(nets, model, length):
    drain, gate, source, body = nets
    return tuple(sorted((drain, source))), gate, body, model, round(length, 4)


def slices(schematic, cell):
    """{parallel set: [widths of the schematic's instances]}."""
    found, inside = {}, False
    for line in netlist.logical_lines(Path(schematic).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
        parsed = transistor(words) if inside else None
        if parsed:
            nets, model, parameters = parsed
            found.setdefault(key(nets, model, number(parameters["l"])), []).append(number(parameters["w"]))
    if not found:
        raise PexError(f"{schematic}: no transistors in {cell}")
    return found


def fold(extracted_text, targets):
    """The extracted netlist's text with its fingers folded onto targets."""
    fingers, order, kept = {}, [], []
    for line in extracted_text.splitlines():
        parsed = transistor(line.split())
        if not parsed:
            kept.append(line)
            continue
        nets, model, parameters = parsed
        group = key(nets, model, number(parameters["l"]))
        if group not in fingers:
            order.append(group)
        fingers.setdefault(group, []).append((nets, parameters))
    ends = [index for index, line in enumerate(kept) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise PexError("the extracted netlist must hold exactly one subcircuit")
    folded = []
    for group in order:
        if group not in targets:
            raise PexError(f"extracted transistors {group} have no match in the schematic")
        widths, found = targets[group], fingers[group]
        total = sum(number(parameters["w"]) * 1.0 for _, parameters in found)
        if abs(total - sum(widths)) > 1e-3 * sum(widths):
            raise PexError(f"{group}: {total:g} um of fingers against {sum(widths):g} um in the schematic")
        junction = {name: sum(number(parameters.get(name, "0")) for _, parameters in found) for name in JUNCTIONS}
        queue = list(found)
        for width in widths:
            taken, share = [], 0.0
            while queue and share < width - 1e-6:
                nets, parameters = queue.pop(0)
                taken.append(parameters)
                share += number(parameters["w"])
            if abs(share - width) > 1e-6 * width:
                raise PexError(f"{group}: fingers do not divide into slices of {width:g} um")
            nets = found[0][0]
            fraction = width / total
            values = " ".join(f"{name}={junction[name] * fraction:.6g}" for name in JUNCTIONS)
            folded.append(f"Xslice{len(folded)} {' '.join(nets)} {group[3]} w={width:.6g} l={taken[0]['l']} "
                          f"nf={len(taken)} {values}")
    return "\n".join(kept[:ends[0]] + folded + kept[ends[0]:]) + "\n"


def main(argv):
    if len(argv) != 5:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    extracted, schematic, cell, out = argv[1:]
    try:
        text = Path(extracted).read_text()
        result = fold(text, slices(schematic, cell))
    except (OSError, PexError, netlist.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(result)
    print(f"{out}: fingers folded onto the slices of {schematic}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
