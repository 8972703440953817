# =============================================================================
# measure.py  timing, linearity, lock and power figures of the column TDC
# =============================================================================

import numpy as np

LSB_PS = 125.0
TAPS = 32
WORD_BITS = 13


class MeasureError(ValueError):
    """A waveform or a list of times that can't give the figure asked for."""


# -----------------------------------------------------------------------------
# Waveform crossings
# -----------------------------------------------------------------------------
def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("a waveform needs equal time and value vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasureError("waveform time runs backwards")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value passes level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _checked(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def level_at(time, value, when):
    """The waveform's value at the given times, linearly interpolated."""
    time, value = _checked(time, value)
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise MeasureError("a sample time lies outside the waveform")
    return np.interp(when, time, value)


def clear_time(time, levels, start, end, level):
    """Last instant in [start, end] at which any waveform is at or above level.

    levels maps a node name to its values on 'time'. A node still above level
    at 'end' gives 'end'. Returns (instant, node), or (start, None) when no
    node is above level anywhere in the window.
    """
    if not levels:
        raise MeasureError("no waveform to judge")
    if not start < end:
        raise MeasureError("the window must end after it starts")
    latest, latest_node = start, None
    for node, values in levels.items():
        t, v = _checked(time, values)
        if start < t[0] or end > t[-1]:
            raise MeasureError(f"the window lies outside the waveform of {node}")
        inside = (t > start) & (t < end)
        window_t = np.concatenate(([start], t[inside], [end]))
        window_v = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(end, t, v)]))
        above = np.nonzero(window_v >= level)[0]
        if above.size == 0:
            continue
        last = above[-1]
        if last == window_v.size - 1:
            instant = end
        else:
            v0, v1 = window_v[last], window_v[last + 1]
            t0, t1 = window_t[last], window_t[last + 1]
            instant = t0 + (v0 - level) * (t1 - t0) / (v0 - v1)
        if latest_node is None or instant > latest:
            latest, latest_node = instant, node
    return latest, latest_node


# -----------------------------------------------------------------------------
# Span and linearity from tap crossing times
# -----------------------------------------------------------------------------
def _tap_offsets(tap_times):
    times = np.asarray(tap_times, dtype=float)
    if times.shape != (TAPS + 1,):
        raise MeasureError(f"expected {TAPS + 1} tap crossing times (tap 0 to tap {TAPS}), got {times.size}")
    if not np.all(np.isfinite(times)):
        raise MeasureError("a tap crossing time is missing")
    return times - times[0]


def span(tap_times):
    """Tap 0 to tap 32, in the units of the times given."""
    return _tap_offsets(tap_times)[-1]


def worst_span(spans, target):
    """The span farthest from target, keeping its sign of error."""
    spans = np.asarray(spans, dtype=float)
    if spans.size == 0 or not np.all(np.isfinite(spans)):
        raise MeasureError("no span to judge")
    return spans[np.argmax(np.abs(spans - target))]


def unperturbed_spans(launches, arrivals, resets, longest):
    """Spans of the waves that reach the line's end before the next reset begins.

    launches: tap 0 crossings; arrivals: tap 32 crossings; resets: times at
    which the line's reset begins. A launch takes the first arrival after it
    within 'longest', and counts only when that arrival comes before the
    first reset that begins after the launch; every launch must have one.
    Returns the spans kept and the number of waves that arrived once their
    reset had begun.
    """
    launches, arrivals, resets = (np.asarray(times, dtype=float) for times in (launches, arrivals, resets))
    if not all(times.ndim == 1 and np.all(np.isfinite(times)) for times in (launches, arrivals, resets)):
        raise MeasureError("launch, arrival and reset times must be lists of numbers")
    if not longest > 0:
        raise MeasureError("the longest span must be positive")
    spans, late = [], 0
    for launch in launches:
        reset = resets[resets > launch]
        if reset.size == 0:
            raise MeasureError("a launch has no reset after it")
        arrival = arrivals[(arrivals > launch) & (arrivals < launch + longest)]
        if arrival.size == 0:
            continue
        if arrival.min() >= reset.min():
            late += 1
            continue
        spans.append(arrival.min() - launch)
    return np.asarray(spans), late


def delay_slope(levels, delays, target):
    """Slope of a line's delay against a bias level where the delay equals target.

    The levels and delays come from a sweep. Points with no delay (NaN) are
    left out; the rest must move steadily in both, and target must lie
    between two of them. The slope is that of the parabola through those two
    and the nearer of their neighbours, at the level where it meets target,
    or of the straight line through the two where they have no neighbour.
    """
    levels = np.asarray(levels, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if levels.ndim != 1 or levels.shape != delays.shape or not np.all(np.isfinite(levels)):
        raise MeasureError("bias levels and delays must pair up")
    known = np.isfinite(delays)
    levels, delays = levels[known], delays[known]
    if levels.size < 2:
        raise MeasureError("two or more delays are needed for a slope")
    steps = np.diff(levels)
    changes = np.diff(delays)
    if not (np.all(steps > 0) or np.all(steps < 0)) or not (np.all(changes > 0) or np.all(changes < 0)):
        raise MeasureError("the sweep does not move steadily in level and delay")
    inside = np.nonzero((delays[:-1] - target) * (delays[1:] - target) <= 0)[0]
    if inside.size == 0:
        raise MeasureError(f"the target delay lies outside {delays.min():.4g} to {delays.max():.4g}")
    index = inside[0]
    secant = float(changes[index] / steps[index])
    neighbours = [k for k in (index - 1, index + 2) if 0 <= k < levels.size]
    if not neighbours:
        return secant
    middle = 0.5 * (levels[index] + levels[index + 1])
    third = min(neighbours, key=lambda k: abs(levels[k] - middle))
    chosen = sorted([index, index + 1, third])
    curve = np.polyfit(levels[chosen] - middle, delays[chosen], 2)
    low, high = sorted((levels[index] - middle, levels[index + 1] - middle))
    roots = [root.real for root in np.roots(curve - np.array([0.0, 0.0, target]))
             if abs(root.imag) < 1e-12 * max(1.0, abs(root.real)) and low <= root.real <= high]
    if not roots:
        return secant
    return float(np.polyval(np.polyder(curve), roots[0]))


def bin_widths(tap_times, period):
    """Widths of the 32 codes of one period, the counter-boundary bin last.

    Code n (taps 1 to n high) covers tap n to tap n+1. The boundary word joins
    n = 0 at one edge with n = 32 at the next, so its width is tap 1's offset
    plus what tap 32 leaves of the period.
    """
    offsets = _tap_offsets(tap_times)
    if not period > 0:
        raise MeasureError("the period must be positive")
    inner = np.diff(offsets[1:])
    boundary = offsets[1] + (period - offsets[-1])
    return np.append(inner, boundary)


def dnl(widths, lsb=None):
    """DNL of each bin in LSB. The ideal LSB is the mean width unless given."""
    widths = np.asarray(widths, dtype=float)
    if widths.size == 0 or not np.all(np.isfinite(widths)):
        raise MeasureError("no bin widths")
    lsb = widths.mean() if lsb is None else lsb
    return widths / lsb - 1.0


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("nothing to judge")
    return values[np.argmax(np.abs(values))]


def missing_codes(widths):
    """Bins of zero or negative width, which no time can reach."""
    widths = np.asarray(widths, dtype=float)
    if widths.size == 0 or not np.all(np.isfinite(widths)):
        raise MeasureError("no bin widths")
    return int(np.sum(widths <= 0.0))


def line_linearity(tap_times, period):
    """DNL figures of one line from its 33 tap crossing times and the clock period.

    The LSB is one period over 32, never the mean bin, so a line locked to the
    wrong span shows in the counter-boundary bin.
    """
    times = np.asarray(tap_times, dtype=float)
    if times.size == TAPS + 1 and np.unique(times).size != times.size:
        raise MeasureError("two taps cross at exactly the same time, which points to a copied value")
    widths = bin_widths(times, period)
    code_dnl = dnl(widths, period / TAPS)
    return {
        "dnl_lsb": abs(worst(code_dnl)),
        "boundary_dnl_lsb": code_dnl[-1],
        "missing_codes": missing_codes(widths),
        "span": span(times),
    }


def inl_from_histogram(counts):
    """DNL and INL of a code-density histogram, in LSB, end-point free.

    INL at code k is the sum of the DNL of codes below it plus half its own,
    so a single wide code shows as a step centred on it.
    """
    counts = np.asarray(counts, dtype=float)
    if counts.size < 2 or np.any(counts < 0) or not np.all(np.isfinite(counts)):
        raise MeasureError("a histogram needs two or more non-negative counts")
    if counts.sum() == 0:
        raise MeasureError("the histogram is empty")
    code_dnl = counts / counts.mean() - 1.0
    code_inl = np.cumsum(code_dnl) - code_dnl / 2.0
    return code_dnl, code_inl


def control_for_delay(control, delay, target):
    """Control voltage at which a line's delay equals target.

    Interpolates the line's speed (1 / delay), which is close to linear in the
    starving current. Points with no delay (NaN: the edge never arrived) are
    left out, and the rest must speed up steadily as the control rises.
    """
    control = np.asarray(control, dtype=float)
    delay = np.asarray(delay, dtype=float)
    if control.shape != delay.shape or not np.all(np.isfinite(control)):
        raise MeasureError("control and delay points must pair up")
    known = np.isfinite(delay)
    control, delay = control[known], delay[known]
    if control.size < 2 or np.any(delay <= 0) or not np.all(np.diff(control) > 0):
        raise MeasureError("two or more positive delays at rising control values are needed")
    speed = 1.0 / delay
    if not np.all(np.diff(speed) > 0):
        raise MeasureError("the line does not speed up steadily as the control rises")
    if not speed[0] <= 1.0 / target <= speed[-1]:
        raise MeasureError(f"the target delay lies outside {delay[-1]:.4g} to {delay[0]:.4g}")
    return float(np.interp(1.0 / target, speed, control))


def decision_lead(leads, taken):
    """Lead of D over the clock at which a sampler flips from 0 to 1.

    leads: how far each sampler's D edge led its clock; taken: whether it
    captured a 1. The samplers are sorted by lead, must flip exactly once from
    0 to 1, and the flip is placed midway between its two neighbours.
    """
    leads = np.asarray(leads, dtype=float)
    taken = np.asarray(taken)
    if leads.ndim != 1 or leads.shape != taken.shape or leads.size < 2:
        raise MeasureError("one capture result is needed for each lead, two or more")
    if taken.dtype != bool or not np.all(np.isfinite(leads)):
        raise MeasureError("leads must be numbers and captures booleans")
    order = np.argsort(leads)
    leads, taken = leads[order], taken[order]
    flips = np.nonzero(taken[1:] != taken[:-1])[0]
    if flips.size != 1 or taken[0] or not taken[-1]:
        raise MeasureError("the samplers did not flip once from 0 to 1 across the sweep")
    return 0.5 * (leads[flips[0]] + leads[flips[0] + 1])


# -----------------------------------------------------------------------------
# Loop figures
# -----------------------------------------------------------------------------
def cycle_errors(ref_times, fb_times, period, shortest=0.3, longest=1.3):
    """Phase error of each launch: its own feedback edge less one period after it.

    A launch's own feedback edge is the first one that comes more than
    'shortest' periods after it, which holds while the replica delay stays
    between 'shortest' and 'longest' periods (the loop starts near half a
    period and locks at one). A launch with no feedback edge in that range is
    skipped, never paired with another launch's edge.
    """
    ref = np.asarray(ref_times, dtype=float)
    fb = np.asarray(fb_times, dtype=float)
    if ref.size < 3 or fb.size < 2:
        raise MeasureError("too few loop edges to pair")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(fb))):
        raise MeasureError("a loop edge time is not a number")
    if not 0 < shortest < longest:
        raise MeasureError("the delay range must be positive and rising")
    errors, starts = [], []
    for launch, following in zip(ref[:-1], ref[1:]):
        if not 0.5 * period < following - launch < 1.5 * period:
            raise MeasureError("reference edges are not one period apart")
        later = fb[fb > launch + shortest * period]
        if later.size == 0 or later[0] - launch >= longest * period:
            continue
        errors.append(later[0] - launch - period)
        starts.append(launch)
    if not errors:
        raise MeasureError("no feedback edge lies in the delay range of any launch")
    return np.asarray(starts), np.asarray(errors)


def _loop_cycles(starts, errors):
    """Launch times and phase errors as float arrays, checked for size and numbers."""
    starts = np.asarray(starts, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if starts.size == 0 or starts.shape != errors.shape:
        raise MeasureError("no loop cycles to judge")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(errors))):
        raise MeasureError("a loop cycle's time or error is not a number")
    return starts, errors


def lock_time(starts, errors, band, after=0.0):
    """Time from 'after' to the launch after which every error stays inside band."""
    starts, errors = _loop_cycles(starts, errors)
    if not band > 0:
        raise MeasureError("the lock band must be positive")
    outside = np.nonzero(np.abs(errors) > band)[0]
    if outside.size == 0:
        return starts[0] - after
    if outside[-1] == errors.size - 1:
        raise MeasureError("the loop is still outside the band at the last cycle")
    return starts[outside[-1] + 1] - after


def settled_lock(starts, errors, band, window, after, run_end):
    """Settled error and lock time of a run from reset.

    The settled error is the mean over the cycles that start in the last
    'window' of the run. Lock is the time from 'after' from which every cycle
    stays within 'band' of that value. A lock that comes later than the start
    of that window, or never, reads as the run's length from 'after'.
    Returns (settled, lock, reached).
    """
    starts = np.asarray(starts, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if starts.shape != errors.shape or not (np.all(np.isfinite(starts)) and np.all(np.isfinite(errors))):
        raise MeasureError("loop cycles are missing or not numbers")
    tail = starts >= run_end - window
    if np.count_nonzero(tail) < 4:
        raise MeasureError("fewer than four loop cycles in the settling window")
    settled = float(np.mean(errors[tail]))
    deviation = errors - settled
    outside = np.nonzero(np.abs(deviation) > band)[0]
    if outside.size and outside[-1] == errors.size - 1:
        return settled, run_end - after, False
    lock = lock_time(starts, deviation, band, after)
    if lock + after > run_end - window:
        return settled, run_end - after, False
    return settled, lock, True


def overshoot(errors, final):
    """Largest swing past the final error, as a share of the first error's distance from it."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2:
        raise MeasureError("too few cycles")
    start = errors[0] - final
    if start == 0:
        return 0.0
    past = -(errors - final) * np.sign(start)
    return max(0.0, past.max()) / abs(start)


def step_recovery(starts, errors, first, band, before):
    """Recovery of the loop's phase error from a disturbance after lock.

    first: start of the first launch that the disturbance can reach. The
    settled error is the mean of the launches in the 'before' ahead of it.
    Returns (settled, peak, settling, overshoot): the signed largest
    departure from the settled error, the time from 'first' to the launch
    after which every error stays within band of the settled one (None when
    the last four cycles are not all inside it), and the largest swing to
    the other side as a share of the peak.
    """
    starts, errors = _loop_cycles(starts, errors)
    if not (band > 0 and before > 0):
        raise MeasureError("the band and the settling window must be positive")
    quiet = (starts >= first - before) & (starts < first)
    if np.count_nonzero(quiet) < 4:
        raise MeasureError("fewer than four loop cycles before the disturbance")
    settled = float(np.mean(errors[quiet]))
    later = starts >= first
    if np.count_nonzero(later) < 4:
        raise MeasureError("fewer than four loop cycles after the disturbance")
    deviation = errors[later] - settled
    peak = float(deviation[np.argmax(np.abs(deviation))])
    outside = np.nonzero(np.abs(deviation) > band)[0]
    if outside.size and outside[-1] >= deviation.size - 4:
        settling = None
    else:
        settling = starts[later][outside[-1] + 1] - first if outside.size else 0.0
    past = -deviation * np.sign(peak) if peak else np.zeros_like(deviation)
    swing = max(0.0, float(past.max())) / abs(peak) if peak else 0.0
    return settled, peak, settling, swing


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------
def mean_power(time, current, volts, start, stop):
    """Mean power drawn between start and stop; current is positive into the circuit."""
    time, current = _checked(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the power window lies outside the waveform")
    inside = (time > start) & (time < stop)
    edge = np.interp([start, stop], time, current)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_current = np.concatenate(([edge[0]], current[inside], [edge[1]]))
    charge = np.trapezoid(window_current, window_time)
    return volts * charge / (stop - start)


def supply_power(time, source_current, volts, start, stop):
    """Mean power that a supply source delivers, from ngspice's source current.

    ngspice counts a source's current positive from its + node through the
    source, so a supply that delivers current reads negative.
    """
    return mean_power(time, -np.asarray(source_current, dtype=float), volts, start, stop)


def event_rate_power(idle_power, busy_power, busy_seconds, events, rate):
    """Idle power plus the energy of one event at the given event rate."""
    if events <= 0 or busy_seconds <= 0:
        raise MeasureError("no events to share the busy energy")
    energy = (busy_power - idle_power) * busy_seconds / events
    return idle_power + energy * rate
