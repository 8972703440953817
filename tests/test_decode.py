# =============================================================================
# test_decode.py  conversion rule, event selection and scoring
# =============================================================================

import numpy as np
import pytest

from tdc import decode
from tdc.measure import MeasureError

PERIOD = 4e-9
LSB = PERIOD / 32
VDD = 1.8


def thermometer(count):
    taps = np.zeros(32, dtype=bool)
    taps[:count] = True
    return taps


# -----------------------------------------------------------------------------
# Logic levels
# -----------------------------------------------------------------------------
def test_levels_near_the_rails_decide():
    assert list(decode.logic([0.02, 1.79, 0.1, 1.7], VDD)) == [False, True, False, True]


def test_undecided_or_missing_levels_fail():
    for levels in ([0.9], [0.5, 1.8], [np.nan], []):
        with pytest.raises(MeasureError):
            decode.logic(levels, VDD)
    with pytest.raises(MeasureError):
        decode.logic([1.8], 0.0)


def test_integer_is_bit_zero_first():
    assert decode.integer(np.array([True, False, True])) == 5
    assert decode.integer(np.array([False, True])) == 2
    with pytest.raises(MeasureError):
        decode.integer(np.array([1.8, 0.0]))


# -----------------------------------------------------------------------------
# Word
# -----------------------------------------------------------------------------
def test_word_counts_high_taps_and_tolerates_a_bubble():
    assert decode.word(3, thermometer(5)) == 96 - 5
    bubbled = thermometer(5)
    bubbled[2], bubbled[5] = False, True
    assert decode.word(3, bubbled) == 96 - 5


def test_word_wraps_at_the_counter_boundary():
    assert decode.word(0, thermometer(32)) == 8192 - 32
    assert decode.word(255, thermometer(0)) == 8160
    # n = 32 one edge later names the same instant as n = 0
    assert decode.word(4, thermometer(32)) == decode.word(3, thermometer(0))


def test_word_refuses_levels_and_odd_counters():
    with pytest.raises(MeasureError):
        decode.word(3, np.full(32, 0.02))       # levels, not logic values
    with pytest.raises(MeasureError):
        decode.word(2.7, thermometer(3))
    with pytest.raises(MeasureError):
        decode.word(256, thermometer(3))
    with pytest.raises(MeasureError):
        decode.word(-1, thermometer(3))
    with pytest.raises(MeasureError):
        decode.word(1, np.zeros(33, dtype=bool))


# -----------------------------------------------------------------------------
# Event selection
# -----------------------------------------------------------------------------
def test_new_parity_with_tap0_high_is_an_event():
    samples = [
        (1.0, True, 1, 3, thermometer(5)),      # event
        (2.0, True, 1, 4, thermometer(5)),      # same parity: the stale sample
        (3.0, False, 0, 5, thermometer(0)),     # tap 0 low: idle
        (4.0, True, 0, 6, thermometer(7)),      # new parity: event
        (5.0, True, 1, 7, thermometer(2)),      # back to back on the next edge: event
    ]
    events = decode.select_events(samples)
    assert [edge for edge, _ in events] == [1.0, 4.0, 5.0]
    assert [value for _, value in events] == [91, 185, 222]


def test_parity_starts_at_zero_after_reset():
    # a sample with parity 0 right after reset is the old, cleared state
    assert decode.select_events([(1.0, True, 0, 3, thermometer(5))]) == []


def test_events_need_ordered_edges_and_clean_parity():
    with pytest.raises(MeasureError):
        decode.select_events([(2.0, True, 1, 3, thermometer(5)), (1.0, True, 0, 3, thermometer(5))])
    with pytest.raises(MeasureError):
        decode.select_events([(1.0, True, 0.5, 3, thermometer(5))])


def test_counter_follows_the_edges_and_wraps():
    assert decode.counter_at(10, 0.0, 3 * PERIOD, PERIOD) == 13
    assert decode.counter_at(254, 0.0, 3 * PERIOD, PERIOD) == 1
    assert decode.counter_at(10, 5 * PERIOD, 5 * PERIOD, PERIOD) == 10
    with pytest.raises(MeasureError):
        decode.counter_at(10, 0.0, 2.5 * PERIOD, PERIOD)


# -----------------------------------------------------------------------------
# Scoring
# -----------------------------------------------------------------------------
def test_ideal_code_of_a_mid_bin_stop():
    latency = 0.5e-9
    edge = 100e-9
    stop = edge - latency - 5.5 * LSB
    assert decode.ideal_code(stop, edge, 3, latency, LSB) == pytest.approx(90.5)
    # a longer latency brings the STOP closer to the edge in effect: a higher code
    assert decode.ideal_code(stop, edge, 3, latency + LSB, LSB) == pytest.approx(91.5)


def test_code_error_against_the_bin_centre_and_across_the_wrap():
    assert decode.code_error(91, 90.5) == pytest.approx(0.0)
    assert decode.code_error(91, 89.5) == pytest.approx(1.0)
    assert decode.code_error(91, 91.5) == pytest.approx(1.0)
    assert decode.code_error(0, 8191.5) == pytest.approx(0.0)
    assert decode.code_error(1, 8191.5) == pytest.approx(1.0)


def test_score_matches_stops_and_counts_spurious_and_missed():
    latency = 0.5e-9
    edges = [100e-9, 108e-9, 116e-9]
    stops = [edges[0] - latency - 5.5 * LSB, edges[1] - latency - 20.5 * LSB, 90e-9]
    events = [(edges[0], 91), (edges[1], 32 * 5 - 20), (edges[2], 32 * 7 - 3)]
    errors, spurious, missed = decode.score(events, stops, [3, 5, 7], latency, LSB, after=95e-9)
    assert errors == pytest.approx([0.0, 0.0])
    assert spurious == 1
    assert missed == 0
    # the counter one off moves the error by a whole 32 LSB
    errors, _, _ = decode.score(events[:1], stops[:1], [4], latency, LSB, after=95e-9)
    assert errors == pytest.approx([32.0])
    # a STOP that no event takes is missed
    _, _, missed = decode.score(events[:1], stops[:2], [3], latency, LSB, after=95e-9)
    assert missed == 1


def test_score_catches_a_latency_of_the_wrong_sign():
    latency = 0.5e-9
    edge = 100e-9
    stop = edge - latency - 5.5 * LSB
    errors, _, _ = decode.score([(edge, 91)], [stop], [3], -latency, LSB)
    assert errors[0] == pytest.approx(8.0)


def test_score_needs_a_counter_for_every_event():
    with pytest.raises(MeasureError):
        decode.score([(1e-7, 91)], [0.9e-7], [], 0.5e-9, LSB)
    with pytest.raises(MeasureError):
        decode.score([(1e-7, 91)], [np.nan], [3], 0.5e-9, LSB)
