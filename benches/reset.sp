* reset.sp  VCTRL pulled to its reset level by LOOP_RST_N
* =============================================================================

* Supply and loop reset held low
Vsupply  vdd    0  {vdd}
Vreset   rst_n  0  0

* Detector, pump, buffer and bias generator as in the loop, no edges
xpfd     0 0 rst_n up upb dn dnb vdd 0       pfd
xpump    up upb dn dnb rst_n vctrl dump ibuf vdd 0  charge_pump
xbuf     vctrl dump dump ibuf vdd 0          cp_buffer
xbias    vctrl vbn vbp vdd 0                 bias_gen
Cwire    vctrl  0  5f

* Worst start: the filter empty, as after power-up
.ic v(vctrl)=0 v(xpump.vz)=0

.control
set num_threads=1
tran 50p 300n uic
meas tran vz_10mv_s    when v(xpump.vz)={vdd-0.01} rise=1
meas tran vctrl_10mv_s when v(vctrl)={vdd-0.01} rise=1
meas tran vctrl_2mv_s  when v(vctrl)={vdd-0.002} rise=1
let vz_settle_ns    = vz_10mv_s*1e9
let vctrl_settle_ns = vctrl_10mv_s*1e9
let vctrl_2mv_ns    = vctrl_2mv_s*1e9
print vz_settle_ns vctrl_settle_ns vctrl_2mv_ns
.endc
.end
