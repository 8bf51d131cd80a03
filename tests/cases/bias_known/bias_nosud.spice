* bias stand-in without its start-up branch
.subckt bias ibp1 ibp2 ibo1 ibo2 vcm vdd vss

* step up once the supply passes 99.5% of its final value
bstart start vss v = 0.5*(1 + tanh(1000*(v(vdd, vss)/{vdd} - 0.995)))

* first-order lag for each output
rp1 start yp1 1k
cp1 yp1 vss {tau_p1/1k}
rp2 start yp2 1k
cp2 yp2 vss {tau_p2/1k}
ro1 start yo1 1k
co1 yo1 vss {tau_o1/1k}
ro2 start yo2 1k
co2 yo2 vss {tau_o2/1k}

* second-order step for ibp2, damping 0.5 and natural frequency 1/tau_ring
rr start ra {1k}
lr ra zp2 {tau_ring*1k}
cr zp2 vss {tau_ring/1k}

* output sinks, ibp2 from the lag or from the ringing step, with an optional wobble
bp1 ibp1 vss i = {ibp1_ua*1e-6}*v(yp1, vss)*(1 + {wobble}*sin(2*pi*time/1u))
bp2 ibp2 vss i = {ibp2_ua*1e-6}*((1 - {ring})*v(yp2, vss) + {ring}*v(zp2, vss))
bo1 ibo1 vss i = {ibo1_ua*1e-6}*v(yo1, vss)
bo2 ibo2 vss i = {ibo2_ua*1e-6}*v(yo2, vss)

* vcm divider at 0.28 and a fixed load, 52 uA at 1.2 V
rt vdd vcm 72k
rb vcm vss 28k
rload vdd vss 30k

.ends bias
