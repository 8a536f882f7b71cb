* =============================================================================
* pi_bias.sp  wide-swing cascode bias for the DAC cells
* =============================================================================
* as and ad are left at 0 on every MOS, so the kit's subcircuits compute the
* junction areas themselves.

.subckt pi_bias vdd vss iref vbn vbc

* -----------------------------------------------------------------------------
* Reference
* -----------------------------------------------------------------------------
* The reference gate sits on the iref pin and its cascode closes the diode
* loop, so foot stands at the same level as the foot of every cell.

* eight cell sources, 62.5 uA
xsource_ref   foot   iref   vss    vss  sg13_lv_nmos w=5u   l=2.5u ng=2 m=8
* eight cell cascodes
xcascode_ref  iref   vbc    foot   vss  sg13_lv_nmos w=8u   l=0.5u ng=2 m=8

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
xmirror_out   vbc    mirror vdd    vdd  sg13_lv_pmos w=4u   l=1u

* cell cascode density, so its Vgs tracks the cell cascodes
xcascode_bias vbc    vbc    shift  vss  sg13_lv_nmos w=8u   l=0.5u ng=2 m=2
* triode level shift, puts the cell foot at 0.18 V (ss_cold) to 0.25 V (ss_hot)
xshift        shift  vbc    vss    vss  sg13_lv_nmos w=1u   l=1.5u m=2

.ends pi_bias
