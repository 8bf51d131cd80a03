* Wintab section: f-3dB and Q at every code

* KLU solves the section several times faster than the default solver, and a 1 TOhm shunt on
* every node helps each operating point converge
.options klu rshunt=1e12

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* code pins, b0 least significant, set by alter in the sweep
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0

* driver held at the section's vcm, which drives gates only
evcm drive 0 vcm 0 1
vinp inp drive dc 0 ac 0.5
vinn inn drive dc 0 ac 0.5 180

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
set wr_singlescale
set wr_vecnames
let supply = @vsup[dc]
let hits = 0
let index = 0
while index < 8
  let bit0 = supply*(index - 2*floor(index/2))
  let bit1 = supply*(floor(index/2) - 2*floor(index/4))
  let bit2 = supply*floor(index/4)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  ac dec 60 100k 150meg

  * Write the response for the pole fit of the post script
  let response = v(lpp) - v(lpn)
  set file = lowpass$&index
  wrdata {$file}.dat response

  * Read f-3dB against 100 kHz, the gain where the phase has moved 90 degrees, and the peak
  let relative_db = db(response) - db(response[0])
  let moved = abs(180/pi*(cph(response) - cph(response[0])))
  meas ac f3db when relative_db=-3.0103 fall=1
  meas ac f90 when moved=90 rise=1
  meas ac gain90_db find relative_db at=f90
  let f3db_mhz = f3db/1e6
  let q90 = 10^(gain90_db/20)
  let peak_db = vecmax(relative_db)
  let hits = hits + (abs(f3db/40e6 - 1) le 0.05)
  echo "code = $&index"
  print f3db_mhz q90 peak_db
  let index = index + 1
end
let in_window = hits gt 0
print in_window
.endc
.end
