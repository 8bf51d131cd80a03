* Section response at 30 MHz, codes 0 and 7

.options klu rshunt=1e12

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* code pins
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0

* driver held at the section's vcm
evcm drive 0 vcm 0 1
vinp inp drive dc 0 ac 0.5
vinn inn drive dc 0 ac 0.5 180

xdut inp inn lpp lpn bpp bpn b0 b1 b2 vcm vdd vss biquad

* loads returned to their own source
vload load 0 {0.28*vdd}
rlp lpp load 3.2k
rln lpn load 3.2k
clp lpp vss 0.2p
cln lpn vss 0.2p

.control
set num_threads=1
let supply = @vsup[dc]

* Code 0
ac lin 1 30meg 30meg
let response = v(lpp) - v(lpn)
let code0_re = real(response)
let code0_im = imag(response)
print code0_re code0_im

* Code 7
alter vb0 dc = $&supply
alter vb1 dc = $&supply
alter vb2 dc = $&supply
ac lin 1 30meg 30meg
let response = v(lpp) - v(lpn)
let code7_re = real(response)
let code7_im = imag(response)
print code7_re code7_im
.endc
.end
