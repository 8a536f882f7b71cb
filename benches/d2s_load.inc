* =============================================================================
* d2s_load.inc  emulated interpolator load with converter, buffers and switch
* =============================================================================
* rsil of about 1.9 kohm and cap_cmim of about 1.8 pF a side, which the
* converter input raises to about 2 pF. The bleed is a bench current source,
* folded by tanh over 20 mV near its rail, as the real device leaves
* saturation there. The deck adds the pair currents into in_p and in_n and
* sets ibleed. pi_bias runs from its own supply and gives the converter its
* tail reference (vbd).

.include ../circuits/pi_bias.sp
.include ../circuits/pi_d2s.sp
.include ../circuits/pi_buf.sp
.include th_load.sp

vload vdd_load 0 {vdd}
vconv vdd_conv 0 {vdd}
vbuf  vdd_buf  0 {vdd}
vbias vdd_bias 0 {vdd}

xrlp vdd_load in_p 0 rsil     w=2u  l=540u
xrln vdd_load in_n 0 rsil     w=2u  l=540u
xclp in_p     0      cap_cmim w=35u l=35u
xcln in_n     0      cap_cmim w=35u l=35u

bbleedp vdd_load in_p i = {ibleed}*tanh((v(vdd_load) - v(in_p))/0.02)
bbleedn vdd_load in_n i = {ibleed}*tanh((v(vdd_load) - v(in_n))/0.02)

* -----------------------------------------------------------------------------
* Bias, converter, buffers and switch
* -----------------------------------------------------------------------------

iiref 0        iref_src 62.5u
riref iref_src iref     50
xbias vdd_bias 0 iref vbn vbc vbp vbd pi_bias

xconv vdd_conv 0 vbd in_p in_n d2s_out pi_d2s
xbuf  vdd_buf  0 d2s_out ckout pi_buf
xload ckout hold_in 0 th_load

vhold hold_src 0 {vdd/2}
rhold hold_src hold_in 50
