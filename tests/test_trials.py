import numpy as np
import pytest

from scribetune import codes
from scribetune.trials import loss_pct, master_trials, threshold_range

PERIOD = 12.5e-9
VDD = 1.2
EDGE0 = 0.25 * PERIOD


def record(trials, start_level=0.05):
    """Search record of (code, rise, decision) trials, one every four periods, strobe on the fourth edge."""
    step = PERIOD / 100
    time = np.arange(0.0, (4 * len(trials) + 2) * PERIOD, step)
    values = np.zeros((time.size, 9))
    for index, (code, rise, decision) in enumerate(trials):
        begin = EDGE0 + 4 * index * PERIOD
        window = begin + PERIOD
        edge = window + 2 * PERIOD
        in_trial = (time >= begin) & (time < begin + 4 * PERIOD)
        for bit, column in zip((8, 4, 2, 1), (2, 3, 4, 5)):
            values[in_trial, column] = VDD if code & bit else 0.0
        ramp = np.clip((time - window) / (edge - window), 0.0, 1.0)
        # output held at a level before the window, ramps by the rise, and is cleared after the trial
        values[in_trial, 8] = start_level + rise * ramp[in_trial]
        strobe = (time >= edge + 0.1 * PERIOD) & (time < edge + 0.4 * PERIOD)
        values[strobe, 7] = VDD
        values[time >= edge + 0.2 * PERIOD, 6] = VDD if decision else 0.0
    return time, values


def test_trials_read_code_rise_and_decision():
    time, values = record([(8, 0.209, 0), (4, 0.242, 1), (6, 0.2631, 0)])
    rows = master_trials(time, values, PERIOD, VDD)
    assert [row[1] for row in rows] == [8, 4, 6]
    assert [row[2] for row in rows] == pytest.approx([0.209, 0.242, 0.2631], abs=2e-6)
    assert [row[3] for row in rows] == [0, 1, 0]
    assert [row[0] for row in rows] == pytest.approx([EDGE0 + (4 * k + 3) * PERIOD for k in range(3)])


def test_decision_is_the_one_after_its_own_strobe():
    time, values = record([(8, 0.2, 1), (4, 0.3, 0)])
    rows = master_trials(time, values, PERIOD, VDD)
    assert [row[3] for row in rows] == [1, 0]


def test_threshold_range_takes_the_tightest_decisions_in_any_order():
    tap = 0.264
    rows = [(0, 8, 0.209, 0), (1, 4, 0.242, 0), (2, 2, 0.2613, 1), (3, 3, 0.2524, 0), (4, 1, 0.280, 1)]
    for order in (rows, rows[::-1]):
        low, high = threshold_range(order, tap)
        assert low == pytest.approx(0.2524 - tap)
        assert high == pytest.approx(0.2613 - tap)


def test_threshold_range_without_a_decision_of_one_is_open_above():
    low, high = threshold_range([(0, 8, 0.2, 0)], 0.25)
    assert low == pytest.approx(-0.05)
    assert high == np.inf


def test_loss_is_positive_when_the_master_falls_short():
    assert loss_pct(0.2475, 0.25) == pytest.approx(1.0)
    assert loss_pct(0.2550, 0.25) == pytest.approx(-2.0)
    with pytest.raises(ValueError):
        loss_pct(0.25, 0.0)


def test_record_without_strobe_fails():
    time, values = record([(8, 0.2, 1)])
    values[:, 7] = 0.0
    with pytest.raises(ValueError, match="no strobe"):
        master_trials(time, values, PERIOD, VDD)


def test_record_with_too_few_traces_fails():
    time, values = record([(8, 0.2, 1)])
    with pytest.raises(ValueError):
        master_trials(time, values[:, :8], PERIOD, VDD)


def test_trial_cut_off_by_the_record_end_fails():
    time, values = record([(8, 0.2, 1)])
    keep = time < EDGE0 + 3.3 * PERIOD
    with pytest.raises(ValueError, match="not inside"):
        master_trials(time[keep], values[keep], PERIOD, VDD)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(ValueError):
        codes.read_table(tmp_path / "search_fast.txt", 9)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 x\n")
    with pytest.raises(ValueError):
        codes.read_table(garbled, 9)
