* =============================================================================
* tdc_column.spice  one TDC column: front end, control and line
* =============================================================================
* The front end has its own supply pin, VDD_FE, for the power share.

.subckt tdc_column ANODE CK RST_N VBN VBP
+ CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 CNT6 CNT7
+ TAP_Q0 TAP_Q1 TAP_Q2 TAP_Q3 TAP_Q4 TAP_Q5 TAP_Q6 TAP_Q7 TAP_Q8 TAP_Q9 TAP_Q10
+ TAP_Q11 TAP_Q12 TAP_Q13 TAP_Q14 TAP_Q15 TAP_Q16 TAP_Q17 TAP_Q18 TAP_Q19 TAP_Q20
+ TAP_Q21 TAP_Q22 TAP_Q23 TAP_Q24 TAP_Q25 TAP_Q26 TAP_Q27 TAP_Q28 TAP_Q29 TAP_Q30
+ TAP_Q31 TAP_Q32
+ CNT_Q0 CNT_Q1 CNT_Q2 CNT_Q3 CNT_Q4 CNT_Q5 CNT_Q6 CNT_Q7 PAR_Q
+ VDD_COL VDD_FE VSS

* ---------------------------------------------------------------------------
* Front end
* ---------------------------------------------------------------------------
xfront ANODE stop VDD_FE VSS spad_frontend

* ---------------------------------------------------------------------------
* Launch, clock gate, reset pulse
* ---------------------------------------------------------------------------
xctrl stop CK RST_N TAP_Q0 launch gclk reset par VDD_COL VSS column_ctrl

* ---------------------------------------------------------------------------
* Column line
* ---------------------------------------------------------------------------
xline launch reset gclk
+ TAP_Q0 TAP_Q1 TAP_Q2 TAP_Q3 TAP_Q4 TAP_Q5 TAP_Q6 TAP_Q7 TAP_Q8 TAP_Q9 TAP_Q10
+ TAP_Q11 TAP_Q12 TAP_Q13 TAP_Q14 TAP_Q15 TAP_Q16 TAP_Q17 TAP_Q18 TAP_Q19 TAP_Q20
+ TAP_Q21 TAP_Q22 TAP_Q23 TAP_Q24 TAP_Q25 TAP_Q26 TAP_Q27 TAP_Q28 TAP_Q29 TAP_Q30
+ TAP_Q31 TAP_Q32 mon_in mon_out
+ CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 CNT6 CNT7
+ CNT_Q0 CNT_Q1 CNT_Q2 CNT_Q3 CNT_Q4 CNT_Q5 CNT_Q6 CNT_Q7
+ par PAR_Q VBN VBP VDD_COL VSS tdc_line

* wire estimates inside the column
cw_stop stop VSS 3f
cw_launch launch VSS 3f
cw_gclk gclk VSS 5f
cw_reset reset VSS 20f

.ends tdc_column
