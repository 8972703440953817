# =============================================================================
# test_clear_bench.py  STOP pairs and line clearing of bench clear
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np
import pytest

from tdc.measure import MeasureError

os.environ.setdefault("SIGNOFF_VDD", "1.8")
sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import clear  # noqa: E402
import ctrl  # noqa: E402

VDD = clear.VDD
STEP = 5e-12
RAMP = 40e-12


def pulse(time, rise, fall):
    """0 to VDD, mid-swing at rise and at fall."""
    return VDD * np.interp(time, [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2],
                           [0.0, 1.0, 1.0, 0.0], left=0.0, right=0.0)


def run(clears):
    """One pair's waves: every line node high until RESET, node k low at clears[k] (or never, None)."""
    first, _ = clear.pair_cycles()[0]
    edge = ctrl.clock_edge(first)
    end = edge + 6e-9
    time = np.arange(0.0, end, STEP)
    reset = edge + 1.0e-9
    vectors = {"time": time,
               "v(reset)": pulse(time, reset, reset + 0.8e-9),
               "v(launch)": pulse(time, edge - 2e-9, reset + 0.2e-9) + pulse(time, edge + 3.5e-9, end + 1e-9),
               "v(xctrl.ready)": VDD - pulse(time, reset - 0.1e-9, reset + 0.7e-9)}
    for node, fall in zip(clear.NODES, clears):
        vectors[f"v(xline.{node})"] = pulse(time, edge - 1.5e-9, end + 1e-9 if fall is None else fall)
    return vectors, reset


def test_stops_lead_their_edges_by_the_latency_and_the_leads():
    for (first, second), (stop_1, stop_2), lead in zip(clear.pair_cycles(), clear.stop_times(), clear.SECOND_LEADS):
        assert second == first + 1
        assert ctrl.clock_edge(first) - stop_1 == pytest.approx(clear.LATENCY + 30.5 * clear.LSB)
        assert ctrl.clock_edge(second) - stop_2 == pytest.approx(clear.LATENCY + lead * clear.LSB)


@pytest.fixture
def one_pair(monkeypatch):
    only = clear.pair_cycles()[:1]
    monkeypatch.setattr(clear, "pair_cycles", lambda: only)


@pytest.mark.parametrize("late", [5, 30])
def test_clear_margin_is_ready_less_the_last_node_down(one_pair, late):
    _, reset = run([0.0] * len(clear.NODES))
    falls = [reset + 0.2e-9] * len(clear.NODES)
    falls[late] = reset + 0.5e-9
    vectors, _ = run(falls)
    margins, high = clear.clear_margins(vectors)

    # ready at reset + 0.7 ns; a falling node passes 10 % of VDD 0.4 ramp after mid-swing
    assert margins[0] == pytest.approx(0.2e-9 - 0.4 * RAMP, abs=1e-12)
    assert high == [0]


def test_a_node_high_at_the_next_launch_gives_a_negative_margin(one_pair):
    vectors, _ = run([None] * len(clear.NODES))
    margins, high = clear.clear_margins(vectors)
    assert margins[0] == pytest.approx(0.7e-9 - 2.5e-9, abs=1e-12)
    assert high == [len(clear.NODES)]


def test_a_line_not_whole_high_at_reset_or_a_missing_node_fails(one_pair):
    vectors, _ = run([None] * len(clear.NODES))
    vectors["v(xline.tap32)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError):
        clear.clear_margins(vectors)
    vectors, _ = run([None] * len(clear.NODES))
    del vectors["v(xline.tap7)"]
    with pytest.raises(MeasureError):
        clear.clear_margins(vectors)
