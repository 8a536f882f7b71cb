* whole chain at codes 0, 64 and 127, for the step accuracy
* =============================================================================
* accuracy.sp  whole chain at three codes, for the step accuracy
* =============================================================================
* Each code runs a first pass and a reading pass, each from its own operating
* point, and code 64 three sensitivity runs. The stimulus file holds the
* clocks, the code pins and the control block that steps through the codes.

.include chain.inc
.include stimulus_accuracy.inc

vdd    vdd      0  {vdd}
vhold  hold_src 0  {vdd/2}
* eight units, present at the operating point
iiref  0  iref_src  62.5u

* sensitivity currents into the bias nodes, zero but in the sensitivity runs
isens_vbn  0  xdut.vbn  dc {sens_vbn}
isens_vbp  0  xdut.vbp  dc {sens_vbp}
isens_vbd  0  xdut.vbd  dc {sens_vbd}

* the floating hold node starts at the level that the switch samples
.ic v(xload.hold) = {vdd/2}

* reltol is the configuration's, whose .option line comes first and wins
.options trtol = {trtol}
.tran {tstep_ps * 1e-12} {(start_ps + periods * period_ps) * 1e-12} 0 {tmax_ps * 1e-12}
