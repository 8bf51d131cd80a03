* Wintab section: supply current with the bias

.param code=3

* KLU solves the section several times faster than the default solver, and a 1 TOhm shunt on
* every node helps each operating point converge
.options klu rshunt=1e12

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* code pins, b0 least significant
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 0 {vdd*floor(code/4)}

* driver held at the section's vcm, which drives gates only
evcm drive 0 vcm 0 1
vinp inp drive dc 0
vinn inn drive dc 0

xdut inp inn lpp lpn bpp bpn b0 b1 b2 vcm vdd vss biquad

* Start every operating point with the signal nodes at vcm and the bias near its solution.
* Without it each operating point falls back to gmin stepping, with or without mismatch.
.nodeset v(vcm)={0.28*vdd} v(bpp)={0.28*vdd} v(bpn)={0.28*vdd} v(lpp)={0.28*vdd} v(lpn)={0.28*vdd}
+ v(xdut.s1p)={0.28*vdd} v(xdut.s1n)={0.28*vdd} v(xdut.s2p)={0.28*vdd} v(xdut.s2n)={0.28*vdd}
+ v(xdut.ibp1)={vdd-0.47} v(xdut.ibp2)={vdd-0.47} v(xdut.ibo1)={vdd-0.53} v(xdut.ibo2)={vdd-0.53}
+ v(xdut.xbias.tail)={vdd-0.11} v(xdut.xbias.pref)={vdd-0.51} v(xdut.xbias.sense)={vdd-0.51}
+ v(xdut.xbias.vpb)={vdd-0.62} v(xdut.xbias.vnb)=0.3

* next section's R1 bank and wiring, returned to its own source at the vcm level
vload load 0 {0.28*vdd}
rlp lpp load 3.2k
rln lpn load 3.2k
clp lpp vss 0.2p
cln lpn vss 0.2p

.control
set num_threads=1
op
let idd_ma = -i(vsup)*1e3
let vcm_v = v(vcm)
let out_cm_mv = 1e3*((v(lpp) + v(lpn))/2 - v(vcm))
let out_dm_mv = 1e3*(v(lpp) - v(lpn))
print idd_ma vcm_v out_cm_mv out_dm_mv
.endc
.end
