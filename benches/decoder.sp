* Wintab decoder driving one bank

.param itest=10u
.param bit0=0 bit1=0 bit2=0
.csparam itest={itest}

* supplies, summing node at vcm and code pins
vsup vdd 0 {vdd}
vgnd vss 0 0
vsum sum 0 {0.28*vdd}
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}

xdec b0 b1 b2 g0 g1 g2 g3 g4 g5 g6 g7 vdd vss decoder
xbank top sum g0 g1 g2 g3 g4 g5 g6 g7 vss bank
itop vss top {itest}

.control
set num_threads=1
let margins = vector(8)
let rk = vector(8)

* code 0
alterparam bit0=0
alterparam bit1=0
alterparam bit2=0
reset
op
let margins[0] = (v(g0) - (v(g1) + v(g2) + v(g3) + v(g4) + v(g5) + v(g6) + v(g7)))/v(vdd)
let rk[0] = (v(top) - v(sum))/itest

* code 1
alterparam bit0=1
alterparam bit1=0
alterparam bit2=0
reset
op
let margins[1] = (v(g1) - (v(g0) + v(g2) + v(g3) + v(g4) + v(g5) + v(g6) + v(g7)))/v(vdd)
let rk[1] = (v(top) - v(sum))/itest

* code 2
alterparam bit0=0
alterparam bit1=1
alterparam bit2=0
reset
op
let margins[2] = (v(g2) - (v(g0) + v(g1) + v(g3) + v(g4) + v(g5) + v(g6) + v(g7)))/v(vdd)
let rk[2] = (v(top) - v(sum))/itest

* code 3
alterparam bit0=1
alterparam bit1=1
alterparam bit2=0
reset
op
let margins[3] = (v(g3) - (v(g0) + v(g1) + v(g2) + v(g4) + v(g5) + v(g6) + v(g7)))/v(vdd)
let rk[3] = (v(top) - v(sum))/itest

* code 4
alterparam bit0=0
alterparam bit1=0
alterparam bit2=1
reset
op
let margins[4] = (v(g4) - (v(g0) + v(g1) + v(g2) + v(g3) + v(g5) + v(g6) + v(g7)))/v(vdd)
let rk[4] = (v(top) - v(sum))/itest

* code 5
alterparam bit0=1
alterparam bit1=0
alterparam bit2=1
reset
op
let margins[5] = (v(g5) - (v(g0) + v(g1) + v(g2) + v(g3) + v(g4) + v(g6) + v(g7)))/v(vdd)
let rk[5] = (v(top) - v(sum))/itest

* code 6
alterparam bit0=0
alterparam bit1=1
alterparam bit2=1
reset
op
let margins[6] = (v(g6) - (v(g0) + v(g1) + v(g2) + v(g3) + v(g4) + v(g5) + v(g7)))/v(vdd)
let rk[6] = (v(top) - v(sum))/itest

* code 7
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
reset
op
let margins[7] = (v(g7) - (v(g0) + v(g1) + v(g2) + v(g3) + v(g4) + v(g5) + v(g6)))/v(vdd)
let rk[7] = (v(top) - v(sum))/itest

* worst code and the bank through the decoder
let decode_margin_pct = 100*vecmin(margins)
let r0_ohm = rk[0]
let r1_ohm = rk[1]
let r2_ohm = rk[2]
let r3_ohm = rk[3]
let r4_ohm = rk[4]
let r5_ohm = rk[5]
let r6_ohm = rk[6]
let r7_ohm = rk[7]
print r0_ohm r1_ohm r2_ohm r3_ohm r4_ohm r5_ohm r6_ohm r7_ohm
print decode_margin_pct
.endc
.end
