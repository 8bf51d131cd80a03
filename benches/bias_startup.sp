* Wintab bias start-up on supply ramps of 1 us and 100 us

.param tramp=1u

* supply ramp, with the bias and each load on its own meter
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vgnd vss 0 0
vbias vdd vddb 0
vmp1 vdd sp1 0
vmp2 vdd sp2 0
vmo1 vdd so1 0
vmo2 vdd so2 0

xdut ibp1 ibp2 ibo1 ibo2 vcm vddb vss bias

* op-amp reference diodes as loads, MB1 for ibp and MB2 for ibo
xlp1 ibp1 ibp1 sp1 sp1 sg13_lv_pmos w=19.56u l=0.5u ng=4
xlp2 ibp2 ibp2 sp2 sp2 sg13_lv_pmos w=19.56u l=0.5u ng=4
xlo1 ibo1 ibo1 so1 so1 sg13_lv_pmos w=9.84u l=0.5u ng=2
xlo2 ibo2 ibo2 so2 so2 sg13_lv_pmos w=9.84u l=0.5u ng=2

* vcm drives gates only
cvcm vcm vss 0.5p

.control
set num_threads=1

* Read the start-up branch current across its own rppd drain resistor, 50 kOhm as drawn.
* Both ends are inner nets, so the IR drop on vss does not enter the figure.
let rsu = 50e3

* 1 us ramp, settled values at 28 to 30 us
tran 10n 30u
meas tran m_ibp1_ua avg i(vmp1) from=28u to=30u
meas tran m_ibp2_ua avg i(vmp2) from=28u to=30u
meas tran m_ibo1_ua avg i(vmo1) from=28u to=30u
meas tran m_ibo2_ua avg i(vmo2) from=28u to=30u
meas tran m_idd avg i(vbias) from=28u to=30u
meas tran vcm_v avg v(vcm) from=28u to=30u
meas tran vdd_v avg v(vdd) from=28u to=30u
let sudrop = v(xdut.vpb) - v(xdut.sud)
meas tran vsu avg sudrop from=28u to=30u
meas tran vsug avg v(xdut.sug) from=28u to=30u
let ibp1_ua = m_ibp1_ua*1e6
let ibp2_ua = m_ibp2_ua*1e6
let ibo1_ua = m_ibo1_ua*1e6
let ibo2_ua = m_ibo2_ua*1e6
let bias_idd_ua = m_idd*1e6
let vcm_vdd = vcm_v/vdd_v
let startup_1us_ua = abs(vsu)/rsu*1e6
let startup_gate_mv = vsug*1e3

* Last time any output is more than 5% from its settled value
let miss = (abs(i(vmp1)*1e6/ibp1_ua - 1) gt 0.05) + (abs(i(vmp2)*1e6/ibp2_ua - 1) gt 0.05)
let miss = miss + (abs(i(vmo1)*1e6/ibo1_ua - 1) gt 0.05) + (abs(i(vmo2)*1e6/ibo2_ua - 1) gt 0.05)
let settle_1us_us = vecmax(time*(miss gt 0))*1e6
print ibp1_ua ibp2_ua ibo1_ua ibo2_ua bias_idd_ua vcm_vdd startup_1us_ua startup_gate_mv settle_1us_us

* Both outputs of each kind under one name, for the rows
echo "ibp_ua = $&ibp1_ua"
echo "ibp_ua = $&ibp2_ua"
echo "ibo_ua = $&ibo1_ua"
echo "ibo_ua = $&ibo2_ua"


* 100 us ramp, settled values at 128 to 130 us
alterparam tramp=100u
reset
tran 50n 130u
meas tran fin_p1 avg i(vmp1) from=128u to=130u
meas tran fin_p2 avg i(vmp2) from=128u to=130u
meas tran fin_o1 avg i(vmo1) from=128u to=130u
meas tran fin_o2 avg i(vmo2) from=128u to=130u
let sudrop = v(xdut.vpb) - v(xdut.sud)
meas tran vsu_slow avg sudrop from=128u to=130u
let startup_100us_ua = abs(vsu_slow)/rsu*1e6
let miss = (abs(i(vmp1)/fin_p1 - 1) gt 0.05) + (abs(i(vmp2)/fin_p2 - 1) gt 0.05)
let miss = miss + (abs(i(vmo1)/fin_o1 - 1) gt 0.05) + (abs(i(vmo2)/fin_o2 - 1) gt 0.05)
let settle_100us_us = vecmax(time*(miss gt 0))*1e6
let ibp_100us_ua = fin_p1*1e6
let ibo_100us_ua = fin_o1*1e6
print startup_100us_ua settle_100us_us ibp_100us_ua ibo_100us_ua
.endc
.end
