#!/usr/bin/env python3
"""Production trim of the POMBA reference: choose the TRIM code whose measured current is nearest 10 uA."""

import argparse
import csv
import math
import sys

CODES = range(16)
TARGET_UA = 10.0
TOLERANCE_PCT = 5.0

# readings outside this range are not a reference current in microamps (a sheet in amps or nanoamps, an open or a short)
PLAUSIBLE_UA = (2.0, 50.0)


class ReadingError(Exception):
    pass


def read(stream, name="readings"):
    """{code: current in uA} from a tester's CSV with the columns code and iref_ua."""
    rows = list(csv.reader(line for line in stream if line.strip() and not line.lstrip().startswith("#")))
    if not rows:
        raise ReadingError(f"{name}: no readings")
    header = [word.strip().lower() for word in rows[0]]
    if header != ["code", "iref_ua"]:
        raise ReadingError(f"{name}: the first line must be 'code,iref_ua', not {','.join(rows[0])!r}")
    readings = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 2:
            raise ReadingError(f"{name} line {number}: expected 'code,iref_ua', found {','.join(row)!r}")
        try:
            code = int(row[0].strip(), 0)
            current = float(row[1])
        except ValueError:
            raise ReadingError(f"{name} line {number}: unreadable reading {','.join(row)!r}") from None
        if code not in CODES:
            raise ReadingError(f"{name} line {number}: code {code} is outside 0 to 15")
        if not math.isfinite(current) or current <= 0:
            raise ReadingError(f"{name} line {number}: code {code} reads {row[1].strip()!r}, not a positive current")
        if code in readings:
            raise ReadingError(f"{name} line {number}: code {code} is read twice")
        readings[code] = current
    if missing := [code for code in CODES if code not in readings]:
        raise ReadingError(f"{name}: no reading for code {', '.join(map(str, missing))}")
    low, high = PLAUSIBLE_UA
    if outside := [code for code in CODES if not low <= readings[code] <= high]:
        raise ReadingError(f"{name}: code {outside[0]} reads {readings[outside[0]]:g} uA, outside the {low:g} to {high:g} uA "
                           "of a working reference")
    if falling := [code for code in CODES[1:] if readings[code] <= readings[code - 1]]:
        raise ReadingError(f"{name}: code {falling[0]} reads {readings[falling[0]]:g} uA, not above code {falling[0] - 1} "
                           f"at {readings[falling[0] - 1]:g} uA; the current must rise with the code")
    return readings


def error_pct(readings, code, target=TARGET_UA):
    return 100 * (readings[code] / target - 1)


def choose(readings, target=TARGET_UA, tolerance_pct=TOLERANCE_PCT):
    """The code nearest the target, as a share of it, and of two equally near the lower; a die that trim cannot bring within
    the tolerance is refused."""
    code = min(CODES, key=lambda code: (abs(readings[code] / target - 1), code))
    error = error_pct(readings, code, target)
    if abs(error) > tolerance_pct:
        raise ReadingError(f"the nearest code {code} reads {readings[code]:g} uA, {error:+.2f}% from {target:g} uA, "
                           f"beyond the {tolerance_pct:g}% that trim must reach")
    return code


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("readings", help="CSV file with columns code,iref_ua; - for standard input")
    parser.add_argument("--target", type=float, default=TARGET_UA, help="wanted current in uA")
    args = parser.parse_args(argv)
    try:
        if args.readings == "-":
            readings = read(sys.stdin, "standard input")
        else:
            with open(args.readings) as stream:
                readings = read(stream, args.readings)
        code = choose(readings, args.target)
    except (OSError, ReadingError) as error:
        print(f"trim: {error}; no code chosen", file=sys.stderr)
        return 2
    error = error_pct(readings, code, args.target)
    print(f"trim code {code} ({code:04b}): {readings[code]:.4g} uA, {error:+.2f}% from {args.target:g} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
