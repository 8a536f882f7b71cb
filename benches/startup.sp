* whole chain started from still clocks after a slow supply ramp
* =============================================================================
* startup.sp  start-up from the worst still state, code 0
* =============================================================================
* Both clocks sit in the same polarity through the supply ramp, and start
* toggling at tclock. phase.py takes the still state from the 30 ns before it.

.include chain.inc
.include stimulus_startup.inc

vdd    vdd      0  PWL(0 0 {tramp} {vdd})
vhold  hold_src 0  PWL(0 0 {tramp} {vdd/2})
* eight units with a 1 ns rise
iiref  0        iref_src  PWL(0 0 1n 62.5u)

* reltol is the configuration's, whose .option line comes first and wins
.options trtol = {trtol}
.tran {tstep_ps * 1e-12} {tstop} 0 {tmax_ps * 1e-12}
.save v(ckout) v(cki_src_p) v(cki_src_n) i(vdd)

.control
set wr_singlescale
set wr_vecnames
run
rusage trantime
wrdata wave.dat v(ckout) v(cki_src_p) v(cki_src_n) i(vdd)
.endc
