d2s_offset  systematic input offset of the converter
* =============================================================================
* d2s_offset.sp  converter trip point on the load common mode
* =============================================================================

.include ../circuits/pi_bias.sp
.include ../circuits/pi_core.sp
.include ../circuits/pi_d2s.sp

.param swing = 0.25

.options noinit

* -----------------------------------------------------------------------------
* Supply, reference and core
* -----------------------------------------------------------------------------
* The core sits in the crossing state of code 64, with the clocks held so
* that each pair steers half the DAC current to the opposite output. Its
* outputs set the input common mode at each corner, and nothing else.

vdd      vdd        0          {vdd}
iref     0          ref_source 62.5u
rref     ref_source iref       50

xbias    vdd 0 iref vbn vbc vbp vbd  pi_bias

vcki_p   cki_p   0  {vdd}
vcki_n   cki_n   0  {vdd - swing}
vckq_p   ckq_p   0  {vdd - swing}
vckq_n   ckq_n   0  {vdd}
vcode    high    0  {vdd}

xcore    vdd 0 vbn vbc vbp 0 0 0 0 0 0 high cki_p cki_n ckq_p ckq_n
+        out_p out_n  pi_core

* -----------------------------------------------------------------------------
* Converter
* -----------------------------------------------------------------------------
* Its inputs ride on the load common mode with the swept difference between
* them, so a trip at vdiff = 0 is no offset.

vsweep   sweep   0  dc 0
einp     in_p    0  vol='(v(out_p) + v(out_n))/2 + v(sweep)/2'
einn     in_n    0  vol='(v(out_p) + v(out_n))/2 - v(sweep)/2'

xd2s     vdd 0 vbd in_p in_n d2s_out  pi_d2s

.control
op
let mv = 1e3*(v(out_p) + v(out_n))/2
echo load_common_mv = $&mv

* -----------------------------------------------------------------------------
* Trip points
* -----------------------------------------------------------------------------
* The limiter is symmetric, so the zero of its last differential output is
* the systematic offset of the row. The output trip at vdd/2 also holds the
* mirror stage, whose 6 to 8 ratio and restore inverter are set for the duty
* cycle, and is printed beside it. A coarse sweep finds both, and a fine one
* of 2 uV reads them. A sweep that never crosses leaves its measure failed,
* and the run with it.
let half = v(vdd)/2
set level = $&half

dc vsweep -20m 20m 0.1m
let limiter = v(xd2s.o5p) - v(xd2s.o5n)
meas dc coarse_limiter when limiter=0 cross=1
meas dc coarse_output when v(d2s_out)=$level cross=1
let low = min(coarse_limiter, coarse_output) - 0.3m
let high = max(coarse_limiter, coarse_output) + 0.3m

dc vsweep $&low $&high 2u
let limiter = v(xd2s.o5p) - v(xd2s.o5n)
meas dc trip_limiter when limiter=0 cross=1
meas dc trip_output when v(d2s_out)=$level cross=1
let mv = 1e3*trip_limiter
echo d2s_offset_mv = $&mv
let mv = 1e3*trip_output
echo d2s_trip_mv = $&mv
.endc

.end
