* Wintab section: gm of the op-amps' input pairs at the operating point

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

* Start every operating point near its solution, so that none needs gmin or source stepping: the
* signal nodes, the bias lines, the bias amplifier, each op-amp's driver and CMFB gates, and the
* decoder's nodes between two series PMOS, which only leakage sets when both are off. Keep each
* analog value at or past the far end of its spread from its rail, because a start too near the
* rail fails at slow_cold. Leave the constant-gm core free, because no fixed vnb suits every corner.
.nodeset v(vcm)={0.28*vdd} v(bpp)={0.28*vdd} v(bpn)={0.28*vdd} v(lpp)={0.28*vdd} v(lpn)={0.28*vdd}
+ v(xdut.s1p)={0.28*vdd} v(xdut.s1n)={0.28*vdd} v(xdut.s2p)={0.28*vdd} v(xdut.s2n)={0.28*vdd}
+ v(xdut.ibp1)={vdd-0.5} v(xdut.ibp2)={vdd-0.5} v(xdut.ibo1)={vdd-0.57} v(xdut.ibo2)={vdd-0.57}
+ v(xdut.xbias.tail)={vdd-0.11} v(xdut.xbias.pref)={vdd-0.55} v(xdut.xbias.sense)={vdd-0.55}
+ v(xdut.xbias.nbo)=0.52 v(xdut.xbias.ob)=0.4
+ v(xdut.xoa1.xa)=0.5 v(xdut.xoa1.xb)=0.5 v(xdut.xoa2.xa)=0.5 v(xdut.xoa2.xb)=0.5
+ v(xdut.xoa1.cmc)=0.58 v(xdut.xoa1.cmr)=0.58 v(xdut.xoa2.cmc)=0.58 v(xdut.xoa2.cmr)=0.58
+ v(xdut.xdec.d0a)={0.7*vdd} v(xdut.xdec.d0b)={0.7*vdd} v(xdut.xdec.d1a)={0.7*vdd} v(xdut.xdec.d1b)={0.7*vdd}
+ v(xdut.xdec.d2a)={0.7*vdd} v(xdut.xdec.d2b)={0.7*vdd} v(xdut.xdec.d3a)={0.7*vdd} v(xdut.xdec.d3b)={0.7*vdd}
+ v(xdut.xdec.d4a)={0.7*vdd} v(xdut.xdec.d4b)={0.7*vdd} v(xdut.xdec.d5a)={0.7*vdd} v(xdut.xdec.d5b)={0.7*vdd}
+ v(xdut.xdec.d6a)={0.7*vdd} v(xdut.xdec.d6b)={0.7*vdd} v(xdut.xdec.d7a)={0.7*vdd} v(xdut.xdec.d7b)={0.7*vdd}

* next section's R1 bank and wiring, returned to its own source at the vcm level
vload load 0 {0.28*vdd}
rlp lpp load 3.2k
rln lpn load 3.2k
clp lpp vss 0.2p
cln lpn vss 0.2p

.control
set num_threads=1
op

* Sum the four units of one side of each input pair. The extracted netlist renumbers the
* devices, so run this deck with --schematic.
let oa1_gm = @n.xdut.xoa1.xm1_1.nsg13_lv_pmos[gm] + @n.xdut.xoa1.xm1_2.nsg13_lv_pmos[gm] + @n.xdut.xoa1.xm1_3.nsg13_lv_pmos[gm] + @n.xdut.xoa1.xm1_4.nsg13_lv_pmos[gm]
let oa1_id = @n.xdut.xoa1.xm1_1.nsg13_lv_pmos[ids] + @n.xdut.xoa1.xm1_2.nsg13_lv_pmos[ids] + @n.xdut.xoa1.xm1_3.nsg13_lv_pmos[ids] + @n.xdut.xoa1.xm1_4.nsg13_lv_pmos[ids]
let oa2_gm = @n.xdut.xoa2.xm1_1.nsg13_lv_pmos[gm] + @n.xdut.xoa2.xm1_2.nsg13_lv_pmos[gm] + @n.xdut.xoa2.xm1_3.nsg13_lv_pmos[gm] + @n.xdut.xoa2.xm1_4.nsg13_lv_pmos[gm]
let oa2_id = @n.xdut.xoa2.xm1_1.nsg13_lv_pmos[ids] + @n.xdut.xoa2.xm1_2.nsg13_lv_pmos[ids] + @n.xdut.xoa2.xm1_3.nsg13_lv_pmos[ids] + @n.xdut.xoa2.xm1_4.nsg13_lv_pmos[ids]
let oa1_pair_gm_ms = oa1_gm*1e3
let oa1_pair_id_ua = abs(oa1_id)*1e6
let oa1_pair_gm_id = oa1_gm/abs(oa1_id)
let oa2_pair_gm_ms = oa2_gm*1e3
let oa2_pair_id_ua = abs(oa2_id)*1e6
let oa2_pair_gm_id = oa2_gm/abs(oa2_id)
print oa1_pair_gm_ms oa1_pair_id_ua oa1_pair_gm_id oa2_pair_gm_ms oa2_pair_id_ua oa2_pair_gm_id
.endc
.end
