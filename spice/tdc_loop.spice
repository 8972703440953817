* =============================================================================
* tdc_loop.spice  shared delay-locked loop, clock driver and counter
* =============================================================================
* The loop and its replica run from VDD_LOOP, the clock driver and counter
* from VDD_CLK, so the bench can print each share of the power. LOOP_RST_N
* resets the detector and pulls VCTRL to VDD; RST_N clears the counter only,
* so columns can be reset without disturbing the lock.

.subckt tdc_loop CLK LOOP_RST_N RST_N CK VBN VBP
+ CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 CNT6 CNT7 VDD_LOOP VDD_CLK VSS

* ---------------------------------------------------------------------------
* Clock driver
* ---------------------------------------------------------------------------
xclkdrv CLK VSS VSS VDD_CLK VDD_CLK CK sky130_fd_sc_hd__clkbuf_8

* ---------------------------------------------------------------------------
* Replica line
* ---------------------------------------------------------------------------
* Same subcircuit as the column, launched by every clock edge through its
* own copy of the clock driver, reset held off and the sampler clock held
* low, as an idle column's spine is.
xreplica CLK VSS VSS
+ rq0 rq1 rq2 rq3 rq4 rq5 rq6 rq7 rq8 rq9 rq10 rq11 rq12 rq13 rq14 rq15 rq16
+ rq17 rq18 rq19 rq20 rq21 rq22 rq23 rq24 rq25 rq26 rq27 rq28 rq29 rq30 rq31 rq32
+ mon_in mon_out
+ VSS VSS VSS VSS VSS VSS VSS VSS
+ rc0 rc1 rc2 rc3 rc4 rc5 rc6 rc7
+ VSS rpar VBN VBP VDD_LOOP VSS tdc_line

* ---------------------------------------------------------------------------
* Detector, pump and filter
* ---------------------------------------------------------------------------
xpfd mon_in mon_out LOOP_RST_N up upb dn dnb VDD_LOOP VSS pfd
xpump up upb dn dnb LOOP_RST_N vctrl dump ibuf VDD_LOOP VSS charge_pump
xbuffer vctrl dump dump ibuf VDD_LOOP VSS cp_buffer

* ---------------------------------------------------------------------------
* Bias generator
* ---------------------------------------------------------------------------
xbias vctrl VBN VBP VDD_LOOP VSS bias_gen

* ---------------------------------------------------------------------------
* Coarse counter
* ---------------------------------------------------------------------------
xcounter CK RST_N CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 CNT6 CNT7 VDD_CLK VSS counter

* wire estimates inside the loop
cw_vctrl vctrl VSS 5f
cw_mon_in mon_in VSS 3f
cw_mon_out mon_out VSS 3f

.ends tdc_loop
