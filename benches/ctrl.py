#!/usr/bin/env python3
# =============================================================================
# ctrl.py  column launch and clock paths, latency over corners
# =============================================================================
# The conversion latency is the STOP-to-CLK time that puts tap 0 exactly at
# the sampler's decision point: the launch path (launch flip-flop, pre-delay,
# drive dummy) plus the decision offset, less the clock path (clock driver,
# route, clock gate, spine buffer to the tap 0 clock pin). Every piece is
# taken from one event at the VCTRL where tap 0 to tap 32 is one period.
# The runt margin is the least time from a gated spine edge to tap 0, less
# the decision offset, over STOPs stepped across the clock gate's closing.

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tdc import measure, raw  # noqa: E402
from tdc.measure import MeasureError  # noqa: E402

# -----------------------------------------------------------------------------
# Schedule
# -----------------------------------------------------------------------------
PERIOD = 4e-9
EDGE = 100e-12              # source edges, 0 to 100 %
SOURCE_OHMS = 50
STEP = 5e-12
CLOCK_START = 0.2e-9
CAPTURE_CYCLE = 1           # the event is captured at this rising clock edge
STOP_LEAD = 2.0e-9          # STOP ahead of the capture edge, about 8 taps deep
# The drawn line at slow_cold starts RESET 1.9 ns after the capture edge, so
# the run holds 4 ns after it for the pulse, the clear and ready.
END = CLOCK_START + CAPTURE_CYCLE * PERIOD + 4.0e-9
ROUTE_OHMS = 130            # loop-to-column routes, as in the top level
ROUTE_CAP = 30e-15

# The drawn line at fast crosses one period between 0.65 V, where the span
# outruns the search run, and 0.8 V, so the sweep is dense there.
COARSE_VCTRL = [0.65, 0.7, 0.75, 0.8, 0.95, 1.1, 1.3, 1.6]
COARSE_STEP = 20e-12
SEARCH_LAUNCH = 0.2e-9
SEARCH_END = 7.5e-9

OFFSET_LEADS = np.arange(-240e-12, 241e-12, 8e-12)
OFFSET_CLOCK = 1.0e-9
RUNT_STOPS = np.arange(-80e-12, 41e-12, 6e-12)
CLOCK_HIGH = os.environ.get("CTRL_CLOCK_HIGH") == "1"

CORNER = os.environ.get("SIGNOFF_CORNER", "typical")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
FOLDER = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "blocks" / "ctrl" / CORNER))

TAP_PORTS = " ".join(f"tap_q{index}" for index in range(33))
CNT_PORTS = " ".join(f"cnt{index}" for index in range(8))
CNT_Q_PORTS = " ".join(f"cnt_q{index}" for index in range(8))


def clock_edge(cycle):
    return CLOCK_START + cycle * PERIOD + EDGE / 2


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {level:.4g}" for time, level in points) + ")"


def step_up(start):
    return pwl([(0.0, 0.0), (start, 0.0), (start + EDGE, VDD)])


def includes():
    if not HEADER or not NETLIST:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and cells")
    return [f'.include "{HEADER}"', f'.include "{NETLIST}"']


def line(name, launch, reset, clock, vbn, vbp, prefix):
    """A tdc_line whose counter inputs are grounded and outputs left open."""
    taps = " ".join(f"{prefix}q{index}" for index in range(33))
    counts_q = " ".join(f"{prefix}cq{index}" for index in range(8))
    return [f"{name} {launch} {reset} {clock} {taps} {prefix}mon_in {prefix}mon_out",
            f"+ {' '.join(['0'] * 8)} {counts_q} 0 {prefix}par_q {vbn} {vbp} vdd 0 tdc_line"]


def simulate(name, text):
    deck = FOLDER / f"{name}.sp"
    deck.write_text(text)
    log = FOLDER / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=FOLDER, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [row for row in text.split("\n") if row.lower().startswith(("error", "fatal")) or "aborted" in row
           or "Timestep too small" in row]
    if done.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed on {deck}: {(bad or ['exit code %d' % done.returncode])[0]}")


def rising(vectors, name):
    return measure.crossings(vectors["time"], vectors[f"v({name})"], VDD / 2, "rise")


def falling(vectors, name):
    return measure.crossings(vectors["time"], vectors[f"v({name})"], VDD / 2, "fall")


def first_after(times, after, what):
    later = times[times > after]
    if later.size == 0:
        raise MeasureError(f"no {what} edge after {after * 1e9:.3f} ns")
    return float(later[0])


# -----------------------------------------------------------------------------
# Bias search
# -----------------------------------------------------------------------------
def search_deck(points, step, both_clocks):
    """The line alone at each VCTRL, one transient a point, clock low (and high)."""
    lines = ["* ctrl bench: bias search", *includes(), "",
             "vdd vdd 0 {vdd}", "vvctrl vctrl 0 1.0", "xbias vctrl vbn vbp vdd 0 bias_gen",
             f"vlaunch launch_src 0 {step_up(SEARCH_LAUNCH)}", f"rlaunch launch_src launch {SOURCE_OHMS}", ""]
    lines += line("xlow", "launch", "0", "0", "vbn", "vbp", "lo_")
    saves = [f"v(xlow.tap{index})" for index in range(33)]
    if both_clocks:
        lines += line("xhigh", "launch", "0", "vdd", "vbn", "vbp", "hi_")
        saves += [f"v(xhigh.tap{index})" for index in range(33)]
    lines += ["", ".option klu bypass=1", ".save " + " ".join(saves), ".control", "set num_threads=1"]
    for index, vctrl in enumerate(points):
        lines += [f"alter vvctrl dc={vctrl:.5f}", f"tran {step:.3e} {SEARCH_END:.3e}", f"write search{index}.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def tap_times(vectors, prefix):
    times = []
    for index in range(33):
        crossing = rising(vectors, f"{prefix}.tap{index}")
        if crossing.size != 1:
            return None
        times.append(crossing[0])
    return np.array(times)


def run_search(name, points, step, both_clocks):
    simulate(name, search_deck(points, step, both_clocks))
    spans, shifts, taps = [], [], None
    for index in range(len(points)):
        vectors = raw.read(FOLDER / f"search{index}.raw")
        low = tap_times(vectors, "xlow")
        taps = low
        spans.append(np.nan if low is None else low[-1] - low[0])
        if both_clocks:
            high = tap_times(vectors, "xhigh")
            shifts.append(np.nan if high is None or low is None else (high[-1] - high[0] - spans[-1]) / 32)
    return np.array(spans), np.array(shifts), taps


def speed_curve(points, spans):
    good = np.isfinite(spans)
    points, speed = np.asarray(points)[good], 1.0 / spans[good]
    if points.size < 2 or not (speed.min() <= 1 / PERIOD <= speed.max()):
        raise MeasureError(f"one period lies outside the searched VCTRL (spans {np.round(spans * 1e9, 3)} ns)")
    order = np.argsort(speed)
    return points[order], speed[order]


def find_vctrl():
    """Coarse sweep interpolated in line speed (1 / span), then one Newton step at the fine step."""
    spans, _, _ = run_search("search_coarse", COARSE_VCTRL, COARSE_STEP, False)
    points, speed = speed_curve(COARSE_VCTRL, spans)
    guess = float(np.interp(1 / PERIOD, speed, points))
    above = min(np.searchsorted(speed, 1 / PERIOD), speed.size - 1)
    slope = (speed[above] - speed[above - 1]) / (points[above] - points[above - 1])
    spans, shifts, taps = run_search("search_fine", [guess], STEP, CLOCK_HIGH)
    if not np.isfinite(spans[0]):
        raise MeasureError(f"no span at the interpolated VCTRL {guess:.4f} V")
    vctrl = guess + (1 / PERIOD - 1 / spans[0]) / slope
    intervals = np.diff(taps)
    print(f"search_span_ps = {spans[0] * 1e12:.1f}")
    print(f"tap_interval_min_ps = {intervals.min() * 1e12:.2f}")
    print(f"tap_interval_max_ps = {intervals.max() * 1e12:.2f}")
    print(f"tap_interval_spread_ps = {np.ptp(intervals) * 1e12:.2f}")
    print(f"tap_interval_end_ps = {(intervals[-1] - np.mean(intervals[1:-1])) * 1e12:.2f}")
    return vctrl, (float(shifts[0]) if CLOCK_HIGH else None)


# -----------------------------------------------------------------------------
# Column path
# -----------------------------------------------------------------------------
def stop_source(stops, width=None):
    """STOP edges at the given mid-swing times, each held high for width (the last for good without one)."""
    if width is None and len(stops) > 1:
        raise MeasureError("STOP pulses need a width")
    points = [(0.0, 0.0)]
    for stop in sorted(stops):
        points += [(stop - EDGE / 2, 0.0), (stop + EDGE / 2, VDD)]
        if width is not None:
            points += [(stop + width - EDGE / 2, VDD), (stop + width + EDGE / 2, 0.0)]
    return pwl(points)


def column_deck(vctrl, stops, end=END, width=None, extra_saves=()):
    """Clock pin to spine and STOP pin to tap 0, with the loop's real clock path."""
    lines = ["* ctrl bench: column path", *includes(), "",
             "vdd vdd 0 {vdd}", f"vvctrl vctrl 0 {vctrl:.5f}", "xbias vctrl vbn_loop vbp_loop vdd 0 bias_gen",
             f"rw_vbn vbn_loop vbn {ROUTE_OHMS}", f"rw_vbp vbp_loop vbp {ROUTE_OHMS}",
             f"cw_vbn vbn 0 {ROUTE_CAP:.3e}", f"cw_vbp vbp 0 {ROUTE_CAP:.3e}", "",
             "* clock pin, loop clock driver with the counter, the replica's driver copy",
             f"vclk_src clk_src 0 pulse(0 {VDD} {CLOCK_START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
             f"rclk clk_src clk {SOURCE_OHMS}", "cpad_clk clk 0 50f",
             f"vrst_src rst_src 0 {step_up(0.2e-9)}", f"rrst rst_src rst_n {SOURCE_OHMS}",
             "xclkdrv clk 0 0 vdd vdd ck_loop sky130_fd_sc_hd__clkbuf_8",
             "xreplica_drv clk 0 0 vdd vdd replica_pre sky130_fd_sc_hd__clkbuf_8",
             "creplica_pre replica_pre 0 45f",
             f"xcounter ck_loop rst_n {CNT_PORTS} vdd 0 counter",
             f"rw_ck ck_loop ck {ROUTE_OHMS}", f"cw_ck ck 0 {ROUTE_CAP:.3e}"]
    lines += [f"cw_cnt{index} cnt{index} 0 {ROUTE_CAP:.3e}" for index in range(8)]
    lines += ["", "* STOP from a real edge",
              f"vstop_src stop_src 0 {stop_source(stops, width)}", f"rstop stop_src stop {SOURCE_OHMS}", "",
              "xctrl stop ck rst_n tap_q0 launch gclk reset par vdd 0 column_ctrl",
              "cw_stop stop 0 3f", "cw_launch launch 0 3f", "cw_gclk gclk 0 5f", "cw_reset reset 0 20f",
              f"xline launch reset gclk {TAP_PORTS} mon_in mon_out {CNT_PORTS} {CNT_Q_PORTS} par par_q vbn vbp vdd 0 tdc_line"]
    saves = ["v(clk)", "v(ck_loop)", "v(ck)", "v(gclk)", "v(stop)", "v(launch)", "v(reset)",
             "v(xctrl.ready)", "v(xctrl.enable)", "v(xline.pre0)", "v(xline.pre7)", "v(xline.ck0)"]
    saves += [f"v(xline.tap{index})" for index in range(33)] + [f"v(tap_q{index})" for index in range(33)]
    saves += list(extra_saves)
    lines += ["", ".option klu bypass=1", f".tran {STEP:.3e} {end:.3e}", ".save " + " ".join(saves),
              ".control", "set num_threads=1", "run", "write column.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def offset_deck(vctrl):
    """Decision instant of dfxtp_1 for a rising D at the tap slew.

    Every flip-flop has its own two-cell chain, launched 5 ps later than the
    last, so one edge of a spine buffer sweeps D across the decision point.
    """
    lines = ["* ctrl bench: sampler decision offset", *includes(), "",
             "vdd vdd 0 {vdd}", f"vvctrl vctrl 0 {vctrl:.5f}", "xbias vctrl vbn vbp vdd 0 bias_gen",
             f"vck ck_src 0 {step_up(OFFSET_CLOCK - EDGE / 2)}", f"rck ck_src ck_in {SOURCE_OHMS}",
             "xspine ck_in 0 0 vdd vdd spine sky130_fd_sc_hd__clkbuf_8", "cspine spine 0 25f"]
    for index, lead in enumerate(OFFSET_LEADS):
        launch = OFFSET_CLOCK - lead - 0.20e-9
        lines += [
            f"vl{index} l{index} 0 {step_up(launch)}",
            f"xa{index} l{index} t{index} 0 vbn vbp vdd 0 starved_cell",
            f"xb{index} t{index} d{index} 0 vbn vbp vdd 0 starved_cell",
            f"xc{index} d{index} e{index} 0 vbn vbp vdd 0 starved_cell",
            f"cw{index} d{index} 0 2f",
            f"xgn{index} 0 d{index} 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
            f"xgp{index} vdd d{index} vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86",
            f"xff{index} spine d{index} 0 0 vdd vdd q{index} sky130_fd_sc_hd__dfxtp_1",
        ]
    lines += ["", ".option klu bypass=1", f".tran {STEP:.3e} {OFFSET_CLOCK + 1.2e-9:.6e}",
              ".save v(spine) " + " ".join(f"v(d{i}) v(q{i})" for i in range(OFFSET_LEADS.size)),
              ".control", "set num_threads=1", "run", "write offset.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def decision_offset():
    vectors = raw.read(FOLDER / "offset.raw")
    clock = first_after(rising(vectors, "spine"), OFFSET_CLOCK - 0.5e-9, "spine")
    lead, taken = [], []
    for index in range(OFFSET_LEADS.size):
        crossing = rising(vectors, f"d{index}")
        if crossing.size != 1:
            raise MeasureError(f"sampler D{index} did not rise once")
        lead.append(clock - crossing[0])
        taken.append(measure.level_at(vectors["time"], vectors[f"v(q{index})"], vectors["time"][-1])[0] > VDD / 2)
    return measure.decision_lead(lead, np.array(taken, dtype=bool))


def runt_deck(vctrl, critical):
    """Column controls with STOPs stepped across the clock gate's closing.

    Each copy has its own clock driver, counter load, route and spine buffer,
    so every clock gate sees the edge of the column path.
    """
    lines = ["* ctrl bench: runt gated edges", *includes(), "", "vdd vdd 0 {vdd}",
             f"vclk_src clk_src 0 pulse(0 {VDD} {CLOCK_START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
             f"vrst_src rst_src 0 {step_up(0.2e-9)}", f"rrst rst_src rst_n {SOURCE_OHMS}"]
    for index, shift in enumerate(RUNT_STOPS):
        stop = critical + shift
        lines += [
            f"rclk{index} clk_src clk{index} {SOURCE_OHMS}", f"cpad{index} clk{index} 0 50f",
            f"xdrv{index} clk{index} 0 0 vdd vdd ckl{index} sky130_fd_sc_hd__clkbuf_8",
            f"cload{index} ckl{index} 0 15f",
            f"rw{index} ckl{index} ck{index} {ROUTE_OHMS}", f"cw{index} ck{index} 0 {ROUTE_CAP:.3e}",
            f"vs{index} ss{index} 0 {step_up(stop - EDGE / 2)}", f"rs{index} ss{index} stop{index} {SOURCE_OHMS}",
            f"xctrl{index} stop{index} ck{index} rst_n 0 launch{index} gclk{index} reset{index} par{index} vdd 0 column_ctrl",
            f"xpre{index} launch{index} 0 0 vdd vdd pre{index} sky130_fd_sc_hd__clkbuf_8", f"cpre{index} pre{index} 0 45f",
            f"xspine{index} gclk{index} 0 0 vdd vdd spine{index} sky130_fd_sc_hd__clkbuf_8",
            f"cspine{index} spine{index} 0 100f", f"cg{index} gclk{index} 0 5f", f"cr{index} reset{index} 0 20f",
        ]
    saves = [f"v(launch{i}) v(spine{i}) v(ck{i})" for i in range(RUNT_STOPS.size)]
    lines += ["", ".option klu bypass=1", f".tran {STEP:.3e} {clock_edge(CAPTURE_CYCLE) + 1.0e-9:.6e}",
              ".save " + " ".join(saves), ".control", "set num_threads=1", "run", "write runt.raw", ".endc", ".end", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def column_figures(vectors, offset):
    """Figures of the event, and the delays that place the runt sweep."""
    figures = []
    edge = clock_edge(CAPTURE_CYCLE)
    clk = first_after(rising(vectors, "clk"), edge - 0.3e-9, "clock pin")
    ck_loop = first_after(rising(vectors, "ck_loop"), clk, "clock driver")
    ck = first_after(rising(vectors, "ck"), clk, "route")
    gclk = first_after(rising(vectors, "gclk"), clk, "gated clock")
    pin = first_after(rising(vectors, "xline.ck0"), clk, "tap 0 clock pin")
    stop = first_after(rising(vectors, "stop"), 0.0, "STOP")
    launch = first_after(rising(vectors, "launch"), stop, "LAUNCH")
    pre0 = first_after(rising(vectors, "xline.pre0"), stop, "pre-delay driver")
    pre7 = first_after(rising(vectors, "xline.pre7"), stop, "pre-delay")
    taps = np.array([first_after(rising(vectors, f"xline.tap{i}"), stop, f"tap {i}") for i in range(2)])
    enable = first_after(rising(vectors, "xctrl.enable"), stop, "enable")

    pieces = {
        "launch_ff": launch - stop,
        "pre_driver": pre0 - launch,
        "pre_cells": pre7 - pre0,
        "drive_dummy": taps[0] - pre7,
        "sampler_offset": offset,
        "clock_driver": ck_loop - clk,
        "route": ck - ck_loop,
        "gate": gclk - ck,
        "spine": pin - gclk,
    }
    launch_path = taps[0] - stop + offset
    clock_path = pin - clk
    latency = launch_path - clock_path
    for name, value in pieces.items():
        figures.append((f"{name}_ps", f"{value * 1e12:.1f}"))
    figures.append(("latency_ps", f"{latency * 1e12:.1f}"))

    figures.append(("pre_cell_mean_ps", f"{(pre7 - pre0) / 7 * 1e12:.1f}"))
    figures.append(("first_stage_ps", f"{(taps[1] - taps[0]) * 1e12:.1f}"))

    # the captured word against the latency
    sample = pin + 0.8e-9
    high = [measure.level_at(vectors["time"], vectors[f"v(tap_q{i})"], sample)[0] > VDD / 2 for i in range(33)]
    if not high[0]:
        raise MeasureError("tap 0 was not captured at the capture edge")
    figures.append(("fine_count", sum(high[1:])))
    figures.append(("fine_expected", f"{(clk - stop - latency) / (PERIOD / 32):.2f}"))

    # reset pulse and the return of ready
    reset_on = first_after(rising(vectors, "reset"), clk, "RESET")
    reset_off = first_after(falling(vectors, "reset"), reset_on, "RESET end")
    tap0_low = first_after(falling(vectors, "xline.tap0"), reset_on, "tap 0 clear")
    pre0_low = first_after(falling(vectors, "xline.pre0"), reset_on, "pre-delay clear")
    ready = first_after(rising(vectors, "xctrl.ready"), reset_on, "ready")
    figures.append(("reset_pulse_ps", f"{(reset_off - reset_on) * 1e12:.1f}"))
    figures.append(("reset_clear_margin_ps", f"{(reset_off - max(tap0_low, pre0_low)) * 1e12:.1f}"))
    figures.append(("ready_after_capture_ps", f"{(ready - clk) * 1e12:.1f}"))
    figures.append(("launches", rising(vectors, "launch").size))
    figures.append(("tap0_rises", rising(vectors, "xline.tap0").size))
    timing = {"launch_to_tap0": taps[0] - launch, "stop_to_enable": enable - stop, "clk_to_ck": ck - clk}
    return figures, timing


def runt_margin(timing, offset):
    """Least time from a gated spine edge to tap 0, less the decision offset."""
    vectors = raw.read(FOLDER / "runt.raw")
    edge = clock_edge(CAPTURE_CYCLE)
    margins, gated = [], 0
    for index in range(RUNT_STOPS.size):
        launch = rising(vectors, f"launch{index}")
        spine = rising(vectors, f"spine{index}")
        if launch.size != 1:
            raise MeasureError(f"runt copy {index} did not launch once")
        spine = spine[(spine > edge - 0.3e-9) & (spine < edge + PERIOD / 2)]
        if spine.size:
            gated += 1
            margins.append(launch[0] + timing["launch_to_tap0"] - spine[0] - offset)
    if gated == 0 or gated == RUNT_STOPS.size:
        raise MeasureError(f"the STOP sweep did not cross the gate's closing ({gated} of {RUNT_STOPS.size} gated)")
    return min(margins)


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    vctrl, shift = find_vctrl()
    print(f"vctrl_v = {vctrl:.4f}")
    if shift is not None:
        print(f"clock_high_shift_ps = {shift * 1e12:.3f}")

    stop_time = clock_edge(CAPTURE_CYCLE) - STOP_LEAD
    with ThreadPoolExecutor(max_workers=int(os.environ.get("CTRL_JOBS", "1"))) as pool:
        column = pool.submit(simulate, "column", column_deck(vctrl, [stop_time]))
        sampler = pool.submit(simulate, "offset", offset_deck(vctrl))
        column.result()
        sampler.result()
    offset = decision_offset()
    figures, timing = column_figures(raw.read(FOLDER / "column.raw"), offset)
    for name, value in figures:
        print(f"{name} = {value}")

    critical = clock_edge(CAPTURE_CYCLE) + timing["clk_to_ck"] - timing["stop_to_enable"]
    simulate("runt", runt_deck(vctrl, critical))
    print(f"runt_margin_ps = {runt_margin(timing, offset) * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: ctrl bench: {error}")
        sys.exit(1)
