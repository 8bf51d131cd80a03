* Wintab OA1 input-referred noise

* supplies and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
vref vcm 0 {0.28*vdd}
ibias ibp vss 25u
iout ibo vss 25u

xdut inp inn outp outn vcm ibp ibo vdd vss opamp_oa1

* differential drive through large capacitors
vdiff dp 0 dc 0 ac 1
eplus ap vcm dp 0 0.5
eminus an vcm dp 0 -0.5
cinp ap inp 1
cinn an inn 1

* DC feedback only
lfbp outp inn 1k
lfbn outn inp 1k

* resistive loads of the network, noiseless
rloadp outp vcm 3.2k noisy=0
rsump outp vcm 4.8k noisy=0
rloadn outn vcm 3.2k noisy=0
rsumn outn vcm 4.8k noisy=0

* start near the operating point
.nodeset v(inp)={0.28*vdd} v(inn)={0.28*vdd} v(outp)={0.28*vdd} v(outn)={0.28*vdd} v(ibp)={vdd-0.5} v(ibo)={vdd-0.57}
+ v(xdut.xa)=0.5 v(xdut.xb)=0.5 v(xdut.cmc)=0.58 v(xdut.cmr)=0.58 v(xdut.tail)={0.28*vdd+0.42} v(xdut.ctail)={0.28*vdd+0.52}
+ v(xdut.vs)={0.28*vdd} v(xdut.za)=0.5 v(xdut.zb)=0.5

.control
set num_threads=1
noise v(outp,outn) vdiff lin 1 1meg 1meg
setplot noise1
let vn_nv = inoise_spectrum*1e9
print vn_nv
.endc
.end
