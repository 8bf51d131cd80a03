* Wintab OA1 common-mode loop gain, broken inside the CMFB

* supplies and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
vref vcm 0 {0.28*vdd}
ibias ibp vss 25u
iout ibo vss 25u

xdut inp inn outp outn vcm ibp ibo vdd vss vs vsg opamp_oa1_cmb

* Outputs join the network directly
vbrkp np outp dc 0
vbrkn nn outn dc 0

* Break between the sense node and the CMFB pair's gate
vbrk vsg vs dc 0 ac 0
ibrk 0 vsg dc 0 ac 0

* network from np to the summing node inn
xr1p inn vcm vss rppd w=1u l=12.18u b=0
xr3p inn vcm vss rppd w=1u l=12.18u b=0
xrqp np inn vss rppd w=1u l=12.18u b=0
cswp inn vss 0.25p
xr2p np vcm vss rppd w=1u l=12.18u b=0

* network from nn to the summing node inp
xr1n inp vcm vss rppd w=1u l=12.18u b=0
xr3n inp vcm vss rppd w=1u l=12.18u b=0
xrqn nn inp vss rppd w=1u l=12.18u b=0
cswn inp vss 0.25p
xr2n nn vcm vss rppd w=1u l=12.18u b=0

* C1 with its leads as the section draws them
.include branches.inc
xc1 np nn inn inp vss branch_c1

* start near the operating point
.nodeset v(inp)={0.28*vdd} v(inn)={0.28*vdd} v(outp)={0.28*vdd} v(outn)={0.28*vdd} v(np)={0.28*vdd} v(nn)={0.28*vdd} v(ibp)={vdd-0.47} v(ibo)={vdd-0.53}

.control
set num_threads=1

* voltage injection
alter vbrk acmag = 1
ac dec 40 1k 20g
let tv = -v(vs)/v(vsg)

* current injection
alter vbrk acmag = 0
alter ibrk acmag = 1
ac dec 40 1k 20g
let isense = -i(vbrk)
let ti = -isense/(isense + 1)

* figures
let tcm = (ac1.tv*ac2.ti - 1)/(ac1.tv + ac2.ti + 2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac cm_dc_db find tcm_db at=1e3
meas ac ugf_cm when tcm_db=0 fall=1
meas ac ph_cm find tcm_ph at=ugf_cm
let ugf_cm_mhz = ugf_cm/1e6
let cm_pm_deg = 180 + ph_cm
print ugf_cm_mhz cm_pm_deg
.endc
.end
