* Wintab OA1 loop gain in its own feedback network at the end codes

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

* one-hot gate lines of the banks, set by alter in the sweep
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
vg4 g4 0 0
vg5 g5 0 0
vg6 g6 0 0
vg7 g7 0 0

* The driven ends of R1 and R3, and R2's summing node, sit on sources at vcm. The capacitor on each
* summing node stands for the section's wiring there until the section is laid out.
* network from np to the summing node inn
xr1p vcm inn g0 g1 g2 g3 g4 g5 g6 g7 vss bank
xr3p vcm inn g0 g1 g2 g3 g4 g5 g6 g7 vss bank
xrqp np inn g0 g1 g2 g3 g4 g5 g6 g7 vss bank
cswp inn vss 50f
xr2p np vcm g0 g1 g2 g3 g4 g5 g6 g7 vss bank

* network from nn to the summing node inp
xr1n vcm inp g0 g1 g2 g3 g4 g5 g6 g7 vss bank
xr3n vcm inp g0 g1 g2 g3 g4 g5 g6 g7 vss bank
xrqn nn inp g0 g1 g2 g3 g4 g5 g6 g7 vss bank
cswn inp vss 50f
xr2n nn vcm g0 g1 g2 g3 g4 g5 g6 g7 vss bank

* C1 with its leads as the section draws them
.include branches.inc
xc1 np nn inn inp vss branch_c1

* Start near the operating point, the op-amp's inner nodes on the deep side of their spread
* over the corners. Without them the operating points at slow and slow_cold fall back to
* gmin or source stepping.
.nodeset v(inp)={0.28*vdd} v(inn)={0.28*vdd} v(outp)={0.28*vdd} v(outn)={0.28*vdd} v(np)={0.28*vdd} v(nn)={0.28*vdd} v(ibp)={vdd-0.5} v(ibo)={vdd-0.57}
+ v(xdut.xa)=0.5 v(xdut.xb)=0.5 v(xdut.cmc)=0.58 v(xdut.cmr)=0.58 v(xdut.tail)={0.28*vdd+0.42} v(xdut.ctail)={0.28*vdd+0.52}
+ v(xdut.vs)={0.28*vdd} v(xdut.za)=0.5 v(xdut.zb)=0.5

.control
set num_threads=1
let supply = @vsup[dc]
compose codes values 0 7
let step = 0
while step < length(codes)
  let code = codes[step]

  * select one tap in every bank
  let line = 0
  while line < 8
    let level = supply*(line eq code)
    alter vg$&line dc = $&level
    let line = line + 1
  end

  * operating point
  op
  let idd_ua = -i(vsup)*1e6
  let out_cm_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm))
  echo "code = $&code"
  print idd_ua out_cm_mv

  * differential voltage injection
  alter ibrkp acmag = 0
  alter ibrkn acmag = 0
  alter vbrkp acmag = 0.5
  alter vbrkn acmag = 0.5
  alter vbrkn acphase = 180
  ac dec 40 1k 20g
  set voltage = $curplot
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

  * The injected signal also reaches the output pins through the amplifier's output impedance.
  * Solve the two injections for the open gain and that impedance, then load the gain with the network.
  let gain_open = ({$voltage}.vout*iout - vout*{$voltage}.iout)/({$voltage}.vdiff*iout - vdiff*{$voltage}.iout)
  let zout = (gain_open*{$voltage}.vdiff - {$voltage}.vout)/{$voltage}.iout
  let znet = {$voltage}.vnet/{$voltage}.iout
  let gain = gain_open*znet/(znet + zout)

  * figures of this code
  let tdm = ({$voltage}.tv*ti - 1)/({$voltage}.tv + ti + 2)
  let gain_db = db(gain)
  let tdm_db = db(tdm)
  let tdm_ph = 180/pi*cph(tdm)
  meas ac dc_gain_db find gain_db at=1e3
  meas ac gain_f0_db find gain_db at=28.8e6
  meas ac ugf when tdm_db=0 fall=1
  meas ac ph find tdm_ph at=ugf
  * Gain-bandwidth product at f0, where the integrators need it
  let gbw_mhz = 28.8*10^(gain_f0_db/20)
  let ugf_mhz = ugf/1e6
  let pm_deg = 180 + ph
  print gbw_mhz ugf_mhz pm_deg
  destroy $voltage
  let step = step + 1
end

* The CMFB senses inside the cell, so a break at the pins misses its loop.
* Excite the reference gate and read the sense node at the last code, an estimate kept for the record;
* the common-mode row reads the broken copy of the cell in the cmloop bench.
alter ibrkp acmag = 0
alter ibrkn acmag = 0
alter vcmac acmag = 1
ac dec 40 1k 20g
let tcm = v(xdut.vs)/(v(vcmx) - v(xdut.vs))
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac ugf_cm when tcm_db=0 fall=1
meas ac ph_cm find tcm_ph at=ugf_cm
let ugf_cm_mhz = ugf_cm/1e6
let cm_pm_closed_deg = 180 + ph_cm
print ugf_cm_mhz cm_pm_closed_deg
.endc
.end
