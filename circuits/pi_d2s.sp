* =============================================================================
* pi_d2s.sp  limiter and differential to single-ended converter
* =============================================================================
* Junction areas are left at zero, so the kit's MOS subcircuits compute them.

.subckt pi_d2s vdd vss in_p in_n out

* -----------------------------------------------------------------------------
* Tail reference
* -----------------------------------------------------------------------------
* Every tail mirrors (vdd - Vgs)/R of one rppd resistor, so the swing of each
* rppd-loaded stage tracks its loads. One unit is about 52 uA at tt.

xrref vdd   nref  vss   rppd             w=0.5u l=20u
xnref nref  nref  vss   vss sg13_lv_nmos w=2u   l=1u

* -----------------------------------------------------------------------------
* Limiter
* -----------------------------------------------------------------------------
* Stage 1 takes the load nodes directly. Its pair is the largest of the
* converter because it sets most of the offset, and L = 0.5 um keeps the
* kit's length mismatch, which does not shrink with area, small. Six tail
* units into 2.4 kohm give a gain of about 3.7 at tt and 2.8 at ss_hot. The
* loads are 2 um wide because the kit's width mismatch of rppd is absolute.

xt1   tail1 nref  vss   vss sg13_lv_nmos w=2u   l=1u    m=6
xm1p  o1n   in_p  tail1 vss sg13_lv_nmos w=32u  l=0.5u  ng=4
xm1n  o1p   in_n  tail1 vss sg13_lv_nmos w=32u  l=0.5u  ng=4
xr1p  vdd   o1p   vss   rppd             w=2u   l=18u
xr1n  vdd   o1n   vss   rppd             w=2u   l=18u

* Stage 2 limits. Four tail units into 4.7 kohm give about 0.8 V of full
* swing at tt, far wider than the linear range of the output pair. Its pair
* is sized for offset too, as stage 1 divides it by 4 only. Both stages give
* a gain of about 13 at tt and 8 at ss_hot.
xt2   tail2 nref  vss   vss sg13_lv_nmos w=2u   l=1u    m=4
xm2p  o2n   o1p   tail2 vss sg13_lv_nmos w=8u   l=0.25u ng=2
xm2n  o2p   o1n   tail2 vss sg13_lv_nmos w=8u   l=0.25u ng=2
xr2p  vdd   o2p   vss   rppd             w=1u   l=18u
xr2n  vdd   o2n   vss   rppd             w=1u   l=18u

* -----------------------------------------------------------------------------
* Complementary output stage
* -----------------------------------------------------------------------------
* A pair with a PMOS mirror load turns the limited swing into one clock with
* no bias loop, and its output swings from the tail node to vdd. Five tail
* units (about 260 uA at tt) drive the buffer input. The pair is wide for
* headroom, since its tail sits near 0.09 V at ss_cold.

xt3   tail3 nref  vss   vss sg13_lv_nmos w=2u   l=1u    m=5
xm3d  mirror o2n  tail3 vss sg13_lv_nmos w=5u   l=0.13u
xm3o  out   o2p   tail3 vss sg13_lv_nmos w=5u   l=0.13u
xp3d  mirror mirror vdd vdd sg13_lv_pmos w=6u   l=0.13u
xp3o  out   mirror vdd  vdd sg13_lv_pmos w=6u   l=0.13u

.ends pi_d2s
