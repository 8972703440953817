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
675192c, which ran `signoff run -j 4` on `signoff/tdc_column.toml` (benches
`column`, `dnl`, `cp_buffer` and `clear`, and the planted buffer fault)
and, once the column benches' lock runs had ended, `signoff run -j 4` on
`signoff/tdc_line.toml` (DRC, LVS, bench `line` and the planted layout
fault). Both configurations take the column line and its bias mirror
extracted from the drawn layout (capacitance only); every other block is
the schematic. `signoff/tdc_line.toml` ended SIGNOFF PASS, with the
layout fault caught. `signoff/tdc_column.toml` ended SIGNOFF OPEN: every
failed row is in `signoff/pending`, and the planted buffer fault was
caught.

| Row | Limit | typical | slow | slow_cold | fast | Status |
|---|---|---|---|---|---|---|
| Whole column at typical, worst decode error (function_typical) | ≤ 1 LSB | 0.198 | | | | met |
| Whole column, worst decode error | ≤ 1 LSB | 0.198 | 0.225 | 0.239 | 0.181 | met |
| Whole column, events decoded of 32 | 32 | 32 | 32 | 32 | 32 | met |
| Words with no STOP (project row) | 0 | 0 | 0 | 0 | 0 | met |
| STOP on the edge after a full-line capture, wrong words (project row) | 0 | 0 | 0 | 0 | 0 | met |
| Line clear before ready returns (project row) | ≥ 0 ps | 214.9 | 263.1 | 268.2 | 152.0 | met |
| Column span, tap 0 to tap 32 | 3975 to 4025 ps | 4009.9 | 3993.6 | 4003.2 | 4009.5 | met |
| DLL static phase error | ≤ 15 ps | 1.28 | 8.51 | 2.03 | 4.29 | met |
| Lock from reset | ≤ 1000 ns | 285.32 | 401.43 | 325.43 | 533.27 | met |
| Locked replica delay | 0.9 to 1.1 periods | 0.9997 | 0.9979 | 0.9995 | 0.9989 | met |
| Power at 1 MS/s | ≤ 1.5 mW | 2.4043 | | | | open |
| DNL, 8 mismatch samples | ≤ 0.75 LSB | | 0.168 | | | met (0.023 to 0.168) |
| Missing codes, 8 mismatch samples | 0 | | 0 | | | met |
| Buffer phase margin | ≥ 60 deg | | | 74.4 | | met (74.4 to 78.3) |
| Drawn line DNL, 8 mismatch samples (tdc_line) | ≤ 0.75 LSB | | 0.023 | | | met (0.014 to 0.023) |
| Model span, controller bench and reset, flow | | | | | | not built |

The column converts at every corner: all 32 mid-bin events are decoded
within 0.239 LSB of their STOP times with the latency constant of
0.911 ns, and no word is made without a STOP. Of the back-to-back pair, the
second STOP is not taken at slow and slow_cold, because the column is not
ready again within one period there. After a capture with the whole line
high, every line node is below 10 % of VDD before ready returns, and a STOP
0.1 to 0.5 LSB ahead of the next edge is taken and decoded within 0.98 LSB
at every corner (bench `clear`, design notes 2.13). The span is taken only
from waves that reach tap 32 before the column's reset begins (10, 13, 13,
9 waves at typical, slow, slow_cold and fast), and its mean is 4009.3,
3995.1, 4001.8, 4007.7 ps (design notes 3.17).

The lock run lasts 650 ns after release (design notes 3.19), and the charge
pump's UP current is 4 % above its DN current, which centres the loop's
balance (design notes 3.21). The loop locks at every corner, with 9.0, 0.8,
0.2, 29.8 % overshoot (typical, slow, slow_cold, fast), and the column's own
bias rails settle within the same band at 393.32, 417.43, 341.43 ns; at fast
they are still moving at the end of the run. The replica's error moves by
8.41, 7.54, 4.81, -13.94 ps while the column converts one event every other
cycle (`activity_shift_ps`), against a 5 ps target.

The DNL samples start the loop at VCTRL = 1.32 V, the lock value at slow,
and run 12 periods, so each sample's counter-boundary bin carries the
loop's error at the STOP (3.8 to 59.2 ps, design notes 4.12). Power at
typical is 2.4043 mW, of which the loop takes 2.2453 mW, and the replica
line alone drew about 1.76 mW with the 1.1 um reset device (design notes
3.16). The replica launched on alternate edges with a reference head of its
own, which should bring power under the limit, is not built yet.

The run took 4093 s with nothing else on the machine, and at most eight
ngspice ran at once. A later clean-clone run on fd4ddcc, whose changes from
675192c are documents, tests and one bench refactor, printed the same
figures of every row of both configurations and the same event-run figures,
and took 4417 s. In the
run on 370d88c (3933 s) the four column benches took 42 to 46 minutes each
(two ngspice a bench, the 650 ns lock run beside the event run), the eight
dnl samples about 5 minutes each and the four runs of bench `clear` about
10 minutes each, four at a time once the column benches had ended, and the
drawn line's configuration about 25 minutes with four jobs, beside the
event runs and the dnl samples.
The event runs of 675192c start the loop's detector unarmed, so that the
detector's own mask arms it (design notes 5.4); against the earlier
clean-clone run on 2d79af7 (4048 s), which started it armed, the spans moved
by at most 0.2 ps and the worst decode error at slow_cold from 0.242 to
0.239 LSB, and every lock-run figure stayed the same. The run on 2d79af7,
sampled every 5 s, ran at most eight ngspice at once, and the machine held
at most 19.7 GB in all.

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
a launch-parity bit together. A reset pulse of 0.5 to 1.0 ns then clears
the line, the pre-delay and the launch flip-flop. The reset device of each
cell wins against its starved header at any bias, so every tap falls
together and the whole line is low before ready returns (bench `clear`,
design notes 2.13). The gate stays open for one more edge, so the samplers
idle on a cleared line with tap 0 low.

A sample is taken when its parity differs from the last one taken and tap 0
is high. The fine count n is the number of taps 1 to 32 that are high, and the
word is W = (32 C − n) mod 8192, where C is the captured counter. A STOP that
tap 0 just misses is taken one edge later with n = 32, which gives the same
word, so the counter boundary needs no special case. The counter changes on
the falling clock edge. The conversion latency, from the STOP pin to the
equivalent CLK pin instant, is 0.911 ns at every corner (block bench `ctrl`
on the drawn line, 878 to 938 ps over the four locked corners; 984 to
1026 ps on the schematic line before the line was drawn). The column is
ready again 1.45 ns (fast) to 2.70 ns (slow_cold) after the capture edge
(bench `ctrl`), so a STOP on the next edge can be lost at slow, and STOPs
one every other cycle are always in time.

The loop launches the replica line on every clock edge and compares its tap 0
and tap 32 monitors in a tri-state detector. Taps 1 to 31 carry bare gate
loads equal to a monitor input, so every tap is loaded alike. LOOP_RST_N low
pulls the loop capacitor to VDD (minimum delay). Its release is synchronised
on the falling reference edge, and the detector then drops its first
reference edge, so the loop can only climb to one period. A current-steering
pump whose switch pairs make before they break charges a 0.5 pF MIM
capacitor through a 100 kOhm zero resistor, with a 100 fF MIM from VCTRL to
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

The four supply pins are one 1.8 V supply. VBN and VBP are made against
VDD_LOOP, while the column's headers take their source from VDD_COL, so
VDD_LOOP and VDD_COL must be one net, because any difference between them
moves the column span.

### 2.2 Reset and lock

With CLK running, LOOP_RST_N is held low for at least 120 ns after power-up.
The reset switch charges the loop capacitor within 10 ns, but VCTRL follows
it through the 100 kOhm zero resistor, and from an empty filter it comes
within 10 mV of VDD in 73 to 118 ns over the four locked and four crossed
corners (bench `reset`, design notes 3.18). Once the supplies and the bias
have settled, the replica starts at its minimum delay (0.51 to 0.91 periods
over the corners, in lock runs of the CI run on bac28aa that start with the
supplies up, extracted line). Right after a fast power-up ramp at slow_cold
it can still be above one period when LOOP_RST_N is released. After its
release the loop is meant to settle within ±0.1 LSB of its final phase
error in 550 ns, on the replica and on
the column's own rails. In that run the replica settled in 385.32, 357.43, 285.43, 425.26 ns at
typical, slow, slow_cold and fast. RST_N clears the launch and ready
state, holds the parity at 0 and the line in reset, and keeps the clock gate
open, so the samplers clear. Conversions are valid once the loop has
settled. RST_N can be pulsed at any time without moving the lock, because
the loop has its own reset.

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
| `make typical` | builds the netlists and runs the whole column at the typical corner; about 50 minutes, figures print when it ends, and a missed row ends it with an error |

`make layout` draws tdc_line and bias_gen into `build/layout/tdc_line.gds`
with `$PYTHON_EXE`, the Python that has the klayout module, and `make
netlists` builds it too. `$PYTHON_EXE layout/tdc_line.py --out FILE --png
doc/img` also redraws the pictures in `doc/img/`.

`make clear` runs bench `clear` of `signoff/tdc_column.toml` at the four
locked corners, one after another (about 10 minutes each), into
`build/clear/`. CI runs the same bench.

Block benches run outside CI: `make block BENCH=name` runs one at the four
locked and four crossed corners (`pump`, `bias`, `reset`, `loop`, `ctrl`,
`segment`, `frontend`), `make crossed` runs each block's shortest bench
(`bias`, `pump`, `cp_buffer`, `frontend`, `reset`, `ctrl`, `clear`, `line`)
at the four crossed corners, `make crossed-column` the whole column bench at
those corners (four at once, about 50 minutes), each keeping its print in
`build/crossed/`, and `make segment` the 30-sample mismatch of a four-cell
segment. The crossed-corner results are in design notes section 5. The review runs of `benches/review.py` have their own
targets: `make review-release` (loop from reset at four release phases and
the wrong pairing), `make review-step` (a kick on VCTRL after lock), `make
review-events` (STOPs at the clock gate's setup window, a column reset after
an odd launch count, STOPs as ready returns), `make step-error` (the event
window at a 5 ps and a 20 ps step) and `make reset-lock-events` (reset, lock
and events in one transient). They run on the schematic line unless
`REVIEW_NETLIST=` is given, and keep what they print in `build/review/`.

`bash .ci/run` is what CI runs: it installs the Python packages, builds the
netlists from the xschem schematics and the layout, runs the tests, runs
`signoff run` on `signoff/tdc_column.toml` with four jobs (two ngspice a
column bench), starts `signoff/tdc_line.toml` with four jobs once the
column benches' lock runs have ended (with eight if the column's
configuration has already ended), and prints both reports and
`signoff/pending`. The drawn line's configuration runs its line bench three
times over: once for its row, and once each for the planted layout fault
and the clean copy that the fault is checked against. At most eight ngspice
run at once, holding up to 20 GB together.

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
| `benches/` | sign-off benches: `column.py` (whole IP), `dnl.sp` with `dnl_post.py`, `cp_buffer.sp`, `clear.py` (STOPs on consecutive edges after a capture with the whole line high), `line.py` (the line and its bias mirror alone, for `signoff/tdc_line.toml`); block benches in `blocks.toml` (`pump.sp`, `bias.sp`, `reset.sp`, `loop.py`, `ctrl.py`, `segment.sp`, `frontend.sp`) and the review runs (`review.py`); the bench SPAD model |
| `tdc/` | measurement code: crossings, span, DNL, INL, lock settling, phase error, power (`measure.py`); conversion rule, event selection and scoring (`decode.py`); raw-file reader |
| `tests/` | pytest cases of the measurement code; `tests/faults/` holds the planted faults |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `layout/` | the script that draws the column line and its bias mirror into one GDS (`tdc_line.py`, KLayout's Python module) |
| `doc/` | design review record, design notes, layout pictures in `img/` |
