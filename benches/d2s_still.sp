* d2s_still: converter with still clocks, then clocks started
* =============================================================================
* d2s_still.sp  still-clock state and recovery of converter and buffers
* =============================================================================

.include d2s_load.inc

* -----------------------------------------------------------------------------
* Emulated load with the clocks held
* -----------------------------------------------------------------------------
* Both clocks sit in one polarity until tstart, so the whole 1 mA pulls in_p
* toward ground and the bleed lifts in_n to vdd. The bench current sources
* fold near their rails as in d2s_delay.

.param code   = 0
.param itail  = 1m
.param ibleed = 0.4m
.param period = 800p
.param tedge  = 30p
.param tstart = 4n
.param tstop  = 40n
.param wq     = {(code + 0.5)/128}
.param wi     = {1 - wq}

vsqi sqi 0 pulse(0 1 {tstart} {tedge} {tedge} {period/2-tedge} {period})
vsqq sqq 0 pulse(0 1 {tstart+200p} {tedge} {tedge} {period/2-tedge} {period})

bpairp in_p 0 i = {itail}*({wi}*(1 - v(sqi)) + {wq}*(1 - v(sqq)))*tanh(v(in_p)/0.02)
bpairn in_n 0 i = {itail}*({wi}*v(sqi) + {wq}*v(sqq))*tanh(v(in_n)/0.02)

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
let vmid = vdd/2
meas tran still_in_p  avg v(in_p)  from=$&still_from to=$&tstart
meas tran still_in_n  avg v(in_n)  from=$&still_from to=$&tstart
meas tran still_conv  avg i(vconv) from=$&still_from to=$&tstart
meas tran still_buf   avg i(vbuf)  from=$&still_from to=$&tstart
meas tran still_max   max v(ckout) from=0 to=$&tstart
meas tran still_min   min v(ckout) from=0 to=$&tstart
let still_diff_v  = still_in_p - still_in_n
let still_ua      = -(still_conv + still_buf)*1e6
let ckout_still_v = still_min
let ckout_still_pp = still_max - still_min
print still_diff_v still_ua ckout_still_v ckout_still_pp

* first sampling edge after the start, and its delay from the first input
* crossing against the delay once settled
let din = v(in_p) - v(in_n)
meas tran first_cross when din=0 rise=1 td=$&tstart
meas tran first_fall  when v(ckout)=$&vmid fall=1 td=$&first_cross
let last_from = tstop - 1.25*period
meas tran last_cross when din=0 rise=1 td=$&last_from
meas tran last_fall  when v(ckout)=$&vmid fall=1 td=$&last_cross
let first_edge_ns  = (first_fall - tstart)*1e9
let first_delay_ps = (first_fall - first_cross)*1e12
let last_delay_ps  = (last_fall - last_cross)*1e12
print first_edge_ns first_delay_ps last_delay_ps

linearize v(ckout)
let high = v(ckout) gt vdd/2
let samples  = floor(period/1p + 0.5)
let first    = floor(tstart/1p + 0.5)
let count    = floor((tstop - tstart)/period)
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
let a = first + (count - 2)*samples
let b = first + count*samples - 1
let duty_end_pct = 100*mean(high[a,b])
let duty_settle_ns = (last_bad + 1)*period*1e9
print duty_end_pct duty_settle_ns
.endc

.end
