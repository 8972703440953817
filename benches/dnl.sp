* dnl bench: column line tap times after lock
* =============================================================================
* dnl.sp  tap transition times of the column line after lock
* =============================================================================
* The loop is built from its cells so that the pump's reset can stay off and
* VCTRL can start near its slow-corner lock value; the detector alone gets a
* reset pulse to arm its start-up mask. The column's clock is held low, so no
* capture clears the line and all 33 taps rise.

.include ../spice/tdc_column.spice
.include models/spad.spice

.param period=4n edge=100p
* near the loop's lock value at slow (1.320 V, lock run of the column bench on the drawn line)
.param vctrl_start=1.32
.param settle=12
.param tstop='settle*period + 1.3n'

* supplies
vdd vdd 0 {vdd}

* clock and detector reset through a real source impedance
vclk_src clk_src 0 pulse(0 {vdd} 2n {edge} {edge} {period/2-edge} {period})
rclk clk_src clk 50
vrst_src rst_src 0 pwl(0 0 6n 0 6.1n {vdd})
rrst rst_src pfd_rst_n 50

* ---------------------------------------------------------------------------
* Loop
* ---------------------------------------------------------------------------
xclkdrv clk 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_8
xreplica clk 0 0
+ rq0 rq1 rq2 rq3 rq4 rq5 rq6 rq7 rq8 rq9 rq10 rq11 rq12 rq13 rq14 rq15 rq16
+ rq17 rq18 rq19 rq20 rq21 rq22 rq23 rq24 rq25 rq26 rq27 rq28 rq29 rq30 rq31 rq32
+ mon_in mon_out 0 0 0 0 0 0 0 0 rc0 rc1 rc2 rc3 rc4 rc5 rc6 rc7
+ 0 rpar vbn_loop vbp_loop vdd 0 tdc_line
xpfd mon_in mon_out pfd_rst_n up upb dn dnb vdd 0 pfd
xpump up upb dn dnb vdd vctrl dump ibuf vdd 0 charge_pump
xbuffer vctrl dump dump ibuf vdd 0 cp_buffer
xbias vctrl vbn_loop vbp_loop vdd 0 bias_gen
cw_vctrl vctrl 0 5f
.ic v(vctrl)='vctrl_start'

* routes to the column
rw_vbn vbn_loop vbn 130
rw_vbp vbp_loop vbp 130
cw_vbn vbn 0 30f
cw_vbp vbp 0 30f

* ---------------------------------------------------------------------------
* Column with its SPAD
* ---------------------------------------------------------------------------
vcathode cathode 0 {10+vexcess}
vphoton photon 0 pwl(0 0 {tstop-0.5n} 0 {tstop-0.48n} {vdd} {tstop-0.28n} {vdd} {tstop-0.26n} 0)
xspad cathode anode photon spad vbd=10
xcol anode 0 vdd vbn vbp 0 0 0 0 0 0 0 0
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8 cq9 cq10 cq11 cq12 cq13 cq14 cq15 cq16
+ cq17 cq18 cq19 cq20 cq21 cq22 cq23 cq24 cq25 cq26 cq27 cq28 cq29 cq30 cq31 cq32
+ cc0 cc1 cc2 cc3 cc4 cc5 cc6 cc7 cpar vdd vdd 0 tdc_column

.option klu bypass=1
.tran 20p {tstop + 6n}
.save v(xcol.xline.tap*) v(mon_in) v(mon_out) v(vctrl)

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------
.meas tran tap_t0 when v(xcol.xline.tap0)='vdd/2' rise=1 from='tstop'
.meas tran tap_t1 when v(xcol.xline.tap1)='vdd/2' rise=1 from='tstop'
.meas tran tap_t2 when v(xcol.xline.tap2)='vdd/2' rise=1 from='tstop'
.meas tran tap_t3 when v(xcol.xline.tap3)='vdd/2' rise=1 from='tstop'
.meas tran tap_t4 when v(xcol.xline.tap4)='vdd/2' rise=1 from='tstop'
.meas tran tap_t5 when v(xcol.xline.tap5)='vdd/2' rise=1 from='tstop'
.meas tran tap_t6 when v(xcol.xline.tap6)='vdd/2' rise=1 from='tstop'
.meas tran tap_t7 when v(xcol.xline.tap7)='vdd/2' rise=1 from='tstop'
.meas tran tap_t8 when v(xcol.xline.tap8)='vdd/2' rise=1 from='tstop'
.meas tran tap_t9 when v(xcol.xline.tap9)='vdd/2' rise=1 from='tstop'
.meas tran tap_t10 when v(xcol.xline.tap10)='vdd/2' rise=1 from='tstop'
.meas tran tap_t11 when v(xcol.xline.tap11)='vdd/2' rise=1 from='tstop'
.meas tran tap_t12 when v(xcol.xline.tap12)='vdd/2' rise=1 from='tstop'
.meas tran tap_t13 when v(xcol.xline.tap13)='vdd/2' rise=1 from='tstop'
.meas tran tap_t14 when v(xcol.xline.tap14)='vdd/2' rise=1 from='tstop'
.meas tran tap_t15 when v(xcol.xline.tap15)='vdd/2' rise=1 from='tstop'
.meas tran tap_t16 when v(xcol.xline.tap16)='vdd/2' rise=1 from='tstop'
.meas tran tap_t17 when v(xcol.xline.tap17)='vdd/2' rise=1 from='tstop'
.meas tran tap_t18 when v(xcol.xline.tap18)='vdd/2' rise=1 from='tstop'
.meas tran tap_t19 when v(xcol.xline.tap19)='vdd/2' rise=1 from='tstop'
.meas tran tap_t20 when v(xcol.xline.tap20)='vdd/2' rise=1 from='tstop'
.meas tran tap_t21 when v(xcol.xline.tap21)='vdd/2' rise=1 from='tstop'
.meas tran tap_t22 when v(xcol.xline.tap22)='vdd/2' rise=1 from='tstop'
.meas tran tap_t23 when v(xcol.xline.tap23)='vdd/2' rise=1 from='tstop'
.meas tran tap_t24 when v(xcol.xline.tap24)='vdd/2' rise=1 from='tstop'
.meas tran tap_t25 when v(xcol.xline.tap25)='vdd/2' rise=1 from='tstop'
.meas tran tap_t26 when v(xcol.xline.tap26)='vdd/2' rise=1 from='tstop'
.meas tran tap_t27 when v(xcol.xline.tap27)='vdd/2' rise=1 from='tstop'
.meas tran tap_t28 when v(xcol.xline.tap28)='vdd/2' rise=1 from='tstop'
.meas tran tap_t29 when v(xcol.xline.tap29)='vdd/2' rise=1 from='tstop'
.meas tran tap_t30 when v(xcol.xline.tap30)='vdd/2' rise=1 from='tstop'
.meas tran tap_t31 when v(xcol.xline.tap31)='vdd/2' rise=1 from='tstop'
.meas tran tap_t32 when v(xcol.xline.tap32)='vdd/2' rise=1 from='tstop'
* the loop's phase error at period 8 and two periods before the STOP
.meas tran ref_8 when v(mon_in)='vdd/2' rise=1 from='8*period+2n'
.meas tran fb_8 when v(mon_out)='vdd/2' rise=1 from='8*period+2n-period/2'
.meas tran phase_error_ps_at_8 param='(fb_8-ref_8)*1e12'
.meas tran ref_t when v(mon_in)='vdd/2' rise=1 from='(settle-2)*period+2n'
.meas tran fb_t when v(mon_out)='vdd/2' rise=1 from='(settle-2)*period+2n-period/2'
.meas tran phase_error_ps_before_stop param='(fb_t-ref_t)*1e12'
.meas tran vctrl_at_stop find v(vctrl) at='tstop'
.end
