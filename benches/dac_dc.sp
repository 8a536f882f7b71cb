dac_dc: DC currents, bit weights, headroom and start-up of pi_bias with pi_dac
* =============================================================================
* dac_dc.sp  DC currents, bit weights and headroom of the DAC
* =============================================================================

.include ../circuits/pi_bias.sp
.include ../circuits/pi_dac_cell.sp
.include ../circuits/pi_dac_driver.sp
.include ../circuits/pi_dac.sp

* tail level, near the lowest the pairs give at ss_cold
.param tail = 0.38

* -----------------------------------------------------------------------------
* Supply and reference
* -----------------------------------------------------------------------------
vsupply   vdd        0          {vdd}
vmeter_b  vdd        vdd_bias   0

* op takes the DC value, the start-up transient the PWL (1 ns rise at 10 ns)
iref      0          ref_source dc 62.5u pwl(0 0 10n 0 11n 62.5u)
rref      ref_source iref       50

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
xbias     vdd_bias 0 iref vbn vbc vbp vbd pi_bias
xdac      vdd 0 vbn vbc code0 code1 code2 code3 code4 code5 code6
+         tail_i tail_q pi_dac

* -----------------------------------------------------------------------------
* Code pins, rail levels through 50 ohm
* -----------------------------------------------------------------------------
vcode0    drive0 0 0
vcode1    drive1 0 0
vcode2    drive2 0 0
vcode3    drive3 0 0
vcode4    drive4 0 0
vcode5    drive5 0 0
vcode6    drive6 0 0
rcode0    drive0 code0 50
rcode1    drive1 code1 50
rcode2    drive2 code2 50
rcode3    drive3 code3 50
rcode4    drive4 code4 50
rcode5    drive5 code5 50
rcode6    drive6 code6 50

* -----------------------------------------------------------------------------
* Tails, one level, each through its own meter
* -----------------------------------------------------------------------------
vtail     tail       0          {tail}
vmeter_i  tail       tail_i     0
vmeter_q  tail       tail_q     0

.control
let level = @vsupply[dc]
compose codes values 0 1 2 4 8 16 32 64 127
compose ac_codes values 0 64 127

* -----------------------------------------------------------------------------
* Currents at the codes that set each bit
* -----------------------------------------------------------------------------
* Cell k is I(tail_q) at code 2^k less I(tail_q) at code 0. The fixed cells
* are I(tail_q) at code 0 and I(tail_i) at code 127.
let current_i = vector(9)
let current_q = vector(9)
let bias_vdd = 0
let vbn_level = 0
let vbc_level = 0
let foot_level = 0
let switch_drop = 0
let sat_source = 1
let sat_cascode = 1
let n = 0
while n < 9
  let b = codes[n]
  let k = 0
  foreach pin vcode0 vcode1 vcode2 vcode3 vcode4 vcode5 vcode6
    let bit = floor(b/2^k) - 2*floor(b/2^(k+1))
    let drive = bit*level
    alter $pin dc = $&drive
    let k = k + 1
  end
  op
  let current_i[n] = i(vmeter_i)
  let current_q[n] = i(vmeter_q)
  if n = 7
    let bias_vdd = i(vmeter_b)
    let vbn_level = v(vbn)
    let vbc_level = v(vbc)
    let foot_level = v(xdac.xcell6.foot)
    let switch_drop = v(tail) - v(xdac.xcell6.common)
    foreach cell xcell0 xcell1 xcell2 xcell3 xcell4 xcell5 xcell6 xfixed_i xfixed_q
      set device = @n.xdac.{$cell}.xsource.nsg13_lv_nmos[vsat]
      let margin = $device
      let sat_source = min(sat_source, margin)
      set device = @n.xdac.{$cell}.xcascode.nsg13_lv_nmos[vsat]
      let margin = $device
      let sat_cascode = min(sat_cascode, margin)
    end
  end
  let n = n + 1
end

* -----------------------------------------------------------------------------
* Figures at codes 0, 64 and 127
* -----------------------------------------------------------------------------
let total = current_i + current_q
let ua = 1e6*total[0]
echo "itotal_0_ua = $&ua"
let ua = 1e6*current_i[0]
echo "itail_i_0_ua = $&ua"
let ua = 1e6*current_q[0]
echo "itail_q_0_ua = $&ua"
let ua = 1e6*total[7]
echo "itotal_64_ua = $&ua"
let ua = 1e6*current_i[7]
echo "itail_i_64_ua = $&ua"
let ua = 1e6*current_q[7]
echo "itail_q_64_ua = $&ua"
let ua = 1e6*total[8]
echo "itotal_127_ua = $&ua"
let ua = 1e6*current_i[8]
echo "itail_i_127_ua = $&ua"
let ua = 1e6*current_q[8]
echo "itail_q_127_ua = $&ua"
let ua = 1e6*bias_vdd
echo "bias_vdd_ua = $&ua"

* bias levels and the MSB cell's foot and switch drop (code 64)
echo "vbn_v = $&vbn_level"
echo "vbc_v = $&vbc_level"
echo "foot_v = $&foot_level"
let mv = 1e3*switch_drop
echo "switch_drop_mv = $&mv"

* Vds less Vdsat at the tail level, lowest over the cells (code 64)
let mv = 1e3*sat_source
echo "sat_source_mv = $&mv"
let mv = 1e3*sat_cascode
echo "sat_cascode_mv = $&mv"

* -----------------------------------------------------------------------------
* Cell currents and bit weights
* -----------------------------------------------------------------------------
* One LSB is the total at code 0 over 128.
let lsb = total[0]/128
let ua = 1e6*current_q[0]
echo "fixed_q_ua = $&ua"
let ua = 1e6*current_i[8]
echo "fixed_i_ua = $&ua"
foreach k 0 1 2 3 4 5 6
  let cell = current_q[$k+1] - current_q[0]
  let ua = 1e6*cell
  let error = cell/lsb - 2^$k
  echo "cell{$k}_ua = $&ua"
  echo "bit{$k}_lsb = $&error"
end

* -----------------------------------------------------------------------------
* Tail capacitance at 1.25 GHz
* -----------------------------------------------------------------------------
* Each meter in turn carries 1 V of AC. The switches are in triode, so the
* conducting tail also sees the common node of every cell it carries.
foreach step 0 1 2
  let b = ac_codes[$step]
  let k = 0
  foreach pin vcode0 vcode1 vcode2 vcode3 vcode4 vcode5 vcode6
    let bit = floor(b/2^k) - 2*floor(b/2^(k+1))
    let drive = bit*level
    alter $pin dc = $&drive
    let k = k + 1
  end
  set code = "$&b"
  alter vmeter_i ac = 1
  alter vmeter_q ac = 0
  ac lin 1 1.25g 1.25g
  let ff = 1e15*abs(imag(i(vmeter_i)))/(2*pi*frequency)
  echo "ctail_i_{$code}_ff = $&ff"
  alter vmeter_i ac = 0
  alter vmeter_q ac = 1
  ac lin 1 1.25g 1.25g
  let ff = 1e15*abs(imag(i(vmeter_q)))/(2*pi*frequency)
  echo "ctail_q_{$code}_ff = $&ff"
  alter vmeter_q ac = 0
end

* -----------------------------------------------------------------------------
* Headroom at code 64
* -----------------------------------------------------------------------------
* Lowest common tail level at which the total is within 1% of its value at
* 0.6 V, and the slope of the total from 0.38 to 0.58 V.
foreach pin vcode0 vcode1 vcode2 vcode3 vcode4 vcode5
  alter $pin dc = 0
end
alter vcode6 dc = $&level
dc vtail 0.1 0.7 0.002
let swept = i(vmeter_i) + i(vmeter_q)
let reference = swept[250]
let ratio = swept/reference
meas dc headroom_v when ratio=0.99 cross=last
let pct = 50*(swept[240] - swept[140])/reference
echo "tail_slope_pct_per_100mv = $&pct"

* -----------------------------------------------------------------------------
* Start-up at code 64
* -----------------------------------------------------------------------------
* iref rises in 1 ns at 10 ns from a dead start. The figure is the time from
* the iref edge until the total stays within 1% of its final value.
tran 0.2n 1.5u
let started = i(vmeter_i) + i(vmeter_q)
let final = started[length(started)-1]
let error = abs(started/final - 1)
meas tran settled_s when error=0.01 cross=last
let ns = 1e9*(settled_s - 10n)
echo "startup_ns = $&ns"
let ua = 1e6*final
echo "itotal_start_ua = $&ua"
.endc

.end
