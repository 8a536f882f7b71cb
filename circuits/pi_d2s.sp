* =============================================================================
* pi_d2s.sp  self-biased differential to single-ended converter
* =============================================================================
* Every inverter is built from one unit (0.5u/1u, L = 0.13u) with m copies, so
* the replica, the gain stages and the loads share one trip point and the
* common mode stays there from stage to stage. Junction areas are left at
* zero, so the kit's MOS subcircuits compute them.

.subckt pi_d2s vdd vss in_p in_n out

* -----------------------------------------------------------------------------
* Coupling and bias
* -----------------------------------------------------------------------------

* 1.0 pF, 8 ns with the 7.8 kohm bias resistor (10 ns at wcs)
xccp in_p gp   cap_cmim w=26u  l=26u
xccn in_n gn   cap_cmim w=26u  l=26u
* 7.8 kohm from the stiff replica node, so start-up charge drains in 8 ns
xrbp vrep gp vss rppd w=0.5u l=15u
xrbn vrep gn vss rppd w=0.5u l=15u

* replica of the unit at its trip point, two units for a low source impedance
xnrep vrep vrep vss vss sg13_lv_nmos w=0.5u l=0.13u m=2
xprep vrep vrep vdd vdd sg13_lv_pmos w=1u   l=0.13u m=2

* -----------------------------------------------------------------------------
* Gain stages
* -----------------------------------------------------------------------------

* stage 1, eight units for gm against the stage 2 load
xn1p ap gp vss vss sg13_lv_nmos w=0.5u l=0.13u m=8
xp1p ap gp vdd vdd sg13_lv_pmos w=1u   l=0.13u m=8
xn1n an gn vss vss sg13_lv_nmos w=0.5u l=0.13u m=8
xp1n an gn vdd vdd sg13_lv_pmos w=1u   l=0.13u m=8
* diode loads, two units, hold the common-mode gain near 4
xn1lp ap ap vss vss sg13_lv_nmos w=0.5u l=0.13u m=2
xp1lp ap ap vdd vdd sg13_lv_pmos w=1u   l=0.13u m=2
xn1ln an an vss vss sg13_lv_nmos w=0.5u l=0.13u m=2
xp1ln an an vdd vdd sg13_lv_pmos w=1u   l=0.13u m=2

* stage 2, four units
xn2p bp ap vss vss sg13_lv_nmos w=0.5u l=0.13u m=4
xp2p bp ap vdd vdd sg13_lv_pmos w=1u   l=0.13u m=4
xn2n bn an vss vss sg13_lv_nmos w=0.5u l=0.13u m=4
xp2n bn an vdd vdd sg13_lv_pmos w=1u   l=0.13u m=4
* equal diode and cross-coupled loads, one unit each: the cross pair cancels
* the diode conductance for the difference and doubles it for the common mode
xn2lp bp bp vss vss sg13_lv_nmos w=0.5u l=0.13u m=1
xp2lp bp bp vdd vdd sg13_lv_pmos w=1u   l=0.13u m=1
xn2ln bn bn vss vss sg13_lv_nmos w=0.5u l=0.13u m=1
xp2ln bn bn vdd vdd sg13_lv_pmos w=1u   l=0.13u m=1
xn2xp bp bn vss vss sg13_lv_nmos w=0.5u l=0.13u m=1
xp2xp bp bn vdd vdd sg13_lv_pmos w=1u   l=0.13u m=1
xn2xn bn bp vss vss sg13_lv_nmos w=0.5u l=0.13u m=1
xp2xn bn bp vdd vdd sg13_lv_pmos w=1u   l=0.13u m=1

* stage 3, two units a side; the bn side is a dummy that matches the load
xn3p cp bp vss vss sg13_lv_nmos w=0.5u l=0.13u m=2
xp3p cp bp vdd vdd sg13_lv_pmos w=1u   l=0.13u m=2
xn3n cn bn vss vss sg13_lv_nmos w=0.5u l=0.13u m=2
xp3n cn bn vdd vdd sg13_lv_pmos w=1u   l=0.13u m=2

* output inverter, four units for the buffer input, detector and filter
xn4 out cp vss vss sg13_lv_nmos w=0.5u l=0.13u m=4
xp4 out cp vdd vdd sg13_lv_pmos w=1u   l=0.13u m=4

* -----------------------------------------------------------------------------
* Activity detector
* -----------------------------------------------------------------------------
* The duty loop runs only while out toggles. With the clocks held, and while
* the start-up step keeps out at a rail, the loop is open and its filter sits
* at mid, so it can neither oscillate nor wind up.

* 20 fF and 10 kohm pass each edge of out as a 0.2 ns pulse
xcpulse out edge_pulse cap_cmim w=3.7u l=3.7u
xrpulse edge_pulse edge_bias vss rhigh w=0.5u l=3u
* the pulse node rests at vdd/4, below the detector threshold at every corner
xrbias1 vdd edge_bias vss rhigh w=0.5u l=60u
xrbias2 edge_bias vss vss rhigh w=0.5u l=20u
* detector discharges idle, 390 kohm pull-up restores it in about 80 ns
xndet idle edge_pulse vss vss sg13_lv_nmos w=0.5u l=0.13u
xrup  vdd idle vss rhigh w=0.5u l=120u
xcidle idle vss cap_cmim w=11.5u l=11.5u
* enable, minimum inverters
xnen  en  idle vss vss sg13_lv_nmos w=0.5u l=0.13u
xpen  en  idle vdd vdd sg13_lv_pmos w=1u   l=0.13u
xnenb enb en   vss vss sg13_lv_nmos w=0.5u l=0.13u
xpenb enb en   vdd vdd sg13_lv_pmos w=1u   l=0.13u

* -----------------------------------------------------------------------------
* Duty loop
* -----------------------------------------------------------------------------
* The filtered output is compared with vdd/2, and the pair steers a small
* current between the stage 1 outputs, which turns any offset of the chain into
* a fixed delay. Injecting behind the coupling keeps the 8 ns coupling pole out
* of the loop, so the loop has one pole at the filter.

* vdd/2 reference, 190 kohm each
xrmid1 vdd mid vss rhigh w=0.5u l=60u
xrmid2 mid vss vss rhigh w=0.5u l=60u
xcmid  mid vss     cap_cmim w=8u l=8u

* filter input gate, minimum size against 500 kohm
xnfg filter_in en  out vss sg13_lv_nmos w=0.5u l=0.13u
xpfg filter_in enb out vdd sg13_lv_pmos w=1u   l=0.13u
* 500 kohm and 0.2 pF, 100 ns
xrfilt filter_in filt vss rhigh w=0.5u l=156u
xcfilt filt vss     cap_cmim w=11.5u l=11.5u
* reset to mid while the loop is off
xnrst filt enb mid vss sg13_lv_nmos w=0.5u l=0.13u

* correction pair, long devices for low offset at about 15 uA each
xnc1 an filt tail vss sg13_lv_nmos w=2u l=0.5u
xnc2 ap mid  tail vss sg13_lv_nmos w=2u l=0.5u
xnct tail nbias vss vss sg13_lv_nmos w=2u l=1u
* matching sources put the tail current back, so only the difference moves
xpc1 ap pbias vdd vdd sg13_lv_pmos w=2u l=1u
xpc2 an pbias vdd vdd sg13_lv_pmos w=2u l=1u
* bias, about 15 uA from 37 kohm, off with the loop
xpref pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u
xpmir nbias pbias vdd vdd sg13_lv_pmos w=2u l=1u
xnmir nbias nbias vss vss sg13_lv_nmos w=1u l=1u
xnsw  pbias en ref vss sg13_lv_nmos w=1u l=0.13u
xrref ref vss vss rhigh w=0.5u l=11u

.ends pi_d2s
