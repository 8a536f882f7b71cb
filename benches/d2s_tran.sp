* =============================================================================
* d2s_tran.sp  converter and buffers on an emulated interpolator load
* =============================================================================

.include ../circuits/pi_d2s.sp
.include ../circuits/pi_buf.sp
.include th_load.sp

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
* Each side carries the two phase currents of a code (code 0 is the end-code
* triangle, code 64 the mid-code trapezoid). With still = 1 the whole tail sits
* on in_p until tstart, the static level after the clocks have been held.

.param code   = 0
.param still  = 1
.param itail  = 1m
.param period = 800p
.param tedge  = 30p
.param tstart = 20n
.param tstop  = 220n
.param iphase = {(127.5-code)/128*itail}
.param qphase = {(code+0.5)/128*itail}

* supplies, one each for load, converter and buffers
vload vdd_load 0 {vdd}
vconv vdd_conv 0 {vdd}
vbuf  vdd_buf  0 {vdd}

* interpolator load, the pi_interp sizes, 450 ohm and 8.4 pF a side
xrlp  vdd_load in_p 0 rsil     w=4u  l=257u
xrln  vdd_load in_n 0 rsil     w=4u  l=257u
xclp1 in_p 0          cap_cmim w=37u l=37u
xclp2 in_p 0          cap_cmim w=37u l=37u
xclp3 in_p 0          cap_cmim w=37u l=37u
xclp4 in_p 0          cap_cmim w=37u l=37u
xcln1 in_n 0          cap_cmim w=37u l=37u
xcln2 in_n 0          cap_cmim w=37u l=37u
xcln3 in_n 0          cap_cmim w=37u l=37u
xcln4 in_n 0          cap_cmim w=37u l=37u

* pair currents, in-phase and quadrature
iip in_p 0 pulse({iphase} 0 {tstart} {tedge} {tedge} {period/2-tedge} {period})
iin in_n 0 pulse(0 {iphase} {tstart} {tedge} {tedge} {period/2-tedge} {period})
iqp in_p 0 pulse({qphase} 0 {tstart+period/4} {tedge} {tedge} {period/2-tedge} {period})
iqn in_n 0 pulse(0 {qphase} {tstart+period/4} {tedge} {tedge} {period/2-tedge} {period})

* balanced start for quick runs (still = 0)
ibp in_p 0 pwl(0 {-(1-still)*itail/2} {tstart} {-(1-still)*itail/2} {tstart+tedge} 0)
ibn in_n 0 pwl(0 {(1-still)*itail/2}  {tstart} {(1-still)*itail/2}  {tstart+tedge} 0)

* -----------------------------------------------------------------------------
* Blocks and switch load
* -----------------------------------------------------------------------------

xconv vdd_conv 0 in_p in_n d2s_out pi_d2s
xbuf  vdd_buf  0 d2s_out ckout pi_buf
xload ckout hold_in 0 th_load

* switch input held mid-range through 50 ohm
vhold hold_src 0 {vdd/2}
rhold hold_src hold_in 50

.save v(in_p) v(in_n) v(ckout) i(vconv) i(vbuf)

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------

.csparam vdd    = {vdd}
.csparam period = {period}
.csparam tstart = {tstart}
.csparam tstop  = {tstop}

.control
tran 1p $&tstop

* still state, the second half of the time before the clocks start
let still_from = tstart/2
meas tran still_conv avg i(vconv) from=$&still_from to=$&tstart
meas tran still_buf  avg i(vbuf)  from=$&still_from to=$&tstart
meas tran still_ck   avg v(ckout) from=$&still_from to=$&tstart
meas tran still_max  max v(ckout) from=$&still_from to=$&tstart
meas tran still_min  min v(ckout) from=$&still_from to=$&tstart
let i_still_ua     = -(still_conv + still_buf)*1e6
let ckout_still_v  = still_ck
let ckout_still_pp = still_max - still_min
print i_still_ua ckout_still_v ckout_still_pp

* edges at the switch gate, last period
let v20 = 0.2*vdd
let v80 = 0.8*vdd
let vmid = 0.5*vdd
meas tran rise_lo when v(ckout)=v20 rise=last
meas tran rise_hi when v(ckout)=v80 rise=last
meas tran fall_hi when v(ckout)=v80 fall=last
meas tran fall_lo when v(ckout)=v20 fall=last
let rise_ps = (rise_hi - rise_lo)*1e12
let fall_ps = (fall_lo - fall_hi)*1e12
print rise_ps fall_ps

* delay from the falling input crossing to the falling sampling edge
let din = v(in_p) - v(in_n)
meas tran edge_fall when v(ckout)=vmid fall=last
let search_from = edge_fall - period
meas tran cross_fall when din=0 fall=1 td=$&search_from
let delay_ps = (edge_fall - cross_fall)*1e12
print delay_ps

* supply current over the last four periods
let window_from = tstop - 4*period
meas tran run_conv avg i(vconv) from=$&window_from to=$&tstop
meas tran run_buf  avg i(vbuf)  from=$&window_from to=$&tstop
let i_conv_ua = -run_conv*1e6
let i_buf_ua  = -run_buf*1e6
print i_conv_ua i_buf_ua

* duty cycle, per period on a 1 ps grid
linearize v(ckout)
let high = v(ckout) gt vdd/2
let samples = floor(period/1p + 0.5)
let first = floor(tstart/1p + 0.5)
let count = floor((tstop - tstart)/period)
let last_bad = -1
let k = 0
while k < count
  let a = first + k*samples
  let b = a + samples - 1
  let duty_k = mean(high[a,b])
  if duty_k < 0.47
    let last_bad = k
  end
  if duty_k > 0.53
    let last_bad = k
  end
  let k = k + 1
end
let a = first + (count - 4)*samples
let b = first + count*samples - 1
let duty_pct = 100*mean(high[a,b])
let settle_ns = (last_bad + 1)*period*1e9
print duty_pct settle_ns
.endc

.end
