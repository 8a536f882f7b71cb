* whole chain, codes 0 to 127 in steps of 16
* =============================================================================
* whole.sp  whole chain, codes 0 to 127 in steps of 16
* =============================================================================
* Each code runs from its own operating point. The stimulus file holds the
* clocks, the code pins and the control block that steps through the codes.

.include chain.inc
.include stimulus_whole.inc

vdd    vdd      0  {vdd}
vhold  hold_src 0  {vdd/2}
* eight units, present at the operating point
iiref  0  iref_src  62.5u

* reltol is the configuration's, whose .option line comes first and wins
.options trtol = {trtol}
.tran {tstep_ps * 1e-12} {(start_ps + periods * period_ps) * 1e-12} 0 {tmax_ps * 1e-12}
