#!/usr/bin/env python3
# =============================================================================
# column.py  whole column TDC: characterisation, lock run, event run
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tdc import decode, measure, netlist, raw  # noqa: E402
from tdc.measure import MeasureError  # noqa: E402

# -----------------------------------------------------------------------------
# Schedule
# -----------------------------------------------------------------------------
PERIOD = 4e-9
LSB = PERIOD / 32
EDGE = 100e-12              # source edges, 0 to 100 %
CLOCK_START = 2e-9          # first rising clock edge starts here
RELEASE = 10e-9             # LOOP_RST_N (lock run) and RST_N released
STEP = 20e-12               # print step, which also caps ngspice's step

LOCK_RUN = 650e-9           # settling target 550 ns plus the 100 ns window
SETTLE_WINDOW = 100e-9
LOCK_BAND = 0.1 * LSB

FIRST_EVENT_CYCLE = 24      # 96 ns into the event run
EVENTS = 32
PAIR_CODES = (28, 4)        # back to back on consecutive edges, 7 ns apart
IDLE_CYCLES = 8             # after the last event: four quiet cycles for the idle power

# The column's reset begins about 0.6 ns after the capture edge at typical,
# so only waves launched at codes 27 to 31 reach tap 32 ahead of it. These
# four more events after the pair give the span eight waves or more.
SPAN_CODES = (31, 30, 29, 28)
EVENT_RATE = 1e6

# Conversion latency: STOP pin to the equivalent clock-pin instant, one
# constant for every corner (bench ctrl on the drawn line: 871 to 951 ps
# over the four locked corners).
LATENCY = 0.911e-9

SOURCE_OHMS = 50            # clock and reset sources
VBD = 10.0                  # SPAD breakdown in the bench model
SWEEP_VCTRL = np.array([0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.4, 1.8])
DELAY_RUN = 10e-9           # delays past about 8 ns read as no edge
RESET_BEGINS = 0.1          # share of VDD at which the column's reset has begun

CORNER = os.environ.get("SIGNOFF_CORNER", "typical")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
FOLDER = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "column" / CORNER))

HIERARCHY = [ROOT / "spice" / name for name in ("tdc_loop.spice", "tdc_column.spice", "tdc_top.spice")]
SPAD_MODEL = ROOT / "benches" / "models" / "spad.spice"
LOOP = "xtop.xloop"
COLUMN = "xtop.xcolumn"


def clock_edge(cycle):
    """Mid-swing time of rising clock edge 'cycle' at the source."""
    return CLOCK_START + cycle * PERIOD + EDGE / 2


def event_cycles():
    """Capture edge of each mid-bin event, then the back-to-back pair."""
    spaced = [FIRST_EVENT_CYCLE + 2 * index for index in range(EVENTS)]
    pair = spaced[-1] + 3
    return spaced, [pair, pair + 1]


def stop_target(cycle, fine):
    """STOP pin time that puts the event in the middle of fine code 'fine' at edge 'cycle'."""
    return clock_edge(cycle) - LATENCY - (fine + 0.5) * LSB


def span_cycles():
    """Capture edge of each event that adds a span, every other cycle after the pair."""
    _, pair = event_cycles()
    return [pair[-1] + 2 * (index + 1) for index in range(len(SPAN_CODES))]


def last_event_cycle():
    return (span_cycles() or event_cycles()[1])[-1]


def event_targets():
    """STOP pin times of every event: the mid-bin sweep, the pair, the span events."""
    spaced, pair = event_cycles()
    targets = [stop_target(cycle, fine) for fine, cycle in enumerate(spaced)]
    targets += [stop_target(cycle, fine) for cycle, fine in zip(pair, PAIR_CODES)]
    targets += [stop_target(cycle, fine) for cycle, fine in zip(span_cycles(), SPAN_CODES)]
    return targets


def event_run_end():
    return clock_edge(last_event_cycle() + IDLE_CYCLES) + PERIOD / 2


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def includes(hierarchy=HIERARCHY):
    if not HEADER or not NETLIST:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and cells")
    lines = [f'.include "{HEADER}"', f'.include "{NETLIST}"']
    lines += [f'.include "{path}"' for path in list(hierarchy) + [SPAD_MODEL]]
    return lines


def idle_column():
    """The column as the loop sees it while no STOP comes.

    Its line is then static, so only what the line hangs on VBN and VBP loads
    the loop: the starving devices with heads at VDD and feet at ground (or
    whole cells with their inputs low, in the schematic line), the decoupling
    and the rail wiring. The front end and control block stay as they are.
    Leaving the idle samplers and cells out saves about a third of the lock
    run's time and memory.
    """
    text = Path(NETLIST).read_text(errors="replace")
    idle = {"head": "VDD", "foot": "VSS", r"^(tap\d+|pre\d+|tail|reset)$": "VSS"}
    rails = netlist.rail_load(text, "tdc_line", ("VBN", "VBP"), idle, "column_rails")
    ports, _ = netlist.subcircuit((ROOT / "spice" / "tdc_column.spice").read_text(), "tdc_column")
    return [rails,
            "* idle column: front end, control and the line's rail load",
            f".subckt tdc_column {' '.join(ports)}",
            "xfront ANODE stop VDD_FE VSS spad_frontend",
            "xctrl stop CK RST_N VSS launch gclk reset par VDD_COL VSS column_ctrl",
            "xrails VBN VBP VDD_COL VSS column_rails",
            ".ends tdc_column", ""]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {level:.4g}" for time, level in points) + ")"


def photon_source(times):
    points = [(0.0, 0.0)]
    for start in sorted(times):
        points += [(start, 0.0), (start + 20e-12, VDD), (start + 220e-12, VDD), (start + 240e-12, 0.0)]
    return pwl(points)


TAP_PORTS = " ".join(f"tap_q{index}" for index in range(33))
CNT_Q_PORTS = " ".join(f"cnt_q{index}" for index in range(8))


def top_deck(title, photons, loop_reset, column_reset, end, saves, initial=(), column=None):
    """The whole IP with the bench's SPAD behind the front end, or with 'column' for its column."""
    clock = f"pulse(0 {VDD} {CLOCK_START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})"
    hierarchy = HIERARCHY if column is None else [path for path in HIERARCHY if path.name != "tdc_column.spice"]
    return "\n".join([
        f"* column bench: {title}",
        *includes(hierarchy),
        *(column or []),
        "",
        "* supplies, one a share",
        "vloop vdd_loop 0 {vdd}",
        "vclk vdd_clk 0 {vdd}",
        "vcol vdd_col 0 {vdd}",
        "vfe vdd_fe 0 {vdd}",
        "",
        "* clock and resets through a real source impedance",
        f"vclk_src clk_src 0 {clock}",
        f"rclk clk_src clk {SOURCE_OHMS}",
        f"vlrst_src lrst_src 0 {pwl(loop_reset)}",
        f"rlrst lrst_src loop_rst_n {SOURCE_OHMS}",
        f"vrst_src rst_src 0 {pwl(column_reset)}",
        f"rrst rst_src rst_n {SOURCE_OHMS}",
        "cpad_clk clk 0 50f",
        "cpad_lrst loop_rst_n 0 50f",
        "cpad_rst rst_n 0 50f",
        "",
        "* SPAD: cathode at breakdown plus excess bias",
        f"vcathode cathode 0 {{{VBD}+vexcess}}",
        f"vphoton photon 0 {photon_source(photons)}",
        f"xspad cathode anode photon spad vbd={VBD}",
        "",
        f"xtop clk loop_rst_n rst_n anode {TAP_PORTS} {CNT_Q_PORTS} par_q vdd_loop vdd_clk vdd_col vdd_fe 0 tdc_top",
        *initial,
        "",
        ".option klu bypass=1",
        f".tran {STEP:.3e} {end:.6e}",
        ".save " + " ".join(saves),
        ".control",
        "set num_threads=1",
        "run",
        f"write {title.split()[0]}.raw",
        ".endc",
        ".end",
        "",
    ])


LOOP_SAVES = ["v(clk)", f"v({LOOP}.mon_in)", f"v({LOOP}.mon_out)", f"v({LOOP}.vctrl)"]
COLUMN_RAILS = ["v(xtop.vbn)", "v(xtop.vbp)"]


def lock_deck():
    """From LOOP_RST_N with no STOP, until settled and 100 ns more."""
    reset = [(0.0, 0.0), (RELEASE, 0.0), (RELEASE + EDGE, VDD)]

    # The filter starts where a reset of 120 ns leaves it (bench reset). The
    # operating point alone left VCTRL at 0.8 V at fast, which a 10 ns reset
    # cannot lift through the zero resistor.
    initial = [f".ic v({LOOP}.vctrl)={VDD} v({LOOP}.xpump.vz)={VDD}"]
    return top_deck("lock run from reset", [], reset, reset, RELEASE + LOCK_RUN, LOOP_SAVES + COLUMN_RAILS,
                    initial, column=idle_column())


def event_deck(photons, vctrl):
    """From a near-lock start with LOOP_RST_N inactive, the column's RST_N pulsed."""
    high = [(0.0, VDD)]
    column_reset = [(0.0, 0.0), (RELEASE, 0.0), (RELEASE + EDGE, VDD)]
    saves = LOOP_SAVES + [
        f"v({COLUMN}.stop)", f"v({COLUMN}.xline.tap0)", f"v({COLUMN}.xline.tap32)", f"v({COLUMN}.xline.ck0)",
        f"v({COLUMN}.reset)",
        "v(par_q)", "i(vloop)", "i(vclk)", "i(vcol)", "i(vfe)"]
    saves += [f"v(tap_q{index})" for index in range(33)]
    saves += [f"v(cnt_q{index})" for index in range(8)]
    saves += [f"v(xtop.cnt{index})" for index in range(8)]
    return top_deck("event run near lock", photons, high, column_reset, event_run_end(), saves,
                    near_lock_start(vctrl))


def near_lock_start(vctrl, loop=LOOP):
    """VCTRL near lock, the detector unarmed as LOOP_RST_N leaves it.

    Its start-up mask arms it at the end of the third reference pulse, between
    a launch's two edges. Armed at t = 0 it took the first reference edge as
    its first edge and, with the replica a little short of one period, paired
    each launch's two edges with each other (slow_cold_high, design notes 5.4).
    """
    node = f"{loop}." if loop else ""
    detector = f"{node}xpfd"
    return [f".ic v({node}vctrl)={vctrl:.4f}",
            f".ic v({detector}.s1)=0 v({detector}.s2)=0 v({detector}.arm)=0 v({detector}.armn)={VDD}"]


def delay_deck():
    """Replica line delay, tap 0 to tap 32, against VCTRL through bias_gen."""
    lines = ["* column bench: line delay against VCTRL", *includes(), "",
             "vdd vdd 0 {vdd}", "vctrl vctrl 0 1.0", "xbias vctrl vbn vbp vdd 0 bias_gen",
             f"vck ck_src 0 pwl(0 0 1n 0 {1e-9 + EDGE:.4e} {VDD})", f"rck ck_src ck {SOURCE_OHMS}",
             "xline ck 0 0 " + " ".join(f"q{index}" for index in range(33)) + " mon_in mon_out"
             + " 0" * 8 + " " + " ".join(f"c{index}" for index in range(8)) + " 0 par vbn vbp vdd 0 tdc_line",
             "", ".option klu bypass=1", ".control", "set num_threads=1"]
    for index, vctrl in enumerate(SWEEP_VCTRL):
        lines += [f"alter vctrl dc={vctrl}", f"tran {STEP:.3e} {DELAY_RUN:.3e}",
                  f"write delay{index}.raw v(xline.tap0) v(xline.tap32) v(vbn) v(vbp)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


SWEEP = np.arange(-20, 21)              # 41 samplers, launched one step apart
CHAR_CLOCK = 6e-9


def sampler_deck(vctrl, centre=0.0, step=30e-12, resolution=10e-12):
    """Sampler decision instant for a rising D at the tap slew, and front-end delay.

    Each of 41 flip-flops sees its own drive dummy and cell, launched one step
    apart around one spine edge (30 ps coarse on a 10 ps time step, 2 ps fine
    on 5 ps), biased from bias_gen at the near-lock VCTRL.
    """
    lines = ["* column bench: sampler and front-end characterisation", *includes(), "",
             "vdd vdd 0 {vdd}", f"vctrl vctrl 0 {vctrl:.5f}", "xbias vctrl vbn vbp vdd 0 bias_gen", "",
             f"vck ck_src 0 pulse(0 {VDD} {CHAR_CLOCK} {EDGE} {EDGE} 2n 8n)", f"rck ck_src ck_in {SOURCE_OHMS}",
             "xspine ck_in 0 0 vdd vdd spine sky130_fd_sc_hd__clkbuf_8", "cspine spine 0 25f"]
    for index, shift in enumerate(SWEEP * step):
        launch = CHAR_CLOCK - centre + shift
        lines += [
            f"vl{index} l{index} 0 pwl(0 0 {launch:.6e} 0 {launch + EDGE:.6e} {VDD})",
            f"xa{index} l{index} t{index} 0 vbn vbp vdd 0 starved_cell",
            f"xb{index} t{index} d{index} 0 vbn vbp vdd 0 starved_cell",
            f"xc{index} d{index} e{index} 0 vbn vbp vdd 0 starved_cell",
            f"cw{index} d{index} 0 2f",
            f"xff{index} spine d{index} 0 0 vdd vdd q{index} sky130_fd_sc_hd__dfxtp_1",
        ]
    lines += ["", "* front end with its SPAD, loaded by the column's control",
              f"vcathode cathode 0 {{{VBD}+vexcess}}",
              f"vphoton photon 0 {photon_source([2e-9])}",
              f"xspad cathode anode photon spad vbd={VBD}",
              "xfront anode stop vdd 0 spad_frontend",
              "xctrl stop 0 vdd 0 launch gclk reset par vdd 0 column_ctrl",
              "", ".option klu bypass=1", f".tran {resolution:.3e} {CHAR_CLOCK + 2e-9:.6e}",
              ".save v(spine) v(photon) v(stop) " + " ".join(f"v(d{i}) v(q{i})" for i in range(SWEEP.size)),
              ".control", "set num_threads=1", "run", "write char.raw", ".endc", ".end", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def start(name, text):
    deck = FOLDER / f"{name}.sp"
    deck.write_text(text)
    handle = open(FOLDER / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=FOLDER, stdout=handle, stderr=subprocess.STDOUT)
    return name, process, handle


def finish(run):
    """Wait for a run; its log text, or an error for a failed simulation."""
    name, process, handle = run
    code = process.wait()
    handle.close()
    text = (FOLDER / f"{name}.log").read_text(errors="replace")
    bad = [line for line in text.split("\n") if line.lower().startswith(("error", "fatal")) or "aborted" in line
           or "Timestep too small" in line]
    if code != 0 or bad:
        raise MeasureError(f"ngspice failed on {name}.sp: {(bad or ['exit code %d' % code])[0]}")
    return text


def simulate(name, text):
    finish(start(name, text))
    return raw.read(FOLDER / f"{name}.raw")


# -----------------------------------------------------------------------------
# Characterisation
# -----------------------------------------------------------------------------
def line_delays():
    """VCTRL, line delay, VBN and VBP of each point of the sweep; NaN where tap 32 never rose."""
    points = []
    for index, vctrl in enumerate(SWEEP_VCTRL):
        vectors = raw.read(FOLDER / f"delay{index}.raw")
        start = rising(vectors, "v(xline.tap0)")
        end = rising(vectors, "v(xline.tap32)")
        if start.size != 1:
            raise MeasureError(f"tap 0 of the delay sweep did not rise once at VCTRL {vctrl} V")
        rails = [measure.level_at(vectors["time"], vectors[name], start[0] - 0.1e-9)[0] for name in ("v(vbn)", "v(vbp)")]
        points.append((vctrl, end[0] - start[0] if end.size else np.nan, *rails))
    return np.array(points)


def rising(vectors, name, level=None):
    if name not in vectors:
        raise MeasureError(f"the run did not save {name}")
    return measure.crossings(vectors["time"], vectors[name], VDD / 2 if level is None else level, "rise")


def decision_offset(vectors):
    """How far a rising D must lead the clock pin to be taken as 1."""
    clock = rising(vectors, "v(spine)")
    clock = clock[clock > CHAR_CLOCK - 1e-9][0]
    after = clock + 1.5e-9
    lead, taken = [], []
    for index in range(SWEEP.size):
        crossing = rising(vectors, f"v(d{index})")
        if crossing.size != 1:
            raise MeasureError(f"sampler D{index} did not rise once")
        lead.append(clock - crossing[0])
        taken.append(measure.level_at(vectors["time"], vectors[f"v(q{index})"], after)[0] > VDD / 2)
    return measure.decision_lead(lead, np.array(taken, dtype=bool))


def launch_for_flip(vectors, step):
    """Launch time, before the clock source edge, that puts D at the sampler's flip."""
    clock = rising(vectors, "v(spine)")
    clock = clock[clock > CHAR_CLOCK - 1e-9][0]
    offset = decision_offset(vectors)
    lead = np.array([clock - rising(vectors, f"v(d{index})")[0] for index in range(SWEEP.size)])
    return float(offset - np.mean(lead + SWEEP * step))


def front_end_delay(vectors):
    photon = rising(vectors, "v(photon)")
    stop = rising(vectors, "v(stop)")
    if photon.size != 1 or stop.size < 1:
        raise MeasureError("the front end gave no STOP edge")
    return stop[0] - photon[0]


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
class Figures:
    """Prints figures as they come; a group that can't be measured is kept as an error."""

    def __init__(self):
        self.failures = []

    def group(self, name, function):
        try:
            for figure, value in function():
                print(f"{figure} = {value}", flush=True)
        except MeasureError as error:
            self.failures.append(f"{name}: {error}")


def loop_cycles(vectors, after):
    ref = rising(vectors, f"v({LOOP}.mon_in)")
    fb = rising(vectors, f"v({LOOP}.mon_out)")
    return measure.cycle_errors(ref[ref > after], fb, PERIOD)


def replica_delays(vectors, since, until):
    """Tap 0 to tap 32 of the replica for launches between two times."""
    starts, errors = loop_cycles(vectors, since)
    delays = errors[starts < until] + PERIOD
    if delays.size == 0:
        raise MeasureError("no replica delay in the window")
    return delays


def lock_figures(vectors):
    end = vectors["time"][-1]
    starts, errors = loop_cycles(vectors, RELEASE)
    settled, lock, reached = measure.settled_lock(starts, errors, LOCK_BAND, SETTLE_WINDOW, RELEASE, end)
    window = starts >= end - SETTLE_WINDOW
    vctrl = np.mean(measure.level_at(vectors["time"], vectors[f"v({LOOP}.vctrl)"], starts[window]))
    first = replica_delays(vectors, RELEASE, RELEASE + 3 * PERIOD)[0]
    release = measure.level_at(vectors["time"], vectors[f"v({LOOP}.vctrl)"], RELEASE + EDGE / 2)[0]
    yield "vctrl_release_v", f"{release:.4f}"
    yield "vctrl_lock_v", f"{vctrl:.4f}"
    yield "start_periods", f"{first / PERIOD:.4f}"
    yield "phase_error_ps", f"{abs(settled) * 1e12:.2f}"
    yield "phase_error_signed_ps", f"{settled * 1e12:.2f}"
    yield "lock_periods", f"{np.mean(replica_delays(vectors, end - SETTLE_WINDOW, end)) / PERIOD:.4f}"
    yield "overshoot_pct", f"{measure.overshoot(errors, settled) * 100:.1f}"
    yield "lock_reached", int(reached)

    # A lock not seen in the run has no time to print, so its row fails
    # while every other figure stands.
    if reached:
        yield "lock_ns", f"{lock * 1e9:.2f}"
    else:
        yield "lock_not_seen_in_ns", f"{lock * 1e9:.2f}"


def rail_figures(vectors, points):
    """Settling of the column's own VBN and VBP in the lock run.

    Each rail is sampled at every launch and scaled by the line's delay slope
    against that rail at one period (from the delay sweep, with the other
    rail moving as bias_gen moves it), so it is judged in the same 0.1 LSB
    band about its settled value as the replica's phase error.
    """
    end = vectors["time"][-1]
    starts, _ = loop_cycles(vectors, RELEASE)
    settled_at = []
    for name, column_index in (("vbn", 2), ("vbp", 3)):
        slope = measure.delay_slope(points[:, column_index], points[:, 1], PERIOD)
        levels = measure.level_at(vectors["time"], vectors[f"v(xtop.{name})"], starts)
        _, settling, reached = measure.settled_lock(starts, slope * levels, LOCK_BAND, SETTLE_WINDOW, RELEASE, end)
        yield f"column_{name}_band_mv", f"{LOCK_BAND / abs(slope) * 1e3:.3f}"
        settled_at.append(settling if reached else None)
    if None in settled_at:
        yield "column_rails_not_settled_in_ns", f"{(end - RELEASE) * 1e9:.2f}"
    else:
        yield "column_rails_settled_ns", f"{max(settled_at) * 1e9:.2f}"


def activity_figures(vectors, first_stop):
    """The replica's error before, during and after the column's events (shared bias rails)."""
    spaced, _ = event_cycles()
    starts, errors = loop_cycles(vectors, RELEASE)
    before = (starts > first_stop - 10 * PERIOD) & (starts < first_stop - PERIOD)
    during = (starts > clock_edge(spaced[0])) & (starts < clock_edge(spaced[-1]))
    after = starts > clock_edge(last_event_cycle() + 2)
    if min(np.count_nonzero(before), np.count_nonzero(during), np.count_nonzero(after)) < 4:
        raise MeasureError("too few loop cycles before, during or after the events")
    quiet = np.mean(errors[before])
    busy = np.mean(errors[during])
    outside = np.nonzero((np.abs(errors - quiet) > LOCK_BAND) & (starts < first_stop))[0]
    settled_at = starts[outside[-1] + 1] if outside.size else RELEASE
    yield "event_settle_margin_ns", f"{(first_stop - settled_at) * 1e9:.1f}"
    yield "phase_error_before_events_ps", f"{quiet * 1e12:.2f}"
    yield "phase_error_during_events_ps", f"{busy * 1e12:.2f}"
    yield "phase_error_after_events_ps", f"{np.mean(errors[after]) * 1e12:.2f}"
    yield "activity_shift_ps", f"{(busy - quiet) * 1e12:.2f}"


def captured_samples(vectors, edges):
    """What the conversion controller sees three quarters of a period after each edge."""
    time = vectors["time"]
    samples, undecided = [], 0
    for edge in edges:
        when = edge + 0.75 * PERIOD
        if when > time[-1]:
            break
        levels = [measure.level_at(time, vectors[f"v(tap_q{index})"], when)[0] for index in range(33)]
        counter = [measure.level_at(time, vectors[f"v(cnt_q{bit})"], when)[0] for bit in range(8)]
        parity = measure.level_at(time, vectors["v(par_q)"], when)[0]
        try:
            taps = decode.logic(levels, VDD)
            count = decode.integer(decode.logic(counter, VDD))
            parity = int(decode.logic([parity], VDD)[0])
        except MeasureError:
            undecided += 1
            continue
        samples.append((edge, bool(taps[0]), parity, count, taps[1:]))
    return samples, undecided


def event_figures(vectors, offset):
    spaced, pair = event_cycles()
    stop_times = rising(vectors, f"v({COLUMN}.stop)")
    tap0 = rising(vectors, f"v({COLUMN}.xline.tap0)")
    tap32 = rising(vectors, f"v({COLUMN}.xline.tap32)")
    resets = rising(vectors, f"v({COLUMN}.reset)", RESET_BEGINS * VDD)
    pin = rising(vectors, f"v({COLUMN}.xline.ck0)")
    clock_pin = rising(vectors, "v(clk)")
    edges = clock_pin[clock_pin > RELEASE + 2 * PERIOD]
    samples, undecided = captured_samples(vectors, edges)
    events = decode.select_events(samples)

    # the loop's own counter, read once where it is stable
    reference = edges[0]
    levels = [measure.level_at(vectors["time"], vectors[f"v(xtop.cnt{bit})"], reference)[0] for bit in range(8)]
    base = decode.integer(decode.logic(levels, VDD))
    counters = [decode.counter_at(base, reference, edge, PERIOD) for edge, _ in events]
    errors, spurious, missed = decode.score(events, stop_times, counters, LATENCY, LSB, after=RELEASE)

    # the same words against tap 0 and the measured sampler offset
    tap_errors = []
    for (edge, value), counter in zip(events, counters):
        capture = pin[(pin > edge) & (pin < edge + PERIOD / 2)]
        launch = tap0[tap0 < capture[0]] if capture.size else tap0[:0]
        if launch.size and capture.size and offset is not None:
            ideal = (32 * counter - (capture[0] - launch[-1] - offset) / LSB) % 8192
            tap_errors.append(decode.code_error(value, ideal))

    mid_bin = [edge for edge, _ in events if any(abs(edge - clock_edge(cycle)) < PERIOD / 4 for cycle in spaced)]
    pair_taken = [edge for edge, _ in events if any(abs(edge - clock_edge(cycle)) < PERIOD / 4 for cycle in pair)]
    span_taken = [edge for edge, _ in events
                  if any(abs(edge - clock_edge(cycle)) < PERIOD / 4 for cycle in span_cycles())]
    # a wave still in flight when the reset begins is slowed by it, which
    # leaves the captured word alone but not the span
    spans, late = measure.unperturbed_spans(tap0, tap32, resets, 1.25 * PERIOD)
    yield "stops_seen", stop_times.size
    yield "undecided_samples", undecided
    yield "decoded_events", len(mid_bin)
    yield "pair_events", len(pair_taken)
    yield "span_events", len(span_taken)
    yield "missed_stops", missed
    yield "spurious_events", spurious
    yield "spans_measured", spans.size
    yield "spans_after_reset", late
    if spans.size:
        yield "span_ps", f"{measure.worst_span(spans, PERIOD) * 1e12:.1f}"
        yield "span_mean_ps", f"{np.mean(spans) * 1e12:.1f}"
    if tap_errors:
        yield "tap0_decode_error_lsb", f"{max(tap_errors):.3f}"
    if errors.size == 0:
        raise MeasureError("no event was decoded")
    yield "decode_error_lsb", f"{errors.max():.3f}"
    yield "decode_error_mean_lsb", f"{errors.mean():.3f}"
    if not spans.size:
        raise MeasureError("no wave reached tap 32 before its reset began")


def power_figures(vectors):
    spaced, _ = event_cycles()
    time = vectors["time"]
    idle_from, idle_to = clock_edge(last_event_cycle() + 4), clock_edge(last_event_cycle() + IDLE_CYCLES)
    busy_from, busy_to = clock_edge(spaced[0] - 1), clock_edge(spaced[-1] + 1)
    total = 0.0
    for name, source in (("loop", "i(vloop)"), ("clock", "i(vclk)"), ("column", "i(vcol)"), ("front_end", "i(vfe)")):
        idle = measure.supply_power(time, vectors[source], VDD, idle_from, idle_to)
        busy = measure.supply_power(time, vectors[source], VDD, busy_from, busy_to)
        share = measure.event_rate_power(idle, busy, busy_to - busy_from, EVENTS, EVENT_RATE)
        total += share
        yield f"power_{name}_mw", f"{share * 1e3:.4f}"
    yield "power_mw", f"{total * 1e3:.4f}"


def characterise():
    """Near-lock VCTRL, front-end delay and sampler offset."""
    finish(start("delay", delay_deck()))
    points = line_delays()
    for vctrl, delay, *_ in points[np.isfinite(points[:, 1])]:
        print(f"line_delay_ps_at_{vctrl * 1000:.0f}mv = {delay * 1e12:.1f}")
    print(f"line_delay_points_beyond_run = {np.count_nonzero(~np.isfinite(points[:, 1]))}")
    vctrl = measure.control_for_delay(points[:, 0], points[:, 1], PERIOD)
    print(f"vctrl_estimate_v = {vctrl:.4f}", flush=True)
    coarse = simulate("char", sampler_deck(vctrl))
    front = front_end_delay(coarse)
    print(f"front_end_delay_ps = {front * 1e12:.1f}", flush=True)
    offset, trouble = None, None
    try:
        centre = launch_for_flip(coarse, 30e-12)
        offset = decision_offset(simulate("char", sampler_deck(vctrl, centre, 2e-12, 5e-12)))
        print(f"sampler_offset_ps = {offset * 1e12:.1f}", flush=True)
    except MeasureError as error:
        trouble = f"sampler: {error}"
    return points, vctrl, front, offset, trouble


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    figures = Figures()

    # the lock run needs nothing from the characterisation
    lock_run = start("lock", lock_deck())

    # events from near lock, while the lock run goes on. Where no control
    # voltage gives one period, the lock run still ends and prints.
    event_run, offset, targets, points = None, None, [], None
    try:
        points, vctrl, front, offset, trouble = characterise()
        if trouble:
            figures.failures.append(trouble)
        targets = event_targets()
        event_run = start("event", event_deck([target - front for target in targets], vctrl))
    except MeasureError as error:
        figures.failures.append(f"characterisation: {error}")

    failed = []
    for run in (event_run, lock_run):
        if run is None:
            continue
        try:
            finish(run)
        except MeasureError as error:
            failed.append(str(error))
    if failed:
        raise MeasureError("; ".join(failed + figures.failures))

    if event_run is not None:
        events = raw.read(FOLDER / "event.raw")
        figures.group("events", lambda: event_figures(events, offset))
        figures.group("activity", lambda: activity_figures(events, min(targets)))
        figures.group("power", lambda: power_figures(events))
    lock = raw.read(FOLDER / "lock.raw")
    figures.group("loop", lambda: lock_figures(lock))
    if points is not None:
        figures.group("rails", lambda: rail_figures(lock, points))
    if figures.failures:
        raise MeasureError("; ".join(figures.failures))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: column bench: {error}")
        sys.exit(1)
