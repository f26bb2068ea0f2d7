import os
import shlex
import sys
import tomllib

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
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


def with_c1(bits, ends, ready_at):
    """Receiver whose slices take turns: slice a integrates the even periods, slice b the odd.

    C1 ramps to ends[k] over period k, holds through the next high time, then resets.
    """
    table = receiver(bits)
    time = table["time"]
    table["rdy"] = VDD * (time > ready_at)
    table["c1a"], table["c1b"] = np.zeros_like(time), np.zeros_like(time)
    for index, end in enumerate(ends):
        rise = START + index * PERIOD
        high = (0.5 + (ALPHA if bits[(index + 1) % len(bits)] else -ALPHA)) * PERIOD
        ramp = (time >= rise) & (time < rise + PERIOD)
        hold = (time >= rise + PERIOD) & (time < rise + PERIOD + high + 5e-9)
        node = table["c1b" if index % 2 else "c1a"]
        node[ramp] = end * (time[ramp] - rise) / PERIOD
        node[hold] = end
    return table


def c1_case(low_at, high_at):
    bits = pattern.periods()
    ends = [0.40] * (len(bits) - 1)
    ends[3] = 0.10
    ends[low_at], ends[high_at] = 0.30, 0.55
    return with_c1(bits, ends, START + 10.5 * PERIOD)


def test_c1_end_reads_the_held_slice_after_rdy_in_either_order():
    for low_at, high_at in [(20, 41), (41, 20), (30, 31), (31, 30)]:
        lowest, highest = bitcheck.c1_end(c1_case(low_at, high_at), VDD)
        assert lowest == pytest.approx(0.30, abs=1e-3)
        assert highest == pytest.approx(0.55, abs=1e-3)


def test_c1_end_leaves_out_the_periods_before_rdy():
    table = c1_case(20, 41)
    table["rdy"] = VDD * (table["time"] > START + 2.5 * PERIOD)
    assert bitcheck.c1_end(table, VDD)[0] == pytest.approx(0.10, abs=1e-3)


def test_c1_end_without_rdy_fails():
    table = c1_case(20, 41)
    table["rdy"][:] = 0
    with pytest.raises(bitcheck.TableError):
        bitcheck.c1_end(table, VDD)


RX_NAMES = ["drive", "dclk", "dout", "rdy", "c1a", "c1b"]


def test_rx_command_prints_errors_and_c1_end(tmp_path, monkeypatch, capsys):
    write(tmp_path / "rx.dat", c1_case(20, 41), RX_NAMES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bitcheck.main(["bitcheck.py", "rx"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures == {"errors": "0", "c1_end_min_v": "0.3000", "c1_end_max_v": "0.5500"}


def test_rx_command_fails_without_c1(tmp_path, monkeypatch):
    write(tmp_path / "rx.dat", c1_case(20, 41), RX_NAMES[:-1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        bitcheck.main(["bitcheck.py", "rx"])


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


SLEEP = 0.6e-6


def with_releases(releases, good_from, ready_at, complement=False):
    """Receiver on the wake stream that decodes wrong until good_from[i] after release i.

    rdy rises at ready_at[i] after release i, and pd rises SLEEP before the next release.
    """
    bits = pattern.wake_periods()
    table = receiver([1 - bit for bit in bits] if complement else bits)
    time = table["time"]
    table["pin"] = table["drive"]
    table["pd"] = np.full_like(time, VDD)
    table["rdy"] = np.zeros_like(time)
    ends = list(releases[1:]) + [time[-1] + SLEEP]
    for release, good, ready, end in zip(releases, good_from, ready_at, ends):
        segment = (time > release) & (time < end - SLEEP)
        table["pd"][segment] = 0
        table["rdy"][segment & (time > release + ready)] = VDD
        wrong = segment & (time < release + good)
        table["dout"][wrong] = VDD - table["dout"][wrong]
    return table


def case_end(table, release):
    rises = bitcheck.crossings(table["time"], table["pd"], VDD / 2, True)
    later = rises[rises > release]
    return later[0] if len(later) else table["time"][-1]


def test_wake_time_is_first_bit_of_final_correct_run():
    release = START + 2.3 * PERIOD
    worst, times, late = bitcheck.wake(with_releases([release], [2.0e-6], [2.5e-6]), VDD)
    assert late == 0
    assert 2.0e-6 < worst < 2.0e-6 + 1.2 * PERIOD


def test_wake_takes_the_worst_release_in_either_order():
    first, second = START + 2.3 * PERIOD, START + 30.7 * PERIOD
    slow, fast = 2.5e-6, 1.2e-6
    worst_a, times_a, _ = bitcheck.wake(with_releases([first, second], [slow, fast], [2.7e-6, 1.4e-6]), VDD)
    worst_b, times_b, _ = bitcheck.wake(with_releases([first, second], [fast, slow], [1.4e-6, 2.7e-6]), VDD)
    assert times_a[0] > times_a[1] and times_b[0] < times_b[1]
    assert slow < worst_a < slow + 1.2 * PERIOD
    assert slow < worst_b < slow + 1.2 * PERIOD
    assert fast < min(times_a) < fast + 1.2 * PERIOD


def test_error_after_rdy_fails_the_release():
    release = START + 2.3 * PERIOD
    table = with_releases([release], [2.5e-6], [1.0e-6])
    worst, _, late = bitcheck.wake(table, VDD)
    assert late > 0
    assert worst == pytest.approx(case_end(table, release) - release, abs=2 * STEP)
    assert worst > bitcheck.WAKE_LIMIT


def test_no_rdy_fails_the_release():
    release = START + 2.3 * PERIOD
    table = with_releases([release], [1.0e-6], [1.0])
    worst, _, _ = bitcheck.wake(table, VDD)
    assert worst == pytest.approx(case_end(table, release) - release, abs=2 * STEP)


def test_stuck_output_does_not_wake():
    release = START + 2.3 * PERIOD
    table = with_releases([release], [1.0e-6], [1.5e-6])
    table["dout"][:] = 0
    worst, _, late = bitcheck.wake(table, VDD)
    assert late > 0
    assert worst == pytest.approx(case_end(table, release) - release, abs=2 * STEP)


def test_case_too_short_to_judge_the_limit_fails():
    first, second = START + 2.3 * PERIOD, START + 2.3 * PERIOD + 3.4e-6
    with pytest.raises(bitcheck.TableError):
        bitcheck.wake(with_releases([first, second], [1.0e-6, 1.0e-6], [1.2e-6, 1.2e-6]), VDD)


def test_short_power_down_fails():
    table = with_releases([START + 2.3 * PERIOD], [1.0e-6], [1.2e-6])
    table["pd"][table["time"] < START + 2.3 * PERIOD - 0.3e-6] = 0
    with pytest.raises(bitcheck.TableError):
        bitcheck.wake(table, VDD)


def test_release_kinds():
    edge = START + 20 * PERIOD - 0.2e-9
    releases = [START + 2.3 * PERIOD, edge, START + 40.75 * PERIOD]
    table = with_releases(releases, [1.0e-6] * 3, [1.2e-6] * 3)
    assert bitcheck.release_kinds(table, VDD) == ["high", "edge", "low"]
    releases = [START + 2.75 * PERIOD, START + 22.3 * PERIOD, edge + 22 * PERIOD]
    table = with_releases(releases, [1.0e-6] * 3, [1.2e-6] * 3)
    assert bitcheck.release_kinds(table, VDD) == ["low", "high", "edge"]


LOW, HIGH = 2.75, 2.3
EDGE = -0.2e-9 / PERIOD
NAMES = ["pd", "drive", "pin", "dclk", "dout", "rdy"]
RUNS = {"pattern:low,high": (LOW, 25 + HIGH),
        "complement:low,edge,high": (LOW, 25 + EDGE, 47 + HIGH),
        "pattern:edge": (25 + EDGE,)}


def releases_at(*positions):
    return [START + position * PERIOD for position in positions]


def write_wake_table(path, releases, slow=None, positions=None):
    """Table of one wake run, released as the bench's word says.

    slow is the release whose receiver is good only 1.4 us after it; the others take 1.0 us.
    """
    positions = positions or RUNS[releases]
    good = [1.4e-6 if index == slow else 1.0e-6 for index in range(len(positions))]
    ready = [value + 0.1e-6 for value in good]
    table = with_releases(releases_at(*positions), good, ready, complement=releases.startswith("complement"))
    write(path, table, NAMES)


def run_wake(folder, monkeypatch, capsys, releases):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    bitcheck.main(["bitcheck.py", "wake", releases])
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_polarity_of_each_stream():
    table = with_releases(releases_at(HIGH), [1.0e-6], [1.2e-6])
    assert bitcheck.polarity(table, VDD) == "pattern"
    table = with_releases(releases_at(HIGH), [1.0e-6], [1.2e-6], complement=True)
    assert bitcheck.polarity(table, VDD) == "complement"


def test_wake_command_prints_the_worst_release(tmp_path, monkeypatch, capsys):
    write_wake_table(tmp_path / "wake.dat", "complement:low,edge,high", slow=1)
    figures = run_wake(tmp_path, monkeypatch, capsys, "complement:low,edge,high")
    assert len(figures) == 5
    assert figures["errors_after_rdy"] == "0"
    assert 1.4 < float(figures["wake_us"]) < 1.4 + 1.2 * PERIOD * 1e6
    assert float(figures["wake_release2_us"]) == float(figures["wake_us"])
    assert float(figures["wake_release1_us"]) < 1.0 + 1.2 * PERIOD * 1e6
    assert float(figures["wake_release3_us"]) < 1.0 + 1.2 * PERIOD * 1e6


def test_wake_command_takes_each_run_as_its_bench_names_it(tmp_path, monkeypatch, capsys):
    for releases in RUNS:
        write_wake_table(tmp_path / "wake.dat", releases, slow=0)
        figures = run_wake(tmp_path, monkeypatch, capsys, releases)
        assert len(figures) == len(RUNS[releases]) + 2
        assert 1.4 < float(figures["wake_us"]) == float(figures["wake_release1_us"])


def test_wake_command_needs_the_releases_its_bench_names(tmp_path, monkeypatch, capsys):
    cases = [("pattern:edge", "pattern:low,high", None),
             ("pattern:low,high", "pattern:high,low", (HIGH, 25 + LOW)),
             ("complement:low,edge,high", "complement:low,high", (LOW, 25 + HIGH)),
             ("complement:low,edge,high", "pattern:low,edge,high", RUNS["complement:low,edge,high"]),
             ("pattern:edge", "complement:edge", RUNS["pattern:edge"])]
    for named, written, positions in cases:
        write_wake_table(tmp_path / "wake.dat", written, positions=positions)
        with pytest.raises(SystemExit):
            run_wake(tmp_path, monkeypatch, capsys, named)


def test_wake_command_refuses_an_unreadable_release_word(tmp_path, monkeypatch, capsys):
    write_wake_table(tmp_path / "wake.dat", "pattern:edge")
    for word in ["", "pattern", "pattern:", "pattern:edge,", "pattern:rising", "inverse:edge", "wake.dat"]:
        with pytest.raises(SystemExit):
            run_wake(tmp_path, monkeypatch, capsys, word)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        bitcheck.main(["bitcheck.py", "wake"])


def test_wake_command_fails_on_a_missing_or_garbled_table(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit):
        run_wake(tmp_path, monkeypatch, capsys, "pattern:edge")
    write_wake_table(tmp_path / "wake.dat", "pattern:edge")
    lines = (tmp_path / "wake.dat").read_text().splitlines()
    lines[200] = lines[200].replace(" ", " x", 1)
    (tmp_path / "wake.dat").write_text("\n".join(lines))
    with pytest.raises(SystemExit):
        run_wake(tmp_path, monkeypatch, capsys, "pattern:edge")
    write(tmp_path / "wake.dat", with_releases(releases_at(25 + EDGE), [1.0e-6], [1.1e-6]), NAMES[:-1])
    with pytest.raises(SystemExit):
        run_wake(tmp_path, monkeypatch, capsys, "pattern:edge")


def test_wake_command_fails_on_an_error_after_rdy(tmp_path, monkeypatch, capsys):
    table = with_releases(releases_at(25 + EDGE), [2.5e-6], [1.0e-6])
    write(tmp_path / "wake.dat", table, NAMES)
    figures = run_wake(tmp_path, monkeypatch, capsys, "pattern:edge")
    assert int(figures["errors_after_rdy"]) > 0
    assert float(figures["wake_us"]) > bitcheck.WAKE_LIMIT * 1e6


def configuration(name):
    with open(os.path.join(ROOT, name), "rb") as handle:
        entries = tomllib.load(handle)
    includes = entries.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included = configuration(include)
        for key in ("spec", "bench"):
            entries[key] = included.get(key, []) + entries.get(key, [])
    return entries


def test_wake_benches_together_release_each_stream_low_high_and_at_an_edge():
    entries = configuration("signoff/kauri.toml")
    covered = set()
    for bench in entries["bench"]:
        words = shlex.split(bench.get("post", ""))
        if words[1:3] != ["scripts/bitcheck.py", "wake"]:
            continue
        rows = [row for row in entries["spec"] if row["figure"] == f"{bench['name']}.wake_us"]
        assert rows, f"no row reads {bench['name']}"
        assert all(row["max"] <= 3 and "corners" not in row and not row.get("stretch") for row in rows)
        stream, kinds = bitcheck.releases_named(words[3])
        covered |= {(stream, kind) for kind in kinds}
    assert covered == {(stream, kind) for stream in bitcheck.STREAMS for kind in bitcheck.KINDS}


def powering_up(good_from, ready_at, full=4.5e-6):
    """Receiver on the rx stream whose supply reaches 90 % at full."""
    table = receiver(pattern.periods()[:50])
    time = table["time"]
    table["pd"] = VDD * (time < full)
    table["rdy"] = VDD * (time > ready_at)
    wrong = time < good_from
    table["dout"][wrong] = VDD - table["dout"][wrong]
    return table


def test_powerup_time_is_first_bit_of_final_correct_run():
    value, late = bitcheck.powerup(powering_up(5.5e-6, 5.7e-6), VDD)
    assert late == 0
    assert 1.0e-6 < value < 1.0e-6 + 1.2 * PERIOD


def test_powerup_ready_before_ninety_percent():
    value, late = bitcheck.powerup(powering_up(3.0e-6, 3.5e-6), VDD)
    assert late == 0
    assert 0 < value < 1.2 * PERIOD


def test_powerup_error_after_early_rdy_fails():
    table = powering_up(4.0e-6, 3.0e-6)
    value, late = bitcheck.powerup(table, VDD)
    assert late > 0
    assert value == pytest.approx(table["time"][-1] - 4.5e-6, abs=2 * STEP)


def test_powerup_without_rdy_fails():
    table = powering_up(5.0e-6, 1.0)
    value, late = bitcheck.powerup(table, VDD)
    assert value == pytest.approx(table["time"][-1] - 4.5e-6, abs=2 * STEP)


def test_powerup_record_too_short_or_supply_dipping_fails():
    table = powering_up(5.0e-6, 5.2e-6)
    keep = table["time"] < 7.0e-6
    with pytest.raises(bitcheck.TableError):
        bitcheck.powerup({name: value[keep] for name, value in table.items()}, VDD)
    table["pd"][(table["time"] > 5.0e-6) & (table["time"] < 5.1e-6)] = VDD
    with pytest.raises(bitcheck.TableError):
        bitcheck.powerup(table, VDD)


def test_show_lists_every_pattern_bit_and_marks_errors():
    sent = pattern.periods()
    decoded = list(sent)
    decoded[pattern.pattern_slice().start + 3] ^= 1
    text = bitcheck.show(receiver(sent, decoded), VDD)
    assert text.count("\n") == 65
    assert text.count("error") == 2
    assert text.endswith("1 errors in 64 bits")


def test_record_cut_inside_a_period_still_judges():
    release = START + 2.3 * PERIOD
    table = with_releases([release], [1.0e-6], [1.2e-6])
    keep = table["time"] < START + 40.2 * PERIOD
    worst, _, late = bitcheck.wake({name: value[keep] for name, value in table.items()}, VDD)
    assert late == 0
    assert 1.0e-6 < worst < 1.0e-6 + 1.2 * PERIOD


def test_more_periods_than_sent_fails():
    table = with_releases([START + 2.3 * PERIOD], [1.0e-6], [1.2e-6])
    with pytest.raises(bitcheck.TableError):
        bitcheck.wake(table, VDD, sent=pattern.wake_periods()[:40])
