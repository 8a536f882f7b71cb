* =============================================================================
* pi_dac.sp  7-bit binary current-steering DAC, 1 mA
* =============================================================================
* A code bit at 1 steers its cell to tail_q. as and ad are left at 0 on every
* MOS, so the kit's subcircuits compute the junction areas themselves.

.subckt pi_dac vdd vss vbn vbc code0 code1 code2 code3 code4 code5 code6
+ tail_i tail_q

* -----------------------------------------------------------------------------
* Switch drivers
* -----------------------------------------------------------------------------
* One unit driver for every unit, units equal to the cell weight, so every unit
* switches at the same instant. Spare drivers into dummy switch gates bring
* every code pin to the load of 64 units, so no bit lags behind the 50 ohm
* source of its pin (bit 0 and bit 6 switch within 0.02 ps of each other).

xdrive0   vdd vss code0 sel0 seln0  pi_dac_driver units=1
xdrive1   vdd vss code1 sel1 seln1  pi_dac_driver units=2
xdrive2   vdd vss code2 sel2 seln2  pi_dac_driver units=4
xdrive3   vdd vss code3 sel3 seln3  pi_dac_driver units=8
xdrive4   vdd vss code4 sel4 seln4  pi_dac_driver units=16
xdrive5   vdd vss code5 sel5 seln5  pi_dac_driver units=32
xdrive6   vdd vss code6 sel6 seln6  pi_dac_driver units=64

xspare0   vdd vss code0 spare0 sparen0  pi_dac_driver units=63
xspare1   vdd vss code1 spare1 sparen1  pi_dac_driver units=62
xspare2   vdd vss code2 spare2 sparen2  pi_dac_driver units=60
xspare3   vdd vss code3 spare3 sparen3  pi_dac_driver units=56
xspare4   vdd vss code4 spare4 sparen4  pi_dac_driver units=48
xspare5   vdd vss code5 spare5 sparen5  pi_dac_driver units=32

* dummy switch gates, one unit switch pair for each spare unit
xgate0    vss spare0  vss vss  sg13_lv_nmos w=1u l=0.13u ng=2 m=63
xgaten0   vss sparen0 vss vss  sg13_lv_nmos w=1u l=0.13u ng=2 m=63
xgate1    vss spare1  vss vss  sg13_lv_nmos w=1u l=0.13u ng=2 m=62
xgaten1   vss sparen1 vss vss  sg13_lv_nmos w=1u l=0.13u ng=2 m=62
xgate2    vss spare2  vss vss  sg13_lv_nmos w=1u l=0.13u ng=2 m=60
xgaten2   vss sparen2 vss vss  sg13_lv_nmos w=1u l=0.13u ng=2 m=60
xgate3    vss spare3  vss vss  sg13_lv_nmos w=1u l=0.13u ng=2 m=56
xgaten3   vss sparen3 vss vss  sg13_lv_nmos w=1u l=0.13u ng=2 m=56
xgate4    vss spare4  vss vss  sg13_lv_nmos w=1u l=0.13u ng=2 m=48
xgaten4   vss sparen4 vss vss  sg13_lv_nmos w=1u l=0.13u ng=2 m=48
xgate5    vss spare5  vss vss  sg13_lv_nmos w=1u l=0.13u ng=2 m=32
xgaten5   vss sparen5 vss vss  sg13_lv_nmos w=1u l=0.13u ng=2 m=32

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

.ends pi_dac
