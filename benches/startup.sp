* whole chain started from still clocks after a slow supply ramp
* =============================================================================
* startup.sp  start-up from the worst still state, code 0
* =============================================================================
* Both clocks sit in the same polarity. The ramp run brings the supply up
* with the clocks still and writes ramp.dat. The clocked run starts from the
* operating point of that still state, starts the clocks at 10 ns and writes
* wave.dat. phase.py checks that the two still states agree. The control
* block is in the stimulus file.

.include chain.inc
.include stimulus_startup.inc

vdd    vdd      0         PWL(0 {vdd * (1 - ramp_on)} {tramp} {vdd})
vhold  hold_src 0         PWL(0 {vdd/2 * (1 - ramp_on)} {tramp} {vdd/2})
* eight units with a 1 ns rise
iiref  0        iref_src  PWL(0 {62.5u * (1 - ramp_on)} 1n 62.5u)

* reltol is the configuration's, whose .option line comes first and wins
.options trtol = {trtol}
.tran {tstep_ps * 1e-12} {tstop_ps * 1e-12} 0 {tmax_ps * 1e-12}
.save v(ckout) v(vdd) v(cki_src_p) v(cki_src_n) i(vdd)
