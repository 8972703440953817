#!/usr/bin/env python3
# =============================================================================
# line.py  column line and bias mirror alone, DNL at one-period span
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tdc import measure, raw  # noqa: E402
from tdc.measure import MeasureError  # noqa: E402

# -----------------------------------------------------------------------------
# Schedule
# -----------------------------------------------------------------------------
# A 5 ps step read the span 24 ps shorter than 20 ps did at the same VCTRL in
# a slow mismatch sample, but the DNL at a one-period span moved by only
# 0.0005 LSB. The search takes up the shift, so the 20 ps step stands.
#
# The bias rails settle for tens of nanoseconds once the clock runs, and the
# span moves by 2 to 10 ps from one launch to the next (fast corner). With
# each launch scaled to one period, the DNL of the first seven stayed within
# 0.01 LSB, so the third launch is judged and the search sets its span.
PERIOD = 4e-9
TAPS = 33
EDGE = 100e-12              # source edges, 0 to 100 %
SOURCE_OHMS = 50
CLOCK_START = 1e-9
JUDGED = 2                  # third launch, with clock edges before and behind it
STEP = 20e-12               # print step, which also caps ngspice's step
SWEEP_END = 9e-9            # the first launch alone
RUN_END = 15.5e-9           # the judged launch, its pre-delay and a span up to 1.3 T

# -----------------------------------------------------------------------------
# Bias search
# -----------------------------------------------------------------------------
SWEEP_VCTRL = (0.6, 0.8, 1.0, 1.25)   # and VDD, the line's fastest
SPAN_TOLERANCE = 1e-12      # 0.008 LSB in the counter-boundary bin
MAX_STEPS = 10
SECANT_STEPS = 3            # then halves of the judged bracket

# A fast line can cross one period between two sweep points, or below the
# lowest, while a point below the crossing is too slow for the sweep run. The
# search then runs one point at a time, halving the gap to a lost point or
# stepping down, until a span is longer than one period.
LOWEST_VCTRL = 0.4
DOWN_STEP = 0.1
MAX_DOWN_STEPS = 4

# -----------------------------------------------------------------------------
# Tap probes
# -----------------------------------------------------------------------------
# The line's tap nets inside the bench's instance, the one place that names
# them. The extracted line keeps the schematic's net names (x1/n becomes
# x1_n), so these hold for it too; if the drawn line names them otherwise,
# change this line alone.
TAP_PROBE = "xline.tap{index}"

VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))
CORNER = os.environ.get("SIGNOFF_CORNER", "typical")
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
FOLDER = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "line" / CORNER))


def probe(index):
    return f"v({TAP_PROBE.format(index=index)})"


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def deck(name, points, end):
    """One transient for each VCTRL, on a circuit text that never changes.

    VCTRL is set only by alter in the control block, so every run of a sample
    parses the same devices in the same order and draws the same mismatch.
    """
    if not HEADER or not NETLIST:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and cells")
    clock = f"pulse(0 {VDD} {CLOCK_START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})"
    taps = " ".join(f"tap_q{index}" for index in range(TAPS))
    counts = " ".join(f"cnt_q{index}" for index in range(8))
    lines = [
        "* line bench: column line and bias mirror alone",
        f'.include "{HEADER}"',
        f'.include "{NETLIST}"',
        "",
        "* supplies and control",
        "vdd vdd 0 {vdd}",
        "vvctrl vctrl 0 1.0",
        "",
        "* launch from the raw clock through a real source impedance",
        f"vlaunch_src launch_src 0 {clock}",
        f"rlaunch launch_src launch {SOURCE_OHMS}",
        "",
        "* bias mirror and line, sampler clock and reset held low",
        "xbias vctrl vbn vbp vdd 0 bias_gen",
        f"xline launch 0 0 {taps} mon_in mon_out",
        f"+ {' '.join(['0'] * 8)} {counts} 0 par_q vbn vbp vdd 0 tdc_line",
        "",
        ".option klu bypass=1",
        ".save " + " ".join(probe(index) for index in range(TAPS)),
        ".control",
        "set num_threads=1",
    ]
    for index, vctrl in enumerate(points):
        lines += [f"alter vvctrl dc={vctrl:.6f}", f"tran {STEP:.3e} {end:.4e}", f"write {name}_{index}.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(name, points, end):
    """Tap waveforms at each VCTRL of one ngspice run."""
    (FOLDER / f"{name}.sp").write_text(deck(name, points, end))
    with open(FOLDER / f"{name}.log", "w") as handle:
        code = subprocess.call(["ngspice", "-b", f"{name}.sp"], cwd=FOLDER, stdout=handle, stderr=subprocess.STDOUT)
    text = (FOLDER / f"{name}.log").read_text(errors="replace")
    bad = [line for line in text.split("\n") if line.lower().startswith(("error", "fatal")) or "aborted" in line
           or "Timestep too small" in line]
    if code != 0 or bad:
        raise MeasureError(f"ngspice failed on {name}.sp: {(bad or ['exit code %d' % code])[0]}")
    runs = [raw.read(FOLDER / f"{name}_{index}.raw") for index in range(len(points))]
    for vectors in runs:
        check_probes(vectors, name)
    return runs


def check_probes(vectors, name):
    """ngspice drops a .save that names no net without an error, so look for each tap."""
    missing = [probe(index) for index in range(TAPS) if probe(index) not in vectors]
    if missing:
        raise MeasureError(f"{name} holds no {missing[0]}: TAP_PROBE does not name the netlist's tap nets")


# -----------------------------------------------------------------------------
# Tap times
# -----------------------------------------------------------------------------
def launches_before(end):
    """Rising clock edges that start before 'end'."""
    return int(np.floor((end - CLOCK_START) / PERIOD)) + 1 if end > CLOCK_START else 0


def tap_times(vectors, level, launch):
    """The 33 rising tap crossings of launch number 'launch', counted from 0.

    The line starts cleared and passes every launch in order, so edge k of
    each tap comes from launch k. No tap may rise more often than the one
    before it, nor tap 0 more often than the clock.
    """
    check_probes(vectors, "the run")
    time = vectors["time"]
    times, before = [], launches_before(time[-1])
    for index in range(TAPS):
        rises = measure.crossings(time, vectors[probe(index)], level, "rise")
        if rises.size > before:
            source = f"tap {index - 1}" if index else "the clock"
            raise MeasureError(f"tap {index} rose {rises.size} times, more often than {source} ({before})")
        if rises.size <= launch:
            raise MeasureError(f"launch {launch} had not reached tap {index} by the run's end")
        times.append(rises[launch])
        before = rises.size
    return np.array(times)


def sweep_span(vectors, level):
    """Span of the first launch, NaN where it had not passed tap 32 by the run's end."""
    try:
        return measure.span(tap_times(vectors, level, 0))
    except MeasureError:
        return np.nan


# -----------------------------------------------------------------------------
# Bias search
# -----------------------------------------------------------------------------
def next_control(points, target, steps=()):
    """VCTRL for the target span from the two points that bracket it most closely.

    With two judged steps, the secant through them is taken instead while it
    stays inside the bracket. The sweep's spans are of the first launch, a
    few picoseconds apart from the judged one, so a bracket held at a sweep
    point creeps up on the target where the curve bends near its flat top.
    From SECANT_STEPS judged steps on, the midpoint of the closest bracket
    that they form is taken, because near the flat top the judged span
    reads a picosecond or two off a smooth curve and the secant wanders.
    """
    slower = [(vctrl, span) for vctrl, span in points if np.isfinite(span) and span > target]
    faster = [(vctrl, span) for vctrl, span in points if np.isfinite(span) and span < target]
    if not slower or not faster:
        spans = ", ".join(f"{span * 1e9:.4f}" for _, span in points)
        raise MeasureError(f"the spans ({spans} ns) do not bracket {target * 1e9:.3f} ns")
    below, above = max(slower), min(faster)
    if not below[0] < above[0]:
        raise MeasureError("the line does not speed up as VCTRL rises")
    if len(steps) >= SECANT_STEPS:
        judged_slower = [(vctrl, span) for vctrl, span in steps if span > target]
        judged_faster = [(vctrl, span) for vctrl, span in steps if span < target]
        if judged_slower and judged_faster:
            low, high = max(judged_slower)[0], min(judged_faster)[0]
            if low < high:
                return (low + high) / 2
    if len(steps) >= 2:
        (first, first_span), (last, last_span) = steps[-2:]
        change = 1.0 / last_span - 1.0 / first_span
        if change != 0 and last != first:
            vctrl = last + (1.0 / target - 1.0 / last_span) * (last - first) / change
            if below[0] < vctrl < above[0]:
                return vctrl
    return measure.control_for_delay([below[0], above[0]], [below[1], above[1]], target)


def slower_point(points, lowest=LOWEST_VCTRL, step=DOWN_STEP):
    """VCTRL to run next when no span is longer than one period, or None.

    Halves the gap between the slowest point with a span and the nearest
    point below it that gave none; with no such point, steps down, but never
    below 'lowest'.
    """
    slowest = min(vctrl for vctrl, span in points if np.isfinite(span))
    lost = [vctrl for vctrl, span in points if not np.isfinite(span) and vctrl < slowest]
    if lost:
        return (max(lost) + slowest) / 2
    if slowest - step < lowest - 1e-9:
        return None
    return slowest - step


def search(sweep_spans, step_span, sweep, target=PERIOD, tolerance=SPAN_TOLERANCE, steps=MAX_STEPS,
           down_steps=MAX_DOWN_STEPS):
    """VCTRL at which the span meets target: a sweep, then bracketing steps.

    sweep_spans(points) gives one rough span a point (NaN for a line too slow
    for the run); step_span(vctrl) gives the judged span. Returns the VCTRL,
    its span, the steps taken and every point run: the sweep, any points
    below it, then the steps.
    """
    points = list(zip(sweep, sweep_spans(sweep)))
    known = sorted((vctrl, span) for vctrl, span in points if np.isfinite(span))
    if len(known) < 2:
        raise MeasureError("fewer than two sweep points gave a span")
    fastest = known[-1]
    if fastest[1] > target:
        raise MeasureError(f"the line is slower than {target * 1e9:.3f} ns even at VCTRL {fastest[0]:.3f} V "
                           f"(span {fastest[1] * 1e9:.4f} ns)")

    for _ in range(down_steps):
        if known[0][1] > target:
            break
        vctrl = slower_point(points)
        if vctrl is None:
            break
        points += list(zip([vctrl], sweep_spans([vctrl])))
        known = sorted((vctrl, span) for vctrl, span in points if np.isfinite(span))

    slowest = known[0]
    if slowest[1] < target:
        raise MeasureError(f"the line is faster than {target * 1e9:.3f} ns even at VCTRL {slowest[0]:.3f} V "
                           f"(span {slowest[1] * 1e9:.4f} ns)")
    vctrl = measure.control_for_delay([v for v, _ in known], [s for _, s in known], target)
    for step in range(1, steps + 1):
        span = step_span(vctrl)
        if not np.isfinite(span):
            raise MeasureError(f"no span at VCTRL {vctrl:.4f} V")
        points.append((vctrl, span))
        if abs(span - target) <= tolerance:
            return vctrl, span, step, points
        vctrl = next_control(points, target, points[len(points) - step:])
    raise MeasureError(f"the span search did not come within {tolerance * 1e12:.1f} ps in {steps} steps "
                       f"(last {points[-1][1] * 1e12:.2f} ps at {points[-1][0]:.5f} V)")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    level = VDD / 2
    final = {}

    def sweep_spans(points):
        final["sweeps"] = final.get("sweeps", 0) + 1
        name = "sweep" if final["sweeps"] == 1 else f"down{final['sweeps'] - 1}"
        return [sweep_span(vectors, level) for vectors in simulate(name, points, SWEEP_END)]

    def step_span(vctrl):
        final["steps"] = final.get("steps", 0) + 1
        final["vectors"] = simulate(f"step{final['steps']}", [vctrl], RUN_END)[0]
        return measure.span(tap_times(final["vectors"], level, JUDGED))

    sweep = SWEEP_VCTRL + (VDD,)
    vctrl, span, steps, points = search(sweep_spans, step_span, sweep)
    for point, width in sorted(points[:len(points) - steps]):
        if np.isfinite(width):
            print(f"sweep_span_ps_at_{point * 1000:.0f}mv = {width * 1e12:.1f}")
    print(f"down_steps = {len(points) - steps - len(sweep)}")

    taps = tap_times(final["vectors"], level, JUDGED)
    previous = tap_times(final["vectors"], level, JUDGED - 1)
    figures = measure.line_linearity(taps, PERIOD)
    intervals = np.diff(taps)
    print(f"vctrl_v = {vctrl:.5f}")
    print(f"search_steps = {steps}")
    print(f"span_ps = {span * 1e12:.2f}")
    print(f"span_previous_launch_ps = {measure.span(previous) * 1e12:.2f}")
    print(f"tap_interval_min_ps = {intervals.min() * 1e12:.2f}")
    print(f"tap_interval_max_ps = {intervals.max() * 1e12:.2f}")
    print(f"boundary_dnl_lsb = {figures['boundary_dnl_lsb']:.4f}")
    print(f"missing_codes = {figures['missing_codes']}")
    print(f"dnl_lsb = {figures['dnl_lsb']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"error: line bench: {error}")
        sys.exit(1)
