* =============================================================================
* counter.spice  8-bit coarse counter on the falling clock edge
* =============================================================================

.subckt counter CLK RST_N CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 CNT6 CNT7 VDD VSS

* -----------------------------------------------------------------------------
* State, clocked on the falling edge
* -----------------------------------------------------------------------------
xbit0 CLK next0 RST_N VSS VSS VDD VDD CNT0 sky130_fd_sc_hd__dfrtn_1
xbit1 CLK next1 RST_N VSS VSS VDD VDD CNT1 sky130_fd_sc_hd__dfrtn_1
xbit2 CLK next2 RST_N VSS VSS VDD VDD CNT2 sky130_fd_sc_hd__dfrtn_1
xbit3 CLK next3 RST_N VSS VSS VDD VDD CNT3 sky130_fd_sc_hd__dfrtn_1
xbit4 CLK next4 RST_N VSS VSS VDD VDD CNT4 sky130_fd_sc_hd__dfrtn_1
xbit5 CLK next5 RST_N VSS VSS VDD VDD CNT5 sky130_fd_sc_hd__dfrtn_1
xbit6 CLK next6 RST_N VSS VSS VDD VDD CNT6 sky130_fd_sc_hd__dfrtn_1
xbit7 CLK next7 RST_N VSS VSS VDD VDD CNT7 sky130_fd_sc_hd__dfrtn_1

* -----------------------------------------------------------------------------
* Increment
* -----------------------------------------------------------------------------
* The carry out of bit 7 is left open, so 255 wraps to 0.
xflip0 CNT0 VSS VSS VDD VDD next0 sky130_fd_sc_hd__inv_1
xadd1  CNT1 CNT0   VSS VSS VDD VDD carry2 next1 sky130_fd_sc_hd__ha_1
xadd2  CNT2 carry2 VSS VSS VDD VDD carry3 next2 sky130_fd_sc_hd__ha_1
xadd3  CNT3 carry3 VSS VSS VDD VDD carry4 next3 sky130_fd_sc_hd__ha_1
xadd4  CNT4 carry4 VSS VSS VDD VDD carry5 next4 sky130_fd_sc_hd__ha_1
xadd5  CNT5 carry5 VSS VSS VDD VDD carry6 next5 sky130_fd_sc_hd__ha_1
xadd6  CNT6 carry6 VSS VSS VDD VDD carry7 next6 sky130_fd_sc_hd__ha_1
xadd7  CNT7 carry7 VSS VSS VDD VDD carry8 next7 sky130_fd_sc_hd__ha_1

.ends counter
