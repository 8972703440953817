* bias bench: line delay against VCTRL through bias_gen
* =============================================================================
* bias.sp  line delay against VCTRL, bias rail time constants
* =============================================================================

.param period=4n edge=100p

* supplies, the bias generator on its own source
vdd      vdd      0 {vdd}
vdd_bias vdd_bias 0 {vdd}

* control voltage through a source impedance
vctrl_src vctrl_src 0 dc {vdd} ac 1
rctrl vctrl_src vctrl 1k

* launch from a clock driver
vlaunch_src launch_src 0 pulse(0 {vdd} 0.5n {edge} {edge} 40n 80n)
rlaunch launch_src launch_in 50
xlaunch launch_in 0 0 vdd vdd launch sky130_fd_sc_hd__clkbuf_8

* ---------------------------------------------------------------------------
* Bias generator and the two lines of one column
* ---------------------------------------------------------------------------
xbias vctrl vbn vbp vdd_bias 0 bias_gen

* measured line, reset and sampler clock held low
xline launch 0 0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32
+ mon_in mon_out 0 0 0 0 0 0 0 0 c0 c1 c2 c3 c4 c5 c6 c7
+ 0 par vbn vbp vdd 0 tdc_line

* The column's second line loads the rails with its starving gates and its
* decoupling. Its idle cells hold every starving device on with no drain
* voltage, which is the gate load of an idle line.
xcolumn0 0 column_out0 0 vbn vbp vdd 0 starved_cell
xcolumn1 0 column_out1 0 vbn vbp vdd 0 starved_cell
xcolumn2 0 column_out2 0 vbn vbp vdd 0 starved_cell
xcolumn3 0 column_out3 0 vbn vbp vdd 0 starved_cell
xcolumn4 0 column_out4 0 vbn vbp vdd 0 starved_cell
xcolumn5 0 column_out5 0 vbn vbp vdd 0 starved_cell
xcolumn6 0 column_out6 0 vbn vbp vdd 0 starved_cell
xcolumn7 0 column_out7 0 vbn vbp vdd 0 starved_cell
xcolumn8 0 column_out8 0 vbn vbp vdd 0 starved_cell
xcolumn9 0 column_out9 0 vbn vbp vdd 0 starved_cell
xcolumn10 0 column_out10 0 vbn vbp vdd 0 starved_cell
xcolumn11 0 column_out11 0 vbn vbp vdd 0 starved_cell
xcolumn12 0 column_out12 0 vbn vbp vdd 0 starved_cell
xcolumn13 0 column_out13 0 vbn vbp vdd 0 starved_cell
xcolumn14 0 column_out14 0 vbn vbp vdd 0 starved_cell
xcolumn15 0 column_out15 0 vbn vbp vdd 0 starved_cell
xcolumn16 0 column_out16 0 vbn vbp vdd 0 starved_cell
xcolumn17 0 column_out17 0 vbn vbp vdd 0 starved_cell
xcolumn18 0 column_out18 0 vbn vbp vdd 0 starved_cell
xcolumn19 0 column_out19 0 vbn vbp vdd 0 starved_cell
xcolumn20 0 column_out20 0 vbn vbp vdd 0 starved_cell
xcolumn21 0 column_out21 0 vbn vbp vdd 0 starved_cell
xcolumn22 0 column_out22 0 vbn vbp vdd 0 starved_cell
xcolumn23 0 column_out23 0 vbn vbp vdd 0 starved_cell
xcolumn24 0 column_out24 0 vbn vbp vdd 0 starved_cell
xcolumn25 0 column_out25 0 vbn vbp vdd 0 starved_cell
xcolumn26 0 column_out26 0 vbn vbp vdd 0 starved_cell
xcolumn27 0 column_out27 0 vbn vbp vdd 0 starved_cell
xcolumn28 0 column_out28 0 vbn vbp vdd 0 starved_cell
xcolumn29 0 column_out29 0 vbn vbp vdd 0 starved_cell
xcolumn30 0 column_out30 0 vbn vbp vdd 0 starved_cell
xcolumn31 0 column_out31 0 vbn vbp vdd 0 starved_cell
xcolumn32 0 column_out32 0 vbn vbp vdd 0 starved_cell
xcolumn33 0 column_out33 0 vbn vbp vdd 0 starved_cell
xcolumn34 0 column_out34 0 vbn vbp vdd 0 starved_cell
xcolumn35 0 column_out35 0 vbn vbp vdd 0 starved_cell
xcolumn36 0 column_out36 0 vbn vbp vdd 0 starved_cell
xcolumn37 0 column_out37 0 vbn vbp vdd 0 starved_cell
xcolumn_dec_n vbn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcolumn_dec_p vdd vbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.option klu bypass=1
.save v(xline.tap0) v(xline.tap32) v(vbn) v(vbp) v(vctrl) i(vdd_bias)

.control
set num_threads=1
op
let top = v(vctrl)
set vtop = $&top
let middle = top/2
set half = $&middle

* ---------------------------------------------------------------------------
* Delay sweep, lowest VCTRL first
* ---------------------------------------------------------------------------
set lock_vctrl = 0
set previous_value = 0
set previous_delay = 0
* The line at VCTRL = 0 and 0.5 V takes more than 18 ns at slow_cold, so the
* lowest points run for 38 ns, within the 40 ns launch pulse.
foreach value 0 0.5 0.7 0.8 0.9 1.0 1.1 1.2 1.4 1.6 $vtop
  alter vctrl_src dc = $value
  if $value < 0.75
    tran 10p 38n
  else
    if $value < 0.95
      tran 10p 13n
    else
      tran 10p 8n
    end
  end
  meas tran line_delay trig v(xline.tap0) val=$half rise=1 targ v(xline.tap32) val=$half rise=1
  let rail_vbn = v(vbn)[0]
  let rail_vbp = v(vbp)[0]
  echo sweep vctrl $value delay_ns $&line_delay vbn $&rail_vbn vbp $&rail_vbp
  if $value = 0
    set delay_min = $&line_delay
  end
  if $value = 1.6
    set delay_high = $&line_delay
  end
  if $previous_delay >= 4e-9
    if line_delay < 4e-9
      let crossing = $previous_value + ($previous_delay - 4e-9)/($previous_delay - line_delay)*($value - $previous_value)
      set lock_vctrl = $&crossing
    end
  end
  set previous_value = $value
  set previous_delay = $&line_delay
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let delay_max_bias_periods = $previous_delay/4e-9
let delay_min_bias_periods = $delay_min/4e-9
let top_slope_ps = ($delay_high - $previous_delay)/($vtop - 1.6)*0.1*1e12
let lock_vctrl = $lock_vctrl
print delay_max_bias_periods delay_min_bias_periods top_slope_ps lock_vctrl

* ---------------------------------------------------------------------------
* Rail time constants at the lock point
* ---------------------------------------------------------------------------
alter vctrl_src dc = $lock_vctrl
ac dec 40 100k 10G
let gain_vbn = mag(v(vbn))
let gain_vbp = mag(v(vbp))
let corner_vbn = gain_vbn[0]/sqrt(2)
let corner_vbp = gain_vbp[0]/sqrt(2)
meas ac f_vbn when gain_vbn=corner_vbn fall=1
meas ac f_vbp when gain_vbp=corner_vbp fall=1
let tau_vbn_ns = 1e9/(2*pi*f_vbn)
let tau_vbp_ns = 1e9/(2*pi*f_vbp)
print tau_vbn_ns tau_vbp_ns

* bias generator current at the lock point
op
let bias_current_ua = -i(vdd_bias)*1e6
print bias_current_ua
.endc

.end
