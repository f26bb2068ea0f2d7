import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bitcheck  # noqa: E402
import pattern  # noqa: E402

VDD = 1.2
PERIOD = 1 / 6e6
ALPHA = 0.04
START = 1e-6
STEP = 0.5e-9


def square(time, edges):
    """0/vdd wave that toggles at the given times, starting low."""
    count = np.searchsorted(np.sort(edges), time, side="right")
    return VDD * (count % 2)


def receiver(bits, decoded=None, latency=bitcheck.LATENCY, drop_clock=None):
    """Table of an ideal receiver: dout takes bit n at the fall of period n + latency - 1."""
    decoded = list(bits) if decoded is None else decoded
    periods = len(bits) + 1
    time = np.arange(0, START + periods * PERIOD, STEP)
    pin_edges, clock_edges = [], []
    dout_level = np.zeros_like(time)
    for index, bit in enumerate(bits):
        rise = START + index * PERIOD
        fall = rise + (0.5 + (ALPHA if bit else -ALPHA)) * PERIOD
        pin_edges += [rise, fall]
        if index != drop_clock:
            clock_edges += [rise + 2e-9, fall + 2e-9]
        source = index - latency + 1
        if 0 <= source < len(decoded):
            dout_level[time > fall + 3e-9] = VDD * decoded[source]
    return {"time": time, "drive": square(time, pin_edges), "dclk": square(time, clock_edges),
            "dout": dout_level}


def write(path, table, names):
    with open(path, "w") as out:
        out.write(" ".join(["time"] + [f"v({name})" for name in names]) + "\n")
        for row in zip(table["time"], *[table[name] for name in names]):
            out.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_pattern_is_prbs7_from_all_ones():
    bits = pattern.prbs7(14)
    assert bits == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1]
    assert sum(pattern.prbs7(127)) == 64


def test_clean_receiver_has_no_errors():
    assert bitcheck.errors(receiver(pattern.periods()), VDD) == 0


def test_each_wrong_bit_counts_once():
    sent = pattern.periods()
    decoded = list(sent)
    first = pattern.pattern_slice().start
    for index in (first, first + 10, first + 11):
        decoded[index] ^= 1
    assert bitcheck.errors(receiver(sent, decoded), VDD) == 3


def test_one_period_late_is_caught():
    sent = pattern.periods()
    assert bitcheck.errors(receiver(sent, latency=bitcheck.LATENCY + 1), VDD) > 20


def test_inverted_output_is_caught():
    sent = pattern.periods()
    assert bitcheck.errors(receiver(sent, [1 - bit for bit in sent]), VDD) == 64


def test_missing_clock_edge_is_an_error():
    sent = pattern.periods()
    sampled = pattern.pattern_slice().start + 5 + bitcheck.LATENCY
    assert bitcheck.errors(receiver(sent, drop_clock=sampled), VDD) == 1


def test_table_round_trip(tmp_path):
    path = tmp_path / "rx.dat"
    write(path, receiver(pattern.periods()), ["drive", "dclk", "dout"])
    table = bitcheck.read_table(str(path), ["time", "drive", "dclk", "dout"])
    assert bitcheck.errors(table, VDD) == 0


def test_missing_file_column_or_garbled_line_fails(tmp_path):
    with pytest.raises(bitcheck.TableError):
        bitcheck.read_table(str(tmp_path / "none.dat"), ["time"])
    path = tmp_path / "short.dat"
    write(path, receiver(pattern.periods()), ["drive", "dclk"])
    with pytest.raises(bitcheck.TableError):
        bitcheck.read_table(str(path), ["time", "drive", "dclk", "dout"])
    text = path.read_text().splitlines()
    text[50] = "1.0e-6 garbage 0"
    path.write_text("\n".join(text))
    with pytest.raises(bitcheck.TableError):
        bitcheck.read_table(str(path), ["time", "drive", "dclk"])


def test_truncated_record_fails():
    table = receiver(pattern.periods())
    keep = table["time"] < START + 40 * PERIOD
    with pytest.raises(bitcheck.TableError):
        bitcheck.errors({name: value[keep] for name, value in table.items()}, VDD)


def test_stimulus_that_is_not_the_pattern_fails():
    sent = pattern.periods()
    sent[30] ^= 1
    with pytest.raises(bitcheck.TableError):
        bitcheck.errors(receiver(sent), VDD)


def with_releases(releases, good_from, ready_at):
    """Receiver that decodes wrong until good_from[i] after release i, rdy at ready_at[i]."""
    sent = pattern.periods()
    table = receiver(sent)
    time = table["time"]
    table["pd"] = np.full_like(time, VDD)
    table["rdy"] = np.zeros_like(time)
    ends = list(releases[1:]) + [time[-1]]
    for release, good, ready, end in zip(releases, good_from, ready_at, ends):
        segment = (time > release) & (time < end - 200e-9)
        table["pd"][segment] = 0
        table["rdy"][segment & (time > release + ready)] = VDD
        wrong = segment & (time < release + good)
        table["dout"][wrong] = VDD - table["dout"][wrong]
    return table


def test_wake_time_is_first_bit_of_final_correct_run():
    release = START + 2.3 * PERIOD
    worst, times, late = bitcheck.wake(with_releases([release], [2.0e-6], [2.5e-6]), VDD)
    assert late == 0
    assert 2.0e-6 < worst < 2.0e-6 + 1.2 * PERIOD


def test_wake_takes_the_worst_release_in_either_order():
    first, second = START + 2.3 * PERIOD, START + 45.7 * PERIOD
    slow, fast = 3.0e-6, 1.5e-6
    worst_a, times_a, _ = bitcheck.wake(with_releases([first, second], [slow, fast], [3.2e-6, 1.7e-6]), VDD)
    worst_b, times_b, _ = bitcheck.wake(with_releases([first, second], [fast, slow], [1.7e-6, 3.2e-6]), VDD)
    assert times_a[0] > times_a[1] and times_b[0] < times_b[1]
    assert worst_a == pytest.approx(worst_b, abs=1.2 * PERIOD)
    assert slow < worst_a < slow + 1.2 * PERIOD


def test_error_after_rdy_fails_the_release():
    release = START + 2.3 * PERIOD
    table = with_releases([release], [2.5e-6], [1.0e-6])
    worst, _, late = bitcheck.wake(table, VDD)
    assert late > 0
    assert worst == pytest.approx(table["time"][-1] - 200e-9 - release, abs=2 * STEP)


def test_no_rdy_fails_the_release():
    release = START + 2.3 * PERIOD
    table = with_releases([release], [1.0e-6], [1.0])
    worst, _, _ = bitcheck.wake(table, VDD)
    assert worst == pytest.approx(table["time"][-1] - 200e-9 - release, abs=2 * STEP)


def test_stuck_output_does_not_wake():
    release = START + 2.3 * PERIOD
    table = with_releases([release], [1.0e-6], [1.5e-6])
    table["dout"][:] = 0
    worst, _, late = bitcheck.wake(table, VDD)
    assert late > 0
    assert worst == pytest.approx(table["time"][-1] - 200e-9 - release, abs=2 * STEP)


def test_show_lists_every_pattern_bit_and_marks_errors():
    sent = pattern.periods()
    decoded = list(sent)
    decoded[pattern.pattern_slice().start + 3] ^= 1
    text = bitcheck.show(receiver(sent, decoded), VDD)
    assert text.count("\n") == 65
    assert text.count("error") == 2
    assert text.endswith("1 errors in 64 bits")
