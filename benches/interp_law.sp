interp_law  interpolation law of pi_interp
* =============================================================================
* interp_law.sp  phase against code of the interpolator alone
* =============================================================================

.include ../circuits/pi_interp.sp

* -----------------------------------------------------------------------------
* Schedule
* -----------------------------------------------------------------------------
* Windows end 100 ps after a rising crossing of cki, where the steady
* waveforms of all codes meet. The tail nodes still move with the code, and
* the charge they take leaves an error in the load that decays with its time
* constant (4 LSB after the 0 to 16 step at tt). Each window therefore settles
* for 46 periods, six time constants at ss_hot, before its measured periods.
* The first window also recovers from the balanced start.

.param period   = 800p
.param lead     = 50
.param settle   = 46
.param measured = 4
.param unit     = 7.8125u
.param ramp     = 20p
.param ctail    = 50f

.param b1  = {100p + period*(lead + measured)}
.param b2  = {b1 + period*(settle + measured)}
.param b3  = {b2 + period*(settle + measured)}
.param b4  = {b3 + period*(settle + measured)}
.param b5  = {b4 + period*(settle + measured)}
.param b6  = {b5 + period*(settle + measured)}
.param b7  = {b6 + period*(settle + measured)}
.param b8  = {b7 + period*(settle + measured)}
.param b9  = {b8 + period*(settle + measured)}

.csparam period   = {period}
.csparam lead     = {lead}
.csparam settle   = {settle}
.csparam measured = {measured}

* -----------------------------------------------------------------------------
* Supply and clocks
* -----------------------------------------------------------------------------
* Every leg sits at its common mode until its first edge. cki is held until
* 16.7 ps before the middle of its first high phase and ckq until its first
* rising crossing, so the load starts on the steady waveform of code 0.
* Edges are 66.7 ps linear ramps (40 ps 20-80%).

vdd      vdd        0    {vdd}

vcki_p   cki_src_p  vdd  PWL(0 -0.2 183.333p -0.2 216.667p 0 366.667p 0
+                          433.333p -0.4 766.667p -0.4 800p -0.2 833.333p 0
+                          1166.667p 0 1233.333p -0.4 1566.667p -0.4
+                          1600p -0.2) r=800p
vcki_n   cki_src_n  vdd  PWL(0 -0.2 183.333p -0.2 216.667p -0.4 366.667p -0.4
+                          433.333p 0 766.667p 0 800p -0.2 833.333p -0.4
+                          1166.667p -0.4 1233.333p 0 1566.667p 0
+                          1600p -0.2) r=800p
vckq_p   ckq_src_p  vdd  PWL(0 -0.2 33.333p 0 366.667p 0 433.333p -0.4
+                          766.667p -0.4 800p -0.2) r=0 td=200p
vckq_n   ckq_src_n  vdd  PWL(0 -0.2 33.333p -0.4 366.667p -0.4 433.333p 0
+                          766.667p 0 800p -0.2) r=0 td=200p

rcki_p   cki_src_p  cki_p  50
rcki_n   cki_src_n  cki_n  50
rckq_p   ckq_src_p  ckq_p  50
rckq_n   ckq_src_n  ckq_n  50

* -----------------------------------------------------------------------------
* Tail currents
* -----------------------------------------------------------------------------
* codes 0 16 32 48 64 80 96 112 127 64, with tail_i = (127.5 - code) units
* and tail_q = (code + 0.5) units

itail_i  tail_i  0  PWL(0 {127.5*unit}
+   {b1-ramp/2} {127.5*unit}  {b1+ramp/2} {111.5*unit}
+   {b2-ramp/2} {111.5*unit}  {b2+ramp/2} {95.5*unit}
+   {b3-ramp/2} {95.5*unit}   {b3+ramp/2} {79.5*unit}
+   {b4-ramp/2} {79.5*unit}   {b4+ramp/2} {63.5*unit}
+   {b5-ramp/2} {63.5*unit}   {b5+ramp/2} {47.5*unit}
+   {b6-ramp/2} {47.5*unit}   {b6+ramp/2} {31.5*unit}
+   {b7-ramp/2} {31.5*unit}   {b7+ramp/2} {15.5*unit}
+   {b8-ramp/2} {15.5*unit}   {b8+ramp/2} {0.5*unit}
+   {b9-ramp/2} {0.5*unit}    {b9+ramp/2} {63.5*unit})
itail_q  tail_q  0  PWL(0 {0.5*unit}
+   {b1-ramp/2} {0.5*unit}    {b1+ramp/2} {16.5*unit}
+   {b2-ramp/2} {16.5*unit}   {b2+ramp/2} {32.5*unit}
+   {b3-ramp/2} {32.5*unit}   {b3+ramp/2} {48.5*unit}
+   {b4-ramp/2} {48.5*unit}   {b4+ramp/2} {64.5*unit}
+   {b5-ramp/2} {64.5*unit}   {b5+ramp/2} {80.5*unit}
+   {b6-ramp/2} {80.5*unit}   {b6+ramp/2} {96.5*unit}
+   {b7-ramp/2} {96.5*unit}   {b7+ramp/2} {112.5*unit}
+   {b8-ramp/2} {112.5*unit}  {b8+ramp/2} {127.5*unit}
+   {b9-ramp/2} {127.5*unit}  {b9+ramp/2} {64.5*unit})

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
* DAC output capacitance on each tail, converter coupling capacitors on the
* outputs

xctail_i  tail_i  0  cparasitic  c={ctail}
xctail_q  tail_q  0  cparasitic  c={ctail}
xcout_p   out_p   0  cparasitic  c=100f
xcout_n   out_n   0  cparasitic  c=100f

xdut  vdd 0 cki_p cki_n ckq_p ckq_n tail_i tail_q out_p out_n  pi_interp

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.control
save v(out_p) v(out_n) v(tail_i) v(cki_src_p) v(cki_src_n)
+    @n.xdut.xmi_p.nsg13_lv_nmos[vds] @n.xdut.xmi_p.nsg13_lv_nmos[vdss]
let window = period*(settle + measured)
let first  = 100p + period*(lead + measured)
let tstop  = first + 9*window
tran 1p $&tstop

let vd     = v(out_p) - v(out_n)
let ref    = v(cki_src_p) - v(cki_src_n)
let phase  = vector(10)
let failed = 0

* -----------------------------------------------------------------------------
* Phase of each window
* -----------------------------------------------------------------------------
* mean over the last periods, from the rising crossing of cki at the source
* to the next rising crossing of out_p - out_n. A delay is taken with trig and
* targ, because a meas result keeps only seven digits and an absolute time of
* 300 ns would lose 0.1 ps.

let j = 0
let bound = first
while j < 10
  let sum = 0
  let m = 1
  while m <= measured
    let from = bound - 150p - m*period
    let after = from + 150p
    let delay = -1
    meas tran delay trig ref val=0 rise=1 td=$&from targ vd val=0 rise=1 td=$&after
    if delay < 100p or delay > period
      let failed = failed + 1
    end
    let sum = sum + delay
    let m = m + 1
  end
  let phase[j] = sum/measured*1e12
  let j = j + 1
  let bound = bound + window
end

* a failed meas keeps its old value, so stop rather than print stale phases
if failed > 0
  echo interp_law: $&failed phase measurements failed
  quit 1
end

* -----------------------------------------------------------------------------
* Swing and operating point
* -----------------------------------------------------------------------------
* Code 0 window: xmi_p conducts all of tail_i with its gate at vdd from 100 to
* 300 ps after each rising crossing of cki.

let from = first - measured*period
meas tran high_0 max vd from=$&from to=$&first
meas tran low_0 min vd from=$&from to=$&first
let middle = first + 4*window
let from = middle - measured*period
meas tran high_64 max vd from=$&from to=$&middle
meas tran low_64 min vd from=$&from to=$&middle

let margin = @n.xdut.xmi_p.nsg13_lv_nmos[vds] - @n.xdut.xmi_p.nsg13_lv_nmos[vdss]
let common = (v(out_p) + v(out_n))/2
let from = first - 100p - period
let to   = first - 100p
meas tran tail_min min v(tail_i) from=$&from to=$&to
meas tran tail_max max v(tail_i) from=$&from to=$&to
meas tran out_common avg common from=$&from to=$&to
let from = first - 100p - period + 100p
let to   = first - 100p - period + 300p
meas tran saturation min margin from=$&from to=$&to

* -----------------------------------------------------------------------------
* Linearity
* -----------------------------------------------------------------------------
* INL against the line through codes 0 and 127

let codes = vector(10)
compose codes values 0 16 32 48 64 80 96 112 127 64
let lsb = (phase[8] - phase[0])/127
let inl = (phase - phase[0] - codes*lsb)/lsb
let worst = 0
let k = 0
while k < 9
  if abs(inl[k]) > worst
    let worst = abs(inl[k])
  end
  let k = k + 1
end
let span     = phase[8] - phase[0]
let repeat   = (phase[9] - phase[4])/lsb
let swing_0   = (high_0 - low_0)*1e3
let swing_64   = (high_64 - low_64)*1e3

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
echo repeat_lsb = $&repeat
echo swing_end_mv = $&swing_0
echo swing_mid_mv = $&swing_64
echo tail_min_v = $&tail_min
echo tail_max_v = $&tail_max
echo out_common_v = $&out_common
echo saturation_v = $&saturation
.endc

.end
