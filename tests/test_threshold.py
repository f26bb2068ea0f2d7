import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import threshold  # noqa: E402

VDD = 1.2
PERIOD = 1 / 6e6
START = 3e-6
STEP = 0.05e-9
EDGE = 0.1e-9


def search(true_threshold, span=0.032, steps=6):
    """Duties that the deck's successive approximation visits, with their decisions."""
    duties, bits = [], []
    duty = 0.5
    move = span / 2
    for _ in range(steps):
        bit = int(duty > true_threshold)
        duties.append(duty)
        bits.append(bit)
        duty += -move if bit else move
        move /= 2
    return duties, bits


def ramp(time, at, low, high):
    return low + (high - low) * np.clip((time - at) / EDGE, 0, 1)


def run_table(duties, bits, warm_up=0.5):
    """sample_n and q of slice b: a warm-up bit, one period of b per step, and the closing start."""
    count = len(duties) + 2
    time = np.arange(0, START + 2 * count * PERIOD + 10e-9, STEP)
    sample_n = np.full_like(time, VDD)
    q = np.zeros_like(time)
    for index, duty in enumerate([warm_up] + list(duties)):
        start = START + 2 * index * PERIOD
        sample_n -= ramp(time, start, 0, VDD) - ramp(time, start + duty * PERIOD, 0, VDD)
        if index:
            fired, reset = start + 1.5 * PERIOD, start + 2.5 * PERIOD
            q += ramp(time, fired, 0, VDD * bits[index - 1]) - ramp(time, reset, 0, VDD * bits[index - 1])
    start = START + 2 * (count - 1) * PERIOD
    sample_n -= ramp(time, start, 0, VDD)
    return {"time": time, "sample_n": sample_n, "q": q}


def write(path, table):
    with open(path, "w") as out:
        out.write("time sample_n q\n")
        for row in zip(table["time"], table["sample_n"], table["q"]):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_steps_read_back_the_duties_and_decisions():
    duties, bits = search(0.5043)
    read = threshold.steps(run_table(duties, bits), VDD)
    assert [bit for _, bit in read] == bits == [0, 1, 1, 0, 1, 1]
    assert [duty for duty, _ in read] == pytest.approx(duties, abs=1e-6)


@pytest.mark.parametrize("true_threshold", [0.5043, 0.4931, 0.5001, 0.4712, 0.5288])
def test_known_threshold_within_half_the_last_move(true_threshold):
    duties, bits = search(true_threshold)
    value = threshold.threshold(threshold.steps(run_table(duties, bits), VDD))
    assert value == pytest.approx(true_threshold, abs=0.0005 + 1e-6)


def test_threshold_is_the_middle_of_the_tightest_bracket_in_either_order():
    decided = [(0.500, 0), (0.516, 1), (0.508, 1), (0.504, 1), (0.502, 0), (0.503, 1)]
    assert threshold.threshold(decided) == pytest.approx(0.5025)
    assert threshold.threshold(list(reversed(decided))) == pytest.approx(0.5025)


def test_sign_of_the_figure(tmp_path, monkeypatch, capsys):
    for true_threshold, sign in ((0.5043, 1), (0.4957, -1)):
        duties, bits = search(true_threshold)
        write(tmp_path / "threshold.dat", run_table(duties, bits))
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        threshold.main(["threshold.py"])
        name, value = capsys.readouterr().out.strip().split(" = ")
        assert name == "threshold_pct"
        assert float(value) * sign == pytest.approx(0.43, abs=0.051)


def test_a_threshold_outside_the_range_gives_no_figure(tmp_path, monkeypatch, capsys):
    for true_threshold in (0.54, 0.46):
        duties, bits = search(true_threshold)
        write(tmp_path / "threshold.dat", run_table(duties, bits))
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        with pytest.raises(SystemExit):
            threshold.main(["threshold.py"])
        assert capsys.readouterr().out == ""


def test_a_zero_above_a_one_fails():
    with pytest.raises(threshold.StaircaseError):
        threshold.threshold([(0.500, 0), (0.516, 1), (0.508, 0), (0.504, 1), (0.506, 1), (0.507, 1)])


def test_a_bracket_wider_than_the_last_move_fails():
    with pytest.raises(threshold.StaircaseError):
        threshold.threshold([(0.500, 0), (0.516, 1), (0.508, 1), (0.504, 1)])


def test_undecided_latch_fails():
    duties, bits = search(0.5043)
    table = run_table(duties, bits)
    table["q"] = np.clip(table["q"], 0, 0.5 * VDD + 0.1)
    with pytest.raises(threshold.StaircaseError):
        threshold.steps(table, VDD)


def test_cut_record_fails():
    duties, bits = search(0.5043)
    table = run_table(duties, bits)
    keep = table["time"] < START + 6.5 * PERIOD
    with pytest.raises(threshold.StaircaseError):
        threshold.steps({name: value[keep] for name, value in table.items()}, VDD)


def test_missing_file_column_or_garbled_line_fails(tmp_path):
    with pytest.raises(threshold.StaircaseError):
        threshold.read_table(str(tmp_path / "none.dat"))
    duties, bits = search(0.5043)
    path = tmp_path / "threshold.dat"
    write(path, run_table(duties, bits))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(["time sample_n"] + [" ".join(line.split()[:2]) for line in lines[1:]]))
    with pytest.raises(threshold.StaircaseError):
        threshold.read_table(str(path))
    lines[40] = "1.0e-6 nonsense 0"
    path.write_text("\n".join(lines))
    with pytest.raises(threshold.StaircaseError):
        threshold.read_table(str(path))
