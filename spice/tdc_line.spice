* =============================================================================
* tdc_line.spice  tapped starved line with samplers and clock spine
* =============================================================================
* The column line and the loop's replica are this one subcircuit. LAUNCH is
* the undelayed launch edge (the raw clock in the replica) and CLK the gated
* sampler clock. Wires carry no estimates here: their loads come from the
* extraction of the drawn line.

.subckt tdc_line LAUNCH RESET CLK
+ TAP_Q0 TAP_Q1 TAP_Q2 TAP_Q3 TAP_Q4 TAP_Q5 TAP_Q6 TAP_Q7 TAP_Q8 TAP_Q9 TAP_Q10
+ TAP_Q11 TAP_Q12 TAP_Q13 TAP_Q14 TAP_Q15 TAP_Q16 TAP_Q17 TAP_Q18 TAP_Q19 TAP_Q20
+ TAP_Q21 TAP_Q22 TAP_Q23 TAP_Q24 TAP_Q25 TAP_Q26 TAP_Q27 TAP_Q28 TAP_Q29 TAP_Q30
+ TAP_Q31 TAP_Q32 MON_IN MON_OUT
+ CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 CNT6 CNT7
+ CNT_Q0 CNT_Q1 CNT_Q2 CNT_Q3 CNT_Q4 CNT_Q5 CNT_Q6 CNT_Q7
+ PAR PAR_Q VBN VBP VDD VSS

* ---------------------------------------------------------------------------
* Pre-delay
* ---------------------------------------------------------------------------
* The pre-delay tracks the clock path: a copy of the loop's clock driver with
* that driver's load, then seven starved cells locked with the line. Seven,
* not four, because at ss 1.7 V the clock gate's enable setup, the gate and
* the spine buffer reach about 0.9 ns after LAUNCH, and tap 0 must trail the
* latest gated edge by the sampler offset plus 150 ps. The driver and cells
* are on RESET, so the line clears within the reset pulse however slowly the
* launch edge falls.
xpre_drv LAUNCH VSS VSS VDD VDD pre0 sky130_fd_sc_hd__clkbuf_8

* clock driver load, eight counter clock pins
xgn_cnt0 VSS pre0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_cnt0 VDD pre0 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_cnt1 VSS pre0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_cnt1 VDD pre0 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_cnt2 VSS pre0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_cnt2 VDD pre0 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_cnt3 VSS pre0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_cnt3 VDD pre0 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_cnt4 VSS pre0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_cnt4 VDD pre0 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_cnt5 VSS pre0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_cnt5 VDD pre0 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_cnt6 VSS pre0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_cnt6 VDD pre0 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_cnt7 VSS pre0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_cnt7 VDD pre0 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1

* clock gate pin at the column end of the route
xgn_gate_a VSS pre0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 mult=1 m=1
xgp_gate_a VDD pre0 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xgn_gate_b VSS pre0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_gate_b VDD pre0 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1

* route to the column, 30 fF less the first cell's input
xpre_route pre0 VSS sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3

* seven locked cells, each loaded as a tap
xpre1 pre0 pre1 RESET VBN VBP VDD VSS starved_cell
xpre2 pre1 pre2 RESET VBN VBP VDD VSS starved_cell
xpre3 pre2 pre3 RESET VBN VBP VDD VSS starved_cell
xpre4 pre3 pre4 RESET VBN VBP VDD VSS starved_cell
xpre5 pre4 pre5 RESET VBN VBP VDD VSS starved_cell
xpre6 pre5 pre6 RESET VBN VBP VDD VSS starved_cell
xpre7 pre6 pre7 RESET VBN VBP VDD VSS starved_cell

* sampler D and monitor loads
xgn_d_pre1 VSS pre1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_d_pre1 VDD pre1 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_pre1 VSS pre1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_pre1 VDD pre1 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_d_pre2 VSS pre2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_d_pre2 VDD pre2 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_pre2 VSS pre2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_pre2 VDD pre2 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_d_pre3 VSS pre3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_d_pre3 VDD pre3 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_pre3 VSS pre3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_pre3 VDD pre3 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_d_pre4 VSS pre4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_d_pre4 VDD pre4 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_pre4 VSS pre4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_pre4 VDD pre4 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_d_pre5 VSS pre5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_d_pre5 VDD pre5 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_pre5 VSS pre5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_pre5 VDD pre5 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_d_pre6 VSS pre6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_d_pre6 VDD pre6 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_pre6 VSS pre6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_pre6 VDD pre6 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_d_pre7 VSS pre7 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_d_pre7 VDD pre7 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_pre7 VSS pre7 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_pre7 VDD pre7 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------------------
* Delay line
* ---------------------------------------------------------------------------
* drive dummy, so tap 0 has the slew of every other tap
xdrive pre7 tap0 RESET VBN VBP VDD VSS starved_cell

* 32 delay cells
xcell1  tap0  tap1  RESET VBN VBP VDD VSS starved_cell
xcell2  tap1  tap2  RESET VBN VBP VDD VSS starved_cell
xcell3  tap2  tap3  RESET VBN VBP VDD VSS starved_cell
xcell4  tap3  tap4  RESET VBN VBP VDD VSS starved_cell
xcell5  tap4  tap5  RESET VBN VBP VDD VSS starved_cell
xcell6  tap5  tap6  RESET VBN VBP VDD VSS starved_cell
xcell7  tap6  tap7  RESET VBN VBP VDD VSS starved_cell
xcell8  tap7  tap8  RESET VBN VBP VDD VSS starved_cell
xcell9  tap8  tap9  RESET VBN VBP VDD VSS starved_cell
xcell10 tap9  tap10 RESET VBN VBP VDD VSS starved_cell
xcell11 tap10 tap11 RESET VBN VBP VDD VSS starved_cell
xcell12 tap11 tap12 RESET VBN VBP VDD VSS starved_cell
xcell13 tap12 tap13 RESET VBN VBP VDD VSS starved_cell
xcell14 tap13 tap14 RESET VBN VBP VDD VSS starved_cell
xcell15 tap14 tap15 RESET VBN VBP VDD VSS starved_cell
xcell16 tap15 tap16 RESET VBN VBP VDD VSS starved_cell
xcell17 tap16 tap17 RESET VBN VBP VDD VSS starved_cell
xcell18 tap17 tap18 RESET VBN VBP VDD VSS starved_cell
xcell19 tap18 tap19 RESET VBN VBP VDD VSS starved_cell
xcell20 tap19 tap20 RESET VBN VBP VDD VSS starved_cell
xcell21 tap20 tap21 RESET VBN VBP VDD VSS starved_cell
xcell22 tap21 tap22 RESET VBN VBP VDD VSS starved_cell
xcell23 tap22 tap23 RESET VBN VBP VDD VSS starved_cell
xcell24 tap23 tap24 RESET VBN VBP VDD VSS starved_cell
xcell25 tap24 tap25 RESET VBN VBP VDD VSS starved_cell
xcell26 tap25 tap26 RESET VBN VBP VDD VSS starved_cell
xcell27 tap26 tap27 RESET VBN VBP VDD VSS starved_cell
xcell28 tap27 tap28 RESET VBN VBP VDD VSS starved_cell
xcell29 tap28 tap29 RESET VBN VBP VDD VSS starved_cell
xcell30 tap29 tap30 RESET VBN VBP VDD VSS starved_cell
xcell31 tap30 tap31 RESET VBN VBP VDD VSS starved_cell
xcell32 tap31 tap32 RESET VBN VBP VDD VSS starved_cell

* end dummy, so tap 32 sees a cell input like every other tap
xend tap32 tail RESET VBN VBP VDD VSS starved_cell

* ---------------------------------------------------------------------------
* Tap samplers
* ---------------------------------------------------------------------------
xff_tap0  ck0 tap0  VSS VSS VDD VDD TAP_Q0  sky130_fd_sc_hd__dfxtp_1
xff_tap1  ck0 tap1  VSS VSS VDD VDD TAP_Q1  sky130_fd_sc_hd__dfxtp_1
xff_tap2  ck0 tap2  VSS VSS VDD VDD TAP_Q2  sky130_fd_sc_hd__dfxtp_1
xff_tap3  ck0 tap3  VSS VSS VDD VDD TAP_Q3  sky130_fd_sc_hd__dfxtp_1
xff_tap4  ck0 tap4  VSS VSS VDD VDD TAP_Q4  sky130_fd_sc_hd__dfxtp_1
xff_tap5  ck0 tap5  VSS VSS VDD VDD TAP_Q5  sky130_fd_sc_hd__dfxtp_1
xff_tap6  ck0 tap6  VSS VSS VDD VDD TAP_Q6  sky130_fd_sc_hd__dfxtp_1
xff_tap7  ck0 tap7  VSS VSS VDD VDD TAP_Q7  sky130_fd_sc_hd__dfxtp_1
xff_tap8  ck0 tap8  VSS VSS VDD VDD TAP_Q8  sky130_fd_sc_hd__dfxtp_1
xff_tap9  ck0 tap9  VSS VSS VDD VDD TAP_Q9  sky130_fd_sc_hd__dfxtp_1
xff_tap10 ck0 tap10 VSS VSS VDD VDD TAP_Q10 sky130_fd_sc_hd__dfxtp_1
xff_tap11 ck0 tap11 VSS VSS VDD VDD TAP_Q11 sky130_fd_sc_hd__dfxtp_1
xff_tap12 ck0 tap12 VSS VSS VDD VDD TAP_Q12 sky130_fd_sc_hd__dfxtp_1
xff_tap13 ck0 tap13 VSS VSS VDD VDD TAP_Q13 sky130_fd_sc_hd__dfxtp_1
xff_tap14 ck0 tap14 VSS VSS VDD VDD TAP_Q14 sky130_fd_sc_hd__dfxtp_1
xff_tap15 ck0 tap15 VSS VSS VDD VDD TAP_Q15 sky130_fd_sc_hd__dfxtp_1
xff_tap16 ck0 tap16 VSS VSS VDD VDD TAP_Q16 sky130_fd_sc_hd__dfxtp_1
xff_tap17 ck0 tap17 VSS VSS VDD VDD TAP_Q17 sky130_fd_sc_hd__dfxtp_1
xff_tap18 ck0 tap18 VSS VSS VDD VDD TAP_Q18 sky130_fd_sc_hd__dfxtp_1
xff_tap19 ck0 tap19 VSS VSS VDD VDD TAP_Q19 sky130_fd_sc_hd__dfxtp_1
xff_tap20 ck0 tap20 VSS VSS VDD VDD TAP_Q20 sky130_fd_sc_hd__dfxtp_1
xff_tap21 ck0 tap21 VSS VSS VDD VDD TAP_Q21 sky130_fd_sc_hd__dfxtp_1
xff_tap22 ck0 tap22 VSS VSS VDD VDD TAP_Q22 sky130_fd_sc_hd__dfxtp_1
xff_tap23 ck0 tap23 VSS VSS VDD VDD TAP_Q23 sky130_fd_sc_hd__dfxtp_1
xff_tap24 ck0 tap24 VSS VSS VDD VDD TAP_Q24 sky130_fd_sc_hd__dfxtp_1
xff_tap25 ck0 tap25 VSS VSS VDD VDD TAP_Q25 sky130_fd_sc_hd__dfxtp_1
xff_tap26 ck0 tap26 VSS VSS VDD VDD TAP_Q26 sky130_fd_sc_hd__dfxtp_1
xff_tap27 ck0 tap27 VSS VSS VDD VDD TAP_Q27 sky130_fd_sc_hd__dfxtp_1
xff_tap28 ck0 tap28 VSS VSS VDD VDD TAP_Q28 sky130_fd_sc_hd__dfxtp_1
xff_tap29 ck0 tap29 VSS VSS VDD VDD TAP_Q29 sky130_fd_sc_hd__dfxtp_1
xff_tap30 ck0 tap30 VSS VSS VDD VDD TAP_Q30 sky130_fd_sc_hd__dfxtp_1
xff_tap31 ck0 tap31 VSS VSS VDD VDD TAP_Q31 sky130_fd_sc_hd__dfxtp_1
xff_tap32 ck0 tap32 VSS VSS VDD VDD TAP_Q32 sky130_fd_sc_hd__dfxtp_1

* counter and launch-parity samplers, on the spine's arm before tap 0
xff_cnt0 ck0 CNT0 VSS VSS VDD VDD CNT_Q0 sky130_fd_sc_hd__dfxtp_1
xff_cnt1 ck0 CNT1 VSS VSS VDD VDD CNT_Q1 sky130_fd_sc_hd__dfxtp_1
xff_cnt2 ck0 CNT2 VSS VSS VDD VDD CNT_Q2 sky130_fd_sc_hd__dfxtp_1
xff_cnt3 ck0 CNT3 VSS VSS VDD VDD CNT_Q3 sky130_fd_sc_hd__dfxtp_1
xff_cnt4 ck0 CNT4 VSS VSS VDD VDD CNT_Q4 sky130_fd_sc_hd__dfxtp_1
xff_cnt5 ck0 CNT5 VSS VSS VDD VDD CNT_Q5 sky130_fd_sc_hd__dfxtp_1
xff_cnt6 ck0 CNT6 VSS VSS VDD VDD CNT_Q6 sky130_fd_sc_hd__dfxtp_1
xff_cnt7 ck0 CNT7 VSS VSS VDD VDD CNT_Q7 sky130_fd_sc_hd__dfxtp_1
xff_par  ck0 PAR  VSS VSS VDD VDD PAR_Q  sky130_fd_sc_hd__dfxtp_1

* ---------------------------------------------------------------------------
* Monitor buffers
* ---------------------------------------------------------------------------
xmon_in  tap0  VSS VSS VDD VDD MON_IN  sky130_fd_sc_hd__buf_2
xmon_out tap32 VSS VSS VDD VDD MON_OUT sky130_fd_sc_hd__buf_2

* Taps 1 to 31 carry bare gates sized as the monitor input, so every tap has
* the same load. Gates alone draw no crowbar current.
xgn_m_tap1 VSS tap1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap1 VDD tap1 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap2 VSS tap2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap2 VDD tap2 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap3 VSS tap3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap3 VDD tap3 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap4 VSS tap4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap4 VDD tap4 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap5 VSS tap5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap5 VDD tap5 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap6 VSS tap6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap6 VDD tap6 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap7 VSS tap7 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap7 VDD tap7 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap8 VSS tap8 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap8 VDD tap8 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap9 VSS tap9 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap9 VDD tap9 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap10 VSS tap10 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap10 VDD tap10 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap11 VSS tap11 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap11 VDD tap11 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap12 VSS tap12 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap12 VDD tap12 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap13 VSS tap13 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap13 VDD tap13 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap14 VSS tap14 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap14 VDD tap14 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap15 VSS tap15 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap15 VDD tap15 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap16 VSS tap16 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap16 VDD tap16 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap17 VSS tap17 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap17 VDD tap17 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap18 VSS tap18 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap18 VDD tap18 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap19 VSS tap19 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap19 VDD tap19 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap20 VSS tap20 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap20 VDD tap20 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap21 VSS tap21 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap21 VDD tap21 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap22 VSS tap22 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap22 VDD tap22 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap23 VSS tap23 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap23 VDD tap23 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap24 VSS tap24 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap24 VDD tap24 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap25 VSS tap25 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap25 VDD tap25 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap26 VSS tap26 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap26 VDD tap26 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap27 VSS tap27 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap27 VDD tap27 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap28 VSS tap28 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap28 VDD tap28 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap29 VSS tap29 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap29 VDD tap29 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap30 VSS tap30 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap30 VDD tap30 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1
xgn_m_tap31 VSS tap31 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xgp_m_tap31 VDD tap31 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------------------
* Clock spine
* ---------------------------------------------------------------------------
* One clkbuf_8 at the centre feeds two arms of 21 clock pins each, at the
* drawn sampler pitch of 12.68 um. The spine is one net, named ck0 because
* the benches probe the tap 0 clock pin by that name; its arms' resistance
* and capacitance come from extraction.
xspine CLK VSS VSS VDD VDD ck0 sky130_fd_sc_hd__clkbuf_8

* ---------------------------------------------------------------------------
* Bias decoupling
* ---------------------------------------------------------------------------
* small MIM caps hold the rails against the kick of 34 switching cells
xdec_n VBN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdec_p VDD VBP sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends tdc_line
