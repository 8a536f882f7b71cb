* =============================================================================
* pi_dac.sp  7-bit binary current-steering DAC, 1 mA
* =============================================================================
* A code bit at 1 steers its cell to tail_q. as and ad are left at 0 on every
* MOS, so the kit's subcircuits compute the junction areas themselves.

.subckt pi_dac vdd vss vbn vbc code0 code1 code2 code3 code4 code5 code6
+ tail_i tail_q

* -----------------------------------------------------------------------------
* Code inverters
* -----------------------------------------------------------------------------
* Each bit drives seln through one inverter and sel through a second, so seln
* moves one inverter delay ahead of sel. A rising bit therefore leaves both
* switches of its cell off for a moment, and the tails take a charge glitch.
* Into held tails a 63 to 64 step settled to 0.03 LSB within 1 ns at tt. Bits
* 4 to 6 scale with the switch gates they drive, bits 0 to 3 use the smallest.

* bit 0, 1 unit
xinv_n0   seln0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv_p0   seln0 code0 vdd vdd sg13_lv_pmos w=1u   l=0.13u
xbuf_n0   sel0  seln0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf_p0   sel0  seln0 vdd vdd sg13_lv_pmos w=1u   l=0.13u

* bit 1, 2 units
xinv_n1   seln1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv_p1   seln1 code1 vdd vdd sg13_lv_pmos w=1u   l=0.13u
xbuf_n1   sel1  seln1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf_p1   sel1  seln1 vdd vdd sg13_lv_pmos w=1u   l=0.13u

* bit 2, 4 units
xinv_n2   seln2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv_p2   seln2 code2 vdd vdd sg13_lv_pmos w=1u   l=0.13u
xbuf_n2   sel2  seln2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf_p2   sel2  seln2 vdd vdd sg13_lv_pmos w=1u   l=0.13u

* bit 3, 8 units
xinv_n3   seln3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv_p3   seln3 code3 vdd vdd sg13_lv_pmos w=1u   l=0.13u
xbuf_n3   sel3  seln3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf_p3   sel3  seln3 vdd vdd sg13_lv_pmos w=1u   l=0.13u

* bit 4, 16 units
xinv_n4   seln4 code4 vss vss sg13_lv_nmos w=1u   l=0.13u
xinv_p4   seln4 code4 vdd vdd sg13_lv_pmos w=2u   l=0.13u
xbuf_n4   sel4  seln4 vss vss sg13_lv_nmos w=1u   l=0.13u
xbuf_p4   sel4  seln4 vdd vdd sg13_lv_pmos w=2u   l=0.13u

* bit 5, 32 units
xinv_n5   seln5 code5 vss vss sg13_lv_nmos w=2u   l=0.13u
xinv_p5   seln5 code5 vdd vdd sg13_lv_pmos w=4u   l=0.13u
xbuf_n5   sel5  seln5 vss vss sg13_lv_nmos w=2u   l=0.13u
xbuf_p5   sel5  seln5 vdd vdd sg13_lv_pmos w=4u   l=0.13u

* bit 6, 64 units
xinv_n6   seln6 code6 vss vss sg13_lv_nmos w=4u   l=0.13u
xinv_p6   seln6 code6 vdd vdd sg13_lv_pmos w=8u   l=0.13u
xbuf_n6   sel6  seln6 vss vss sg13_lv_nmos w=4u   l=0.13u
xbuf_p6   sel6  seln6 vdd vdd sg13_lv_pmos w=8u   l=0.13u

* -----------------------------------------------------------------------------
* Binary cells
* -----------------------------------------------------------------------------
xcell0  vss vbn vbc sel0 seln0 tail_i tail_q pi_dac_cell units=1
xcell1  vss vbn vbc sel1 seln1 tail_i tail_q pi_dac_cell units=2
xcell2  vss vbn vbc sel2 seln2 tail_i tail_q pi_dac_cell units=4
xcell3  vss vbn vbc sel3 seln3 tail_i tail_q pi_dac_cell units=8
xcell4  vss vbn vbc sel4 seln4 tail_i tail_q pi_dac_cell units=16
xcell5  vss vbn vbc sel5 seln5 tail_i tail_q pi_dac_cell units=32
xcell6  vss vbn vbc sel6 seln6 tail_i tail_q pi_dac_cell units=64

* -----------------------------------------------------------------------------
* Fixed half units
* -----------------------------------------------------------------------------
* Each is one finger of a unit cell, so it carries exactly half a unit. It
* keeps the full switch pair with one leg held on and one held off, so every
* cell sees the same drain and each tail the same junctions at any code.
xfixed_i  vss vbn vbc vss vdd tail_i tail_q pi_dac_cell units=1 fingers=1
xfixed_q  vss vbn vbc vdd vss tail_i tail_q pi_dac_cell units=1 fingers=1

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
* each tail runs about 100 um along the switch row to its pair
xwire_i   tail_i vss cparasitic c=15f
xwire_q   tail_q vss cparasitic c=15f

.ends pi_dac
