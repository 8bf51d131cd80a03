* Wintab capacitor arrays against their own kit units

* plates held at ground, each through its own source
vt1p t1p 0 dc 0 ac 0
vb1p b1p 0 dc 0 ac 0
vt1n t1n 0 dc 0 ac 0
vb1n b1n 0 dc 0 ac 0
vt2p t2p 0 dc 0 ac 0
vb2p b2p 0 dc 0 ac 0
vt2n t2n 0 dc 0 ac 0
vb2n b2n 0 dc 0 ac 0
vgnd vss 0 0

* arrays
xc1 t1p b1p t1n b1n vss caparray_c1
xc2 t2p b2p t2n b2n vss caparray_c2

* one kit unit, driven in both runs
xu tu bu cap_cmim w=7.835u l=7.84u
vtu tu 0 dc 0 ac 1
vbu bu 0 dc 0 ac 0

.control
set num_threads=1

* Each capacitance is the current returning through its own bottom plate with the top
* plate driven, so wiring capacitance to the other nets and to vss stays out of it.

* p sides
alter vt1p acmag = 1
alter vt2p acmag = 1
ac lin 1 10meg 10meg
let w = 2*pi*10e6
let cu = abs(imag(i(vbu)))/w
let c1p = abs(imag(i(vb1p)))/w
let c2p = abs(imag(i(vb2p)))/w

* n sides
alter vt1p acmag = 0
alter vt2p acmag = 0
alter vt1n acmag = 1
alter vt2n acmag = 1
ac lin 1 10meg 10meg
let c1n = abs(imag(i(vb1n)))/ac1.w
let c2n = abs(imag(i(vb2n)))/ac1.w

* errors of each side against its unit count, the worse side taken
let e1p = abs(ac1.c1p/(22*ac1.cu) - 1)
let e1n = abs(c1n/(22*ac1.cu) - 1)
let e2p = abs(ac1.c2p/(13*ac1.cu) - 1)
let e2n = abs(c2n/(13*ac1.cu) - 1)
let cap_c1_error_pct = 50*(e1p + e1n + abs(e1p - e1n))
let cap_c2_error_pct = 50*(e2p + e2n + abs(e2p - e2n))

* p to n mismatch
let cap_c1_mismatch_pct = abs(ac1.c1p/c1n - 1)*100
let cap_c2_mismatch_pct = abs(ac1.c2p/c2n - 1)*100

* Q error from the C1 to C2 ratio of each side against 22 to 13, the worse side taken
let qp = abs(sqrt((ac1.c1p/ac1.c2p)/(22/13)) - 1)
let qn = abs(sqrt((c1n/c2n)/(22/13)) - 1)
let cap_q_error_pct = 50*(qp + qn + abs(qp - qn))

* figures
let unit_ff = ac1.cu*1e15
let c1p_ff = ac1.c1p*1e15
let c1n_ff = c1n*1e15
let c2p_ff = ac1.c2p*1e15
let c2n_ff = c2n*1e15
print unit_ff c1p_ff c1n_ff c2p_ff c2n_ff
print cap_c1_error_pct cap_c2_error_pct
print cap_c1_mismatch_pct cap_c2_mismatch_pct
print cap_q_error_pct
.endc
.end
