* Section operating point with the real bias, CMFB and output stages

.param code=3
.options klu rshunt=1e12

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* code pins, b0 least significant
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 0 {vdd*floor(code/4)}

* driver held at the section's vcm
evcm drive 0 vcm 0 1
vinp inp drive dc 0
vinn inn drive dc 0

xdut inp inn lpp lpn bpp bpn b0 b1 b2 vcm vdd vss biquad

* bench load as in the op bench
vload load 0 {0.28*vdd}
rlp lpp load 3.2k
rln lpn load 3.2k
clp lpp vss 0.2p
cln lpn vss 0.2p

.control
set num_threads=1
op

* common modes against vcm
let lp_cm_mv = 1e3*((v(lpp) + v(lpn))/2 - v(vcm))
let bp_cm_mv = 1e3*((v(bpp) + v(bpn))/2 - v(vcm))
let s1_cm_mv = 1e3*((v(xdut.s1p) + v(xdut.s1n))/2 - v(vcm))
let s2_cm_mv = 1e3*((v(xdut.s2p) + v(xdut.s2n))/2 - v(vcm))
let vcm_v = v(vcm)
print lp_cm_mv bp_cm_mv s1_cm_mv s2_cm_mv vcm_v

* references into each op-amp
let oa1_ibp_ua = 1e6*@n.xdut.xoa1.xmb1.nsg13_lv_pmos[ids]
let oa1_ibo_ua = 1e6*@n.xdut.xoa1.xmb2.nsg13_lv_pmos[ids]
let oa2_ibp_ua = 1e6*@n.xdut.xoa2.xmb1.nsg13_lv_pmos[ids]
let oa2_ibo_ua = 1e6*@n.xdut.xoa2.xmb2.nsg13_lv_pmos[ids]
print oa1_ibp_ua oa1_ibo_ua oa2_ibp_ua oa2_ibo_ua

* OA1 CMFB balance
let oa1_tail_ratio = @n.xdut.xoa1.xm5_1.nsg13_lv_pmos[ids]/@n.xdut.xoa1.xmb1.nsg13_lv_pmos[ids]
let oa1_ctail_ratio = @n.xdut.xoa1.xm10_1.nsg13_lv_pmos[ids]/@n.xdut.xoa1.xmb1.nsg13_lv_pmos[ids]
let oa1_mirror_ratio = 0.91*@n.xdut.xoa1.xm3_1.nsg13_lv_nmos[ids]/@n.xdut.xoa1.xm11_1.nsg13_lv_nmos[ids]
let oa1_m8_ua = 2e6*@n.xdut.xoa1.xm8_1.nsg13_lv_pmos[ids]
let oa1_m9_ua = 2e6*@n.xdut.xoa1.xm9_1.nsg13_lv_pmos[ids]
let oa1_gm8_us = 2e6*@n.xdut.xoa1.xm8_1.nsg13_lv_pmos[gm]
let oa1_cmc = v(xdut.xoa1.cmc)
let oa1_xa = v(xdut.xoa1.xa)
let oa1_ctail = v(xdut.xoa1.ctail)
let oa1_vdsat_load = @n.xdut.xoa1.xm3_1.nsg13_lv_nmos[vdss]
print oa1_tail_ratio oa1_ctail_ratio oa1_mirror_ratio oa1_m8_ua oa1_m9_ua oa1_gm8_us oa1_cmc oa1_xa oa1_ctail oa1_vdsat_load

* OA2 CMFB balance
let oa2_tail_ratio = @n.xdut.xoa2.xm5_1.nsg13_lv_pmos[ids]/@n.xdut.xoa2.xmb1.nsg13_lv_pmos[ids]
let oa2_ctail_ratio = @n.xdut.xoa2.xm10_1.nsg13_lv_pmos[ids]/@n.xdut.xoa2.xmb1.nsg13_lv_pmos[ids]
let oa2_mirror_ratio = 0.91*@n.xdut.xoa2.xm3_1.nsg13_lv_nmos[ids]/@n.xdut.xoa2.xm11_1.nsg13_lv_nmos[ids]
let oa2_m8_ua = 2e6*@n.xdut.xoa2.xm8_1.nsg13_lv_pmos[ids]
let oa2_m9_ua = 2e6*@n.xdut.xoa2.xm9_1.nsg13_lv_pmos[ids]
let oa2_gm8_us = 2e6*@n.xdut.xoa2.xm8_1.nsg13_lv_pmos[gm]
let oa2_cmc = v(xdut.xoa2.cmc)
let oa2_xa = v(xdut.xoa2.xa)
let oa2_ctail = v(xdut.xoa2.ctail)
print oa2_tail_ratio oa2_ctail_ratio oa2_mirror_ratio oa2_m8_ua oa2_m9_ua oa2_gm8_us oa2_cmc oa2_xa oa2_ctail

* output stages: driver and source saturation voltages, and the output currents
let oa1_vdsat_driver = @n.xdut.xoa1.xm6a_1.nsg13_lv_nmos[vdss]
let oa2_vdsat_driver = @n.xdut.xoa2.xm6a_1.nsg13_lv_nmos[vdss]
let oa1_vdsat_source = @n.xdut.xoa1.xm7a_1.nsg13_lv_pmos[vdss]
let oa2_vdsat_source = @n.xdut.xoa2.xm7a_1.nsg13_lv_pmos[vdss]
let oa1_driver_ua = 2e6*@n.xdut.xoa1.xm6a_1.nsg13_lv_nmos[ids]
let oa2_driver_ua = 2e6*@n.xdut.xoa2.xm6a_1.nsg13_lv_nmos[ids]
print oa1_vdsat_driver oa2_vdsat_driver oa1_vdsat_source oa2_vdsat_source oa1_driver_ua oa2_driver_ua

* selected switches of code 3 on each summing node
let sw_s1_ohm = 1/@n.xdut.xr1p.xs3.nsg13_lv_nmos[gds]
let sw_s2_ohm = 1/@n.xdut.xr2p.xs3.nsg13_lv_nmos[gds]
print sw_s1_ohm sw_s2_ohm
.endc
.end
