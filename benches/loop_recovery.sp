* Wintab Thomas loop recovery from forced-high outputs and a supply ramp

.param tramp=1u force=1 ramp=0
.csparam ramp_time={tramp}

* supply and ideal references
vsup vdd 0 pwl(0 {(1-ramp)*vdd} {tramp} {vdd})
vgnd vss 0 0
evcm vcm 0 vdd 0 0.28
evld vld 0 vdd 0 0.28
edrv drv 0 vdd 0 0.28
vdp inp drv 0
vdn inn drv 0

* bias sinks, scaled with the supply
bbp1 ibp1 vss i=25u*v(vdd)/{vdd}
bbo1 ibo1 vss i=25u*v(vdd)/{vdd}
bbp2 ibp2 vss i=25u*v(vdd)/{vdd}
bbo2 ibo2 vss i=25u*v(vdd)/{vdd}

* C1 and C2 with their leads as the section draws them
.include branches.inc

* lossy integrator
x1 s1n s1p bpp bpn vcm ibp1 ibo1 vdd vss opamp_oa1
xr1p inp s1p vss rppd w=1u l=12.18u b=0
xr1n inn s1n vss rppd w=1u l=12.18u b=0
xrqp bpp s1p vss rppd w=1u l=12.18u b=0
xrqn bpn s1n vss rppd w=1u l=12.18u b=0
xc1 bpp bpn s1p s1n vss branch_c1

* integrator
x2 s2n s2p lpp lpn vcm ibp2 ibo2 vdd vss opamp_oa2
xr2p bpp s2p vss rppd w=1u l=12.18u b=0
xr2n bpn s2n vss rppd w=1u l=12.18u b=0
xc2 lpp lpn s2p s2n vss branch_c2

* R3 crossed back to OA1
xr3p lpn s1p vss rppd w=1u l=12.18u b=0
xr3n lpp s1n vss rppd w=1u l=12.18u b=0

* Return the loads to their own source at the vcm level, never to vcm itself,
* because a load on the op-amps' reference closes a positive common-mode loop.
xrlp lpp vld vss rppd w=1u l=12.18u b=0
xrln lpn vld vss rppd w=1u l=12.18u b=0
clp lpp vss 0.2p
cln lpn vss 0.2p

* Hold the outputs at VDD while the forced run solves its operating point. Without uic
* they are released at t = 0, and the ramp run sets them to 0 and uses uic. ngspice 45
* evaluates these parameters again after alterparam and reset.
.ic v(bpp)={force*vdd} v(bpn)={force*vdd} v(lpp)={force*vdd} v(lpn)={force*vdd}

.control
set num_threads=1

* Both runs stop well past the 5 us row, so a loop that never settles reads the stop time
* and fails the row instead of passing on a short window.

* release the forced outputs at t = 0
tran 2n 8u 0 5n
let bp_shift = (v(bpp) + v(bpn))/2 - v(vcm)
let lp_shift = (v(lpp) + v(lpn))/2 - v(vcm)
let bp_dm = abs(v(bpp) - v(bpn))
let lp_dm = abs(v(lpp) - v(lpn))
let away = abs(bp_shift) gt 0.02 or bp_dm gt 0.02 or abs(lp_shift) gt 0.02 or lp_dm gt 0.02
let settle_force_us = vecmax(time*away)*1e6
* keep the figure past the next plot
set settle_force = $&settle_force_us

* The time to within 20 mV of the end state tells a slow recovery from a static
* common-mode offset of the CMFB, which the vcm window alone cannot.
let last = length(time) - 1
let moving = abs(bp_shift - bp_shift[last]) gt 0.02 or bp_dm gt 0.02 or abs(lp_shift - lp_shift[last]) gt 0.02 or lp_dm gt 0.02
let recover_force_us = vecmax(time*moving)*1e6
let force_bp_cm_mv = 1e3*bp_shift[last]
let force_lp_cm_mv = 1e3*lp_shift[last]
print settle_force_us recover_force_us force_bp_cm_mv force_lp_cm_mv

* ramp the supply from 0 with every node at 0
alterparam force=0
alterparam ramp=1
reset
let stop = ramp_time + 7u
tran 2n $&stop 0 5n uic
let bp_shift = (v(bpp) + v(bpn))/2 - v(vcm)
let lp_shift = (v(lpp) + v(lpn))/2 - v(vcm)
let bp_dm = abs(v(bpp) - v(bpn))
let lp_dm = abs(v(lpp) - v(lpn))
let away = abs(bp_shift) gt 0.02 or bp_dm gt 0.02 or abs(lp_shift) gt 0.02 or lp_dm gt 0.02
let settle_ramp_us = vecmax(time*away)*1e6
let last = length(time) - 1
let moving = abs(bp_shift - bp_shift[last]) gt 0.02 or bp_dm gt 0.02 or abs(lp_shift - lp_shift[last]) gt 0.02 or lp_dm gt 0.02
let recover_ramp_us = vecmax(time*moving)*1e6
let ramp_bp_cm_mv = 1e3*bp_shift[last]
let ramp_lp_cm_mv = 1e3*lp_shift[last]
print settle_ramp_us recover_ramp_us ramp_bp_cm_mv ramp_lp_cm_mv

* take the slower of the two
let settle_force_us = $settle_force
let settle_us = (settle_force_us gt settle_ramp_us)*settle_force_us + (settle_force_us le settle_ramp_us)*settle_ramp_us
print settle_us
.endc
.end
