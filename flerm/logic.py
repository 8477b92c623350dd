"""Adds up the checks of the search logic's bench over its RTL and gate-level runs."""
import re
import sys

from flerm.reports import ReportError, read

FIGURES = ("failures", "unknown_after_reset")


def read_run(path):
    """The bench's figures and its failure messages, from one simulation log."""
    found, messages = {}, []
    for line in read(path, "no simulation log").splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match and match[1] in FIGURES:
            if match[1] in found:
                raise ReportError(f"{path}: {match[1]} printed twice")
            if not re.fullmatch(r"\d+", match[2]):
                raise ReportError(f"{path}: {match[1]} is not a count: {match[2]}")
            found[match[1]] = int(match[2])
        elif line.startswith(("FAIL", "UNKNOWN")):
            messages.append(line)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ReportError(f"{path}: the bench did not finish, no {', '.join(missing)}")
    return found, messages


def main(argv):
    if not argv:
        print("usage: python -m flerm.logic LABEL=LOG ...", file=sys.stderr)
        return 2
    totals = dict.fromkeys(FIGURES, 0)
    try:
        for argument in argv:
            label, _, path = argument.rpartition("=")
            found, messages = read_run(path)
            for message in messages:
                print(f"{label or path}: {message}")
            for name in FIGURES:
                totals[name] += found[name]
    except ReportError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {totals[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
