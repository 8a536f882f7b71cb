* =============================================================================
* pi_bias.sp  cascode and bleed bias for the DAC and loads
* =============================================================================
* as and ad are left at 0 on every MOS, so the kit's subcircuits compute the
* junction areas themselves.
*
* pi_bias_loop holds every device. Its reference cascode drains to loop and
* the mirror gates sit on iref, so that the stability testbench can open the
* reference loop between the two. pi_bias ties them together at the pin.

.subckt pi_bias_loop vdd vss iref loop vbn vbc vbp vbd

* -----------------------------------------------------------------------------
* Reference
* -----------------------------------------------------------------------------
* The reference gate sits on the iref pin and its cascode closes the diode
* loop, so foot stands at the same level as the foot of every cell.

* eight cell sources, 62.5 uA
xsource_ref   foot   iref   vss    vss  sg13_lv_nmos w=5u   l=2.5u ng=2 m=8
* eight cell cascodes
xcascode_ref  loop   vbc    foot   vss  sg13_lv_nmos w=8u   l=0.5u ng=2 m=8

* 2 kohm keeps the 11 pF of cell gates out of the reference loop and filters
* its noise (22 ns). It carries no DC current.
xfilter       iref   vbn    vss         rppd         w=0.5u l=3.8u

* -----------------------------------------------------------------------------
* Cascode bias
* -----------------------------------------------------------------------------
* The tap has no cascode, so it conducts as soon as iref lifts the pin, even
* while vbc is still at 0. This starts the mirror.

* two cell sources, about 16 uA
xtap          mirror iref   vss    vss  sg13_lv_nmos w=5u   l=2.5u ng=2 m=2
* long enough that its mismatch does not matter
xmirror_in    mirror mirror vdd    vdd  sg13_lv_pmos w=4u   l=1u
* The 1:4 mirror runs 64 uA in the cascode bias, so vbc recovers in about
* 3 ns from the charge that the tails couple into 130 cascode gates when
* the clocks start or the code steps. At 16 uA it took 12 ns.
xmirror_out   vbc    mirror vdd    vdd  sg13_lv_pmos w=4u   l=1u   m=4

* cell cascode density, so its Vgs tracks the cell cascodes
xcascode_bias vbc    vbc    shift  vss  sg13_lv_nmos w=8u   l=0.5u ng=2 m=8
* triode level shift, puts the cell foot at 0.18 V (ss_cold) to 0.25 V (ss_hot)
xshift        shift  vbc    vss    vss  sg13_lv_nmos w=1u   l=1.5u m=8

* -----------------------------------------------------------------------------
* Bleed reference
* -----------------------------------------------------------------------------
* Eight cascoded cell units sink 62.5 uA from a PMOS diode of 19 bleed
* fingers. Each bleed source in pi_interp has 128 of the same fingers, so it
* follows the DAC over corners. Its lower drain voltage takes 3 to 5% off the
* 6.7 ratio, which leaves 0.40 to 0.41 mA a side.

xbleed_source bleed_foot iref   vss        vss sg13_lv_nmos w=5u  l=2.5u ng=2
+                                                           m=8
xbleed_casc   vbp        vbc    bleed_foot vss sg13_lv_nmos w=8u  l=0.5u ng=2
+                                                           m=8
xbleed_diode  vbp        vbp    vdd        vdd sg13_lv_pmos w=190u l=1u ng=19

* -----------------------------------------------------------------------------
* Converter reference
* -----------------------------------------------------------------------------
* The converter's tails take a diode of their own. Shared with the bleed
* gates on vbp, they followed that node's slow recovery from the load
* nodes' coupling and drifted the delay for 40 periods (failure note 3.13).
* Three cell units sink 23 uA from seven bleed fingers, mirrored 16 to 7.
xd2s_source   d2s_foot   iref   vss        vss sg13_lv_nmos w=5u  l=2.5u ng=2
+                                                           m=3
xd2s_casc     vbd        vbc    d2s_foot   vss sg13_lv_nmos w=8u  l=0.5u ng=2
+                                                           m=3
xd2s_diode    vbd        vbd    vdd        vdd sg13_lv_pmos w=70u l=1u  ng=7

.ends pi_bias_loop

.subckt pi_bias vdd vss iref vbn vbc vbp vbd
xloop  vdd vss iref iref vbn vbc vbp vbd  pi_bias_loop
.ends pi_bias
