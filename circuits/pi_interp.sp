* =============================================================================
* pi_interp.sp  quadrature pairs on shared integrating loads
* =============================================================================
* as and ad are left at 0 on every MOS, so the kit's subcircuits compute the
* junction areas themselves.

.subckt pi_interp vdd vss vbp cki_p cki_n ckq_p ckq_n tail_i tail_q out_p out_n

* -----------------------------------------------------------------------------
* Pairs
* -----------------------------------------------------------------------------
* The device on the positive leg drains out_n, so out_p - out_n rises while
* cki_p > cki_n. Each tail sits on the d pin, which takes the shared inner
* diffusions at even ng and puts 8% less junction on the tail.
* W/L leaves the tail at 0.445 V or more at ss_cold and keeps the conducting
* device 84 mV out of triode at ss_hot. L = 0.35 um balances the slow switching of a weak
* pair (longer L) against the mid-scale bow (shorter L).

* in-phase
xmi_p   tail_i  cki_p  out_n  vss  sg13_lv_nmos  w=60u  l=0.35u  ng=8
xmi_n   tail_i  cki_n  out_p  vss  sg13_lv_nmos  w=60u  l=0.35u  ng=8

* quadrature
xmq_p   tail_q  ckq_p  out_n  vss  sg13_lv_nmos  w=60u  l=0.35u  ng=8
xmq_n   tail_q  ckq_n  out_p  vss  sg13_lv_nmos  w=60u  l=0.35u  ng=8

* -----------------------------------------------------------------------------
* Neutralization
* -----------------------------------------------------------------------------
* Each dummy has drain and source on the opposite output, so its two overlaps
* cancel the gate-drain overlap of its pair device. With the bleed loads 28 um
* still nulls the feedthrough of an idle pair (0.07 mV peak to peak at tt and
* 0.09 mV at ff_cold, against 0.7 mV at 32 um and 1.6 mV at 20 um).

xdi_p   out_p   cki_p  out_p  vss  sg13_lv_nmos  w=28u  l=0.35u  ng=4
xdi_n   out_n   cki_n  out_n  vss  sg13_lv_nmos  w=28u  l=0.35u  ng=4
xdq_p   out_p   ckq_p  out_p  vss  sg13_lv_nmos  w=28u  l=0.35u  ng=4
xdq_n   out_n   ckq_n  out_n  vss  sg13_lv_nmos  w=28u  l=0.35u  ng=4

* -----------------------------------------------------------------------------
* Bleed sources
* -----------------------------------------------------------------------------
* About 0.41 mA of the 0.5 mA average a side, from vbp of pi_bias. Separate
* instances draw their own mismatch: 1280 um2 and gm/I of 14 give 0.09% a
* side, so the two sides differ by 0.5 uA sigma. 10 um fingers as in the
* reference diode. Vdsat reads 0.16 V at ss_hot at any width that fits, the
* weak-inversion floor of the kit's model.

xbleed_p  out_p   vbp    vdd  vdd  sg13_lv_pmos  w=1280u l=1u  ng=128
xbleed_n  out_n   vbp    vdd  vdd  sg13_lv_pmos  w=1280u l=1u  ng=128

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
* 1.9 kohm carries the remaining 0.09 mA. The bleed's output resistance
* lowers R to 1.45 kohm at tt and 1.05 kohm at ff_cold, so C_L (2.6 pF a side
* with the pair, bleed and converter) is sized for tau of 2.6 ns at ff_cold.

xrl_p   vdd     out_p  vss  rsil      w=2u   l=540u
xrl_n   vdd     out_n  vss  rsil      w=2u   l=540u

xcl_p1  out_p   vss         cap_cmim  w=22u  l=23u
xcl_p2  out_p   vss         cap_cmim  w=22u  l=23u
xcl_n1  out_n   vss         cap_cmim  w=22u  l=23u
xcl_n2  out_n   vss         cap_cmim  w=22u  l=23u

.ends pi_interp
