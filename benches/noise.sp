* Wintab section: input-referred noise at 1 MHz at every code

.param code=0

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* code pins, b0 least significant
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 0 {vdd*floor(code/4)}

* driver held at the section's vcm, one noise input split into two sides
evcm drive 0 vcm 0 1
vdiff dp 0 dc 0 ac 1
einp inp drive dp 0 0.5
einn inn drive dp 0 -0.5

xdut inp inn lpp lpn bpp bpn b0 b1 b2 vcm vdd vss biquad

* next section's R1 bank and wiring, returned to its own source at the vcm level
vload load 0 {0.28*vdd}
rlp lpp load 3.2k noisy=0
rln lpn load 3.2k noisy=0
clp lpp vss 0.2p
cln lpn vss 0.2p

.control
set num_threads=1
let index = 0
while index < 8
  alterparam code = $&index
  reset
  noise v(lpp,lpn) vdiff lin 1 1meg 1meg
  let vn_nv = inoise_spectrum*1e9
  echo "code = $&index"
  print vn_nv
  let index = index + 1
end
.endc
.end
