# ----------------------------------------------------------------------
# antenna.py    Worst antenna ratio of a drawn stage
# ----------------------------------------------------------------------
# python3 -m chirlev.antenna STAGE CHECK_LOG DEBUG_LOG SCALE
#
# Reads the logs of layout/antenna.tcl. The check log must show both
# runs of antennacheck finished and no violation under the kit's rules.
# The debug log holds every gate above SCALE of its limit, from the run
# under scaled rules, and the worst of them is printed as a share of the
# kit's limit.

import re
import sys
from pathlib import Path

CELL     = re.compile(r"Cell: (\S+)$")
PLANE    = re.compile(r"Antenna violation detected at plane (.+)$")
RATIO    = re.compile(r"Effective antenna ratio (\S+) > limit (\S+)$")
FINISHED = "antennacheck finished."


class AntennaError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"{path.name} is missing")
    return path.read_text(errors="replace").splitlines()


def check_runs(stage, lines):
    finished = sum(line.strip() == FINISHED for line in lines)
    if finished != 2:
        raise AntennaError(f"the check log shows {finished} finished runs of antennacheck, not 2")
    verdict = re.compile(rf"{re.escape(stage)}: (\d+) antenna violations under the kit's rules$")
    counts = [int(found[1]) for found in map(verdict.match, lines) if found]
    if len(counts) != 1:
        raise AntennaError(f"the check log gives no count of violations for {stage}")
    if counts[0]:
        raise AntennaError(f"{stage} has {counts[0]} antenna violations under the kit's rules")


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise AntennaError(f"'{line}' does not hold a number where the ratio stands") from None
    if not value > 0:
        raise AntennaError(f"'{line}' holds a ratio or limit that is not above 0")
    return value


# Returns (share of the kit's limit, cell, plane) of every flagged gate
def flagged_gates(lines, scale):
    gates, cell, plane = [], "", ""
    for line in (line.strip() for line in lines):
        if found := CELL.match(line):
            cell = found[1]
        elif found := PLANE.match(line):
            plane = found[1]
        elif line.startswith("Effective antenna ratio"):
            found = RATIO.match(line)
            if not found or not plane:
                raise AntennaError(f"'{line[:80]}' cannot be read as a gate's ratio")
            ratio, limit = number(found[1], line), number(found[2], line)
            gates.append((ratio / limit * scale, cell or "an unnamed cell", plane))
            cell, plane = "", ""
    return gates


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 4:
            raise AntennaError("usage: python3 -m chirlev.antenna STAGE CHECK_LOG DEBUG_LOG SCALE")
        stage, check_log, debug_log, scale = argv
        try:
            scale = float(scale)
        except ValueError:
            raise AntennaError(f"the scale '{scale}' is not a number") from None
        if not 0 < scale < 1:
            raise AntennaError(f"the scale {scale} is not between 0 and 1")

        check_runs(stage, read_text(check_log))
        gates = flagged_gates(read_text(debug_log), scale)
    except AntennaError as error:
        print(f"chirlev.antenna: {error}", file=sys.stderr)
        return 1

    if not gates:
        print(f"{stage} antenna: every gate under {scale:.1%} of its limit")
    else:
        share, cell, plane = max(gates)
        print(f"{stage} antenna: worst gate in {cell} at {plane}, {share:.1%} of its limit, "
              f"{len(gates)} gate checks above {scale:.1%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
