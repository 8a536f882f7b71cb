margins  saturation margins of the converter tails, DAC and bleed
* =============================================================================
* margins.sp  least vds - vdsat of the current sources
* =============================================================================

.include ../circuits/pi_bias.sp
.include ../circuits/pi_core.sp
.include ../circuits/pi_d2s.sp

.param swing  = 0.25
.param clocked = 1
.param period = 800p
.param edge   = 66.667p

.options noinit

* -----------------------------------------------------------------------------
* Supply and reference
* -----------------------------------------------------------------------------
* The reference steps up by 1% at 2 ns in the bias run alone.
.param step = 0
vdd      vdd        0          {vdd}
iref     0          ref_source PWL(0 62.5u 2n 62.5u 3n {62.5u*(1 + step)})
rref     ref_source iref       50

xbias    vdd 0 iref vbn vbc vbp vbd  pi_bias

* -----------------------------------------------------------------------------
* Clocks
* -----------------------------------------------------------------------------
* At t = 0 cki_p is high and ckq_p low, so the operating point is the
* crossing state of code 64: each pair steers half the DAC current to the
* opposite output and the converter input sits balanced. The transient then
* runs both clocks, ckq 200 ps behind cki, with linear 40 ps 20-80% edges.

vcki_p   cki_src_p  0  PULSE({vdd} {vdd - swing*clocked} {period/2 - edge/2}
+                            {edge} {edge} {period/2 - edge} {period})
vcki_n   cki_src_n  0  PULSE({vdd - swing} {vdd - swing + swing*clocked}
+                            {period/2 - edge/2} {edge} {edge} {period/2 - edge}
+                            {period})
vckq_p   ckq_src_p  0  PULSE({vdd - swing} {vdd - swing + swing*clocked}
+                            {period/4 - edge/2} {edge} {edge} {period/2 - edge}
+                            {period})
vckq_n   ckq_src_n  0  PULSE({vdd} {vdd - swing*clocked} {period/4 - edge/2}
+                            {edge} {edge} {period/2 - edge} {period})

rcki_p   cki_src_p  cki_p  50
rcki_n   cki_src_n  cki_n  50
rckq_p   ckq_src_p  ckq_p  50
rckq_n   ckq_src_n  ckq_n  50

* The operating point is taken at code 64. The pins move to the running code
* 20 ps into the transient, so the loads start from a balanced common mode.
.param code    = 64
.param running = 0
.func bit(c, k) {floor(c/2**k) - 2*floor(c/2**(k + 1))}
vcode0   code0   0  PWL(0 {vdd*bit(code, 0)} 20p {vdd*bit(running, 0)})
vcode1   code1   0  PWL(0 {vdd*bit(code, 1)} 20p {vdd*bit(running, 1)})
vcode2   code2   0  PWL(0 {vdd*bit(code, 2)} 20p {vdd*bit(running, 2)})
vcode3   code3   0  PWL(0 {vdd*bit(code, 3)} 20p {vdd*bit(running, 3)})
vcode4   code4   0  PWL(0 {vdd*bit(code, 4)} 20p {vdd*bit(running, 4)})
vcode5   code5   0  PWL(0 {vdd*bit(code, 5)} 20p {vdd*bit(running, 5)})
vcode6   code6   0  PWL(0 {vdd*bit(code, 6)} 20p {vdd*bit(running, 6)})

* -----------------------------------------------------------------------------
* Core and converter, with the wire loads of pi_top
* -----------------------------------------------------------------------------
xcore    vdd 0 vbn vbc vbp code0 code1 code2 code3 code4 code5 code6
+        cki_p cki_n ckq_p ckq_n out_p out_n  pi_core
vmeter   vdd     vdd_d2s  0
xd2s     vdd_d2s 0 vbd out_p out_n d2s_out  pi_d2s

xwvbn    vbn    0  cparasitic  c=25f
xwvbc    vbc    0  cparasitic  c=25f
xwvbp    vbp    0  cparasitic  c=25f
xwvbd    vbd    0  cparasitic  c=25f
xwckip   cki_p  0  cparasitic  c=15f
xwckin   cki_n  0  cparasitic  c=15f
xwckqp   ckq_p  0  cparasitic  c=15f
xwckqn   ckq_n  0  cparasitic  c=15f
xwoutp   out_p  0  cparasitic  c=10f
xwoutn   out_n  0  cparasitic  c=10f
xwd2s    d2s_out 0 cparasitic  c=3f

* -----------------------------------------------------------------------------
* Twins of the core's sources
* -----------------------------------------------------------------------------
* The extracted core renumbers its devices but keeps the schematic's net
* names. Each source is read from a twin of one finger group that copies the
* gate, drain and source of its cell through unit-gain buffers, so the twins
* load no node of the core.

.subckt source_twin gate drain source fingers=2
edrain  d  0  drain   0  1
esource s  0  source  0  1
xsource d  gate  s  0  sg13_lv_nmos  w={2.5u*fingers} l=2.5u ng={fingers}
.ends source_twin

.subckt cascode_twin gate drain source fingers=2
edrain  d  0  drain   0  1
esource s  0  source  0  1
xcascode d  gate  s  0  sg13_lv_nmos  w={4u*fingers} l=0.5u ng={fingers}
.ends cascode_twin

xs0  vbn  xcore.xdac_xcell0_foot    0  source_twin
xs1  vbn  xcore.xdac_xcell1_foot    0  source_twin
xs2  vbn  xcore.xdac_xcell2_foot    0  source_twin
xs3  vbn  xcore.xdac_xcell3_foot    0  source_twin
xs4  vbn  xcore.xdac_xcell4_foot    0  source_twin
xs5  vbn  xcore.xdac_xcell5_foot    0  source_twin
xs6  vbn  xcore.xdac_xcell6_foot    0  source_twin
xsi  vbn  xcore.xdac_xfixed_i_foot  0  source_twin  fingers=1
xsq  vbn  xcore.xdac_xfixed_q_foot  0  source_twin  fingers=1

xc0  vbc  xcore.xdac_xcell0_common    xcore.xdac_xcell0_foot    cascode_twin
xc1  vbc  xcore.xdac_xcell1_common    xcore.xdac_xcell1_foot    cascode_twin
xc2  vbc  xcore.xdac_xcell2_common    xcore.xdac_xcell2_foot    cascode_twin
xc3  vbc  xcore.xdac_xcell3_common    xcore.xdac_xcell3_foot    cascode_twin
xc4  vbc  xcore.xdac_xcell4_common    xcore.xdac_xcell4_foot    cascode_twin
xc5  vbc  xcore.xdac_xcell5_common    xcore.xdac_xcell5_foot    cascode_twin
xc6  vbc  xcore.xdac_xcell6_common    xcore.xdac_xcell6_foot    cascode_twin
xci  vbc  xcore.xdac_xfixed_i_common  xcore.xdac_xfixed_i_foot  cascode_twin
+    fingers=1
xcq  vbc  xcore.xdac_xfixed_q_common  xcore.xdac_xfixed_q_foot  cascode_twin
+    fingers=1

* bleed twins, as in loads.sp
ebleed_g  bleed_g  0  vbp    0  1
ebleed_p  bleed_p  0  out_p  0  1
ebleed_n  bleed_n  0  out_n  0  1
xbleed_p  bleed_p  bleed_g  vdd  vdd  sg13_lv_pmos  w=1280u l=1u  ng=128
xbleed_n  bleed_n  bleed_g  vdd  vdd  sg13_lv_pmos  w=1280u l=1u  ng=128

.save v(out_p) v(out_n) i(vmeter) v(xcore.tail_i) v(xcore.tail_q)
+ v(vbn) v(vbc) v(vbp) v(vbd) v(xd2s.nref)
+ @n.xs0.xsource.nsg13_lv_nmos[vds] @n.xs0.xsource.nsg13_lv_nmos[vdss]
+ @n.xs1.xsource.nsg13_lv_nmos[vds] @n.xs1.xsource.nsg13_lv_nmos[vdss]
+ @n.xs2.xsource.nsg13_lv_nmos[vds] @n.xs2.xsource.nsg13_lv_nmos[vdss]
+ @n.xs3.xsource.nsg13_lv_nmos[vds] @n.xs3.xsource.nsg13_lv_nmos[vdss]
+ @n.xs4.xsource.nsg13_lv_nmos[vds] @n.xs4.xsource.nsg13_lv_nmos[vdss]
+ @n.xs5.xsource.nsg13_lv_nmos[vds] @n.xs5.xsource.nsg13_lv_nmos[vdss]
+ @n.xs6.xsource.nsg13_lv_nmos[vds] @n.xs6.xsource.nsg13_lv_nmos[vdss]
+ @n.xsi.xsource.nsg13_lv_nmos[vds] @n.xsi.xsource.nsg13_lv_nmos[vdss]
+ @n.xsq.xsource.nsg13_lv_nmos[vds] @n.xsq.xsource.nsg13_lv_nmos[vdss]
+ @n.xc0.xcascode.nsg13_lv_nmos[vds] @n.xc0.xcascode.nsg13_lv_nmos[vdss]
+ @n.xc1.xcascode.nsg13_lv_nmos[vds] @n.xc1.xcascode.nsg13_lv_nmos[vdss]
+ @n.xc2.xcascode.nsg13_lv_nmos[vds] @n.xc2.xcascode.nsg13_lv_nmos[vdss]
+ @n.xc3.xcascode.nsg13_lv_nmos[vds] @n.xc3.xcascode.nsg13_lv_nmos[vdss]
+ @n.xc4.xcascode.nsg13_lv_nmos[vds] @n.xc4.xcascode.nsg13_lv_nmos[vdss]
+ @n.xc5.xcascode.nsg13_lv_nmos[vds] @n.xc5.xcascode.nsg13_lv_nmos[vdss]
+ @n.xc6.xcascode.nsg13_lv_nmos[vds] @n.xc6.xcascode.nsg13_lv_nmos[vdss]
+ @n.xci.xcascode.nsg13_lv_nmos[vds] @n.xci.xcascode.nsg13_lv_nmos[vdss]
+ @n.xcq.xcascode.nsg13_lv_nmos[vds] @n.xcq.xcascode.nsg13_lv_nmos[vdss]

.control

* -----------------------------------------------------------------------------
* Crossing state
* -----------------------------------------------------------------------------
op
let common = (v(out_p) + v(out_n))/2
let mv = 1e3*common
echo load_common_mv = $&mv
let ua = 1e6*i(vmeter)
echo d2s_supply_ua = $&ua

let tails = 1e3*vector(6)
let tails[0] = 1e3*(@n.xd2s.xt1.nsg13_lv_nmos[vds] - @n.xd2s.xt1.nsg13_lv_nmos[vdss])
let tails[1] = 1e3*(@n.xd2s.xt2.nsg13_lv_nmos[vds] - @n.xd2s.xt2.nsg13_lv_nmos[vdss])
let tails[2] = 1e3*(@n.xd2s.xt3.nsg13_lv_nmos[vds] - @n.xd2s.xt3.nsg13_lv_nmos[vdss])
let tails[3] = 1e3*(@n.xd2s.xt4.nsg13_lv_nmos[vds] - @n.xd2s.xt4.nsg13_lv_nmos[vdss])
let tails[4] = 1e3*(@n.xd2s.xt5.nsg13_lv_nmos[vds] - @n.xd2s.xt5.nsg13_lv_nmos[vdss])
let tails[5] = 1e3*(@n.xd2s.xt6.nsg13_lv_nmos[vds] - @n.xd2s.xt6.nsg13_lv_nmos[vdss])
let k = 0
while k < 6
  let stage = k + 1
  let mv = tails[k]
  echo tail$&stage margin: $&mv mV
  let k = k + 1
end
let mv = vecmin(tails)
echo d2s_tail_mv = $&mv

let bleed_p = @n.xbleed_p.nsg13_lv_pmos[vds] - @n.xbleed_p.nsg13_lv_pmos[vdss]
let bleed_n = @n.xbleed_n.nsg13_lv_pmos[vds] - @n.xbleed_n.nsg13_lv_pmos[vdss]
let mv = 1e3*min(bleed_p, bleed_n)
echo bleed_mv = $&mv

* -----------------------------------------------------------------------------
* Running clock
* -----------------------------------------------------------------------------
* Five periods at each end code, where one pair carries nearly the whole DAC
* current and its tail dips deepest at each input crossing. The first period
* is skipped while the tails leave the crossing state. Each code prints its
* own figures, and every one is judged.
foreach code_running 0 127
  alterparam running = $code_running
  reset
  tran 2p 4n 0 2p
  let early = time lt 800p
  let mv = 1e3*vecmin(v(xcore.tail_i) + 9*early)
  echo code $code_running: tail_i lowest at $&mv mV
  let mv = 1e3*vecmin(v(xcore.tail_q) + 9*early)
  echo code $code_running: tail_q lowest at $&mv mV

  let sources = vector(9)
  let sources[0] = vecmin(@n.xs0.xsource.nsg13_lv_nmos[vds] - @n.xs0.xsource.nsg13_lv_nmos[vdss] + 9*early)
  let sources[1] = vecmin(@n.xs1.xsource.nsg13_lv_nmos[vds] - @n.xs1.xsource.nsg13_lv_nmos[vdss] + 9*early)
  let sources[2] = vecmin(@n.xs2.xsource.nsg13_lv_nmos[vds] - @n.xs2.xsource.nsg13_lv_nmos[vdss] + 9*early)
  let sources[3] = vecmin(@n.xs3.xsource.nsg13_lv_nmos[vds] - @n.xs3.xsource.nsg13_lv_nmos[vdss] + 9*early)
  let sources[4] = vecmin(@n.xs4.xsource.nsg13_lv_nmos[vds] - @n.xs4.xsource.nsg13_lv_nmos[vdss] + 9*early)
  let sources[5] = vecmin(@n.xs5.xsource.nsg13_lv_nmos[vds] - @n.xs5.xsource.nsg13_lv_nmos[vdss] + 9*early)
  let sources[6] = vecmin(@n.xs6.xsource.nsg13_lv_nmos[vds] - @n.xs6.xsource.nsg13_lv_nmos[vdss] + 9*early)
  let sources[7] = vecmin(@n.xsi.xsource.nsg13_lv_nmos[vds] - @n.xsi.xsource.nsg13_lv_nmos[vdss] + 9*early)
  let sources[8] = vecmin(@n.xsq.xsource.nsg13_lv_nmos[vds] - @n.xsq.xsource.nsg13_lv_nmos[vdss] + 9*early)

  let cascodes = vector(9)
  let cascodes[0] = vecmin(@n.xc0.xcascode.nsg13_lv_nmos[vds] - @n.xc0.xcascode.nsg13_lv_nmos[vdss] + 9*early)
  let cascodes[1] = vecmin(@n.xc1.xcascode.nsg13_lv_nmos[vds] - @n.xc1.xcascode.nsg13_lv_nmos[vdss] + 9*early)
  let cascodes[2] = vecmin(@n.xc2.xcascode.nsg13_lv_nmos[vds] - @n.xc2.xcascode.nsg13_lv_nmos[vdss] + 9*early)
  let cascodes[3] = vecmin(@n.xc3.xcascode.nsg13_lv_nmos[vds] - @n.xc3.xcascode.nsg13_lv_nmos[vdss] + 9*early)
  let cascodes[4] = vecmin(@n.xc4.xcascode.nsg13_lv_nmos[vds] - @n.xc4.xcascode.nsg13_lv_nmos[vdss] + 9*early)
  let cascodes[5] = vecmin(@n.xc5.xcascode.nsg13_lv_nmos[vds] - @n.xc5.xcascode.nsg13_lv_nmos[vdss] + 9*early)
  let cascodes[6] = vecmin(@n.xc6.xcascode.nsg13_lv_nmos[vds] - @n.xc6.xcascode.nsg13_lv_nmos[vdss] + 9*early)
  let cascodes[7] = vecmin(@n.xci.xcascode.nsg13_lv_nmos[vds] - @n.xci.xcascode.nsg13_lv_nmos[vdss] + 9*early)
  let cascodes[8] = vecmin(@n.xcq.xcascode.nsg13_lv_nmos[vds] - @n.xcq.xcascode.nsg13_lv_nmos[vdss] + 9*early)

  let k = 0
  while k < 9
    let a = 1e3*sources[k]
    let b = 1e3*cascodes[k]
    echo cell $&k: source $&a mV and cascode $&b mV
    let k = k + 1
  end
  let mv = 1e3*vecmin(sources)
  echo dac_source_mv = $&mv
  let mv = 1e3*vecmin(cascodes)
  echo dac_cascode_mv = $&mv
end

* -----------------------------------------------------------------------------
* Bias time constants
* -----------------------------------------------------------------------------
* With the clocks still in the crossing state, iref steps up by 1%. Each
* node's constant is read from the late part of its decay, between the last
* times its error exceeds exp(-2) and exp(-4) of its whole move, so it is
* the slowest mode on that node and equals tau for one pole.
alterparam running = 64
alterparam clocked = 0
alterparam step = 0.01
reset
tran 100p 400n 0 1n
let taus = vector(5)
let k = 0
foreach node vbn vbc vbp vbd xd2s.nref
  let wave = v($node)
  let final = wave[length(wave) - 1]
  let move = final - wave[0]
  let error = abs(wave - final)/abs(move)
  let early = vecmax(time*(error gt exp(-2)))
  let late = vecmax(time*(error gt exp(-4)))
  let taus[k] = (late - early)/2
  let ns = 1e9*taus[k]
  let uv = 1e6*move
  echo $node: moves $&uv uV, tau $&ns ns
  let k = k + 1
end
let ns = 1e9*vecmax(taus)
echo bias_tau_ns = $&ns
.endc

.end
