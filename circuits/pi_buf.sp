* =============================================================================
* pi_buf.sp  two inverters driving the track-and-hold switch gate
* =============================================================================
* Junction areas are left at zero, so the kit's MOS subcircuits compute them.

.subckt pi_buf vdd vss in out

* taper of about 2 a stage up to the switch gate and 15 fF of wire
xn1 mid    in     vss vss sg13_lv_nmos w=3.5u l=0.13u
xp1 mid    in     vdd vdd sg13_lv_pmos w=8u   l=0.13u
xn2 out    mid    vss vss sg13_lv_nmos w=7u   l=0.13u
xp2 out    mid    vdd vdd sg13_lv_pmos w=14u  l=0.13u

.ends pi_buf
