noise  added jitter of the chain at its crossing state
* =============================================================================
* noise.sp  jitter estimate from .noise and the edge slope
* =============================================================================
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the jitter is an estimate: the noise of the last linear
* stage of the converter at the crossing state, over the slope of the same
* node at a crossing of the running clocks.
*
* The crossing state has both pairs steered and the converter balanced. At
* code 64 the two tails differ by one unit, so cki is held fully steered and
* ckq is held a little short of it (trim), found by bisection until the load
* difference is under 20 uV. The node names of the converter's last limiter
* stage (o5p, o5n) follow circuits/pi_d2s.sp.

.include chain.inc

.param swing = 0.25
.param trim  = 0
.param run   = 0

* the balanced chain sits at its trip point, which needs more Newton steps
.option itl1=1000 itl6=1000

vdd    vdd      0  {vdd}
vhold  hold_src 0  {vdd/2}
iiref  0        iref_src  62.5u

* -----------------------------------------------------------------------------
* Clocks
* -----------------------------------------------------------------------------
* Each leg is a held level (run = 0) or a 1.25 GHz clock with 40 ps 20-80%
* edges (run = 1), from vdd through 50 ohm. The held state, cki high and
* ckq low, is one of the two quarters of the period in which the pairs point
* to opposite outputs. With run = 1 the clocks leave it 100 ps after the
* rising crossing of ckq, which lags cki by 200 ps.

vcki_p  cki_src_p  vdd  ac 1 pulse(0 {-swing*run} 266.7p 66.7p 66.7p 333.3p 800p)
vcki_n  cki_src_n  vdd  pulse({-swing} {-swing*(1-run)} 266.7p 66.7p 66.7p 333.3p 800p)
vckq_p  ckq_src_p  vdd  pulse({trim*(1-run) - swing} {(trim - swing)*(1-run)} 66.7p 66.7p 66.7p 333.3p 800p)
vckq_n  ckq_src_n  vdd  pulse({-trim*(1-run)} {-swing*run - trim*(1-run)} 66.7p 66.7p 66.7p 333.3p 800p)
rcki_p  cki_src_p  cki_p  50
rcki_n  cki_src_n  cki_n  50
rckq_p  ckq_src_p  ckq_p  50
rckq_n  ckq_src_n  ckq_n  50

* code 64 at rail levels through 50 ohm
vcode0  code0_src 0 0
vcode1  code1_src 0 0
vcode2  code2_src 0 0
vcode3  code3_src 0 0
vcode4  code4_src 0 0
vcode5  code5_src 0 0
vcode6  code6_src 0 {vdd}
rcode0  code0_src code0 50
rcode1  code1_src code1 50
rcode2  code2_src code2 50
rcode3  code3_src code3 50
rcode4  code4_src code4 50
rcode5  code5_src code5 50
rcode6  code6_src code6 50

.control
* -----------------------------------------------------------------------------
* Balance
* -----------------------------------------------------------------------------
* Shell variables carry the bounds, because every op starts a new plot.
set low = 0
set high = 0.125
repeat 24
  let middle = ($low + $high)/2
  set trim_v = "$&middle"
  alterparam trim = $trim_v
  reset
  op
  let difference = v(xdut.out_p) - v(xdut.out_n)
  if difference > 0
    set high = "$trim_v"
  else
    set low = "$trim_v"
  end
end
echo balance: trim $trim_v V, load difference $&difference V
if abs(difference) > 20u
  echo noise: the loads could not be balanced
  quit 1
end

* -----------------------------------------------------------------------------
* Noise at the crossing state
* -----------------------------------------------------------------------------
noise v(xdut.xd2s.o5p, xdut.xd2s.o5n) vcki_p dec 20 1meg 50g
set output_rms = "$&onoise_total"
echo stage noise: $output_rms V rms

* -----------------------------------------------------------------------------
* Slope of the same node at a crossing
* -----------------------------------------------------------------------------
alterparam run = 1
reset
tran 10p 8.8n 0 1p
let stage = v(xdut.xd2s.o5p) - v(xdut.xd2s.o5n)
* secant over the middle of the stage swing, where it is still linear
let slope = -1
meas tran before when stage=-0.05 rise=8
meas tran after when stage=0.05 rise=8
let slope = 0.1/(after - before)
if slope <= 0
  echo noise: no rising crossing of the stage difference
  quit 1
end
echo stage slope: $&slope V/s
let jitter = 1e12*$output_rms/slope
echo jitter_ps = $&jitter
.endc

.end
