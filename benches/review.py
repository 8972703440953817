#!/usr/bin/env python3
# =============================================================================
# review.py  loop and whole-column runs of the design review
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import column  # noqa: E402
import ctrl  # noqa: E402
import loop  # noqa: E402
from tdc import decode, measure, raw  # noqa: E402
from tdc.measure import MeasureError  # noqa: E402

# -----------------------------------------------------------------------------
# Schedule
# -----------------------------------------------------------------------------
PERIOD = column.PERIOD
LSB = column.LSB
BAND = 0.1 * LSB
VDD = column.VDD
FOLDER = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "review" / "bench"))

# release phases: rising clock edge 4 at the source, then a quarter period apart
RELEASE_EDGE = loop.CLOCK_START + 4 * PERIOD + loop.EDGE / 2
PHASES = {"phase_0": 0.0, "phase_90": 0.25, "phase_180": 0.5, "phase_270": 0.75}
RELEASE_END = 400e-9        # lock near 300 ns after release, then the settling window
RELEASE_WINDOW = 80e-9
WRONG_LAG = 50e-12          # release this long after a rising reference edge
EDGE_RUN = 13e-9            # loop held in reset, for the reference edge's delay

# VCTRL step after lock
STEP_AT = 100e-9
STEP_END = 400e-9          # the fast corner rang past 240 ns
STEP_AMPS = 30e-6
STEP_WIDTH = 2e-9
STEP_BEFORE = 40e-9

# whole-column events: runt window, reset after an odd count, recovery instant
WINDOW_CYCLES = [16, 18, 20, 22, 24, 26, 28]
WINDOW_SHIFTS = np.array([-90, -60, -30, 0, 30, 60, 90]) * 1e-12
RESET_LOW = (31, 33)        # RST_N low from mid-cycle 31 to mid-cycle 33
AFTER_RESET = [(36, 9), (38, 22)]
RECOVERY_CYCLES = [41, 44, 47]
RECOVERY_SHIFTS = np.array([-20, 0, 20]) * 1e-12
RECOVERY_CODE = 16
EVENTS_END = 50

# reset, lock and events in one transient
LOCK_FIRST_CYCLE = 72       # first STOP about 280 ns after release
LOCK_EVENTS = 10            # plus the back-to-back pair
LOCK_IDLE = 10

# step error
STEP_EVENTS = 10            # plus the back-to-back pair
STEP_IDLE = 10
FINE_STEP = 5e-12


def output(name, value):
    print(f"{name} = {value}", flush=True)


def patched(text, prefix, replacement):
    """Replace the one line that starts with prefix; None drops it."""
    lines = text.split("\n")
    found = [index for index, line in enumerate(lines) if line.startswith(prefix)]
    if len(found) != 1:
        raise MeasureError(f"expected one deck line starting {prefix!r}, found {len(found)}")
    if replacement is None:
        del lines[found[0]]
    else:
        lines[found[0]] = replacement
    return "\n".join(lines)


def inserted(text, before, extra):
    """Insert lines ahead of the one line that starts with 'before'."""
    lines = text.split("\n")
    found = [index for index, line in enumerate(lines) if line.startswith(before)]
    if len(found) != 1:
        raise MeasureError(f"expected one deck line starting {before!r}, found {len(found)}")
    return "\n".join(lines[: found[0]] + list(extra) + lines[found[0]:])


# -----------------------------------------------------------------------------
# Loop decks
# -----------------------------------------------------------------------------
def loop_deck(name, release, end, saves=(), extra=(), held=False):
    """The loop bench's deck, released at 'release' or held inactive throughout."""
    loop.RELEASE, loop.RUN_END = release, end
    text = loop.deck()
    if held:
        text = patched(text, "vrst_src ", f"vrst_src rst_src 0 {VDD}")
    save = next(line for line in text.split("\n") if line.startswith(".save "))
    text = patched(text, ".save ", " ".join([save, *saves]))
    text = patched(text, "write loop.raw", f"write {name}.raw")
    return inserted(text, ".option ", [*extra, ""])


def rising(vectors, name, level=None):
    return column.rising(vectors, name, level)


def reference_delay():
    """Clock source edge to the replica's reference edge, with the loop in reset."""
    column.finish(column.start("edges", loop_deck("edges", 1e-6, EDGE_RUN)))
    vectors = raw.read(FOLDER / "edges.raw")
    edge = loop.CLOCK_START + 2 * PERIOD + loop.EDGE / 2
    ref = rising(vectors, "v(mon_in)")
    ref = ref[(ref > edge) & (ref < edge + PERIOD / 2)]
    if ref.size != 1:
        raise MeasureError("no reference edge within half a period of clock edge 2")
    return float(ref[0] - edge)


def first_edge_taken(vectors, release):
    """Arming time of the detector and whether its first pulse was DN (feedback first)."""
    arm = rising(vectors, "v(xpfd.arm)")
    arm = arm[arm > release]
    if arm.size == 0:
        raise MeasureError("the detector never armed")
    up = rising(vectors, "v(up)")
    down = rising(vectors, "v(dn)")
    up, down = up[up > arm[0]], down[down > arm[0]]
    if up.size == 0 or down.size == 0:
        raise MeasureError("no UP or DN pulse after the detector armed")
    return arm[0] - release, int(down[0] < up[0])


def release_case(case, release, vectors):
    loop.RELEASE, loop.SETTLE_WINDOW = release, RELEASE_WINDOW
    output(f"{case}_release_ns", f"{release * 1e9:.3f}")
    for name, value in loop.figures(vectors):
        output(f"{case}_{name}", value)
    arm, feedback = first_edge_taken(vectors, release)
    output(f"{case}_arm_after_release_ns", f"{arm * 1e9:.3f}")
    output(f"{case}_first_edge_feedback", feedback)


RELEASE_SAVES = ["v(xpfd.arm)", "v(up)", "v(dn)"]


def run_release(cases):
    failures = []
    runs = []
    for case, release in cases:
        runs.append((case, release, column.start(case, loop_deck(case, release, RELEASE_END, RELEASE_SAVES))))
        if len(runs) == 2 or case == cases[-1][0]:
            for name, when, run in runs:
                try:
                    column.finish(run)
                    release_case(name, when, raw.read(FOLDER / f"{name}.raw"))
                except MeasureError as error:
                    failures.append(f"{name}: {error}")
            runs = []
    if failures:
        raise MeasureError("; ".join(failures))


def release_phases():
    """The four phases and the wrong pairing; REVIEW_CASES (phase_0,wrong) runs a few of them."""
    chosen = os.environ.get("REVIEW_CASES", ",".join([*PHASES, "wrong"])).split(",")
    unknown = set(chosen) - {*PHASES, "wrong"}
    if unknown:
        raise MeasureError(f"unknown release cases {sorted(unknown)}")
    cases = [(case, RELEASE_EDGE + share * PERIOD) for case, share in PHASES.items() if case in chosen]
    if "wrong" in chosen:
        cases.append(("wrong", wrong_release()))
    run_release(cases)


def release_wrong():
    run_release([("wrong", wrong_release())])


def wrong_release():
    delay = reference_delay()
    output("reference_delay_ps", f"{delay * 1e12:.1f}")
    return RELEASE_EDGE + delay + WRONG_LAG


# -----------------------------------------------------------------------------
# VCTRL step after lock
# -----------------------------------------------------------------------------
def near_lock_control():
    """VCTRL at which tap 0 to tap 32 is one period, from the column bench's delay sweep."""
    column.finish(column.start("delay", column.delay_deck()))
    points = column.line_delays()
    vctrl = measure.control_for_delay(points[:, 0], points[:, 1], PERIOD)
    output("vctrl_near_lock_v", f"{vctrl:.4f}")
    return vctrl


def vctrl_step():
    vctrl = near_lock_control()

    # the detector's mask arms it long before the kick
    extra = [*column.near_lock_start(vctrl, loop=""),
             f"idisturb 0 vctrl pulse(0 {STEP_AMPS:.3e} {STEP_AT:.4e} 50p 50p {STEP_WIDTH - 50e-12:.4e} 1)"]
    column.finish(column.start("step", loop_deck("step", 0.0, STEP_END, extra=extra, held=True)))
    vectors = raw.read(FOLDER / "step.raw")

    ref, fb = loop.launches(vectors, "v(mon_in)", "v(mon_out)")
    count = min(fb.size, ref.size - 1)
    starts, errors = ref[:count], fb[:count] - ref[1: count + 1]
    settled, peak, settling, swing = measure.step_recovery(starts, errors, STEP_AT - PERIOD, BAND, STEP_BEFORE)
    time, level = vectors["time"], vectors["v(vctrl)"]
    quiet = (time > STEP_AT - STEP_BEFORE) & (time < STEP_AT)
    after = time >= STEP_AT
    base = float(np.mean(level[quiet]))
    output("disturbance_charge_fc", f"{STEP_AMPS * STEP_WIDTH * 1e15:.1f}")
    output("vctrl_settled_v", f"{base:.4f}")
    output("vctrl_kick_mv", f"{(level[after] - base)[np.argmax(np.abs(level[after] - base))] * 1e3:.2f}")
    quiet = (starts >= STEP_AT - PERIOD - STEP_BEFORE) & (starts < STEP_AT - PERIOD)
    output("settled_error_ps", f"{settled * 1e12:.2f}")
    output("settled_spread_ps", f"{np.ptp(errors[quiet]) * 1e12:.2f}")
    output("peak_error_ps", f"{peak * 1e12:.2f}")
    output("overshoot_pct", f"{swing * 100:.1f}")
    if settling is None:
        raise MeasureError(f"the loop is not back within {BAND * 1e12:.1f} ps of its settled error "
                           f"for four cycles by the end of the run, {(STEP_END - STEP_AT) * 1e9:.0f} ns after the kick")
    output("settling_ns", f"{settling * 1e9:.2f}")


# -----------------------------------------------------------------------------
# Whole-column decks
# -----------------------------------------------------------------------------
def front_deck():
    """The front end with its SPAD, loaded by a column control, for the photon-to-STOP delay."""
    return "\n".join([
        "* review bench: front-end delay", *column.includes(), "", "vdd vdd 0 {vdd}",
        f"vcathode cathode 0 {{{column.VBD}+vexcess}}",
        f"vphoton photon 0 {column.photon_source([1e-9])}",
        f"xspad cathode anode photon spad vbd={column.VBD}",
        "xfront anode stop vdd 0 spad_frontend",
        "xctrl stop 0 vdd 0 launch gclk reset par vdd 0 column_ctrl",
        "", ".option klu", ".tran 5p 3n", ".save v(photon) v(stop)",
        ".control", "set num_threads=1", "run", "write front.raw", ".endc", ".end", ""])


def front_delay():
    delay = column.front_end_delay(column.simulate("front", front_deck()))
    output("front_end_delay_ps", f"{delay * 1e12:.1f}")
    return delay


EVENT_SAVES = [f"v({column.COLUMN}.stop)", f"v({column.COLUMN}.xline.tap0)", f"v({column.COLUMN}.xline.tap32)",
               f"v({column.COLUMN}.xline.ck0)", f"v({column.COLUMN}.reset)", "v(par_q)"]
EVENT_SAVES += [f"v(tap_q{index})" for index in range(33)]
EVENT_SAVES += [f"v(cnt_q{index})" for index in range(8)]
EVENT_SAVES += [f"v(xtop.cnt{index})" for index in range(8)]


def decoded(vectors, since, until):
    """Events and their counters from the samples of the edges between two times.

    The controller restarts its parity at a column reset and the counter
    restarts from zero, so each stretch between resets is read on its own.
    """
    pins = rising(vectors, "v(clk)")
    edges = pins[(pins > since) & (pins < until)]
    samples, undecided = column.captured_samples(vectors, edges)
    events = decode.select_events(samples)
    reference = edges[2]
    levels = [measure.level_at(vectors["time"], vectors[f"v(xtop.cnt{bit})"], reference)[0] for bit in range(8)]
    base = decode.integer(decode.logic(levels, VDD))
    counters = [decode.counter_at(base, reference, edge, PERIOD) for edge, _ in events]
    return events, counters, undecided


# -----------------------------------------------------------------------------
# Runt window, reset after an odd count, recovery instant
# -----------------------------------------------------------------------------
def path_timing(vctrl):
    """Clock and STOP paths of the column control, from the ctrl bench's column deck."""
    stop_time = ctrl.clock_edge(ctrl.CAPTURE_CYCLE) - ctrl.STOP_LEAD
    ctrl.simulate("path", ctrl.column_deck(vctrl, stop_time))
    figures, timing = ctrl.column_figures(raw.read(FOLDER / "column.raw"), 0.0)
    ready = float(dict(figures)["ready_after_capture_ps"]) * 1e-12
    output("path_clk_to_ck_ps", f"{timing['clk_to_ck'] * 1e12:.1f}")
    output("path_stop_to_enable_ps", f"{timing['stop_to_enable'] * 1e12:.1f}")
    output("path_ready_after_capture_ps", f"{ready * 1e12:.1f}")
    return timing["clk_to_ck"] - timing["stop_to_enable"], ready


def event_schedule(gate, ready):
    """STOP pin times of the three groups."""
    window = [column.clock_edge(cycle) + gate + shift for cycle, shift in zip(WINDOW_CYCLES, WINDOW_SHIFTS)]
    after = [column.stop_target(cycle, fine) for cycle, fine in AFTER_RESET]
    captures = [column.stop_target(cycle, RECOVERY_CODE) for cycle in RECOVERY_CYCLES]
    recovery = [column.clock_edge(cycle) + ready + shift for cycle, shift in zip(RECOVERY_CYCLES, RECOVERY_SHIFTS)]
    return window, after, captures, recovery


def reset_times():
    low = column.clock_edge(RESET_LOW[0]) + PERIOD / 2
    high = column.clock_edge(RESET_LOW[1]) + PERIOD / 2
    return low, high


def events_deck(photons, vctrl):
    low, high = reset_times()
    column_reset = [(0.0, 0.0), (column.RELEASE, 0.0), (column.RELEASE + column.EDGE, VDD),
                    (low, VDD), (low + column.EDGE, 0.0), (high, 0.0), (high + column.EDGE, VDD)]
    saves = column.LOOP_SAVES + EVENT_SAVES + [f"v({column.COLUMN}.launch)", f"v({column.COLUMN}.xctrl.ready)"]
    end = column.clock_edge(EVENTS_END) + PERIOD / 2
    return column.top_deck("events near lock", photons, [(0.0, VDD)], column_reset, end, saves,
                           column.near_lock_start(vctrl))


def outcome_figures(prefix, outcomes):
    for index, (stop, error) in enumerate(outcomes):
        output(f"{prefix}_{index + 1}_word", int(error is not None))
        if error is not None:
            output(f"{prefix}_{index + 1}_error_lsb", f"{error:.3f}")


def events():
    vctrl = near_lock_control()
    front = front_delay()
    gate, ready = path_timing(vctrl)
    window, after, captures, recovery = event_schedule(gate, ready)
    targets = window + after + captures + recovery
    column.finish(column.start("events", events_deck([target - front for target in targets], vctrl)))
    vectors = raw.read(FOLDER / "events.raw")

    stops = rising(vectors, f"v({column.COLUMN}.stop)")
    if stops.size != len(targets):
        raise MeasureError(f"{stops.size} STOP edges for {len(targets)} photons")
    low, high = reset_times()
    first, first_counters, first_undecided = decoded(vectors, column.RELEASE + 2 * PERIOD, low)
    second, second_counters, second_undecided = decoded(vectors, high, vectors["time"][-1])
    output("undecided_samples", first_undecided + second_undecided)

    # runt window
    outcomes, spurious_first = decode.stop_outcomes(first, stops[stops < low], first_counters, column.LATENCY, LSB,
                                                    column.RELEASE)
    pins = rising(vectors, "v(clk)")
    for index, (stop, _) in enumerate(outcomes):
        following = pins[pins > stop][0]
        output(f"window_{index + 1}_stop_lead_ps", f"{(following - stop) * 1e12:.1f}")
    outcome_figures("window", outcomes)
    launches = rising(vectors, f"v({column.COLUMN}.launch)")
    output("launches_before_reset", np.count_nonzero(launches < low))

    # after the reset, then the recovery instant
    later, spurious_second = decode.stop_outcomes(second, stops[stops > high], second_counters, column.LATENCY, LSB,
                                                  high)
    outcome_figures("after_reset", later[: len(after)])
    ready_edges = rising(vectors, f"v({column.COLUMN}.xctrl.ready)")
    recovery_outcomes = later[len(after) + 1:: 2]
    for index, (stop, _) in enumerate(recovery_outcomes):
        returned = ready_edges[ready_edges < stop + PERIOD / 2]
        output(f"recovery_{index + 1}_stop_after_ready_ps", f"{(stop - returned[-1]) * 1e12:.1f}")
        output(f"recovery_{index + 1}_launched",
               int(np.any((launches > stop) & (launches < stop + PERIOD / 2))))
    outcome_figures("capture", later[len(after):: 2])
    outcome_figures("recovery", recovery_outcomes)

    # totals
    everything = outcomes + later
    wrong = sum(1 for _, error in everything if error is not None and error > 1.0)
    missed = sum(1 for _, error in everything if error is None)
    missed_needed = sum(1 for _, error in later[: len(after)] + later[len(after):: 2] if error is None)
    output("wrong_words", wrong)
    output("missed", missed)
    output("missed_where_a_word_is_due", missed_needed)
    output("spurious", spurious_first + spurious_second)


# -----------------------------------------------------------------------------
# Reset, lock and events in one transient
# -----------------------------------------------------------------------------
def reset_lock_events():
    column.FIRST_EVENT_CYCLE, column.EVENTS, column.IDLE_CYCLES = LOCK_FIRST_CYCLE, LOCK_EVENTS, LOCK_IDLE
    column.SPAN_CODES = ()
    front = front_delay()
    spaced, pair = column.event_cycles()
    targets = [column.stop_target(cycle, (3 * index + 1) % 32) for index, cycle in enumerate(spaced)]
    targets += [column.stop_target(cycle, fine) for cycle, fine in zip(pair, column.PAIR_CODES)]
    reset = [(0.0, 0.0), (column.RELEASE, 0.0), (column.RELEASE + column.EDGE, VDD)]
    deck = column.top_deck("lock and events from reset", [target - front for target in targets], reset, reset,
                           column.event_run_end(), column.LOOP_SAVES + EVENT_SAVES)
    column.finish(column.start("lock", deck))
    vectors = raw.read(FOLDER / "lock.raw")

    figures = column.Figures()
    figures.group("loop", lambda: column.lock_figures(vectors))
    figures.group("activity", lambda: column.activity_figures(vectors, min(targets)))
    figures.group("events", lambda: column.event_figures(vectors, None))
    output("events_sent", len(targets))
    if figures.failures:
        raise MeasureError("; ".join(figures.failures))


# -----------------------------------------------------------------------------
# Step error of the near-lock event window
# -----------------------------------------------------------------------------
def window_run(step, vctrl, photons, offset):
    """One near-lock event window at a print step; its figures by name."""
    column.STEP = step
    tag = f"{step * 1e12:.0f}ps"
    deck = patched(column.event_deck(photons, vctrl), "write event.raw", f"write event_{tag}.raw")
    return tag, column.start(f"event_{tag}", deck), offset


def conversion_latency(vectors, offset):
    """Mean STOP-to-tap-0 delay plus the sampler offset, less the clock pin to tap 0 clock pin delay."""
    stops = rising(vectors, f"v({column.COLUMN}.stop)")
    tap0 = rising(vectors, f"v({column.COLUMN}.xline.tap0)")
    spine = rising(vectors, f"v({column.COLUMN}.xline.ck0)")
    pins = rising(vectors, "v(clk)")
    latencies = []
    for stop in stops:
        launch = tap0[(tap0 > stop) & (tap0 < stop + 2e-9)]
        if launch.size == 0:
            continue
        capture = spine[spine > launch[0] + offset]
        if capture.size == 0:
            continue
        pin = pins[pins < capture[0]][-1]
        latencies.append(launch[0] - stop + offset - (capture[0] - pin))
    if not latencies:
        raise MeasureError("no STOP reached tap 0 and a capture edge")
    return float(np.mean(latencies))


def window_figures(tag, offset, first_stop):
    """Figures of one window by name, and what could not be measured in it."""
    vectors = raw.read(FOLDER / f"event_{tag}.raw")
    figures, failures = {}, []

    def latency():
        yield "latency_ps", f"{conversion_latency(vectors, offset) * 1e12:.1f}"

    for function in (latency, lambda: column.event_figures(vectors, offset),
                     lambda: column.activity_figures(vectors, first_stop)):
        try:
            for name, value in function():
                figures[name] = float(value)
                output(f"{name}_{tag}", value)
        except MeasureError as error:
            failures.append(f"{tag}: {error}")
    return figures, failures


def sampler_offset(vctrl, step):
    """Sampler decision offset and front-end delay with the characterisation decks run at one step."""
    tag = f"{step * 1e12:.0f}ps"

    def run(text):
        return column.simulate(f"char_{tag}", text.replace("write char.raw", f"write char_{tag}.raw"))

    coarse = run(column.sampler_deck(vctrl, resolution=step))
    centre = column.launch_for_flip(coarse, 30e-12)
    fine = run(column.sampler_deck(vctrl, centre, 2e-12, step))
    return column.decision_offset(fine), column.front_end_delay(coarse)


COMPARED = ["latency_ps", "span_ps", "span_mean_ps", "phase_error_before_events_ps", "phase_error_during_events_ps",
            "decode_error_lsb", "decode_error_mean_lsb", "tap0_decode_error_lsb"]


def step_error():
    column.EVENTS, column.IDLE_CYCLES = STEP_EVENTS, STEP_IDLE
    vctrl = near_lock_control()
    offsets, fronts = {}, {}
    for step in (FINE_STEP, column.STEP):
        offset, front = sampler_offset(vctrl, step)
        offsets[step], fronts[step] = offset, front
        output(f"sampler_offset_ps_{step * 1e12:.0f}ps", f"{offset * 1e12:.1f}")
        output(f"front_end_delay_ps_{step * 1e12:.0f}ps", f"{front * 1e12:.1f}")

    # the same photons at both steps, aimed with the fine step's front-end delay
    spaced, pair = column.event_cycles()
    targets = [column.stop_target(cycle, (3 * index + 1) % 32) for index, cycle in enumerate(spaced)]
    targets += [column.stop_target(cycle, fine) for cycle, fine in zip(pair, column.PAIR_CODES)]
    targets += [column.stop_target(cycle, fine) for cycle, fine in zip(column.span_cycles(), column.SPAN_CODES)]
    photons = [target - fronts[FINE_STEP] for target in targets]
    coarse_step = column.STEP
    runs = [window_run(FINE_STEP, vctrl, photons, offsets[FINE_STEP]),
            window_run(coarse_step, vctrl, photons, offsets[coarse_step])]
    results, failures = {}, []
    for tag, run, offset in runs:
        try:
            column.finish(run)
        except MeasureError as error:
            failures.append(f"{tag}: {error}")
            continue
        results[tag], missing = window_figures(tag, offset, min(targets))
        failures += missing

    fine_tag, coarse_tag = (f"{step * 1e12:.0f}ps" for step in (FINE_STEP, coarse_step))
    output("sampler_offset_difference_ps", f"{(offsets[coarse_step] - offsets[FINE_STEP]) * 1e12:.1f}")
    largest = abs(offsets[coarse_step] - offsets[FINE_STEP]) * 1e12
    for name in COMPARED:
        if name in results.get(fine_tag, {}) and name in results.get(coarse_tag, {}):
            difference = results[coarse_tag][name] - results[fine_tag][name]
            output(f"{name}_difference", f"{difference:.3f}")
            if name.endswith("_ps"):
                largest = max(largest, abs(difference))
    output("largest_time_difference_ps", f"{largest:.2f}")
    output("over_3ps", int(largest > 3.0))
    if failures:
        raise MeasureError("; ".join(failures))


# -----------------------------------------------------------------------------
# Entry
# -----------------------------------------------------------------------------
RUNS = {
    "release": release_phases,
    "release_wrong": release_wrong,
    "step": vctrl_step,
    "events": events,
    "step_error": step_error,
    "reset_lock_events": reset_lock_events,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in RUNS:
        print(f"error: review bench: name one run of {', '.join(RUNS)}")
        return 2
    FOLDER.mkdir(parents=True, exist_ok=True)
    column.FOLDER = ctrl.FOLDER = loop.FOLDER = FOLDER
    try:
        RUNS[argv[1]]()
    except MeasureError as error:
        print(f"error: review bench {argv[1]}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
