* core alone, phase at the load nodes for codes 0 to 127
* =============================================================================
* core.sp  interpolator core alone, phase at its load nodes
* =============================================================================
* pi_core is instantiated at the top level, so the extracted netlist of the
* drawn core replaces its schematic here. It is driven and loaded as in the
* whole chain, and the phase is read at out_p - out_n, ahead of the converter.

.include ../circuits/pi_bias.sp
.include ../circuits/pi_core.sp
.include ../circuits/pi_d2s.sp
.include ../circuits/pi_buf.sp
.include th_load.sp
.include stimulus_core.inc

* -----------------------------------------------------------------------------
* Supply, reference and switch input
* -----------------------------------------------------------------------------
vdd    vdd      0         {vdd}
vhold  hold_src 0         {vdd/2}
* eight units, present at the operating point
iiref  0        iref_src  62.5u
riref  iref_src iref      50
rhold  hold_src hold_in   50

* sensitivity currents into the bias nodes, zero but in the sensitivity runs
isens_vbn  0        vbn       dc {sens_vbn}
isens_vbp  0        vbp       dc {sens_vbp}
isens_vbd  0        vbd       dc {sens_vbd}

* the floating hold node starts at the level that the switch samples
.ic v(xload.hold) = {vdd/2}

* -----------------------------------------------------------------------------
* Core, its bias and its load
* -----------------------------------------------------------------------------
xbias  vdd 0 iref vbn vbc vbp vbd                             pi_bias
xcore  vdd 0 vbn vbc vbp code0 code1 code2 code3 code4 code5 code6
+      cki_p cki_n ckq_p ckq_n out_p out_n                    pi_core
xd2s   vdd 0 vbd out_p out_n d2s_out                          pi_d2s
xbuf   vdd 0 d2s_out ckout                                    pi_buf
xload  ckout hold_in 0                                        th_load

* -----------------------------------------------------------------------------
* Wire loads of pi_top outside the core
* -----------------------------------------------------------------------------
* The estimates of pi_top, so that the schematic core sees the chain's loads.
* An extracted core adds its own wiring to them.
xwvbn   vbn     0  cparasitic  c=25f
xwvbc   vbc     0  cparasitic  c=25f
xwvbp   vbp     0  cparasitic  c=25f
xwvbd   vbd     0  cparasitic  c=25f
xwckip  cki_p   0  cparasitic  c=15f
xwckin  cki_n   0  cparasitic  c=15f
xwckqp  ckq_p   0  cparasitic  c=15f
xwckqn  ckq_n   0  cparasitic  c=15f
xwoutp  out_p   0  cparasitic  c=10f
xwoutn  out_n   0  cparasitic  c=10f
xwd2s   d2s_out 0  cparasitic  c=3f

* reltol is the configuration's, whose .option line comes first and wins
.options trtol = {trtol}
.tran {tstep_ps * 1e-12} {(start_ps + periods * period_ps) * 1e-12} 0 {tmax_ps * 1e-12}
