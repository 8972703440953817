* pump.sp  detector and pump charge balance against FB offset
* =============================================================================

.param period=4n offset=0 vhold=0.9

* Supplies
Vsupply  vdd   0  {vdd}
Vrst     rstn  0  pwl(0 0 0.9n 0 1n {vdd})

* -----------------------------------------------------------------------------
* Reference and feedback edges
* -----------------------------------------------------------------------------
* Each input comes through an inv_1 loaded to the replica tap slew, so the
* detector sees the edge shape it sees in the loop. The loop's monitor taps
* rise in 60 to 80 ps (10 to 90 %), and 3 fF gives 110 ps at slow. A 25 fF
* load gave 530 ps edges, which multiplied the input inverters' mismatch.
Vref  ref_src  0  pulse({vdd} 0 2n 50p 50p {period/2-50p} {period})
Vfb   fb_src   0  pulse({vdd} 0 {2n+offset} 50p 50p {period/2-50p} {period})
xdref ref_src 0 0 vdd vdd ref      sky130_fd_sc_hd__inv_1
xdfb  fb_src  0 0 vdd vdd fb       sky130_fd_sc_hd__inv_1
Cref  ref  0  3f
Cfb   fb   0  3f

* -----------------------------------------------------------------------------
* Detector, pump and buffer
* -----------------------------------------------------------------------------
xpfd  ref fb rstn up upb dn dnb vdd 0                   pfd
xcp   up upb dn dnb vdd vctrl dump ibuf vdd 0           charge_pump
xbuf  vctrl dump dump ibuf vdd 0                        cp_buffer
Cwire dump 0 50f

* VCTRL held by a 1 nF capacitor; Rhold sets its operating point only
Rhold   vset   vctrl  1Meg
Vset    vset   0      {vhold}
Vsense  vctrl  vcap   0
Chold   vcap   0      1n

* -----------------------------------------------------------------------------
* Static copy for IUP - IDN
* -----------------------------------------------------------------------------
xcps    vdd 0 vdd 0 vdd vstat dstat vdd vdd 0           charge_pump
Vmatch  vset   vstat  0
Vdstat  dstat  0      {vhold}

.save v(vdd) v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(vctrl) v(dump)
.save i(vsense) i(vmatch)
.save @m.xcp.xmsu.msky130_fd_pr__pfet_01v8[id]
.save @m.xcp.xmsd.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
option bypass=1

* Pulses start on the fourth REF edge (14 ns). The window holds the sixth
* and seventh, when the dump and source nodes have settled within 1 %.
let t_start = 21n
let t_stop  = 29n
let cycles  = 2
let olist   = (vector(2)*2 - 1)*16e-12
let no      = length(olist)
let vnow    = 0.1
let worst   = 0

foreach tag 0v5 0v9 1v3
  let vnow = vnow + 0.4
  alterparam vhold = $&vnow
  let qlist   = vector(no)
  let up_sum  = 0
  let dn_sum  = 0
  let wup_sum = 0
  let wdn_sum = 0
  let io = 0
  while io < no
    let onow = olist[io]
    alterparam offset = $&onow
    reset
    tran 2p 29n
    let vdd_half = v(vdd)[0]/2

* a failed measure keeps its old value, so each starts from a value that fails
    let q_net = 1
    meas tran q_net integ i(vsense) from=$&t_start to=$&t_stop
    let qlist[io] = q_net/cycles

    let q_up  = 1
    let q_dn  = 1
    let w_up  = 1
    let w_dn  = 1
    meas tran q_up integ @m.xcp.xmsu.msky130_fd_pr__pfet_01v8[id] from=$&t_start to=$&t_stop
    meas tran q_dn integ @m.xcp.xmsd.msky130_fd_pr__nfet_01v8[id] from=$&t_start to=$&t_stop
    meas tran w_up trig v(upb) val=$&vdd_half fall=last targ v(upb) val=$&vdd_half rise=last
    meas tran w_dn trig v(dn) val=$&vdd_half rise=last targ v(dn) val=$&vdd_half fall=last
    let up_sum = up_sum + q_up/cycles/no
    let dn_sum = dn_sum + q_dn/cycles/no
    let wup_sum = wup_sum + w_up/no
    let wdn_sum = wdn_sum + w_dn/no
    let i_mis = 1
    meas tran i_mis find i(vmatch) at=2n
    let io = io + 1
  end

* least-squares line through the charge against the offset
  let om    = mean(olist)
  let qm    = mean(qlist)
  let slope = mean((olist - om)*(qlist - qm))/mean((olist - om)*(olist - om))
  let zero_ps   = (om - qm/slope)*1e12
  let slope_ua  = slope*1e6
  let q_zero_fc = qm*1e15
  let up_charge_fc = up_sum*1e15
  let dn_charge_fc = dn_sum*1e15
  let up_width_ps  = wup_sum*1e12
  let dn_width_ps  = wdn_sum*1e12
  let iup_minus_idn_na = -i_mis*1e9
  echo "up_charge_fc_$tag = $&up_charge_fc"
  echo "dn_charge_fc_$tag = $&dn_charge_fc"
  echo "net_charge_fc_$tag = $&q_zero_fc"
  echo "up_width_ps_$tag = $&up_width_ps"
  echo "dn_width_ps_$tag = $&dn_width_ps"
  echo "iup_minus_idn_na_$tag = $&iup_minus_idn_na"
  echo "charge_slope_ua_$tag = $&slope_ua"
  echo "zero_charge_offset_ps_$tag = $&zero_ps"
  if abs(zero_ps) > worst
    let worst = abs(zero_ps)
  end
end

echo "zero_charge_offset_worst_ps = $&worst"
.endc

.end
