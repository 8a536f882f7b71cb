* d2s_delay: code-dependent delay of the converter on an emulated load
* =============================================================================
* d2s_delay.sp  code-dependent delay of converter and buffers
* =============================================================================

.include d2s_load.inc

* more Newton iterations for the operating point near the crossing
.option itl1=1000 itl6=1000

* -----------------------------------------------------------------------------
* Code and timing
* -----------------------------------------------------------------------------

.param code    = 0
.param itail   = 1m
.param ibleed  = 0.4m
.param period  = 800p
.param tedge   = 30p
.param tstart  = 100p
.param periods = 12
.param tstop   = {tstart + periods*period + 100p}
.param wq      = {(code + 0.5)/128}
.param wi      = {1 - wq}
.param tau     = 3.8n
.param lead    = {tau*ln(2*(wi + wq*exp(200p/tau))/(1 + exp(-period/(2*tau))))}
.param tdi     = {tstart - lead + 400p - tedge/2}
.param tdq     = {tdi + 200p}

* -----------------------------------------------------------------------------
* Emulated interpolator load
* -----------------------------------------------------------------------------
* The load, bleed, converter and switch are in d2s_load.inc. Pair and DAC
* are bench current sources, folded near their rails as the bleed is.

* differential probe for the load time constant, idle in the transient
iprobe in_n in_p dc 0 ac 1

* Clock states, 1 with the pair steered to in_n. Both pairs start in that
* state at tstart, where the steady waveform of the code crosses zero on a
* load of time constant tau (lead is the time from the in-phase edge).
* The balancing current is 20 nA stronger on in_p, so the operating point
* lies just before the crossing. An exact balance leaves the converter and
* buffers at their trip points, where the operating point failed to converge
* at ss_cold. The 38 uV that the extra current leaves on the load is far
* below the resolution of the settle row.
vsqi sqi 0 pulse(1 0 {tdi} {tedge} {tedge} {period/2-tedge} {period})
vsqq sqq 0 pulse(1 0 {tdq} {tedge} {tedge} {period/2-tedge} {period})
vbal bal 0 pwl(0 1 {tstart-tedge/2} 1 {tstart+tedge/2} 0)

bpairp in_p 0 i = {itail}*({wi}*(1 - v(sqi)) + {wq}*(1 - v(sqq)) + 0.50002*v(bal))*tanh(v(in_p)/0.02)
bpairn in_n 0 i = {itail}*({wi}*v(sqi) + {wq}*v(sqq) - 0.5*v(bal))*tanh(v(in_n)/0.02)

.save v(in_p) v(in_n) v(ckout) v(d2s_out) i(vconv) i(vbuf)

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------

.csparam vdd     = {vdd}
.csparam period  = {period}
.csparam tstart  = {tstart}
.csparam tstop   = {tstop}
.csparam periods = {periods}

.control
* load time constant at this corner, for the balanced start of every code
op
ac lin 1 40meg 40meg
let zload = v(in_p) - v(in_n)
let tau_load = -imag(zload)/real(zload)/(2*pi*40e6)
let tau_ns = tau_load*1e9
print tau_ns
let tau_set = tau_load
alterparam tau = $&tau_set
setplot const

let codes = vector(1)
compose codes values 0 4 8 12 16 20 24 32 48 64 80 96 104 108 112 116 120 124 127
let ncodes = length(codes)
let delays = vector(ncodes)
let drift  = vector(ncodes)
let lsb    = 1.5625e-12
let vmid   = vdd/2

let j = 0
while j < ncodes
  let c = codes[j]
  alterparam code = $&c
  reset
  tran 1p $&tstop

  * delay from each rising crossing of the input to the falling edge
  let din = v(in_p) - v(in_n)
  let per = vector(periods)
  let k = 1
  while k < periods
    let from = tstart + (k - 0.25)*period
    meas tran tcross when din=0 rise=1 td=$&from
    meas tran tedge  when v(ckout)=$&vmid fall=1 td=$&tcross
    let per[k] = tedge - tcross
    let k = k + 1
  end

  * three blocks of two periods each
  let m1 = (per[periods-6] + per[periods-5])/2
  let m2 = (per[periods-4] + per[periods-3])/2
  let m3 = (per[periods-2] + per[periods-1])/2
  let delays[j] = m3

  * remaining error from the geometric decay of the block means
  let change1 = (m2 - m1)/lsb
  let change2 = (m3 - m2)/lsb
  let remainder = abs(change2)
  if abs(change1) > 0.005
    let ratio = change2/change1
    if ratio > 0
      if ratio < 0.95
        let remainder = abs(change2)*ratio/(1 - ratio)
      else
        let remainder = 20*abs(change2)
      end
    end
  end
  let drift[j] = abs(change2) + remainder
  let delay_ps = m3*1e12
  echo "code $&c"
  print delay_ps change1 change2 remainder
  let j = j + 1
end

* worst departure from the end-code delay
let reference = (delays[0] + delays[ncodes-1])/2
let code_delay_lsb = vecmax(abs(delays - reference))/lsb
let settle_lsb = vecmax(drift)
print code_delay_lsb settle_lsb

* edges, duty and input slope at the last code
let v20 = 0.2*vdd
let v80 = 0.8*vdd
let last_from = tstop - 2*period - 100p
meas tran rise_lo when v(ckout)=$&v20 rise=1 td=$&last_from
meas tran rise_hi when v(ckout)=$&v80 rise=1 td=$&rise_lo
meas tran fall_hi when v(ckout)=$&v80 fall=1 td=$&last_from
meas tran fall_lo when v(ckout)=$&v20 fall=1 td=$&fall_hi
meas tran up_at   when v(ckout)=$&vmid rise=1 td=$&last_from
meas tran down_at when v(ckout)=$&vmid fall=1 td=$&up_at
meas tran next_up when v(ckout)=$&vmid rise=1 td=$&down_at
let rise_ps  = (rise_hi - rise_lo)*1e12
let fall_ps  = (fall_lo - fall_hi)*1e12
let duty_pct = 100*(down_at - up_at)/(next_up - up_at)
let slope_from = tcross - 5p
let slope_to   = tcross + 5p
meas tran din_a find din at=$&slope_from
meas tran din_b find din at=$&slope_to
let slope_mv_ps = (din_b - din_a)/10*1000
print rise_ps fall_ps duty_pct slope_mv_ps

* supply current at the last code
let window_from = tstop - 4*period - 100p
let window_to   = tstop - 100p
meas tran run_conv avg i(vconv) from=$&window_from to=$&window_to
meas tran run_buf  avg i(vbuf)  from=$&window_from to=$&window_to
let i_conv_ua = -run_conv*1e6
let i_buf_ua  = -run_buf*1e6
print i_conv_ua i_buf_ua
.endc

.end
