* Wintab resistor bank from top to sum at each code

.param itest=10u
.param bit0=0 bit1=0 bit2=0
.csparam itest={itest}

* drawn unit counts and switch widths in um
.csparam n0=42 n1=45 n2=48 n3=51 n4=54 n5=57 n6=61 n7=65
.csparam w0=15.48 w1=14.44 w2=13.54 w3=12.74 w4=12.04 w5=11.4 w6=10.66 w7=10

* supplies, summing node at vcm and code pins
vsup vdd 0 {vdd}
vgnd vss 0 0
vsum sum 0 {0.28*vdd}
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}

xdut top sum b0 b1 b2 vdd vss bank
itop vss top {itest}

* one unit and the code 7 switch alone
xunit unit vss vss rppd w=3.36u l=0.5u b=0
iunit vss unit {itest}
xswitch drain vdd sum vss sg13_lv_nmos w=10u l=0.13u ng=2
iswitch vss drain {itest}

.control
set num_threads=1

* code 0
alterparam bit0=0
alterparam bit1=0
alterparam bit2=0
reset
op
let r = (v(top) - v(sum))/itest
let margin = (v(xdut.g0) - (v(xdut.g1) + v(xdut.g2) + v(xdut.g3) + v(xdut.g4) + v(xdut.g5) + v(xdut.g6) + v(xdut.g7)))/v(vdd)
set r0 = $&r
set margin0 = $&margin

* code 1
alterparam bit0=1
alterparam bit1=0
alterparam bit2=0
reset
op
let r = (v(top) - v(sum))/itest
let margin = (v(xdut.g1) - (v(xdut.g0) + v(xdut.g2) + v(xdut.g3) + v(xdut.g4) + v(xdut.g5) + v(xdut.g6) + v(xdut.g7)))/v(vdd)
set r1 = $&r
set margin1 = $&margin

* code 2
alterparam bit0=0
alterparam bit1=1
alterparam bit2=0
reset
op
let r = (v(top) - v(sum))/itest
let margin = (v(xdut.g2) - (v(xdut.g0) + v(xdut.g1) + v(xdut.g3) + v(xdut.g4) + v(xdut.g5) + v(xdut.g6) + v(xdut.g7)))/v(vdd)
set r2 = $&r
set margin2 = $&margin

* code 3
alterparam bit0=1
alterparam bit1=1
alterparam bit2=0
reset
op
let r = (v(top) - v(sum))/itest
let margin = (v(xdut.g3) - (v(xdut.g0) + v(xdut.g1) + v(xdut.g2) + v(xdut.g4) + v(xdut.g5) + v(xdut.g6) + v(xdut.g7)))/v(vdd)
set r3 = $&r
set margin3 = $&margin

* code 4
alterparam bit0=0
alterparam bit1=0
alterparam bit2=1
reset
op
let r = (v(top) - v(sum))/itest
let margin = (v(xdut.g4) - (v(xdut.g0) + v(xdut.g1) + v(xdut.g2) + v(xdut.g3) + v(xdut.g5) + v(xdut.g6) + v(xdut.g7)))/v(vdd)
set r4 = $&r
set margin4 = $&margin

* code 5
alterparam bit0=1
alterparam bit1=0
alterparam bit2=1
reset
op
let r = (v(top) - v(sum))/itest
let margin = (v(xdut.g5) - (v(xdut.g0) + v(xdut.g1) + v(xdut.g2) + v(xdut.g3) + v(xdut.g4) + v(xdut.g6) + v(xdut.g7)))/v(vdd)
set r5 = $&r
set margin5 = $&margin

* code 6
alterparam bit0=0
alterparam bit1=1
alterparam bit2=1
reset
op
let r = (v(top) - v(sum))/itest
let margin = (v(xdut.g6) - (v(xdut.g0) + v(xdut.g1) + v(xdut.g2) + v(xdut.g3) + v(xdut.g4) + v(xdut.g5) + v(xdut.g7)))/v(vdd)
set r6 = $&r
set margin6 = $&margin

* code 7
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
reset
op
let r = (v(top) - v(sum))/itest
let margin = (v(xdut.g7) - (v(xdut.g0) + v(xdut.g1) + v(xdut.g2) + v(xdut.g3) + v(xdut.g4) + v(xdut.g5) + v(xdut.g6)))/v(vdd)
set r7 = $&r
set margin7 = $&margin

* each code against its units and switch measured alone
let r_unit_ohm = v(unit)/itest
let r_switch_ohm = (v(drain) - v(sum))/itest
let rk = vector(8)
let expected = vector(8)
let margins = vector(8)
let rk[0] = $r0
let expected[0] = $&n0*r_unit_ohm + r_switch_ohm*10/$&w0
let margins[0] = $margin0
let rk[1] = $r1
let expected[1] = $&n1*r_unit_ohm + r_switch_ohm*10/$&w1
let margins[1] = $margin1
let rk[2] = $r2
let expected[2] = $&n2*r_unit_ohm + r_switch_ohm*10/$&w2
let margins[2] = $margin2
let rk[3] = $r3
let expected[3] = $&n3*r_unit_ohm + r_switch_ohm*10/$&w3
let margins[3] = $margin3
let rk[4] = $r4
let expected[4] = $&n4*r_unit_ohm + r_switch_ohm*10/$&w4
let margins[4] = $margin4
let rk[5] = $r5
let expected[5] = $&n5*r_unit_ohm + r_switch_ohm*10/$&w5
let margins[5] = $margin5
let rk[6] = $r6
let expected[6] = $&n6*r_unit_ohm + r_switch_ohm*10/$&w6
let margins[6] = $margin6
let rk[7] = $r7
let expected[7] = $&n7*r_unit_ohm + r_switch_ohm*10/$&w7
let margins[7] = $margin7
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
let decode_margin_pct = 100*vecmin(margins)
print r0_ohm r1_ohm r2_ohm r3_ohm r4_ohm r5_ohm r6_ohm r7_ohm
print r_unit_ohm r_switch_ohm
print ladder_error_pct step_max_pct step_error_pct nearest_error_pct decode_margin_pct
.endc
.end
