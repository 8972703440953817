# =============================================================================
# test_column_bench.py  column bench: rail settling, start of the event run
# =============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from tdc.measure import MeasureError

spec = importlib.util.spec_from_file_location("column_bench", Path(__file__).parent.parent / "benches" / "column.py")
column = importlib.util.module_from_spec(spec)
spec.loader.exec_module(column)

PERIOD = column.PERIOD
RELEASE = column.RELEASE
STEP = 5e-12
RAMP = 40e-12


def edges(time, rises):
    """0 to 1.8 V pulses, half a period wide, mid-swing at each given time."""
    value = np.zeros_like(time)
    for rise in rises:
        start = rise - RAMP / 2
        value = np.maximum(value, np.interp(time, [start, start + RAMP, start + PERIOD / 2, start + PERIOD / 2 + RAMP],
                                            [0.0, 1.8, 1.8, 0.0], left=0.0, right=0.0))
    return value


def sweep(slope_n=-8e-9, slope_p=5e-9):
    """Delay sweep whose delay falls by slope_n per volt of VBN and rises by slope_p per volt of VBP."""
    vbn = np.array([0.50, 0.55, 0.60, 0.65])
    vbp = 0.9 + slope_n * (vbn - 0.575) / slope_p
    delay = PERIOD + slope_n * (vbn - 0.575)
    return np.column_stack([np.linspace(0.8, 1.1, 4), delay, vbn, vbp])


def lock_run(tau_n=40e-9, tau_p=80e-9, drift=0.0, end=RELEASE + 650e-9):
    """A locked replica and column rails that decay exponentially from release, VBP drifting by 'drift'."""
    time = np.arange(0.0, end, STEP)
    launches = np.arange(RELEASE + 2e-9, end - PERIOD, PERIOD)
    vectors = {"time": time,
               f"v({column.LOOP}.mon_in)": edges(time, launches),
               f"v({column.LOOP}.mon_out)": edges(time, launches + PERIOD + 2e-12)}
    after = np.maximum(time - RELEASE, 0.0)
    vectors["v(xtop.vbn)"] = 0.575 + 0.02 * np.exp(-after / tau_n)
    vectors["v(xtop.vbp)"] = 0.9 - 0.02 * np.exp(-after / tau_p) - drift * time / end
    return vectors


def figures(vectors, points):
    return dict(column.rail_figures(vectors, points))


def settling(tau, slope):
    """Time for 20 mV decaying with tau to enter the 0.1 LSB band, to the next launch after it."""
    band = column.LOCK_BAND / abs(slope)
    crossing = tau * np.log(0.02 / band)
    launches = np.arange(2e-9, 650e-9, PERIOD)
    return launches[launches + RELEASE > crossing + RELEASE][0]


def test_rail_bands_follow_the_sweep_slopes():
    result = figures(lock_run(), sweep())
    assert float(result["column_vbn_band_mv"]) == pytest.approx(column.LOCK_BAND / 8e-9 * 1e3, rel=1e-3)
    assert float(result["column_vbp_band_mv"]) == pytest.approx(column.LOCK_BAND / 5e-9 * 1e3, rel=1e-3)


def test_the_slower_rail_sets_the_settling():
    for tau_n, tau_p, slope in ((40e-9, 80e-9, 5e-9), (80e-9, 40e-9, 8e-9)):
        result = figures(lock_run(tau_n, tau_p), sweep())
        expected = settling(max(tau_n, tau_p), slope)
        assert float(result["column_rails_settled_ns"]) == pytest.approx(expected * 1e9, abs=PERIOD * 1.01e9)


def test_a_rail_still_moving_is_not_settled():
    result = figures(lock_run(drift=0.06), sweep())
    assert "column_rails_settled_ns" not in result
    assert float(result["column_rails_not_settled_in_ns"]) == pytest.approx(650.0, abs=0.1)


def test_a_sweep_short_of_one_period_fails():
    points = sweep()
    points[:, 1] += 1e-9
    with pytest.raises(MeasureError):
        figures(lock_run(), points)


# -----------------------------------------------------------------------------
# Start of the event run
# -----------------------------------------------------------------------------
def initial_conditions(monkeypatch, vctrl):
    monkeypatch.setattr(column, "HEADER", "header.spice")
    monkeypatch.setattr(column, "NETLIST", "cells.spice")
    text = column.event_deck([], vctrl)
    values = {}
    for line in text.split("\n"):
        if line.startswith(".ic"):
            for item in line.split()[1:]:
                node, value = item.split("=")
                values[node] = float(value)
    return values


def test_event_run_starts_near_lock_with_the_detector_unarmed(monkeypatch):
    values = initial_conditions(monkeypatch, 1.0811)
    detector = f"{column.LOOP}.xpfd"
    assert values[f"v({column.LOOP}.vctrl)"] == pytest.approx(1.0811)
    # the mask arms it, as after LOOP_RST_N: armed at t = 0 it took the first
    # reference edge as its first edge and paired a launch with itself
    assert values[f"v({detector}.arm)"] == 0
    assert values[f"v({detector}.s1)"] == 0
    assert values[f"v({detector}.s2)"] == 0
    assert values[f"v({detector}.armn)"] == pytest.approx(column.VDD)


def test_event_run_needs_the_corner_files(monkeypatch):
    monkeypatch.setattr(column, "HEADER", None)
    with pytest.raises(MeasureError):
        column.event_deck([], 1.0)


def test_the_loop_alone_starts_the_same_way():
    lines = column.near_lock_start(0.95, loop="")
    assert lines[0] == ".ic v(vctrl)=0.9500"
    assert "v(xpfd.arm)=0 " in lines[1] and f"v(xpfd.armn)={column.VDD}" in lines[1]
