* =============================================================================
* pi_top.sp  phase interpolator, bias to sampling clock
* =============================================================================
* Wire loads are estimates for the routes between the blocks, which are not
* drawn yet: the bias lines run about 150 um from pi_bias to the core, the
* load nodes about 60 um to the converter, and each clock leg about 100 um
* from its input pin. The wiring inside the core comes with its extracted
* netlist.

.subckt pi_top vdd vss iref cki_p cki_n ckq_p ckq_n
+ code0 code1 code2 code3 code4 code5 code6 ckout

* -----------------------------------------------------------------------------
* Blocks
* -----------------------------------------------------------------------------
xbias  vdd vss iref vbn vbc vbp vbd                            pi_bias
xcore  vdd vss vbn vbc vbp code0 code1 code2 code3 code4 code5 code6
+      cki_p cki_n ckq_p ckq_n out_p out_n                     pi_core
xd2s   vdd vss vbd out_p out_n d2s_out                         pi_d2s
xbuf   vdd vss d2s_out ckout                                   pi_buf

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
xwvbn   vbn     vss  cparasitic  c=25f
xwvbc   vbc     vss  cparasitic  c=25f
xwvbp   vbp     vss  cparasitic  c=25f
xwvbd   vbd     vss  cparasitic  c=25f
xwckip  cki_p   vss  cparasitic  c=15f
xwckin  cki_n   vss  cparasitic  c=15f
xwckqp  ckq_p   vss  cparasitic  c=15f
xwckqn  ckq_n   vss  cparasitic  c=15f
xwoutp  out_p   vss  cparasitic  c=10f
xwoutn  out_n   vss  cparasitic  c=10f
xwd2s   d2s_out vss  cparasitic  c=3f
.ends pi_top
