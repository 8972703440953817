* =============================================================================
* tdc_top.spice  loop and one column with their wiring
* =============================================================================
* The routes from the loop to the column are wire estimates for about 150 um
* of met2: 0.2 fF/um and 0.125 ohm/square at 0.14 um width.

.subckt tdc_top CLK LOOP_RST_N RST_N ANODE
+ TAP_Q0 TAP_Q1 TAP_Q2 TAP_Q3 TAP_Q4 TAP_Q5 TAP_Q6 TAP_Q7 TAP_Q8 TAP_Q9 TAP_Q10
+ TAP_Q11 TAP_Q12 TAP_Q13 TAP_Q14 TAP_Q15 TAP_Q16 TAP_Q17 TAP_Q18 TAP_Q19 TAP_Q20
+ TAP_Q21 TAP_Q22 TAP_Q23 TAP_Q24 TAP_Q25 TAP_Q26 TAP_Q27 TAP_Q28 TAP_Q29 TAP_Q30
+ TAP_Q31 TAP_Q32
+ CNT_Q0 CNT_Q1 CNT_Q2 CNT_Q3 CNT_Q4 CNT_Q5 CNT_Q6 CNT_Q7 PAR_Q
+ VDD_LOOP VDD_CLK VDD_COL VDD_FE VSS

xloop CLK LOOP_RST_N RST_N ck_loop vbn_loop vbp_loop
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 VDD_LOOP VDD_CLK VSS tdc_loop

* ---------------------------------------------------------------------------
* Routes from loop to column
* ---------------------------------------------------------------------------
rw_vbn vbn_loop vbn 130
rw_vbp vbp_loop vbp 130
rw_ck  ck_loop  ck  130
cw_vbn vbn VSS 30f
cw_vbp vbp VSS 30f
cw_ck  ck  VSS 30f
cw_cnt0 cnt0 VSS 30f
cw_cnt1 cnt1 VSS 30f
cw_cnt2 cnt2 VSS 30f
cw_cnt3 cnt3 VSS 30f
cw_cnt4 cnt4 VSS 30f
cw_cnt5 cnt5 VSS 30f
cw_cnt6 cnt6 VSS 30f
cw_cnt7 cnt7 VSS 30f

xcolumn ANODE ck RST_N vbn vbp cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7
+ TAP_Q0 TAP_Q1 TAP_Q2 TAP_Q3 TAP_Q4 TAP_Q5 TAP_Q6 TAP_Q7 TAP_Q8 TAP_Q9 TAP_Q10
+ TAP_Q11 TAP_Q12 TAP_Q13 TAP_Q14 TAP_Q15 TAP_Q16 TAP_Q17 TAP_Q18 TAP_Q19 TAP_Q20
+ TAP_Q21 TAP_Q22 TAP_Q23 TAP_Q24 TAP_Q25 TAP_Q26 TAP_Q27 TAP_Q28 TAP_Q29 TAP_Q30
+ TAP_Q31 TAP_Q32
+ CNT_Q0 CNT_Q1 CNT_Q2 CNT_Q3 CNT_Q4 CNT_Q5 CNT_Q6 CNT_Q7 PAR_Q
+ VDD_COL VDD_FE VSS tdc_column

.ends tdc_top
