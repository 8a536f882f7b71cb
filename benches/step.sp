step  settling of pi_core after the largest code steps
* =============================================================================
* step.sp  settling after code steps 0 to 127 and 63 to 64
* =============================================================================

.include ../circuits/pi_bias.sp
.include ../circuits/pi_core.sp

* -----------------------------------------------------------------------------
* Schedule
* -----------------------------------------------------------------------------
* Codes 0, 127, 0, 63, 64, 63, each held for segment periods. Code pins change
* 320 ps after a rising crossing of cki.

.param period    = 800p
.param lead      = 40
.param segment   = 40
.param shift     = 320p
.param edge      = 40p
.param swing     = 0.25
.param converter = 50f

.param s1 = {shift + period*lead}
.param s2 = {s1 + period*segment}
.param s3 = {s2 + period*segment}
.param s4 = {s3 + period*segment}
.param s5 = {s4 + period*segment}

.csparam period  = {period}
.csparam lead    = {lead}
.csparam segment = {segment}
.csparam shift   = {shift}

* -----------------------------------------------------------------------------
* Supply and reference
* -----------------------------------------------------------------------------
vdd      vdd        0          {vdd}
iref     0          ref_source 62.5u
rref     ref_source iref       50

* -----------------------------------------------------------------------------
* Clocks
* -----------------------------------------------------------------------------
* Legs fall from vdd by the swing, and start balanced on the steady waveform
* of code 0. Edges are 66.7 ps linear ramps (40 ps 20-80%).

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
vcode0   drive0  0  PWL(0 0
+   {s1-edge/2} 0  {s1+edge/2} {vdd}
+   {s2-edge/2} {vdd}  {s2+edge/2} 0
+   {s3-edge/2} 0  {s3+edge/2} {vdd}
+   {s4-edge/2} {vdd}  {s4+edge/2} 0
+   {s5-edge/2} 0  {s5+edge/2} {vdd})
vcode1   drive1  0  PWL(0 0
+   {s1-edge/2} 0  {s1+edge/2} {vdd}
+   {s2-edge/2} {vdd}  {s2+edge/2} 0
+   {s3-edge/2} 0  {s3+edge/2} {vdd}
+   {s4-edge/2} {vdd}  {s4+edge/2} 0
+   {s5-edge/2} 0  {s5+edge/2} {vdd})
vcode2   drive2  0  PWL(0 0
+   {s1-edge/2} 0  {s1+edge/2} {vdd}
+   {s2-edge/2} {vdd}  {s2+edge/2} 0
+   {s3-edge/2} 0  {s3+edge/2} {vdd}
+   {s4-edge/2} {vdd}  {s4+edge/2} 0
+   {s5-edge/2} 0  {s5+edge/2} {vdd})
vcode3   drive3  0  PWL(0 0
+   {s1-edge/2} 0  {s1+edge/2} {vdd}
+   {s2-edge/2} {vdd}  {s2+edge/2} 0
+   {s3-edge/2} 0  {s3+edge/2} {vdd}
+   {s4-edge/2} {vdd}  {s4+edge/2} 0
+   {s5-edge/2} 0  {s5+edge/2} {vdd})
vcode4   drive4  0  PWL(0 0
+   {s1-edge/2} 0  {s1+edge/2} {vdd}
+   {s2-edge/2} {vdd}  {s2+edge/2} 0
+   {s3-edge/2} 0  {s3+edge/2} {vdd}
+   {s4-edge/2} {vdd}  {s4+edge/2} 0
+   {s5-edge/2} 0  {s5+edge/2} {vdd})
vcode5   drive5  0  PWL(0 0
+   {s1-edge/2} 0  {s1+edge/2} {vdd}
+   {s2-edge/2} {vdd}  {s2+edge/2} 0
+   {s3-edge/2} 0  {s3+edge/2} {vdd}
+   {s4-edge/2} {vdd}  {s4+edge/2} 0
+   {s5-edge/2} 0  {s5+edge/2} {vdd})
vcode6   drive6  0  PWL(0 0
+   {s1-edge/2} 0  {s1+edge/2} {vdd}
+   {s2-edge/2} {vdd}  {s2+edge/2} 0
+   {s4-edge/2} 0  {s4+edge/2} {vdd}
+   {s5-edge/2} {vdd}  {s5+edge/2} 0)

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
xbias    vdd 0 iref vbn vbc vbp vbd  pi_bias
xcore    vdd 0 vbn vbc vbp code0 code1 code2 code3 code4 code5 code6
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
* Run
* -----------------------------------------------------------------------------

.control
save v(out_p) v(out_n) v(cki_src_p) v(cki_src_n)
let tstop = shift + period*(lead + 5*segment)
tran 1p $&tstop

let vd  = v(out_p) - v(out_n)
let ref = v(cki_src_p) - v(cki_src_n)

* -----------------------------------------------------------------------------
* Phase of every period
* -----------------------------------------------------------------------------
* Period k starts at the rising crossing of cki at k*period. Its phase is
* taken to the next rising crossing of out_p - out_n, and its edge time is
* that crossing.

let periods = lead + 5*segment
let phase = vector(periods)
let failed = 0
let k = 1
while k < periods
  let crossing = k*period
  let from = crossing - 50p
  let after = crossing + 80p
  let delay = -1
  meas tran delay trig ref val=0 rise=1 td=$&from targ vd val=0 rise=1 td=$&after
  if delay < 80p or delay > period
    let failed = failed + 1
  end
  let phase[k] = delay*1e12
  let k = k + 1
end
if failed > 0
  echo step: $&failed phase measurements failed
  quit 1
end

* -----------------------------------------------------------------------------
* Settling after each step
* -----------------------------------------------------------------------------
* The final phase of a segment is the mean of its last four periods, and one
* LSB is the span from code 0 to code 127 over 127. The settling time runs
* from the step to the first edge after which every edge of the segment
* stays within 0.5 LSB of the final phase. The error one period after the
* step is printed with it.

let final = vector(6)
let j = 0
while j < 6
  let last = lead + j*segment - 1
  if j = 0
    let last = lead - 1
  end
  let final[j] = (phase[last] + phase[last-1] + phase[last-2] + phase[last-3])/4
  let j = j + 1
end
let lsb = (final[1] - final[0])/127
echo lsb_ps = $&lsb
let j = 1
while j < 6
  let start = lead + (j - 1)*segment
  let stop = start + segment - 1
  let step_time = start*period + shift
  let k = start
  let good = start
  while k <= stop
    if abs(phase[k] - final[j]) > 0.5*lsb
      let good = k + 1
    end
    let k = k + 1
  end
  let time = (good*period + phase[good]*1e-12 - step_time)*1e9
  let error = (phase[start+1] - final[j])/lsb
  if j = 1
    echo settle_0_127_ns = $&time
    echo error_0_127_lsb = $&error
  end
  if j = 2
    echo settle_127_0_ns = $&time
    echo error_127_0_lsb = $&error
  end
  if j = 4
    echo settle_63_64_ns = $&time
    echo error_63_64_lsb = $&error
  end
  if j = 5
    echo settle_64_63_ns = $&time
    echo error_64_63_lsb = $&error
  end
  let j = j + 1
end
.endc

.end
