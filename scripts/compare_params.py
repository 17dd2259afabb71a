"""Compare the .param values of a committed generated file with a fresh one."""

import re
import sys

TOLERANCE = 0.01
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)(meg|[fpnumkg])?\s*$", re.IGNORECASE)


class CompareError(Exception):
    """A file that cannot be read as .param lines."""


def read_params(path):
    """Return the .param values of a SPICE include as floats."""
    values = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, start=1):
        if not line.lower().startswith(".param"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise CompareError(f"{path}:{number}: cannot read '{line.strip()}'")
        name, number_text, suffix = match.groups()
        try:
            value = float(number_text)
        except ValueError as error:
            raise CompareError(f"{path}:{number}: {error}") from error
        values[name.lower()] = value * SUFFIXES.get((suffix or "").lower(), 1.0)
    if not values:
        raise CompareError(f"{path}: no .param lines")
    return values


def differences(committed, fresh, tolerance=TOLERANCE):
    """Names whose values differ by more than tolerance, or that one side lacks."""
    found = []
    for name in sorted(set(committed) | set(fresh)):
        if name not in committed or name not in fresh:
            found.append(f"{name}: only in {'the fresh' if name in fresh else 'the committed'} file")
            continue
        old, new = committed[name], fresh[name]
        scale = max(abs(old), abs(new))
        if scale > 0 and abs(new - old) > tolerance * scale:
            found.append(f"{name}: committed {old:.6g}, fresh {new:.6g}")
    return found


def main(argv):
    if len(argv) != 3:
        print("usage: compare_params.py COMMITTED FRESH", file=sys.stderr)
        return 2
    try:
        found = differences(read_params(argv[1]), read_params(argv[2]))
    except CompareError as error:
        print(f"compare_params: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(f"compare_params: {line}")
    if found:
        print(f"compare_params: {argv[1]} is stale; run make mcr and commit it")
        return 1
    print(f"compare_params: {argv[1]} matches a fresh sizing within {TOLERANCE:.0%}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
