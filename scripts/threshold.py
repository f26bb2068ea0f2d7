"""Decision threshold of slice b from the successive-approximation run.

The table holds time, sample_n (the source of smp_b, low while slice b's
sampling switch is on) and q (slice b's latch). Every fall of sample_n starts
a period of slice b. The first is a warm-up bit, the last only marks the read
of the step before it, and each one between is a step: its duty is the time
sample_n stays low over the period, and its decision is q read 3 ns before the
next period of b starts.
"""

import os
import sys

import numpy as np

READ_BEFORE = 3e-9
MIN_STEPS = 4
MAX_BRACKET = 0.0011      # the last move of the search is 0.1 % of the period
MIN_SWING = 0.25          # q must be this share of the supply away from mid-rail


class StaircaseError(ValueError):
    pass


def read_table(path):
    if not os.path.isfile(path):
        raise StaircaseError(f"{path}: no such file")
    with open(path) as handle:
        header = [name.lower() for name in handle.readline().split()]
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise StaircaseError(f"{path}:{number}: unreadable line")
            if len(values) != len(header):
                raise StaircaseError(f"{path}:{number}: {len(values)} fields, {len(header)} names")
            rows.append(values)
    if len(rows) < 2:
        raise StaircaseError(f"{path}: no data")
    data = np.array(rows)
    table = {}
    for name in ("time", "sample_n", "q"):
        if name not in header:
            raise StaircaseError(f"{path}: column {name} missing")
        table[name] = data[:, header.index(name)]
    if np.any(np.diff(table["time"]) <= 0):
        raise StaircaseError(f"{path}: time is not increasing")
    return table


def crossings(time, value, level, rising):
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def steps(table, vdd):
    """Duty and decision (0 or 1) of every step, in the order they ran."""
    time = table["time"]
    starts = crossings(time, table["sample_n"], vdd / 2, False)
    ends = crossings(time, table["sample_n"], vdd / 2, True)
    if len(starts) < MIN_STEPS + 2:
        raise StaircaseError(f"only {len(starts)} periods of slice b")
    result = []
    for index in range(1, len(starts) - 1):
        start, following = starts[index], starts[index + 1]
        period = (following - start) / 2
        end = ends[(ends > start) & (ends < following)]
        if len(end) != 1:
            raise StaircaseError(f"step {index}: {len(end)} ends of the sampling time")
        level = np.interp(following - READ_BEFORE, time, table["q"])
        if abs(level - vdd / 2) < MIN_SWING * vdd:
            raise StaircaseError(f"step {index}: q at {level:.3f} V is undecided")
        result.append(((end[0] - start) / period, int(level > vdd / 2)))
    return result


def threshold(decided):
    """Middle of the tightest bracket, in duty.

    Every duty decided one must lie above every duty decided zero, and the
    two nearest must be at most MAX_BRACKET apart.
    """
    zeros = [duty for duty, bit in decided if bit == 0]
    ones = [duty for duty, bit in decided if bit == 1]
    if not zeros or not ones:
        raise StaircaseError("no bracket: every step decided "
                             f"{'one' if ones else 'zero'}, so the threshold is outside the range")
    low, high = max(zeros), min(ones)
    if low >= high:
        raise StaircaseError(f"a zero at duty {low:.5f} lies above a one at {high:.5f}")
    if high - low > MAX_BRACKET:
        raise StaircaseError(f"bracket {low:.5f} to {high:.5f} is wider than {MAX_BRACKET}")
    return (low + high) / 2


def main(argv):
    if len(argv) > 2:
        sys.exit("usage: threshold.py [TABLE] (default: threshold.dat in $SIGNOFF_DIR)")
    path = argv[1] if len(argv) == 2 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "threshold.dat")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        value = threshold(steps(read_table(path), vdd))
    except StaircaseError as error:
        sys.exit(f"threshold: {error}")
    print(f"threshold_pct = {(value - 0.5) * 100:.4f}")


if __name__ == "__main__":
    main(sys.argv)
