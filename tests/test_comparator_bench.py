import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from comparator_bench import running_pause_ns, sample_times_ns


def test_first_decision_read_40_ns_after_its_edge():
    assert sample_times_ns(1) == ([50], 55)


def test_settling_edges_are_skipped():
    times, stop = sample_times_ns(3, settle=1)
    assert times == [150, 250, 350]
    assert stop == 355


def test_settling_shifts_every_read_by_whole_periods():
    plain, _ = sample_times_ns(2)
    settled, _ = sample_times_ns(2, settle=2)
    assert [late - early for early, late in zip(plain, settled)] == [200, 200]


@pytest.mark.parametrize("count, settle", [(0, 0), (-1, 1), (1, -1)])
def test_bad_counts_fail(count, settle):
    with pytest.raises(ValueError):
        sample_times_ns(count, settle)


def test_running_pause_falls_in_the_reset_half_after_the_read():
    assert running_pause_ns(0) == 75
    assert running_pause_ns(3) == 375
    assert sample_times_ns(1)[0][0] < running_pause_ns(0) < 10 + 100


def test_bad_edge_number_fails():
    with pytest.raises(ValueError):
        running_pause_ns(-1)
