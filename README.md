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
c39e870, which ran `signoff run -j 4` on `signoff/tdc_column.toml` (benches
`column`, `dnl` and `cp_buffer`, and the planted buffer fault) and, beside
it, `signoff run -j 1` on `signoff/tdc_line.toml` (DRC, LVS and bench
`line`). Both configurations take the column line and its bias mirror
extracted from the drawn layout (capacitance only), with the starved cell
widened for its drawn loads (design notes 3.13); every other block is the
schematic. `signoff/tdc_column.toml` ended SIGNOFF OPEN, with every failed
row in `signoff/pending`, and `signoff/tdc_line.toml` ended SIGNOFF PASS.

| Row | Limit | typical | slow | slow_cold | fast | Status |
|---|---|---|---|---|---|---|
| Whole column at typical, worst decode error (function_typical) | ≤ 1 LSB | 0.185 | | | | met |
| Whole column, worst decode error | ≤ 1 LSB | 0.185 | 0.224 | 0.240 | 0.177 | met |
| Whole column, events decoded of 32 | 32 | 32 | 32 | 32 | 32 | met |
| Words with no STOP (project row) | 0 | 0 | 0 | 0 | 0 | met |
| Column span, tap 0 to tap 32 | 3975 to 4025 ps | 4022.6 | 4104.3 | 4038.9 | 4011.4 | open |
| DLL static phase error | ≤ 15 ps | 144.5 | 45.1 | 56.4 | 255.7 | open |
| Lock from reset | ≤ 1000 ns | not in 420 ns | not in 420 ns | not in 420 ns | not in 420 ns | open |
| Locked replica delay | 0.9 to 1.1 periods | 0.964 | 1.011 | 1.014 | 0.936 | met |
| Power at 1 MS/s | ≤ 1.5 mW | 2.29 | | | | open |
| DNL, 8 mismatch samples | ≤ 0.75 LSB | | 0.210 | | | met |
| Missing codes, 8 mismatch samples | 0 | | 0 | | | met |
| Buffer phase margin | ≥ 60 deg | 75.8 | 77.8 | 73.8 | 74.1 | met |
| Drawn line DNL, 8 mismatch samples (tdc_line) | ≤ 0.75 LSB | | 0.028 | | | met |
| Model span, controller bench and reset, flow | | | | | | not built |

The widened cell brings the drawn line to one period at every corner, so
the column converts everywhere: all 32 mid-bin events are decoded within
0.24 LSB of their STOP times with the latency constant of 0.911 ns set on
the drawn line, and no word is made without a STOP. The loop does not
acquire well, though. From reset it rings at typical and fast (overshoot
76 and 97 %) and creeps in at slow and slow_cold, so none of the four lock
runs settles within its 420 ns, and the static phase error in the table is
what is left at their end. The bias mirror that went with the widened cell
puts lock on the steep part of the control curve below a long flat top
(design notes 3.14). At slow and slow_cold the event runs start while the
loop still settles (its error is -68 ps at the first STOP at slow_cold),
which takes the worst span to 4104 and 4039 ps; the mean spans are 4016
to 4022 ps. The replica of the widened cell runs every period and takes
the power at typical to 2.29 mW, of which the loop is 2.14 mW.

The dnl samples of that run settled the loop over 20 periods from
VCTRL = 0.99 V and gave 0.014 to 0.210 LSB with no missing code. The
commit after it runs them over 12 periods, so their figures will move (a
nominal run of that deck at slow, outside CI, gave 0.237 LSB), and the column bench's coarse sampler run takes a 10 ps time step
(front-end delay and sampler offset within 0.3 ps of the 5 ps run at
typical and fast, scratch runs).

The CI run took 7313 s, over CI's limit of 7200 s, with other runs of this
work beside it on the machine for part of the time. It ran the drawn line's
configuration beside the column's, so nine ngspice ran at once while the
column benches did; the commit after it starts the drawn line's
configuration only once the column benches have ended (on its own it took
484 s with eight jobs). The column benches
took 82 to 94 minutes each (the event run at fast alone 77 minutes, two
ngspice of 3.1 and 1.8 GB a bench), and the eight dnl samples of about 15
minutes came after them, four at a time. The commit after it should take
about 105 minutes (design notes 4.7); that is an estimate, not a run.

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
equivalent CLK pin instant, is 0.911 ns at every corner (block bench `ctrl`
on the drawn line, 871 to 951 ps over the four locked corners; 984 to
1026 ps on the schematic line).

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
replica to its minimum delay (0.60 to 0.86 periods over the corners on the
drawn line with the widened cell). After its release the loop is meant to
settle within ±0.1 LSB of its final phase error in 300 ns. It did so in
205 to 277 ns on the schematic line (CI run on commit 335c516) and in 197
and 225 ns at typical and fast on the first drawn cell (CI run on 8c7051d);
with the widened cell it did not settle within 420 ns at any corner (CI
run on c39e870, design notes 3.14). RST_N clears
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
| `make typical` | builds the netlists and runs the whole column at the typical corner; about 85 minutes, figures print when it ends, and a missed row ends it with an error |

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
`signoff run` on `signoff/tdc_column.toml` with four jobs (two ngspice a
column bench), starts `signoff/tdc_line.toml` with four jobs once no column
bench runs any more (with eight if the column's configuration has already
ended), and prints both reports and `signoff/pending`. At most eight ngspice
run at once, holding up to 21 GB together.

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
