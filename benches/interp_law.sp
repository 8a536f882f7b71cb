interp_law  interpolation law of pi_core with its bias
* =============================================================================
* interp_law.sp  phase against code of the DAC and pairs
* =============================================================================

.include ../circuits/pi_bias.sp
.include ../circuits/pi_core.sp

* -----------------------------------------------------------------------------
* Schedule
* -----------------------------------------------------------------------------
* Code pins change 320 ps after a rising crossing of cki, where the DAC's own
* delay makes a step cleanest. Each window settles before its last six
* periods, which form three blocks of two for the settle check. The first
* window also recovers from the balanced start.

.param period   = 800p
.param lead     = 40
.param settle   = 20
.param measured = 6
.param shift    = 320p
.param edge     = 40p
.param swing    = 0.25
.param converter = 50f

.param first = {shift + period*(lead + measured)}
.param window = {period*(settle + measured)}
.param b1  = {first}
.param b2  = {b1 + window}
.param b3  = {b2 + window}
.param b4  = {b3 + window}
.param b5  = {b4 + window}
.param b6  = {b5 + window}
.param b7  = {b6 + window}
.param b8  = {b7 + window}
.param b9  = {b8 + window}

.csparam period   = {period}
.csparam measured = {measured}
.csparam first    = {first}
.csparam window   = {window}
.csparam shift    = {shift}

* -----------------------------------------------------------------------------
* Supply and reference
* -----------------------------------------------------------------------------
vdd      vdd        0          {vdd}
vmeter   vdd        vdd_core   0
iref     0          ref_source 62.5u
rref     ref_source iref       50

* -----------------------------------------------------------------------------
* Clocks
* -----------------------------------------------------------------------------
* Legs fall from vdd by the swing. Every leg sits at its common mode until its
* first edge. cki is held until 16.7 ps before the middle of its first high
* phase and ckq until its first rising crossing, so the load starts on the
* steady waveform of code 0. Edges are 66.7 ps linear ramps (40 ps 20-80%).

vcki_p   cki_src_p  vdd  PWL(0 {-swing/2} 183.333p {-swing/2} 216.667p 0
+                          366.667p 0 433.333p {-swing} 766.667p {-swing}
+                          800p {-swing/2} 833.333p 0 1166.667p 0
+                          1233.333p {-swing} 1566.667p {-swing}
+                          1600p {-swing/2}) r=800p
vcki_n   cki_src_n  vdd  PWL(0 {-swing/2} 183.333p {-swing/2} 216.667p {-swing}
+                          366.667p {-swing} 433.333p 0 766.667p 0
+                          800p {-swing/2} 833.333p {-swing}
+                          1166.667p {-swing} 1233.333p 0 1566.667p 0
+                          1600p {-swing/2}) r=800p
vckq_p   ckq_src_p  vdd  PWL(0 {-swing/2} 33.333p 0 366.667p 0
+                          433.333p {-swing} 766.667p {-swing}
+                          800p {-swing/2}) r=0 td=200p
vckq_n   ckq_src_n  vdd  PWL(0 {-swing/2} 33.333p {-swing} 366.667p {-swing}
+                          433.333p 0 766.667p 0 800p {-swing/2}) r=0 td=200p

rcki_p   cki_src_p  cki_p  50
rcki_n   cki_src_n  cki_n  50
rckq_p   ckq_src_p  ckq_p  50
rckq_n   ckq_src_n  ckq_n  50

* -----------------------------------------------------------------------------
* Codes
* -----------------------------------------------------------------------------
* 0 16 32 48 64 80 96 112 127 64, rail levels through 50 ohm

vcode0   drive0  0  PWL(0 0
+   {b8-edge/2} 0  {b8+edge/2} {vdd}
+   {b9-edge/2} {vdd}  {b9+edge/2} 0)
vcode1   drive1  0  PWL(0 0
+   {b8-edge/2} 0  {b8+edge/2} {vdd}
+   {b9-edge/2} {vdd}  {b9+edge/2} 0)
vcode2   drive2  0  PWL(0 0
+   {b8-edge/2} 0  {b8+edge/2} {vdd}
+   {b9-edge/2} {vdd}  {b9+edge/2} 0)
vcode3   drive3  0  PWL(0 0
+   {b8-edge/2} 0  {b8+edge/2} {vdd}
+   {b9-edge/2} {vdd}  {b9+edge/2} 0)
vcode4   drive4  0  PWL(0 0
+   {b1-edge/2} 0  {b1+edge/2} {vdd}
+   {b2-edge/2} {vdd}  {b2+edge/2} 0
+   {b3-edge/2} 0  {b3+edge/2} {vdd}
+   {b4-edge/2} {vdd}  {b4+edge/2} 0
+   {b5-edge/2} 0  {b5+edge/2} {vdd}
+   {b6-edge/2} {vdd}  {b6+edge/2} 0
+   {b7-edge/2} 0  {b7+edge/2} {vdd}
+   {b9-edge/2} {vdd}  {b9+edge/2} 0)
vcode5   drive5  0  PWL(0 0
+   {b2-edge/2} 0  {b2+edge/2} {vdd}
+   {b4-edge/2} {vdd}  {b4+edge/2} 0
+   {b6-edge/2} 0  {b6+edge/2} {vdd}
+   {b9-edge/2} {vdd}  {b9+edge/2} 0)
vcode6   drive6  0  PWL(0 0
+   {b4-edge/2} 0  {b4+edge/2} {vdd})

rcode0   drive0  code0  50
rcode1   drive1  code1  50
rcode2   drive2  code2  50
rcode3   drive3  code3  50
rcode4   drive4  code4  50
rcode5   drive5  code5  50
rcode6   drive6  code6  50

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
* wire loads of the floorplan, and the converter input on each output

xbias    vdd_core 0 iref vbn vbc vbp vbd  pi_bias
xcore    vdd_core 0 vbn vbc vbp code0 code1 code2 code3 code4 code5 code6
+        cki_p cki_n ckq_p ckq_n out_p out_n  pi_core

xwvbn    vbn    0  cparasitic  c=25f
xwvbc    vbc    0  cparasitic  c=25f
xwvbp    vbp    0  cparasitic  c=25f
xwckip   cki_p  0  cparasitic  c=15f
xwckin   cki_n  0  cparasitic  c=15f
xwckqp   ckq_p  0  cparasitic  c=15f
xwckqn   ckq_n  0  cparasitic  c=15f
xwoutp   out_p  0  cparasitic  c=10f
xwoutn   out_n  0  cparasitic  c=10f
xconv_p  out_p  0  cparasitic  c={converter}
xconv_n  out_n  0  cparasitic  c={converter}

* -----------------------------------------------------------------------------
* Device twins
* -----------------------------------------------------------------------------
* The extracted core has no device named as in the schematic, so xmi_p and
* xbleed_p are read from twins of their size whose terminals follow the
* core's nets through buffers. The twins load no node of the core and draw
* from vdd outside the meter.

etail_i   twin_tail   0  xcore.tail_i  0  1
ecki_p    twin_cki    0  cki_p         0  1
eout_n    twin_out_n  0  out_n         0  1
evbp      twin_vbp    0  vbp           0  1
eout_p    twin_out_p  0  out_p         0  1
xtwin_mi  twin_out_n  twin_cki  twin_tail   0         sg13_lv_nmos  w=60u    l=0.35u  ng=8
xtwin_bl  twin_out_p  twin_vbp  vdd         vdd       sg13_lv_pmos  w=1280u  l=1u     ng=128

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.control
save v(out_p) v(out_n) v(cki_src_p) v(cki_src_n) v(xcore.tail_i) i(vmeter)
+    @n.xtwin_mi.nsg13_lv_nmos[vds] @n.xtwin_mi.nsg13_lv_nmos[vdss]
+    @n.xtwin_bl.nsg13_lv_pmos[vds] @n.xtwin_bl.nsg13_lv_pmos[vdss]
let tstop = first + 9*window
tran 1p $&tstop

let vd     = v(out_p) - v(out_n)
let ref    = v(cki_src_p) - v(cki_src_n)
let slope  = deriv(vd)
let phase  = vector(10)
let block  = vector(3)
let remain = vector(10)
let failed = 0

* -----------------------------------------------------------------------------
* Phase of each window
* -----------------------------------------------------------------------------
* From the rising crossing of cki at the source to the next rising crossing of
* out_p - out_n, in three blocks of two periods. A delay is taken with trig
* and targ, because a meas result keeps only seven digits. The reading is the
* last block, and the remainder D2 q/(1 - q), q = D2/D1, bounds what is left.
* A change under 2 fs between blocks is the solver's own noise, and q is then
* meaningless, so the change itself stands for the remainder.

let j = 0
let bound = first
while j < 10
  let n = 0
  while n < 3
    let sum = 0
    let m = 1
    while m <= 2
      let periods = 2*(2 - n) + m
      let crossing = bound - shift - periods*period
      let from = crossing - 50p
      let after = crossing + 80p
      let delay = -1
      meas tran delay trig ref val=0 rise=1 td=$&from targ vd val=0 rise=1 td=$&after
      if delay < 80p or delay > period
        let failed = failed + 1
      end
      let sum = sum + delay
      let m = m + 1
    end
    let block[n] = sum/2*1e12
    let n = n + 1
  end
  let phase[j] = block[2]
  let d1 = block[1] - block[0]
  let d2 = block[2] - block[1]
  let q = 0
  if abs(d1) > 0
    let q = d2/d1
  end
  if abs(d2) < 0.002
    let remain[j] = abs(d2)
  else
    if q >= 1 or q <= -1
      let remain[j] = 1e3
    else
      let remain[j] = abs(d2*q/(1 - q))
    end
  end
  let value = block[0]
  let later = block[1]
  let last = block[2]
  echo window $&j blocks $&value $&later $&last q $&q
  let j = j + 1
  let bound = bound + window
end

* a failed meas keeps its old value, so stop rather than print stale phases
if failed > 0
  echo interp_law: $&failed phase measurements failed
  quit 1
end

* -----------------------------------------------------------------------------
* Swing, slope and operating point
* -----------------------------------------------------------------------------
* code 0 window, and the first code 64 window

let to = first
let from = first - 2*period
meas tran high_0 max vd from=$&from to=$&to
meas tran low_0 min vd from=$&from to=$&to
let cross = first - shift - 2*period + 80p
meas tran slope_0 find slope when vd=0 rise=1 td=$&cross
let to = first + 4*window
let from = to - 2*period
meas tran high_64 max vd from=$&from to=$&to
meas tran low_64 min vd from=$&from to=$&to
let cross = to - shift - 2*period + 80p
meas tran slope_64 find slope when vd=0 rise=1 td=$&cross

* xmi_p conducts all of tail_i with its gate at vdd from 100 to 300 ps after
* a rising crossing of cki at code 0
let pair_margin = @n.xtwin_mi.nsg13_lv_nmos[vds] - @n.xtwin_mi.nsg13_lv_nmos[vdss]
let bleed_margin = @n.xtwin_bl.nsg13_lv_pmos[vds] - @n.xtwin_bl.nsg13_lv_pmos[vdss]
let common = (v(out_p) + v(out_n))/2
let crossing = first - shift - period
let from = crossing - period
meas tran tail_min min v(xcore.tail_i) from=$&from to=$&crossing
meas tran tail_max max v(xcore.tail_i) from=$&from to=$&crossing
meas tran out_common avg common from=$&from to=$&crossing
meas tran bleed_sat min bleed_margin from=$&from to=$&crossing
meas tran supply avg i(vmeter) from=$&from to=$&crossing
let from = crossing - period + 100p
let to = crossing - period + 300p
meas tran saturation min pair_margin from=$&from to=$&to
let to = first + 4*window
let from = to - 2*period
meas tran common_64 avg common from=$&from to=$&to

* -----------------------------------------------------------------------------
* Linearity
* -----------------------------------------------------------------------------
* INL against the line through codes 0 and 127

let codes = vector(10)
compose codes values 0 16 32 48 64 80 96 112 127 64
let lsb = (phase[8] - phase[0])/127
let inl = (phase - phase[0] - codes*lsb)/lsb
let worst = 0
let settle_worst = 0
let k = 0
while k < 10
  if k < 9 and abs(inl[k]) > worst
    let worst = abs(inl[k])
  end
  if remain[k]/lsb > settle_worst
    let settle_worst = remain[k]/lsb
  end
  let k = k + 1
end
let span     = phase[8] - phase[0]
let repeat   = (phase[9] - phase[4])/lsb
let swing_0  = (high_0 - low_0)*1e3
let swing_64 = (high_64 - low_64)*1e3
let slope_0  = slope_0*1e-9
let slope_64 = slope_64*1e-9
let supply   = supply*1e3

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

let value = phase[0]
echo phase_0_ps = $&value
let value = phase[1]
echo phase_16_ps = $&value
let value = phase[2]
echo phase_32_ps = $&value
let value = phase[3]
echo phase_48_ps = $&value
let value = phase[4]
echo phase_64_ps = $&value
let value = phase[5]
echo phase_80_ps = $&value
let value = phase[6]
echo phase_96_ps = $&value
let value = phase[7]
echo phase_112_ps = $&value
let value = phase[8]
echo phase_127_ps = $&value
let value = phase[9]
echo phase_64_again_ps = $&value
echo span_ps = $&span
echo lsb_ps = $&lsb
let value = inl[1]
echo inl_16_lsb = $&value
let value = inl[2]
echo inl_32_lsb = $&value
let value = inl[3]
echo inl_48_lsb = $&value
let value = inl[4]
echo inl_64_lsb = $&value
let value = inl[5]
echo inl_80_lsb = $&value
let value = inl[6]
echo inl_96_lsb = $&value
let value = inl[7]
echo inl_112_lsb = $&value
echo inl_lsb = $&worst
echo settle_lsb = $&settle_worst
echo repeat_lsb = $&repeat
echo swing_end_mv = $&swing_0
echo swing_mid_mv = $&swing_64
echo slope_end_mv_per_ps = $&slope_0
echo slope_mid_mv_per_ps = $&slope_64
echo tail_min_v = $&tail_min
echo tail_max_v = $&tail_max
echo out_common_v = $&out_common
echo out_common_64_v = $&common_64
echo saturation_v = $&saturation
echo bleed_saturation_v = $&bleed_sat
echo core_supply_ma = $&supply
.endc

.end
