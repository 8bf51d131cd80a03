* Wintab Thomas section start-up and common-mode overload

.param start=0 tramp=1u kick=0

* supply, references and driver
vsup vdd 0 dc {vdd} pwl(0 {start*vdd} {tramp} {vdd})
vgnd vss 0 0
evcm vcm 0 vdd 0 0.28
evld vld 0 vdd 0 0.28
edrv drv 0 vdd 0 0.28
vkick drvk drv pulse(0 {kick*0.72*vdd} 0.5u 10n 10n 1u)
vdp inp_drv drvk dc 0 ac 0.5
vdn inn_drv drvk dc 0 ac 0.5 180

* bias sinks, following the supply
bbp1 ibp1 vss i=25u*v(vdd)/{vdd}
bbo1 ibo1 vss i=25u*v(vdd)/{vdd}
bbp2 ibp2 vss i=25u*v(vdd)/{vdd}
bbo2 ibo2 vss i=25u*v(vdd)/{vdd}

* lossy integrator
x1 s1n s1p bpp bpn vcm ibp1 ibo1 vdd vss opamp_oa1
xr1p inp_drv s1p vss rppd w=1u l=12.18u b=0
xr1n inn_drv s1n vss rppd w=1u l=12.18u b=0
xrqp bpp s1p vss rppd w=1u l=12.18u b=0
xrqn bpn s1n vss rppd w=1u l=12.18u b=0
xrc1p bpp c1p vss rppd w=2u l=0.74u b=0
xrc1n bpn c1n vss rppd w=2u l=0.74u b=0
xc1p c1p s1p cap_cmim w=36.93u l=36.93u
xc1n c1n s1n cap_cmim w=36.93u l=36.93u

* integrator
x2 s2n s2p lpp lpn vcm ibp2 ibo2 vdd vss opamp_oa2
xr2p bpp s2p vss rppd w=1u l=12.18u b=0
xr2n bpn s2n vss rppd w=1u l=12.18u b=0
xrc2p lpp c2p vss rppd w=2u l=1.44u b=0
xrc2n lpn c2n vss rppd w=2u l=1.44u b=0
xc2p c2p s2p cap_cmim w=28.4u l=28.4u
xc2n c2n s2n cap_cmim w=28.4u l=28.4u

* feedback resistors, crossed to invert
xr3p lpn s1p vss rppd w=1u l=12.18u b=0
xr3n lpp s1n vss rppd w=1u l=12.18u b=0

* load
xrlp lpp vld vss rppd w=1u l=12.18u b=0
xrln lpn vld vss rppd w=1u l=12.18u b=0
clp lpp vss 0.2p
cln lpn vss 0.2p

.control
set num_threads=1

* small-signal response
ac dec 40 100k 1g
let gain_db = db(v(lpp) - v(lpn))
meas ac dc_gain_db find gain_db at=100k
meas ac peak_db max gain_db
meas ac f3db when gain_db=-3 fall=1
let f3db_mhz = f3db/1e6
print dc_gain_db peak_db f3db_mhz

* supply ramp in 1 us
tran 0.1n 6u 0 0.2n uic
let last = length(time) - 1
let vcm_a = v(vcm)[last]
let bpp_a = v(bpp)[last]
let bpn_a = v(bpn)[last]
let lpp_a = v(lpp)[last]
let lpn_a = v(lpn)[last]
let near_a = abs(bpp_a - vcm_a) < 0.05 & abs(bpn_a - vcm_a) < 0.05 & abs(lpp_a - vcm_a) < 0.05 & abs(lpn_a - vcm_a) < 0.05
let settled_a = near_a & abs(bpp_a - bpn_a) < 0.02 & abs(lpp_a - lpn_a) < 0.02
print vcm_a bpp_a bpn_a lpp_a lpn_a settled_a

* supply ramp in 10 us
alterparam tramp=10u
reset
tran 0.1n 15u 0 0.2n uic
let last = length(time) - 1
let vcm_b = v(vcm)[last]
let bpp_b = v(bpp)[last]
let bpn_b = v(bpn)[last]
let lpp_b = v(lpp)[last]
let lpn_b = v(lpn)[last]
let near_b = abs(bpp_b - vcm_b) < 0.05 & abs(bpn_b - vcm_b) < 0.05 & abs(lpp_b - vcm_b) < 0.05 & abs(lpn_b - vcm_b) < 0.05
let settled_b = near_b & abs(bpp_b - bpn_b) < 0.02 & abs(lpp_b - lpn_b) < 0.02
print vcm_b bpp_b bpn_b lpp_b lpn_b settled_b

* driver common mode at VDD for 1 us
alterparam start=1
alterparam kick=1
reset
tran 0.1n 6u 0 0.2n
let last = length(time) - 1
let vcm_c = v(vcm)[last]
let bpp_c = v(bpp)[last]
let bpn_c = v(bpn)[last]
let lpp_c = v(lpp)[last]
let lpn_c = v(lpn)[last]
let near_c = abs(bpp_c - vcm_c) < 0.05 & abs(bpn_c - vcm_c) < 0.05 & abs(lpp_c - vcm_c) < 0.05 & abs(lpn_c - vcm_c) < 0.05
let settled_c = near_c & abs(bpp_c - bpn_c) < 0.02 & abs(lpp_c - lpn_c) < 0.02
print vcm_c bpp_c bpn_c lpp_c lpn_c settled_c
.endc
.end
