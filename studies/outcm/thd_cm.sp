* Section distortion against its output common mode, moved by an offset on the CMFB reference

.param amplitude=0.2 offset=0 code=3
.csparam code={code}

* KLU and a 1 TOhm shunt on every node, as in the section benches
.options klu rshunt=1e12

* The section as built, with the op-amps' CMFB reference on its own node
.subckt biquad_cmref inp inn lpp lpn bpp bpn b0 b1 b2 vcm vref vdd vss
Xbias ibp1 ibp2 ibo1 ibo2 vcm vdd vss bias
Xoa1 s1n s1p bpp bpn vref ibp1 ibo1 vdd vss opamp_oa1
Xoa2 s2n s2p lpp lpn vref ibp2 ibo2 vdd vss opamp_oa2
XR1p inp s1p b0 b1 b2 vdd vss bank
XR1n inn s1n b0 b1 b2 vdd vss bank
XRQp bpp s1p b0 b1 b2 vdd vss bank
XRQn bpn s1n b0 b1 b2 vdd vss bank
XR3p lpn s1p b0 b1 b2 vdd vss bank
XR3n lpp s1n b0 b1 b2 vdd vss bank
XR2p bpp s2p b0 b1 b2 vdd vss bank
XR2n bpn s2n b0 b1 b2 vdd vss bank
XC1 s1p l1p s1n l1n vss caparray_c1
XC2 s2p l2p s2n l2n vss caparray_c2
XRL1p_0 bpp l1p vss rppd w=2u l=1.96u b=0
XRL1n_0 bpn l1n vss rppd w=2u l=1.96u b=0
XRL2p_0 lpp l2p vss rppd w=2u l=3.51u b=0
XRL2n_0 lpn l2n vss rppd w=2u l=3.51u b=0
.ends biquad_cmref

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* code pins, set by alter
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0

* driver at the section's vcm, CMFB reference offset from it
evcm drive 0 vcm 0 1
vinp inp drive dc 0 sin(0 {amplitude/2} 1meg)
vinn inn drive dc 0 sin(0 {-amplitude/2} 1meg)
vofs vref drive dc {offset}

xdut inp inn lpp lpn bpp bpn b0 b1 b2 vcm vref vdd vss biquad_cmref

* bench load as in the thd bench
vload load 0 {0.28*vdd}
rlp lpp load 3.2k
rln lpn load 3.2k
clp lpp vss 0.2p
cln lpn vss 0.2p

.control
set num_threads=1
setplot const
let supply = @vsup[dc]
compose offsets start=-0.125 stop=0.075 step=0.025

* Code pins for the code parameter
let bit0 = supply*(code - 2*floor(code/2))
let bit1 = supply*(floor(code/2) - 2*floor(code/4))
let bit2 = supply*floor(code/4)
alter vb0 dc = $&bit0
alter vb1 dc = $&bit1
alter vb2 dc = $&bit2

* One period to settle and one to analyse at each offset
let index = 0
while index < length(offsets)
  setplot const
  let shift = offsets[index]
  alterparam offset = $&shift
  reset
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  tran 0.5n 2u 1u
  linearize v(lpp) v(lpn) v(vcm)
  let out = v(lpp) - v(lpn)
  let cm_mv = 1e3*mean((v(lpp) + v(lpn))/2 - v(vcm))
  let low_v = vecmin(v(lpn))
  let fundamental = sqrt(mean(out*sin(2*pi*1e6*time))^2 + mean(out*cos(2*pi*1e6*time))^2)
  let harmonics = 0
  let order = 2
  while order < 10
    let harmonics = harmonics + mean(out*sin(2*pi*order*1e6*time))^2 + mean(out*cos(2*pi*order*1e6*time))^2
    let order = order + 1
  end
  let thd = 10*log10(harmonics) - 20*log10(fundamental)
  let step = index + 1
  echo "cm_mv_$&step = $&cm_mv"
  echo "low_v_$&step = $&low_v"
  echo "thd_dbc_$&step = $&thd"
  setplot const
  let index = index + 1
end
.endc
.end
