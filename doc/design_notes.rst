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
   lag VCTRL by a few cycles. The capacitor is now about 2 pF: the loop run
   from reset at typical settles within 25 ps at about 420 ns after release,
   with 97 ps (6 %) of overshoot.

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

3 Tools
-------

3.1 A parameter named ln
   A deck parameter named ``ln`` stopped ngspice with "Expression err",
   because ngspice reads it as the natural logarithm. Parameters avoid the
   names of ngspice functions.

3.2 Breakpoints too close together
   A feedback source edge 5 ps from the reference edge, on a 2 ps step,
   stopped ngspice with "Timestep too small". It is a clash of source
   breakpoints, so the offset sweep measures at ±6 ps instead.
