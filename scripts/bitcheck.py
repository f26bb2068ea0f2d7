"""Bit errors and wake-up time of the whole receiver, from a wrdata table.

The table holds time and the nodes drive (the pattern source ahead of the
1 kOhm pin resistor), dclk, dout and rdy. The rx table adds C1 of both slices
(c1a, c1b), the wake and powerup tables pd, and the wake tables the pin itself.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pattern  # noqa: E402

LATENCY = 3          # bit n is sampled at the dclk rise that starts period n + 3
MIN_RUN = 8          # correct bits needed after the wake point
WAKE_LIMIT = 3e-6    # a case that has not woken must read above the wake row's limit
MIN_SLEEP = 0.5e-6   # pd high at least this long before each release
EDGE_WINDOW = 1e-9
HOLD_READ = 20e-9    # C1 is read this long after the rising edge that ends its integration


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


def periods(table, vdd, sent, whole=True):
    """Start time and measured bit of every period sent on the pin.

    The pin carries the stream sent once (whole) or, in the wake benches, cut
    off at the end of the record.
    """
    rises = crossings(table["time"], table["drive"], vdd / 2, True)
    falls = crossings(table["time"], table["drive"], vdd / 2, False)
    if not whole and len(rises) and not np.any(falls > rises[-1]):
        rises = rises[:-1]
    if whole and len(rises) != len(sent):
        raise TableError(f"{len(rises)} periods on the pin, the pattern has {len(sent)}")
    if len(rises) < LATENCY + MIN_RUN:
        raise TableError(f"only {len(rises)} periods on the pin")
    if len(rises) > len(sent):
        raise TableError(f"{len(rises)} periods on the pin, more than the {len(sent)} sent")
    sent = sent[:len(rises)]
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


def decisions(table, vdd, sent, first, count, whole=True):
    """Decoded value of periods first .. first + count - 1 and their sampling times.

    A bit whose dclk rise is missing decodes as -1.
    """
    starts, sent, period = periods(table, vdd, sent, whole)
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
    return sum(1 for _, sent, got, _ in decisions(table, vdd, pattern.periods(), window.start,
                                                    window.stop - window.start)
               if got != sent)


def c1_end(table, vdd):
    """Lowest and highest C1 end voltage over the periods that end after rdy rises.

    A slice holds C1 at its end voltage while it compares, through the high
    time of the next period, while the other slice's C1 starts from zero. So
    the higher of the two, read HOLD_READ after each rising edge, is the end
    voltage of the period that the edge closed.
    """
    time = table["time"]
    ready = crossings(time, table["rdy"], vdd / 2, True)
    if len(ready) == 0:
        raise TableError("rdy never rises")
    reads = crossings(time, table["drive"], vdd / 2, True) + HOLD_READ
    reads = reads[(reads > ready[0]) & (reads < time[-1])]
    if len(reads) < 2:
        raise TableError("fewer than two periods end after rdy rises")
    held = np.maximum(np.interp(reads, time, table["c1a"]), np.interp(reads, time, table["c1b"]))
    return held.min(), held.max()


def sampled(table, vdd, sent, begin, end):
    """Decisions on every bit sampled between begin and end."""
    starts, _, _ = periods(table, vdd, sent, whole=False)
    slots = [index for index in range(len(starts) - LATENCY)
             if begin < starts[index + LATENCY] < end - 1e-9]
    if not slots:
        raise TableError("no bit is sampled after a release")
    return decisions(table, vdd, sent, slots[0], len(slots), whole=False)


def ready_from(table, vdd, begin, end):
    """First moment in begin .. end at which rdy is high, or None."""
    time = table["time"]
    if np.interp(begin, time, table["rdy"]) > vdd / 2:
        return begin
    rises = crossings(time, table["rdy"], vdd / 2, True)
    rises = rises[(rises > begin) & (rises < end)]
    return rises[0] if len(rises) else None


def judge(bits, ready, release, end):
    """Wake time of one case and its bits wrong after rdy.

    The wake point is the first bit of the final run of correct bits sampled
    after the release. A case whose rdy never rises, that has a wrong bit after
    rdy, or whose final run is shorter than MIN_RUN has not woken: it counts as
    its whole length.
    """
    wrong_late = 0
    if ready is not None:
        wrong_late = sum(1 for _, sent, got, moment in bits if moment > ready and got != sent)
    after = [bit for bit in bits if bit[3] > release]
    run = 0
    for _, sent, got, _ in reversed(after):
        if got != sent:
            break
        run += 1
    if ready is None or wrong_late or run < MIN_RUN:
        return end - release, wrong_late
    return after[len(after) - run][3] - release, wrong_late


def wake(table, vdd, sent=None):
    """Worst time from pd release to the first bit of the final run of correct bits.

    Each pd release opens a case that ends at the next pd rise or the end of
    the record. Returns the worst time, each case's time and the bits wrong
    after rdy.
    """
    sent = pattern.wake_periods() if sent is None else sent
    time = table["time"]
    releases = crossings(time, table["pd"], vdd / 2, False)
    asserts = crossings(time, table["pd"], vdd / 2, True)
    if len(releases) == 0:
        raise TableError("pd is never released")
    times = []
    late_errors = 0
    for release in releases:
        earlier = asserts[asserts < release]
        asleep = release - (earlier[-1] if len(earlier) else time[0])
        if asleep < MIN_SLEEP:
            raise TableError(f"pd high for only {asleep * 1e6:.3f} us before a release")
        later = asserts[asserts > release]
        end = later[0] if len(later) else time[-1]
        if end - release <= WAKE_LIMIT:
            raise TableError(f"a case lasts only {(end - release) * 1e6:.3f} us after its release")
        bits = sampled(table, vdd, sent, release, end)
        value, wrong_late = judge(bits, ready_from(table, vdd, release, end), release, end)
        times.append(value)
        late_errors += wrong_late
    return max(times), times, late_errors


def polarity(table, vdd, sent=None):
    """Whether the pin carries the wake stream as sent ("pattern") or inverted ("complement")."""
    sent = pattern.wake_periods() if sent is None else sent
    _, bits, _ = periods(table, vdd, sent, whole=False)
    return "pattern" if list(bits) == sent[:len(bits)] else "complement"


def release_kinds(table, vdd):
    """Pin state at each pd release: low, high, or edge (a pin edge close after it)."""
    time = table["time"]
    edges = np.concatenate([crossings(time, table["pin"], vdd / 2, True),
                            crossings(time, table["pin"], vdd / 2, False)])
    kinds = []
    for release in crossings(time, table["pd"], vdd / 2, False):
        if np.any((edges > release - EDGE_WINDOW / 2) & (edges < release + EDGE_WINDOW)):
            kinds.append("edge")
        elif np.interp(release, time, table["pin"]) > vdd / 2:
            kinds.append("high")
        else:
            kinds.append("low")
    return kinds


def powerup(table, vdd, sent=None):
    """Time from the supply reaching 90 % to the first bit of the final run of correct bits.

    The pd column stands for the supply below 90 %. Bits wrong after rdy count
    from the first rdy, which can come before the 90 % point.
    """
    sent = pattern.periods() if sent is None else sent
    time = table["time"]
    releases = crossings(time, table["pd"], vdd / 2, False)
    if len(releases) != 1 or np.any(crossings(time, table["pd"], vdd / 2, True) > releases[0]):
        raise TableError("the supply does not pass 90 % exactly once")
    release, end = releases[0], time[-1]
    if end - release <= WAKE_LIMIT:
        raise TableError(f"the record lasts only {(end - release) * 1e6:.3f} us after the supply reaches 90 %")
    bits = sampled(table, vdd, sent, time[0], end)
    return judge(bits, ready_from(table, vdd, time[0], end), release, end)


def show(table, vdd):
    window = pattern.pattern_slice()
    lines = ["bit  sent  decoded"]
    wrong = 0
    for index, sent, got, _ in decisions(table, vdd, pattern.periods(), window.start,
                                         window.stop - window.start):
        mark = "" if got == sent else "  error"
        wrong += got != sent
        lines.append(f"{index - window.start:3d}  {sent:4d}  {'-' if got < 0 else got:>7}{mark}")
    lines.append(f"{wrong} errors in {window.stop - window.start} bits")
    return "\n".join(lines)


KINDS = ("low", "high", "edge")
STREAMS = ("pattern", "complement")


def releases_named(text):
    """Stream and release kinds from a word such as complement:low,edge,high."""
    stream, _, kinds = text.partition(":")
    kinds = kinds.split(",") if kinds else []
    if stream not in STREAMS or not kinds or any(kind not in KINDS for kind in kinds):
        raise TableError(f"'{text}' names no stream and releases, as in complement:low,edge,high")
    return stream, kinds


def check_releases(table, vdd, stream, kinds):
    """The table must carry the named stream, released exactly as named."""
    found = polarity(table, vdd)
    if found != stream:
        raise TableError(f"the pin carries the {found}, not the {stream}")
    released = release_kinds(table, vdd)
    if released != kinds:
        raise TableError(f"the {stream} is released with the pin {', '.join(released) or 'never'}; "
                         f"{', '.join(kinds)} expected")


def main(argv):
    if len(argv) < 2 or argv[1] not in ("rx", "show", "wake", "powerup"):
        sys.exit("usage: bitcheck.py rx|show|powerup [TABLE] (default: in $SIGNOFF_DIR)\n"
                 "       bitcheck.py wake STREAM:KINDS [TABLE], as in wake complement:low,edge,high")
    mode = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    releases = argv[2] if mode == "wake" and len(argv) > 2 else None
    paths = argv[3:] if mode == "wake" else argv[2:]
    if not paths:
        names = {"rx": ["rx"], "show": ["rx"], "powerup": ["powerup"], "wake": ["wake"]}[mode]
        paths = [os.path.join(folder, f"{name}.dat") for name in names]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        if mode == "show":
            print(show(read_table(paths[0], ["time", "drive", "dclk", "dout"]), vdd))
            return
        if mode == "rx":
            table = read_table(paths[0], ["time", "drive", "dclk", "dout", "rdy", "c1a", "c1b"])
            lowest, highest = c1_end(table, vdd)
            print(f"errors = {errors(table, vdd)}")
            print(f"c1_end_min_v = {lowest:.4f}")
            print(f"c1_end_max_v = {highest:.4f}")
            return
        if mode == "powerup":
            table = read_table(paths[0], ["time", "drive", "dclk", "dout", "rdy", "pd"])
            value, late = powerup(table, vdd)
            print(f"errors_after_rdy = {late}")
            print(f"powerup_us = {value * 1e6:.4f}")
            return

        # one table a run, released as the bench says
        stream, kinds = releases_named(releases or "")
        if len(paths) != 1:
            raise TableError("one table a run")
        table = read_table(paths[0], ["time", "drive", "pin", "dclk", "dout", "rdy", "pd"])
        check_releases(table, vdd, stream, kinds)
        worst, times, late = wake(table, vdd)
        for index, value in enumerate(times):
            print(f"wake_release{index + 1}_us = {value * 1e6:.4f}")
        print(f"errors_after_rdy = {late}")
        print(f"wake_us = {worst * 1e6:.4f}")
    except TableError as error:
        sys.exit(f"bitcheck: {error}")


if __name__ == "__main__":
    main(sys.argv)
