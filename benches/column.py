#!/usr/bin/env python3
# =============================================================================
# column.py  whole column TDC from reset: lock, 32 events, power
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
PERIOD = 4e-9
LSB = PERIOD / 32
EDGE = 100e-12              # source edges, 0 to 100 %
CLOCK_START = 2e-9          # first rising clock edge starts here
RELEASE = 10e-9             # RST_N released
FIRST_EVENT_CYCLE = 125     # 500 ns, about 50 ns past lock in the typical loop run
EVENTS = 32
IDLE_CYCLES = 12
LOCK_BAND = 0.2 * LSB       # settled when every later cycle is inside this
EVENT_RATE = 1e6

# Conversion latency: STOP pin to the equivalent clock-pin instant, one
# constant for every corner. It holds the launch path, the line's drive
# dummy and the sampler's decision offset, less the clock driver and spine.
LATENCY = 0.43e-9

SOURCE_OHMS = 50            # clock and reset sources
VBD = 10.0                  # SPAD breakdown in the bench model

CORNER = os.environ.get("SIGNOFF_CORNER", "typical")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
FOLDER = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "column" / CORNER))

HIERARCHY = [ROOT / "spice" / name for name in ("tdc_loop.spice", "tdc_column.spice", "tdc_top.spice")]
SPAD_MODEL = ROOT / "benches" / "models" / "spad.spice"


def clock_edge(cycle):
    """Mid-swing time of rising clock edge 'cycle' at the source."""
    return CLOCK_START + cycle * PERIOD + EDGE / 2


def event_cycles():
    return [FIRST_EVENT_CYCLE + 2 * index for index in range(EVENTS)]


def stop_target(cycle, fine):
    """STOP time that puts the event in the middle of fine code 'fine' at edge 'cycle'."""
    return clock_edge(cycle) - LATENCY - (fine + 0.5) * LSB


def end_time():
    return clock_edge(event_cycles()[-1] + 2 + IDLE_CYCLES) + PERIOD / 2


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def includes():
    if not HEADER or not NETLIST:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and cells")
    lines = [f'.include "{HEADER}"', f'.include "{NETLIST}"']
    lines += [f'.include "{path}"' for path in HIERARCHY + [SPAD_MODEL]]
    return lines


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {level:.4g}" for time, level in points) + ")"


def photon_source(times):
    points = [(0.0, 0.0)]
    for start in times:
        points += [(start, 0.0), (start + 20e-12, VDD), (start + 220e-12, VDD), (start + 240e-12, 0.0)]
    return pwl(points)


TAP_PORTS = " ".join(f"tap_q{index}" for index in range(33))
CNT_Q_PORTS = " ".join(f"cnt_q{index}" for index in range(8))


def whole_deck(photons):
    """The whole IP from reset, with the bench's SPAD behind the front end."""
    clock = f"pulse(0 {VDD} {CLOCK_START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})"
    reset = pwl([(0.0, 0.0), (RELEASE, 0.0), (RELEASE + EDGE, VDD)])
    saves = ["v(clk)", "v(rst_n)", "v(anode)", "v(xtop.xcolumn.stop)", "v(xtop.xloop.vctrl)",
             "v(xtop.xloop.mon_in)", "v(xtop.xloop.mon_out)", "v(xtop.xcolumn.xline.tap0)",
             "v(xtop.xcolumn.xline.tap32)", "v(xtop.xcolumn.xline.ck0)", "v(xtop.xcolumn.xline.ck32)",
             "v(tap_q0)", "v(par_q)", "i(vloop)", "i(vclk)", "i(vcol)", "i(vfe)"]
    saves += [f"v(tap_q{index})" for index in range(1, 33)]
    saves += [f"v(cnt_q{index})" for index in range(8)]
    saves += [f"v(xtop.cnt{index})" for index in range(8)]
    return "\n".join([
        "* column bench: whole IP from reset",
        *includes(),
        "",
        "* supplies, one a share",
        "vloop vdd_loop 0 {vdd}",
        "vclk vdd_clk 0 {vdd}",
        "vcol vdd_col 0 {vdd}",
        "vfe vdd_fe 0 {vdd}",
        "",
        "* clock and reset through a real source impedance",
        f"vclk_src clk_src 0 {clock}",
        f"rclk clk_src clk {SOURCE_OHMS}",
        f"vrst_src rst_src 0 {reset}",
        f"rrst rst_src rst_n {SOURCE_OHMS}",
        "cpad_clk clk 0 50f",
        "cpad_rst rst_n 0 50f",
        "",
        "* SPAD: cathode at breakdown plus excess bias",
        f"vcathode cathode 0 {{{VBD}+vexcess}}",
        f"vphoton photon 0 {photon_source(photons)}",
        f"xspad cathode anode photon spad vbd={VBD}",
        "",
        f"xtop clk rst_n anode {TAP_PORTS} {CNT_Q_PORTS} par_q vdd_loop vdd_clk vdd_col vdd_fe 0 tdc_top",
        "",
        ".option klu",
        f".tran 20p {end_time():.6e}",
        ".save " + " ".join(saves),
        ".control",
        "set num_threads=1",
        "run",
        "write whole.raw",
        ".endc",
        ".end",
        "",
    ])


SWEEP = np.arange(-20, 21)              # 41 samplers, launched one step apart
CHAR_CLOCK = 6e-9


def characterisation_deck(vctrl, centre=0.0, step=30e-12):
    """Sampler decision instant for a rising D at the tap slew, and front-end delay.

    Each of 41 flip-flops sees its own drive dummy and cell, launched one step
    apart around one spine edge (30 ps coarse, 2 ps fine). The bias comes from bias_gen at the lock's
    VCTRL of the whole run.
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
              "", ".option klu", f".tran 5p {CHAR_CLOCK + 2e-9:.6e}",
              ".save v(spine) v(photon) v(stop) " + " ".join(f"v(d{i}) v(q{i})" for i in range(SWEEP.size)),
              ".control", "set num_threads=1", "run", "write char.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(name, text):
    deck = FOLDER / f"{name}.sp"
    deck.write_text(text)
    log = FOLDER / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=FOLDER, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.split("\n") if line.lower().startswith(("error", "fatal")) or "aborted" in line
           or "Timestep too small" in line]
    if done.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed on {deck}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return raw.read(FOLDER / f"{name}.raw")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def rising(vectors, name, level=None):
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
    lead, taken = np.array(lead), np.array(taken)
    order = np.argsort(lead)
    lead, taken = lead[order], taken[order]
    flips = np.nonzero(taken[1:] != taken[:-1])[0]
    if flips.size != 1 or taken[0] or not taken[-1]:
        raise MeasureError("the samplers did not flip once from 0 to 1 across the sweep")
    return 0.5 * (lead[flips[0]] + lead[flips[0] + 1])


def launch_for_flip(vectors, step):
    """Launch time, before the clock source edge, that puts D at the sampler's flip."""
    clock = rising(vectors, "v(spine)")
    clock = clock[clock > CHAR_CLOCK - 1e-9][0]
    offset = decision_offset(vectors)
    lead = np.array([clock - rising(vectors, f"v(d{index})")[0] for index in range(SWEEP.size)])
    shifts = SWEEP * step
    # lead falls one for one as the launch moves later
    return float(offset - np.mean(lead + shifts))


def front_end_delay(vectors):
    photon = rising(vectors, "v(photon)")
    stop = rising(vectors, "v(stop)")
    if photon.size != 1 or stop.size < 1:
        raise MeasureError("the front end gave no STOP edge")
    return stop[0] - photon[0]


def counter_at(vectors, prefix, when):
    levels = [measure.level_at(vectors["time"], vectors[f"v({prefix}{bit})"], when)[0] for bit in range(8)]
    return measure.bits(levels, VDD / 2)


def decode(vectors, clock_edges):
    """The conversion controller's rule: a new parity with tap 0 high is an event."""
    time = vectors["time"]
    words, last_parity = [], 0
    for edge in clock_edges:
        when = edge + 0.75 * PERIOD
        if when > time[-1]:
            break
        tap0 = measure.level_at(time, vectors["v(tap_q0)"], when)[0] > VDD / 2
        parity = int(measure.level_at(time, vectors["v(par_q)"], when)[0] > VDD / 2)
        if tap0 and parity != last_parity:
            taps = [measure.level_at(time, vectors[f"v(tap_q{i})"], when)[0] > VDD / 2 for i in range(1, 33)]
            counter = counter_at(vectors, "cnt_q", when)
            words.append((edge, measure.word(counter, np.array(taps, dtype=int))))
            last_parity = parity
    return words


class Figures:
    """Prints figures as they come; a group that can't be measured is kept as an error."""

    def __init__(self):
        self.failures = []

    def group(self, name, function):
        try:
            for figure, value in function():
                print(f"{figure} = {value}")
        except MeasureError as error:
            self.failures.append(f"{name}: {error}")


def loop_figures(vectors):
    ref = rising(vectors, "v(xtop.xloop.mon_in)")
    fb = rising(vectors, "v(xtop.xloop.mon_out)")
    starts, errors = measure.cycle_errors(ref[ref > RELEASE], fb, PERIOD)
    settled = starts > clock_edge(event_cycles()[-1] + 2)
    if np.count_nonzero(settled) < 4:
        raise MeasureError("too few settled loop cycles in the idle window")
    phase_error = np.mean(errors[settled])
    own_delay = []
    for launch in ref[ref > clock_edge(event_cycles()[-1] + 2)]:
        late = fb[(fb > launch + PERIOD / 2) & (fb < launch + 1.5 * PERIOD)]
        if late.size:
            own_delay.append(late[0] - launch)
    if not own_delay:
        raise MeasureError("no replica delay in the idle window")
    vctrl = np.mean(measure.level_at(vectors["time"], vectors["v(xtop.xloop.vctrl)"], starts[settled]))
    yield "vctrl_lock_v", f"{vctrl:.4f}"
    yield "phase_error_ps", f"{abs(phase_error) * 1e12:.2f}"
    yield "phase_error_signed_ps", f"{phase_error * 1e12:.2f}"
    yield "lock_periods", f"{np.mean(own_delay) / PERIOD:.4f}"
    yield "overshoot_pct", f"{measure.overshoot(errors, phase_error) * 100:.1f}"
    yield "lock_ns", f"{measure.lock_time(starts, errors, LOCK_BAND, after=RELEASE) * 1e9:.2f}"


def event_figures(vectors, offset):
    time = vectors["time"]
    stop_times = rising(vectors, "v(xtop.xcolumn.stop)")
    tap0 = rising(vectors, "v(xtop.xcolumn.xline.tap0)")
    tap32 = rising(vectors, "v(xtop.xcolumn.xline.tap32)")
    pin = rising(vectors, "v(xtop.xcolumn.xline.ck0)")
    clock_pin = rising(vectors, "v(clk)")
    words = decode(vectors, clock_pin[clock_pin > RELEASE])
    reference = clock_pin[clock_pin > RELEASE + 8 * PERIOD][0]
    base_count = counter_at(vectors, "xtop.cnt", reference)

    errors_stop, errors_tap, matched, spurious = [], [], 0, 0
    previous = RELEASE
    for edge, value in words:
        window = stop_times[(stop_times > previous) & (stop_times < edge)]
        previous = edge
        if window.size == 0:
            spurious += 1
            continue
        stop = window[-1]
        matched += 1
        counter = (base_count + round((edge - reference) / PERIOD)) % 256
        ideal = 32 * counter - (edge - stop - LATENCY) / LSB
        errors_stop.append(measure.code_error(value, ideal % 8192))
        launch = tap0[(tap0 > stop) & (tap0 < edge)]
        capture = pin[(pin > edge) & (pin < edge + PERIOD / 2)]
        if launch.size and capture.size and offset is not None:
            errors_tap.append(measure.code_error(value, (32 * counter - (capture[0] - launch[-1] - offset) / LSB) % 8192))

    spans = [after[0] - start for start in tap0
             if (after := tap32[(tap32 > start) & (tap32 < start + 1.25 * PERIOD)]).size]
    yield "stops_seen", stop_times.size
    yield "decoded_events", matched
    yield "spurious_events", spurious
    if spans:
        yield "span_ps", f"{measure.worst_span(spans, PERIOD) * 1e12:.1f}"
        yield "spans_measured", len(spans)
    if errors_tap:
        yield "tap0_decode_error_lsb", f"{max(errors_tap):.3f}"
    if not errors_stop:
        raise MeasureError("no event was decoded")
    yield "decode_error_lsb", f"{max(errors_stop):.3f}"
    yield "decode_error_mean_lsb", f"{np.mean(errors_stop):.3f}"
    if not spans:
        raise MeasureError("no event let tap 32 rise before the reset")


def power_figures(vectors):
    time = vectors["time"]
    idle_from, idle_to = clock_edge(event_cycles()[-1] + 4), clock_edge(event_cycles()[-1] + 2 + IDLE_CYCLES)
    busy_from, busy_to = clock_edge(event_cycles()[0] - 1), clock_edge(event_cycles()[-1] + 2)
    total = 0.0
    for name, source in (("loop", "i(vloop)"), ("clock", "i(vclk)"), ("column", "i(vcol)"), ("front_end", "i(vfe)")):
        current = -vectors[source]
        idle = measure.mean_power(time, current, VDD, idle_from, idle_to)
        busy = measure.mean_power(time, current, VDD, busy_from, busy_to)
        share = measure.event_rate_power(idle, busy, busy_to - busy_from, EVENTS, EVENT_RATE)
        total += share
        yield f"power_{name}_mw", f"{share * 1e3:.4f}"
    yield "power_mw", f"{total * 1e3:.4f}"


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    figures = Figures()

    # front-end delay first, so the photons can be placed for mid-bin STOPs
    first = simulate("char", characterisation_deck(0.9 * VDD / 1.8))
    front = front_end_delay(first)
    print(f"front_end_delay_ps = {front * 1e12:.1f}")
    targets = [stop_target(cycle, fine) for fine, cycle in enumerate(event_cycles())]
    vectors = simulate("whole", whole_deck([target - front for target in targets]))

    figures.group("loop", lambda: loop_figures(vectors))
    settled = vectors["time"] > clock_edge(event_cycles()[-1] + 2)
    vctrl = float(np.mean(vectors["v(xtop.xloop.vctrl)"][settled]))

    # sampler offset at the bias the loop settled to
    # a coarse pass finds the flip, a fine pass resolves it to a picosecond
    offset = None
    try:
        coarse = simulate("char", characterisation_deck(vctrl))
        centre = launch_for_flip(coarse, 30e-12)
        offset = decision_offset(simulate("char", characterisation_deck(vctrl, centre, 2e-12)))
        print(f"sampler_offset_ps = {offset * 1e12:.1f}")
    except MeasureError as error:
        figures.failures.append(f"sampler: {error}")

    figures.group("events", lambda: event_figures(vectors, offset))
    figures.group("power", lambda: power_figures(vectors))
    if figures.failures:
        raise MeasureError("; ".join(figures.failures))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: column bench: {error}")
        sys.exit(1)
