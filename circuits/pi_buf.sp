* =============================================================================
* pi_buf.sp  two inverters driving the track-and-hold switch gate
* =============================================================================
* Junction areas are left at zero, so the kit's MOS subcircuits compute them.

.subckt pi_buf vdd vss in out

* First inverter, about 10 fF on the converter output. The strong PMOS raises
* its trip, so the sampling edge is taken early in the fall of the converter
* output, where its shape depends least on the code. The trip also sets the
* duty, because the rising converter edge is the slower one.
xn1 mid in  vss vss sg13_lv_nmos w=2.5u l=0.13u
xp1 mid in  vdd vdd sg13_lv_pmos w=6u   l=0.13u

* second inverter, fan-out 2.8, sized for the 8 um gate and 15 fF of wire
xn2 out mid vss vss sg13_lv_nmos w=8u   l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w=16u  l=0.13u

.ends pi_buf
