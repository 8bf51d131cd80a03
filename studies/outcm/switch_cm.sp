* Bank at code 0 and code 7 with its summing end moved about vcm

.param itest=10u
.csparam itest={itest}

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* summing ends at vcm and 50 mV and 100 mV either side
vs_m100 s_m100 0 {0.28*vdd - 0.1}
vs_m50 s_m50 0 {0.28*vdd - 0.05}
vs_0 s_0 0 {0.28*vdd}
vs_p50 s_p50 0 {0.28*vdd + 0.05}
vs_p100 s_p100 0 {0.28*vdd + 0.1}

* code 0 and code 7, each forced from its top
xb0_m100 t0_m100 s_m100 vss vss vss vdd vss bank
ib0_m100 vss t0_m100 {itest}
xb7_m100 t7_m100 s_m100 vdd vdd vdd vdd vss bank
ib7_m100 vss t7_m100 {itest}
xb0_m50 t0_m50 s_m50 vss vss vss vdd vss bank
ib0_m50 vss t0_m50 {itest}
xb7_m50 t7_m50 s_m50 vdd vdd vdd vdd vss bank
ib7_m50 vss t7_m50 {itest}
xb0_0 t0_0 s_0 vss vss vss vdd vss bank
ib0_0 vss t0_0 {itest}
xb7_0 t7_0 s_0 vdd vdd vdd vdd vss bank
ib7_0 vss t7_0 {itest}
xb0_p50 t0_p50 s_p50 vss vss vss vdd vss bank
ib0_p50 vss t0_p50 {itest}
xb7_p50 t7_p50 s_p50 vdd vdd vdd vdd vss bank
ib7_p50 vss t7_p50 {itest}
xb0_p100 t0_p100 s_p100 vss vss vss vdd vss bank
ib0_p100 vss t0_p100 {itest}
xb7_p100 t7_p100 s_p100 vdd vdd vdd vdd vss bank
ib7_p100 vss t7_p100 {itest}

.control
set num_threads=1
op

* bank and selected switch against the summing level
let r0_m100_ohm = (v(t0_m100) - v(s_m100))/itest
let r7_m100_ohm = (v(t7_m100) - v(s_m100))/itest
let sw0_m100_ohm = 1/@n.xb0_m100.xs0.nsg13_lv_nmos[gds]
let sw7_m100_ohm = 1/@n.xb7_m100.xs7.nsg13_lv_nmos[gds]
print r0_m100_ohm r7_m100_ohm sw0_m100_ohm sw7_m100_ohm
let r0_m50_ohm = (v(t0_m50) - v(s_m50))/itest
let r7_m50_ohm = (v(t7_m50) - v(s_m50))/itest
let sw0_m50_ohm = 1/@n.xb0_m50.xs0.nsg13_lv_nmos[gds]
let sw7_m50_ohm = 1/@n.xb7_m50.xs7.nsg13_lv_nmos[gds]
print r0_m50_ohm r7_m50_ohm sw0_m50_ohm sw7_m50_ohm
let r0_0_ohm = (v(t0_0) - v(s_0))/itest
let r7_0_ohm = (v(t7_0) - v(s_0))/itest
let sw0_0_ohm = 1/@n.xb0_0.xs0.nsg13_lv_nmos[gds]
let sw7_0_ohm = 1/@n.xb7_0.xs7.nsg13_lv_nmos[gds]
print r0_0_ohm r7_0_ohm sw0_0_ohm sw7_0_ohm
let r0_p50_ohm = (v(t0_p50) - v(s_p50))/itest
let r7_p50_ohm = (v(t7_p50) - v(s_p50))/itest
let sw0_p50_ohm = 1/@n.xb0_p50.xs0.nsg13_lv_nmos[gds]
let sw7_p50_ohm = 1/@n.xb7_p50.xs7.nsg13_lv_nmos[gds]
print r0_p50_ohm r7_p50_ohm sw0_p50_ohm sw7_p50_ohm
let r0_p100_ohm = (v(t0_p100) - v(s_p100))/itest
let r7_p100_ohm = (v(t7_p100) - v(s_p100))/itest
let sw0_p100_ohm = 1/@n.xb0_p100.xs0.nsg13_lv_nmos[gds]
let sw7_p100_ohm = 1/@n.xb7_p100.xs7.nsg13_lv_nmos[gds]
print r0_p100_ohm r7_p100_ohm sw0_p100_ohm sw7_p100_ohm
.endc
.end
