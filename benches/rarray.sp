* Wintab rppd unit array tap ratios

.param itest=10u
.param on0=0 on1=0 on2=0 on3=0 on4=0 on5=0 on6=0 on7=0
.csparam itest={itest}

* drawn unit counts of each tap
.csparam n0=42 n1=45 n2=48 n3=51 n4=54 n5=57 n6=61 n7=65

* supplies and the summing node at vcm
vsup vdd 0 {vdd}
vgnd vss 0 0
vsum sum 0 {0.28*vdd}
vg0 g0 0 {on0*vdd}
vg1 g1 0 {on1*vdd}
vg2 g2 0 {on2*vdd}
vg3 g3 0 {on3*vdd}
vg4 g4 0 {on4*vdd}
vg5 g5 0 {on5*vdd}
vg6 g6 0 {on6*vdd}
vg7 g7 0 {on7*vdd}

xdut top sum g0 g1 g2 g3 g4 g5 g6 g7 vss rppd_array
itop vss top {itest}

.control
set num_threads=1

* tap 0 alone
alterparam on0=1
reset
op
let r = (v(top) - v(sum))/itest
set r0 = $&r

* tap 1 alone
alterparam on0=0
alterparam on1=1
reset
op
let r = (v(top) - v(sum))/itest
set r1 = $&r

* tap 2 alone
alterparam on1=0
alterparam on2=1
reset
op
let r = (v(top) - v(sum))/itest
set r2 = $&r

* tap 3 alone
alterparam on2=0
alterparam on3=1
reset
op
let r = (v(top) - v(sum))/itest
set r3 = $&r

* tap 4 alone
alterparam on3=0
alterparam on4=1
reset
op
let r = (v(top) - v(sum))/itest
set r4 = $&r

* tap 5 alone
alterparam on4=0
alterparam on5=1
reset
op
let r = (v(top) - v(sum))/itest
set r5 = $&r

* tap 6 alone
alterparam on5=0
alterparam on6=1
reset
op
let r = (v(top) - v(sum))/itest
set r6 = $&r

* tap 7 alone
alterparam on6=0
alterparam on7=1
reset
op
let r = (v(top) - v(sum))/itest
set r7 = $&r

* ratio of every tap to tap 0 against the drawn ratio
let errors = vector(8)
let errors[0] = abs(($r0/$r0)/($&n0/$&n0) - 1)
let errors[1] = abs(($r1/$r0)/($&n1/$&n0) - 1)
let errors[2] = abs(($r2/$r0)/($&n2/$&n0) - 1)
let errors[3] = abs(($r3/$r0)/($&n3/$&n0) - 1)
let errors[4] = abs(($r4/$r0)/($&n4/$&n0) - 1)
let errors[5] = abs(($r5/$r0)/($&n5/$&n0) - 1)
let errors[6] = abs(($r6/$r0)/($&n6/$&n0) - 1)
let errors[7] = abs(($r7/$r0)/($&n7/$&n0) - 1)
let r0_ohm = $r0
let r1_ohm = $r1
let r2_ohm = $r2
let r3_ohm = $r3
let r4_ohm = $r4
let r5_ohm = $r5
let r6_ohm = $r6
let r7_ohm = $r7
let tap_error_pct = 100*vecmax(errors)
print r0_ohm r1_ohm r2_ohm r3_ohm r4_ohm r5_ohm r6_ohm r7_ohm
print tap_error_pct
.endc
.end
