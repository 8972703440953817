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

RESULTS_TABLE

## 2 Use

Two commands do everything on a fresh machine of this project's kind, from
the project's root:

| Command | What it does |
|---|---|
| `make typical` | builds the netlists and runs the whole column at the typical corner, printing its figures |
| `make test` | runs the measurement code's tests (pytest) |

`bash .ci/run` is what CI runs: it installs the Python packages of
`requirements.txt`, builds the netlists from the xschem schematics, runs the
tests, runs `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`.

The project needs the machine's own tools: ngspice 45, xschem, the sky130A
kit under `$PDK_ROOT`, Python 3 with NumPy, and `signoff`, the sign-off
command. `signoff run signoff/tdc_column.toml` holds every figure to the
locked limits in `signoff/tdc_column.limits.toml`. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all
that failed stands in `signoff/pending`, with its reason.

## 3 Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: starved_cell, bias_gen, pfd, charge_pump, cp_buffer, spad_frontend |
| `spice/` | hand-written SPICE: tdc_line, counter, column_ctrl, and the levels tdc_loop, tdc_column, tdc_top |
| `benches/` | sign-off benches: `column.py` (whole IP), `dnl.sp` with `dnl_post.py`, `cp_buffer.sp`, and the bench SPAD model |
| `tdc/` | measurement code: crossings, span, DNL, INL, lock, phase error, decode, power, raw-file reader |
| `tests/` | pytest cases of the measurement code; `tests/cases/` holds inputs the project writes |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | design review record, design notes |
