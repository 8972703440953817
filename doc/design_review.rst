.. ============================================================================
.. design_review.rst  review findings of the plan and their coverage
.. ============================================================================

Design review record
====================

1 Findings of the first review
------------------------------

The plan was reviewed against the requirements before design work, by hand
calculation and without simulation. The findings below are those that came
with a failing case. Each carries the fix that is now in the design and the
run that covers it. A finding whose run is not in place yet says so in the
last column, and its gap stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 6 34 27 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - DR1
     - high
     - The kit flip-flop decides a falling D 50 to 170 ps before a rising
       one, so a line of single inverters alternates its bins by up to
       ±1 LSB and closes codes at slow_cold.
     - Each stage is a non-inverting pair of starved inverters, so every
       tap rises and every sampler sees a rising D.
     - Column bench, sampler characterisation at the tap slew, every corner.
       Run in CI.
   * - DR2
     - high
     - An ideal word referred to the clock pins counts the sampler's
       common decision offset as decode error.
     - The decode is scored from the STOP pin and the CLK pin with one
       latency constant for all corners; the tap-0 score with the measured
       sampler offset is printed beside it.
     - Column bench, every corner (``decode_error_lsb``,
       ``tap0_decode_error_lsb``). Run in CI.
   * - DR3
     - high
     - An event flag one stage ahead of tap 0 fires with tap 0 still old,
       so about 3 % of random events decode 32 LSB off.
     - Tap 0's own flip-flop decides the capture, and a launch-parity bit is
       captured with the taps.
     - Column bench: the n = 31 STOP at every corner. The controller bench
       with a STOP phase sweep across a capture edge is not built yet.
   * - DR4
     - high
     - 82 flip-flops clocked at 250 MHz take 0.8 mW and push power over
       1.5 mW.
     - The column spine is gated by a kit clock gate opened by the launch,
       and the replica's flip-flop clock is held low.
     - Power row at typical, each block group on its own supply. Run in CI.
   * - DR5
     - high
     - The CPU budget left out extraction, the histogram's lock, faults and
       the drawn line, and sign-off stops a bench at 30 minutes.
     - Long benches set ``minutes``, the DNL samples start VCTRL near its
       lock value, and transients use KLU.
     - A whole CI run with its wall time in the README. The recount after
       extraction is not done yet (no layout).
   * - DR6
     - high
     - At inverter sizes a stage has about 4 % delay sigma, and the
       boundary bin fails the DNL row in half of the 8-sample runs.
     - Starving devices of at least 2.5 um² (NMOS) and 8 um² (PMOS).
     - ``dnl`` row, 8 samples at slow, in CI. The 30-sample Monte Carlo of
       a 4-cell segment is not a recorded make target yet.
   * - DR7
     - high
     - A reset released inside the start-up mask's recovery window pairs
       each reference edge with its own feedback edge, and the loop stays
       at minimum delay.
     - RST_N is synchronised inside the detector on the falling reference
       edge, 2 ns from any rising edge it sees.
     - Column bench from reset at every corner. The runs with RST_N
       released at four phases and from the wrong pairing are not run yet.
   * - DR8
     - high
     - At ff, 1.7 V and 85 C the minimum-bias line may stay below one
       period, and no locked corner is fast and hot.
     - The minimum-bias range is set at ff, 1.7 V, 85 C, with a degenerated
       VCTRL-to-current stage.
     - Block characterisation of the line at the crossed corner (design
       notes). The crossed-corner runs of every block are not run yet.
   * - DR9
     - medium
     - The bias rails add a pole near the loop rate, so the loop rings by
       20 to 30 % and settles beyond 200 ns.
     - The loop gain is set against the measured rail time constant so the
       loop stays overdamped.
     - Column bench prints ``overshoot_pct`` and ``lock_ns`` at every
       corner. The VCTRL step after lock is not run yet.
   * - DR10
     - medium
     - The Schmitt output stays high for 3 ns, and a gate acting on the
       STOP level relaunches the line.
     - The launch flip-flop is clocked by the STOP edge with ready on D.
     - Column bench prints ``spurious_events``, held at zero by a project
       row. The slow-corner run with STOPs at all 32 positions is the
       column bench itself.
   * - DR11
     - medium
     - A launch latch left mid-rail after a failed operating point loses
       the first event or launches without a STOP.
     - RST_N clears the launch and ready state.
     - Block bench of column_ctrl from a mid-rail start (design notes). Not
       in CI.
   * - DR12
     - medium
     - A 6 + 5 + 4 ps phase-error split equals the limit, and the pump
       needs a 2.4 to 4 % current match at the slow lock point.
     - Split 4 + 3 + 3 ps, and the lock point's current match is shown.
     - Column bench ``phase_error_ps`` at every corner; the pump's match
       is in the design notes.
   * - DR13
     - low
     - Lock from the rail takes 216 to 288 ns, past the 200 ns the column
       bench allowed.
     - The first STOP comes 280 ns after release, and ``lock_ns`` shows
       whether the loop had settled.
     - Column bench ``lock_ns`` at every corner. Run in CI.

2 Findings of the second review
-------------------------------

A second reading of the plan found four more cases. Each was checked with
the shortest run that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 6 34 27 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - SR1
     - high
     - A STOP near a clock edge makes a runt gated clock that takes the new
       parity with the frozen old taps, so the old event is output again and
       the new one dropped.
     - The gate stays open for one edge after each capture, with the line
       cleared, so the samplers idle with tap 0 low and a partly clocked
       sample is ignored.
     - column_ctrl block bench (design notes). A bench aimed at the runt
       window is not built yet.
   * - SR2
     - high
     - A decode scored from tap 0 hides the drift of the STOP-to-tap-0
       delay, about 3 LSB between the fast and slow corners.
     - The score is taken from the STOP and CLK pins with one latency
       constant for every corner.
     - Column bench ``decode_error_lsb`` at every corner. Run in CI.
   * - SR3
     - high
     - A reset after an odd number of events leaves the samplers frozen
       with tap 0 high and parity 1, so the old event is output again.
     - While RST_N is low, PAR is held at 0, the line is held in reset and
       the clock gate is open, so the samplers clear.
     - column_ctrl block bench (design notes). A column bench with a reset
       after an odd event count is not built yet.
   * - SR4
     - medium
     - The drawn block leaves out the bias mirror that the specification
       puts in the column's layout.
     - The drawn array will hold the bias mirror with the line.
     - Not built yet: no block is drawn in this stage.
