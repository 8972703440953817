# =============================================================================
# test_measure.py  known answers for the measurement code
# =============================================================================

import numpy as np
import pytest

from tdc import measure
from tdc.measure import MeasureError

LSB = 125.0
PERIOD = 4000.0


def ideal_taps(offset=7.0):
    return offset + LSB * np.arange(33)


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------
def test_rising_crossing_is_interpolated():
    time = np.array([0.0, 2.0, 3.0, 6.0])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([2.25])
    assert measure.crossings(time, value, 0.25, "fall").size == 0


def test_falling_crossing_is_told_from_rising():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([1.0, 1.0, 0.0, 0.0, 1.0])
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([1.5])
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([3.5])


def test_clear_time_is_the_last_fall_below_the_level():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    early = np.array([1.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    late = np.array([1.0, 1.0, 1.0, 0.0, 0.0, 0.0])
    for levels in ({"early": early, "late": late}, {"late": late, "early": early}):
        instant, node = measure.clear_time(time, levels, 0.5, 4.5, 0.1)
        assert instant == pytest.approx(2.9)
        assert node == "late"


def test_clear_time_counts_a_node_that_rises_again():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    relapse = np.array([1.0, 0.0, 0.0, 1.0, 1.0])
    assert measure.clear_time(time, {"tap16": relapse}, 0.0, 3.5, 0.5) == (3.5, "tap16")
    assert measure.clear_time(time, {"tap16": relapse}, 0.0, 1.8, 0.5) == (pytest.approx(0.5), "tap16")


def test_clear_time_of_a_clear_window_is_its_start():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.clear_time(time, {"tap0": np.zeros(3)}, 0.5, 1.5, 0.1) == (0.5, None)


def test_clear_time_refuses_missing_or_garbled_input():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.clear_time(time, {}, 0.0, 1.0, 0.1)
    with pytest.raises(MeasureError):
        measure.clear_time(time, {"tap0": np.array([0.0, np.nan, 0.0])}, 0.0, 1.0, 0.1)
    with pytest.raises(MeasureError):
        measure.clear_time(time, {"tap0": np.zeros(3)}, 0.0, 3.0, 0.1)
    with pytest.raises(MeasureError):
        measure.clear_time(time, {"tap0": np.zeros(3)}, 1.0, 1.0, 0.1)


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0, np.nan], [0.0, 1.0, 1.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0, 1.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 1.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_level_outside_waveform_fails():
    with pytest.raises(MeasureError):
        measure.level_at([0.0, 1.0], [0.0, 1.0], 2.0)


# -----------------------------------------------------------------------------
# Span, DNL, missing codes
# -----------------------------------------------------------------------------
def test_span_of_ideal_line():
    assert measure.span(ideal_taps()) == pytest.approx(4000.0)


def test_span_needs_every_tap():
    with pytest.raises(MeasureError):
        measure.span(ideal_taps()[:-1])
    taps = ideal_taps()
    taps[9] = np.nan
    with pytest.raises(MeasureError):
        measure.span(taps)


def test_ideal_line_has_no_dnl():
    widths = measure.bin_widths(ideal_taps(), PERIOD)
    assert widths.size == 32
    assert widths.sum() == pytest.approx(PERIOD)
    assert np.abs(measure.dnl(widths, LSB)).max() == pytest.approx(0.0, abs=1e-12)


def test_late_tap_widens_one_bin_and_narrows_the_next():
    taps = ideal_taps()
    taps[5] += 50.0
    widths = measure.bin_widths(taps, PERIOD)
    code_dnl = measure.dnl(widths, LSB)
    assert code_dnl[3] == pytest.approx(0.4)    # code 4: tap 4 to tap 5
    assert code_dnl[4] == pytest.approx(-0.4)   # code 5: tap 5 to tap 6
    assert abs(measure.worst(code_dnl)) == pytest.approx(0.4)


def test_short_line_widens_the_boundary_bin():
    taps = ideal_taps(0.0)
    taps[32] = 3900.0
    widths = measure.bin_widths(taps, PERIOD)
    assert widths[-1] == pytest.approx(125.0 + 100.0)
    assert measure.dnl(widths, LSB)[-1] == pytest.approx(0.8)
    # the same line under a clock twice as slow leaves a boundary bin of 33 LSB
    assert measure.dnl(measure.bin_widths(taps, 2 * PERIOD), LSB)[-1] == pytest.approx(32.8)


def test_crossed_taps_are_a_missing_code():
    taps = ideal_taps()
    taps[6] = taps[5] - 10.0
    assert measure.missing_codes(measure.bin_widths(taps, PERIOD)) == 1
    assert measure.missing_codes(measure.bin_widths(ideal_taps(), PERIOD)) == 0


def test_worst_keeps_sign_in_either_order():
    assert measure.worst([-0.3, 0.5]) == pytest.approx(0.5)
    assert measure.worst([0.5, -0.3]) == pytest.approx(0.5)
    assert measure.worst([0.6, -0.7]) == pytest.approx(-0.7)
    assert measure.worst([-0.7, 0.6]) == pytest.approx(-0.7)
    with pytest.raises(MeasureError):
        measure.worst([])


def test_worst_span_in_either_order():
    assert measure.worst_span([3990.0, 4030.0], 4000.0) == pytest.approx(4030.0)
    assert measure.worst_span([4030.0, 3990.0], 4000.0) == pytest.approx(4030.0)
    assert measure.worst_span([3960.0, 4020.0], 4000.0) == pytest.approx(3960.0)
    assert measure.worst_span([4020.0, 3960.0], 4000.0) == pytest.approx(3960.0)


# -----------------------------------------------------------------------------
# INL from a histogram
# -----------------------------------------------------------------------------
def test_histogram_inl():
    code_dnl, code_inl = measure.inl_from_histogram([100, 100, 200, 0])
    assert code_dnl == pytest.approx([0.0, 0.0, 1.0, -1.0])
    assert code_inl == pytest.approx([0.0, 0.0, 0.5, 0.5])
    _, flat = measure.inl_from_histogram([50, 50, 50, 50])
    assert np.abs(flat).max() == pytest.approx(0.0)


def test_histogram_inl_rejects_bad_counts():
    for counts in ([], [3], [1, -1], [0, 0], [1, np.nan]):
        with pytest.raises(MeasureError):
            measure.inl_from_histogram(counts)


# -----------------------------------------------------------------------------
# Loop: phase error, lock time, overshoot
# -----------------------------------------------------------------------------
def test_cycle_errors_pair_feedback_with_next_reference():
    ref = np.array([0.0, 4.0, 8.0, 12.0])
    fb = np.array([3.9, 7.95, 12.02])
    starts, errors = measure.cycle_errors(ref, fb, 4.0)
    assert starts == pytest.approx([0.0, 4.0, 8.0])
    assert errors == pytest.approx([-0.1, -0.05, 0.02])


def test_cycle_errors_follow_a_delay_past_one_period():
    ref = np.array([0.0, 4.0, 8.0, 12.0])
    fb = np.array([4.3, 8.2, 11.9])
    starts, errors = measure.cycle_errors(ref, fb, 4.0)
    assert errors == pytest.approx([0.3, 0.2, -0.1])
    assert starts == pytest.approx([0.0, 4.0, 8.0])


def test_cycle_errors_skip_a_missing_edge():
    ref = np.array([0.0, 4.0, 8.0, 12.0])
    fb = np.array([3.9, 11.95])
    starts, errors = measure.cycle_errors(ref, fb, 4.0)
    assert starts == pytest.approx([0.0, 8.0])
    assert errors == pytest.approx([-0.1, -0.05])


def test_cycle_errors_pair_a_short_start_delay_with_its_own_launch():
    # at the fast corner the loop starts near half a period
    ref = np.array([0.0, 4.0, 8.0, 12.0])
    fb = np.array([1.996, 6.2, 10.0])
    starts, errors = measure.cycle_errors(ref, fb, 4.0)
    assert starts == pytest.approx([0.0, 4.0, 8.0])
    assert errors == pytest.approx([-2.004, -1.8, -2.0])


def test_cycle_errors_reject_uneven_reference():
    with pytest.raises(MeasureError):
        measure.cycle_errors([0.0, 4.0, 16.0], [3.9, 7.9], 4.0)
    with pytest.raises(MeasureError):
        measure.cycle_errors([0.0, 4.0], [3.9], 4.0)


def test_lock_time_is_last_excursion():
    starts = np.arange(6) * 4.0
    errors = np.array([-1.0, -0.5, 0.2, -0.03, 0.02, 0.01])
    assert measure.lock_time(starts, errors, 0.05) == pytest.approx(12.0)
    assert measure.lock_time(starts, errors, 0.05, after=2.0) == pytest.approx(10.0)
    assert measure.lock_time(starts, errors, 2.0) == pytest.approx(0.0)


def test_lock_time_fails_when_never_settled():
    with pytest.raises(MeasureError):
        measure.lock_time([0.0, 4.0], [0.0, 0.3], 0.05)


def test_overshoot_sign_and_size():
    assert measure.overshoot([-1.0, -0.2, 0.1, 0.0], 0.0) == pytest.approx(0.1)
    assert measure.overshoot([1.0, 0.2, -0.1, 0.0], 0.0) == pytest.approx(0.1)
    assert measure.overshoot([-1.0, -0.5, -0.1, 0.0], 0.0) == pytest.approx(0.0)


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------
def test_mean_power_of_constant_and_pulse():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    current = np.full(5, 1e-3)
    assert measure.mean_power(time, current, 1.8, 0.0, 4e-9) == pytest.approx(1.8e-3)
    pulse = np.array([0.0, 0.0, 2e-3, 0.0, 0.0])
    # triangle of 2 pC over 4 ns at 1.8 V
    assert measure.mean_power(time, pulse, 1.8, 0.0, 4e-9) == pytest.approx(1.8 * 2e-12 / 4e-9)
    with pytest.raises(MeasureError):
        measure.mean_power(time, current, 1.8, 0.0, 5e-9)


def test_event_rate_power():
    total = measure.event_rate_power(1e-3, 2e-3, 100e-9, 10, 1e6)
    assert total == pytest.approx(1.01e-3)
    with pytest.raises(MeasureError):
        measure.event_rate_power(1e-3, 2e-3, 100e-9, 0, 1e6)


def test_supply_power_takes_the_source_convention():
    time = np.array([0.0, 1e-9, 2e-9])
    delivered = np.full(3, -1e-3)       # ngspice: a supply delivering 1 mA reads -1 mA
    assert measure.supply_power(time, delivered, 1.8, 0.0, 2e-9) == pytest.approx(1.8e-3)
    assert measure.supply_power(time, -delivered, 1.8, 0.0, 2e-9) == pytest.approx(-1.8e-3)


# -----------------------------------------------------------------------------
# Sampler decision instant
# -----------------------------------------------------------------------------
def test_decision_lead_is_midway_at_the_flip_in_any_order():
    leads = [10.0, 30.0, 50.0, 70.0]
    taken = [False, False, True, True]
    assert measure.decision_lead(leads, np.array(taken)) == pytest.approx(40.0)
    assert measure.decision_lead(leads[::-1], np.array(taken[::-1])) == pytest.approx(40.0)
    # a flip one step later moves the decision time by one step, not two
    assert measure.decision_lead(leads, np.array([False, False, False, True])) == pytest.approx(60.0)


def test_decision_lead_refuses_a_backwards_or_repeated_flip():
    leads = [10.0, 30.0, 50.0, 70.0]
    with pytest.raises(MeasureError):
        measure.decision_lead(leads, np.array([True, True, False, False]))
    with pytest.raises(MeasureError):
        measure.decision_lead(leads, np.array([False, True, False, True]))
    with pytest.raises(MeasureError):
        measure.decision_lead(leads, np.array([1.8, 0.0, 1.8, 1.8]))
    with pytest.raises(MeasureError):
        measure.decision_lead(leads[:3], np.array([False, True, True, True]))
    with pytest.raises(MeasureError):
        measure.decision_lead([10.0, np.nan, 50.0, 70.0], np.array([False, False, True, True]))


# -----------------------------------------------------------------------------
# Spans before the reset, delay slope against a bias rail
# -----------------------------------------------------------------------------
def test_unperturbed_spans_keep_waves_ahead_of_their_reset():
    launches = [0.0, 8000.0, 16000.0]
    arrivals = [4010.0, 12020.0, 20300.0]
    resets = [4500.0, 12010.0, 20100.0]
    spans, late = measure.unperturbed_spans(launches, arrivals, resets, 5000.0)
    assert spans == pytest.approx([4010.0])
    assert late == 2


def test_unperturbed_spans_ignore_a_reset_before_the_launch():
    spans, late = measure.unperturbed_spans([1000.0], [5020.0], [900.0, 5500.0], 5000.0)
    assert spans == pytest.approx([4020.0])
    assert late == 0


def test_unperturbed_spans_skip_a_wave_that_never_arrives():
    spans, late = measure.unperturbed_spans([0.0, 8000.0], [12000.0], [600.0, 12500.0], 5000.0)
    assert spans == pytest.approx([4000.0])
    assert late == 0


def test_unperturbed_spans_count_an_arrival_at_the_reset_as_late():
    spans, late = measure.unperturbed_spans([0.0], [4000.0], [4000.0], 5000.0)
    assert spans.size == 0
    assert late == 1


def test_unperturbed_spans_take_the_earliest_reset_and_arrival_in_any_order():
    spans, late = measure.unperturbed_spans([0.0], [4030.0, 4010.0], [4600.0, 4005.0], 5000.0)
    assert spans.size == 0
    assert late == 1
    spans, late = measure.unperturbed_spans([0.0], [4010.0, 4030.0], [4005.0, 4600.0], 5000.0)
    assert spans.size == 0
    assert late == 1
    spans, late = measure.unperturbed_spans([0.0], [4030.0, 4010.0], [4600.0, 4500.0], 5000.0)
    assert spans == pytest.approx([4010.0])


def test_unperturbed_spans_need_a_reset_after_every_launch():
    with pytest.raises(MeasureError):
        measure.unperturbed_spans([0.0, 8000.0], [4000.0, 12000.0], [4500.0], 5000.0)
    with pytest.raises(MeasureError):
        measure.unperturbed_spans([0.0], [4000.0], [], 5000.0)


def test_unperturbed_spans_reject_garbled_times():
    with pytest.raises(MeasureError):
        measure.unperturbed_spans([0.0, np.nan], [4000.0], [], 5000.0)
    with pytest.raises(MeasureError):
        measure.unperturbed_spans([0.0], [4000.0], [], 0.0)


def test_delay_slope_of_a_linear_sweep_in_either_direction():
    levels = np.array([0.4, 0.5, 0.6, 0.7])
    delays = 6000.0 - 4000.0 * levels
    assert measure.delay_slope(levels, delays, 4000.0) == pytest.approx(-4000.0)
    assert measure.delay_slope(levels[::-1], delays[::-1], 4000.0) == pytest.approx(-4000.0)
    assert measure.delay_slope(levels, 2000.0 + 4000.0 * levels, 4000.0) == pytest.approx(4000.0)


def test_delay_slope_of_a_bent_sweep_is_taken_where_it_meets_target():
    levels = np.array([0.4, 0.5, 0.6, 0.7])
    delays = 3000.0 + 40000.0 * (levels - 0.75) ** 2
    root = 0.75 - np.sqrt(1000.0 / 40000.0)
    expected = 80000.0 * (root - 0.75)
    assert measure.delay_slope(levels, delays, 4000.0) == pytest.approx(expected, rel=1e-9)
    assert measure.delay_slope(levels[::-1], delays[::-1], 4000.0) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(-12649.1, abs=0.1)


def test_delay_slope_of_two_points_is_their_secant():
    assert measure.delay_slope([0.5, 0.6], [4400.0, 3900.0], 4000.0) == pytest.approx(-5000.0)
    assert measure.delay_slope([0.4, 0.5, 0.6], [np.nan, 4400.0, 3900.0], 4000.0) == pytest.approx(-5000.0)


def test_delay_slope_rejects_a_bad_sweep():
    with pytest.raises(MeasureError):
        measure.delay_slope([0.4, 0.5], [4400.0, 3900.0], 5000.0)
    with pytest.raises(MeasureError):
        measure.delay_slope([0.4, 0.5, 0.6], [4400.0, 3900.0, 4100.0], 4000.0)
    with pytest.raises(MeasureError):
        measure.delay_slope([0.4, 0.5], [4400.0], 4000.0)
    with pytest.raises(MeasureError):
        measure.delay_slope([0.4, 0.5], [np.nan, 4000.0], 4000.0)
    with pytest.raises(MeasureError):
        measure.delay_slope([0.4, np.nan, 0.6], [4400.0, 4000.0, 3900.0], 4000.0)
