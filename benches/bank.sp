* Wintab resistor bank from top to sum at each code

.param itest=10u
.param code=0
.csparam itest={itest}

* switch widths in um
.csparam w0=15.48 w1=14.44 w2=13.54 w3=12.74 w4=12.04 w5=11.4 w6=10.66 w7=10

* supplies, summing node at vcm and one-hot gates
vsup vdd 0 {vdd}
vgnd vss 0 0
vsum sum 0 {0.28*vdd}
vg0 g0 0 {code == 0 ? vdd : 0}
vg1 g1 0 {code == 1 ? vdd : 0}
vg2 g2 0 {code == 2 ? vdd : 0}
vg3 g3 0 {code == 3 ? vdd : 0}
vg4 g4 0 {code == 4 ? vdd : 0}
vg5 g5 0 {code == 5 ? vdd : 0}
vg6 g6 0 {code == 6 ? vdd : 0}
vg7 g7 0 {code == 7 ? vdd : 0}

xdut top sum g0 g1 g2 g3 g4 g5 g6 g7 vss bank
itop vss top {itest}

* each segment size and the code 7 switch alone
xbase base vss vss rppd w=0.72u l=2u b=0
ibase vss base {itest}
xstep3 step3 vss vss rppd w=3.395u l=2u b=0
istep3 vss step3 {itest}
xstep4 step4 vss vss rppd w=2.545u l=2u b=0
istep4 vss step4 {itest}
xswitch drain vdd sum vss sg13_lv_nmos w=10u l=0.13u ng=2
iswitch vss drain {itest}

.control
set num_threads=1

* R_k at each code
let rk = vector(8)
alterparam code=0
reset
op
let rk[0] = (v(top) - v(sum))/itest
alterparam code=1
reset
op
let rk[1] = (v(top) - v(sum))/itest
alterparam code=2
reset
op
let rk[2] = (v(top) - v(sum))/itest
alterparam code=3
reset
op
let rk[3] = (v(top) - v(sum))/itest
alterparam code=4
reset
op
let rk[4] = (v(top) - v(sum))/itest
alterparam code=5
reset
op
let rk[5] = (v(top) - v(sum))/itest
alterparam code=6
reset
op
let rk[6] = (v(top) - v(sum))/itest
alterparam code=7
reset
op
let rk[7] = (v(top) - v(sum))/itest

* each code against its segments and switch measured alone
let r_base_ohm = v(base)/itest
let r_step3_ohm = v(step3)/itest
let r_step4_ohm = v(step4)/itest
let r_switch_ohm = (v(drain) - v(sum))/itest
let expected = vector(8)
let expected[0] = 3*r_base_ohm + r_switch_ohm*10/$&w0
let expected[1] = 3*r_base_ohm + r_step3_ohm + r_switch_ohm*10/$&w1
let expected[2] = 3*r_base_ohm + 2*r_step3_ohm + r_switch_ohm*10/$&w2
let expected[3] = 3*r_base_ohm + 3*r_step3_ohm + r_switch_ohm*10/$&w3
let expected[4] = 3*r_base_ohm + 4*r_step3_ohm + r_switch_ohm*10/$&w4
let expected[5] = 3*r_base_ohm + 5*r_step3_ohm + r_switch_ohm*10/$&w5
let expected[6] = 3*r_base_ohm + 5*r_step3_ohm + r_step4_ohm + r_switch_ohm*10/$&w6
let expected[7] = 3*r_base_ohm + 5*r_step3_ohm + 2*r_step4_ohm + r_switch_ohm*10/$&w7
let r0_ohm = rk[0]
let r1_ohm = rk[1]
let r2_ohm = rk[2]
let r3_ohm = rk[3]
let r4_ohm = rk[4]
let r5_ohm = rk[5]
let r6_ohm = rk[6]
let r7_ohm = rk[7]
let ladder_error_pct = 100*vecmax(abs(rk/expected - 1))

* steps and the nearest-code error they leave
let steps = vector(7)
let steps[0] = rk[1]/rk[0]
let steps[1] = rk[2]/rk[1]
let steps[2] = rk[3]/rk[2]
let steps[3] = rk[4]/rk[3]
let steps[4] = rk[5]/rk[4]
let steps[5] = rk[6]/rk[5]
let steps[6] = rk[7]/rk[6]
let step_max_pct = 100*(vecmax(steps) - 1)
let step_error_pct = 100*vecmax(abs(steps - 1.07))
let nearest_error_pct = 100*vecmax((steps - 1)/(steps + 1))
print r0_ohm r1_ohm r2_ohm r3_ohm r4_ohm r5_ohm r6_ohm r7_ohm
print r_base_ohm r_step3_ohm r_step4_ohm r_switch_ohm
print ladder_error_pct step_max_pct step_error_pct nearest_error_pct
.endc
.end
