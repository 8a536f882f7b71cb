* =============================================================================
* pi_d2s.sp  limiter and differential to single-ended converter
* =============================================================================
* Junction areas are left at zero, so the kit's MOS subcircuits compute them.

.subckt pi_d2s vdd vss vbd in_p in_n out

* -----------------------------------------------------------------------------
* Tail reference
* -----------------------------------------------------------------------------
* Every tail mirrors 54 uA a unit, which 16 bleed fingers copy from vbd of
* pi_bias and so from the iref pin. A reference of (vdd - Vgs)/R lost about
* a third of its current at ss_hot, where the stages need it most.
* The gate capacitor holds nref while the tails settle from the balanced
* operating point into switching. Without it, the charge that the tail
* drains couple in drifts the stage currents, and so the delay, over several
* periods. Two 100 um2 gates give about 1.6 pF.

xpref nref  vbd   vdd   vdd sg13_lv_pmos w=160u l=1u    ng=16
xnref nref  nref  vss   vss sg13_lv_nmos w=2u   l=1u
xcref vss   nref  vss   vss sg13_lv_nmos w=10u  l=10u   m=2

* -----------------------------------------------------------------------------
* Limiter
* -----------------------------------------------------------------------------
* The first stage sets most of the offset, so its pair keeps a large area.
* Its drain node holds the slowest pole of the chain, and a kink in the load
* slope that arrives while this stage is linear moves the crossing by a
* code-dependent amount, so the node is kept light. Sixteen units into
* 0.75 kohm give a gain of about 3.3 at 4.4 GHz (tt).

xt1   tail1 nref  vss   vss sg13_lv_nmos w=2u   l=1u    m=16
xm1p  o1n   in_p  tail1 vss sg13_lv_nmos w=64u  l=0.4u  ng=16
xm1n  o1p   in_n  tail1 vss sg13_lv_nmos w=64u  l=0.4u  ng=16
xr1p  vdd   o1p   vss   rppd             w=2u   l=5.8u
xr1n  vdd   o1n   vss   rppd             w=2u   l=5.8u

* The second stage's gate is half the load of o1, but a pair of 1 um2 a
* side read 3.0 mV of offset sigma against 2.15 mV, so it keeps 2 um2. More
* current on a lower load keeps its own pole short.
xt2   tail2 nref  vss   vss sg13_lv_nmos w=2u   l=1u    m=5
xm2p  o2n   o1p   tail2 vss sg13_lv_nmos w=8u   l=0.25u ng=2
xm2n  o2p   o1n   tail2 vss sg13_lv_nmos w=8u   l=0.25u ng=2
xr2p  vdd   o2p   vss   rppd             w=1u   l=7u
xr2n  vdd   o2n   vss   rppd             w=1u   l=7u

* Three small stages at high current density follow. Their pairs stay
* linear over most of the swing, so a slope kink that follows the crossing
* by 25 to 50 ps (codes 96 to 112) still reaches the output stage. The third
* stage is the largest of them, as its offset is divided by a gain of only
* about 7.
xt3   tail3 nref  vss   vss sg13_lv_nmos w=2u   l=1u    m=4
xm3p  o3n   o2p   tail3 vss sg13_lv_nmos w=4u   l=0.18u
xm3n  o3p   o2n   tail3 vss sg13_lv_nmos w=4u   l=0.18u
xr3p  vdd   o3p   vss   rppd             w=1u   l=9u
xr3n  vdd   o3n   vss   rppd             w=1u   l=9u

xt4   tail4 nref  vss   vss sg13_lv_nmos w=2u   l=1u    m=2
xm4p  o4n   o3p   tail4 vss sg13_lv_nmos w=1.5u l=0.13u
xm4n  o4p   o3n   tail4 vss sg13_lv_nmos w=1.5u l=0.13u
xr4p  vdd   o4p   vss   rppd             w=1u   l=16u
xr4n  vdd   o4n   vss   rppd             w=1u   l=16u

* The last stage must steer the output pair fully at every corner, or the
* mirror stays on at fast corners and the duty cycle rises with the supply.
* Loads of 0.5 um by 9 um give about 0.67 V of swing at tt.
xt5   tail5 nref  vss   vss sg13_lv_nmos w=2u   l=1u    m=3
xm5p  o5n   o4p   tail5 vss sg13_lv_nmos w=2u   l=0.13u
xm5n  o5p   o4n   tail5 vss sg13_lv_nmos w=2u   l=0.13u
xr5p  vdd   o5p   vss   rppd             w=0.5u l=9u
xr5n  vdd   o5n   vss   rppd             w=0.5u l=9u

* -----------------------------------------------------------------------------
* Complementary output stage
* -----------------------------------------------------------------------------
* A pair with a PMOS mirror load turns the limited swing into one clock with
* no bias loop. Five units give the buffer an edge that keeps its output
* edges and duty inside their limits at ss_hot. The mirror turns off slowly
* once the pair steers away from it, so at ss_hot this stage and the first
* inverter still follow the limiter output for about 100 ps after the
* crossing. A diode wider than the output device turns it off faster (about
* 0.4 LSB at ss_hot). A narrower mirror with a higher inverter trip point
* took the duty cycle to 30% at ss_hot.

xt6   tail6 nref  vss   vss sg13_lv_nmos w=2u   l=1u    m=5
* 5 um keeps the pair's load on o5 light; narrower pairs pull the tail
* node further out of saturation at ss_hot
xm6d  mirror o5n  tail6 vss sg13_lv_nmos w=5u   l=0.13u ng=2
xm6o  stage o5p   tail6 vss sg13_lv_nmos w=5u   l=0.13u ng=2
xp6d  mirror mirror vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=2
xp6o  stage mirror vdd  vdd sg13_lv_pmos w=6u   l=0.13u ng=2

* -----------------------------------------------------------------------------
* Rail restore
* -----------------------------------------------------------------------------
* The first inverter is small, so it loads the mirror output little and
* draws little crowbar current from its slow edge. Its strong PMOS raises the
* trip point, which sets the duty cycle because the rising edge of the
* mirror output is the slower one. 2.4 um centres the duty between ss_hot
* and fast transistors at 1.32 V and 105 C on the extracted core.
xn7   restore stage vss vss sg13_lv_nmos w=1u   l=0.13u
xp7   restore stage vdd vdd sg13_lv_pmos w=2.4u l=0.13u

* taper of about 2 toward the buffer
xn8   out   restore vss vss sg13_lv_nmos w=1.6u l=0.13u
xp8   out   restore vdd vdd sg13_lv_pmos w=4u   l=0.13u

.ends pi_d2s
