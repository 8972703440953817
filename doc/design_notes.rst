.. ============================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ============================================================================

Design notes
============

Each note is a failure met while designing a block, with its cause and the
fix now in the design. The runs behind them are the block benches named,
which were run on the schematic at the corners given and are not part of CI.

1 Phase detector and charge pump
--------------------------------

1.1 Flip-flop detector too slow to reset
   A detector of kit flip-flops gave minimum pulses of 225 to 240 ps,
   because a kit flip-flop takes about 200 ps from reset to Q. Long pulses
   raise the static phase error through pump mismatch. The core is now a
   pair of kit NAND latches reset through an a41oi gate and two inv_1 of
   delay, which gives 128 to 215 ps pulses over the corners.

1.2 Start-up mask loading the reference
   Hanging the mask flip-flops on REF's inverter slowed REF by 3 ps against
   FB, a static phase error of the same size. A gated nor2 on the REF path
   and a matching dummy nor2 on the FB path balance the two loads.

1.3 Unequal complements in the steering switches
   Pass-gate and inverter complements gave UP/UPB and DN/DNB different edge
   shapes. The PMOS and NMOS switches turn on near opposite rails, so the
   pump injected -0.35 to +2.7 fC a cycle (up to about 15 ps of phase),
   moving with VCTRL. Each complement pair now comes from a weak
   cross-coupled pair with equal inv_1 drivers, which made the charge flat.

1.4 Sink node droop
   While both NMOS switches were off mid-edge, the sink node drooped and
   turned the DN switch on early, 0.4 fC extra a cycle. A 34 fF MIM on that
   node balances it against the source node.

1.5 Buffer margin with its first compensation
   The first cp_buffer had 20 degrees of phase margin at 60 fF, because the
   mirror and cascode gates put a pole near 70 MHz. Smaller cascodes and
   mirror, and a 250 fF MIM on the output for the dominant pole, gave 74
   degrees or more at every corner.

1.6 Pump mismatch with short units
   With 4/2 NMOS units the UP and DN currents differed by 2 to 4 %. The
   8/4 NMOS and 48/2 PMOS units, with the mirror feeding the PMOS diode made
   1.5 % wider for its lower drain voltage, bring the match within 2.2 %
   from 0.45 to 1.35 V at every corner.

1.7 Dump node lifted during acquisition
   With a 40 % DN duty early in acquisition, the buffer's 7 uA tail cannot
   absorb the 8 uA average imbalance and DUMP rides up to 170 mV above
   VCTRL. It recovers as the phase error shrinks. No fix yet; it only slows
   acquisition.

1.8 Loop slewing through the flat top of the control range
   From reset at VDD the loop took about 200 ns to bring VCTRL down to 1.1 V,
   because above 1.0 V the line delay hardly moves with VCTRL. With the first
   1 pF loop capacitor it then overshot by 600 ps (15 %), since the bias rails
   lag VCTRL by a few cycles. The capacitor is now about 2 pF. A loop-alone
   run from reset at typical, with an earlier bias generator of half the
   current, settled within 25 ps about 420 ns after release with 6 %
   overshoot. In the whole-column run of CI the loop locks at typical in
   644 ns with 15 % overshoot, and at slow and slow_cold it never stays
   inside the 25 ps band (open in the pending list).

1.9 Reset to the pump's PMOS diode
   To skip the flat top, the reset switch was moved from VDD to the pump's
   PMOS diode node, taken to sit one |Vgs| below VDD near 1.1 V. That node
   sits at 0.68 V at typical, because the long PMOS runs in weak inversion
   with a threshold near 1 V, so the loop started slower than one period and
   rang. The reset is back at VDD.

2 Column control and front end
------------------------------

2.1 Column stuck after back-to-back events
   A reset pulse fired on the rising edge of TAP0_Q never fired for a second
   event captured on the next edge, because TAP0_Q stayed high, so the
   column stayed busy until RST_N. The pulse is now enabled by a flag that
   each pulse clears and the next gated edge sets again.

2.2 Flag left set after reset
   A flag set from RESET, including its RST_N part, stayed set after reset
   because the gate then closed. The flag is set by gated clock edges, which
   run while RST_N is low.

2.3 Slow reset edges
   RESET rose 0.4 to 0.5 ns after its trigger with an a21bo_2, and an inv_4
   gave 0.3 ns edges into the 100 fF reset net. An a21boi_2 into an inv_8
   drives it now.

2.4 Delay cell slower at typical than at slow
   The kit's dlygate4sd3_1 measured 425 ps at typical and 332 to 360 ps at
   the slow corners, so it cannot set a pre-delay that tracks the clock path.
   The pre-delay is a clkdlybuf4s50_1.

3 Delay cell and bias generator
-------------------------------

The runs behind these notes are block benches of a 34-cell line with its
real tap loads (the next cell, a dfxtp_1 D pin with the clock low, 2 fF of
wire), at the four corners and at ff, 1.7 V, 85 C.

3.1 Regular-threshold PMOS headers
   A pfet_01v8 at L = 1 um has a threshold near 1 V, so the VBP diode needed
   1.5 V and the VCTRL input stage ran into triode. The cell took 164 ps at
   maximum bias. The headers and the VBP diode are low-threshold PMOS.

3.2 Replica's falling edge lost in the line
   The replica carries the low half of every clock period as a falling edge
   2 ns behind the rising one. With small devices on the reset transitions
   the falling edge took 215 ps a cell against 88 ps rising, and tap 32 never
   fell. Every falling transition now runs at the same starved current as
   the rising ones.

3.3 Unequal drain junctions
   With matched currents the falling edge was still about 40 % slower,
   because the precharged drain junctions of the large launch devices helped
   only the rising edge. Each stage's header and footer now have comparable
   W and the same L. Falling now exceeds rising by 7 to 13 ps a cell at lock.

3.4 Series reset PMOS
   A NOR2 second stage with regular-threshold switches made the line 3.5 to
   3.7 ns long at slow and maximum bias, above the 3.2 ns that lets the loop
   start below one period. The reset is a ratioed NMOS on OUT, with
   low-threshold NMOS switches and starving W/L of 14 and 41.

3.5 Heavy degeneration
   With 5.4 to 7.5 kOhm of degeneration the rails stopped at VBN 1.03 V and
   VBP 0.69 V with VCTRL at VDD, so the maximum-bias delay could not be met.
   The input is now W/L 8 with about 0.5 kOhm.

3.6 Stage sigma set by a switch
   With the input NMOS switch at W = 0.8 um, the stage sigma was 1.5 to
   1.6 %, set by that device's threshold on the slow input edge. At 1.6 um,
   with the PMOS switch at 2.4 um, it is 1.0 % (tt_mm) and 1.14 % (ss_mm),
   seeds 1 to 20.

3.7 Replica pulses lost at low bias
   With a 300 kOhm floor resistor the replica's 2 ns pulses died below VCTRL
   0.6 V at slow and slow_cold, where the line is 11 to 14 ns long with
   600 ps slews. A 90 kOhm floor keeps them alive everywhere, at the cost of
   margin at fast minimum bias (5.65 ns against the 5.0 ns target).

3.8 Bias rails slower than the loop
   The two lines put 3.7 pF on VBN and 5.5 to 6.2 pF on VBP, and the
   generator's diodes give time constants of 13 ns (VBN) and 17 to 31 ns
   (VBP), against the 1 ns target. Reaching 1 ns on VBP would take about
   5.7 mS, 1 to 2 mW of diode current, which the power limit does not allow.
   The loop gain is narrowed instead (note 1.8).

4 Tools
-------

4.1 A parameter named ln
   A deck parameter named ``ln`` stopped ngspice with "Expression err",
   because ngspice reads it as the natural logarithm. Parameters avoid the
   names of ngspice functions.

4.2 Breakpoints too close together
   A feedback source edge 5 ps from the reference edge, on a 2 ps step,
   stopped ngspice with "Timestep too small". It is a clash of source
   breakpoints, so the offset sweep measures at ±6 ps instead.
