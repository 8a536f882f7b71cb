stability  loop gain of the bias reference loop
* =============================================================================
* stability.sp  phase margin of the bias reference loop
* =============================================================================

.include ../circuits/pi_bias.sp
.include ../circuits/pi_core.sp
.include ../circuits/pi_d2s.sp

.param swing     = 0.25
.param voltage   = 1
.param current   = 0

* -----------------------------------------------------------------------------
* Supply and reference
* -----------------------------------------------------------------------------
vdd      vdd        0          {vdd}
iref     0          ref_source 62.5u
rref     ref_source iref       50

* -----------------------------------------------------------------------------
* Loop probe
* -----------------------------------------------------------------------------
* The reference cascode drains to loop and the mirror gates sit on iref, and
* every path of the loop returns through that cascode. The probe closes the
* two at DC and injects a voltage in series, then a current into the gates.

vprobe   iref       loop       dc 0  ac {voltage}
iprobe   0          iref       dc 0  ac {current}

xbias    vdd 0 iref loop vbn vbc vbp vbd  pi_bias_loop

* -----------------------------------------------------------------------------
* Core at code 64, both pairs steered to opposite outputs
* -----------------------------------------------------------------------------
vcki_p   cki_p   0  {vdd}
vcki_n   cki_n   0  {vdd - swing}
vckq_p   ckq_p   0  {vdd - swing}
vckq_n   ckq_n   0  {vdd}
vcode    high    0  {vdd}

xcore    vdd 0 vbn vbc vbp 0 0 0 0 0 0 high cki_p cki_n ckq_p ckq_n out_p out_n
+        pi_core

xwvbn    vbn    0  cparasitic  c=25f
xwvbc    vbc    0  cparasitic  c=25f
xwvbp    vbp    0  cparasitic  c=25f
xwvbd    vbd    0  cparasitic  c=25f
xwoutp   out_p  0  cparasitic  c=10f
xwoutn   out_n  0  cparasitic  c=10f

* converter as the load, its tails mirrored from vbd as in pi_top
xd2s     vdd 0 vbd out_p out_n d2s_out  pi_d2s

* -----------------------------------------------------------------------------
* Loop gain
* -----------------------------------------------------------------------------
* Tian's double injection: Tv = -v(loop)/v(iref) with the series voltage,
* Ti = i(loop side)/i(gate side) with the injected current, and
* T = (Tv Ti - 1)/(Tv + Ti + 2). A negative loop has T > 0 at DC.

.control
ac dec 40 1k 100g
let gates = v(iref)
let drain = v(loop)

alterparam voltage = 0
alterparam current = 1
reset
ac dec 40 1k 100g
let returned = i(vprobe)
let injected = 1 - returned

let tv = -ac1.drain/ac1.gates
let ti = returned/injected
let gain = (tv*ti - 1)/(tv + ti + 2)
let magnitude = abs(gain)
let phase = 180/pi*cph(gain)
let dc_db = 20*log10(magnitude[0])
let dc_phase = phase[0]
echo reference_dc_gain_db = $&dc_db
echo reference_dc_phase_deg = $&dc_phase

* The row reads margin_deg = 0 when the gain never falls through 0 dB in the
* sweep, or starts below it: a loop that holds an operating point must have
* gain at DC, so either case means the probe does not see the loop.
let margin = 0
let points = length(magnitude)
let k = 1
let found = 0
while k < points
  if found = 0 and magnitude[k-1] >= 1 and magnitude[k] < 1
    let found = 1
    let fraction = log(magnitude[k-1])/(log(magnitude[k-1]) - log(magnitude[k]))
    let crossing = phase[k-1] + fraction*(phase[k] - phase[k-1])
    let unity = frequency[k-1]*(frequency[k]/frequency[k-1])^fraction
    let margin = 180 + crossing - 360*floor((180 + crossing)/360 + 0.5) + 0
  end
  let k = k + 1
end
if found = 0 or magnitude[0] < 1
  echo stability: reference loop gain has no falling 0 dB crossing from 1 kHz to 100 GHz
  let margin = 0
else
  let mhz = real(unity)/1e6
  echo reference_unity_mhz = $&mhz
end
echo margin_deg = $&margin
.endc

.end
