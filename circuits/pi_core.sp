* =============================================================================
* pi_core.sp  current-steering DAC with the interpolator pairs
* =============================================================================

.subckt pi_core vdd vss vbn vbc vbp code0 code1 code2 code3 code4 code5 code6
+ cki_p cki_n ckq_p ckq_n out_p out_n

xdac     vdd vss vbn vbc code0 code1 code2 code3 code4 code5 code6
+        tail_i tail_q                                          pi_dac
xinterp  vdd vss vbp cki_p cki_n ckq_p ckq_n tail_i tail_q out_p out_n
+                                                               pi_interp

.ends pi_core
