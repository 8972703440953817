#!/usr/bin/env python3
# =============================================================================
# clear.py  line clearing between STOPs on consecutive edges
# =============================================================================
# Each pair is a STOP 30.5 LSB ahead of a capture edge, which leaves the
# whole line high when RESET comes, then one just ahead of the next edge.
# The second STOP may be lost, but a word it makes must decode within 1 LSB,
# and every node of the line must be low before ready returns.
#
# The first STOP is not placed at 31.5 LSB, because there tap 0 comes within
# about 30 ps of the previous edge's decision at slow_cold, that edge takes
# it with n = 0, and the line is only part high when RESET comes. The bench
# fails if any pair does not have every line node high at RESET. Its bias is
# open loop, so the first words are printed but not judged here. The column
# bench judges every code with the loop closed.

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ctrl  # noqa: E402
from tdc import decode, measure, raw  # noqa: E402
from tdc.measure import MeasureError  # noqa: E402

# -----------------------------------------------------------------------------
# Schedule
# -----------------------------------------------------------------------------
PERIOD = ctrl.PERIOD
LSB = PERIOD / 32
LATENCY = 0.911e-9          # the conversion constant of the column's decode
FIRST_LEAD = 30.5           # LSB, the wave passes tap 32 before RESET
SECOND_LEADS = (0.1, 0.3, 0.5)
FIRST_CYCLE = 2
PAIR_CYCLES = 4             # two idle edges between pairs
STOP_WIDTH = 2.0e-9
SAMPLE_AT = 0.75            # sampler outputs read this share of a period after the clock pin edge
CLEAR_LEVEL = 0.1           # share of VDD below which a line node is clear
HIGH_LEVEL = 0.9            # share of VDD above which a line node is high
TOLERANCE = 1.0             # LSB

VDD = ctrl.VDD
NODES = ["pre0"] + [f"pre{index}" for index in range(1, 8)] + [f"tap{index}" for index in range(33)]
SAVES = ([f"v(xline.pre{index})" for index in range(1, 7)]
         + [f"v(cnt_q{index})" for index in range(8)] + ["v(par_q)"])


def pair_cycles():
    return [(FIRST_CYCLE + PAIR_CYCLES * index, FIRST_CYCLE + PAIR_CYCLES * index + 1)
            for index in range(len(SECOND_LEADS))]


def stop_times():
    """STOP pin times of each pair, placed with the decode's latency constant."""
    pairs = []
    for (first, second), lead in zip(pair_cycles(), SECOND_LEADS):
        pairs.append((ctrl.clock_edge(first) - LATENCY - FIRST_LEAD * LSB,
                      ctrl.clock_edge(second) - LATENCY - lead * LSB))
    return pairs


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def level(vectors, name, when):
    key = f"v({name})"
    if key not in vectors:
        raise MeasureError(f"the run did not save {key}")
    return measure.level_at(vectors["time"], vectors[key], when)[0]


def captured_events(vectors):
    """Words by the decode rule at every gated edge, the counter each captured, and undecided samples.

    The outputs are read three quarters of a period after the clock pin
    edge, as the column bench reads them, because at slow_cold the drawn
    spine's slow edge leaves a sampler output still rising 0.8 ns after it.
    """
    clocks = ctrl.rising(vectors, "clk")
    samples, counters, undecided = [], {}, 0
    for pin in ctrl.rising(vectors, "xline.ck0"):
        edge = float(clocks[clocks < pin][-1])
        when = edge + SAMPLE_AT * PERIOD
        if when > vectors["time"][-1]:
            break
        try:
            taps = decode.logic([level(vectors, f"tap_q{index}", when) for index in range(33)], VDD)
            counter = decode.integer(decode.logic([level(vectors, f"cnt_q{index}", when) for index in range(8)],
                                                  VDD))
            parity = int(decode.logic([level(vectors, "par_q", when)], VDD)[0])
        except MeasureError:
            undecided += 1
            continue
        samples.append((edge, taps[0], parity, counter, taps[1:]))
        counters[edge] = counter
    events = decode.select_events(samples)
    return events, [counters[edge] for edge, _ in events], undecided


def clear_margins(vectors):
    """Ready's return less the instant the last line node fell below the clear level, each pair."""
    resets = measure.crossings(vectors["time"], vectors["v(reset)"], CLEAR_LEVEL * VDD, "rise")
    launches = ctrl.rising(vectors, "launch")
    readies = ctrl.rising(vectors, "xctrl.ready")
    nodes = {node: vectors[f"v(xline.{node})"] for node in NODES if f"v(xline.{node})" in vectors}
    if len(nodes) != len(NODES):
        raise MeasureError("the run did not save every node of the line")
    margins, high = [], []
    for index, (first, _) in enumerate(pair_cycles()):
        edge = ctrl.clock_edge(first)
        reset = ctrl.first_after(resets, edge, "RESET")
        full = [measure.level_at(vectors["time"], values, reset)[0] >= HIGH_LEVEL * VDD for values in nodes.values()]
        if not all(full):
            raise MeasureError(f"pair {index}: {full.count(False)} line nodes were not high when RESET rose")
        ready = ctrl.first_after(readies, reset, "ready")
        later = launches[launches > reset]
        end = float(later[0]) if later.size else float(vectors["time"][-1])
        clear, _ = measure.clear_time(vectors["time"], nodes, reset, end, CLEAR_LEVEL * VDD)
        margins.append(ready - clear)
        high.append(sum(measure.level_at(vectors["time"], values, ready)[0] >= CLEAR_LEVEL * VDD
                        for values in nodes.values()))
    return margins, high


def main():
    ctrl.FOLDER.mkdir(parents=True, exist_ok=True)
    vctrl, _ = ctrl.find_vctrl()
    print(f"vctrl_v = {vctrl:.4f}")

    pairs = stop_times()
    stops = [time for pair in pairs for time in pair]
    end = ctrl.clock_edge(pair_cycles()[-1][1] + 2) + PERIOD / 2
    ctrl.simulate("column", ctrl.column_deck(vctrl, stops, end, STOP_WIDTH, SAVES))
    vectors = raw.read(ctrl.FOLDER / "column.raw")

    events, counters, undecided = captured_events(vectors)
    outcomes, spurious = decode.stop_outcomes(events, stops, counters, LATENCY, LSB, tolerance=TOLERANCE)
    wrong = spurious + undecided
    for index, ((_, first_error), (_, second_error)) in enumerate(zip(outcomes[::2], outcomes[1::2])):
        if first_error is None:
            raise MeasureError(f"the first STOP of pair {index} made no word")
        print(f"first_error_lsb_{index} = {first_error:.3f}")
        print(f"second_taken_{index} = {int(second_error is not None)}")
        if second_error is not None:
            print(f"second_error_lsb_{index} = {second_error:.3f}")
            wrong += int(second_error > TOLERANCE)
    print(f"spurious_words = {spurious}")
    print(f"undecided_samples = {undecided}")
    print(f"wrong_words = {wrong}")

    margins, high = clear_margins(vectors)
    for index, (margin, count) in enumerate(zip(margins, high)):
        print(f"clear_margin_ps_{index} = {margin * 1e12:.1f}")
        print(f"nodes_high_at_ready_{index} = {count}")
    print(f"line_clear_margin_ps = {min(margins) * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: clear bench: {error}")
        sys.exit(1)
