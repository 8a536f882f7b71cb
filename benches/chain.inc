* =============================================================================
* chain.inc  whole chain with its bench sources and switch load
* =============================================================================

.include ../circuits/pi_bias.sp
.include ../circuits/pi_core.sp
.include ../circuits/pi_d2s.sp
.include ../circuits/pi_buf.sp
.include ../circuits/pi_top.sp
.include th_load.sp

* reference current through 50 ohm, its source in each deck
riref  iref_src iref      50

* switch input held mid-range
rhold  hold_src hold_in   50

xdut   vdd 0 iref cki_p cki_n ckq_p ckq_n
+      code0 code1 code2 code3 code4 code5 code6 ckout  pi_top
xload  ckout hold_in 0                                  th_load
