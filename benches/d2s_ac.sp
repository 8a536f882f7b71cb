* =============================================================================
* d2s_ac.sp  converter gain, pole, coupling and noise at its bias
* =============================================================================

.include ../circuits/pi_d2s.sp
.include ../circuits/pi_buf.sp
.include th_load.sp

* -----------------------------------------------------------------------------
* Drive and load
* -----------------------------------------------------------------------------
* The inputs sit at the balanced load level, vdd - 0.225 V, and carry half the
* differential test signal each, so this is the open chain at its
* self-biased operating point.

.param vcm = {vdd-0.225}

vconv vdd_conv 0 {vdd}
vbuf  vdd_buf  0 {vdd}

vtest test 0 dc 0 ac 1
einp in_p 0 vol='vcm+0.5*v(test)'
einn in_n 0 vol='vcm-0.5*v(test)'

xconv vdd_conv 0 in_p in_n d2s_out pi_d2s
xbuf  vdd_buf  0 d2s_out ckout pi_buf
xload ckout hold_in 0 th_load

vhold hold_src 0 {vdd/2}
rhold hold_src hold_in 50

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------

.control
op
let i_conv_ua = -i(vconv)*1e6
let v_pre     = v(xconv.opp)
let v_gate    = v(xconv.gp)
let v_stage1  = v(xconv.ap)
let v_stage2  = v(xconv.bp)
let v_out     = v(d2s_out)
print i_conv_ua v_pre v_gate v_stage1 v_stage2 v_out

ac dec 50 100k 50g
let vin   = v(in_p) - v(in_n)
let vgate = v(xconv.gp) - v(xconv.gn)
let chain = v(d2s_out)/vgate
let total = v(d2s_out)/vin
let vpre  = v(xconv.opp) - v(xconv.opn)
let couple = mag(vgate/vpre)
let out_db = vdb(d2s_out)
let gate_db = db(vgate)
let total_db = db(total)

* gain of the chain behind the coupling, at low frequency and at the clock
meas ac chain_lf find out_db at=1meg
meas ac gate_lf  find gate_db at=1meg
let gain_db = chain_lf - gate_lf
meas ac total_clk find total_db at=1.25g
let gain_clk_db = total_clk
print gain_db gain_clk_db

* equivalent pole: group delay of the chain near 1 MHz
let phase = cph(chain)
meas ac ph1 find phase at=1meg
meas ac ph2 find phase at=2meg
let pole_ps = -(ph2 - ph1)/(2*pi*1meg)*1e12
* the same around the clock, where the chain is already gain-bandwidth limited
meas ac ph3 find phase at=1.2g
meas ac ph4 find phase at=1.3g
let delay_clk_ps = -(ph4 - ph3)/(2*pi*100meg)*1e12
print pole_ps delay_clk_ps

* coupling high-pass, -3 dB of the gate over the preamp output
meas ac f_couple when couple=0.7071 rise=1
let tau_couple_ns = 1/(2*pi*f_couple)*1e9
print tau_couple_ns

* No noise figure: at the still bias the chain has 75 dB of gain below 100 MHz,
* so an integrated .noise here says nothing about the running crossing.
.endc

.end
