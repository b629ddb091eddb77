# ----------------------------------------------------------------------
# fingers.py    Parallel fingers of an extracted cell joined
# ----------------------------------------------------------------------
# python3 -m chirlev.fingers EXTRACTED JOINED
#
# Fingers of one transistor with the same four nets, model, width and
# length become one device with m and mult both set to their count. The
# kit scales a mismatch draw by 1/sqrt(l w mult) and the copies made by
# m share one draw, so the joined device draws the spread of its fingers'
# mean. Each junction area and perimeter is summed on its own net and
# shared out again, so every net keeps its junction capacitance.

import re
import sys
from pathlib import Path

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
DEVICE     = re.compile(r"sky130_fd_pr__\w+$")
JUNCTION   = ("ad", "as", "pd", "ps")
NUMBER     = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SCALE      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
              "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class FingerError(Exception):
    pass


# SPICE numbers carry a scale letter, as Magic writes them (3.53008k)
def spice_number(text):
    found = NUMBER.match(text)
    if not found:
        raise ValueError(text)
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)


# ----------------------------------------------------------------------
# Netlist lines
# ----------------------------------------------------------------------
class Transistor:
    def __init__(self, line):
        words = line.split()
        if len(words) < 6 or not TRANSISTOR.match(words[5]):
            raise FingerError(f"'{line[:80]}' is not a transistor with four nets")
        self.line = line
        self.name = words[0]
        self.drain, self.gate, self.source, self.body = words[1:5]
        self.model = words[5]
        self.parameters = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if not equals or key in self.parameters:
                raise FingerError(f"'{line[:80]}' holds '{word}', which is not one parameter")
            self.parameters[key] = value
        if "m" in self.parameters or "mult" in self.parameters:
            raise FingerError(f"'{line[:80]}' is already a multiple device")
        for key in ("w", "l") + JUNCTION:
            if key not in self.parameters:
                raise FingerError(f"'{line[:80]}' gives no {key}")
            try:
                spice_number(self.parameters[key])
            except ValueError:
                raise FingerError(f"'{line[:80]}' gives {key} as '{self.parameters[key]}'") from None

    # Drain and source are interchangeable, so they enter sorted.
    def group(self):
        sides = tuple(sorted((self.drain, self.source)))
        shape = tuple(sorted((key, value) for key, value in self.parameters.items() if key not in JUNCTION))
        return sides, self.gate, self.body, self.model, shape

    def junction(self, net):
        area, perimeter = 0.0, 0.0
        if self.drain == net:
            area += spice_number(self.parameters["ad"])
            perimeter += spice_number(self.parameters["pd"])
        if self.source == net:
            area += spice_number(self.parameters["as"])
            perimeter += spice_number(self.parameters["ps"])
        return area, perimeter


def joined_line(fingers):
    first = fingers[0]
    if len(fingers) == 1:
        return first.line
    count = len(fingers)

    drain = [sum(value) for value in zip(*(finger.junction(first.drain) for finger in fingers))]
    source = [sum(value) for value in zip(*(finger.junction(first.source) for finger in fingers))]

    # A finger with drain and source on one net carries both junctions
    # there, so each side takes half.
    if first.drain == first.source:
        drain = source = [value / 2 for value in drain]

    parameters = dict(first.parameters)
    parameters["ad"], parameters["pd"] = (f"{value / count:.6g}" for value in drain)
    parameters["as"], parameters["ps"] = (f"{value / count:.6g}" for value in source)
    parameters["m"] = parameters["mult"] = str(count)
    words = [first.name, first.drain, first.gate, first.source, first.body, first.model]
    return " ".join(words + [f"{key}={value}" for key, value in parameters.items()])


# ----------------------------------------------------------------------
# Whole netlist
# ----------------------------------------------------------------------
def join(lines):
    heads = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [line for line in lines if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1:
        raise FingerError(f"the netlist holds {len(heads)} subcircuits and {len(ends)} ends, not one of each")

    continued = [line for line in lines if line.startswith("+")]
    if continued:
        raise FingerError(f"'{continued[0][:80]}' continues a line, which Magic's netlist does not hold")

    others, groups = [], {}
    for line in lines[heads[0] + 1:]:
        words = line.split()
        if not line.startswith(("X", "x")):
            others.append(line)
        elif any(TRANSISTOR.match(word) for word in words[1:7]):
            finger = Transistor(line)
            groups.setdefault(finger.group(), []).append(finger)
        elif any(DEVICE.match(word) for word in words):
            others.append(line)
        else:
            raise FingerError(f"'{line[:80]}' names no device of the kit")

    # The joined transistors follow the subcircuit's first line.
    joined = [joined_line(fingers) for fingers in groups.values()]
    return lines[:heads[0] + 1] + joined + others, groups


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 2:
            raise FingerError("usage: python3 -m chirlev.fingers EXTRACTED JOINED")
        source, target = map(Path, argv)
        if not source.is_file():
            raise FingerError(f"{source} is missing")
        lines, groups = join(source.read_text().splitlines())
        if not groups:
            raise FingerError(f"{source} holds no transistor")
    except FingerError as error:
        print(f"chirlev.fingers: {error}", file=sys.stderr)
        return 1

    header = f"* Written by chirlev.fingers from {source.name}, parallel fingers joined. Do not edit."
    target.write_text("\n".join([header] + lines) + "\n")
    fingers = sum(len(group) for group in groups.values())
    print(f"{target.name}: {fingers} fingers joined into {len(groups)} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
