* whole chain, codes 0 to 127 in steps of 16
* =============================================================================
* whole.sp  whole chain, codes 0 to 127 in steps of 16
* =============================================================================

.include chain.inc
.include stimulus_whole.inc

vdd    vdd      0  {vdd}
vhold  hold_src 0  {vdd/2}
* eight units, present at the operating point
iiref  0  iref_src  62.5u

.save v(ckout) v(cki_src_p) v(cki_src_n) i(vdd)
.tran 1p {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.dat v(ckout) v(cki_src_p) v(cki_src_n) i(vdd)
.endc
