# =============================================================================
# decode.py  conversion rule, event selection and decode scoring
# =============================================================================

import numpy as np

from .measure import MeasureError, TAPS, WORD_BITS

COUNTER_BITS = 8
LOGIC_MARGIN = 0.1          # a level must lie within 10 % of a rail


# -----------------------------------------------------------------------------
# Logic levels
# -----------------------------------------------------------------------------
def logic(levels, vdd):
    """Sampled voltages as booleans; a level between the rails' margins is undecided."""
    if not vdd > 0:
        raise MeasureError("the supply must be positive")
    levels = np.atleast_1d(np.asarray(levels, dtype=float))
    if levels.size == 0 or not np.all(np.isfinite(levels)):
        raise MeasureError("a logic level is missing or not a number")
    low = levels <= LOGIC_MARGIN * vdd
    high = levels >= (1 - LOGIC_MARGIN) * vdd
    if not np.all(low | high):
        bad = levels[~(low | high)][0]
        raise MeasureError(f"a sampled level of {bad:.3f} V is neither 0 nor 1 at {vdd} V")
    return high


def integer(bits_high):
    """Booleans as an unsigned integer, bit 0 first."""
    bits_high = np.asarray(bits_high)
    if bits_high.dtype != bool:
        raise MeasureError("bits must be booleans")
    return int(sum(1 << index for index, bit in enumerate(bits_high) if bit))


# -----------------------------------------------------------------------------
# Conversion rule
# -----------------------------------------------------------------------------
def word(counter, taps):
    """The 13-bit word W = (32 C - n) mod 8192 from the counter and taps 1 to 32."""
    taps = np.asarray(taps)
    if taps.shape != (TAPS,):
        raise MeasureError(f"expected {TAPS} taps (1 to {TAPS}), got {taps.size}")
    if taps.dtype != bool:
        raise MeasureError("taps must be logic values (booleans), not levels")
    if isinstance(counter, (bool, np.bool_)) or not float(counter).is_integer():
        raise MeasureError(f"the counter must be a whole number, not {counter!r}")
    if not 0 <= int(counter) < 1 << COUNTER_BITS:
        raise MeasureError("the counter holds 8 bits")
    fine = int(np.count_nonzero(taps))
    return (TAPS * int(counter) - fine) % (1 << WORD_BITS)


def select_events(samples):
    """The controller's rule over captured samples, in edge order.

    Each sample is (edge, tap0, parity, counter, taps). A sample is an event
    when tap 0 is high and its parity differs from the last event's (0 after
    reset). Returns (edge, word) for every event.
    """
    events, last_parity, last_edge = [], 0, -np.inf
    for edge, tap0, parity, counter, taps in samples:
        if not edge > last_edge:
            raise MeasureError("samples must come in rising edge order")
        last_edge = edge
        if parity not in (0, 1):
            raise MeasureError(f"parity must be 0 or 1, not {parity!r}")
        if bool(tap0) and parity != last_parity:
            events.append((edge, word(counter, taps)))
            last_parity = parity
    return events


def counter_at(base_count, base_edge, edge, period):
    """Counter value captured at 'edge', counting one a period from base_count at base_edge."""
    cycles = (edge - base_edge) / period
    if not np.isfinite(cycles) or abs(cycles - round(cycles)) > 0.25:
        raise MeasureError("the edge is not a whole number of periods from the base edge")
    return (int(base_count) + int(round(cycles))) % (1 << COUNTER_BITS)


# -----------------------------------------------------------------------------
# Scoring
# -----------------------------------------------------------------------------
def ideal_code(stop, edge, counter, latency, lsb):
    """The real code of a STOP captured at 'edge' with counter C.

    The STOP is seen 'latency' later at the clock pin, so the interval to the
    capture edge is edge - stop - latency and the code is 32 C less that in LSB.
    """
    if not lsb > 0:
        raise MeasureError("the LSB must be positive")
    return (TAPS * counter - (edge - stop - latency) / lsb) % (1 << WORD_BITS)


def code_error(word_value, ideal):
    """Distance in LSB from a word's bin centre to the ideal real code, across the wrap."""
    size = 1 << WORD_BITS
    distance = (word_value - 0.5 - ideal) % size
    return min(distance, size - distance)


def score(events, stops, counters, latency, lsb, after=-np.inf):
    """Match each event with the last STOP since the previous event, and score it.

    events: (edge, word) in edge order; stops: STOP pin times; counters: the
    counter captured at each event's edge. Returns (errors, spurious, missed):
    the decode error of each matched event in LSB, the events with no STOP
    behind them, and the STOPs that no event took.
    """
    stops = np.sort(np.asarray(stops, dtype=float))
    if not np.all(np.isfinite(stops)):
        raise MeasureError("a STOP time is not a number")
    if len(counters) != len(events):
        raise MeasureError("one counter value is needed for each event")
    errors, spurious, taken = [], 0, 0
    previous = after
    for (edge, value), counter in zip(events, counters):
        window = stops[(stops > previous) & (stops < edge)]
        previous = edge
        if window.size == 0:
            spurious += 1
            continue
        taken += 1
        errors.append(code_error(value, ideal_code(window[-1], edge, counter, latency, lsb)))
    missed = int(np.count_nonzero(stops > after)) - taken
    return np.asarray(errors), spurious, missed


def stop_outcomes(events, stops, counters, latency, lsb, after=-np.inf, tolerance=1.0):
    """What became of each STOP: no word, a correct word or a wrong one.

    Each event belongs to the last STOP before its edge. The first event of a
    STOP is scored against it, and is correct within 'tolerance' LSB; a
    further event of the same STOP, or one with no STOP behind it, is
    spurious. Returns a list of (stop, word_error) with None for no word, and
    the spurious count.
    """
    stops = np.sort(np.asarray(stops, dtype=float))
    if not np.all(np.isfinite(stops)):
        raise MeasureError("a STOP time is not a number")
    if len(counters) != len(events):
        raise MeasureError("one counter value is needed for each event")
    if not tolerance > 0:
        raise MeasureError("the tolerance must be positive")
    stops = stops[stops > after]
    errors, spurious = [None] * stops.size, 0
    for (edge, value), counter in zip(events, counters):
        behind = np.nonzero(stops < edge)[0]
        if behind.size == 0 or errors[behind[-1]] is not None:
            spurious += 1
            continue
        errors[behind[-1]] = code_error(value, ideal_code(stops[behind[-1]], edge, counter, latency, lsb))
    return list(zip(stops.tolist(), errors)), spurious
