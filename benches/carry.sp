* whole chain, codes around each binary carry
* =============================================================================
* carry.sp  whole chain, codes around each binary carry
* =============================================================================

.include chain.inc
.include stimulus_carry.inc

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
