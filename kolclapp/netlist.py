"""Device lines of a SPICE subcircuit."""

from pathlib import Path


class NetlistError(ValueError):
    """A netlist that cannot give the asked devices."""


def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def instances(path, subckt):
    """(name, nets, model) of every device in one subcircuit, in file order.

    A subcircuit instance's nets are its tokens before the model name, which
    is the last token without '='. Two-terminal R, C and L lines give their
    first two tokens and no model.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    found, inside, result = False, False, []
    for line in logical_lines(path.read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            found |= inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith("."):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if head[0] == "x":
            if len(plain) < 2:
                raise NetlistError(f"{path}: instance without nets or model: {line!r}")
            result.append((words[0], plain[:-1], plain[-1]))
        elif head[0] in "rcl":
            if len(plain) < 3:
                raise NetlistError(f"{path}: two-terminal device without a value: {line!r}")
            result.append((words[0], plain[:2], None))
        else:
            raise NetlistError(f"{path}: device kind {words[0][0]!r} is not read: {line!r}")
    if not found:
        raise NetlistError(f"{path}: no subcircuit {subckt}")
    if not result:
        raise NetlistError(f"{path}: subcircuit {subckt} holds no devices")
    return result


def devices(path, subckt):
    """(name, nets) of every device in one subcircuit, in file order."""
    return [(name, nets) for name, nets, _ in instances(path, subckt)]
