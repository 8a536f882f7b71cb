* =============================================================================
* pi_buf.sp  inverter chain driving the track-and-hold switch gate
* =============================================================================
* Junction areas are left at zero, so the kit's MOS subcircuits compute them.

.subckt pi_buf vdd vss in out

* The first inverter is small, so it loads the converter output little and
* draws little crowbar current from its slow edge. Its strong PMOS raises the
* trip point, which sets the duty cycle because the rising converter edge is
* the slower one.
xn1 first  in     vss vss sg13_lv_nmos w=0.8u l=0.13u
xp1 first  in     vdd vdd sg13_lv_pmos w=2.7u l=0.13u

* taper of about 2 a stage up to the switch gate and 15 fF of wire
xn2 second first  vss vss sg13_lv_nmos w=1.6u l=0.13u
xp2 second first  vdd vdd sg13_lv_pmos w=4u   l=0.13u
xn3 third  second vss vss sg13_lv_nmos w=3.5u l=0.13u
xp3 third  second vdd vdd sg13_lv_pmos w=8u   l=0.13u
xn4 out    third  vss vss sg13_lv_nmos w=7u   l=0.13u
xp4 out    third  vdd vdd sg13_lv_pmos w=14u  l=0.13u

.ends pi_buf
