* weaker pair's tail over codes 0 to 40, codes held one at a time
* =============================================================================
* interp_sweep.sp  tail excursion and phase of codes 0 to 40
* =============================================================================
* Ideal tail currents with 50 fF on each tail. Each code runs 28 ns from the
* balanced start, and its phase is the mean of four periods at the end.

.include ../circuits/pi_interp.sp
.param code=0 unit=7.8125u ct=50f
vdd vdd 0 {vdd}
vcip cki_src_p vdd PWL(0 -0.2 183.333p -0.2 216.667p 0 366.667p 0 433.333p -0.4 766.667p -0.4 800p -0.2 833.333p 0 1166.667p 0 1233.333p -0.4 1566.667p -0.4 1600p -0.2) r=800p
vcin cki_src_n vdd PWL(0 -0.2 183.333p -0.2 216.667p -0.4 366.667p -0.4 433.333p 0 766.667p 0 800p -0.2 833.333p -0.4 1166.667p -0.4 1233.333p 0 1566.667p 0 1600p -0.2) r=800p
vcqp ckq_src_p vdd PWL(0 -0.2 33.333p 0 366.667p 0 433.333p -0.4 766.667p -0.4 800p -0.2) r=0 td=200p
vcqn ckq_src_n vdd PWL(0 -0.2 33.333p -0.4 366.667p -0.4 433.333p 0 766.667p 0 800p -0.2) r=0 td=200p
rcip cki_src_p cki_p 50
rcin cki_src_n cki_n 50
rcqp ckq_src_p ckq_p 50
rcqn ckq_src_n ckq_n 50
ii tail_i 0 {(127.5-code)*unit}
iq tail_q 0 {(code+0.5)*unit}
xcti tail_i 0 cparasitic c={ct}
xctq tail_q 0 cparasitic c={ct}
xco_p out_p 0 cparasitic c=100f
xco_n out_n 0 cparasitic c=100f
xdut vdd 0 cki_p cki_n ckq_p ckq_n tail_i tail_q out_p out_n pi_interp
.control
save v(out_p) v(out_n) v(tail_i) v(tail_q) v(cki_src_p) v(cki_src_n)
foreach c 0 1 2 3 4 6 8 12 16 20 24 28 32 36 40
alterparam code=$c
reset
tran 1p 28.1n 0
let vd=v(out_p)-v(out_n)
let ref=v(cki_src_p)-v(cki_src_n)
let sum=0
foreach s 24.75n 25.55n 26.35n 27.15n
  meas tran dl trig ref val=0 rise=1 td=$s targ vd val=0 rise=1 td=$s
  let sum=sum+dl
end
let ph=sum/4*1e12
meas tran tqmax max v(tail_q) from=24.9n to=28.1n
meas tran tqmin min v(tail_q) from=24.9n to=28.1n
meas tran timax max v(tail_i) from=24.9n to=28.1n
meas tran timin min v(tail_i) from=24.9n to=28.1n
let dq=(tqmax-tqmin)*1e3
let di=(timax-timin)*1e3
echo "code $c phase $&ph tail_q_mv $&dq tail_q_top $&tqmax tail_i_mv $&di"
end
.endc
.end
