* d2s_ac: converter operating point, gain and noise at its crossing
* =============================================================================
* d2s_ac.sp  converter bias, gain and noise at the crossing
* =============================================================================

.include ../circuits/pi_bias.sp
.include ../circuits/pi_d2s.sp
.include ../circuits/pi_buf.sp
.include th_load.sp

* -----------------------------------------------------------------------------
* Common mode from an emulated load
* -----------------------------------------------------------------------------
* One side of the load at its balanced current (0.5 mA of pair current, 0.4 mA
* of bleed) sets the input common mode at each corner. The differential test
* signal rides on it, so the first stage sits exactly balanced.

.param itail  = 1m
.param ibleed = 0.4m

vload vdd_load 0 {vdd}
vconv vdd_conv 0 {vdd}
vbuf  vdd_buf  0 {vdd}
vbias vdd_bias 0 {vdd}

xrlc  vdd_load cm 0 rsil w=2u l=540u
ibcm  vdd_load cm {ibleed}
ipcm  cm       0  {itail/2}

vtest test 0 dc 0 ac 1
einp  in_p 0 vol='v(cm) + 0.5*v(test)'
einn  in_n 0 vol='v(cm) - 0.5*v(test)'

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

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------

.control
op
let i_conv_ua  = -i(vconv)*1e6
let v_in_cm    = v(cm)
let v_tail1    = v(xconv.tail1)
let v_out1     = v(xconv.o1p)
let v_tail2    = v(xconv.tail2)
let v_out2     = v(xconv.o2p)
let v_tail3    = v(xconv.tail3)
let v_out3     = v(xconv.o3p)
let v_tail_out = v(xconv.tail6)
let v_mirror   = v(xconv.mirror)
let v_out      = v(d2s_out)
let v_ref      = v(xconv.nref)
print i_conv_ua v_in_cm v_ref v_tail1 v_out1 v_tail2 v_out2 v_tail3 v_out3 v_tail_out v_mirror v_out
let v_diff3 = v(xconv.o3p) - v(xconv.o3n)

ac dec 40 10meg 100g
let vin   = v(in_p) - v(in_n)
let gain1 = mag((v(xconv.o1p) - v(xconv.o1n))/vin)
let gain2 = mag((v(xconv.o2p) - v(xconv.o2n))/vin)
let gain3 = mag((v(xconv.o3p) - v(xconv.o3n))/vin)
meas ac gain1_dc find gain1 at=10meg
meas ac gain2_dc find gain2 at=10meg
meas ac gain3_dc find gain3 at=10meg
let g1_3db = gain1_dc/sqrt(2)
let g3_3db = gain3_dc/sqrt(2)
meas ac f3db_1 when gain1=g1_3db fall=1
meas ac f3db_3 when gain3=g3_3db fall=1
let phase3 = cph((v(xconv.o3p) - v(xconv.o3n))/vin)
meas ac ph_a find phase3 at=10meg
meas ac ph_b find phase3 at=1g
let delay3_ps = -(ph_b - ph_a)/(2*pi*(1g - 10meg))*1e12
let f3db_1_ghz = f3db_1/1e9
let f3db_3_ghz = f3db_3/1e9
print gain1_dc gain2_dc gain3_dc f3db_1_ghz f3db_3_ghz delay3_ps
let gain_lf = gain3_dc

* input offset, the stage 3 output at zero input over the low-frequency gain
let vos_mv = op1.v_diff3/gain3_dc*1e3
print vos_mv

* input-referred noise of the limiter, from its output over 10 MHz to 100 GHz
noise v(xconv.o3p, xconv.o3n) vtest dec 20 10meg 100g
setplot noise2
let vn_out_uv = onoise_total*1e6
let vn_in_uv  = onoise_total/ac1.gain_lf*1e6
print vn_out_uv vn_in_uv
.endc

.end
