import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from offset_search import (FULL_SCALE, MeasurementError, Ngspice, bisect_trip, find_trip, level, majority,
                           range_and_step, sar_search, scan_order, signed_code, track_trip, trim_bits)


# a comparator with a known trip point: Vtrip = offset + step * signed code

def model(offset, step):
    def trip(sign, magnitude):
        return offset + step * signed_code(sign, magnitude)

    def decide_code(sign, magnitude):
        return [int(0.0 > trip(sign, magnitude))] * 3

    return trip, decide_code


def threshold(trip):
    return lambda difference: int(difference > trip)


# majority and levels

def test_majority_of_three():
    assert majority([1, 1, 0]) == 1
    assert majority([0, 1, 0]) == 0
    assert majority([1, 0, 1]) == 1
    assert majority([0, 0, 1]) == 0


@pytest.mark.parametrize("decisions", [[], [1, 0], [1, 2, 0], [1, "1", 0], [1, 0.5, 0], [None, 1, 1]])
def test_majority_rejects_garbled_decisions(decisions):
    with pytest.raises(MeasurementError):
        majority(decisions)


def test_level_thresholds():
    assert level(1.70, 1.72) == 1
    assert level(0.02, 1.72) == 0


@pytest.mark.parametrize("voltage", [0.86, float("nan"), None])
def test_level_rejects_undecided_or_missing_sample(voltage):
    with pytest.raises(MeasurementError):
        level(voltage, 1.72)


# trim codes

def test_trim_bits_order_and_sign():
    assert trim_bits(1, 0b100101) == [1, 1, 0, 0, 1, 0, 1]
    assert trim_bits(0, 1) == [0, 0, 0, 0, 0, 0, 1]
    assert signed_code(1, 5) == 5
    assert signed_code(0, 5) == -5


@pytest.mark.parametrize("sign, magnitude", [(2, 0), (1, 64), (0, -1)])
def test_trim_bits_rejects_out_of_range(sign, magnitude):
    with pytest.raises(MeasurementError):
        trim_bits(sign, magnitude)


# calibration search

def test_sar_raises_a_negative_trip_point():
    trip, decide = model(offset=-10.3e-3, step=1e-3)
    assert sar_search(decide) == (1, 10)
    assert trip(1, 10) == pytest.approx(-0.3e-3)


def test_sar_lowers_a_positive_trip_point():
    trip, decide = model(offset=20.6e-3, step=1e-3)
    assert sar_search(decide) == (0, 20)


def test_sar_follows_the_step_size():
    _, decide = model(offset=-10.3e-3, step=2e-3)
    assert sar_search(decide) == (1, 5)


def test_sar_saturates_beyond_the_range():
    _, decide = model(offset=-80e-3, step=1e-3)
    assert sar_search(decide) == (1, FULL_SCALE)


def test_sar_votes_each_bit():
    # one stray decision in every group of three must not change the result
    _, clean = model(offset=-10.3e-3, step=1e-3)

    def noisy(sign, magnitude):
        decisions = clean(sign, magnitude)
        decisions[1] = 1 - decisions[1]
        return decisions

    assert sar_search(noisy) == (1, 10)


# trip point

def test_bisection_finds_a_known_trip_point():
    found = bisect_trip(threshold(1.234e-3), -5e-3, 5e-3, 0.05e-3)
    assert abs(found - 1.234e-3) <= 0.025e-3


def test_bisection_fails_on_a_swapped_edge():
    with pytest.raises(MeasurementError):
        bisect_trip(lambda difference: int(difference < 1e-3), -5e-3, 5e-3, 0.05e-3)


def test_bisection_fails_outside_the_bracket():
    with pytest.raises(MeasurementError):
        bisect_trip(threshold(8e-3), -5e-3, 5e-3, 0.05e-3)


@pytest.mark.parametrize("trip", [-37.7e-3, -0.4e-3, 0.0, 2.6e-3, 61.3e-3])
def test_find_trip_widens_its_bracket(trip):
    found = find_trip(threshold(trip), 0.0, 0.6e-3, 0.2, 0.05e-3)
    assert abs(found - trip) <= 0.025e-3


def test_find_trip_fails_without_a_trip_point():
    with pytest.raises(MeasurementError):
        find_trip(lambda difference: 0, 0.0, 0.6e-3, 0.2, 0.05e-3)


def counted(decide):
    inputs = []

    def wrapped(difference):
        inputs.append(difference)
        return decide(difference)

    return wrapped, inputs


@pytest.mark.parametrize("trip", [-56.4e-3, -0.43e-3, -0.07e-3, 0.0, 0.08e-3, 0.62e-3, 63.1e-3])
def test_track_trip_finds_a_known_trip_point_either_side(trip):
    found = track_trip(threshold(trip), 0.0, 0.1e-3, 0.2, 0.05e-3)
    assert abs(found - trip) <= 0.025e-3


def test_track_trip_takes_four_decisions_near_its_guess():
    decide, inputs = counted(threshold(1.23e-3))
    found = track_trip(decide, 1.2e-3, 0.1e-3, 0.2, 0.05e-3)
    assert abs(found - 1.23e-3) <= 0.025e-3
    assert len(inputs) == 4
    assert inputs[:2] == [pytest.approx(1.1e-3), pytest.approx(1.3e-3)]


def test_track_trip_fails_on_a_swapped_edge():
    with pytest.raises(MeasurementError):
        track_trip(lambda difference: int(difference < 1e-3), 0.0, 0.1e-3, 0.2, 0.05e-3)


@pytest.mark.parametrize("level_everywhere", [0, 1])
def test_track_trip_fails_without_a_trip_point(level_everywhere):
    with pytest.raises(MeasurementError):
        track_trip(lambda difference: level_everywhere, 0.0, 0.1e-3, 0.2, 0.05e-3)


# range and step

def linear_trips(offset=0.5e-3, step=1e-3):
    return {(sign, magnitude): offset + step * signed_code(sign, magnitude) for sign, magnitude in scan_order()}


def test_scan_order_is_signed():
    order = scan_order()
    assert len(order) == 128
    assert order[0] == (0, FULL_SCALE) and order[63] == (0, 0) and order[64] == (1, 0) and order[-1] == (1, FULL_SCALE)


def test_range_and_step_of_a_linear_trim():
    trim_range, step = range_and_step(linear_trips(step=1e-3))
    assert trim_range == pytest.approx(63e-3)
    assert step == pytest.approx(1e-3)


def test_range_takes_the_smaller_direction_both_ways():
    trips = linear_trips()
    trips[(1, FULL_SCALE)] -= 20e-3
    assert range_and_step(trips)[0] == pytest.approx(43e-3)
    trips = linear_trips()
    trips[(0, FULL_SCALE)] += 20e-3
    assert range_and_step(trips)[0] == pytest.approx(43e-3)


def test_range_is_negative_when_a_side_moves_the_wrong_way():
    trips = linear_trips()
    for magnitude in range(FULL_SCALE + 1):
        trips[(1, magnitude)] = trips[(0, magnitude)]
    assert range_and_step(trips)[0] < 0


def test_largest_step_first_or_last():
    first = linear_trips()
    first[(0, FULL_SCALE)] -= 2.5e-3
    assert range_and_step(first)[1] == pytest.approx(3.5e-3)
    last = linear_trips()
    last[(1, FULL_SCALE)] += 2.5e-3
    assert range_and_step(last)[1] == pytest.approx(3.5e-3)


def test_step_counts_a_backward_step():
    trips = linear_trips()
    for magnitude in range(32, FULL_SCALE + 1):
        trips[(1, magnitude)] -= 2.5e-3
    assert range_and_step(trips)[1] == pytest.approx(1.5e-3)


def test_step_includes_the_zero_pair():
    trips = linear_trips()
    trips[(1, 0)] += 1.8e-3
    assert range_and_step(trips)[1] == pytest.approx(1.8e-3)


def test_range_fails_on_a_missing_code():
    trips = linear_trips()
    del trips[(1, 17)]
    with pytest.raises(MeasurementError):
        range_and_step(trips)


@pytest.mark.parametrize("value", [float("nan"), None, math.inf])
def test_range_fails_on_a_garbled_trip_point(value):
    trips = linear_trips()
    trips[(0, 5)] = value
    with pytest.raises(MeasurementError):
        range_and_step(trips)


# ngspice session


RC_DECK = """rc charge with a known answer
V1 in 0 PULSE(0 1 0 1p 1p 1 2)
R1 in out 1k
C1 out 0 1n
.end
"""


def test_session_measures_a_known_rc_charge(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    session = Ngspice(deck, tmp_path)
    try:
        session.tran("10n", "2u")
        assert session.measure("charged", "find v(out) at=1u") == pytest.approx(1 - math.exp(-1), abs=2e-3)
        session.command("alter v1 pulse = ( 0 2 0 1p 1p 1 2 )")
        session.tran("10n", "2u")
        assert session.measure("charged", "find v(out) at=1u") == pytest.approx(2 * (1 - math.exp(-1)), abs=4e-3)
    finally:
        session.close()


def test_session_pauses_and_resumes_with_a_new_source_value(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK.replace("PULSE(0 1 0 1p 1p 1 2)", "DC 1").replace(".end", ".ic v(out)=0\n.end"))
    session = Ngspice(deck, tmp_path)
    try:
        session.command("save v(out)")
        session.run_until(1e-6, "10n 1m uic")
        session.command("alter v1 dc = 0")
        session.run_until(2e-6)
        charged = session.measure("charged", "find v(out) at=1u")
        left = session.measure("left", "find v(out) at=2u")
        saved = {line.split()[0] for line in session.command("display") if " long" in line}
        assert saved == {"out", "time", "charged", "left"}
        assert charged == pytest.approx(1 - math.exp(-1), abs=2e-3)
        assert left == pytest.approx(charged * math.exp(-1), abs=2e-3)
    finally:
        session.close()


def test_session_fails_when_the_transient_ends_before_its_pause(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    session = Ngspice(deck, tmp_path)
    try:
        with pytest.raises(MeasurementError):
            session.run_until(5e-6, "10n 2u")
    finally:
        session.close()


def test_session_fails_on_an_unknown_vector(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    session = Ngspice(deck, tmp_path)
    try:
        session.tran("10n", "2u")
        with pytest.raises(MeasurementError):
            session.measure("missing", "find v(nowhere) at=1u")
    finally:
        session.close()


def test_session_fails_on_a_broken_deck(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nR1 in out 1k\nXU1 in out nosuchcell\n.end\n")
    session = None
    with pytest.raises(MeasurementError):
        session = Ngspice(deck, tmp_path)
        session.tran("10n", "2u")
    if session is not None:
        session.process.kill()
        session.process.wait()
