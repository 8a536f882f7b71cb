* =============================================================================
* pi_d2s.sp  differential to single-ended converter with resistive preamp
* =============================================================================
* Junction areas are left at zero, so the kit's MOS subcircuits compute them.
* Two resistively loaded NMOS stages amplify the load node ahead of the
* coupling, and the self-biased inverters behind it square up the result.
* Every inverter is built from one unit (0.5u/1u, L = 0.13u) with m copies, so
* the replica, the gain stages and the loads share one trip point.

.subckt pi_d2s vdd vss in_p in_n out

* -----------------------------------------------------------------------------
* Preamp
* -----------------------------------------------------------------------------
* The pairs take the load node directly, which sits at 0.76 V at ss_hot and
* leaves about 0.16 V on the first tail. An rppd resistor sets the tail
* current, so it tracks the rppd loads. Gain is about 1.7 a stage at tt.

* reference, 12.8 kohm, 56 uA at tt
xrtail  vdd   nref  vss  rppd          w=0.5u  l=25u
xnref   nref  nref  vss  vss  sg13_lv_nmos  w=4u  l=0.5u

* stage A, 225 uA tail, 2.1 kohm loads
xntaila ptaila nref vss  vss  sg13_lv_nmos  w=4u  l=0.5u  m=4
xnpa    o1n   in_p  ptaila vss sg13_lv_nmos w=6u  l=0.13u
xnpb    o1p   in_n  ptaila vss sg13_lv_nmos w=6u  l=0.13u
xrla    vdd   o1n   vss  rppd          w=0.5u  l=4u
xrlb    vdd   o1p   vss  rppd          w=0.5u  l=4u

* stage B, same sizes
xntailb ptailb nref vss  vss  sg13_lv_nmos  w=4u  l=0.5u  m=4
xnpc    opp   o1p   ptailb vss sg13_lv_nmos w=6u  l=0.13u
xnpd    opn   o1n   ptailb vss sg13_lv_nmos w=6u  l=0.13u
xrlc    vdd   opn   vss  rppd          w=0.5u  l=4u
xrld    vdd   opp   vss  rppd          w=0.5u  l=4u

* -----------------------------------------------------------------------------
* Coupling and bias
* -----------------------------------------------------------------------------

* 1.0 pF, 7.6 ns with the 7.8 kohm bias resistor (9.4 ns at wcs)
xccp opp gp   cap_cmim w=26u  l=26u
xccn opn gn   cap_cmim w=26u  l=26u
* 7.8 kohm from the stiff replica node, so start-up charge drains in 8 ns
xrbp vrep gp vss rppd w=0.5u l=15u
xrbn vrep gn vss rppd w=0.5u l=15u

* replica of the unit at its trip point, two units for a low source impedance
xnrep vrep vrep vss vss sg13_lv_nmos w=0.5u l=0.13u m=2
xprep vrep vrep vdd vdd sg13_lv_pmos w=1u   l=0.13u m=2

* -----------------------------------------------------------------------------
* Gain stages
* -----------------------------------------------------------------------------

* stage 1, four units, a light load on the preamp
xn1p ap gp vss vss sg13_lv_nmos w=0.5u l=0.13u m=4
xp1p ap gp vdd vdd sg13_lv_pmos w=1u   l=0.13u m=4
xn1n an gn vss vss sg13_lv_nmos w=0.5u l=0.13u m=4
xp1n an gn vdd vdd sg13_lv_pmos w=1u   l=0.13u m=4
* diode loads, one unit, hold the common-mode gain near 4
xn1lp ap ap vss vss sg13_lv_nmos w=0.5u l=0.13u m=1
xp1lp ap ap vdd vdd sg13_lv_pmos w=1u   l=0.13u m=1
xn1ln an an vss vss sg13_lv_nmos w=0.5u l=0.13u m=1
xp1ln an an vdd vdd sg13_lv_pmos w=1u   l=0.13u m=1

* stage 2, four units
xn2p bp ap vss vss sg13_lv_nmos w=0.5u l=0.13u m=4
xp2p bp ap vdd vdd sg13_lv_pmos w=1u   l=0.13u m=4
xn2n bn an vss vss sg13_lv_nmos w=0.5u l=0.13u m=4
xp2n bn an vdd vdd sg13_lv_pmos w=1u   l=0.13u m=4
* diode loads, one unit. No cross-coupled loads, because with the preamp
* ahead they added about 10 ps of code-dependent delay at tt.
xn2lp bp bp vss vss sg13_lv_nmos w=0.5u l=0.13u m=1
xp2lp bp bp vdd vdd sg13_lv_pmos w=1u   l=0.13u m=1
xn2ln bn bn vss vss sg13_lv_nmos w=0.5u l=0.13u m=1
xp2ln bn bn vdd vdd sg13_lv_pmos w=1u   l=0.13u m=1

* stage 3, two units a side, the bn side a dummy that matches the load
xn3p cp bp vss vss sg13_lv_nmos w=0.5u l=0.13u m=2
xp3p cp bp vdd vdd sg13_lv_pmos w=1u   l=0.13u m=2
xn3n cn bn vss vss sg13_lv_nmos w=0.5u l=0.13u m=2
xp3n cn bn vdd vdd sg13_lv_pmos w=1u   l=0.13u m=2

* output inverter, four units for the buffer input
xn4 out cp vss vss sg13_lv_nmos w=0.5u l=0.13u m=4
xp4 out cp vdd vdd sg13_lv_pmos w=1u   l=0.13u m=4

.ends pi_d2s
