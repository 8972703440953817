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
     - ``dnl`` row, 8 samples at slow, in CI. ``make segment`` runs the
       30-sample Monte Carlo of a 4-cell segment (design notes 6.1).
   * - DR7
     - high
     - A reset released inside the start-up mask's recovery window pairs
       each reference edge with its own feedback edge, and the loop stays
       at minimum delay.
     - RST_N is synchronised inside the detector on the falling reference
       edge, 2 ns from any rising edge it sees.
     - Column bench from reset at every corner. ``make review-release``
       (design notes 6.3): released at phase 0 and at the wrong pairing at
       typical, the loop ended at one period both times. The phases of 90,
       180 and 270 degrees and the wrong pairing at slow_cold are not run.
   * - DR8
     - high
     - At ff, 1.7 V and 85 C the minimum-bias line may stay below one
       period, and no locked corner is fast and hot.
     - The minimum-bias range is set at ff, 1.7 V, 85 C, with a degenerated
       VCTRL-to-current stage.
     - Bench ``bias`` at the crossed corner fast_hot_low on the drawn line
       and bias_gen (design notes 5.2): 9.16 ns (2.29 T) at minimum bias;
       the column bench there locked to 0.999 T.
   * - DR9
     - medium
     - The bias rails add a pole near the loop rate, so the loop rings by
       20 to 30 % and settles beyond 200 ns.
     - The loop gain is set against the measured rail time constant so the
       loop stays overdamped.
     - Column bench prints ``overshoot_pct`` and ``lock_ns`` at every
       corner. ``make review-step`` (design notes 6.4): a 60 fC kick on
       VCTRL at fast rang for more than 240 ns with 58 % overshoot, so the
       loop is not overdamped there; slow_cold is not run.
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
     - column_ctrl block bench (design notes). ``make review-events``
       (design notes 6.5): seven STOPs across the gate's setup window in the
       whole IP at typical gave seven correct words.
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
     - column_ctrl block bench (design notes). ``make review-events``
       (design notes 6.5): after seven launches and a column reset, both
       following events decoded correctly at typical.
   * - SR4
     - medium
     - The drawn block leaves out the bias mirror that the specification
       puts in the column's layout.
     - bias_gen is drawn by the line's script into the same GDS, as a cell
       of its own beside tdc_line.
     - ``signoff/tdc_line.toml``: DRC and LVS of tdc_line and bias_gen, in
       CI.

3 Findings of the review of the first transistor cut
----------------------------------------------------

The first cut, with every block in transistors and converting at typical,
was reviewed by block runs of the column path and of the detector and pump
at the locked corners, by a cost measurement of the whole-IP transient and
by a reading of every file. The table gives each finding with the run that
now covers it. Figures of those runs are in the design notes and the
README, each with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 6 34 27 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - CR1
     - high
     - The conversion latency runs from 334 ps (fast) to 509 ps
       (slow_cold), so one constant puts mid-bin STOPs a code off at three
       corners with a perfect loop. The kit delay buffer of the pre-delay
       moves 288 ps on its own.
     - The pre-delay is a copy of the loop's clock driver and four starved
       cells at the head of ``tdc_line``, so it tracks the clock path and
       the replica carries it too.
     - Block bench ``ctrl`` at the four locked and four crossed corners,
       outside CI: latency 984 to 1026 ps (±21 ps about 1005 ps) on the
       schematic line. On the drawn line (four locked corners) 871 to
       951 ps (±40 ps about 911 ps, design notes 2.12), runt margin 231 ps
       or more; at the four crossed corners 883.5 to 942.7 ps, runt margin
       272 ps or more (design notes 5.4). ``decode_error_lsb`` of the column
       bench at every corner in CI.
   * - CR2
     - high
     - Detector and pump balance their charge with FB 10 ps late at
       typical and 30 ps late at slow_cold, because the PMOS switch pair
       breaks before it makes.
     - Make-before-break on both switch pairs, and UP and DN pulses that
       end together.
     - Block bench ``pump`` at the eight corners, outside CI: within 10 ps
       over VCTRL 0.5 to 1.3 V except 12.7 ps at slow_cold and 1.3 V.
       Over 8 mismatch samples at slow, 4 exceed the 15 ps target (worst
       31 ps), listed in ``signoff/pending``. ``phase_error_ps`` of the
       column bench in CI.
   * - CR3
     - high
     - The loop gain and the 25 to 32 ns lag of the bias rails give about
       15 % overshoot at typical, half the speed at slow_cold, and 200 ns
       of slewing across the flat top of the control curve.
     - A resistor in series with the loop capacitor puts a zero on the rail
       pole, and the bias generator has no flat top up to VDD.
     - Block benches ``bias`` and ``loop`` outside CI: lock in 179 to
       251 ns at typical, slow_cold and fast, but 24 % overshoot at fast,
       with the first cell. With the widened cell the rails lag by 60 to
       100 ns, and the loop deck with the weak mirror input and a 100 kOhm
       zero resistor overshoots 8.5 % at typical and 39.7 % at fast and
       settles within 300 ns only at slow_cold (design notes 3.15; listed
       in ``signoff/pending``). ``lock_ns`` and ``overshoot_pct`` of the
       column bench's lock run at every corner in CI: on commit 0d72b9c
       lock in 317 and 265 ns at slow and slow_cold, none within 420 ns at
       typical and fast (11.7 and 44.9 % overshoot). With the 650 ns lock
       run and the pump of design notes 3.21 (CI run on bac28aa): lock in
       385.3, 357.4, 285.4 and 425.3 ns, overshoot 10.8, 0.7, 0.4 and
       32.3 % (typical, slow, slow_cold, fast); fast is listed in
       ``signoff/pending``.
   * - CR4
     - high
     - Lock was taken within ±25 ps of zero, so a static error above 25 ps
       voided every row at that corner, and 19 of 32 events came before
       lock.
     - Lock is settling within ±0.1 LSB of the settled error, taken over the
       last 100 ns of a lock run with the column idle. The events run from a
       near-lock start and the bench prints how long the loop had been
       settled at the first STOP.
     - Column bench, every corner, in CI (``lock_ns``,
       ``event_settle_margin_ns``); known answers in ``test_linearity.py``.
   * - CR5
     - medium
     - The monitor buffers on taps 0 and 32 add 6 to 17 ps to the cells
       that drive them.
     - Every tap from 1 to 31 carries a bare gate load equal to a monitor
       input.
     - Block bench ``ctrl``: the 32 tap intervals agree within 0.15 to
       0.40 ps at the eight corners. ``dnl`` row in CI.
   * - CR6
     - medium
     - The 20 ps print step pins ngspice's step, and the replica delay reads
       1.9 % long against a converged step.
     - One run of the near-lock event window at a 5 ps step bounds the step
       error of each figure.
     - ``make step-error`` is built but not run (listed in
       ``signoff/pending``). The line bench found a 5 ps step 24 ps
       shorter in span at one VCTRL and 0.0005 LSB apart in DNL.
   * - CR7
     - high
     - The whole-IP transient costs 6.4 s of CPU a simulated ns, each
       ngspice holds 2 GB, and the fast corner's 830 ns run hit its limit.
     - ``bypass=1``, the split column bench (characterisation, then the lock
       and event runs in parallel, at most two ngspice a bench). With the
       line extracted, the lock run loads the loop with the idle column's
       rail load, the dnl deck runs 12 periods, and the drawn line's
       configuration starts once the column benches have ended (design
       notes 4.7).
     - CI wall time in the README: 4976 s on the schematic line with the
       longest bench at 58 minutes; 7313 s on the extracted line (commit
       c39e870) with the longest bench at 94 minutes, against 70 and 45
       minutes (listed in ``signoff/pending``).
   * - CR8
     - medium
     - Single-line slips of the bench code (latency sign, counter off by
       one, parity rule, power sign, period or LSB in the DNL, boundary bin,
       first entry into the lock band) passed every test, and levels,
       fractional counters and NaN errors were accepted.
     - Decode, event selection, scoring, DNL figures and lock settling are
       product code in ``tdc/`` and refuse bad inputs.
     - ``test_decode.py``, ``test_linearity.py``, ``test_measure.py``, run
       by ``make test`` and CI.
   * - CR9
     - low
     - Stale or false statements in the README, the design notes and
       comments; no pin table; ``make test`` failed on a fresh machine.
     - Corrected; pin table and reset and lock sequence in the README; both
       make targets install the Python packages.
     - Reading.
   * - CR10
     - high
     - The column's events reach the replica through the shared VBN and VBP,
       and the first cut read its static error inside that transient.
     - The static error comes from the lock run with the column idle. The
       event run prints the replica's error before, during and after the
       events and the shift between them.
     - Column bench at every corner in CI (``activity_shift_ps``, 0.9 ps
       at typical in the first run of this design).

4 Findings of the review of the revised plan
--------------------------------------------

One more reading of the revised plan against the specification found the
cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 6 34 27 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - AR1
     - high
     - A reset to about 0.95 V to skip the flat top starts slow_cold at or
       above one period, so the loop can lock to two.
     - The reset stays at VDD, the minimum delay, and the flat top is taken
       out of the bias generator.
     - ``start_periods`` and ``lock_periods`` of the column bench's lock
       run at every corner in CI; block bench ``bias``: 0.83 T at slow_cold
       and 0.84 T at slow against the 0.8 T budget, listed in
       ``signoff/pending``.
   * - AR2
     - high
     - One RST_N for the column and the loop makes every column reset pull
       VCTRL towards VDD.
     - The loop has its own LOOP_RST_N. The event run holds it inactive and
       pulses only the column's RST_N.
     - Column bench event run, every corner, in CI. ``make
       reset-lock-events`` (design notes 6.6) ran reset, lock and 12 events
       in one transient at typical: every STOP gave a word within 0.82 LSB,
       but the loop was still ringing at the first STOP.
   * - AR3
     - high
     - A short lock run cannot measure a lock between its end and 1000 ns.
     - The lock run lasts 650 ns after release (420 ns until commit
       b0d20fd), and the settled value comes from its last 100 ns. A lock
       not reached by then has no lock time (the bench prints
       ``lock_not_seen_in_ns`` in its place), so the row fails and the
       bench does not. Printing the run's length there, as first done,
       would have passed a short run against the 1000 ns limit.
     - Column bench, every corner, in CI. The 420 ns run read the static
       error at slow_cold while the loop still crept towards its balance
       (design notes 3.21).
   * - AR4
     - high
     - Three ngspice a corner at four corners exhaust the 24 GB machine.
     - At most two ngspice a column bench and ``signoff run -j 4``.
     - CI wall time in the README; the CI run kept to eight ngspice at
       once, each whole-IP run holding 2.25 GB.
   * - AR5
     - medium
     - The pre-delay in the replica, the driver copy and 31 dummy loads add
       about 0.2 mW.
     - Bare gate loads as dummies; the replica's sampler clocks as measured
       by the ``ctrl`` block bench.
     - ``power_mw`` with its split at typical, in CI: 1.44 mW in the first
       run of this design, under the 1.5 mW limit but over the 1.3 mW
       target (listed in ``signoff/pending``). Holding the replica's
       sampler clocks high was rejected (design notes 2.9).
   * - AR6
     - medium
     - At slow the launch path falls 1.2 to 1.3 ns after RESET, longer than
       the pulse, so a runt relaunch can follow.
     - The pre-delay cells and the drive dummy are on RESET.
     - Block bench ``ctrl``; the event run's back-to-back pair at every
       corner in CI.

5 Findings of the review of revision 3
--------------------------------------

Revision 3 of the loop (replica launched on alternate edges, a reference
head of its own, the column's latency cells as a leaf in front of its line)
was read against the specification and the design as built, by hand
calculation only. Its findings are given below. Revision 3 is not built
yet, so the status column says which parts of each fix are in the design.

.. list-table::
   :header-rows: 1
   :widths: 5 6 34 27 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - RR1
     - high
     - A reference path of gate, driver and drive dummy against a replica
       head of gate, driver, one starved cell and drive dummy locks tap 0
       to tap 32 to one period less one cell, a span of about 3875 to
       3900 ps. A copy without the head's drawn wiring runs about 28 ps a
       cell fast, separate gates, drivers and cells add a random offset of
       sigma 5 to 9 ps, and a second launch port into the drive dummy's
       input puts two drivers on one net.
     - The reference head is drawn in the line's array element for
       element (gate, driver copy with its load, one starved cell loaded
       as a tap, drive dummy with tap 0's loads and a monitor). The
       column's six latency cells become a leaf of their own. The phase
       error is still read between the replica's own tap 0 and tap 32, and
       the head offset is a line of the error budget.
     - Lock run at every corner (``phase_error_ps``); a block bench of the
       head offset over 8 samples at slow. Not built yet.
   * - RR2
     - high
     - One head for both edges, with cells 1 to 32 held in reset on odd
       cycles, takes 1.23 mW in the replica, and its reset must land in a
       window of 0 to 100 ps that the ratioed reset cannot keep.
     - Not adopted.
     - None needed.
   * - RR3
     - high
     - Falling-wave devices at 0.4 of their strength widen the replica's
       pulse to about 8.7 ns at lock with alternate launches, so tap 32
       never falls. A 15 ns rail needs 1.6 to 3.3 times bias_gen's current,
       and a 10 kOhm column resistor leaves the replica's rail a part of
       117 to 151 ns that carries 40 to 58 % of each step.
     - Falling-wave devices no weaker than about 0.6 of their strength; the
       rail target set against the loop's new crossover (about 2 MHz); any
       column resistor sized with the two-node network and its slow share
       stated.
     - Loop block bench from reset at every corner; bench ``ctrl`` for the
       column's clearing. The lock run prints when the column's own rails
       settle (``column_rails_settled_ns``), in CI. No cell or rail change
       is made yet.
   * - RR4
     - medium
     - Alternate-edge updates halve the pump-limited walk across the flat
       top at slow (about 490 ns to lock at slow, 430 ns at slow_cold). A
       column behind a series resistor still sits 0.6 to 1.0 LSB off when
       the replica locks. A lock run to 1100 ns would cost 92 to 114
       minutes of CI.
     - Pump current unchanged, raised only until the first UP pulse; the
       lock run ends 650 ns after release; lock also judged on the column's
       rails.
     - Lock run at every corner (``lock_ns``, ``column_rails_settled_ns``),
       in CI, with the 650 ns run in the design now. The pump boost is not
       built.
   * - RR5
     - medium
     - The planted layout fault added 23 fF to tap 16. On the widened cell
       that is a DNL of about 0.35 to 0.56 LSB, under the 0.75 LSB limit,
       so line_dnl would not fail and the fault would read as not caught.
     - A detour of 390 um, which Magic's extraction gives as 61 fF more on
       tap 16, confirmed by one run of the fault at slow before it was
       scheduled: 1.089 to 1.181 LSB over the 8 samples, against 0.018 to
       0.027 LSB for the clean line (design notes 4.10).
     - Fault entry ``line_tap_detour`` in ``signoff/tdc_line.toml``, in
       CI.

6 Findings of the whole-column runs
-----------------------------------

The fault below was found by a run of the whole IP on the drawn line, after
the reviews above. It is given with its fix and the bench that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 6 34 27 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - WC1
     - high
     - At slow, a STOP on the edge after a full-line capture decoded 14 LSB
       off, because the 1.1 um reset device left taps at mid-rail.
     - Reset device at 2.2 um (design notes 2.13).
     - Bench ``clear``, every corner, in CI.
