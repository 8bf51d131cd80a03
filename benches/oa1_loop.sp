* Wintab OA1 loop gain in its own feedback network

* supplies and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
vref vcm 0 {0.28*vdd}
ibias ibp vss 25u
iout ibo vss 25u

xdut inp inn outp outn vcmx ibp ibo vdd vss opamp_oa1

* common-mode excitation of the CMFB reference only
vcmac vcmx vcm dc 0 ac 0

* loop break at the outputs
vbrkp np outp dc 0 ac 0
vbrkn nn outn dc 0 ac 0
ibrkp 0 np dc 0 ac 0
ibrkn 0 nn dc 0 ac 0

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

* operating point
op
let idd_ua = -i(vsup)*1e6
let tail_vsd = v(vdd) - v(xdut.tail)
let out_vds = v(outp)
let out_vsd = v(vdd) - v(outp)
let out_cm_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm))
print idd_ua tail_vsd out_vds out_vsd out_cm_mv

* differential voltage injection
alter vbrkp acmag = 0.5
alter vbrkn acmag = 0.5
alter vbrkn acphase = 180
ac dec 40 1k 20g
let vout = v(outp) - v(outn)
let vdiff = v(inp) - v(inn)
let vnet = v(np) - v(nn)
let iout = i(vbrkn) - i(vbrkp)
let tv = -vout/vnet

* differential current injection
alter vbrkp acmag = 0
alter vbrkn acmag = 0
alter ibrkp acmag = 0.5
alter ibrkn acmag = 0.5
alter ibrkn acphase = 180
ac dec 40 1k 20g
let vout = v(outp) - v(outn)
let vdiff = v(inp) - v(inn)
let iout = i(vbrkn) - i(vbrkp)
let ti = -iout/(iout + 1)

* The CMFB senses inside the cell, so a break at the pins misses its loop.
* Excite the reference gate and read the sense node, an estimate kept for the record;
* the common-mode row reads the broken copy of the cell in the cmloop bench.
alter ibrkp acmag = 0
alter ibrkn acmag = 0
alter vcmac acmag = 1
ac dec 40 1k 20g
let tcm = v(xdut.vs)/(v(vcmx) - v(xdut.vs))

* The injected signal also reaches the output pins through the amplifier's output impedance.
* Solve the two injections for the open gain and that impedance, then load the gain with the network.
let gain_open = (ac1.vout*ac2.iout - ac2.vout*ac1.iout)/(ac1.vdiff*ac2.iout - ac2.vdiff*ac1.iout)
let zout = (gain_open*ac1.vdiff - ac1.vout)/ac1.iout
let znet = ac1.vnet/ac1.iout
let gain = gain_open*znet/(znet + zout)

* figures
let tdm = (ac1.tv*ac2.ti - 1)/(ac1.tv + ac2.ti + 2)
let gain_db = db(gain)
let tdm_db = db(tdm)
let tcm_db = db(tcm)
let tdm_ph = 180/pi*cph(tdm)
let tcm_ph = 180/pi*cph(tcm)
meas ac dc_gain_db find gain_db at=1e3
meas ac gain_f0_db find gain_db at=28.8e6
meas ac ugf_open when gain_db=0 fall=1
meas ac ugf when tdm_db=0 fall=1
meas ac ugf_cm when tcm_db=0 fall=1
meas ac ph find tdm_ph at=ugf
meas ac ph_cm find tcm_ph at=ugf_cm
* Gain-bandwidth product at f0, where the integrators need it
let gbw_mhz = 28.8*10^(gain_f0_db/20)
let ugf_open_mhz = ugf_open/1e6
let ugf_mhz = ugf/1e6
let ugf_cm_mhz = ugf_cm/1e6
let pm_deg = 180 + ph
let cm_pm_closed_deg = 180 + ph_cm
print gbw_mhz ugf_open_mhz ugf_mhz ugf_cm_mhz pm_deg cm_pm_closed_deg
.endc
.end
