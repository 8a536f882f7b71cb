* whole chain, codes around each binary carry
* =============================================================================
* carry.sp  whole chain, codes around each binary carry
* =============================================================================
* Each code runs from its own operating point. The stimulus file holds the
* clocks, the code pins and the control block that steps through the codes.

.include chain.inc
.include stimulus_carry.inc

vdd    vdd      0  {vdd}
vhold  hold_src 0  {vdd/2}
* eight units, present at the operating point
iiref  0  iref_src  62.5u

* reltol is the configuration's, whose .option line comes first and wins
.options trtol = {trtol}
.tran {tstep_ps * 1e-12} {(start_ps + periods * period_ps) * 1e-12} 0 {tmax_ps * 1e-12}
