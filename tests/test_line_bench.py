# =============================================================================
# test_line_bench.py  tap times and bias search of the line bench
# =============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from tdc.measure import MeasureError

spec = importlib.util.spec_from_file_location("line_bench", Path(__file__).parent.parent / "benches" / "line.py")
line = importlib.util.module_from_spec(spec)
spec.loader.exec_module(line)

PERIOD = 4e-9
LSB = PERIOD / 32
LEVEL = 0.9
RAMP = 40e-12


def pulse(time, rises, width=PERIOD / 2):
    """0 to 1.8 V pulses with linear edges, each starting its rise at a given time."""
    value = np.zeros_like(time)
    for start in rises:
        value = np.maximum(value, np.interp(time, [start, start + RAMP, start + width, start + width + RAMP],
                                            [0.0, 1.8, 1.8, 0.0], left=0.0, right=0.0))
    return value


def line_run(end=15.5e-9, extra=None, drop=None):
    """Taps that each trail the last by one LSB plus a known ripple, launched one period apart.

    Tap 0 follows each clock edge by 1 ns, and the run stops at 'end' with
    later launches part way along the line, as in the bench.
    """
    time = np.linspace(0.0, end, 31001)
    ripple = 3e-12 * np.sin(np.arange(33))
    launches = np.arange(5)[:, None]
    starts = line.CLOCK_START + 1e-9 + launches * PERIOD + LSB * np.arange(33)[None, :] + ripple[None, :]
    vectors = {"time": time}
    for index in range(33):
        rises = [start for start in starts[:, index] if start + RAMP < end]
        if index == drop:
            rises = rises[:-1]
        vectors[line.probe(index)] = pulse(time, rises)
        if index == extra:
            vectors[line.probe(index)] += pulse(time, [0.5e-9], width=0.1e-9)
    # mid-swing of a linear edge comes half a ramp after its start
    return vectors, starts + RAMP / 2


# -----------------------------------------------------------------------------
# Tap times
# -----------------------------------------------------------------------------
def test_tap_times_take_the_asked_launch_and_its_rising_edges():
    vectors, expected = line_run()
    assert line.tap_times(vectors, LEVEL, 2) == pytest.approx(expected[2], abs=0.05e-12)
    assert line.tap_times(vectors, LEVEL, 0) == pytest.approx(expected[0], abs=0.05e-12)
    # a falling edge would sit half a period late
    assert line.tap_times(vectors, LEVEL, 1)[0] - expected[1][0] == pytest.approx(0.0, abs=0.05e-12)


def test_span_of_the_known_line():
    vectors, _ = line_run()
    assert line.measure.span(line.tap_times(vectors, LEVEL, 2)) == pytest.approx(
        PERIOD + 3e-12 * np.sin(32), abs=0.05e-12)


def test_launch_not_through_the_line_fails():
    vectors, _ = line_run()
    with pytest.raises(MeasureError, match="had not reached tap"):
        line.tap_times(vectors, LEVEL, 3)


def test_extra_or_missing_edge_fails():
    for extra in (0, 17):
        vectors, _ = line_run(extra=extra)
        with pytest.raises(MeasureError, match="more often"):
            line.tap_times(vectors, LEVEL, 0)
    vectors, _ = line_run(drop=10)
    with pytest.raises(MeasureError, match="more often"):
        line.tap_times(vectors, LEVEL, 0)
    vectors, _ = line_run(drop=32)
    with pytest.raises(MeasureError, match="had not reached tap 32"):
        line.tap_times(vectors, LEVEL, 2)


def test_clock_edges_before_the_run_end():
    assert line.launches_before(line.CLOCK_START) == 0
    assert line.launches_before(line.CLOCK_START + 1e-12) == 1
    assert line.launches_before(15.5e-9) == 4


def test_cut_run_gives_a_sweep_span_or_nothing():
    vectors, expected = line_run(end=7e-9)
    assert line.sweep_span(vectors, LEVEL) == pytest.approx(expected[0][32] - expected[0][0], abs=0.05e-12)
    vectors, _ = line_run(end=5e-9)
    assert np.isnan(line.sweep_span(vectors, LEVEL))


def test_garbled_waveform_fails():
    vectors, _ = line_run()
    vectors[line.probe(9)] = vectors[line.probe(9)][:-1]
    with pytest.raises(MeasureError):
        line.tap_times(vectors, LEVEL, 2)


def test_missing_tap_vector_fails():
    vectors, _ = line_run()
    del vectors[line.probe(20)]
    with pytest.raises(MeasureError, match="TAP_PROBE"):
        line.check_probes(vectors, "sweep")
    with pytest.raises(MeasureError, match="TAP_PROBE"):
        line.tap_times(vectors, LEVEL, 2)


# -----------------------------------------------------------------------------
# Bias search
# -----------------------------------------------------------------------------
def concave_span(vctrl):
    """A line whose speed rises as the square root of VCTRL above 0.4 V."""
    return 1.0 / (0.3e9 * np.sqrt(max(vctrl - 0.4, 0.0)) + 1e-3)


ROOT = 0.4 + ((1.0 / PERIOD - 1e-3) / 0.3e9) ** 2


SWEEP = line.SWEEP_VCTRL + (1.8,)


def sweep_of(model):
    return lambda points: [model(point) for point in points]


def test_next_control_uses_the_closest_bracket_in_either_order():
    points = [(0.6, concave_span(0.6)), (1.0, concave_span(1.0)), (1.1, concave_span(1.1)),
              (1.5, concave_span(1.5))]
    speed = [1.0 / concave_span(1.0), 1.0 / concave_span(1.1)]
    expected = 1.0 + 0.1 * (1.0 / PERIOD - speed[0]) / (speed[1] - speed[0])
    assert line.next_control(points, PERIOD) == pytest.approx(expected, rel=1e-9)
    assert line.next_control(points[::-1], PERIOD) == pytest.approx(expected, rel=1e-9)
    assert abs(expected - ROOT) < 0.01


def test_next_control_needs_a_bracket():
    with pytest.raises(MeasureError):
        line.next_control([(1.2, concave_span(1.2)), (1.5, concave_span(1.5))], PERIOD)
    with pytest.raises(MeasureError):
        line.next_control([(1.0, 4.5e-9), (1.2, 3.5e-9), (1.3, 4.2e-9)], PERIOD)


def flat_top_span(vctrl):
    """A line whose speed levels off towards VDD, as the drawn line's does at slow."""
    return 1.0 / (0.2625e9 * np.tanh(max(vctrl - 0.4, 0.0) / 0.45) + 1e-3)


def test_next_control_takes_the_secant_of_the_steps_inside_the_bracket():
    points = [(1.0, 4.4e-9), (1.8, 3.8e-9), (1.30, 3.95e-9), (1.26, 3.98e-9)]
    secant = 1.26 + (1.0 / PERIOD - 1.0 / 3.98e-9) * (1.26 - 1.30) / (1.0 / 3.98e-9 - 1.0 / 3.95e-9)
    assert line.next_control(points, PERIOD, points[2:]) == pytest.approx(secant, rel=1e-9)
    bracket = line.next_control(points, PERIOD)
    assert bracket > 1.0 and abs(bracket - secant) > 1e-3


def test_next_control_keeps_the_bracket_when_the_secant_leaves_it():
    points = [(1.0, 4.4e-9), (1.8, 3.8e-9), (1.30, 3.99e-9), (1.26, 3.98e-9)]
    assert line.next_control(points, PERIOD, points[2:]) == pytest.approx(line.next_control(points, PERIOD))


def test_next_control_halves_the_judged_bracket_from_the_third_step():
    points = [(1.0, 4.4e-9), (1.8, 3.8e-9)]
    steps = [(1.473, 4.00563e-9), (1.481, 4.00288e-9), (1.489, 3.99233e-9)]
    assert line.next_control(points + steps, PERIOD, steps) == pytest.approx(1.485)
    assert line.next_control(points + steps[::-1], PERIOD, steps[::-1]) == pytest.approx(1.485)
    assert line.next_control(points + steps[:2], PERIOD, steps[:2]) != pytest.approx(1.485)


def test_search_converges_on_a_span_that_reads_off_a_smooth_curve():
    def rough(vctrl):
        return flat_top_span(vctrl) + 1.5e-12 * np.sin(vctrl * 2.1e4)

    vctrl, span, steps, _ = line.search(sweep_of(rough), rough, SWEEP)
    assert abs(span - PERIOD) <= line.SPAN_TOLERANCE
    assert steps <= line.MAX_STEPS


def test_search_converges_when_the_judged_launch_reads_apart_from_the_sweep():
    for offset in (-20e-12, 10e-12):
        def judged(vctrl):
            return flat_top_span(vctrl) + offset
        vctrl, span, steps, _ = line.search(sweep_of(flat_top_span), judged, SWEEP)
        assert abs(span - PERIOD) <= line.SPAN_TOLERANCE
        assert steps <= 3


def test_search_finds_the_one_period_control():
    vctrl, span, steps, points = line.search(sweep_of(concave_span), concave_span, SWEEP)
    assert 1.0 < ROOT < 1.2
    assert vctrl == pytest.approx(ROOT, abs=2e-4)
    assert abs(span - PERIOD) <= line.SPAN_TOLERANCE
    assert steps <= line.MAX_STEPS
    assert len(points) == len(SWEEP) + steps


def test_search_skips_sweep_points_too_slow_for_the_run():
    def cut(vctrl):
        span = concave_span(vctrl)
        return span if span < 5e-9 else np.nan
    assert line.search(sweep_of(cut), cut, SWEEP)[0] == pytest.approx(ROOT, abs=2e-4)


def test_search_fails_out_of_range_or_unsettled():
    with pytest.raises(MeasureError, match="slower than 4.000 ns even at VCTRL 1.800 V"):
        line.search(sweep_of(lambda vctrl: 2 * concave_span(vctrl)), concave_span, SWEEP)
    with pytest.raises(MeasureError, match="faster than 4.000 ns even at VCTRL 0.400 V"):
        line.search(sweep_of(lambda vctrl: 0.5 * concave_span(vctrl + 0.2)), concave_span, SWEEP)

    def jump(vctrl):
        return PERIOD + (5e-12 if vctrl < ROOT else -5e-12) + (vctrl - ROOT) * -1e-9
    with pytest.raises(MeasureError, match="did not come within"):
        line.search(sweep_of(jump), jump, SWEEP)

    with pytest.raises(MeasureError):
        line.search(sweep_of(concave_span), lambda vctrl: np.nan, SWEEP)
    with pytest.raises(MeasureError):
        line.search(lambda points: [np.nan] * len(points), concave_span, SWEEP)


def test_search_halves_the_gap_to_a_point_too_slow_for_the_run():
    def quick(vctrl):
        return concave_span(vctrl + 0.4)

    def cut(vctrl):
        span = quick(vctrl)
        return span if span < 4.2e-9 else np.nan
    vctrl, span, steps, points = line.search(sweep_of(cut), quick, SWEEP)
    assert vctrl == pytest.approx(ROOT - 0.4, abs=2e-4)
    assert [point for point, _ in points[len(SWEEP):len(points) - steps]] == pytest.approx([0.7, 0.65])


def test_search_steps_below_the_sweep():
    def quick(vctrl):
        return concave_span(vctrl + 0.5)
    vctrl, span, steps, points = line.search(sweep_of(quick), quick, SWEEP)
    assert vctrl == pytest.approx(ROOT - 0.5, abs=2e-4)
    assert [point for point, _ in points[len(SWEEP):len(points) - steps]] == pytest.approx([0.5])


def test_slower_point_stops_at_the_lowest_control():
    assert line.slower_point([(0.6, 3e-9), (0.8, 2e-9)]) == pytest.approx(0.5)
    assert line.slower_point([(0.45, 3e-9), (0.8, 2e-9)]) is None
    assert line.slower_point([(0.5, np.nan), (0.6, 3e-9)], lowest=0.55) == pytest.approx(0.55)
