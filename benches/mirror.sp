* Wintab ratioed mirror, 1:4 at 25 uA, output held at the input's voltage

vsup vdd 0 {vdd}
vgnd vss 0 0
iin vdd in 25u

xdut in out vss mirror

* output held at v(in) through a meter
ehold hold 0 in 0 1
vout hold out 0

.control
set num_threads=1
op
let iout_ua = i(vout)*1e6
let vin_v = v(in)
let ratio_error_pct = abs(i(vout)/(4*25u) - 1)*100
print iout_ua vin_v ratio_error_pct
.endc
.end
