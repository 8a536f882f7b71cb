* =============================================================================
* pi_dac_driver.sp  switch driver of one DAC unit
* =============================================================================
* as and ad are left at 0 on every MOS, so the kit's subcircuits compute the
* junction areas themselves.
*
* sel follows code through two inverters. seln takes an always-on pass gate in
* place of the first inverter, so both reach their switch gates after two
* stages. A cell of weight k uses this driver with units = k, the m of every
* device, so every unit sees the same drive and load. The k unit drivers share
* their inner nets, as the layout draws them as one driver of k fingers.

.subckt pi_dac_driver vdd vss code sel seln units=1

* -----------------------------------------------------------------------------
* First stage
* -----------------------------------------------------------------------------
xinv_n    invert code   vss    vss  sg13_lv_nmos  w=0.3u  l=0.13u m={units}
xinv_p    invert code   vdd    vdd  sg13_lv_pmos  w=0.6u  l=0.13u m={units}

* Minimum width slows seln just enough that both switches overlap by 5 to
* 8 ps on either edge (tt), so the cell's common node never floats.
xpass_n   pass   vdd    code   vss  sg13_lv_nmos  w=0.15u l=0.13u m={units}
xpass_p   pass   vss    code   vdd  sg13_lv_pmos  w=0.3u  l=0.13u m={units}

* -----------------------------------------------------------------------------
* Switch gate stage
* -----------------------------------------------------------------------------
xsel_n    sel    invert vss    vss  sg13_lv_nmos  w=0.3u  l=0.13u m={units}
xsel_p    sel    invert vdd    vdd  sg13_lv_pmos  w=0.6u  l=0.13u m={units}
xseln_n   seln   pass   vss    vss  sg13_lv_nmos  w=0.3u  l=0.13u m={units}
xseln_p   seln   pass   vdd    vdd  sg13_lv_pmos  w=0.6u  l=0.13u m={units}

.ends pi_dac_driver
