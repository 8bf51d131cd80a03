* Wintab cap_cmim unit array, group ratio against the drawn 22 to 13

* Plates held at the section's common mode, each through its own source. The array has no
* supply of its own, so this level is the only use of vdd here.
vta top_a 0 dc {0.28*vdd} ac 0
vba bottom_a 0 dc {0.28*vdd} ac 0
vtb top_b 0 dc {0.28*vdd} ac 0
vbb bottom_b 0 dc {0.28*vdd} ac 0
vgnd vss 0 0

xdut top_a bottom_a top_b bottom_b vss cmim_array

.control
set num_threads=1

* Drive one top plate at a time and take the current that returns through its own bottom plate,
* so wiring capacitance to the other nets and to vss stays out of the figure.
alter vta acmag = 1
ac lin 1 10meg 10meg
let c_a = abs(imag(i(vba)))/(2*pi*10e6)

alter vta acmag = 0
alter vtb acmag = 1
ac lin 1 10meg 10meg
let c_b = abs(imag(ac2.i(vbb)))/(2*pi*10e6)

* figures
let c_a_ff = ac1.c_a*1e15
let c_b_ff = c_b*1e15
let ratio_error_pct = abs((ac1.c_a/c_b)/(22/13) - 1)*100
print c_a_ff c_b_ff ratio_error_pct
.endc
.end
