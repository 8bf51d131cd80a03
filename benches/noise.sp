* Wintab section: input-referred noise at 1 MHz at every code

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* code pins, b0 least significant, set by alter in the sweep
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0

* driver held at the section's vcm, one noise input split into two sides
evcm drive 0 vcm 0 1
vdiff dp 0 dc 0 ac 1
einp inp drive dp 0 0.5
einn inn drive dp 0 -0.5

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
rlp lpp load 3.2k noisy=0
rln lpn load 3.2k noisy=0
clp lpp vss 0.2p
cln lpn vss 0.2p

.control
set num_threads=1
let supply = @vsup[dc]
let index = 0
while index < 8
  let bit0 = supply*(index - 2*floor(index/2))
  let bit1 = supply*(floor(index/2) - 2*floor(index/4))
  let bit2 = supply*floor(index/4)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  noise v(lpp,lpn) vdiff lin 1 1meg 1meg
  let vn_nv = inoise_spectrum*1e9
  echo "code = $&index"
  print vn_nv
  let index = index + 1
end
.endc
.end
