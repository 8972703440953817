* cp_buffer.sp  unity-feedback loop gain of the charge-pump buffer
* =============================================================================

* Supply and control voltage
Vsupply  vdd    0  {vdd}
Vhigh    high   0  {vdd}
Vctrl    vctrl  0  0.9

* Idle pump biases the buffer and loads the dump node with its switches
xpump  0 high 0 high high vctrl dump ibuf vdd 0  charge_pump
xbuf   vctrl feedback dump ibuf vdd 0            cp_buffer
Cwire  dump  0  50f

* Loop break: Lbreak closes the loop at DC only, Cbreak carries the test signal
Lbreak  dump      feedback  1G
Cbreak  feedback  drive     1
Vdrive  drive     0         dc 0 ac 1

.control
ac dec 20 10k 10G
let loop_gain = -v(dump)/v(feedback)
let gain_db   = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_at_unity find phase_deg at=unity_hz
let phase_margin_deg = 180 + phase_at_unity
let unity_gain_mhz   = unity_hz/1e6
print phase_margin_deg unity_gain_mhz

* Ends of the VCTRL range, printed for the record
alter vctrl dc=0.45
ac dec 20 10k 10G
let loop_gain = -v(dump)/v(feedback)
let gain_db   = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac unity_low_hz when gain_db=0 fall=1
meas ac phase_at_unity_low find phase_deg at=unity_low_hz
let phase_margin_low_deg = 180 + phase_at_unity_low
print phase_margin_low_deg

alter vctrl dc=1.45
ac dec 20 10k 10G
let loop_gain = -v(dump)/v(feedback)
let gain_db   = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac unity_high_hz when gain_db=0 fall=1
meas ac phase_at_unity_high find phase_deg at=unity_high_hz
let phase_margin_high_deg = 180 + phase_at_unity_high
print phase_margin_high_deg
.endc

.end
