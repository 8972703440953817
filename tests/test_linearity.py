# =============================================================================
# test_linearity.py  line DNL figures and lock settling, known answers
# =============================================================================

import numpy as np
import pytest

from tdc import measure
from tdc.measure import MeasureError

PERIOD = 4e-9
LSB = PERIOD / 32


def taps(offset=1e-7):
    return offset + LSB * np.arange(33)


# -----------------------------------------------------------------------------
# Line linearity
# -----------------------------------------------------------------------------
def test_ideal_line_is_flat():
    figures = measure.line_linearity(taps(), PERIOD)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["missing_codes"] == 0
    assert figures["span"] == pytest.approx(PERIOD)


def test_lsb_is_one_period_over_32():
    # a line 10 % short everywhere keeps equal bins but sits against the period
    short = 1e-7 + 0.9 * LSB * np.arange(33)
    figures = measure.line_linearity(short, PERIOD)
    # boundary bin: tap 1 at 0.9 LSB plus 32 - 28.8 LSB left of the period
    assert figures["boundary_dnl_lsb"] == pytest.approx(3.1, rel=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(3.1, rel=1e-6)
    # against a period twice as long: 36.1 of the old LSB in 8 ns / 32
    assert measure.line_linearity(short, 2 * PERIOD)["boundary_dnl_lsb"] == pytest.approx(17.05, rel=1e-6)


def test_boundary_bin_alone_is_caught():
    long_line = taps()
    long_line[32] += 0.5 * LSB        # tap 32 late narrows the boundary bin only
    figures = measure.line_linearity(long_line, PERIOD)
    assert figures["boundary_dnl_lsb"] == pytest.approx(-0.5)
    assert figures["dnl_lsb"] == pytest.approx(0.5)


def test_worst_bin_wins_in_either_order():
    line = taps()
    line[5] += 0.3 * LSB
    line[20] -= 0.6 * LSB
    assert measure.line_linearity(line, PERIOD)["dnl_lsb"] == pytest.approx(0.6)
    line = taps()
    line[5] += 0.6 * LSB
    line[20] -= 0.3 * LSB
    assert measure.line_linearity(line, PERIOD)["dnl_lsb"] == pytest.approx(0.6)


def test_crossed_taps_are_missing_codes():
    line = taps()
    line[10] = line[11] + 0.1 * LSB
    assert measure.line_linearity(line, PERIOD)["missing_codes"] == 1


def test_bad_tap_times_fail():
    line = taps()
    line[7] = line[6]
    with pytest.raises(MeasureError):
        measure.line_linearity(line, PERIOD)
    line = taps()
    line[3] = np.nan
    with pytest.raises(MeasureError):
        measure.line_linearity(line, PERIOD)
    with pytest.raises(MeasureError):
        measure.line_linearity(taps()[:32], PERIOD)
    with pytest.raises(MeasureError):
        measure.line_linearity(taps(), 0.0)


# -----------------------------------------------------------------------------
# Settling from reset
# -----------------------------------------------------------------------------
def ringing(settled=10e-12, cycles=100):
    starts = 10e-9 + PERIOD * np.arange(cycles)
    errors = settled + 300e-12 * np.exp(-np.arange(cycles) / 8.0) * np.cos(np.arange(cycles) * 0.7)
    return starts, errors


def test_lock_is_settling_about_a_static_error():
    starts, errors = ringing(settled=30e-12)
    settled, lock, reached = measure.settled_lock(starts, errors, 12.5e-12, 100e-9, 10e-9, starts[-1] + PERIOD)
    assert settled == pytest.approx(30e-12, abs=0.5e-12)
    assert reached
    # the envelope falls below 12.5 ps after 8 ln(24) = 25.4 cycles
    assert 60e-9 < lock < 110e-9


def test_a_static_error_does_not_hide_lock():
    # the same ringing about 40 ps and about 0 locks at the same time
    starts, errors = ringing(settled=40e-12)
    _, lock_offset, _ = measure.settled_lock(starts, errors, 12.5e-12, 100e-9, 10e-9, starts[-1] + PERIOD)
    _, lock_zero, _ = measure.settled_lock(starts, errors - 40e-12, 12.5e-12, 100e-9, 10e-9, starts[-1] + PERIOD)
    assert lock_offset == pytest.approx(lock_zero)


def test_lock_is_the_last_exit_not_the_first_entry():
    starts = 10e-9 + PERIOD * np.arange(60)
    errors = np.zeros(60)
    errors[:5] = 200e-12
    errors[20] = 50e-12                 # one late excursion
    _, lock, reached = measure.settled_lock(starts, errors, 12.5e-12, 100e-9, 10e-9, starts[-1] + PERIOD)
    assert reached
    assert lock == pytest.approx(starts[21] - 10e-9)


def test_a_loop_still_moving_reads_as_the_run_length():
    starts = 10e-9 + PERIOD * np.arange(60)
    errors = np.linspace(500e-12, 0.0, 60)
    end = starts[-1] + PERIOD
    _, lock, reached = measure.settled_lock(starts, errors, 12.5e-12, 100e-9, 10e-9, end)
    assert not reached
    assert lock == pytest.approx(end - 10e-9)


def test_not_a_number_never_locks():
    starts = 10e-9 + PERIOD * np.arange(60)
    with pytest.raises(MeasureError):
        measure.settled_lock(starts, np.full(60, np.nan), 12.5e-12, 100e-9, 10e-9, starts[-1] + PERIOD)
    with pytest.raises(MeasureError):
        measure.lock_time(starts, np.full(60, np.nan), 12.5e-12)


# -----------------------------------------------------------------------------
# Control voltage for a delay
# -----------------------------------------------------------------------------
def test_control_for_delay_on_a_line_of_linear_speed():
    control = np.array([0.5, 0.8, 1.1, 1.4])
    delay = 1.0 / (1e9 * (control - 0.3))        # speed rises 1 per ns per volt
    assert measure.control_for_delay(control, delay, 4e-9) == pytest.approx(0.55)
    assert measure.control_for_delay(control, delay, 1e-9) == pytest.approx(1.3)


def test_control_for_delay_skips_runs_with_no_edge():
    control = np.array([0.4, 0.5, 0.8, 1.1])
    delay = np.array([np.nan, 5e-9, 2e-9, 1e-9])
    value = measure.control_for_delay(control, delay, 4e-9)
    assert 0.5 < value < 0.8


def test_control_for_delay_fails_out_of_range_or_garbled():
    control = np.array([0.5, 0.8, 1.1])
    with pytest.raises(MeasureError):
        measure.control_for_delay(control, np.array([3e-9, 2e-9, 1e-9]), 4e-9)
    with pytest.raises(MeasureError):
        measure.control_for_delay(control, np.array([5e-9, 5e-9, 1e-9]), 4e-9)
    with pytest.raises(MeasureError):
        measure.control_for_delay(control, np.array([np.nan, np.nan, 1e-9]), 4e-9)
    with pytest.raises(MeasureError):
        measure.control_for_delay(control[::-1], np.array([5e-9, 2e-9, 1e-9]), 4e-9)
