* segment bench: four loaded line cells over mismatch
* =============================================================================
* segment.sp  stage delays of a four-cell line segment
* =============================================================================

.param edge=100p

* Supplies
vdd      vdd      0 {vdd}
vdd_bias vdd_bias 0 {vdd}

* control voltage through a source impedance
vctrl_src vctrl_src 0 dc {vctrl_lock}
rctrl     vctrl_src vctrl 1k
.csparam vctrl_lock = {vctrl_lock}

* launch through a kit buffer
vlaunch_src launch_src 0 pulse(0 {vdd} 0.5n {edge} {edge} 20n 40n)
rlaunch     launch_src launch_in 50
xlaunch     launch_in 0 0 vdd vdd drive_in sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Bias generator and rail decoupling
* -----------------------------------------------------------------------------
xbias  vctrl vbn vbp vdd_bias 0 bias_gen
xdec_n vbn 0   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdec_p vdd vbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* -----------------------------------------------------------------------------
* Segment
* -----------------------------------------------------------------------------
xdrive drive_in tap0 0 vbn vbp vdd 0 starved_cell
xcell1 tap0     tap1 0 vbn vbp vdd 0 starved_cell
xcell2 tap1     tap2 0 vbn vbp vdd 0 starved_cell
xcell3 tap2     tap3 0 vbn vbp vdd 0 starved_cell
xcell4 tap3     tap4 0 vbn vbp vdd 0 starved_cell
xend   tap4     tail 0 vbn vbp vdd 0 starved_cell

* -----------------------------------------------------------------------------
* Tap loads
* -----------------------------------------------------------------------------
* samplers, clock held low as in the replica
xff_tap0 0 tap0 0 0 vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xff_tap1 0 tap1 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xff_tap2 0 tap2 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xff_tap3 0 tap3 0 0 vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
xff_tap4 0 tap4 0 0 vdd vdd q4 sky130_fd_sc_hd__dfxtp_1

* bare gates equal to the monitor buffer input
xgn_m_tap0 0   tap0 0   0   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap0 vdd tap0 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap1 0   tap1 0   0   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap1 vdd tap1 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap2 0   tap2 0   0   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap2 vdd tap2 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap3 0   tap3 0   0   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap3 vdd tap3 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap4 0   tap4 0   0   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap4 vdd tap4 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1

* tap wires
ctap0 tap0 0 2f
ctap1 tap1 0 2f
ctap2 tap2 0 2f
ctap3 tap3 0 2f
ctap4 tap4 0 2f
ctail tail 0 2f

.save v(vdd) v(drive_in) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(vbn) v(vbp)

.control
set num_threads=1

* -----------------------------------------------------------------------------
* VCTRL sweep
* -----------------------------------------------------------------------------
* The figures are taken at vctrl_lock, which each row sets per corner near
* the loop's lock point. The neighbours 50 mV either side are printed so a
* moved bias generator shows up as a centre point far from 125 ps. The
* centre runs last, so its measures are the ones left for the figures.
foreach offset -0.05 0.05 0
  let value = vctrl_lock + $offset
  alter vctrl_src dc = $&value
  tran 1p 4n
  let half = v(vdd)[0]/2

* a failed measure keeps its old value, so each starts from one that fails
  let d1 = 1
  let d2 = 1
  let d3 = 1
  let d4 = 1
  meas tran d1 trig v(tap0) val=$&half rise=1 targ v(tap1) val=$&half rise=1
  meas tran d2 trig v(tap1) val=$&half rise=1 targ v(tap2) val=$&half rise=1
  meas tran d3 trig v(tap2) val=$&half rise=1 targ v(tap3) val=$&half rise=1
  meas tran d4 trig v(tap3) val=$&half rise=1 targ v(tap4) val=$&half rise=1
  let rail_vbn   = v(vbn)[0]
  let rail_vbp   = v(vbp)[0]
  let ps1        = d1*1e12
  let ps2        = d2*1e12
  let ps3        = d3*1e12
  let ps4        = d4*1e12
  let segment_ps = ps1 + ps2 + ps3 + ps4
  echo sweep vctrl $&value stages_ps $&ps1 $&ps2 $&ps3 $&ps4 segment_ps $&segment_ps vbn $&rail_vbn vbp $&rail_vbp
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let stage_delay_ps_1 = ps1
let stage_delay_ps_2 = ps2
let stage_delay_ps_3 = ps3
let stage_delay_ps_4 = ps4
let segment_delay_ps = segment_ps
print stage_delay_ps_1 stage_delay_ps_2 stage_delay_ps_3 stage_delay_ps_4
print segment_delay_ps
.endc

.end
