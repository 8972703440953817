* front-end bench: SPAD recharge, STOP delay and re-trigger
* =============================================================================
* frontend.sp  front end behind the bench SPAD model
* =============================================================================

.include "$ROOT/benches/models/spad.spice"

* Photon pairs, 6 ns then 4 ns apart. The second pair starts 22 ns after the
* first so that the anode is back at rest before it.
.param photon_a=2n photon_b=8n photon_c=30n photon_d=34n
.param photon_rise=20p photon_high=200p

vdd vdd 0 {vdd}

* SPAD: cathode at breakdown plus excess bias
vcathode cathode 0 {10+vexcess}
vphoton  photon  0 pwl(0 0
+ {photon_a} 0 {photon_a+photon_rise} {vdd} {photon_a+photon_rise+photon_high} {vdd} {photon_a+2*photon_rise+photon_high} 0
+ {photon_b} 0 {photon_b+photon_rise} {vdd} {photon_b+photon_rise+photon_high} {vdd} {photon_b+2*photon_rise+photon_high} 0
+ {photon_c} 0 {photon_c+photon_rise} {vdd} {photon_c+photon_rise+photon_high} {vdd} {photon_c+2*photon_rise+photon_high} 0
+ {photon_d} 0 {photon_d+photon_rise} {vdd} {photon_d+photon_rise+photon_high} {vdd} {photon_d+2*photon_rise+photon_high} 0)
xspad cathode anode photon spad vbd=10

* front end, loaded by one column_ctrl STOP input and its wire
xfront anode stop vdd 0 spad_frontend
xctrl  stop 0 vdd 0 launch gclk reset par vdd 0 column_ctrl
cwire  stop 0 3f

.option klu
.save v(photon) v(anode) v(stop) v(vdd)

.control
set num_threads=1
tran 5p 46n

let middle = v(vdd)[0]/2
set half = $&middle

* ---------------------------------------------------------------------------
* Delay and STOP width, first photon
* ---------------------------------------------------------------------------
meas tran photon_edge when v(photon)=$half rise=1
meas tran stop_delay trig v(photon) val=$half rise=1 targ v(stop) val=$half rise=1
meas tran stop_width trig v(stop) val=$half rise=1 targ v(stop) val=$half fall=1
let front_end_delay_ps = stop_delay*1e12
let stop_width_ns = stop_width*1e9

* ---------------------------------------------------------------------------
* Anode recharge, first photon
* ---------------------------------------------------------------------------
meas tran anode_rest find v(anode) at=1.5n
meas tran anode_peak max v(anode) from=2n to=4n
let anode_swing_v = anode_peak - anode_rest
let recharge_level = anode_rest + 0.1*anode_swing_v
set level = $&recharge_level
meas tran recharged when v(anode)=$level fall=1
let recharge_ns = (recharged - photon_edge)*1e9

* ---------------------------------------------------------------------------
* Second STOP of each pair
* ---------------------------------------------------------------------------
* A second STOP counts only if STOP was low at the second photon and rose
* within 2 ns of it. A STOP still high from the first photon is not one.
meas tran stop_at_b find v(stop) at=8.01n
meas tran stop_max_b max v(stop) from=8.01n to=10n
meas tran stop_at_d find v(stop) at=34.01n
meas tran stop_max_d max v(stop) from=34.01n to=36n
meas tran anode_at_b find v(anode) at=8n
meas tran anode_at_d find v(anode) at=34n
meas tran anode_peak_b max v(anode) from=8n to=10n
meas tran anode_peak_d max v(anode) from=34n to=36n
let second_stop_6ns = (stop_at_b lt middle) and (stop_max_b gt middle)
let second_stop_4ns = (stop_at_d lt middle) and (stop_max_d gt middle)
let anode_rise_6ns_v = anode_peak_b - anode_at_b
let anode_rise_4ns_v = anode_peak_d - anode_at_d

print front_end_delay_ps stop_width_ns recharge_ns anode_swing_v
print second_stop_6ns second_stop_4ns anode_rise_6ns_v anode_rise_4ns_v
.endc

.end
