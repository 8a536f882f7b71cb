dac_unit: unit cell current for the mismatch run
* =============================================================================
* dac_unit.sp  unit cell current under mismatch
* =============================================================================

.include ../circuits/pi_bias.sp
.include ../circuits/pi_dac_cell.sp

* -----------------------------------------------------------------------------
* Supply and reference
* -----------------------------------------------------------------------------
vsupply   vdd        0          {vdd}
iref      0          ref_source 62.5u
rref      ref_source iref       50

xbias     vdd 0 iref vbn vbc vbp vbd pi_bias

* -----------------------------------------------------------------------------
* Two unit cells
* -----------------------------------------------------------------------------
* Separate instances draw their own mismatch. Their difference holds the unit
* spread alone, while each current also carries the spread of the bias.
vselect   select 0 {vdd}
rselect   select sel 50
xcell_a   0 vbn vbc sel 0 tail_i_a tail_q_a pi_dac_cell units=1
xcell_b   0 vbn vbc sel 0 tail_i_b tail_q_b pi_dac_cell units=1

* tails at the ss_cold low level
vtail     tail       0          0.38
vmeter_a  tail       tail_q_a   0
vmeter_b  tail       tail_q_b   0
vidle_a   tail       tail_i_a   0
vidle_b   tail       tail_i_b   0

.control
op
let unit_a = i(vmeter_a)
let unit_b = i(vmeter_b)
let ua = 1e6*unit_a
echo "unit_ua = $&ua"
let pct = 200*(unit_a - unit_b)/(unit_a + unit_b)
echo "unit_pair_pct = $&pct"
.endc

.end
