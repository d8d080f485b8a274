# =============================================================================
# summary.py  figures of the two controller benches from their logs
# =============================================================================
# Usage: python3 bench/logic/summary.py CONVERSION_LOG RESET_LOG
# Prints each bench's failure lines, then failures and unknown_outputs. Exits
# 1 with no figure when a log is missing, holds a simulator error or fatal,
# or lacks its summary line or holds it twice.

import re
import sys

BENCHES = (("conversion", "failures", "FAIL"), ("reset", "unknown_outputs", "UNKNOWN"))

# vvp reports an internal error such as "VVP ERROR: %cmp/u operand width
# mismatch" and runs on to exit 0, so such a line voids the run too.
ERROR = re.compile(r"^(FATAL|ERROR|VVP ERROR|Error|error)\b|: error:|Segmentation fault|core dumped")


class LogError(Exception):
    pass


# -----------------------------------------------------------------------------
# One log
# -----------------------------------------------------------------------------
def read_log(path, bench, figure, marker):
    """The figure of one bench log, with the lines that name its failures."""
    summary = re.compile(rf"^{figure} = (\d+)$")
    values, failures = [], []
    with open(path) as log:
        for number, line in enumerate(log, 1):
            line = line.rstrip("\n")
            if ERROR.search(line):
                raise LogError(f"{bench} bench: simulator error at {path} line {number}")
            match = summary.match(line)
            if match:
                values.append(int(match.group(1)))
            elif line.startswith(figure):
                raise LogError(f"{bench} bench: summary line not understood at {path} line {number}")
            elif line.startswith(marker):
                failures.append(line)
    if len(values) != 1:
        raise LogError(f"{bench} bench: {len(values)} summary lines in {path}, not one")
    if values[0] == 0 and failures:
        raise LogError(f"{bench} bench: {len(failures)} failure lines under a count of 0")
    if values[0] > 0 and not failures:
        raise LogError(f"{bench} bench: a count of {values[0]} with no failure line")
    return values[0], failures


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main(arguments):
    if len(arguments) != len(BENCHES):
        print("usage: summary.py CONVERSION_LOG RESET_LOG", file=sys.stderr)
        return 1
    figures = []
    try:
        for path, (bench, figure, marker) in zip(arguments, BENCHES):
            value, failures = read_log(path, bench, figure, marker)
            figures.append((figure, value, failures))
    except (OSError, UnicodeDecodeError, LogError) as error:
        print(f"logic: {error}")
        return 1
    for _, _, failures in figures:
        for line in failures:
            print(line)
    for figure, value, _ in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
