* =============================================================================
* pi_dac_cell.sp  cascoded current cell with steering switches
* =============================================================================
* units is the weight, the m of every device, so a cell of weight k keeps the
* spread of k units. A unit has two fingers of each device, and a half unit is
* one finger (fingers=1). Halving the width of a single finger instead leaves
* a half unit 13% short, from the narrow-width shift of the threshold.
* as and ad are left at 0 on every MOS, so the kit's subcircuits compute the
* junction areas themselves.

.subckt pi_dac_cell vss vbn vbc sel seln tail_i tail_q units=1 fingers=2

* -----------------------------------------------------------------------------
* Source and cascode
* -----------------------------------------------------------------------------
* 12.5 um2 a unit, current sigma 1.4% (tt) and 1.5% (ss_cold) over 30 draws
xsource    foot   vbn  vss    vss  sg13_lv_nmos w={2.5u*fingers} l=2.5u
+                                               ng={fingers} m={units}
* W/L of 16 keeps Vdsat near 0.1 V
xcascode   common vbc  foot   vss  sg13_lv_nmos w={4u*fingers}   l=0.5u
+                                               ng={fingers} m={units}

* -----------------------------------------------------------------------------
* Steering switches
* -----------------------------------------------------------------------------
* With the clocks running the switch drops 96 to 102 mV at ss_cold (47 mV
* only with the tail held at 0.38 V). Wider switches would add tail
* capacitance.
xswitch_q  tail_q sel  common vss  sg13_lv_nmos w={0.5u*fingers} l=0.13u
+                                               ng={fingers} m={units}
xswitch_i  tail_i seln common vss  sg13_lv_nmos w={0.5u*fingers} l=0.13u
+                                               ng={fingers} m={units}

.ends pi_dac_cell
