"""Bit errors and wake-up time of the whole receiver, from a wrdata table.

The table holds time and the nodes drive (the pattern source ahead of the
1 kOhm pin resistor), dclk, dout and rdy, and pd for the wake bench.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pattern  # noqa: E402

LATENCY = 3          # bit n is sampled at the dclk rise that starts period n + 3
MIN_RUN = 8          # correct bits needed after the wake point


class TableError(ValueError):
    pass


def read_table(path, needed):
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise TableError(f"{path}:{number}: unreadable line")
            if len(values) != len(header):
                raise TableError(f"{path}:{number}: {len(values)} fields, {len(header)} names")
            rows.append(values)
    if len(rows) < 2:
        raise TableError(f"{path}: no data")
    data = np.array(rows)
    names = [name.lower() for name in header]
    table = {}
    for name in needed:
        keys = [name, f"v({name})"]
        found = [key for key in keys if key in names]
        if not found:
            raise TableError(f"{path}: column {name} missing")
        table[name] = data[:, names.index(found[0])]
    if np.any(np.diff(table["time"]) <= 0):
        raise TableError(f"{path}: time is not increasing")
    return table


def crossings(time, value, level, rising):
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(table, vdd, whole=True):
    """Start time and measured bit of every period sent on the pin.

    The pin carries the pattern once (whole) or, in the wake bench, the
    pattern repeated and cut off at the end of the record.
    """
    rises = crossings(table["time"], table["drive"], vdd / 2, True)
    falls = crossings(table["time"], table["drive"], vdd / 2, False)
    sent = pattern.periods()
    if whole and len(rises) != len(sent):
        raise TableError(f"{len(rises)} periods on the pin, the pattern has {len(sent)}")
    if len(rises) < LATENCY + MIN_RUN:
        raise TableError(f"only {len(rises)} periods on the pin")
    sent = (sent * (len(rises) // len(sent) + 1))[:len(rises)]
    period = np.median(np.diff(rises))
    bits = []
    for start in rises:
        after = falls[falls > start]
        if len(after) == 0:
            raise TableError("pin never falls after a rising edge")
        bits.append(int(after[0] - start > period / 2))
    complement = [1 - bit for bit in sent]
    if bits != sent and bits != complement:
        raise TableError("the pin does not carry the pattern or its complement")
    return rises, np.array(bits), period


def decisions(table, vdd, first, count, whole=True):
    """Decoded value of periods first .. first + count - 1 and their sampling times.

    A bit whose dclk rise is missing decodes as -1.
    """
    starts, sent, period = periods(table, vdd, whole)
    clock = crossings(table["time"], table["dclk"], vdd / 2, True)
    result = []
    for index in range(first, first + count):
        slot = index + LATENCY
        if slot >= len(starts):
            raise TableError(f"the record ends before bit {index} is sampled")
        near = clock[(clock > starts[slot] - period / 4) & (clock < starts[slot] + period / 2)]
        if len(near) == 0:
            result.append((index, sent[index], -1, starts[slot]))
            continue
        moment = near[0]
        level = np.interp(moment, table["time"], table["dout"])
        result.append((index, sent[index], int(level > vdd / 2), moment))
    return result


def errors(table, vdd):
    window = pattern.pattern_slice()
    return sum(1 for _, sent, got, _ in decisions(table, vdd, window.start, window.stop - window.start)
               if got != sent)


def wake(table, vdd):
    """Worst time from pd release to the first bit of the final run of correct bits.

    Each pd release opens a segment that ends at the next pd rise or the end of the
    record. A segment whose rdy never rises, that ends with fewer than MIN_RUN correct
    bits, or that has a wrong bit after rdy rose, has not woken: it counts as its whole
    length. Returns the worst time, each segment's time and the bits wrong after rdy.
    """
    time = table["time"]
    releases = crossings(time, table["pd"], vdd / 2, False)
    asserts = crossings(time, table["pd"], vdd / 2, True)
    if len(releases) == 0:
        raise TableError("pd is never released")
    starts, _, _ = periods(table, vdd, whole=False)
    ready = crossings(time, table["rdy"], vdd / 2, True)
    times = []
    late_errors = 0
    for release in releases:
        later = asserts[asserts > release]
        end = later[0] if len(later) else time[-1]
        slots = [index for index in range(len(starts) - LATENCY)
                 if release < starts[index + LATENCY] < end - 1e-9]
        if not slots:
            raise TableError("no bit is sampled after a release")
        bits = decisions(table, vdd, slots[0], len(slots), whole=False)
        ready_after = ready[(ready > release) & (ready < end)]
        moment_ready = ready_after[0] if len(ready_after) else None
        wrong_late = 0
        if moment_ready is not None:
            wrong_late = sum(1 for _, sent, got, moment in bits
                             if moment > moment_ready and got != sent)
        late_errors += wrong_late
        run = 0
        for _, sent, got, _ in reversed(bits):
            if got != sent:
                break
            run += 1
        if moment_ready is None or wrong_late or run < MIN_RUN:
            times.append(end - release)
        else:
            times.append(bits[len(bits) - run][3] - release)
    return max(times), times, late_errors


def show(table, vdd):
    window = pattern.pattern_slice()
    lines = ["bit  sent  decoded"]
    wrong = 0
    for index, sent, got, _ in decisions(table, vdd, window.start, window.stop - window.start):
        mark = "" if got == sent else "  error"
        wrong += got != sent
        lines.append(f"{index - window.start:3d}  {sent:4d}  {'-' if got < 0 else got:>7}{mark}")
    lines.append(f"{wrong} errors in {window.stop - window.start} bits")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2 or argv[1] not in ("rx", "show", "wake", "powerup"):
        sys.exit("usage: bitcheck.py rx|show|wake|powerup [TABLE ...] (default: in $SIGNOFF_DIR)")
    mode = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = argv[2:]
    if not paths:
        names = {"rx": ["rx"], "show": ["rx"], "powerup": ["powerup"],
                 "wake": ["wake_pattern", "wake_complement"]}[mode]
        paths = [os.path.join(folder, f"{name}.dat") for name in names]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        if mode in ("rx", "show"):
            table = read_table(paths[0], ["time", "drive", "dclk", "dout"])
            print(show(table, vdd) if mode == "show" else f"errors = {errors(table, vdd)}")
            return
        every = []
        late = 0
        for path in paths:
            table = read_table(path, ["time", "drive", "dclk", "dout", "rdy", "pd"])
            _, times, wrong = wake(table, vdd)
            every += times
            late += wrong
        for index, value in enumerate(every):
            print(f"wake_release{index + 1}_us = {value * 1e6:.4f}")
        print(f"errors_after_rdy = {late}")
        print(f"wake_us = {max(every) * 1e6:.4f}")
    except TableError as error:
        sys.exit(f"bitcheck: {error}")


if __name__ == "__main__":
    main(sys.argv)
