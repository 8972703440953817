* =============================================================================
* column_ctrl.spice  launch, clock gate, parity and reset pulse
* =============================================================================

.subckt column_ctrl STOP CLK RST_N TAP0_Q LAUNCH GCLK RESET PAR VDD VSS

* -----------------------------------------------------------------------------
* Launch
* -----------------------------------------------------------------------------
* STOP is used as a clock, so a STOP held high launches once. A STOP while
* busy clocks in the 1 that the flip-flop already holds, because ready is on
* both D and the clear. LAUNCH goes straight to the line, whose own pre-delay
* tracks the clock path.
xlaunch   STOP ready ready VSS VSS VDD VDD LAUNCH sky130_fd_sc_hd__dfrtp_1

* The gate, parity and wires hang on a copy, so LAUNCH carries little more than
* the pre-delay's clock driver and its edge stays close to the clock pin's.
xlaunch_copy LAUNCH         VSS VSS VDD VDD launch_ctl sky130_fd_sc_hd__buf_1

* -----------------------------------------------------------------------------
* Clock gate
* -----------------------------------------------------------------------------
* TAP0_Q in the enable keeps the gate open for one more edge after a capture,
* so the samplers always idle on the cleared line with tap 0 low. Tap 0 must
* trail the latest gated edge that a launch can open (enable path, the gate's
* setup, the gate and the spine buffer, at the tap 0 clock pin) by the
* sampler's decision offset plus 150 ps, so a runt GCLK from a late enable can
* never find tap 0 high.
xenable   launch_ctl TAP0_Q RST_N VSS VSS VDD VDD enable sky130_fd_sc_hd__or3b_1
xgate     CLK enable            VSS VSS VDD VDD GCLK   sky130_fd_sc_hd__dlclkp_4

* -----------------------------------------------------------------------------
* Launch parity
* -----------------------------------------------------------------------------
* done toggles when the launch is cleared, so PAR flips one gate after each
* launch and keeps its value through the reset.
xdone     launch_ctl done_n RST_N VDD VSS VSS VDD VDD done done_n sky130_fd_sc_hd__dfbbn_1
xparity   launch_ctl done             VSS VSS VDD VDD PAR         sky130_fd_sc_hd__xor2_1

* -----------------------------------------------------------------------------
* Reset pulse
* -----------------------------------------------------------------------------
* TAP0_Q stays stale for a cycle after each capture. armed is cleared by the
* pulse and set again by the next gated edge, and its delayed copy enables the
* trigger well after that edge has refreshed TAP0_Q. The same delay sets the
* pulse width, which must outlast the fall of LAUNCH and of the pre-delay's
* clock driver copy (its cells and the line are cleared by RESET itself).
* xarm adds one clock pin to GCLK.
xarm      GCLK VDD fire_n          VSS VSS VDD VDD armed       sky130_fd_sc_hd__dfrtp_1
xarmdly1  armed                    VSS VSS VDD VDD armed_delay sky130_fd_sc_hd__clkdlybuf4s50_1
xarmdly2  armed_delay              VSS VSS VDD VDD armed_late  sky130_fd_sc_hd__clkdlybuf4s25_1
xfire     TAP0_Q armed_late        VSS VSS VDD VDD fire_n      sky130_fd_sc_hd__nand2_1

* ready is low during the pulse and while RST_N is low
xready    TAP0_Q armed_late RST_N  VSS VSS VDD VDD ready       sky130_fd_sc_hd__a21boi_2
xreset    ready                    VSS VSS VDD VDD RESET       sky130_fd_sc_hd__inv_8

.ends column_ctrl
