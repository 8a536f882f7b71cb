* added jitter of the chain, from .noise with both pairs steered
* =============================================================================
* noise.sp  jitter estimate at code 64 from .noise and the edge slope
* =============================================================================
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the jitter is the noise referred to the converter input,
* taken with both pairs steered (the state at the output crossing), over the
* slope of that input at its crossing. The clock sources start high, so the
* operating point is that state.

.include ../circuits/pi_bias.sp
.include ../circuits/pi_dac_cell.sp
.include ../circuits/pi_dac.sp
.include ../circuits/pi_interp.sp
.include ../circuits/pi_core.sp
.include ../circuits/pi_d2s.sp
.include ../circuits/pi_buf.sp
.include th_load.sp
.include stimulus_noise.inc

vdd    vdd      0  {vdd}
iiref  0        iref_src  62.5u
riref  iref_src iref      50
vhold  hold_src 0         {vdd/2}
rhold  hold_src hold_in   50

xbias  vdd 0 iref vbn vbc                                    pi_bias
xcore  vdd 0 vbn vbc code0 code1 code2 code3 code4 code5 code6
+      cki_p cki_n ckq_p ckq_n out_p out_n                   pi_core
* converter input probe, the source that noise is referred to
vprobe d2s_in_p out_p  dc 0 ac 1
xd2s   vdd 0 d2s_in_p out_n d2s_out                          pi_d2s
xbuf   vdd 0 d2s_out ckout                                   pi_buf
xload  ckout hold_in 0                                       th_load

.control
noise v(d2s_out) vprobe dec 20 1meg 20g
setplot noise2
let input_rms = inoise_total
tran 1p 9.6n
let difference = v(out_p) - v(out_n)
meas tran slope deriv difference when difference=0 cross=last
let jitter_ps = 1e12 * noise2.input_rms / abs(slope)
print noise2.input_rms
print jitter_ps
.endc
