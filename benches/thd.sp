* Wintab section: distortion at 1 MHz and 400 mVppd out

.param code=0 amplitude=0

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* code pins, b0 least significant
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 0 {vdd*floor(code/4)}

* driver held at the section's vcm, which drives gates only
evcm drive 0 vcm 0 1
vinp inp drive dc 0 ac 0.5 sin(0 {amplitude/2} 1meg)
vinn inn drive dc 0 ac 0.5 180 sin(0 {-amplitude/2} 1meg)

xdut inp inn lpp lpn bpp bpn b0 b1 b2 vcm vdd vss biquad

* next section's R1 bank and wiring, returned to its own source at the vcm level
vload load 0 {0.28*vdd}
rlp lpp load 3.2k
rln lpn load 3.2k
clp lpp vss 0.2p
cln lpn vss 0.2p

.control
set num_threads=1

* Find the code nearest 40 MHz
let nearest_error = 1e9
let nearest_code = 0
let tuned = 0
let index = 0
while index < 8
  alterparam code = $&index
  reset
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

* Drive 400 mVppd at that code, settle for one period, analyse two
alterparam code = $&nearest_code
alterparam amplitude = 0.2
reset
tran 0.5n 3u 1u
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
