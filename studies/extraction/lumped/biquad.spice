* Section with its extracted wire resistance in lumped resistors

.subckt biquad inp inn lpp lpn bpp bpn b0 b1 b2 vcm vdd vss
* Groups of wiring, 1 in place and 0 shorted
.param wire_heads=1 wire_switch=1 wire_tops=1 wire_gate=1 wire_drive=1 wire_plates=1 wire_pins=1

* Cells
Xbias ibp1 ibp2 ibo1 ibo2 vcm vdd vss bias
Xoa1 s1n s1p bpp_d bpn_d vcm ibp1 ibo1 vdd vss opamp_oa1
Xoa2 s2n s2p lpp_d lpn_d vcm ibp2 ibo2 vdd vss opamp_oa2
Xdec b0 b1 b2 g0 g1 g2 g3 g4 g5 g6 g7 vdd vss decoder

* Banks, with the wire from the driving pin or output stage to the head and from the code-0 switch to the summing tee
XR1p R1p_top R1p_sum g0 g1 g2 g3 g4 g5 g6 g7 vss bank
RWR1pt inp R1p_top {0.001 + wire_heads*44.1}
RWR1ps R1p_sum s1p_c {0.001 + wire_switch*75.1}
XR1n R1n_top R1n_sum g0 g1 g2 g3 g4 g5 g6 g7 vss bank
RWR1nt inn R1n_top {0.001 + wire_heads*44.1}
RWR1ns R1n_sum s1n_c {0.001 + wire_switch*75.0}
XRQp RQp_top RQp_sum g0 g1 g2 g3 g4 g5 g6 g7 vss bank
RWRQpt bpp_d RQp_top {0.001 + wire_heads*93.7}
RWRQps RQp_sum s1p_c {0.001 + wire_switch*66.4}
XRQn RQn_top RQn_sum g0 g1 g2 g3 g4 g5 g6 g7 vss bank
RWRQnt bpn_d RQn_top {0.001 + wire_heads*69.0}
RWRQns RQn_sum s1n_c {0.001 + wire_switch*66.4}
XR3p R3p_top R3p_sum g0 g1 g2 g3 g4 g5 g6 g7 vss bank
RWR3pt lpn_d R3p_top {0.001 + wire_heads*179.4}
RWR3ps R3p_sum s1p_c {0.001 + wire_switch*57.2}
XR3n R3n_top R3n_sum g0 g1 g2 g3 g4 g5 g6 g7 vss bank
RWR3nt lpp_d R3n_top {0.001 + wire_heads*146.4}
RWR3ns R3n_sum s1n_c {0.001 + wire_switch*57.0}
XR2p R2p_top R2p_sum g0 g1 g2 g3 g4 g5 g6 g7 vss bank
RWR2pt bpp_d R2p_top {0.001 + wire_heads*135.3}
RWR2ps R2p_sum s2p_c {0.001 + wire_switch*70.4}
XR2n R2n_top R2n_sum g0 g1 g2 g3 g4 g5 g6 g7 vss bank
RWR2nt bpn_d R2n_top {0.001 + wire_heads*118.9}
RWR2ns R2n_sum s2n_c {0.001 + wire_switch*10.9}

* Summing tees, to the pair's gates and to the array's top plates
RWs1pg s1p_c s1p {0.001 + wire_gate*7.0}
RWs1pt s1p_c s1p_t {0.001 + wire_tops*92.2}
RWs1ng s1n_c s1n {0.001 + wire_gate*5.9}
RWs1nt s1n_c s1n_t {0.001 + wire_tops*93.4}
RWs2pg s2p_c s2p {0.001 + wire_gate*6.8}
RWs2pt s2p_c s2p_t {0.001 + wire_tops*95.0}
RWs2ng s2n_c s2n {0.001 + wire_gate*70.6}
RWs2nt s2n_c s2n_t {0.001 + wire_tops*67.3}

* Arrays and leads, with the wire from the output stage to the lead and from the lead to the bottom plates
XC1 s1p_t l1p_b s1n_t l1n_b vss caparray_c1
XC2 s2p_t l2p_b s2n_t l2n_b vss caparray_c2
RWRL1pd bpp_d RL1p_in {0.001 + wire_drive*144.6}
XRL1p_0 RL1p_in l1p vss rppd w=2u l=1.58u b=0
RWRL1pb l1p l1p_b {0.001 + wire_plates*70.0}
RWRL1nd bpn_d RL1n_in {0.001 + wire_drive*119.9}
XRL1n_0 RL1n_in l1n vss rppd w=2u l=1.58u b=0
RWRL1nb l1n l1n_b {0.001 + wire_plates*70.6}
RWRL2pd lpp_d RL2p_in {0.001 + wire_drive*135.8}
XRL2p_0 RL2p_in l2p vss rppd w=2u l=2.82u b=0
RWRL2pb l2p l2p_b {0.001 + wire_plates*69.3}
RWRL2nd lpn_d RL2n_in {0.001 + wire_drive*129.3}
XRL2n_0 RL2n_in l2n vss rppd w=2u l=2.82u b=0
RWRL2nb l2n l2n_b {0.001 + wire_plates*69.9}

* Output stages to the pins
RWbpp bpp_d bpp {0.001 + wire_pins*216.1}
RWbpn bpn_d bpn {0.001 + wire_pins*207.6}
RWlpp lpp_d lpp {0.001 + wire_pins*94.9}
RWlpn lpn_d lpn {0.001 + wire_pins*109.3}
.ends biquad
