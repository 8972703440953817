<!-- =========================================================================
  README.md  column time-to-digital converter for SPAD time-of-flight
========================================================================== -->

# alcspad_tdc_column

A column time-to-digital converter (TDC) for a SPAD direct time-of-flight
LIDAR sensor on SKY130 at 1.8 V. It measures the time from a SPAD avalanche
to the next edge of a 250 MHz clock and returns a 13-bit word with a 125 ps
LSB over 1024 ns. The fine code comes from a 32-stage line of current-starved
cells, the coarse code from an 8-bit counter. A charge-pump delay-locked loop
locks a replica of the column line to one clock period, and only its two bias
voltages (VBN, VBP) reach the column. No figure is trimmed or calibrated.

```
                  shared loop (tdc_loop)                           one column (tdc_column)
 CLK ──┬─▶ clock driver ─────────────────────────────▶ gated spine (dlclkp) ◀── launch
       │        │ CK                                            │ GCLK
       │  ┌─────▼────────────┐    VBN, VBP    ┌─────────────────▼──────┐
       │  │ replica tdc_line ├──────┬────────▶│    column tdc_line     │ TAP_Q[32:0], CNT_Q[7:0], PAR_Q
       │  │ (clock held low) │      │         │ 32 cells, 42 flip-flops├──────────▶ decode
       │  └──┬───────────┬───┘ ┌────┴─────┐   └───▲──────────▲─────────┘  W = (32 C − n) mod 8192
       │ MON_IN     MON_OUT    │ bias_gen │       │ line in  │ RESET
       │  ┌──▼───────────▼──┐  └────▲─────┘  ┌────┴──────────┴──┐
       │  │ pfd, start mask │  VCTRL │        │   column_ctrl    │
       │  └───┬────────┬────┘  ┌─────┴──────┐ │ launch, parity,  │
       │    UP│      DN│       │ charge_pump│ │ gate, reset      │
       │      └────────┴──────▶│ cp_buffer  │ └────▲─────────────┘
       │                       │ MIM filter │      │ STOP
       └──▶ counter (8 b, falling edge) ── CNT[7:0] ──▶ column tdc_line
                                                ┌──┴───────────┐
                                    ANODE ─────▶│ spad_frontend│ res_high_po quench,
                                                └──────────────┘ Schmitt shaper
```

## 1 Results

The figures below come from the clean-clone run of `.ci/run` on commit
8c7051d, which ran `signoff run -j 4` on `signoff/tdc_column.toml` (benches
`column`, `dnl` and `cp_buffer`, and the planted buffer fault) and on
`signoff/tdc_line.toml` (DRC, LVS and bench `line`). Both configurations
take the column line and its bias mirror extracted from the drawn layout
(capacitance only); every other block is the schematic. Rows that are not
met stand in `signoff/pending` with their reasons.

| Row | Limit | typical | slow | slow_cold | fast | Status |
|---|---|---|---|---|---|---|
| Whole column at typical, worst decode error (function_typical) | ≤ 1 LSB | 1.194 | | | | open |
| Whole column, worst decode error | ≤ 1 LSB | 1.194 | no lock | no lock | 1.167 | open |
| Whole column, events decoded of 32 | 32 | 31 | no lock | no lock | 31 | open |
| Words with no STOP (project row) | 0 | 0 | no lock | no lock | 0 | open |
| Column span, tap 0 to tap 32 | 3975 to 4025 ps | 4033.3 | no lock | no lock | 4028.1 | open |
| DLL static phase error | ≤ 15 ps | 5.3 | 392.5 | 345.8 | 2.6 | open |
| Lock from reset | ≤ 1000 ns | 197 | no lock | no lock | 225 | open |
| Locked replica delay | 0.9 to 1.1 periods | 1.001 | 1.098 | 1.087 | 1.001 | open |
| Power at 1 MS/s | ≤ 1.5 mW | 1.94 | | | | open |
| DNL, 8 mismatch samples | ≤ 0.75 LSB | | no value | | | open |
| Missing codes, 8 mismatch samples | 0 | | no value | | | open |
| Buffer phase margin | ≥ 60 deg | 75.8 | 77.8 | 73.8 | 74.1 | met |
| Drawn line DNL (tdc_line) | ≤ 0.75 LSB | | no one-period bias | | | open |
| Model span, controller bench and reset, flow | | | | | | not built |

At slow and slow_cold the drawn line spans 4.31 and 4.28 ns even at
VCTRL = VDD, so the column bench finds no control voltage for one period
and stops after its delay sweep, and the loop settles with the replica at
1.10 and 1.09 periods (392 and 346 ps of phase error, at VCTRL 1.58 and
1.59 V). The cell's wiring, about 14 fF a cell against the 2 fF that the
schematic estimated, makes the drawn line 38 to 54 % slower than its
schematic (design notes 3.13). The cell has to be resized for its drawn
loads, and its energy with it: the same wiring takes the power at typical
to 1.94 mW, of which the loop (with the replica line running every period)
is 1.78 mW.

At typical and fast the drawn line converts correctly against its own tap 0
(0.033 and 0.036 LSB), and the loop locks in 197 and 225 ns with 5.3 and
2.6 ps of static error (overshoot 1.1 and 18.9 %). Every word is one code
below its ideal against the STOP pin, because the latency constant of
1.005 ns was set on the schematic line; the 125 ps shift is not located
yet. The column's span is 4023 and 4026 ps on average over the events that
reach tap 32, and 4033 and 4028 ps at worst.

The earlier clean-clone run on commit 335c516 took the schematic line with
wire estimates. It met every row at every corner except the span (4022 to
4031 ps) and the static phase error (11.3 to 26.1 ps), with decode errors of
0.19 to 0.81 LSB, lock in 205 to 277 ns, 1.44 mW at typical and a DNL of
0.592 LSB at slow. The 100 fF MIM on VCTRL since then brought the loop
bench's static error to 7.5, 9.3, 14.2 and -3.2 ps (typical, slow,
slow_cold, fast, schematic line with wire estimates).

The other blocks (pfd, charge_pump, cp_buffer, spad_frontend, counter,
column_ctrl) are simulated from their schematics. The DNL bench at slow
printed no tap times for taps 16 to 32 in its first sample, so it has no
value there.

The CI run spent 7826 s (130 minutes) on `signoff/tdc_column.toml`: about
75 minutes for the four column benches on the extracted line (against 48 to
58 on the schematic line) and about 25 minutes for each DNL sample, four at
a time. It ended that configuration with SIGNOFF FAIL because the row
function_typical was not yet in `signoff/pending` (it is now). The whole
run took 8228 s (137 minutes) against the 70-minute aim, and
`signoff/tdc_line.toml` ended SIGNOFF FAIL there because starved_cell still
had an empty layout key on that commit (it has its layout now). The planted buffer fault was caught. `signoff/tdc_line.toml` was run on its own on commit
59692ff from a clean clone: DRC and LVS of tdc_line, bias_gen and
starved_cell pass, and bench `line` finds no one-period bias at slow in any
of its 8 samples (SIGNOFF OPEN).

## 2 Operation

A STOP edge from the SPAD front end clocks the launch flip-flop, whose D is
the ready flag, so a STOP held high launches once and a STOP while busy is
ignored. The launch opens the column's kit clock gate at once and reaches the
line through the pre-delay at the head of `tdc_line`: a copy of the loop's
clock driver with that driver's load, then seven starved cells loaded as
taps. The loop locks those cells like the rest, so the conversion latency
tracks the clock path. Every cell is a non-inverting pair of starved
inverters, so every tap rises and every sampler sees a rising D. The first
gated clock edge at which tap 0 is high freezes the 33 taps, the counter and
a launch-parity bit together. A reset pulse of about 1 ns then clears the
line, the pre-delay and the launch flip-flop, and the gate stays open for
one more edge, so the samplers idle on a cleared line with tap 0 low.

A sample is taken when its parity differs from the last one taken and tap 0
is high. The fine count n is the number of taps 1 to 32 that are high, and the
word is W = (32 C − n) mod 8192, where C is the captured counter. A STOP that
tap 0 just misses is taken one edge later with n = 32, which gives the same
word, so the counter boundary needs no special case. The counter changes on
the falling clock edge. The conversion latency, from the STOP pin to the
equivalent CLK pin instant, is 1.005 ns at every corner (block bench `ctrl`,
984 to 1026 ps over the four locked and four crossed corners, schematic).

The loop launches the replica line on every clock edge and compares its tap 0
and tap 32 monitors in a tri-state detector. Taps 1 to 31 carry bare gate
loads equal to a monitor input, so every tap is loaded alike. LOOP_RST_N low
pulls the loop capacitor to VDD (minimum delay). Its release is synchronised
on the falling reference edge, and the detector then drops its first
reference edge, so the loop can only climb to one period. A current-steering
pump whose switch pairs make before they break charges a 0.5 pF MIM
capacitor through a 50 kOhm zero resistor, with a 100 fF MIM from VCTRL to
VSS against the pulse spikes and a unity-gain buffer holding the dump node
at VCTRL.

### 2.1 Pins

The pins of `tdc_top`, the loop with one column, are listed below.

| Pin | Direction | Supply | Function |
|---|---|---|---|
| CLK | in | VDD_CLK | 250 MHz conversion clock, rising edge captures |
| LOOP_RST_N | in | VDD_LOOP | loop reset, active low: VCTRL to VDD, detector start-up |
| RST_N | in | VDD_COL | column and counter reset, active low |
| ANODE | in | VDD_FE | SPAD anode, 0 to 1.5 V |
| TAP_Q0..TAP_Q32 | out | VDD_COL | captured taps, tap 0 is the line input |
| CNT_Q0..CNT_Q7 | out | VDD_COL | captured coarse counter |
| PAR_Q | out | VDD_COL | captured launch parity |
| VDD_LOOP | supply | | replica line, detector, pump, buffer, bias generator |
| VDD_CLK | supply | | clock driver and counter |
| VDD_COL | supply | | column control, line and samplers |
| VDD_FE | supply | | front end |
| VSS | ground | | |

### 2.2 Reset and lock

With CLK running, LOOP_RST_N is held low for at least 8 ns, which brings the
replica to its minimum delay (0.50 to 0.84 periods over the corners). After
its release the loop settles within ±0.1 LSB of its final phase error in
205 to 277 ns at the four corners (lock runs of the clean-clone CI run on commit 335c516, schematic line with wire estimates; 197 and 225 ns at typical and fast on the drawn line in the run on 8c7051d, extracted). RST_N clears
the launch and ready state, holds the parity at 0 and the line in reset, and
keeps the clock gate open, so the samplers clear. Conversions are valid once
the loop has settled. RST_N can be pulsed at any time without moving the
lock, because the loop has its own reset.

The blocks are listed below with their ports.

| Block | Kind | Ports |
|---|---|---|
| starved_cell | xschem | IN OUT RESET VBN VBP VDD VSS |
| bias_gen | xschem | VCTRL VBN VBP VDD VSS |
| pfd | xschem, kit cells | REF FB RST_N UP UPB DN DNB VDD VSS |
| charge_pump | xschem | UP UPB DN DNB RST_N VCTRL DUMP IBUF VDD VSS |
| cp_buffer | xschem | INP INN OUT IBIAS VDD VSS |
| spad_frontend | xschem | ANODE STOP VDD VSS |
| counter | SPICE of kit cells | CLK RST_N CNT0..CNT7 VDD VSS |
| column_ctrl | SPICE of kit cells | STOP CLK RST_N TAP0_Q LAUNCH GCLK RESET PAR VDD VSS |
| tdc_line | SPICE | LAUNCH RESET CLK TAP_Q0..TAP_Q32 MON_IN MON_OUT CNT0..CNT7 CNT_Q0..CNT_Q7 PAR PAR_Q VBN VBP VDD VSS |
| tdc_loop, tdc_column, tdc_top | SPICE | hierarchy with estimated wire loads |

The conversion controller (parity selection, popcount, merge with the
counter) is not built in SystemVerilog yet. The column bench applies the
same rule to the sampled flip-flop outputs with `tdc/decode.py`.

## 3 Use

Two commands do everything on a fresh machine of this project's kind, from
the project's root. Both install the Python packages of `requirements.txt`
first.

| Command | What it does |
|---|---|
| `make test` | runs the measurement code's tests (pytest), in seconds |
| `make typical` | builds the netlists and runs the whole column at the typical corner; about 45 minutes, figures print when it ends, and a missed row ends it with an error |

`make layout` draws tdc_line and bias_gen into `build/layout/tdc_line.gds`
with `$PYTHON_EXE`, the Python that has the klayout module, and `make
netlists` builds it too. `$PYTHON_EXE layout/tdc_line.py --out FILE --png
doc/img` also redraws the pictures in `doc/img/`.

Block benches run outside CI: `make block BENCH=name` runs one at the four
locked and four crossed corners, `make crossed` runs each block's shortest
bench at the crossed corners, and `make segment` the 30-sample mismatch of a
four-cell segment. The review runs of `benches/review.py` have their own
targets: `make review-release` (loop from reset at four release phases and
the wrong pairing), `make review-step` (a kick on VCTRL after lock), `make
review-events` (STOPs at the clock gate's setup window, a column reset after
an odd launch count, STOPs as ready returns), `make step-error` (the event
window at a 5 ps and a 20 ps step) and `make reset-lock-events` (reset, lock
and events in one transient). They run on the schematic line unless
`REVIEW_NETLIST=` is given, and keep what they print in `build/review/`.

`bash .ci/run` is what CI runs: it installs the Python packages, builds the
netlists from the xschem schematics and the layout, runs the tests, runs
`signoff run -j 4` on every configuration in `signoff/`, and prints
`signoff/pending`. At most eight ngspice run at once (two a column bench),
each holding about 2 GB.

The project needs the machine's own tools: ngspice 45, xschem, the sky130A
kit under `$PDK_ROOT`, Python 3, and `signoff`, the sign-off command.
`signoff run signoff/tdc_column.toml` holds every figure to the locked limits
in `signoff/tdc_column.limits.toml`, and `signoff/tdc_line.toml` holds the
drawn line to `signoff/tdc_line.limits.toml`. The last line of each run is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
all that failed stands in `signoff/pending`, with its reason.

## 4 Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: starved_cell, bias_gen, pfd, charge_pump, cp_buffer, spad_frontend |
| `spice/` | hand-written SPICE: tdc_line, counter, column_ctrl, and the levels tdc_loop, tdc_column, tdc_top |
| `benches/` | sign-off benches: `column.py` (whole IP), `dnl.sp` with `dnl_post.py`, `cp_buffer.sp`, `line.py` (the line and its bias mirror alone, for `signoff/tdc_line.toml`); block benches in `blocks.toml` (`pump.sp`, `bias.sp`, `loop.py`, `ctrl.py`, `segment.sp`, `frontend.sp`) and the review runs (`review.py`); the bench SPAD model |
| `tdc/` | measurement code: crossings, span, DNL, INL, lock settling, phase error, power (`measure.py`); conversion rule, event selection and scoring (`decode.py`); raw-file reader |
| `tests/` | pytest cases of the measurement code; `tests/faults/` holds the planted faults |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `layout/` | the script that draws the column line and its bias mirror into one GDS (`tdc_line.py`, KLayout's Python module) |
| `doc/` | design review record, design notes, layout pictures in `img/` |
