* =============================================================================
* th_load.sp  track-and-hold switch that loads ckout
* =============================================================================
* The input is held mid-range by the bench through 50 ohm (hold_in).

.subckt th_load gate hold_in vss
* switch, the next stage's own size
xsw    hold_in gate hold vss  sg13_lv_nmos w=8u l=0.13u ng=4
* 200 fF hold capacitor
xchold hold    vss            cap_cmim     w=11.5u l=11.5u
* gate wire from the buffer, about 100 um
xcwire gate    vss            cparasitic   c=15f
.ends th_load
