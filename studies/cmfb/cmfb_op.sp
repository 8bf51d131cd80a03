* CMFB operating point of OA1 and OA2

* supplies and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
vref vcm 0 {0.28*vdd}
ibias1 ibp1 vss 25u
iout1 ibo1 vss 25u
ibias2 ibp2 vss 25u
iout2 ibo2 vss 25u

* OA1 with R1, R3, Rq and R2
xa1 ai1p ai1n ao1p ao1n vcm ibp1 ibo1 vdd vss opamp_oa1
xr1p1 ai1n vcm vss rppd w=1u l=12.18u b=0
xr3p1 ai1n vcm vss rppd w=1u l=12.18u b=0
xrqp1 ao1p ai1n vss rppd w=1u l=12.18u b=0
xr2p1 ao1p vcm vss rppd w=1u l=12.18u b=0
xr1n1 ai1p vcm vss rppd w=1u l=12.18u b=0
xr3n1 ai1p vcm vss rppd w=1u l=12.18u b=0
xrqn1 ao1n ai1p vss rppd w=1u l=12.18u b=0
xr2n1 ao1n vcm vss rppd w=1u l=12.18u b=0

* OA2 with R2, R3 and the bench load, DC feedback only
xa2 ai2p ai2n ao2p ao2n vcm ibp2 ibo2 vdd vss opamp_oa2
xr2p2 ai2n vcm vss rppd w=1u l=12.18u b=0
ldcp2 ao2p ai2n 1g
xr3p2 ao2p vcm vss rppd w=1u l=12.18u b=0
xrop2 ao2p vcm vss rppd w=1u l=12.18u b=0
xr2n2 ai2p vcm vss rppd w=1u l=12.18u b=0
ldcn2 ao2n ai2p 1g
xr3n2 ao2n vcm vss rppd w=1u l=12.18u b=0
xron2 ao2n vcm vss rppd w=1u l=12.18u b=0

.nodeset v(ao1p)={0.28*vdd} v(ao1n)={0.28*vdd} v(ao2p)={0.28*vdd} v(ao2n)={0.28*vdd} v(ibp1)={vdd-0.47} v(ibp2)={vdd-0.47} v(ibo1)={vdd-0.53} v(ibo2)={vdd-0.53}

.control
set num_threads=1
op

* OA1 tail and CMFB tail units against the reference, load unit against a diode unit
let oa1_out_cm_mv = 1e3*((v(ao1p) + v(ao1n))/2 - v(vcm))
let oa1_tail_ratio = 12*@n.xa1.xm5_1.nsg13_lv_pmos[ids]/(12*25e-6)
let oa1_ctail_ratio = 2*@n.xa1.xm10_1.nsg13_lv_pmos[ids]/(2*25e-6)
let oa1_mirror_ratio = @n.xa1.xm3_1.nsg13_lv_nmos[ids]/@n.xa1.xm11_1.nsg13_lv_nmos[ids]
let oa1_m8_ua = 2e6*@n.xa1.xm8_1.nsg13_lv_pmos[ids]
let oa1_m9_ua = 2e6*@n.xa1.xm9_1.nsg13_lv_pmos[ids]
let oa1_gm8_us = 2e6*@n.xa1.xm8_1.nsg13_lv_pmos[gm]
let oa1_gm11_us = 2e6*@n.xa1.xm11_1.nsg13_lv_nmos[gm]
let oa1_cmc = v(xa1.cmc)
let oa1_xa = v(xa1.xa)
let oa1_ctail = v(xa1.ctail)
let oa1_tail = v(xa1.tail)
let oa1_ibp = v(ibp1)
let oa1_vs_mv = 1e3*(v(xa1.vs) - v(vcm))
print oa1_out_cm_mv oa1_vs_mv oa1_tail_ratio oa1_ctail_ratio oa1_mirror_ratio oa1_m8_ua oa1_m9_ua oa1_gm8_us oa1_gm11_us oa1_cmc oa1_xa oa1_ctail oa1_tail oa1_ibp

* OA2 the same
let oa2_out_cm_mv = 1e3*((v(ao2p) + v(ao2n))/2 - v(vcm))
let oa2_tail_ratio = 12*@n.xa2.xm5_1.nsg13_lv_pmos[ids]/(12*25e-6)
let oa2_ctail_ratio = 2*@n.xa2.xm10_1.nsg13_lv_pmos[ids]/(2*25e-6)
let oa2_mirror_ratio = @n.xa2.xm3_1.nsg13_lv_nmos[ids]/@n.xa2.xm11_1.nsg13_lv_nmos[ids]
let oa2_m8_ua = 2e6*@n.xa2.xm8_1.nsg13_lv_pmos[ids]
let oa2_m9_ua = 2e6*@n.xa2.xm9_1.nsg13_lv_pmos[ids]
let oa2_cmc = v(xa2.cmc)
let oa2_xa = v(xa2.xa)
let oa2_ctail = v(xa2.ctail)
let oa2_vs_mv = 1e3*(v(xa2.vs) - v(vcm))
print oa2_out_cm_mv oa2_vs_mv oa2_tail_ratio oa2_ctail_ratio oa2_mirror_ratio oa2_m8_ua oa2_m9_ua oa2_cmc oa2_xa oa2_ctail
.endc
.end
