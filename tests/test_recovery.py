# =============================================================================
# test_recovery.py  step recovery of the loop and the fate of each STOP
# =============================================================================

import numpy as np
import pytest

from tdc import decode, measure
from tdc.measure import MeasureError

PERIOD = 4.0
LSB = 0.125
LATENCY = 1.0


# -----------------------------------------------------------------------------
# Step recovery
# -----------------------------------------------------------------------------
def ringing(settled=0.010, peak=-0.060, swing=0.3):
    """Ten quiet cycles, a kick of 'peak', one swing back of 'swing' times it, then quiet."""
    starts = PERIOD * np.arange(30)
    errors = np.full(30, settled)
    errors[10:13] = settled + np.array([peak, peak / 2, -swing * peak])
    return starts, errors


def test_recovery_known_answer():
    starts, errors = ringing()
    settled, peak, settling, swing = measure.step_recovery(starts, errors, 40.0, 0.0125, 40.0)
    assert settled == pytest.approx(0.010)
    assert peak == pytest.approx(-0.060)
    assert settling == pytest.approx(3 * PERIOD)
    assert swing == pytest.approx(0.3)


def test_recovery_keeps_the_sign_of_the_kick():
    starts, errors = ringing(peak=0.060)
    _, peak, _, swing = measure.step_recovery(starts, errors, 40.0, 0.0125, 40.0)
    assert peak == pytest.approx(0.060)
    assert swing == pytest.approx(0.3)


def test_recovery_inside_the_band_takes_no_time():
    starts, errors = ringing(peak=0.005, swing=0.0)
    assert measure.step_recovery(starts, errors, 40.0, 0.0125, 40.0)[2] == 0.0


def test_recovery_not_reached_has_no_settling_time():
    starts, errors = ringing()
    errors[-2] = 0.1
    settled, peak, settling, _ = measure.step_recovery(starts, errors, 40.0, 0.0125, 40.0)
    assert settling is None
    assert peak == pytest.approx(0.090)


def test_recovery_refuses_bad_input():
    starts, errors = ringing()
    with pytest.raises(MeasureError):
        measure.step_recovery(starts, errors, 4.0, 0.0125, 4.0)
    bad = errors.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        measure.step_recovery(starts, bad, 40.0, 0.0125, 40.0)
    with pytest.raises(MeasureError):
        measure.step_recovery(starts[:-1], errors, 40.0, 0.0125, 40.0)


# -----------------------------------------------------------------------------
# STOP outcomes
# -----------------------------------------------------------------------------
def event_for(stop, edge, counter):
    """The word of a perfect column for a STOP captured at 'edge'."""
    fine = int(np.floor((edge - stop - LATENCY) / LSB))
    return edge, (32 * counter - fine) % 8192


def test_outcomes_known_answer():
    stops = [10.3, 20.1, 30.2]
    events = [event_for(10.3, 12.0, 3), event_for(30.2, 32.0, 8)]
    outcomes, spurious = decode.stop_outcomes(events, stops, [3, 8], LATENCY, LSB)
    assert [stop for stop, _ in outcomes] == pytest.approx(stops)
    assert outcomes[0][1] <= 0.5 and outcomes[2][1] <= 0.5
    assert outcomes[1][1] is None
    assert spurious == 0


def test_outcomes_find_a_word_two_codes_off():
    edge, value = event_for(10.3, 12.0, 3)
    outcomes, _ = decode.stop_outcomes([(edge, value - 2)], [10.3], [3], LATENCY, LSB)
    assert outcomes[0][1] == pytest.approx(2.0, abs=0.5)


def test_outcomes_count_a_second_word_and_an_early_one_as_spurious():
    events = [(9.0, 100), event_for(10.3, 12.0, 3), event_for(10.3, 16.0, 4)]
    outcomes, spurious = decode.stop_outcomes(events, [10.3], [0, 3, 4], LATENCY, LSB)
    assert spurious == 2
    assert outcomes[0][1] <= 0.5


def test_outcomes_leave_out_stops_before_the_start():
    outcomes, spurious = decode.stop_outcomes([event_for(10.3, 12.0, 3)], [5.0, 10.3], [3], LATENCY, LSB, after=6.0)
    assert len(outcomes) == 1 and spurious == 0


def test_outcomes_refuse_bad_input():
    with pytest.raises(MeasureError):
        decode.stop_outcomes([event_for(10.3, 12.0, 3)], [10.3], [], LATENCY, LSB)
    with pytest.raises(MeasureError):
        decode.stop_outcomes([event_for(10.3, 12.0, 3)], [np.nan], [3], LATENCY, LSB)
    with pytest.raises(MeasureError):
        decode.stop_outcomes([event_for(10.3, 12.0, 3)], [10.3], [3], LATENCY, 0.0)
