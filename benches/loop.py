#!/usr/bin/env python3
# =============================================================================
# loop.py  delay-locked loop alone, lock from reset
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
EDGE = 100e-12
CLOCK_START = 2e-9
RELEASE = 20e-9             # on a falling clock edge, as the synchroniser releases it
RUN_END = 480e-9
STEP = 20e-12
SETTLE_WINDOW = 100e-9
LOCK_BAND = 0.1 * LSB

SOURCE_OHMS = 50
ROUTE_OHMS = 130            # loop to column, each bias rail
COLUMN_CELLS = 38           # pre-delay, drive dummy, 32 cells, end dummy

VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
FOLDER = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "loop"))


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def deck():
    if not HEADER or not NETLIST:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and cells")
    clock = f"pulse(0 {VDD} {CLOCK_START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})"
    reset = f"pwl(0 0 {RELEASE} 0 {RELEASE + EDGE} {VDD})"
    taps = " ".join(f"rq{index}" for index in range(33))
    counts = " ".join(f"rc{index}" for index in range(8))

    # The column line's starving gates and decoupling load the rails at the
    # far end of the routes. Idle cells hold every starving device on with
    # no drain voltage, which is the gate load the column presents between
    # events.
    column = [f"xcolumn{index} 0 column_out{index} 0 vbn vbp vdd 0 starved_cell" for index in range(COLUMN_CELLS)]

    lines = [
        "* loop bench: delay-locked loop alone from reset",
        f'.include "{HEADER}"',
        f'.include "{NETLIST}"',
        "",
        "* supplies",
        "vdd vdd 0 {vdd}",
        "",
        "* clock and loop reset through a real source impedance",
        f"vclk_src clk_src 0 {clock}",
        f"rclk clk_src clk {SOURCE_OHMS}",
        f"vrst_src rst_src 0 {reset}",
        f"rrst rst_src rst_n {SOURCE_OHMS}",
        "cpad_rst rst_n 0 50f",
        "",
        "* loop, the replica launched through its own copy of the clock driver",
        "xclkdrv clk 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_8",
        f"xreplica clk 0 0 {taps} mon_in mon_out 0 0 0 0 0 0 0 0 {counts} 0 rpar vbn_loop vbp_loop vdd 0 tdc_line",
        "xpfd mon_in mon_out rst_n up upb dn dnb vdd 0 pfd",
        "xpump up upb dn dnb rst_n vctrl dump ibuf vdd 0 charge_pump",
        "xbuffer vctrl dump dump ibuf vdd 0 cp_buffer",
        "xbias vctrl vbn_loop vbp_loop vdd 0 bias_gen",
        "cw_vctrl vctrl 0 5f",
        "cw_mon_in mon_in 0 3f",
        "cw_mon_out mon_out 0 3f",
        "",
        "* routes and the column's load",
        f"rw_vbn vbn_loop vbn {ROUTE_OHMS}",
        f"rw_vbp vbp_loop vbp {ROUTE_OHMS}",
        "cw_vbn vbn 0 30f",
        "cw_vbp vbp 0 30f",
        *column,
        "xcolumn_dec_n vbn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "xcolumn_dec_p vdd vbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "",
        ".option klu bypass=1",
        f".tran {STEP:.3e} {RUN_END:.4e}",
        ".save v(mon_in) v(mon_out) v(vctrl) v(vbn_loop) v(vbp_loop) v(xreplica.tap0) v(xreplica.tap32)",
        ".control",
        "set num_threads=1",
        "run",
        "write loop.raw",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate():
    (FOLDER / "loop.sp").write_text(deck())
    with open(FOLDER / "loop.log", "w") as handle:
        code = subprocess.call(["ngspice", "-b", "loop.sp"], cwd=FOLDER, stdout=handle, stderr=subprocess.STDOUT)
    text = (FOLDER / "loop.log").read_text(errors="replace")
    bad = [line for line in text.split("\n") if line.lower().startswith(("error", "fatal")) or "aborted" in line
           or "Timestep too small" in line]
    if code != 0 or bad:
        raise MeasureError(f"ngspice failed on loop.sp: {(bad or ['exit code %d' % code])[0]}")
    return raw.read(FOLDER / "loop.raw")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def rising(vectors, name):
    return measure.crossings(vectors["time"], vectors[name], VDD / 2, "rise")


def launches(vectors, first, last):
    """Rising edges of two nodes paired by count: edge k of 'last' comes from launch k.

    The line starts cleared and passes every launch, so counting pairs the edges
    whatever the delay, where pairing by nearness fails for a delay near half a
    period (the fast corner's start).
    """
    start = rising(vectors, first)
    end = rising(vectors, last)
    if start.size < 3 or end.size < 2 or end.size > start.size or np.any(end[: start.size] <= start[: end.size]):
        raise MeasureError(f"edges of {last} do not pair with those of {first}")
    return start[: end.size], end


def figures(vectors):
    end_time = vectors["time"][-1]
    ref, fb = launches(vectors, "v(mon_in)", "v(mon_out)")
    count = min(fb.size, ref.size - 1)
    errors = fb[:count] - ref[1 : count + 1]
    keep = ref[:count] > RELEASE
    starts, errors = ref[:count][keep], errors[keep]
    settled, lock, reached = measure.settled_lock(starts, errors, LOCK_BAND, SETTLE_WINDOW, RELEASE, end_time)
    window = starts >= end_time - SETTLE_WINDOW
    vctrl = np.mean(measure.level_at(vectors["time"], vectors["v(vctrl)"], starts[window]))
    tap0, tap32 = launches(vectors, "v(xreplica.tap0)", "v(xreplica.tap32)")
    delays = tap32 - tap0
    first = delays[tap0 > RELEASE][0]
    yield "lock_reached", int(reached)
    yield "lock_ns" if reached else "lock_not_seen_in_ns", f"{lock * 1e9:.2f}"
    yield "phase_error_ps", f"{settled * 1e12:.2f}"
    yield "overshoot_pct", f"{measure.overshoot(errors, settled) * 100:.1f}"
    yield "lock_periods", f"{np.mean(delays[tap0 >= end_time - SETTLE_WINDOW - PERIOD]) / PERIOD:.4f}"
    yield "vctrl_lock_v", f"{vctrl:.4f}"
    yield "start_periods", f"{first / PERIOD:.4f}"


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    try:
        vectors = simulate()
        for name, value in figures(vectors):
            print(f"{name} = {value}", flush=True)
    except MeasureError as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
