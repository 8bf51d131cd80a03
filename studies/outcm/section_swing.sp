* Section output stage at the lowest point of a 400 mVppd swing, held at DC

.param code=3 swing=0.2
.options klu rshunt=1e12

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* code pins, b0 least significant
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 0 {vdd*floor(code/4)}

* driver at the section's vcm, with a differential step the size of one peak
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

* outputs at rest
op
let mid_v = v(lpn)
let mid_gm = 2*@n.xdut.xoa2.xm6b_1.nsg13_lv_nmos[gm]
let mid_gds = 2*@n.xdut.xoa2.xm6b_1.nsg13_lv_nmos[gds]
let mid_vdss = @n.xdut.xoa2.xm6b_1.nsg13_lv_nmos[vdss]

* lpn at its lowest point, DC gain +1
alter vinp dc = 0.1
alter vinn dc = -0.1
op
let low_v = v(lpn)
let low_gm = 2*@n.xdut.xoa2.xm6b_1.nsg13_lv_nmos[gm]
let low_gds = 2*@n.xdut.xoa2.xm6b_1.nsg13_lv_nmos[gds]
let low_vdss = @n.xdut.xoa2.xm6b_1.nsg13_lv_nmos[vdss]

* OA2 low-side driver against its rest, the first run's plot is op1
let lpn_mid_v = op1.mid_v
let lpn_low_v = low_v
let driver_vdss_low_v = low_vdss
let driver_gds_mid_us = 1e6*op1.mid_gds
let driver_gds_low_us = 1e6*low_gds
let driver_gain_mid = op1.mid_gm/op1.mid_gds
let driver_gain_low = low_gm/low_gds
print lpn_mid_v lpn_low_v driver_vdss_low_v driver_gds_mid_us driver_gds_low_us driver_gain_mid driver_gain_low
.endc
.end
