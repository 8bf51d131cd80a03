* Wintab section: distortion at 1 MHz and 400 mVppd out

.param amplitude=0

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
vinp inp drive dc 0 ac 0.5 sin(0 {amplitude/2} 1meg)
vinn inn drive dc 0 ac 0.5 180 sin(0 {-amplitude/2} 1meg)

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
let supply = @vsup[dc]

* Find the code nearest 40 MHz
let nearest_error = 1e9
let nearest_code = 0
let tuned = 0
let index = 0
while index < 8
  let bit0 = supply*(index - 2*floor(index/2))
  let bit1 = supply*(floor(index/2) - 2*floor(index/4))
  let bit2 = supply*floor(index/4)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  ac dec 60 100k 150meg
  let response = v(lpp) - v(lpn)
  let relative_db = db(response) - db(response[0])
  meas ac f3db when relative_db=-3.0103 fall=1
  if abs(f3db/40e6 - 1) < nearest_error
    let nearest_error = abs(f3db/40e6 - 1)
    let nearest_code = index
  end
  let index = index + 1
end
let tuned = nearest_error le 0.05

* Drive 400 mVppd at that code, settle for one period, analyse the next
alterparam amplitude = 0.2
reset
let bit0 = supply*(nearest_code - 2*floor(nearest_code/2))
let bit1 = supply*(floor(nearest_code/2) - 2*floor(nearest_code/4))
let bit2 = supply*floor(nearest_code/4)
alter vb0 dc = $&bit0
alter vb1 dc = $&bit1
alter vb2 dc = $&bit2
tran 0.5n 2u 1u
linearize v(lpp) v(lpn)
let out = v(lpp) - v(lpn)
let fundamental = sqrt(mean(out*sin(2*pi*1e6*time))^2 + mean(out*cos(2*pi*1e6*time))^2)
let harmonics = 0
let order = 2
while order < 10
  let harmonics = harmonics + mean(out*sin(2*pi*order*1e6*time))^2 + mean(out*cos(2*pi*order*1e6*time))^2
  let order = order + 1
end
let thd_nearest_dbc = 10*log10(harmonics) - 20*log10(fundamental)
let out_vppd = 4*fundamental
echo "nearest_code = $&nearest_code"
print nearest_error out_vppd thd_nearest_dbc

* A corner with no code in the window has no operating point, so no thd_dbc
if tuned
  let thd_dbc = thd_nearest_dbc
  print thd_dbc
end
.endc
.end
